write margin at the calibrated assist code, row 0 of a full array written through ctrl_timing

.csparam vdd = {vdd}

* TIMING
* The macro's 25 MHz clock at 0.8 V. The write pulse ends about 10 ns after CLK rise at ss_cold.
* Inputs change at CLK fall, as the controller's do.
.param period = 40n
.param edge = 200p
.csparam period = {period}

* SUPPLY
* The seventeenth column has a supply of its own, so that nothing in the array moves it during
* the butterfly.
VSUP VDD 0 {vdd}
VSUP16 VDD16 0 {vdd}

* CLOCK
VCLK clk_src 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_src clk_in 100
XBCLK CLK clk_in VDD 0 sg13g2_buf_4

* COMMAND
* Every cycle writes row 0. CAL is high through the calibration and low for the normal write.
VCE ce_src 0 {vdd}
RCE ce_src CE 1k
VWE we_src 0 {vdd}
RWE we_src WE 1k
VCAL cal_src 0 {vdd}
RCAL cal_src CAL 1k
VADDR addr_src 0 0
RADDR addr_src ADDR 1k
VSAE sae_src 0 0
RSAE sae_src SAE 1k

* ROW 0 DATA
* 0xAAAA, 0x5555 and 0xAAAA: odd columns take 1, 0, 1 and even columns 0, 1, 0.
VDODD dodd_src 0 pwl(0 {vdd} {period} {vdd} {period + edge} 0 {2 * period} 0 {2 * period + edge} {vdd})
RDODD dodd_src DODD 1k
VDEVEN deven_src 0 pwl(0 0 {period} 0 {period + edge} {vdd} {2 * period} {vdd} {2 * period + edge} 0)
RDEVEN deven_src DEVEN 1k

* CODE LINES
* One code bus for every column, as in the macro. The search sets each bit with alter,
* because a reset would parse the whole netlist and its mismatch models again.
VCODE0 code0_src 0 0
RCODE0 code0_src ACODE0 1k
VCODE1 code1_src 0 0
RCODE1 code1_src ACODE1 1k
VCODE2 code2_src 0 0
RCODE2 code2_src ACODE2 1k

* CONTROL AND ROWS
XCT CLK CE WE CAL ADDR ADDR ADDR ADDR
+ DEVEN DODD DEVEN DODD DEVEN DODD DEVEN DODD
+ DEVEN DODD DEVEN DODD DEVEN DODD DEVEN DODD SAE
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ REN WEN AEN STRESS PRE_RN PRE_WN VDD 0 ctrl_timing
XRD AL0 AL1 AL2 AL3 REN WEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD 0 row_decoder

* ARRAY
* Every VDDC and write bitline carries its full column of sixteen cells and its wire.
XARR
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ RBLB0 RBLB1 RBLB2 RBLB3 RBLB4 RBLB5 RBLB6 RBLB7 RBLB8 RBLB9 RBLB10 RBLB11 RBLB12 RBLB13 RBLB14 RBLB15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ VDDC0 VDDC1 VDDC2 VDDC3 VDDC4 VDDC5 VDDC6 VDDC7 VDDC8 VDDC9 VDDC10 VDDC11 VDDC12 VDDC13 VDDC14 VDDC15
+ VDD 0 sram_array
.include $ROOT/benches/powerup_array.spi

