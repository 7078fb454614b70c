sram10t whole macro: calibration at 1.0 V, supply ramped to 0.8 V, pattern written, RECAL, pattern read
.param period=40n
.param vstart=1.0
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/powerup.spi

* SUPPLY, CLOCK AND RESET
* The supply starts at 1.0 V and falls to the corner's supply between 480 and 680 ns, after
* READY and before the stimulus writes (its first write is launched at the 18th fall).
* The clock, reset and bridges swing to the corner's supply throughout, and the kit buffers
* on the ramped supply give the core full-swing inputs. The power-up state is set at the
* corner's supply too, and the cells are pulled up to 1.0 V from there.
vsupply vdd 0 pwl(0 {vstart} 480n {vstart} 680n {vdd})
vclock clk_src 0 pulse(0 {vdd} 20n 200p 200p {period/2-200p} {period})
rclock clk_src clk_in 100
xbclk clk clk_in vdd 0 sg13g2_buf_4
vreset rst_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+200p} {vdd})
rreset rst_src rst_n 100

* BRIDGES
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* CONTROLLER AND STIMULUS
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/recal_stim.vvp"] delay=1n
adigital [clk_d rst_n_d recal_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d
+ q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d clk_d ready_stim_d] [core_ce_d core_we_d core_cal_d
+ core_a3_d core_a2_d core_a1_d core_a0_d core_d15_d core_d14_d core_d13_d core_d12_d core_d11_d
+ core_d10_d core_d9_d core_d8_d core_d7_d core_d6_d core_d5_d core_d4_d core_d3_d core_d2_d
+ core_d1_d core_d0_d acode2_d acode1_d acode0_d ready_d cal_fail_d ext_recal_d ext_ce_d ext_we_d
+ ext_a3_d ext_a2_d ext_a1_d ext_a0_d ext_d15_d ext_d14_d ext_d13_d ext_d12_d ext_d11_d ext_d10_d
+ ext_d9_d ext_d8_d ext_d7_d ext_d6_d ext_d5_d ext_d4_d ext_d3_d ext_d2_d ext_d1_d ext_d0_d chk_d
+ expect15_d expect14_d expect13_d expect12_d expect11_d expect10_d expect9_d expect8_d expect7_d
+ expect6_d expect5_d expect4_d expect3_d expect2_d expect1_d expect0_d done_d] digital
apins_in [clk rst_n] [clk_d rst_n_d] to_logic
aready_in [ready] [ready_stim_d] to_logic

* CORE PORT
acore_out [core_ce_d core_we_d core_cal_d core_a3_d core_a2_d core_a1_d core_a0_d core_d15_d
+ core_d14_d core_d13_d core_d12_d core_d11_d core_d10_d core_d9_d core_d8_d core_d7_d core_d6_d
+ core_d5_d core_d4_d core_d3_d core_d2_d core_d1_d core_d0_d acode2_d acode1_d acode0_d ready_d
+ cal_fail_d] [ce_u we_u cal_u a3_u a2_u a1_u a0_u d15_u d14_u d13_u d12_u d11_u d10_u d9_u d8_u
+ d7_u d6_u d5_u d4_u d3_u d2_u d1_u d0_u acode2_u acode1_u acode0_u ready_u cal_fail_u] to_analog
xbce ce ce_u vdd 0 sg13g2_buf_1
xbwe we we_u vdd 0 sg13g2_buf_1
xbcal cal cal_u vdd 0 sg13g2_buf_1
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

