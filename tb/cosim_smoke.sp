* d_cosim smoke test: controller and stimulus around a register-free fake core

* SUPPLY, CLOCK AND RESET
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vclock clk_src 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 90n 0 90.2n {vdd})
rreset rst_src rst_n 100

* BRIDGES
* XSPICE bridges and d_cosim default to 1 ns of delay, so every delay is set here.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* DIGITAL
* libvvp runs one simulation a process, so the controller and the stimulus share one image.
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim.vvp"] delay=10p
adigital [clk_d rst_n_d ce_d we_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d
+ q4_d q3_d q2_d q1_d q0_d clk_d ready_stim_d] [core_ce_d core_we_d core_cal_d core_a3_d core_a2_d
+ core_a1_d core_a0_d core_d15_d core_d14_d core_d13_d core_d12_d core_d11_d core_d10_d core_d9_d
+ core_d8_d core_d7_d core_d6_d core_d5_d core_d4_d core_d3_d core_d2_d core_d1_d core_d0_d acode2_d
+ acode1_d acode0_d ready_d cal_fail_d ext_ce_d ext_we_d ext_a3_d ext_a2_d ext_a1_d ext_a0_d ext_d15_d
+ ext_d14_d ext_d13_d ext_d12_d ext_d11_d ext_d10_d ext_d9_d ext_d8_d ext_d7_d ext_d6_d ext_d5_d
+ ext_d4_d ext_d3_d ext_d2_d ext_d1_d ext_d0_d chk_d expect15_d expect14_d expect13_d expect12_d
+ expect11_d expect10_d expect9_d expect8_d expect7_d expect6_d expect5_d expect4_d expect3_d
+ expect2_d expect1_d expect0_d done_d] digital

apins_in [clk rst_n] [clk_d rst_n_d] to_logic
aready_in [ready] [ready_stim_d] to_logic

* CORE PORT
acore_out [core_ce_d core_we_d core_cal_d core_a3_d core_a2_d core_a1_d core_a0_d core_d15_d
+ core_d14_d core_d13_d core_d12_d core_d11_d core_d10_d core_d9_d core_d8_d core_d7_d core_d6_d
+ core_d5_d core_d4_d core_d3_d core_d2_d core_d1_d core_d0_d acode2_d acode1_d acode0_d ready_d
+ cal_fail_d] [core_ce_u core_we_u core_cal_u core_a3_u core_a2_u core_a1_u core_a0_u core_d15_u
+ core_d14_u core_d13_u core_d12_u core_d11_u core_d10_u core_d9_u core_d8_u core_d7_u core_d6_u
+ core_d5_u core_d4_u core_d3_u core_d2_u core_d1_u core_d0_u acode2_u acode1_u acode0_u ready_u
+ cal_fail_u] to_analog
xbuf_core_ce core_ce core_ce_u vdd 0 sg13g2_buf_1
xbuf_core_we core_we core_we_u vdd 0 sg13g2_buf_1
xbuf_core_cal core_cal core_cal_u vdd 0 sg13g2_buf_1
xbuf_core_a3 core_a3 core_a3_u vdd 0 sg13g2_buf_1
xbuf_core_a2 core_a2 core_a2_u vdd 0 sg13g2_buf_1
xbuf_core_a1 core_a1 core_a1_u vdd 0 sg13g2_buf_1
xbuf_core_a0 core_a0 core_a0_u vdd 0 sg13g2_buf_1
xbuf_core_d15 core_d15 core_d15_u vdd 0 sg13g2_buf_1
xbuf_core_d14 core_d14 core_d14_u vdd 0 sg13g2_buf_1
xbuf_core_d13 core_d13 core_d13_u vdd 0 sg13g2_buf_1
xbuf_core_d12 core_d12 core_d12_u vdd 0 sg13g2_buf_1
xbuf_core_d11 core_d11 core_d11_u vdd 0 sg13g2_buf_1
xbuf_core_d10 core_d10 core_d10_u vdd 0 sg13g2_buf_1
xbuf_core_d9 core_d9 core_d9_u vdd 0 sg13g2_buf_1
xbuf_core_d8 core_d8 core_d8_u vdd 0 sg13g2_buf_1
xbuf_core_d7 core_d7 core_d7_u vdd 0 sg13g2_buf_1
xbuf_core_d6 core_d6 core_d6_u vdd 0 sg13g2_buf_1
xbuf_core_d5 core_d5 core_d5_u vdd 0 sg13g2_buf_1
xbuf_core_d4 core_d4 core_d4_u vdd 0 sg13g2_buf_1
xbuf_core_d3 core_d3 core_d3_u vdd 0 sg13g2_buf_1
xbuf_core_d2 core_d2 core_d2_u vdd 0 sg13g2_buf_1
xbuf_core_d1 core_d1 core_d1_u vdd 0 sg13g2_buf_1
xbuf_core_d0 core_d0 core_d0_u vdd 0 sg13g2_buf_1
xbuf_acode2 acode2 acode2_u vdd 0 sg13g2_buf_1
xbuf_acode1 acode1 acode1_u vdd 0 sg13g2_buf_1
xbuf_acode0 acode0 acode0_u vdd 0 sg13g2_buf_1
xbuf_ready ready ready_u vdd 0 sg13g2_buf_1
xbuf_cal_fail cal_fail cal_fail_u vdd 0 sg13g2_buf_1