* COLUMNS
XPC0 PRE_RN PRE_WN RBL0 RBLB0 WBL0 WBLB0 VDD precharge
XWD0 DL0 WEN STRESS WBL0 WBLB0 VDD 0 write_driver
XWA0 AEN ACODE0 ACODE1 ACODE2 VDDC0 VDD 0 write_assist
XPC1 PRE_RN PRE_WN RBL1 RBLB1 WBL1 WBLB1 VDD precharge
XWD1 DL1 WEN STRESS WBL1 WBLB1 VDD 0 write_driver
XWA1 AEN ACODE0 ACODE1 ACODE2 VDDC1 VDD 0 write_assist
XPC2 PRE_RN PRE_WN RBL2 RBLB2 WBL2 WBLB2 VDD precharge
XWD2 DL2 WEN STRESS WBL2 WBLB2 VDD 0 write_driver
XWA2 AEN ACODE0 ACODE1 ACODE2 VDDC2 VDD 0 write_assist
XPC3 PRE_RN PRE_WN RBL3 RBLB3 WBL3 WBLB3 VDD precharge
XWD3 DL3 WEN STRESS WBL3 WBLB3 VDD 0 write_driver
XWA3 AEN ACODE0 ACODE1 ACODE2 VDDC3 VDD 0 write_assist
XPC4 PRE_RN PRE_WN RBL4 RBLB4 WBL4 WBLB4 VDD precharge
XWD4 DL4 WEN STRESS WBL4 WBLB4 VDD 0 write_driver
XWA4 AEN ACODE0 ACODE1 ACODE2 VDDC4 VDD 0 write_assist
XPC5 PRE_RN PRE_WN RBL5 RBLB5 WBL5 WBLB5 VDD precharge
XWD5 DL5 WEN STRESS WBL5 WBLB5 VDD 0 write_driver
XWA5 AEN ACODE0 ACODE1 ACODE2 VDDC5 VDD 0 write_assist
XPC6 PRE_RN PRE_WN RBL6 RBLB6 WBL6 WBLB6 VDD precharge
XWD6 DL6 WEN STRESS WBL6 WBLB6 VDD 0 write_driver
XWA6 AEN ACODE0 ACODE1 ACODE2 VDDC6 VDD 0 write_assist
XPC7 PRE_RN PRE_WN RBL7 RBLB7 WBL7 WBLB7 VDD precharge
XWD7 DL7 WEN STRESS WBL7 WBLB7 VDD 0 write_driver
XWA7 AEN ACODE0 ACODE1 ACODE2 VDDC7 VDD 0 write_assist
XPC8 PRE_RN PRE_WN RBL8 RBLB8 WBL8 WBLB8 VDD precharge
XWD8 DL8 WEN STRESS WBL8 WBLB8 VDD 0 write_driver
XWA8 AEN ACODE0 ACODE1 ACODE2 VDDC8 VDD 0 write_assist
XPC9 PRE_RN PRE_WN RBL9 RBLB9 WBL9 WBLB9 VDD precharge
XWD9 DL9 WEN STRESS WBL9 WBLB9 VDD 0 write_driver
XWA9 AEN ACODE0 ACODE1 ACODE2 VDDC9 VDD 0 write_assist
XPC10 PRE_RN PRE_WN RBL10 RBLB10 WBL10 WBLB10 VDD precharge
XWD10 DL10 WEN STRESS WBL10 WBLB10 VDD 0 write_driver
XWA10 AEN ACODE0 ACODE1 ACODE2 VDDC10 VDD 0 write_assist
XPC11 PRE_RN PRE_WN RBL11 RBLB11 WBL11 WBLB11 VDD precharge
XWD11 DL11 WEN STRESS WBL11 WBLB11 VDD 0 write_driver
XWA11 AEN ACODE0 ACODE1 ACODE2 VDDC11 VDD 0 write_assist
XPC12 PRE_RN PRE_WN RBL12 RBLB12 WBL12 WBLB12 VDD precharge
XWD12 DL12 WEN STRESS WBL12 WBLB12 VDD 0 write_driver
XWA12 AEN ACODE0 ACODE1 ACODE2 VDDC12 VDD 0 write_assist
XPC13 PRE_RN PRE_WN RBL13 RBLB13 WBL13 WBLB13 VDD precharge
XWD13 DL13 WEN STRESS WBL13 WBLB13 VDD 0 write_driver
XWA13 AEN ACODE0 ACODE1 ACODE2 VDDC13 VDD 0 write_assist
XPC14 PRE_RN PRE_WN RBL14 RBLB14 WBL14 WBLB14 VDD precharge
XWD14 DL14 WEN STRESS WBL14 WBLB14 VDD 0 write_driver
XWA14 AEN ACODE0 ACODE1 ACODE2 VDDC14 VDD 0 write_assist
XPC15 PRE_RN PRE_WN RBL15 RBLB15 WBL15 WBLB15 VDD precharge
XWD15 DL15 WEN STRESS WBL15 WBLB15 VDD 0 write_driver
XWA15 AEN ACODE0 ACODE1 ACODE2 VDDC15 VDD 0 write_assist

