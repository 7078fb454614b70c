* clock phases, word-line, write and assist pulses of ctrl_timing, from kit cells
.subckt ctrl_pulses CLK CEL WEL CALL RETL SAE REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDD VSS

* CLOCK PHASES
XCD1 CKD1 CLK VDD VSS sg13g2_inv_1
XCD2 CKD2 CKD1 VDD VSS sg13g2_inv_1
XCD3 CKD3 CKD2 VDD VSS sg13g2_inv_1
XCD4 CLKD CKD3 VDD VSS sg13g2_inv_2

* PRECHARGE
* In retention (RETL high) neither bitline pair is precharged, so the read stacks and write
* access devices leak only what the off precharge devices feed them. The replica's precharge
* stays on instead: a replica bitline left to leak down would trip the detector, fire SAE and
* hold the detector's inverter near its threshold. Each gate keeps the two stages of the buffer
* it replaced, so the precharge still ends at the same point after CLK rise.
XPRRN PRE_RNN CLK RETL VDD VSS sg13g2_nor2_2
XPRR PRE_RN PRE_RNN VDD VSS sg13g2_inv_4
XPRWN PRE_WNN CLK RETL VDD VSS sg13g2_nor2_2
XPRW PRE_WN PRE_WNN VDD VSS sg13g2_inv_4
XPRB PRE_BN RETL CLK VDD VSS sg13g2_nor2b_1 $ CLK and not RETL, three precharge pairs of the replica

* OPERATION
XRD RD WEL CEL VDD VSS sg13g2_nor2b_1
XWR WR CEL WEL VDD VSS sg13g2_and2_1

* READ ENABLE
* SAE ends the read word line, which caps the bitline swing
XREN RENN SAE CLKD RD VDD VSS sg13g2_nand3b_1
XRENB REN RENN VDD VSS sg13g2_inv_4

* PULSE DELAY LINE
* One dlygate4sd3 is 0.6 to 1.1 ns at 0.8 V over the corners; one and2 added 0.22 to 0.34 ns a
* stage in a tt macro run. The line times the write pulses alone, so it starts only in a write
* cycle (WR) and stays still in reads. Every stage takes its input through an AND with CLKD, so
* that CLK fall clears all taps one stage delay after CLKD instead of rippling down seven stages
* for 4 to 8 ns: in that run the taps were low 2 ns after CLK fall, early in the 10 ns low phase
* at 50 MHz, and the low phase holds one edge, not seven.
XG1 IN1 CLKD WR VDD VSS sg13g2_and2_1
XDL1 TAP1 IN1 VDD VSS sg13g2_dlygate4sd3_1
XG2 IN2 TAP1 CLKD VDD VSS sg13g2_and2_1
XDL2 TAP2 IN2 VDD VSS sg13g2_dlygate4sd3_1
XG3 IN3 TAP2 CLKD VDD VSS sg13g2_and2_1
XDL3 TAP3 IN3 VDD VSS sg13g2_dlygate4sd3_1
XG4 IN4 TAP3 CLKD VDD VSS sg13g2_and2_1
XDL4 TAP4 IN4 VDD VSS sg13g2_dlygate4sd3_1
XG5 IN5 TAP4 CLKD VDD VSS sg13g2_and2_1
XDL5 TAP5 IN5 VDD VSS sg13g2_dlygate4sd3_1
XG6 IN6 TAP5 CLKD VDD VSS sg13g2_and2_1
XDL6 TAP6 IN6 VDD VSS sg13g2_dlygate4sd3_1
XG7 IN7 TAP6 CLKD VDD VSS sg13g2_and2_1
XDL7 TAP7 IN7 VDD VSS sg13g2_dlygate4sd3_1

* ASSIST PULSE
* AEN starts at CLK rise, two taps ahead of WEN, because VDDC must settle before the word line
* rises and WEN reaches WWL only about 1.6 ns after its tap at sf_cold. It ends one tap before
* WEN, so the header restores VDDC and the written cell regenerates at the full supply.
XAEN AENN TAP6 CLK WR VDD VSS sg13g2_nand3b_1
XAENB AEN AENN VDD VSS sg13g2_inv_4