* FAKE CORE
* Q follows the buffered D with no register, so every calibration read passes at code 0.
aq_in [core_d15 core_d14 core_d13 core_d12 core_d11 core_d10 core_d9 core_d8 core_d7 core_d6
+ core_d5 core_d4 core_d3 core_d2 core_d1 core_d0] [q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d
+ q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] to_logic

* EXTERNAL PORT
astim_out [ext_ce_d ext_we_d ext_a3_d ext_a2_d ext_a1_d ext_a0_d ext_d15_d ext_d14_d ext_d13_d
+ ext_d12_d ext_d11_d ext_d10_d ext_d9_d ext_d8_d ext_d7_d ext_d6_d ext_d5_d ext_d4_d ext_d3_d
+ ext_d2_d ext_d1_d ext_d0_d chk_d expect15_d expect14_d expect13_d expect12_d expect11_d expect10_d
+ expect9_d expect8_d expect7_d expect6_d expect5_d expect4_d expect3_d expect2_d expect1_d expect0_d
+ done_d] [ext_ce ext_we ext_a3 ext_a2 ext_a1 ext_a0 ext_d15 ext_d14 ext_d13 ext_d12 ext_d11 ext_d10
+ ext_d9 ext_d8 ext_d7 ext_d6 ext_d5 ext_d4 ext_d3 ext_d2 ext_d1 ext_d0 chk expect15 expect14 expect13
+ expect12 expect11 expect10 expect9 expect8 expect7 expect6 expect5 expect4 expect3 expect2 expect1
+ expect0 done] to_analog
aport_in [ext_ce ext_we ext_a3 ext_a2 ext_a1 ext_a0 ext_d15 ext_d14 ext_d13 ext_d12 ext_d11 ext_d10
+ ext_d9 ext_d8 ext_d7 ext_d6 ext_d5 ext_d4 ext_d3 ext_d2 ext_d1 ext_d0] [ce_d we_d a3_d a2_d a1_d
+ a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ to_logic

.options noinit
.csparam vmid = {vdd/2}

.control
save clk rst_n ready cal_fail core_ce core_we core_cal core_a0 core_a3 core_d0 core_d15
+ acode0 acode1 acode2 chk expect0 done
tran 1n 3100n

meas tran ready_time when v(ready)=$&vmid rise=1
meas tran done_time when v(done)=$&vmid rise=1
meas tran last_read when v(chk)=$&vmid rise=32
meas tran code_bit0 find v(acode0) at=3000n
meas tran code_bit1 find v(acode1) at=3000n
meas tran code_bit2 find v(acode2) at=3000n
meas tran fail_level find v(cal_fail) at=3000n

* Port samples against the planned sequence
let port_errors = 0
meas tran sample0 find v(core_ce) at=300n
let port_errors = port_errors + ((sample0 gt vmid) ne 1)
meas tran sample1 find v(core_cal) at=300n
let port_errors = port_errors + ((sample1 gt vmid) ne 1)
meas tran sample2 find v(core_we) at=300n
let port_errors = port_errors + ((sample2 gt vmid) ne 1)
meas tran sample3 find v(core_d15) at=300n
let port_errors = port_errors + ((sample3 gt vmid) ne 1)
meas tran sample4 find v(core_d0) at=300n
let port_errors = port_errors + ((sample4 gt vmid) ne 0)
meas tran sample5 find v(core_cal) at=745n
let port_errors = port_errors + ((sample5 gt vmid) ne 0)
meas tran sample6 find v(core_we) at=745n
let port_errors = port_errors + ((sample6 gt vmid) ne 1)
meas tran sample7 find v(core_a3) at=745n
let port_errors = port_errors + ((sample7 gt vmid) ne 1)
meas tran sample8 find v(core_a0) at=745n
let port_errors = port_errors + ((sample8 gt vmid) ne 0)
meas tran sample9 find v(core_d15) at=745n
let port_errors = port_errors + ((sample9 gt vmid) ne 1)
meas tran sample10 find v(core_a0) at=785n
let port_errors = port_errors + ((sample10 gt vmid) ne 1)
meas tran sample11 find v(core_d15) at=785n
let port_errors = port_errors + ((sample11 gt vmid) ne 0)
meas tran sample12 find v(core_d0) at=785n
let port_errors = port_errors + ((sample12 gt vmid) ne 1)
meas tran sample13 find v(core_we) at=1225n
let port_errors = port_errors + ((sample13 gt vmid) ne 0)
meas tran sample14 find v(core_a3) at=1225n
let port_errors = port_errors + ((sample14 gt vmid) ne 0)
meas tran sample15 find v(chk) at=1225n
let port_errors = port_errors + ((sample15 gt vmid) ne 1)
meas tran sample16 find v(expect0) at=1225n
let port_errors = port_errors + ((sample16 gt vmid) ne 0)
meas tran sample17 find v(core_we) at=1905n
let port_errors = port_errors + ((sample17 gt vmid) ne 1)
meas tran sample18 find v(core_a0) at=1905n
let port_errors = port_errors + ((sample18 gt vmid) ne 1)
meas tran sample19 find v(core_d15) at=1905n
let port_errors = port_errors + ((sample19 gt vmid) ne 1)
meas tran sample20 find v(core_d0) at=1905n
let port_errors = port_errors + ((sample20 gt vmid) ne 0)
meas tran sample21 find v(core_we) at=2345n
let port_errors = port_errors + ((sample21 gt vmid) ne 0)
meas tran sample22 find v(core_a3) at=2345n
let port_errors = port_errors + ((sample22 gt vmid) ne 1)
meas tran sample23 find v(core_a0) at=2345n
let port_errors = port_errors + ((sample23 gt vmid) ne 1)
meas tran sample24 find v(expect0) at=2345n
let port_errors = port_errors + ((sample24 gt vmid) ne 0)
meas tran sample25 find v(core_a3) at=2945n
let port_errors = port_errors + ((sample25 gt vmid) ne 0)
meas tran sample26 find v(core_a0) at=2945n
let port_errors = port_errors + ((sample26 gt vmid) ne 0)
meas tran sample27 find v(chk) at=2945n
let port_errors = port_errors + ((sample27 gt vmid) ne 1)
meas tran sample28 find v(expect0) at=2945n
let port_errors = port_errors + ((sample28 gt vmid) ne 1)
meas tran sample29 find v(core_ce) at=3000n
let port_errors = port_errors + ((sample29 gt vmid) ne 0)
meas tran sample30 find v(chk) at=3000n
let port_errors = port_errors + ((sample30 gt vmid) ne 0)
meas tran sample31 find v(done) at=3000n
let port_errors = port_errors + ((sample31 gt vmid) ne 1)
meas tran sample32 find v(ready) at=3000n
let port_errors = port_errors + ((sample32 gt vmid) ne 1)

let ready_ns = ready_time * 1e9
let done_ns = done_time * 1e9
let last_read_ns = last_read * 1e9
let code = (code_bit0 gt vmid) + 2 * (code_bit1 gt vmid) + 4 * (code_bit2 gt vmid)
let fail_flag = fail_level gt vmid
echo "ready_ns = $&ready_ns"
echo "cal_code = $&code"
echo "cal_fail = $&fail_flag"
echo "last_read_ns = $&last_read_ns"
echo "done_ns = $&done_ns"
echo "port_errors = $&port_errors"
.endc

.end
