sram10t read path: bitline split at SAE over three reads of the core, the first one out of retention
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/powerup.spi
.include $ROOT/benches/wake_bitlines.spi

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
rclock clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_4

* RETENTION
* The run starts in retention with the bitlines where a long retention can leave them, and RET
* is launched low at the first CLK fall, with the read of row 0. The precharge gates start off,
* as RET holds them.
vret ret_src 0 pwl(0 {vdd} {period} {vdd} {period+200p} 0)
xbret ret ret_src vdd 0 sg13g2_buf_1
.ic v(xcore.pre_rn)={vdd} v(xcore.pre_wn)={vdd} v(xcore.xct.retl)={vdd}
.ic v(xcore.xct.xpu.pre_rnn)=0 v(xcore.xct.xpu.pre_wnn)=0

* CONTROLS
* Every cycle after RET falls is a read at assist code 0. CE is low while RET is high, as the
* controller gates it, so no read runs in the retention cycle and discharges the bitlines'
* starting state.
vce ce_src 0 pwl(0 0 {period} 0 {period+200p} {vdd})
vlow low 0 0
xbce ce ce_src vdd 0 sg13g2_buf_1
xbwe we low vdd 0 sg13g2_buf_1
xbcal cal low vdd 0 sg13g2_buf_1
xbacode0 acode0 low vdd 0 sg13g2_buf_1
xbacode1 acode1 low vdd 0 sg13g2_buf_1
xbacode2 acode2 low vdd 0 sg13g2_buf_1
xbd0 d0 low vdd 0 sg13g2_buf_1
xbd1 d1 low vdd 0 sg13g2_buf_1
xbd2 d2 low vdd 0 sg13g2_buf_1
xbd3 d3 low vdd 0 sg13g2_buf_1
xbd4 d4 low vdd 0 sg13g2_buf_1
xbd5 d5 low vdd 0 sg13g2_buf_1
xbd6 d6 low vdd 0 sg13g2_buf_1
xbd7 d7 low vdd 0 sg13g2_buf_1
xbd8 d8 low vdd 0 sg13g2_buf_1
xbd9 d9 low vdd 0 sg13g2_buf_1
xbd10 d10 low vdd 0 sg13g2_buf_1
xbd11 d11 low vdd 0 sg13g2_buf_1
xbd12 d12 low vdd 0 sg13g2_buf_1
xbd13 d13 low vdd 0 sg13g2_buf_1
xbd14 d14 low vdd 0 sg13g2_buf_1
xbd15 d15 low vdd 0 sg13g2_buf_1

* ADDRESS
* Rows 0, 5 and 10, each set at the CLK fall ahead of its read, after the cycle in retention.
va0 a0_src 0 pwl(0 0 {2*period} 0 {2*period+200p} {vdd} {3*period} {vdd} {3*period+200p} 0)
va1 a1_src 0 pwl(0 0 {3*period} 0 {3*period+200p} {vdd})
va2 a2_src 0 pwl(0 0 {2*period} 0 {2*period+200p} {vdd} {3*period} {vdd} {3*period+200p} 0)
va3 a3_src 0 pwl(0 0 {3*period} 0 {3*period+200p} {vdd})
xba0 a0 a0_src vdd 0 sg13g2_buf_1
xba1 a1 a1_src vdd 0 sg13g2_buf_1
xba2 a2 a2_src vdd 0 sg13g2_buf_1
xba3 a3 a3_src vdd 0 sg13g2_buf_1

* CORE
xcore clk ce we cal ret a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ acode0 acode1 acode2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 sram_core