* SEVENTEENTH COLUMN
* Its assist follows AEN with the others, so VDDC16 shows the level that a normal write reaches.
* Its cell stays idle until the butterfly, which writes Q = 0 with WBLB held at VDD.
VWWL16 wwl16_src 0 0
RWWL16 wwl16_src WWL16 1k
VWEN16 wen16_src 0 0
RWEN16 wen16_src WEN16 1k
VD16 d16_src 0 0
RD16 d16_src D16 1k
VPRE16 pre16_src 0 0
RPRE16 pre16_src PRE_WN16 1k
VWBLB16 wblb16_src 0 {vdd}
RWBLB16 wblb16_src WBLB16 1k
XC16 WWL16 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XD16 D16 WEN16 0 WBL16 WBLB16 VDD16 0 write_driver
XA16 AEN ACODE0 ACODE1 ACODE2 VDDC16 VDD16 0 write_assist
XP16 VDD16 PRE_WN16 VDD16 VDD16 WBL16 WBLB16 VDD16 precharge
XCWBL16 WBL16 0 cparasitic c=7.68f
XCWBLB16 WBLB16 0 cparasitic c=7.68f
XCVDDC16 VDDC16 0 cparasitic c=7.68f
XI1 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI2 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI3 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI4 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI5 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI6 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI7 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI8 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI9 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI10 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI11 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI12 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI13 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI14 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XI15 0 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
.ic v(xc16.q)={vdd} v(xc16.qb)=0
.ic v(xi1.qb)={vdd} v(xi1.q)=0 v(xi2.q)={vdd} v(xi2.qb)=0 v(xi3.qb)={vdd} v(xi3.q)=0 v(xi4.q)={vdd} v(xi4.qb)=0 v(xi5.qb)={vdd} v(xi5.q)=0
.ic v(xi6.q)={vdd} v(xi6.qb)=0 v(xi7.qb)={vdd} v(xi7.q)=0 v(xi8.q)={vdd} v(xi8.qb)=0 v(xi9.qb)={vdd} v(xi9.q)=0 v(xi10.q)={vdd} v(xi10.qb)=0
.ic v(xi11.qb)={vdd} v(xi11.q)=0 v(xi12.q)={vdd} v(xi12.qb)=0 v(xi13.qb)={vdd} v(xi13.q)=0 v(xi14.q)={vdd} v(xi14.qb)=0 v(xi15.qb)={vdd} v(xi15.q)=0
.nodeset v(xc16.qb)=0
.nodeset v(xi1.q)=0 v(xi2.qb)=0 v(xi3.q)=0 v(xi4.qb)=0 v(xi5.q)=0 v(xi6.qb)=0 v(xi7.q)=0
.nodeset v(xi8.qb)=0 v(xi9.q)=0 v(xi10.qb)=0 v(xi11.q)=0 v(xi12.qb)=0 v(xi13.q)=0 v(xi14.qb)=0 v(xi15.q)=0

