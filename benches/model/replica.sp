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

* READ COLUMN
* A latch on a read bitline pair held from two levels through 1k onto a column's capacitance,
* so its kickback acts as on a bitline, and its output buffer with the core's Q load.
.subckt read_column sae low high q vdd vss
rlow low rbl 1k
rhigh high rblb 1k
xcrbl rbl vss cparasitic c={cbl}
xcrblb rblb vss cparasitic c={cbl}
xsa sae rbl rblb sq sqb vdd vss sense_amp
xqb q sq vdd vss sg13g2_buf_2
xlq ql q vdd vss sg13g2_buf_1
cq q vss 10f
.ends read_column

* READ BITLINES
* Each latch sees the split that a column with one stack on reaches when the replica trips the
* detector with its own stacks on: the trip drop over the stack count. The first transient finds
* the drop and the second reads at that split. Even columns read a one, odd columns a zero.
vlow bl_low 0 {vdd}
vhigh bl_high 0 {vdd}
xcol0 sae bl_low bl_high q0 vdd 0 read_column
xcol1 sae bl_high bl_low q1 vdd 0 read_column
xcol2 sae bl_low bl_high q2 vdd 0 read_column
xcol3 sae bl_high bl_low q3 vdd 0 read_column
xcol4 sae bl_low bl_high q4 vdd 0 read_column
xcol5 sae bl_high bl_low q5 vdd 0 read_column
xcol6 sae bl_low bl_high q6 vdd 0 read_column
xcol7 sae bl_high bl_low q7 vdd 0 read_column
xcol8 sae bl_low bl_high q8 vdd 0 read_column
xcol9 sae bl_high bl_low q9 vdd 0 read_column
xcol10 sae bl_low bl_high q10 vdd 0 read_column
xcol11 sae bl_high bl_low q11 vdd 0 read_column
xcol12 sae bl_low bl_high q12 vdd 0 read_column
xcol13 sae bl_high bl_low q13 vdd 0 read_column
xcol14 sae bl_low bl_high q14 vdd 0 read_column
xcol15 sae bl_high bl_low q15 vdd 0 read_column

* LATCH STATE
* Every output starts opposite to the bit it reads, so every Q moves.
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
tran 20p 12n uic
meas tran word_line when v(xrb.rrwl)=$&half rise=1
meas tran trip when v(xrb.det)=$&half rise=1 td=$&word_line
meas tran trip_level find v(xrb.rblr) at=$&trip
let bl_low = supply - (supply - trip_level) / stacks
set trip_level = $&trip_level
alter vlow dc = $&bl_low
tran 20p 12n uic
write model_replica.raw

save i(vstack_bl)
dc vstack_bl $trip_level $&supply 5m
write model_stack.raw
.endc
.end
