* SUPPLY, CLOCK AND RESET
* The system's supply. In retention the stimulus asks for 0.6 V (lower), and the supply ramps
* down and back at 2 V/us, the fastest slew that the datasheet allows.
bsupply vdd 0 v = {vdd} - ({vdd} - 0.6) * v(lower)
vclock clk_src 0 pulse(0 {vdd} 20n 200p 200p {period/2-200p} {period})
rclock clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_4
vreset rst_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+200p} {vdd})
rreset rst_src rst_n 100

* BRIDGES
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model to_supply dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100n t_fall=100n)

* CONTROLLER AND STIMULUS
* One Icarus image carries both, because libvvp runs one simulation a process. The stimulus
* drives the controller's external port inside it.
adigital [clk_d rst_n_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d
+ q1_d q0_d clk_d ready_stim_d] [core_ce_d core_we_d core_cal_d core_ret_d core_a3_d core_a2_d core_a1_d
+ core_a0_d core_d15_d core_d14_d core_d13_d core_d12_d core_d11_d core_d10_d core_d9_d core_d8_d
+ core_d7_d core_d6_d core_d5_d core_d4_d core_d3_d core_d2_d core_d1_d core_d0_d acode2_d acode1_d
+ acode0_d ready_d cal_fail_d chk_d expect15_d expect14_d expect13_d expect12_d expect11_d
+ expect10_d expect9_d expect8_d expect7_d expect6_d expect5_d expect4_d expect3_d expect2_d
+ expect1_d expect0_d done_d lower_d] digital
apins_in [clk rst_n] [clk_d rst_n_d] to_logic
aready_in [ready] [ready_stim_d] to_logic

* CORE PORT
acore_out [core_ce_d core_we_d core_cal_d core_ret_d core_a3_d core_a2_d core_a1_d core_a0_d core_d15_d
+ core_d14_d core_d13_d core_d12_d core_d11_d core_d10_d core_d9_d core_d8_d core_d7_d core_d6_d
+ core_d5_d core_d4_d core_d3_d core_d2_d core_d1_d core_d0_d acode2_d acode1_d acode0_d ready_d
+ cal_fail_d] [ce_u we_u cal_u ret_u a3_u a2_u a1_u a0_u d15_u d14_u d13_u d12_u d11_u d10_u d9_u d8_u
+ d7_u d6_u d5_u d4_u d3_u d2_u d1_u d0_u acode2_u acode1_u acode0_u ready_u cal_fail_u] to_analog
xbce ce ce_u vdd 0 sg13g2_buf_1
xbwe we we_u vdd 0 sg13g2_buf_1
xbcal cal cal_u vdd 0 sg13g2_buf_1
xbret ret ret_u vdd 0 sg13g2_buf_1
xba0 a0 a0_u vdd 0 sg13g2_buf_1
xba1 a1 a1_u vdd 0 sg13g2_buf_1
xba2 a2 a2_u vdd 0 sg13g2_buf_1
xba3 a3 a3_u vdd 0 sg13g2_buf_1
xbd0 d0 d0_u vdd 0 sg13g2_buf_1
xbd1 d1 d1_u vdd 0 sg13g2_buf_1
xbd2 d2 d2_u vdd 0 sg13g2_buf_1
xbd3 d3 d3_u vdd 0 sg13g2_buf_1
xbd4 d4 d4_u vdd 0 sg13g2_buf_1
xbd5 d5 d5_u vdd 0 sg13g2_buf_1
xbd6 d6 d6_u vdd 0 sg13g2_buf_1
xbd7 d7 d7_u vdd 0 sg13g2_buf_1
xbd8 d8 d8_u vdd 0 sg13g2_buf_1
xbd9 d9 d9_u vdd 0 sg13g2_buf_1
xbd10 d10 d10_u vdd 0 sg13g2_buf_1
xbd11 d11 d11_u vdd 0 sg13g2_buf_1
xbd12 d12 d12_u vdd 0 sg13g2_buf_1
xbd13 d13 d13_u vdd 0 sg13g2_buf_1
xbd14 d14 d14_u vdd 0 sg13g2_buf_1
xbd15 d15 d15_u vdd 0 sg13g2_buf_1
xbac0 acode0 acode0_u vdd 0 sg13g2_buf_1
xbac1 acode1 acode1_u vdd 0 sg13g2_buf_1
xbac2 acode2 acode2_u vdd 0 sg13g2_buf_1
xbready ready ready_u vdd 0 sg13g2_buf_1
xbfail cal_fail cal_fail_u vdd 0 sg13g2_buf_1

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

* READ DATA TO THE CONTROLLER
aq_in [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [q15_d q14_d q13_d q12_d q11_d
+ q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_logic

* STIMULUS CHECKS
astim_out [chk_d expect15_d expect14_d expect13_d expect12_d expect11_d expect10_d expect9_d
+ expect8_d expect7_d expect6_d expect5_d expect4_d expect3_d expect2_d expect1_d expect0_d done_d]
+ [chk exp15 exp14 exp13 exp12 exp11 exp10 exp9 exp8 exp7 exp6 exp5 exp4 exp3 exp2 exp1 exp0 done]
+ to_analog
alower [lower_d] [lower] to_supply
* End of run, a few ns after done, so the last read's strobe has fallen through vmid first
rdone done done_late 100k
cdone done_late 0 50f

* SIMULATOR
* Against the timestep stops met in write cycles, itl4 allows 40 Newton iterations a time point
* and rshunt gives each node 1 pS to ground.
* vntol of 0.1 mV in place of 1 uV ends Newton sooner on the nodes near ground.
.options noinit klu reltol=1e-3 maxord=2 itl4=40 rshunt=1e12 vntol=1e-4
.csparam vmid={vdd/2}
.csparam tcycle={period}
