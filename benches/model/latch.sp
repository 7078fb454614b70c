sram10t sense latches on the extracted array: row 0 read with SAE from the replica
.csparam vdd = {vdd}
.include latch_state.spi

* SUPPLY
vsupply vdd 0 {vdd}

* STROBES
* The run starts from the set state without an operating point, which the array's latches make
* slow to find, so the bitlines and the latches' inner nodes get 8 ns of precharge first.
* Precharge is released 1 ns ahead of the word lines, through kit buffers from 100 ohm.
vpre pre_src 0 pwl(0 0 8n 0 8.2n {vdd})
rpre pre_src pre_in 100
xbpre pre_rn pre_in vdd 0 sg13g2_buf_4
vren ren_src 0 pwl(0 0 9n 0 9.2n {vdd})
rren ren_src ren_in 100
xbren ren ren_in vdd 0 sg13g2_buf_4

* REPLICA
xrb ren pre_rn sae vdd 0 replica_bl

* ROW 0
* The decoder's own gate and driver, enabled with the replica's word line. Every other word
* line is held off.
xrowgate vdd vdd ren rown vdd 0 rd_nand3
xrowdrv rown rwl0 vdd 0 rd_driver
voff off 0 0

* ARRAY
* Every VDDC at the supply, as the assist's header holds it outside a write.
xarr rwl0 off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off off
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 sram_array

* COLUMNS
* Each column's precharge, its latch, and the latch's output buffer with the core's Q load.
.subckt sense_column sae pre_rn rbl rblb wbl wblb q vdd vss
xpc pre_rn pre_rn rbl rblb wbl wblb vdd precharge
xsa sae rbl rblb sq sqb vdd vss sense_amp
xqb q sq vdd vss sg13g2_buf_2
xlq ql q vdd vss sg13g2_buf_1
cq q vss 10f
.ends sense_column
xs0 sae pre_rn rbl0 rblb0 wbl0 wblb0 q0 vdd 0 sense_column
xs1 sae pre_rn rbl1 rblb1 wbl1 wblb1 q1 vdd 0 sense_column
xs2 sae pre_rn rbl2 rblb2 wbl2 wblb2 q2 vdd 0 sense_column
xs3 sae pre_rn rbl3 rblb3 wbl3 wblb3 q3 vdd 0 sense_column
xs4 sae pre_rn rbl4 rblb4 wbl4 wblb4 q4 vdd 0 sense_column
xs5 sae pre_rn rbl5 rblb5 wbl5 wblb5 q5 vdd 0 sense_column
xs6 sae pre_rn rbl6 rblb6 wbl6 wblb6 q6 vdd 0 sense_column
xs7 sae pre_rn rbl7 rblb7 wbl7 wblb7 q7 vdd 0 sense_column
xs8 sae pre_rn rbl8 rblb8 wbl8 wblb8 q8 vdd 0 sense_column
xs9 sae pre_rn rbl9 rblb9 wbl9 wblb9 q9 vdd 0 sense_column
xs10 sae pre_rn rbl10 rblb10 wbl10 wblb10 q10 vdd 0 sense_column
xs11 sae pre_rn rbl11 rblb11 wbl11 wblb11 q11 vdd 0 sense_column
xs12 sae pre_rn rbl12 rblb12 wbl12 wblb12 q12 vdd 0 sense_column
xs13 sae pre_rn rbl13 rblb13 wbl13 wblb13 q13 vdd 0 sense_column
xs14 sae pre_rn rbl14 rblb14 wbl14 wblb14 q14 vdd 0 sense_column
xs15 sae pre_rn rbl15 rblb15 wbl15 wblb15 q15 vdd 0 sense_column

.control
save sae rwl0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 20p 16n uic
write model_latch.raw
.endc
.end
