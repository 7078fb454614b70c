sram10t read access: read word line to Q in two reads of the core, every bit flipping
.param period=40n
.include $ROOT/spice/sram_core.spice
.include state.spi

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
rclock clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_4

* CONTROLS
* Every cycle is a read at assist code 0.
vhigh high 0 {vdd}
vlow low 0 0
xbce ce high vdd 0 sg13g2_buf_1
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
* Row 0, then row 15 from the first CLK fall: both ends of the read bitlines.
va0 a0_src 0 pwl(0 0 {period} 0 {period+200p} {vdd})
va1 a1_src 0 pwl(0 0 {period} 0 {period+200p} {vdd})
va2 a2_src 0 pwl(0 0 {period} 0 {period+200p} {vdd})
va3 a3_src 0 pwl(0 0 {period} 0 {period+200p} {vdd})
xba0 a0 a0_src vdd 0 sg13g2_buf_1
xba1 a1 a1_src vdd 0 sg13g2_buf_1
xba2 a2 a2_src vdd 0 sg13g2_buf_1
xba3 a3 a3_src vdd 0 sg13g2_buf_1

* CORE
* RET held low, no retention in this run
vret ret 0 0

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

.options noinit klu reltol=1e-3 maxord=2

.control
save vdd clk xcore.rwl0 xcore.rwl15 xcore.sae
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
set xtrtol=7
tran 0.1n 78n uic
rusage totaltime
write model_read.raw
.endc
.end
