* input latches and the pulse generator, from kit cells
.subckt ctrl_timing CLK CE WE CAL RET A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDD VSS

* INPUT CLOCK
* The latches are open while CLK is low and close at its rise. Inputs launched at CLK fall
* are decoded during the low phase, so only a short matched delay is left before the enables.
XCKB CLKB CLK VDD VSS sg13g2_inv_4

* INPUT LATCHES
XLCE CEL CE CLKB VDD VSS sg13g2_dlhq_1
XLWE WEL WE CLKB VDD VSS sg13g2_dlhq_1
XLCAL CALL CAL CLKB VDD VSS sg13g2_dlhq_1
XLRET RETL RET CLKB VDD VSS sg13g2_dlhq_1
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
XPU CLK CEL WEL CALL RETL SAE REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDD VSS ctrl_pulses

* WIRES
* The latches stand in four rows of six at 8.16 um, 49 um wide, with the pulse cells in the rows
* below. Inputs come in at one side and outputs leave at the other, so a latch's
* input and output runs are half that width on average. Every run is Metal2 at 0.462 fF/um, a
* minimum-width line between two neighbours at minimum spacing with the coupling counted to
* ground, as Magic extracts it.
XCWCLKB CLKB VSS cparasitic c=82.5f $ 178.6 um along the four rows and a trunk across them
XCWCLK CLK VSS cparasitic c=9.2f $ 20 um to the latches' clock inverter and down to the pulse rows
XCWCEL CEL VSS cparasitic c=6.9f $ 15 um down to the pulse cells
XCWWEL WEL VSS cparasitic c=6.9f $ 15 um down to the pulse cells
XCWCALL CALL VSS cparasitic c=6.9f $ 15 um down to the pulse cells
XCWRETL RETL VSS cparasitic c=6.9f
XCWCE CE VSS cparasitic c=11.6f $ 25 um to the block's edge
XCWWE WE VSS cparasitic c=11.6f
XCWCAL CAL VSS cparasitic c=11.6f
XCWRET RET VSS cparasitic c=11.6f
XCWA0 A0 VSS cparasitic c=11.6f
XCWA1 A1 VSS cparasitic c=11.6f
XCWA2 A2 VSS cparasitic c=11.6f
XCWA3 A3 VSS cparasitic c=11.6f
XCWD0 D0 VSS cparasitic c=11.6f
XCWD1 D1 VSS cparasitic c=11.6f
XCWD2 D2 VSS cparasitic c=11.6f
XCWD3 D3 VSS cparasitic c=11.6f
XCWD4 D4 VSS cparasitic c=11.6f
XCWD5 D5 VSS cparasitic c=11.6f
XCWD6 D6 VSS cparasitic c=11.6f
XCWD7 D7 VSS cparasitic c=11.6f
XCWD8 D8 VSS cparasitic c=11.6f
XCWD9 D9 VSS cparasitic c=11.6f
XCWD10 D10 VSS cparasitic c=11.6f
XCWD11 D11 VSS cparasitic c=11.6f
XCWD12 D12 VSS cparasitic c=11.6f
XCWD13 D13 VSS cparasitic c=11.6f
XCWD14 D14 VSS cparasitic c=11.6f
XCWD15 D15 VSS cparasitic c=11.6f
XCWAL0 AL0 VSS cparasitic c=11.6f
XCWAL1 AL1 VSS cparasitic c=11.6f
XCWAL2 AL2 VSS cparasitic c=11.6f
XCWAL3 AL3 VSS cparasitic c=11.6f
XCWDL0 DL0 VSS cparasitic c=11.6f
XCWDL1 DL1 VSS cparasitic c=11.6f
XCWDL2 DL2 VSS cparasitic c=11.6f
XCWDL3 DL3 VSS cparasitic c=11.6f
XCWDL4 DL4 VSS cparasitic c=11.6f
XCWDL5 DL5 VSS cparasitic c=11.6f
XCWDL6 DL6 VSS cparasitic c=11.6f
XCWDL7 DL7 VSS cparasitic c=11.6f
XCWDL8 DL8 VSS cparasitic c=11.6f
XCWDL9 DL9 VSS cparasitic c=11.6f
XCWDL10 DL10 VSS cparasitic c=11.6f
XCWDL11 DL11 VSS cparasitic c=11.6f
XCWDL12 DL12 VSS cparasitic c=11.6f
XCWDL13 DL13 VSS cparasitic c=11.6f
XCWDL14 DL14 VSS cparasitic c=11.6f
XCWDL15 DL15 VSS cparasitic c=11.6f

.ends ctrl_timing