* The DC analyses of the butterfly need a state in every latch, or the operating point crawls
* through gmin steps. The array holds 0 in them. The transients start from the power-up state
* without an operating point (uic).
.nodeset v(xarr.xr0c0_q)=0 v(xarr.xr0c1_q)=0 v(xarr.xr0c2_q)=0 v(xarr.xr0c3_q)=0 v(xarr.xr0c4_q)=0 v(xarr.xr0c5_q)=0 v(xarr.xr0c6_q)=0 v(xarr.xr0c7_q)=0
.nodeset v(xarr.xr0c8_q)=0 v(xarr.xr0c9_q)=0 v(xarr.xr0c10_q)=0 v(xarr.xr0c11_q)=0 v(xarr.xr0c12_q)=0 v(xarr.xr0c13_q)=0 v(xarr.xr0c14_q)=0 v(xarr.xr0c15_q)=0
.nodeset v(xarr.xr1c0_q)=0 v(xarr.xr1c1_q)=0 v(xarr.xr1c2_q)=0 v(xarr.xr1c3_q)=0 v(xarr.xr1c4_q)=0 v(xarr.xr1c5_q)=0 v(xarr.xr1c6_q)=0 v(xarr.xr1c7_q)=0
.nodeset v(xarr.xr1c8_q)=0 v(xarr.xr1c9_q)=0 v(xarr.xr1c10_q)=0 v(xarr.xr1c11_q)=0 v(xarr.xr1c12_q)=0 v(xarr.xr1c13_q)=0 v(xarr.xr1c14_q)=0 v(xarr.xr1c15_q)=0
.nodeset v(xarr.xr2c0_q)=0 v(xarr.xr2c1_q)=0 v(xarr.xr2c2_q)=0 v(xarr.xr2c3_q)=0 v(xarr.xr2c4_q)=0 v(xarr.xr2c5_q)=0 v(xarr.xr2c6_q)=0 v(xarr.xr2c7_q)=0
.nodeset v(xarr.xr2c8_q)=0 v(xarr.xr2c9_q)=0 v(xarr.xr2c10_q)=0 v(xarr.xr2c11_q)=0 v(xarr.xr2c12_q)=0 v(xarr.xr2c13_q)=0 v(xarr.xr2c14_q)=0 v(xarr.xr2c15_q)=0
.nodeset v(xarr.xr3c0_q)=0 v(xarr.xr3c1_q)=0 v(xarr.xr3c2_q)=0 v(xarr.xr3c3_q)=0 v(xarr.xr3c4_q)=0 v(xarr.xr3c5_q)=0 v(xarr.xr3c6_q)=0 v(xarr.xr3c7_q)=0
.nodeset v(xarr.xr3c8_q)=0 v(xarr.xr3c9_q)=0 v(xarr.xr3c10_q)=0 v(xarr.xr3c11_q)=0 v(xarr.xr3c12_q)=0 v(xarr.xr3c13_q)=0 v(xarr.xr3c14_q)=0 v(xarr.xr3c15_q)=0
.nodeset v(xarr.xr4c0_q)=0 v(xarr.xr4c1_q)=0 v(xarr.xr4c2_q)=0 v(xarr.xr4c3_q)=0 v(xarr.xr4c4_q)=0 v(xarr.xr4c5_q)=0 v(xarr.xr4c6_q)=0 v(xarr.xr4c7_q)=0
.nodeset v(xarr.xr4c8_q)=0 v(xarr.xr4c9_q)=0 v(xarr.xr4c10_q)=0 v(xarr.xr4c11_q)=0 v(xarr.xr4c12_q)=0 v(xarr.xr4c13_q)=0 v(xarr.xr4c14_q)=0 v(xarr.xr4c15_q)=0
.nodeset v(xarr.xr5c0_q)=0 v(xarr.xr5c1_q)=0 v(xarr.xr5c2_q)=0 v(xarr.xr5c3_q)=0 v(xarr.xr5c4_q)=0 v(xarr.xr5c5_q)=0 v(xarr.xr5c6_q)=0 v(xarr.xr5c7_q)=0
.nodeset v(xarr.xr5c8_q)=0 v(xarr.xr5c9_q)=0 v(xarr.xr5c10_q)=0 v(xarr.xr5c11_q)=0 v(xarr.xr5c12_q)=0 v(xarr.xr5c13_q)=0 v(xarr.xr5c14_q)=0 v(xarr.xr5c15_q)=0
.nodeset v(xarr.xr6c0_q)=0 v(xarr.xr6c1_q)=0 v(xarr.xr6c2_q)=0 v(xarr.xr6c3_q)=0 v(xarr.xr6c4_q)=0 v(xarr.xr6c5_q)=0 v(xarr.xr6c6_q)=0 v(xarr.xr6c7_q)=0
.nodeset v(xarr.xr6c8_q)=0 v(xarr.xr6c9_q)=0 v(xarr.xr6c10_q)=0 v(xarr.xr6c11_q)=0 v(xarr.xr6c12_q)=0 v(xarr.xr6c13_q)=0 v(xarr.xr6c14_q)=0 v(xarr.xr6c15_q)=0
.nodeset v(xarr.xr7c0_q)=0 v(xarr.xr7c1_q)=0 v(xarr.xr7c2_q)=0 v(xarr.xr7c3_q)=0 v(xarr.xr7c4_q)=0 v(xarr.xr7c5_q)=0 v(xarr.xr7c6_q)=0 v(xarr.xr7c7_q)=0
.nodeset v(xarr.xr7c8_q)=0 v(xarr.xr7c9_q)=0 v(xarr.xr7c10_q)=0 v(xarr.xr7c11_q)=0 v(xarr.xr7c12_q)=0 v(xarr.xr7c13_q)=0 v(xarr.xr7c14_q)=0 v(xarr.xr7c15_q)=0
.nodeset v(xarr.xr8c0_q)=0 v(xarr.xr8c1_q)=0 v(xarr.xr8c2_q)=0 v(xarr.xr8c3_q)=0 v(xarr.xr8c4_q)=0 v(xarr.xr8c5_q)=0 v(xarr.xr8c6_q)=0 v(xarr.xr8c7_q)=0
.nodeset v(xarr.xr8c8_q)=0 v(xarr.xr8c9_q)=0 v(xarr.xr8c10_q)=0 v(xarr.xr8c11_q)=0 v(xarr.xr8c12_q)=0 v(xarr.xr8c13_q)=0 v(xarr.xr8c14_q)=0 v(xarr.xr8c15_q)=0
.nodeset v(xarr.xr9c0_q)=0 v(xarr.xr9c1_q)=0 v(xarr.xr9c2_q)=0 v(xarr.xr9c3_q)=0 v(xarr.xr9c4_q)=0 v(xarr.xr9c5_q)=0 v(xarr.xr9c6_q)=0 v(xarr.xr9c7_q)=0
.nodeset v(xarr.xr9c8_q)=0 v(xarr.xr9c9_q)=0 v(xarr.xr9c10_q)=0 v(xarr.xr9c11_q)=0 v(xarr.xr9c12_q)=0 v(xarr.xr9c13_q)=0 v(xarr.xr9c14_q)=0 v(xarr.xr9c15_q)=0
.nodeset v(xarr.xr10c0_q)=0 v(xarr.xr10c1_q)=0 v(xarr.xr10c2_q)=0 v(xarr.xr10c3_q)=0 v(xarr.xr10c4_q)=0 v(xarr.xr10c5_q)=0 v(xarr.xr10c6_q)=0 v(xarr.xr10c7_q)=0
.nodeset v(xarr.xr10c8_q)=0 v(xarr.xr10c9_q)=0 v(xarr.xr10c10_q)=0 v(xarr.xr10c11_q)=0 v(xarr.xr10c12_q)=0 v(xarr.xr10c13_q)=0 v(xarr.xr10c14_q)=0 v(xarr.xr10c15_q)=0
.nodeset v(xarr.xr11c0_q)=0 v(xarr.xr11c1_q)=0 v(xarr.xr11c2_q)=0 v(xarr.xr11c3_q)=0 v(xarr.xr11c4_q)=0 v(xarr.xr11c5_q)=0 v(xarr.xr11c6_q)=0 v(xarr.xr11c7_q)=0
.nodeset v(xarr.xr11c8_q)=0 v(xarr.xr11c9_q)=0 v(xarr.xr11c10_q)=0 v(xarr.xr11c11_q)=0 v(xarr.xr11c12_q)=0 v(xarr.xr11c13_q)=0 v(xarr.xr11c14_q)=0 v(xarr.xr11c15_q)=0
.nodeset v(xarr.xr12c0_q)=0 v(xarr.xr12c1_q)=0 v(xarr.xr12c2_q)=0 v(xarr.xr12c3_q)=0 v(xarr.xr12c4_q)=0 v(xarr.xr12c5_q)=0 v(xarr.xr12c6_q)=0 v(xarr.xr12c7_q)=0
.nodeset v(xarr.xr12c8_q)=0 v(xarr.xr12c9_q)=0 v(xarr.xr12c10_q)=0 v(xarr.xr12c11_q)=0 v(xarr.xr12c12_q)=0 v(xarr.xr12c13_q)=0 v(xarr.xr12c14_q)=0 v(xarr.xr12c15_q)=0
.nodeset v(xarr.xr13c0_q)=0 v(xarr.xr13c1_q)=0 v(xarr.xr13c2_q)=0 v(xarr.xr13c3_q)=0 v(xarr.xr13c4_q)=0 v(xarr.xr13c5_q)=0 v(xarr.xr13c6_q)=0 v(xarr.xr13c7_q)=0
.nodeset v(xarr.xr13c8_q)=0 v(xarr.xr13c9_q)=0 v(xarr.xr13c10_q)=0 v(xarr.xr13c11_q)=0 v(xarr.xr13c12_q)=0 v(xarr.xr13c13_q)=0 v(xarr.xr13c14_q)=0 v(xarr.xr13c15_q)=0
.nodeset v(xarr.xr14c0_q)=0 v(xarr.xr14c1_q)=0 v(xarr.xr14c2_q)=0 v(xarr.xr14c3_q)=0 v(xarr.xr14c4_q)=0 v(xarr.xr14c5_q)=0 v(xarr.xr14c6_q)=0 v(xarr.xr14c7_q)=0
.nodeset v(xarr.xr14c8_q)=0 v(xarr.xr14c9_q)=0 v(xarr.xr14c10_q)=0 v(xarr.xr14c11_q)=0 v(xarr.xr14c12_q)=0 v(xarr.xr14c13_q)=0 v(xarr.xr14c14_q)=0 v(xarr.xr14c15_q)=0
.nodeset v(xarr.xr15c0_q)=0 v(xarr.xr15c1_q)=0 v(xarr.xr15c2_q)=0 v(xarr.xr15c3_q)=0 v(xarr.xr15c4_q)=0 v(xarr.xr15c5_q)=0 v(xarr.xr15c6_q)=0 v(xarr.xr15c7_q)=0
.nodeset v(xarr.xr15c8_q)=0 v(xarr.xr15c9_q)=0 v(xarr.xr15c10_q)=0 v(xarr.xr15c11_q)=0 v(xarr.xr15c12_q)=0 v(xarr.xr15c13_q)=0 v(xarr.xr15c14_q)=0 v(xarr.xr15c15_q)=0
.options klu