* WRITE PULSE
* WEN starts at IN3, TAP2 gated by CLKD, rather than at TAP2: at CLK fall IN3 drops one stage
* ahead of TAP7, so the taps clearing together cannot open a write pulse.
XWEN WENN TAP7 IN3 WR VDD VSS sg13g2_nand3b_1
XWENB WEN WENN VDD VSS sg13g2_inv_8

* CALIBRATION STRESS
* STRESS holds the low write bitline above ground in a calibration write, so that only the
* assist level decides it. It rises at CLK, ahead of WEN, so the bitline never dips to 0 V, and
* it falls with WEN, so the follower cannot pull the bitline up while WWL is still high.
XSTR STRESSW TAP7 CLK WR VDD VSS sg13g2_nand3b_1
XSTRC STRESSC STRESSW CALL VDD VSS sg13g2_nor2b_1
XSTRB STRESS STRESSC VDD VSS sg13g2_buf_4

* WIRES
* The pulse cells stand in the two cell rows under ctrl_timing's latches, each as wide as the
* block (49 um): the delay line in one row, its seven and2 and seven dlygate4sd3 in order
* (47.0 um), and the clock inverters, precharge buffers, decoding and pulse gates in the other
* (49.0 um, cells in the order of this netlist). A net between neighbouring cells is taken as
* 3 um with its pin drops, a net from one row to the other as its horizontal span plus 4 um.
* Every run is Metal2 at 0.462 fF/um, a minimum-width line between two neighbours at minimum
* spacing with the coupling counted to ground, as Magic extracts it. CLK, CEL, WEL and CALL come
* down to this block on the loads of ctrl_timing; CLK's run along the gate row is here.
XCWCLK CLK VSS cparasitic c=18.5f $ 40 um along the gate row, to XCD1, XPRRN, XPRWN, XPRB, XAEN, XSTR
XCWCLKD CLKD VSS cparasitic c=20.8f $ 41 um along the delay row to the seven and2, 4 um up to XREN
XCWWR WR VSS cparasitic c=19.9f $ 39 um from XWR to XG1, XAEN, XWEN and XSTR, 4 um between rows
XCWIN3 IN3 VSS cparasitic c=9.7f $ 17 um from XG3 to XWEN, 4 um between rows
XCWTAP6 TAP6 VSS cparasitic c=9.2f $ 16 um from XDL6 to XAEN, 4 um between rows
XCWTAP7 TAP7 VSS cparasitic c=9.2f $ 16 um from XDL7 to XWEN and XSTR, 4 um between rows
XCWRD RD VSS cparasitic c=2.3f $ 5 um from XRD past XWR to XREN
XCWRETL RETL VSS cparasitic c=4.6f $ 10 um along the gate row to XPRRN, XPRWN and XPRB
XCWCKD1 CKD1 VSS cparasitic c=1.4f $ 3 um, neighbours
XCWCKD2 CKD2 VSS cparasitic c=1.4f
XCWCKD3 CKD3 VSS cparasitic c=1.4f
XCWPRRN PRE_RNN VSS cparasitic c=1.4f
XCWPRWN PRE_WNN VSS cparasitic c=1.4f
XCWRENN RENN VSS cparasitic c=1.4f
XCWAENN AENN VSS cparasitic c=1.4f
XCWWENN WENN VSS cparasitic c=1.4f
XCWSTRW STRESSW VSS cparasitic c=1.4f
XCWSTRC STRESSC VSS cparasitic c=1.4f
XCWIN1 IN1 VSS cparasitic c=1.4f
XCWIN2 IN2 VSS cparasitic c=1.4f
XCWIN4 IN4 VSS cparasitic c=1.4f
XCWIN5 IN5 VSS cparasitic c=1.4f
XCWIN6 IN6 VSS cparasitic c=1.4f
XCWIN7 IN7 VSS cparasitic c=1.4f
XCWTAP1 TAP1 VSS cparasitic c=1.4f
XCWTAP2 TAP2 VSS cparasitic c=1.4f
XCWTAP3 TAP3 VSS cparasitic c=1.4f
XCWTAP4 TAP4 VSS cparasitic c=1.4f
XCWTAP5 TAP5 VSS cparasitic c=1.4f

.ends ctrl_pulses
