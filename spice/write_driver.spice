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
* While STRESS is high a minimum NMOS follower holds the low bitline about 60 mV above ground
* against the stack. The level is a ratio of two NMOS, so it moves little with the skewed
* corners. On the precharged high bitline the follower is off.
XMST0 VDD STRESS WBL VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMST1 VDD STRESS WBLB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1

.ends write_driver
