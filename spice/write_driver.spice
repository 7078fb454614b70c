* NMOS write driver, one pull-down stack a write bitline
.subckt write_driver D WEN STRESS WBL WBLB VDD VSS

* DATA COMPLEMENT
XMDP DB D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMDN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* PULL-DOWN STACKS
* 0.5u stacks give about 25 uA at ss_cold, so WBL (about 8 fF) is below 50 mV well inside 1 ns
XMEN0 WBL WEN N0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD0 N0 DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMEN1 WBLB WEN N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD1 N1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* CALIBRATION STRESS
* While STRESS is high an NMOS follower holds the low bitline up against the stack, so that a
* pass at one code leaves margin at the code kept above it. The weakest of row 0's 16 cells sits
* about 1.77 sigma below the mean and the weakest of the array's 256 about 2.80, so the stress
* must take out 60 mV plus one sigma (15 to 16 mV) of write margin. We take no credit for the
* code step, which is -1.3 to 24 mV, and ask for 76 mV.
* The cost of a level depends on the cell. On the seventeenth cell's butterfly at 0.8 V, 0.8u
* takes 100 mV at fs_hot (the least), 109 at tt, 116 at ff_hot, 167 at ss_cold and 213 at
* sf_cold, from levels of 97 to 149 mV. 0.6u takes only 85 mV at fs_hot, tt and ss_cold.
* At the crossings the least is 88 mV (fs_cold), and at 1.0 V the level stays near 0.2 V.
* On the precharged high bitline the follower is off.
XMST0 VDD STRESS WBL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMST1 VDD STRESS WBLB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1

.ends write_driver