* FORCING SOURCES
* Disconnected through 1 Tohm until the butterfly. VDDC16 is then held at the level of the
* normal write, and each latch node in turn is forced through 10 ohm.
VFV fv 0 {vdd}
RFV fv VDDC16 1e12
VFQ fq 0 0
RFQ fq xc16.q 1e12
VFQB fqb 0 0
RFQB fqb xc16.qb 1e12

.control
save v(xarr.xr0c0_q) v(xarr.xr0c1_q) v(xarr.xr0c2_q) v(xarr.xr0c3_q) v(xarr.xr0c4_q) v(xarr.xr0c5_q) v(xarr.xr0c6_q) v(xarr.xr0c7_q)
+ v(xarr.xr0c8_q) v(xarr.xr0c9_q) v(xarr.xr0c10_q) v(xarr.xr0c11_q) v(xarr.xr0c12_q) v(xarr.xr0c13_q) v(xarr.xr0c14_q) v(xarr.xr0c15_q)
let half = vdd / 2
* A copy of vdd under another name, because a plot that holds every node has a vector vdd.
let supply = vdd
let first_end = period
let second_end = 2 * period
let third_end = 3 * period
stop when time = $&first_end
stop when time = $&second_end

* CALIBRATION
* The first passing code is found by bisection, because the pass rises with the code. The
* search always ends with the code below the first pass tried and failed, except at code 0.
* Each trial writes 0xAAAA, 0x5555 and 0xAAAA from the power-up state, halts after each write
* to check row 0, and is dropped at the first wrong bit. The halts are set once, because
* delete would drop the save list too.
let low = 0
let high = 8
let trials = 0
while low < high
  let code = floor((low + high) / 2)
  let bit0 = supply * (code - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * floor(code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  tran 50p $&third_end 0 0.5n uic
  let trials = trials + 1

  * ROW 0 CHECK
  * Q of every cell against 1, 0, 1 (odd columns) and 0, 1, 0 (even columns).
  let errors = 0
  let phase = 1
  while phase < 4
    if phase > 1
      resume
    end
    let last = length(time) - 1
    if time[last] < phase * period - 1e-12
      let stopped_ns = time[last] * 1e9
      echo the transient at code $&code stopped early, at $&stopped_ns ns
      quit
    end
    let odd_bit = phase - 2 * floor(phase / 2)
    foreach cell 1 3 5 7 9 11 13 15
      let errors = errors + ((v(xarr.xr0c{$cell}_q)[last] gt half) ne odd_bit)
    end
    foreach cell 0 2 4 6 8 10 12 14
      let errors = errors + ((v(xarr.xr0c{$cell}_q)[last] gt half) eq odd_bit)
    end
    echo code $&code write $&phase: $&errors wrong bits
    if errors > 0
      break
    end
    let phase = phase + 1
  end
  if errors = 0
    let high = code
  else
    let low = code + 1
  end
end

* KEPT CODE
* The halts on time would be errors in the DC analyses, so they go, and the save list with them.
delete all
let cal_fail = low gt 7
let code = low + 1
if code > 7
  let code = 7
end
print code cal_fail trials
let bit0 = supply * (code - 2 * floor(code / 2))
let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
let bit2 = supply * floor(code / 4)
alter vcode0 dc = $&bit0
alter vcode1 dc = $&bit1
alter vcode2 dc = $&bit2

* NORMAL WRITE
* VDDC16 is taken at its lowest while WWL0 is up in one normal write at the kept code.
alter vcal dc = 0
save v(vddc16) v(wwl0)
tran 50p $&first_end 0 0.5n uic
meas tran wwl_rise when v(wwl0)=$&half rise=1
meas tran wwl_fall when v(wwl0)=$&half fall=1
meas tran vddc_low min v(vddc16) from=$&wwl_rise to=$&wwl_fall
meas tran vddc_at_wwl find v(vddc16) at=$&wwl_rise
let vddc_mv = vddc_low * 1000
let vddc_wwl_mv = vddc_at_wwl * 1000
print vddc_mv vddc_wwl_mv

* WRITE BUTTERFLY
* The first write starts the raw file afresh, and the sweeps are appended to it.
delete all
save v(vddc16) v(xc16.q) v(xc16.qb)
alter vfv dc = $&vddc_low
alter rfv = 1
alter vwwl16 dc = $&supply
alter vwen16 dc = $&supply
alter vpre16 dc = $&supply
op
write wm.raw v(vddc16)
set appendwrite

* Steps of 20 mV move the margin by less than 0.5 mV against 10 mV, for half the time.
alter rfq = 10
dc vfq 0 $&supply 20m
let write_qsweep_q = v(xc16.q)
let write_qsweep_qb = v(xc16.qb)
write wm.raw write_qsweep_q write_qsweep_qb

alter rfq = 1e12
alter rfqb = 10
dc vfqb 0 $&supply 20m
let write_qbsweep_q = v(xc16.q)
let write_qbsweep_qb = v(xc16.qb)
write wm.raw write_qbsweep_q write_qbsweep_qb
.endc

.end
