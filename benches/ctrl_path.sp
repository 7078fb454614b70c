sram10t controller critical path: kit register clock to Q and the routed gate chain
.param period=40n

* SUPPLIES AND CLOCK
vsupply vdd 0 {vdd}
vclock clk_src 0 pulse(0 {vdd} 20n 100p 100p {period/2-100p} {period})
rclock clk_src clk_in 100
xbclk ck clk_in vdd 0 sg13g2_buf_4
vreset rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rreset rst_src rst_in 100
xbrst rst_n rst_in vdd 0 sg13g2_buf_1

* LAUNCH REGISTER
* D is Q inverted, so Q toggles at every clock and the chain sees both edges.
xlaunch q ck qn rst_n vdd 0 sg13g2_dfrbpq_1
xtoggle qn q vdd 0 sg13g2_inv_1

* GATE CHAIN
* The cells, pins and fanouts of the worst register path of the routed netlist at the slow corner
* (step[2] to cal_d[14]). Side inputs are tied to their non-controlling levels, and each stage
* drives its fanout as kit inverters; wire capacitance is left out, as it does not scale with the supply.
xg1 n1 q vdd vdd 0 sg13g2_nor2b_2
xg2 n2 0 0 n1 0 vdd 0 sg13g2_or4_1
xg3 n3 0 0 0 n2 vdd 0 sg13g2_nor4_1
xg4 n4 vdd vdd n3 vdd 0 sg13g2_nand3_1
xg5 n5 vdd vdd n4 vdd 0 sg13g2_and3_1
xg6 n6 n5 0 vdd vdd 0 sg13g2_o21ai_1
xcapture qc ck n6 rst_n vdd 0 sg13g2_dfrbpq_1

* FANOUT LOADS
xlq1 lq1 q vdd 0 sg13g2_inv_1
xlq2 lq2 q vdd 0 sg13g2_inv_1
xlq3 lq3 q vdd 0 sg13g2_inv_1
xlq4 lq4 q vdd 0 sg13g2_inv_1
xl11 l11 n1 vdd 0 sg13g2_inv_1
xl12 l12 n1 vdd 0 sg13g2_inv_1
xl21 l21 n2 vdd 0 sg13g2_inv_1
xl31 l31 n3 vdd 0 sg13g2_inv_1
xl41 l41 n4 vdd 0 sg13g2_inv_1
xl42 l42 n4 vdd 0 sg13g2_inv_1
xl43 l43 n4 vdd 0 sg13g2_inv_1
xl51 l51 n5 vdd 0 sg13g2_inv_1
xl52 l52 n5 vdd 0 sg13g2_inv_1

.csparam vmid={vdd/2}
.control
save ck q n6
tran 10p 140n
* Clock rise 2 takes Q from 1 to 0, clock rise 3 from 0 to 1.
meas tran q_fall_path trig v(ck) val=$&vmid rise=2 targ v(n6) val=$&vmid cross=1 td=60n
meas tran q_rise_path trig v(ck) val=$&vmid rise=3 targ v(n6) val=$&vmid cross=1 td=100n
let q_fall_ns = q_fall_path * 1e9
let q_rise_ns = q_rise_path * 1e9
echo "q_fall_ns = $&q_fall_ns"
echo "q_rise_ns = $&q_rise_ns"
.endc
.end
