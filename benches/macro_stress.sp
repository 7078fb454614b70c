sram10t whole macro with the calibration stress raised from the bench, so that code 0 fails at 0.8 V
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim.vvp"] delay=1n
.csparam reads=32
.csparam tcap=6u

* STRESS FOLLOWERS
* Every driver's follower is widened from 0.8u to 4.5u before the run, which takes the stressed
* margin at sf_cold below zero at codes 0 and 1 in the wm bench while code 2 still passes. The
* widths go in by alter after the netlist is read, so the product's driver keeps one size.
.control
alter @n.xcore.xwd0.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd0.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd1.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd1.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd2.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd2.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd3.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd3.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd4.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd4.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd5.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd5.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd6.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd6.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd7.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd7.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd8.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd8.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd9.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd9.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd10.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd10.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd11.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd11.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd12.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd12.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd13.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd13.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd14.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd14.xmst1.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd15.xmst0.nsg13_lv_nmos[w] = 4.5u
alter @n.xcore.xwd15.xmst1.nsg13_lv_nmos[w] = 4.5u
.endc

.csparam retention=1
.include $ROOT/benches/macro_checks.spi
.end
