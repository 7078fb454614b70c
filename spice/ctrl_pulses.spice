* clock phases, word-line, write and assist pulses of ctrl_timing, from kit cells and two timers
.subckt ctrl_pulses CLK CEL WEL CALL SAE REN WEN AEN STRESS PRE_RN PRE_WN VDD VSS

* CLOCK PHASES
XCD1 CKD1 CLK VDD VSS sg13g2_inv_1
XCD2 CKD2 CKD1 VDD VSS sg13g2_inv_1
XCD3 CKD3 CKD2 VDD VSS sg13g2_inv_1
XCD4 CLKD CKD3 VDD VSS sg13g2_inv_2
XPRR PRE_RN CLK VDD VSS sg13g2_buf_4
XPRW PRE_WN CLK VDD VSS sg13g2_buf_4

* OPERATION
XRD RD WEL CEL VDD VSS sg13g2_nor2b_1
XWR WR CEL WEL VDD VSS sg13g2_and2_1

* READ ENABLE
* SAE ends the read word line, which caps the bitline swing
XREN RENN SAE CLKD RD VDD VSS sg13g2_nand3b_1
XRENB REN RENN VDD VSS sg13g2_inv_4

* WRITE PHASE
XWP WPH CLKD WR VDD VSS sg13g2_and2_1

* WRITE TIMERS
* Each timer is an inverter whose pull-down is one long NMOS, discharging a MIM capacitor in
* saturation, so its delay is C VDD / 2 over an NMOS saturation current. It slows with a slow
* NMOS, a low supply and the cold, as the cell's write through its access NMOS does, and it makes
* one slow edge a write where a chain of delay cells made some thirty fast ones. The PMOS resets
* the node within a gate delay when the write phase ends at CLK fall.
* The first timer holds WEN back until VDDC has settled; the second sets the word-line pulse.
* The long NMOS are 0.3u wide, so their threshold mismatch is under 6 mV, about 3% of the delay.
XMSP SLOW1 WPH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ reset
XMSN SLOW1 WPH VSS VSS sg13_lv_nmos w=0.3u l=2.0u ng=1 m=1 $ starved pull-down
XCS1 SLOW1 VSS cap_cmim w=3.6u l=3.6u
XSI1 SETTLED SLOW1 VDD VSS sg13g2_inv_1

XMLP SLOW2 SETTLED VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ reset
XMLN SLOW2 SETTLED VSS VSS sg13_lv_nmos w=0.3u l=2.0u ng=1 m=1 $ starved pull-down
XCS2 SLOW2 VSS cap_cmim w=6.5u l=6.5u
XSI2 EXPIRED SLOW2 VDD VSS sg13g2_inv_1

* The word line falls one buffer after the header is back on, so the written cell regenerates
* at the full supply
XEXD EXPIRED_LATE EXPIRED VDD VSS sg13g2_buf_1

* ASSIST PULSE
* AEN starts at CLK rise, ahead of WEN, because VDDC must settle before the word line rises.
XAEN AENN EXPIRED CLK WR VDD VSS sg13g2_nand3b_1
XAENB AEN AENN VDD VSS sg13g2_inv_4

* WRITE PULSE
* At CLK fall SETTLED drops a gate after CLKD and EXPIRED only after it, so no pulse can open.
XWEN WENN EXPIRED_LATE SETTLED WR VDD VSS sg13g2_nand3b_1
XWENB WEN WENN VDD VSS sg13g2_inv_8

* CALIBRATION STRESS
* STRESS holds the low write bitline above ground in a calibration write, so that only the
* assist level decides it. It rises at CLK, ahead of WEN, so the bitline never dips to 0 V, and
* it falls with WEN, so the follower cannot pull the bitline up while WWL is still high.
XSTR STRESSW EXPIRED_LATE CLK WR VDD VSS sg13g2_nand3b_1
XSTRC STRESSC STRESSW CALL VDD VSS sg13g2_nor2b_1
XSTRB STRESS STRESSC VDD VSS sg13g2_buf_4

* WIRES
* Metal2 at 0.462 fF/um, for the pulse cells in two rows about 49 um wide (Estimated wire
* loads, in the design notes); the outputs' runs across the columns are in sram_core.
XCWCLK CLK VSS cparasitic c=18.5f $ 40 um
XCWCKD1 CKD1 VSS cparasitic c=1.4f $ 3 um
XCWCKD2 CKD2 VSS cparasitic c=1.4f $ 3 um
XCWCKD3 CKD3 VSS cparasitic c=1.4f $ 3 um
XCWCLKD CLKD VSS cparasitic c=4.6f $ 10 um
XCWRD RD VSS cparasitic c=2.3f $ 5 um
XCWWR WR VSS cparasitic c=13.9f $ 30 um
XCWRENN RENN VSS cparasitic c=1.4f $ 3 um
XCWWPH WPH VSS cparasitic c=2.3f $ 5 um
XCWSLOW1 SLOW1 VSS cparasitic c=2.3f $ 5 um
XCWSETTLED SETTLED VSS cparasitic c=4.6f $ 10 um
XCWSLOW2 SLOW2 VSS cparasitic c=2.3f $ 5 um
XCWEXPIRED EXPIRED VSS cparasitic c=3.7f $ 8 um
XCWEXPIREDL EXPIRED_LATE VSS cparasitic c=3.7f $ 8 um
XCWAENN AENN VSS cparasitic c=1.4f $ 3 um
XCWWENN WENN VSS cparasitic c=1.4f $ 3 um
XCWSTRESSW STRESSW VSS cparasitic c=1.4f $ 3 um
XCWSTRESSC STRESSC VSS cparasitic c=1.4f $ 3 um

.ends ctrl_pulses