* OUTPUT LOADS
xlq0 ql0 q0 vdd 0 sg13g2_buf_1
xlq1 ql1 q1 vdd 0 sg13g2_buf_1
xlq2 ql2 q2 vdd 0 sg13g2_buf_1
xlq3 ql3 q3 vdd 0 sg13g2_buf_1
xlq4 ql4 q4 vdd 0 sg13g2_buf_1
xlq5 ql5 q5 vdd 0 sg13g2_buf_1
xlq6 ql6 q6 vdd 0 sg13g2_buf_1
xlq7 ql7 q7 vdd 0 sg13g2_buf_1
xlq8 ql8 q8 vdd 0 sg13g2_buf_1
xlq9 ql9 q9 vdd 0 sg13g2_buf_1
xlq10 ql10 q10 vdd 0 sg13g2_buf_1
xlq11 ql11 q11 vdd 0 sg13g2_buf_1
xlq12 ql12 q12 vdd 0 sg13g2_buf_1
xlq13 ql13 q13 vdd 0 sg13g2_buf_1
xlq14 ql14 q14 vdd 0 sg13g2_buf_1
xlq15 ql15 q15 vdd 0 sg13g2_buf_1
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

* trtol of 4 in place of 7, because three of forty mismatch samples stopped with timestep too
* small in the second read, 1.8 to 4.9 ns after CLK rose (see Design failures).
.options noinit klu reltol=1e-3 maxord=2 trtol=4

.control
save vdd clk ret q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xcore.sae xcore.xrb.rrwl xcore.xrb.rblr xcore.xrb.det xcore.rwl0 xcore.rwl5 xcore.rwl10
+ xcore.xarr.xr0c0_q xcore.xarr.xr0c1_q xcore.xarr.xr0c2_q xcore.xarr.xr0c3_q xcore.xarr.xr0c4_q xcore.xarr.xr0c5_q xcore.xarr.xr0c6_q xcore.xarr.xr0c7_q
+ xcore.xarr.xr0c8_q xcore.xarr.xr0c9_q xcore.xarr.xr0c10_q xcore.xarr.xr0c11_q xcore.xarr.xr0c12_q xcore.xarr.xr0c13_q xcore.xarr.xr0c14_q xcore.xarr.xr0c15_q
+ xcore.xarr.xr5c0_q xcore.xarr.xr5c1_q xcore.xarr.xr5c2_q xcore.xarr.xr5c3_q xcore.xarr.xr5c4_q xcore.xarr.xr5c5_q xcore.xarr.xr5c6_q xcore.xarr.xr5c7_q
+ xcore.xarr.xr5c8_q xcore.xarr.xr5c9_q xcore.xarr.xr5c10_q xcore.xarr.xr5c11_q xcore.xarr.xr5c12_q xcore.xarr.xr5c13_q xcore.xarr.xr5c14_q xcore.xarr.xr5c15_q
+ xcore.xarr.xr10c0_q xcore.xarr.xr10c1_q xcore.xarr.xr10c2_q xcore.xarr.xr10c3_q xcore.xarr.xr10c4_q xcore.xarr.xr10c5_q xcore.xarr.xr10c6_q xcore.xarr.xr10c7_q
+ xcore.xarr.xr10c8_q xcore.xarr.xr10c9_q xcore.xarr.xr10c10_q xcore.xarr.xr10c11_q xcore.xarr.xr10c12_q xcore.xarr.xr10c13_q xcore.xarr.xr10c14_q xcore.xarr.xr10c15_q
+ xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7
+ xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
+ xcore.rblb0 xcore.rblb1 xcore.rblb2 xcore.rblb3 xcore.rblb4 xcore.rblb5 xcore.rblb6 xcore.rblb7
+ xcore.rblb8 xcore.rblb9 xcore.rblb10 xcore.rblb11 xcore.rblb12 xcore.rblb13 xcore.rblb14 xcore.rblb15
+ xcore.wbl0 xcore.wbl1 xcore.wbl2 xcore.wbl3 xcore.wbl4 xcore.wbl5 xcore.wbl6 xcore.wbl7
+ xcore.wbl8 xcore.wbl9 xcore.wbl10 xcore.wbl11 xcore.wbl12 xcore.wbl13 xcore.wbl14 xcore.wbl15
+ xcore.wblb0 xcore.wblb1 xcore.wblb2 xcore.wblb3 xcore.wblb4 xcore.wblb5 xcore.wblb6 xcore.wblb7
+ xcore.wblb8 xcore.wblb9 xcore.wblb10 xcore.wblb11 xcore.wblb12 xcore.wblb13 xcore.wblb14 xcore.wblb15
tran 1n 155n uic
rusage totaltime
write read_split.raw
.endc
.end
