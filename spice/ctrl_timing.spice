* input latches and the pulse generator, from kit cells
.subckt ctrl_timing CLK CE WE CAL A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ REN WEN AEN STRESS PRE_RN PRE_WN VDD VSS

* INPUT CLOCK
* The latches are open while CLK is low and close at its rise. Inputs launched at CLK fall
* are decoded during the low phase, so only a short matched delay is left before the enables.
XCKB CLKB CLK VDD VSS sg13g2_inv_4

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

* PULSES
XPU CLK CEL WEL CALL SAE REN WEN AEN STRESS PRE_RN PRE_WN VDD VSS ctrl_pulses

.ends ctrl_timing
