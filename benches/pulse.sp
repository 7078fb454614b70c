Write pulse against the cells' flip time: ctrl_pulses driving row 0 of sixteen columns

.csparam vdd = {vdd}

* TIMING
* 25 MHz at 0.8 V and below, 50 MHz above, as the macro is clocked
.param period = {vdd > 0.85 ? 20n : 40n}
.param edge = 200p
.param lead = 2n
.csparam period = {period}
.csparam lead = {lead}

.options klu noinit reltol=1e-3

* SUPPLIES
* The pulse generator has a supply of its own, so that its switching energy can be read apart.
VSUP VDD 0 {vdd}
VPUL VDDP 0 {vdd}

* CLOCK
VCLK clk_src 0 pulse(0 {vdd} {lead} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_src clk_in 100
XBCLK CLK clk_in VDD 0 sg13g2_buf_4

* COMMAND
* Cycles 1 and 2 are normal writes, 3 and 4 calibration writes, 5 a read. Row 0 starts at
* 0x5555 and is written 0xAAAA and 0x5555 in turn. Inputs change at CLK fall.
VCE ce_src 0 {vdd}
RCE ce_src CE 1k
VWE we_src 0 pwl(0 {vdd} {lead + 3.5 * period} {vdd} {lead + 3.5 * period + edge} 0)
RWE we_src WE 1k
VCAL cal_src 0 pwl(0 0 {lead + 1.5 * period} 0 {lead + 1.5 * period + edge} {vdd}
+ {lead + 3.5 * period} {vdd} {lead + 3.5 * period + edge} 0)
RCAL cal_src CAL 1k
VSAE sae_src 0 0
RSAE sae_src SAE 1k
VDODD dodd_src 0 pulse({vdd} 0 {lead + period / 2} {edge} {edge} {period - edge} {2 * period})
RDODD dodd_src DODD 1k
VDEVEN deven_src 0 pulse(0 {vdd} {lead + period / 2} {edge} {edge} {period - edge} {2 * period})
RDEVEN deven_src DEVEN 1k

* CODE 1
* The code that calibration keeps at every corner
VCODE0 ACODE0 0 {vdd}
VCODE1 ACODE1 0 0
VCODE2 ACODE2 0 0

* CONTROL
XCKB CLKB CLK VDD 0 sg13g2_inv_4
XLCE CEL CE CLKB VDD 0 sg13g2_dlhq_1
XLWE WEL WE CLKB VDD 0 sg13g2_dlhq_1
XLCAL CALL CAL CLKB VDD 0 sg13g2_dlhq_1
XLRET RETL 0 CLKB VDD 0 sg13g2_dlhq_1
XPU CLK CEL WEL CALL RETL SAE REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDDP 0 ctrl_pulses
XCPRB PRE_BN 0 cparasitic c=11.5f $ the replica's precharge gates and its wire

* ROW 0 DATA TO THE DRIVERS
XBDE DLE DEVEN VDD 0 sg13g2_buf_4
XBDO DLO DODD VDD 0 sg13g2_buf_4

* WORD LINE 0
XWN0 VDD VDD WEN WN0 VDD 0 rd_nand3
XWD0 WN0 WWL0 VDD 0 rd_driver
XMWENP VDD WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=15 $ rd_nand3 XMPE, rows 1 to 15
XMWENN 0 WEN 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=15 $ rd_nand3 XMNE, rows 1 to 15
* the read word-line gates that REN drives
XMRENP VDD REN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16
XMRENN 0 REN 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=16

.include $ROOT/benches/column_load.spi
.include $ROOT/benches/row_lines.spi

* ROW 0 AND COLUMNS
XR0C0 WWL0 0 WBL0 WBLB0 RBL0 RBLB0 VDDC0 VDD 0 sram_cell10t
XL0 VDDC0 WBL0 WBLB0 RBL0 RBLB0 VDD 0 column_load
XPC0 PRE_RN PRE_WN RBL0 RBLB0 WBL0 WBLB0 VDD precharge
XWD0 DLE WEN STRESS WBL0 WBLB0 VDD 0 write_driver
XWA0 AEN ACODE0 ACODE1 ACODE2 VDDC0 VDD 0 write_assist
XR0C1 WWL0 0 WBL1 WBLB1 RBL1 RBLB1 VDDC1 VDD 0 sram_cell10t
XL1 VDDC1 WBL1 WBLB1 RBL1 RBLB1 VDD 0 column_load
XPC1 PRE_RN PRE_WN RBL1 RBLB1 WBL1 WBLB1 VDD precharge
XWD1 DLO WEN STRESS WBL1 WBLB1 VDD 0 write_driver
XWA1 AEN ACODE0 ACODE1 ACODE2 VDDC1 VDD 0 write_assist
XR0C2 WWL0 0 WBL2 WBLB2 RBL2 RBLB2 VDDC2 VDD 0 sram_cell10t
XL2 VDDC2 WBL2 WBLB2 RBL2 RBLB2 VDD 0 column_load
XPC2 PRE_RN PRE_WN RBL2 RBLB2 WBL2 WBLB2 VDD precharge
XWD2 DLE WEN STRESS WBL2 WBLB2 VDD 0 write_driver
XWA2 AEN ACODE0 ACODE1 ACODE2 VDDC2 VDD 0 write_assist
XR0C3 WWL0 0 WBL3 WBLB3 RBL3 RBLB3 VDDC3 VDD 0 sram_cell10t
XL3 VDDC3 WBL3 WBLB3 RBL3 RBLB3 VDD 0 column_load
XPC3 PRE_RN PRE_WN RBL3 RBLB3 WBL3 WBLB3 VDD precharge
XWD3 DLO WEN STRESS WBL3 WBLB3 VDD 0 write_driver
XWA3 AEN ACODE0 ACODE1 ACODE2 VDDC3 VDD 0 write_assist
XR0C4 WWL0 0 WBL4 WBLB4 RBL4 RBLB4 VDDC4 VDD 0 sram_cell10t
XL4 VDDC4 WBL4 WBLB4 RBL4 RBLB4 VDD 0 column_load
XPC4 PRE_RN PRE_WN RBL4 RBLB4 WBL4 WBLB4 VDD precharge
XWD4 DLE WEN STRESS WBL4 WBLB4 VDD 0 write_driver
XWA4 AEN ACODE0 ACODE1 ACODE2 VDDC4 VDD 0 write_assist
XR0C5 WWL0 0 WBL5 WBLB5 RBL5 RBLB5 VDDC5 VDD 0 sram_cell10t
XL5 VDDC5 WBL5 WBLB5 RBL5 RBLB5 VDD 0 column_load
XPC5 PRE_RN PRE_WN RBL5 RBLB5 WBL5 WBLB5 VDD precharge
XWD5 DLO WEN STRESS WBL5 WBLB5 VDD 0 write_driver
XWA5 AEN ACODE0 ACODE1 ACODE2 VDDC5 VDD 0 write_assist
XR0C6 WWL0 0 WBL6 WBLB6 RBL6 RBLB6 VDDC6 VDD 0 sram_cell10t
XL6 VDDC6 WBL6 WBLB6 RBL6 RBLB6 VDD 0 column_load
XPC6 PRE_RN PRE_WN RBL6 RBLB6 WBL6 WBLB6 VDD precharge
XWD6 DLE WEN STRESS WBL6 WBLB6 VDD 0 write_driver
XWA6 AEN ACODE0 ACODE1 ACODE2 VDDC6 VDD 0 write_assist
XR0C7 WWL0 0 WBL7 WBLB7 RBL7 RBLB7 VDDC7 VDD 0 sram_cell10t
XL7 VDDC7 WBL7 WBLB7 RBL7 RBLB7 VDD 0 column_load
XPC7 PRE_RN PRE_WN RBL7 RBLB7 WBL7 WBLB7 VDD precharge
XWD7 DLO WEN STRESS WBL7 WBLB7 VDD 0 write_driver
XWA7 AEN ACODE0 ACODE1 ACODE2 VDDC7 VDD 0 write_assist
XR0C8 WWL0 0 WBL8 WBLB8 RBL8 RBLB8 VDDC8 VDD 0 sram_cell10t
XL8 VDDC8 WBL8 WBLB8 RBL8 RBLB8 VDD 0 column_load
XPC8 PRE_RN PRE_WN RBL8 RBLB8 WBL8 WBLB8 VDD precharge
XWD8 DLE WEN STRESS WBL8 WBLB8 VDD 0 write_driver
XWA8 AEN ACODE0 ACODE1 ACODE2 VDDC8 VDD 0 write_assist
XR0C9 WWL0 0 WBL9 WBLB9 RBL9 RBLB9 VDDC9 VDD 0 sram_cell10t
XL9 VDDC9 WBL9 WBLB9 RBL9 RBLB9 VDD 0 column_load
XPC9 PRE_RN PRE_WN RBL9 RBLB9 WBL9 WBLB9 VDD precharge
XWD9 DLO WEN STRESS WBL9 WBLB9 VDD 0 write_driver
XWA9 AEN ACODE0 ACODE1 ACODE2 VDDC9 VDD 0 write_assist
XR0C10 WWL0 0 WBL10 WBLB10 RBL10 RBLB10 VDDC10 VDD 0 sram_cell10t
XL10 VDDC10 WBL10 WBLB10 RBL10 RBLB10 VDD 0 column_load
XPC10 PRE_RN PRE_WN RBL10 RBLB10 WBL10 WBLB10 VDD precharge
XWD10 DLE WEN STRESS WBL10 WBLB10 VDD 0 write_driver
XWA10 AEN ACODE0 ACODE1 ACODE2 VDDC10 VDD 0 write_assist
XR0C11 WWL0 0 WBL11 WBLB11 RBL11 RBLB11 VDDC11 VDD 0 sram_cell10t
XL11 VDDC11 WBL11 WBLB11 RBL11 RBLB11 VDD 0 column_load
XPC11 PRE_RN PRE_WN RBL11 RBLB11 WBL11 WBLB11 VDD precharge
XWD11 DLO WEN STRESS WBL11 WBLB11 VDD 0 write_driver
XWA11 AEN ACODE0 ACODE1 ACODE2 VDDC11 VDD 0 write_assist
XR0C12 WWL0 0 WBL12 WBLB12 RBL12 RBLB12 VDDC12 VDD 0 sram_cell10t
XL12 VDDC12 WBL12 WBLB12 RBL12 RBLB12 VDD 0 column_load
XPC12 PRE_RN PRE_WN RBL12 RBLB12 WBL12 WBLB12 VDD precharge
XWD12 DLE WEN STRESS WBL12 WBLB12 VDD 0 write_driver
XWA12 AEN ACODE0 ACODE1 ACODE2 VDDC12 VDD 0 write_assist
XR0C13 WWL0 0 WBL13 WBLB13 RBL13 RBLB13 VDDC13 VDD 0 sram_cell10t
XL13 VDDC13 WBL13 WBLB13 RBL13 RBLB13 VDD 0 column_load
XPC13 PRE_RN PRE_WN RBL13 RBLB13 WBL13 WBLB13 VDD precharge
XWD13 DLO WEN STRESS WBL13 WBLB13 VDD 0 write_driver
XWA13 AEN ACODE0 ACODE1 ACODE2 VDDC13 VDD 0 write_assist
XR0C14 WWL0 0 WBL14 WBLB14 RBL14 RBLB14 VDDC14 VDD 0 sram_cell10t
XL14 VDDC14 WBL14 WBLB14 RBL14 RBLB14 VDD 0 column_load
XPC14 PRE_RN PRE_WN RBL14 RBLB14 WBL14 WBLB14 VDD precharge
XWD14 DLE WEN STRESS WBL14 WBLB14 VDD 0 write_driver
XWA14 AEN ACODE0 ACODE1 ACODE2 VDDC14 VDD 0 write_assist
XR0C15 WWL0 0 WBL15 WBLB15 RBL15 RBLB15 VDDC15 VDD 0 sram_cell10t
XL15 VDDC15 WBL15 WBLB15 RBL15 RBLB15 VDD 0 column_load
XPC15 PRE_RN PRE_WN RBL15 RBLB15 WBL15 WBLB15 VDD precharge
XWD15 DLO WEN STRESS WBL15 WBLB15 VDD 0 write_driver
XWA15 AEN ACODE0 ACODE1 ACODE2 VDDC15 VDD 0 write_assist

* INITIAL STATE
* row 0 at 0x5555, the idle rows holding a checkerboard
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0 v(xr0c1.qb)={vdd} v(xr0c1.q)=0 v(xr0c2.q)={vdd} v(xr0c2.qb)=0 v(xr0c3.qb)={vdd} v(xr0c3.q)=0
.ic v(xr0c4.q)={vdd} v(xr0c4.qb)=0 v(xr0c5.qb)={vdd} v(xr0c5.q)=0 v(xr0c6.q)={vdd} v(xr0c6.qb)=0 v(xr0c7.qb)={vdd} v(xr0c7.q)=0
.ic v(xr0c8.q)={vdd} v(xr0c8.qb)=0 v(xr0c9.qb)={vdd} v(xr0c9.q)=0 v(xr0c10.q)={vdd} v(xr0c10.qb)=0 v(xr0c11.qb)={vdd} v(xr0c11.q)=0
.ic v(xr0c12.q)={vdd} v(xr0c12.qb)=0 v(xr0c13.qb)={vdd} v(xr0c13.q)=0 v(xr0c14.q)={vdd} v(xr0c14.qb)=0 v(xr0c15.qb)={vdd} v(xr0c15.q)=0
.ic v(xl0.qb)={vdd} v(xl0.q)=0 v(xl1.q)={vdd} v(xl1.qb)=0 v(xl2.qb)={vdd} v(xl2.q)=0 v(xl3.q)={vdd} v(xl3.qb)=0
.ic v(xl4.qb)={vdd} v(xl4.q)=0 v(xl5.q)={vdd} v(xl5.qb)=0 v(xl6.qb)={vdd} v(xl6.q)=0 v(xl7.q)={vdd} v(xl7.qb)=0
.ic v(xl8.qb)={vdd} v(xl8.q)=0 v(xl9.q)={vdd} v(xl9.qb)=0 v(xl10.qb)={vdd} v(xl10.q)=0 v(xl11.q)={vdd} v(xl11.qb)=0
.ic v(xl12.qb)={vdd} v(xl12.q)=0 v(xl13.q)={vdd} v(xl13.qb)=0 v(xl14.qb)={vdd} v(xl14.q)=0 v(xl15.q)={vdd} v(xl15.qb)=0

.control
save v(vdd) v(clk) v(wwl0) v(aen) v(wen) v(stress) v(vddc0) v(vddc7) i(vpul)
+ v(xr0c0.q) v(xr0c1.q) v(xr0c2.q) v(xr0c3.q) v(xr0c4.q) v(xr0c5.q) v(xr0c6.q) v(xr0c7.q)
+ v(xr0c8.q) v(xr0c9.q) v(xr0c10.q) v(xr0c11.q) v(xr0c12.q) v(xr0c13.q) v(xr0c14.q) v(xr0c15.q)
let run_end = lead + 5 * period
tran 50p $&run_end 0 1n
rusage all
write pulse.raw
.endc

.end
