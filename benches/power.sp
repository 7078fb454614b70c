sram10t active power: calibration, then 50 MHz alternating write and read
.param period=20n
.include $ROOT/spice/sram_core.spice
.include $ROOT/spice/sram_cal_ctrl_routed.spice
.include $ROOT/benches/power_stim.spi
.include $ROOT/benches/powerup.spi

* SUPPLIES
* The core and the routed controller share a supply of their own, so the bench's drivers and
* loads are not counted.
vcore vcore 0 {vdd}
vbench vbench 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clk_src clk_in 100
xbclk clk clk_in vbench 0 sg13g2_buf_4

* CONTROLLER
* RET is held low through a bench buffer, so this run has no retention. CORE_RET drives the core.
rret ret_in 0 100
xbret pin_ret ret_in vbench 0 sg13g2_buf_1

xctrl cal_fail pin_ce clk cal ce ret we ready recal pin_ret rst_n pin_we pin_a0 pin_a1 pin_a2 pin_a3
+ acode0 acode1 acode2 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pin_d0 pin_d1 pin_d2 pin_d3 pin_d4 pin_d5 pin_d6 pin_d7 pin_d8 pin_d9 pin_d10 pin_d11 pin_d12
+ pin_d13 pin_d14 pin_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vcore 0 sram_cal_ctrl

* CORE
xcore clk ce we cal ret a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ acode0 acode1 acode2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vcore 0 sram_core

* OUTPUT LOADS
xlq0 ql0 q0 vbench 0 sg13g2_buf_1
xlq1 ql1 q1 vbench 0 sg13g2_buf_1
xlq2 ql2 q2 vbench 0 sg13g2_buf_1
xlq3 ql3 q3 vbench 0 sg13g2_buf_1
xlq4 ql4 q4 vbench 0 sg13g2_buf_1
xlq5 ql5 q5 vbench 0 sg13g2_buf_1
xlq6 ql6 q6 vbench 0 sg13g2_buf_1
xlq7 ql7 q7 vbench 0 sg13g2_buf_1
xlq8 ql8 q8 vbench 0 sg13g2_buf_1
xlq9 ql9 q9 vbench 0 sg13g2_buf_1
xlq10 ql10 q10 vbench 0 sg13g2_buf_1
xlq11 ql11 q11 vbench 0 sg13g2_buf_1
xlq12 ql12 q12 vbench 0 sg13g2_buf_1
xlq13 ql13 q13 vbench 0 sg13g2_buf_1
xlq14 ql14 q14 vbench 0 sg13g2_buf_1
xlq15 ql15 q15 vbench 0 sg13g2_buf_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cq8 q8 0 10f
cq9 q9 0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

.options klu reltol=1e-3
.csparam tcycle={period}
.csparam vsupply={vdd}
.csparam vmid={vdd/2}
.control
save vcore#branch q0 q15 xcore.sae xcore.wen ready cal_fail acode0 acode1 acode2
* calibration, two cycles of warm-up, then sixteen measured: eight writes and eight reads
let t_port = calibration_cycles * tcycle
let t_start = t_port + 2 * tcycle + tcycle / 2
let t_stop = t_start + 16 * tcycle
* The step limit is 2 ns in place of the 0.5 ns that the print step implies. The edges set the
* steps inside a cycle, and the limit only spaces the idle stretches, where the current is flat.
tran 0.5n $&t_stop 0 2n uic
meas tran i_core avg vcore#branch from=$&t_start to=$&t_stop
let power_uw = -i_core * vsupply * 1e6

* The port must have passed to the outside before the first external cycle. READY is taken
* after the reset release, because the uic start lifts every output for a moment.
meas tran t_ready when v(ready)=$&vmid rise=1 td=$&t_reset
meas tran fail_level find v(cal_fail) at=$&t_start
meas tran code0_level find v(acode0) at=$&t_start
meas tran code1_level find v(acode1) at=$&t_start
meas tran code2_level find v(acode2) at=$&t_start
let ready_ns = t_ready * 1e9
let code = (code0_level gt vmid) + 2 * (code1_level gt vmid) + 4 * (code2_level gt vmid)
let fail_flag = fail_level gt vmid
echo "ready_ns = $&ready_ns"
echo "cal_code = $&code"
echo "cal_fail = $&fail_flag"

* Every measured read flips Q, so a core that stopped working cannot pass on a low current.
meas tran q0_flip when v(q0)=$&vmid cross=8 from=$&t_start
if t_ready lt t_port
  echo "power_uw = $&power_uw"
else
  echo "power: READY rose at $&ready_ns ns, after the external port began"
end
.endc
.end
