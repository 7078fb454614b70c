* sram_core: the leaf blocks of sram10t wired together
* Typed out by scripts/gen_core.py; edit the script, not this file.
.subckt sram_core CLK CE WE CAL RET A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ ACODE0 ACODE1 ACODE2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDD VSS

* TIMING
XCT CLK CE WE CAL RET A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAE
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDD VSS ctrl_timing
XRB REN PRE_BN SAE VDD VSS replica_bl

* ROWS
XRD AL0 AL1 AL2 AL3 REN WEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS row_decoder

* ARRAY
XARR
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ VDD VSS sram_array

* COLUMNS
XPC0 PRE_RN PRE_WN RBL0 RBLB0 WBL0 WBLB0 VDD precharge
XWD0 DL0 WEN STRESS WBL0 WBLB0 VDD VSS write_driver
XWA0 AEN ACODE0 ACODE1 ACODE2 VDDC0 VDD VSS write_assist
XSA0 SAE RBL0 RBLB0 SQ0 SQB0 VDD VSS sense_amp
XQB0 Q0 SQ0 VDD VSS sg13g2_buf_2
XPC1 PRE_RN PRE_WN RBL1 RBLB1 WBL1 WBLB1 VDD precharge
XWD1 DL1 WEN STRESS WBL1 WBLB1 VDD VSS write_driver
XWA1 AEN ACODE0 ACODE1 ACODE2 VDDC1 VDD VSS write_assist
XSA1 SAE RBL1 RBLB1 SQ1 SQB1 VDD VSS sense_amp
XQB1 Q1 SQ1 VDD VSS sg13g2_buf_2
XPC2 PRE_RN PRE_WN RBL2 RBLB2 WBL2 WBLB2 VDD precharge
XWD2 DL2 WEN STRESS WBL2 WBLB2 VDD VSS write_driver
XWA2 AEN ACODE0 ACODE1 ACODE2 VDDC2 VDD VSS write_assist
XSA2 SAE RBL2 RBLB2 SQ2 SQB2 VDD VSS sense_amp
XQB2 Q2 SQ2 VDD VSS sg13g2_buf_2
XPC3 PRE_RN PRE_WN RBL3 RBLB3 WBL3 WBLB3 VDD precharge
XWD3 DL3 WEN STRESS WBL3 WBLB3 VDD VSS write_driver
XWA3 AEN ACODE0 ACODE1 ACODE2 VDDC3 VDD VSS write_assist
XSA3 SAE RBL3 RBLB3 SQ3 SQB3 VDD VSS sense_amp
XQB3 Q3 SQ3 VDD VSS sg13g2_buf_2
XPC4 PRE_RN PRE_WN RBL4 RBLB4 WBL4 WBLB4 VDD precharge
XWD4 DL4 WEN STRESS WBL4 WBLB4 VDD VSS write_driver
XWA4 AEN ACODE0 ACODE1 ACODE2 VDDC4 VDD VSS write_assist
XSA4 SAE RBL4 RBLB4 SQ4 SQB4 VDD VSS sense_amp
XQB4 Q4 SQ4 VDD VSS sg13g2_buf_2
XPC5 PRE_RN PRE_WN RBL5 RBLB5 WBL5 WBLB5 VDD precharge
XWD5 DL5 WEN STRESS WBL5 WBLB5 VDD VSS write_driver
XWA5 AEN ACODE0 ACODE1 ACODE2 VDDC5 VDD VSS write_assist
XSA5 SAE RBL5 RBLB5 SQ5 SQB5 VDD VSS sense_amp
XQB5 Q5 SQ5 VDD VSS sg13g2_buf_2
XPC6 PRE_RN PRE_WN RBL6 RBLB6 WBL6 WBLB6 VDD precharge
XWD6 DL6 WEN STRESS WBL6 WBLB6 VDD VSS write_driver
XWA6 AEN ACODE0 ACODE1 ACODE2 VDDC6 VDD VSS write_assist
XSA6 SAE RBL6 RBLB6 SQ6 SQB6 VDD VSS sense_amp
XQB6 Q6 SQ6 VDD VSS sg13g2_buf_2
XPC7 PRE_RN PRE_WN RBL7 RBLB7 WBL7 WBLB7 VDD precharge
XWD7 DL7 WEN STRESS WBL7 WBLB7 VDD VSS write_driver
XWA7 AEN ACODE0 ACODE1 ACODE2 VDDC7 VDD VSS write_assist
XSA7 SAE RBL7 RBLB7 SQ7 SQB7 VDD VSS sense_amp
XQB7 Q7 SQ7 VDD VSS sg13g2_buf_2
XPC8 PRE_RN PRE_WN RBL8 RBLB8 WBL8 WBLB8 VDD precharge
XWD8 DL8 WEN STRESS WBL8 WBLB8 VDD VSS write_driver
XWA8 AEN ACODE0 ACODE1 ACODE2 VDDC8 VDD VSS write_assist
XSA8 SAE RBL8 RBLB8 SQ8 SQB8 VDD VSS sense_amp
XQB8 Q8 SQ8 VDD VSS sg13g2_buf_2
XPC9 PRE_RN PRE_WN RBL9 RBLB9 WBL9 WBLB9 VDD precharge
XWD9 DL9 WEN STRESS WBL9 WBLB9 VDD VSS write_driver
XWA9 AEN ACODE0 ACODE1 ACODE2 VDDC9 VDD VSS write_assist
XSA9 SAE RBL9 RBLB9 SQ9 SQB9 VDD VSS sense_amp
XQB9 Q9 SQ9 VDD VSS sg13g2_buf_2
XPC10 PRE_RN PRE_WN RBL10 RBLB10 WBL10 WBLB10 VDD precharge
XWD10 DL10 WEN STRESS WBL10 WBLB10 VDD VSS write_driver
XWA10 AEN ACODE0 ACODE1 ACODE2 VDDC10 VDD VSS write_assist
XSA10 SAE RBL10 RBLB10 SQ10 SQB10 VDD VSS sense_amp
XQB10 Q10 SQ10 VDD VSS sg13g2_buf_2
XPC11 PRE_RN PRE_WN RBL11 RBLB11 WBL11 WBLB11 VDD precharge
XWD11 DL11 WEN STRESS WBL11 WBLB11 VDD VSS write_driver
XWA11 AEN ACODE0 ACODE1 ACODE2 VDDC11 VDD VSS write_assist
XSA11 SAE RBL11 RBLB11 SQ11 SQB11 VDD VSS sense_amp
XQB11 Q11 SQ11 VDD VSS sg13g2_buf_2
XPC12 PRE_RN PRE_WN RBL12 RBLB12 WBL12 WBLB12 VDD precharge
XWD12 DL12 WEN STRESS WBL12 WBLB12 VDD VSS write_driver
XWA12 AEN ACODE0 ACODE1 ACODE2 VDDC12 VDD VSS write_assist
XSA12 SAE RBL12 RBLB12 SQ12 SQB12 VDD VSS sense_amp
XQB12 Q12 SQ12 VDD VSS sg13g2_buf_2
XPC13 PRE_RN PRE_WN RBL13 RBLB13 WBL13 WBLB13 VDD precharge
XWD13 DL13 WEN STRESS WBL13 WBLB13 VDD VSS write_driver
XWA13 AEN ACODE0 ACODE1 ACODE2 VDDC13 VDD VSS write_assist
XSA13 SAE RBL13 RBLB13 SQ13 SQB13 VDD VSS sense_amp
XQB13 Q13 SQ13 VDD VSS sg13g2_buf_2
XPC14 PRE_RN PRE_WN RBL14 RBLB14 WBL14 WBLB14 VDD precharge
XWD14 DL14 WEN STRESS WBL14 WBLB14 VDD VSS write_driver
XWA14 AEN ACODE0 ACODE1 ACODE2 VDDC14 VDD VSS write_assist
XSA14 SAE RBL14 RBLB14 SQ14 SQB14 VDD VSS sense_amp
XQB14 Q14 SQ14 VDD VSS sg13g2_buf_2
XPC15 PRE_RN PRE_WN RBL15 RBLB15 WBL15 WBLB15 VDD precharge
XWD15 DL15 WEN STRESS WBL15 WBLB15 VDD VSS write_driver
XWA15 AEN ACODE0 ACODE1 ACODE2 VDDC15 VDD VSS write_assist
XSA15 SAE RBL15 RBLB15 SQ15 SQB15 VDD VSS sense_amp
XQB15 Q15 SQ15 VDD VSS sg13g2_buf_2