* READ DATA TO THE CONTROLLER
aq_in [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [q15_d q14_d q13_d q12_d q11_d
+ q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_logic

* EXTERNAL PORT
* The stimulus drives the macro's pins, RECAL included, as analog nets, changed at CLK fall.
astim_out [ext_recal_d ext_ce_d ext_we_d ext_a3_d ext_a2_d ext_a1_d ext_a0_d ext_d15_d ext_d14_d
+ ext_d13_d ext_d12_d ext_d11_d ext_d10_d ext_d9_d ext_d8_d ext_d7_d ext_d6_d ext_d5_d ext_d4_d
+ ext_d3_d ext_d2_d ext_d1_d ext_d0_d chk_d expect15_d expect14_d expect13_d expect12_d expect11_d
+ expect10_d expect9_d expect8_d expect7_d expect6_d expect5_d expect4_d expect3_d expect2_d
+ expect1_d expect0_d done_d] [recal ext_ce ext_we ext_a3 ext_a2 ext_a1 ext_a0 ext_d15 ext_d14
+ ext_d13 ext_d12 ext_d11 ext_d10 ext_d9 ext_d8 ext_d7 ext_d6 ext_d5 ext_d4 ext_d3 ext_d2 ext_d1
+ ext_d0 chk exp15 exp14 exp13 exp12 exp11 exp10 exp9 exp8 exp7 exp6 exp5 exp4 exp3 exp2 exp1 exp0
+ done] to_analog
rdone done done_late 100k
cdone done_late 0 50f

aport_in [recal ext_ce ext_we ext_a3 ext_a2 ext_a1 ext_a0 ext_d15 ext_d14 ext_d13 ext_d12 ext_d11
+ ext_d10 ext_d9 ext_d8 ext_d7 ext_d6 ext_d5 ext_d4 ext_d3 ext_d2 ext_d1 ext_d0] [recal_d ce_d we_d
+ a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d
+ d1_d d0_d] to_logic

* SIMULATOR
* Against the timestep stops met in write cycles, itl4 allows 40 Newton iterations a time point
* and rshunt gives each node 1 pS to ground. The stops at sf_cold remain (see Design failures).
.options noinit klu reltol=1e-3 maxord=2 itl4=40 rshunt=1e12
.csparam vmid={vdd/2}
.csparam tcycle={period}
.csparam reads=32
.csparam tcap=6u

* RECALIBRATION FIGURES
* Saved beside the macro checks' own nodes, which the run below measures as in the macro bench.
.control
save vdd recal
.endc
.csparam retention=0
.include $ROOT/benches/macro_checks.spi
.control
meas tran cal_ready_t when v(ready)=$&vmid rise=1
meas tran recal_t when v(recal)=$&vmid rise=1
* The bridge starts READY at mid-rail, so its fall is searched from the first rise on.
meas tran hold_t when v(ready)=$&vmid fall=1 td=$&cal_ready_t
meas tran again_t when v(ready)=$&vmid rise=2
let start_time = cal_ready_t + 5e-9
meas tran code_bit0 find v(acode0) at=$&start_time
meas tran code_bit1 find v(acode1) at=$&start_time
meas tran code_bit2 find v(acode2) at=$&start_time
* The code a cycle and a half after READY falls, in the first code of the new search
let search_time = hold_t + 1.5 * tcycle
meas tran search_bit0 find v(acode0) at=$&search_time
meas tran search_bit1 find v(acode1) at=$&search_time
meas tran search_bit2 find v(acode2) at=$&search_time
meas tran vdd_cal find v(vdd) at=$&cal_ready_t
meas tran vdd_recal find v(vdd) at=$&recal_t
let start_code = (code_bit0 gt vmid) + 2 * (code_bit1 gt vmid) + 4 * (code_bit2 gt vmid)
let search_code = (search_bit0 gt vmid) + 2 * (search_bit1 gt vmid) + 4 * (search_bit2 gt vmid)
let ready_low_cycles = (again_t - hold_t) / tcycle
let recal_ns = recal_t * 1e9
let ready_fall_ns = hold_t * 1e9
let ready_again_ns = again_t * 1e9
let vdd_cal_mv = vdd_cal * 1e3
let vdd_recal_mv = vdd_recal * 1e3
echo "start_code = $&start_code"
echo "vdd_cal_mv = $&vdd_cal_mv"
echo "recal_ns = $&recal_ns"
echo "vdd_recal_mv = $&vdd_recal_mv"
echo "ready_fall_ns = $&ready_fall_ns"
echo "search_code = $&search_code"
echo "ready_low_cycles = $&ready_low_cycles"
echo "ready_again_ns = $&ready_again_ns"
.endc
.end
