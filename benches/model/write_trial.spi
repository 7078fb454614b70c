* WRITE TRIAL
* One cell written from Q = 1 to Q = 0 as in a write: WWL high, its own write driver pulling
* WBL low with STRESS as given, WBLB held at the supply through 1k, VDDC held at the assist's
* level through 1 ohm, and the read port idle. The bench forces Q and QB for the butterfly.
.subckt write_trial level stress vdd vss
rvddc level vddc 1
rwwl vdd wwl 1k
rd vss d 1k
rwen vdd wen 1k
rwblb vdd wblb 1k
xcell wwl vss wbl wblb vdd vdd vddc vdd vss sram_cell10t
xdrv d wen stress wbl wblb vdd vss write_driver
.ends write_trial
