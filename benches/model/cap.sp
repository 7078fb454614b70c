sram10t replica bitline capacitance: the replica discharged by a known current
.csparam vdd = {vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* STROBES
* Precharge is released at 2 ns and the replica word line stays off.
vpre pre_src 0 pwl(0 0 2n 0 2.2n {vdd})
rpre pre_src pre_in 100
xbpre pre_rn pre_in vdd 0 sg13g2_buf_4
vren ren_src 0 0
rren ren_src ren_in 100
xbren ren ren_in vdd 0 sg13g2_buf_4

* REPLICA
xrb ren pre_rn sae vdd 0 replica_bl

* SAE LOAD
* The sixteen latches that SAE drives in the core, their inputs held at the supply.
vbl bl 0 {vdd}
xsa0 sae bl bl sq0 sqb0 vdd 0 sense_amp
xsa1 sae bl bl sq1 sqb1 vdd 0 sense_amp
xsa2 sae bl bl sq2 sqb2 vdd 0 sense_amp
xsa3 sae bl bl sq3 sqb3 vdd 0 sense_amp
xsa4 sae bl bl sq4 sqb4 vdd 0 sense_amp
xsa5 sae bl bl sq5 sqb5 vdd 0 sense_amp
xsa6 sae bl bl sq6 sqb6 vdd 0 sense_amp
xsa7 sae bl bl sq7 sqb7 vdd 0 sense_amp
xsa8 sae bl bl sq8 sqb8 vdd 0 sense_amp
xsa9 sae bl bl sq9 sqb9 vdd 0 sense_amp
xsa10 sae bl bl sq10 sqb10 vdd 0 sense_amp
xsa11 sae bl bl sq11 sqb11 vdd 0 sense_amp
xsa12 sae bl bl sq12 sqb12 vdd 0 sense_amp
xsa13 sae bl bl sq13 sqb13 vdd 0 sense_amp
xsa14 sae bl bl sq14 sqb14 vdd 0 sense_amp
xsa15 sae bl bl sq15 sqb15 vdd 0 sense_amp

* TEST CURRENT
* A steady current drawn from the replica bitline from 3 ns. Its slope over the trip drop gives
* the capacitance that the stacks discharge in a read, detector and dummy input included.
itest xrb.rblr 0 pwl(0 0 3n 0 3.01n {itest})

.control
save xrb.rblr
tran 20p 12n
write model_cap.raw
.endc
.end
