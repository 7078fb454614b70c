sram10t replica read path: replica discharge, detector, SAE and the sixteen latches it fires
.csparam vdd = {vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* STROBES
* Precharge is released 1 ns ahead of the replica word line, through kit buffers from 100 ohm.
vpre pre_src 0 pwl(0 0 2n 0 2.2n {vdd})
rpre pre_src pre_in 100
xbpre pre_rn pre_in vdd 0 sg13g2_buf_4
vren ren_src 0 pwl(0 0 3n 0 3.2n {vdd})
rren ren_src ren_in 100
xbren ren ren_in vdd 0 sg13g2_buf_4

* REPLICA
xrb ren pre_rn sae vdd 0 replica_bl

* READ ROW
* A row's word line from the decoder's own gate and driver, enabled with the replica's, and its
* wire as in sram_array. Its 32 read access gates are the columns' stacks below.
xrowgate vdd vdd ren rown vdd 0 rd_nand3
xrowdrv rown rwl vdd 0 rd_driver
xcrwl rwl 0 cparasitic c=14.4f

* READ COLUMN
* A read bitline pair with its precharge, the selected row's two read stacks (copies of the
* cell's, data on one side) and the other fifteen rows' stacks with their word lines off, the
* column wire as in sram_array, and the latch with its output buffer and the core's Q load.
.subckt read_column sae rwl pre_rn one zero q vdd vss
xpc pre_rn pre_rn rbl rblb wbl wblb vdd precharge
xread rwl one rbl vss rb_stack
xreadb rwl zero rblb vss rb_stack
xma rbl vss na vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 $ the idle rows' read access devices
xmd na vdd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 $ their data devices
xmab rblb vss nab vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 $ matches xma
xmdb nab vdd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=15 $ matches xmd
xcrbl rbl vss cparasitic c=7.68f
xcrblb rblb vss cparasitic c=7.68f
xsa sae rbl rblb sq sqb vdd vss sense_amp
xqb q sq vdd vss sg13g2_buf_2
xlq ql q vdd vss sg13g2_buf_1
cq q vss 10f
.ends read_column

* COLUMNS
* Even columns read a one (RBL falls) and odd columns a zero.
xcol0 sae rwl pre_rn vdd 0 q0 vdd 0 read_column
xcol1 sae rwl pre_rn 0 vdd q1 vdd 0 read_column
xcol2 sae rwl pre_rn vdd 0 q2 vdd 0 read_column
xcol3 sae rwl pre_rn 0 vdd q3 vdd 0 read_column
xcol4 sae rwl pre_rn vdd 0 q4 vdd 0 read_column
xcol5 sae rwl pre_rn 0 vdd q5 vdd 0 read_column
xcol6 sae rwl pre_rn vdd 0 q6 vdd 0 read_column
xcol7 sae rwl pre_rn 0 vdd q7 vdd 0 read_column
xcol8 sae rwl pre_rn vdd 0 q8 vdd 0 read_column
xcol9 sae rwl pre_rn 0 vdd q9 vdd 0 read_column
xcol10 sae rwl pre_rn vdd 0 q10 vdd 0 read_column
xcol11 sae rwl pre_rn 0 vdd q11 vdd 0 read_column
xcol12 sae rwl pre_rn vdd 0 q12 vdd 0 read_column
xcol13 sae rwl pre_rn 0 vdd q13 vdd 0 read_column
xcol14 sae rwl pre_rn vdd 0 q14 vdd 0 read_column
xcol15 sae rwl pre_rn 0 vdd q15 vdd 0 read_column

* LATCH STATE
* Every output starts opposite to the bit it reads, so every Q moves. The states are held through
* the operating point, so the bitlines and the latches start settled.
.ic v(xcol0.sq)=0 v(xcol0.sqb)={vdd} v(q0)=0 v(xcol1.sq)={vdd} v(xcol1.sqb)=0 v(q1)={vdd}
.ic v(xcol2.sq)=0 v(xcol2.sqb)={vdd} v(q2)=0 v(xcol3.sq)={vdd} v(xcol3.sqb)=0 v(q3)={vdd}
.ic v(xcol4.sq)=0 v(xcol4.sqb)={vdd} v(q4)=0 v(xcol5.sq)={vdd} v(xcol5.sqb)=0 v(q5)={vdd}
.ic v(xcol6.sq)=0 v(xcol6.sqb)={vdd} v(q6)=0 v(xcol7.sq)={vdd} v(xcol7.sqb)=0 v(q7)={vdd}
.ic v(xcol8.sq)=0 v(xcol8.sqb)={vdd} v(q8)=0 v(xcol9.sq)={vdd} v(xcol9.sqb)=0 v(q9)={vdd}
.ic v(xcol10.sq)=0 v(xcol10.sqb)={vdd} v(q10)=0 v(xcol11.sq)={vdd} v(xcol11.sqb)=0 v(q11)={vdd}
.ic v(xcol12.sq)=0 v(xcol12.sqb)={vdd} v(q12)=0 v(xcol13.sq)={vdd} v(xcol13.sqb)=0 v(q13)={vdd}
.ic v(xcol14.sq)=0 v(xcol14.sqb)={vdd} v(q14)=0 v(xcol15.sq)={vdd} v(xcol15.sqb)=0 v(q15)={vdd}

* READ STACK
* One replica stack alone, swept over the replica's swing for its mean current.
vstack_wl stack_wl 0 {vdd}
vstack_bl stack_bl 0 {vdd}
xstack stack_wl stack_wl stack_bl 0 rb_stack

.control
* The node vdd is a vector of the transient's plot, so the supply is copied under another name.
let supply = vdd
let half = vdd / 2
save xrb.rrwl xrb.rblr xrb.det xrb.saen sae
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20p 12n
meas tran word_line when v(xrb.rrwl)=$&half rise=1
meas tran trip when v(xrb.det)=$&half rise=1 td=$&word_line
meas tran trip_level find v(xrb.rblr) at=$&trip
set trip_level = $&trip_level
write model_replica.raw

save i(vstack_bl)
dc vstack_bl $trip_level $&supply 5m
write model_stack.raw
.endc
.end