* WIRES
* Estimated from the floorplan in scripts/gen_core.py. The runs inside the decoder and
* ctrl_timing are in their own netlists.
XCWPRE_RN PRE_RN VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWPRE_WN PRE_WN VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWAEN AEN VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWSTRESS STRESS VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWACODE0 ACODE0 VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWACODE1 ACODE1 VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWACODE2 ACODE2 VSS cparasitic c=51.0f $ across 16 columns: 113.8 um of Metal3
XCWWEN WEN VSS cparasitic c=55.6f $ across 16 columns and into the decoder: 113.8 um of Metal3 and 10.0 um of Metal2
XCWREN REN VSS cparasitic c=13.6f $ to the replica and into the decoder: 20.0 um of Metal3 and 10.0 um of Metal2
XCWPRE_BN PRE_BN VSS cparasitic c=9.0f $ to the replica: 20.0 um of Metal3
XCWAL0 AL0 VSS cparasitic c=4.6f $ into the decoder: 10.0 um of Metal2
XCWAL1 AL1 VSS cparasitic c=4.6f $ into the decoder: 10.0 um of Metal2
XCWAL2 AL2 VSS cparasitic c=4.6f $ into the decoder: 10.0 um of Metal2
XCWAL3 AL3 VSS cparasitic c=4.6f $ into the decoder: 10.0 um of Metal2
XCWDL0 DL0 VSS cparasitic c=10.3f $ to column 0: 22.9 um of Metal3
XCWDL1 DL1 VSS cparasitic c=12.9f $ to column 1: 28.8 um of Metal3
XCWDL2 DL2 VSS cparasitic c=15.5f $ to column 2: 34.6 um of Metal3
XCWDL3 DL3 VSS cparasitic c=18.1f $ to column 3: 40.5 um of Metal3
XCWDL4 DL4 VSS cparasitic c=20.8f $ to column 4: 46.4 um of Metal3
XCWDL5 DL5 VSS cparasitic c=23.4f $ to column 5: 52.2 um of Metal3
XCWDL6 DL6 VSS cparasitic c=26.0f $ to column 6: 58.1 um of Metal3
XCWDL7 DL7 VSS cparasitic c=28.6f $ to column 7: 64.0 um of Metal3
XCWDL8 DL8 VSS cparasitic c=31.3f $ to column 8: 69.8 um of Metal3
XCWDL9 DL9 VSS cparasitic c=33.9f $ to column 9: 75.7 um of Metal3
XCWDL10 DL10 VSS cparasitic c=36.5f $ to column 10: 81.5 um of Metal3
XCWDL11 DL11 VSS cparasitic c=39.2f $ to column 11: 87.4 um of Metal3
XCWDL12 DL12 VSS cparasitic c=41.8f $ to column 12: 93.2 um of Metal3
XCWDL13 DL13 VSS cparasitic c=44.4f $ to column 13: 99.1 um of Metal3
XCWDL14 DL14 VSS cparasitic c=47.0f $ to column 14: 105.0 um of Metal3
XCWDL15 DL15 VSS cparasitic c=49.7f $ to column 15: 110.8 um of Metal3
XCWSAE SAE VSS cparasitic c=30.3f $ across 16 columns, less the 14.4f in replica_bl: 99.8 um of Metal3

.ends sram_core
