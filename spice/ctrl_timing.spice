* input latches, phases and word-line, write and assist pulses, from kit cells
.subckt ctrl_timing CLK CE WE CAL A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ REN WEN AEN STRESS PRE_RN PRE_WN VDD VSS

* CLOCK PHASES
* The latches are open while CLK is low and close at its rise. Inputs launched at CLK fall
* are decoded during the low phase, so only a short matched delay is left before the enables.
XCKB CLKB CLK VDD VSS sg13g2_inv_4
XCD1 CKD1 CLK VDD VSS sg13g2_inv_1
XCD2 CKD2 CKD1 VDD VSS sg13g2_inv_1
XCD3 CKD3 CKD2 VDD VSS sg13g2_inv_1
XCD4 CLKD CKD3 VDD VSS sg13g2_inv_2
XPRR PRE_RN CLK VDD VSS sg13g2_buf_4
XPRW PRE_WN CLK VDD VSS sg13g2_buf_4

* INPUT LATCHES
XLCE CEL CE CLKB VDD VSS sg13g2_dlhq_1
XLWE WEL WE CLKB VDD VSS sg13g2_dlhq_1
XLCAL CALL CAL CLKB VDD VSS sg13g2_dlhq_1
XLA0 AL0 A0 CLKB VDD VSS sg13g2_dlhq_1
XLA1 AL1 A1 CLKB VDD VSS sg13g2_dlhq_1
XLA2 AL2 A2 CLKB VDD VSS sg13g2_dlhq_1
XLA3 AL3 A3 CLKB VDD VSS sg13g2_dlhq_1
XLD0 DL0 D0 CLKB VDD VSS sg13g2_dlhq_1
XLD1 DL1 D1 CLKB VDD VSS sg13g2_dlhq_1
XLD2 DL2 D2 CLKB VDD VSS sg13g2_dlhq_1
XLD3 DL3 D3 CLKB VDD VSS sg13g2_dlhq_1
XLD4 DL4 D4 CLKB VDD VSS sg13g2_dlhq_1
XLD5 DL5 D5 CLKB VDD VSS sg13g2_dlhq_1
XLD6 DL6 D6 CLKB VDD VSS sg13g2_dlhq_1
XLD7 DL7 D7 CLKB VDD VSS sg13g2_dlhq_1
XLD8 DL8 D8 CLKB VDD VSS sg13g2_dlhq_1
XLD9 DL9 D9 CLKB VDD VSS sg13g2_dlhq_1
XLD10 DL10 D10 CLKB VDD VSS sg13g2_dlhq_1
XLD11 DL11 D11 CLKB VDD VSS sg13g2_dlhq_1
XLD12 DL12 D12 CLKB VDD VSS sg13g2_dlhq_1
XLD13 DL13 D13 CLKB VDD VSS sg13g2_dlhq_1
XLD14 DL14 D14 CLKB VDD VSS sg13g2_dlhq_1
XLD15 DL15 D15 CLKB VDD VSS sg13g2_dlhq_1

* OPERATION
XRD RD WEL CEL VDD VSS sg13g2_nor2b_1
XWR WR CEL WEL VDD VSS sg13g2_and2_1

* READ ENABLE
* SAE ends the read word line, which caps the bitline swing
XREN RENN SAE CLKD RD VDD VSS sg13g2_nand3b_1
XRENB REN RENN VDD VSS sg13g2_inv_4

* PULSE DELAY LINE
* one dlygate4sd3 is 0.6 to 1.1 ns at 0.8 V over the corners
XDL1 TAP1 CLKD VDD VSS sg13g2_dlygate4sd3_1
XDL2 TAP2 TAP1 VDD VSS sg13g2_dlygate4sd3_1
XDL3 TAP3 TAP2 VDD VSS sg13g2_dlygate4sd3_1
XDL4 TAP4 TAP3 VDD VSS sg13g2_dlygate4sd3_1
XDL5 TAP5 TAP4 VDD VSS sg13g2_dlygate4sd3_1
XDL6 TAP6 TAP5 VDD VSS sg13g2_dlygate4sd3_1
XDL7 TAP7 TAP6 VDD VSS sg13g2_dlygate4sd3_1

* ASSIST PULSE
* AEN starts at CLK rise, two taps ahead of WEN, because VDDC must settle before the word line
* rises and WEN reaches WWL only about 1.6 ns after its tap at sf_cold. It ends one tap before
* WEN, so the header restores VDDC and the written cell regenerates at the full supply.
XAEN AENN TAP6 CLK WR VDD VSS sg13g2_nand3b_1
XAENB AEN AENN VDD VSS sg13g2_inv_4

* WRITE PULSE
XWEN WENN TAP7 TAP2 WR VDD VSS sg13g2_nand3b_1
XWENB WEN WENN VDD VSS sg13g2_inv_8

* CALIBRATION STRESS
* STRESS holds the low write bitline above ground in a calibration write, so that only the
* assist level decides it. It rises at CLK, ahead of WEN, so the bitline never dips to 0 V, and
* it falls with WEN, so the follower cannot pull the bitline up while WWL is still high.
XSTR STRESSW TAP7 CLK WR VDD VSS sg13g2_nand3b_1
XSTRC STRESSC STRESSW CALL VDD VSS sg13g2_nor2b_1
XSTRB STRESS STRESSC VDD VSS sg13g2_buf_4

.ends ctrl_timing
