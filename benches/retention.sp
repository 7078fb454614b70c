sram10t retention current: core and routed controller at 0.6 V with RET high, then at 0.8 V with RET low, clock stopped low
.include $ROOT/spice/sram_core.spice
.include $ROOT/spice/sram_cal_ctrl_routed.spice
.include $ROOT/benches/powerup.spi

* SUPPLIES
* The core and the routed controller share a supply of their own, so the bench's drivers and
* loads are not counted. Both supplies stand at the retention level from the start, as after the
* ramp, and the cells start from the power-up pattern. A second run takes the same macro at 0.8 V
* with RET low, the standby that the mode replaces.
.param vret=0.6
.param retlevel={vret}
vcore vcore 0 {vret}
vbench vbench 0 {vret}
vretpin retpin 0 {retlevel}
vlow low 0 0

* PINS
* The clock stands low, RET is high in the first run and every other input is low. RST_N is released after 5 ns,
* so the controller's registers hold their reset state, READY low, through the run.
vreset rst_src 0 pwl(0 0 5n 0 5.2n {vret})
xbrst_n rst_n rst_src vbench 0 sg13g2_buf_1
xbclk clk low vbench 0 sg13g2_buf_4
xbret pin_ret retpin vbench 0 sg13g2_buf_1
xbrecal recal low vbench 0 sg13g2_buf_1
xbce pin_ce low vbench 0 sg13g2_buf_1
xbwe pin_we low vbench 0 sg13g2_buf_1
xba0 pin_a0 low vbench 0 sg13g2_buf_1
xba1 pin_a1 low vbench 0 sg13g2_buf_1
xba2 pin_a2 low vbench 0 sg13g2_buf_1
xba3 pin_a3 low vbench 0 sg13g2_buf_1
xbd0 pin_d0 low vbench 0 sg13g2_buf_1
xbd1 pin_d1 low vbench 0 sg13g2_buf_1
xbd2 pin_d2 low vbench 0 sg13g2_buf_1
xbd3 pin_d3 low vbench 0 sg13g2_buf_1
xbd4 pin_d4 low vbench 0 sg13g2_buf_1
xbd5 pin_d5 low vbench 0 sg13g2_buf_1
xbd6 pin_d6 low vbench 0 sg13g2_buf_1
xbd7 pin_d7 low vbench 0 sg13g2_buf_1
xbd8 pin_d8 low vbench 0 sg13g2_buf_1
xbd9 pin_d9 low vbench 0 sg13g2_buf_1
xbd10 pin_d10 low vbench 0 sg13g2_buf_1
xbd11 pin_d11 low vbench 0 sg13g2_buf_1
xbd12 pin_d12 low vbench 0 sg13g2_buf_1
xbd13 pin_d13 low vbench 0 sg13g2_buf_1
xbd14 pin_d14 low vbench 0 sg13g2_buf_1
xbd15 pin_d15 low vbench 0 sg13g2_buf_1

* CONTROLLER
xctrl cal_fail pin_ce clk cal ce ret we ready recal pin_ret rst_n pin_we pin_a0 pin_a1 pin_a2 pin_a3
+ acode0 acode1 acode2 a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pin_d0 pin_d1 pin_d2 pin_d3 pin_d4 pin_d5 pin_d6 pin_d7 pin_d8 pin_d9 pin_d10 pin_d11 pin_d12
+ pin_d13 pin_d14 pin_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vcore 0 sram_cal_ctrl

* CORE
* The precharge gates start off, as RET holds them, so the floating bitlines start near where
* they settle instead of at the supply.
xcore clk ce we cal ret a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ acode0 acode1 acode2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vcore 0 sram_core
.ic v(xcore.pre_rn)={vret} v(xcore.pre_wn)={vret} v(xcore.xct.retl)={vret}
.ic v(xcore.xct.xpu.pre_rnn)=0 v(xcore.xct.xpu.pre_wnn)=0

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

.options klu reltol=1e-3
.csparam vsupply={vret}
.control
save vcore#branch xcore.rbl0 xcore.wbl0 xcore.sae xcore.pre_rn ready
* The floating bitlines settle in microseconds at the fast corner and 85 C, so the current is
* read twice, and a run whose two readings differ by more than 2% gives no figure.
tran 10n 12u 0 200n uic
meas tran i_early avg vcore#branch from=9u to=10u
meas tran i_late avg vcore#branch from=11u to=12u
meas tran rbl_level find v(xcore.rbl0) at=12u
meas tran wbl_level find v(xcore.wbl0) at=12u
let macro_ua = -i_late * 1e6
let drift = abs(i_late - i_early) / abs(i_late)
let rbl_mv = rbl_level * 1e3
let wbl_mv = wbl_level * 1e3
echo "ret_rbl_mv = $&rbl_mv"
echo "ret_wbl_mv = $&wbl_mv"
if drift lt 0.02
  echo "ret_macro_ua = $&macro_ua"
else
  echo "retention: the supply current still moved by $&drift of itself between 9-10 us and 11-12 us"
end

* STANDBY AT 0.8 V
* Every bitline is precharged and nothing floats, so the current settles within a few
* microseconds.
alterparam vret=0.8
alterparam retlevel=0
reset
tran 10n 4u 0 200n uic
meas tran s_early avg vcore#branch from=3u to=3.5u
meas tran s_late avg vcore#branch from=3.5u to=4u
let standby_ua = -s_late * 1e6
let standby_drift = abs(s_late - s_early) / abs(s_late)
if standby_drift lt 0.02
  echo "standby_macro_ua = $&standby_ua"
else
  echo "standby: the supply current still moved by $&standby_drift of itself between 3-3.5 us and 3.5-4 us"
end
.endc
.end
