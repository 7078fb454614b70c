write margin at the calibrated assist code, row 0 written by ctrl_timing's pulse generator on lumped columns

.csparam vdd = {vdd}

* TIMING
* The macro's 25 MHz clock. The first rise comes 2 ns after the operating point, because the
* input latches are open and settled while CLK is low.
.param period = 40n
.param edge = 200p
.param lead = 2n
.csparam period = {period}
.csparam lead = {lead}

* FIXED-CODE AND STRESSED-BUTTERFLY MODES
* fixed_code from 0 to 7 runs the one trial at that code in place of the search, for the write
* Vmin table. butterfly_stress = 1 takes the butterfly with the seventeenth driver's stress on,
* which measures the margin that the stress takes out. Both stay off in the sign-off rows.
.param fixed_code = -1
.param butterfly_stress = 0
.csparam fixed_code = {fixed_code}
.csparam butterfly_stress = {butterfly_stress}

* SIMULATOR
* The same Newton limit and 1 pS a node as the macro benches, against the stops met in writes
* at sf_cold. reltol is 1e-3 in place of the configuration's 1e-4, which more than halves the run
* time and lowers the margin by a few mV. Plain Newton from the cold start never converges on
* this circuit within its 100 iterations, and gmin stepping then does, so noopiter goes to the
* stepping at once.
.options klu noinit itl4=40 rshunt=1e12 reltol=1e-3 noopiter

* SUPPLY
* The seventeenth column has a supply of its own, so that nothing in the row moves it during
* the butterfly.
VSUP VDD 0 {vdd}
VSUP16 VDD16 0 {vdd}

* CLOCK
VCLK clk_src 0 pulse(0 {vdd} {lead} {edge} {edge} {period / 2 - edge} {period})
RCLK clk_src clk_in 100
XBCLK CLK clk_in VDD 0 sg13g2_buf_4

* COMMAND
* Every cycle writes row 0, with CAL high throughout as in calibration.
VCE ce_src 0 {vdd}
RCE ce_src CE 1k
VWE we_src 0 {vdd}
RWE we_src WE 1k
VCAL cal_src 0 {vdd}
RCAL cal_src CAL 1k
VSAE sae_src 0 0
RSAE sae_src SAE 1k

* ROW 0 DATA
* Row 0 starts at 0x5555 and is written 0xAAAA and 0x5555 in turn, so every cell flips once each
* way in two cycles. The data changes at CLK fall.
VDODD dodd_src 0 pulse({vdd} 0 {lead + period / 2} {edge} {edge} {period - edge} {2 * period})
RDODD dodd_src DODD 1k
VDEVEN deven_src 0 pulse(0 {vdd} {lead + period / 2} {edge} {edge} {period - edge} {2 * period})
RDEVEN deven_src DEVEN 1k

* CODE LINES
* One code bus for every column, as in the macro. The search sets each bit with alter,
* because a reset would parse the netlist and its mismatch models again.
VCODE0 code0_src 0 0
RCODE0 code0_src ACODE0 1k
VCODE1 code1_src 0 0
RCODE1 code1_src ACODE1 1k
VCODE2 code2_src 0 0
RCODE2 code2_src ACODE2 1k
* The seventeenth column's own bus, one code above the trial's and saturating at 7: the code
* that calibration keeps if the trial passes. It starts at 1 with the first trial at 0.
VGUARD0 guard0_src 0 {vdd}
RGUARD0 guard0_src GCODE0 1k
VGUARD1 guard1_src 0 0
RGUARD1 guard1_src GCODE1 1k
VGUARD2 guard2_src 0 0
RGUARD2 guard2_src GCODE2 1k

* CONTROL
* ctrl_timing's own command latches and pulse generator. The address and data latches are left
* out, because they only pass static or slow levels in a write and cost most of its devices.
XCKB CLKB CLK VDD 0 sg13g2_inv_4
XLCE CEL CE CLKB VDD 0 sg13g2_dlhq_1
XLWE WEL WE CLKB VDD 0 sg13g2_dlhq_1
XLCAL CALL CAL CLKB VDD 0 sg13g2_dlhq_1
XLRET RETL 0 CLKB VDD 0 sg13g2_dlhq_1
XPU CLK CEL WEL CALL RETL SAE REN WEN AEN STRESS PRE_RN PRE_WN PRE_BN VDD 0 ctrl_pulses
XCPRB PRE_BN 0 cparasitic c=11.5f $ the replica's precharge gates and its wire

* ROW 0 DATA TO THE DRIVERS
* In place of the data latches, which change their outputs at CLK fall as these buffers do
XBDE DLE DEVEN VDD 0 sg13g2_buf_4
XBDO DLO DODD VDD 0 sg13g2_buf_4

* WORD LINE 0
* The decoder's own gate and driver. Address 0 holds both predecoded lines high.
XWN0 VDD VDD WEN WN0 VDD 0 rd_nand3
XWD0 WN0 WWL0 VDD 0 rd_driver
* The enable inputs of the other fifteen rows' gates, which load WEN in the macro
XMWENP VDD WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=15 $ rd_nand3 XMPE, rows 1 to 15
XMWENN 0 WEN 0 0 sg13_lv_nmos w=0.9u l=0.13u ng=1 m=15 $ rd_nand3 XMNE, rows 1 to 15

* COLUMN LOAD
.include $ROOT/benches/column_load.spi
.include $ROOT/benches/row_lines.spi

* ROW 0 AND COLUMNS
* Sixteen real cells with their own drivers and assists, each with its own mismatch, because the
* code is chosen on row 0 as in the macro.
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

* NEIGHBOUR COUPLING
* Mirrored columns run their WBLB lines side by side, and the odd RBLB lines face the next
* column's. Within a pair one WBLB falls while the other floats high, so these stay couplings.
XCBB0 WBLB0 WBLB1 cparasitic c=5.06f
XCBB2 WBLB2 WBLB3 cparasitic c=5.06f
XCBB4 WBLB4 WBLB5 cparasitic c=5.06f
XCBB6 WBLB6 WBLB7 cparasitic c=5.06f
XCBB8 WBLB8 WBLB9 cparasitic c=5.06f
XCBB10 WBLB10 WBLB11 cparasitic c=5.06f
XCBB12 WBLB12 WBLB13 cparasitic c=5.06f
XCBB14 WBLB14 WBLB15 cparasitic c=5.06f
XCRR1 RBLB1 RBLB2 cparasitic c=3.94f
XCRR3 RBLB3 RBLB4 cparasitic c=3.94f
XCRR5 RBLB5 RBLB6 cparasitic c=3.94f
XCRR7 RBLB7 RBLB8 cparasitic c=3.94f
XCRR9 RBLB9 RBLB10 cparasitic c=3.94f
XCRR11 RBLB11 RBLB12 cparasitic c=3.94f
XCRR13 RBLB13 RBLB14 cparasitic c=3.94f
* the edge columns' RBLB, which face no neighbour
XCRE0 RBLB0 0 cparasitic c=1.59f
XCRE15 RBLB15 0 cparasitic c=3.06f

* SEVENTEENTH COLUMN
* Its assist follows AEN with the others on the guard code bus. In the trial that decides the
* search it therefore sits at the kept code, and VDDC16 in that trial's last write is the level
* that a normal write at the kept code reaches, because CAL changes only the write drivers'
* stress, not the pulses. Its cell stays idle until the butterfly, which writes Q = 0 with WBLB
* held at VDD.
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
VSTR16 str16_src 0 0
RSTR16 str16_src STRESS16 1k
XC16 WWL16 0 WBL16 WBLB16 VDD16 VDD16 VDDC16 VDD16 0 sram_cell10t
XL16 VDDC16 WBL16 WBLB16 VDD16 VDD16 VDD16 0 column_load
XD16 D16 WEN16 STRESS16 WBL16 WBLB16 VDD16 0 write_driver
XA16 AEN GCODE0 GCODE1 GCODE2 VDDC16 VDD16 0 write_assist
XP16 VDD16 PRE_WN16 VDD16 VDD16 WBL16 WBLB16 VDD16 precharge

* INITIAL STATE
* Every trial starts from an operating point with row 0 at 0x5555 and the idle rows holding a
* checkerboard. The DC analyses of the butterfly take the same states as node sets, or their
* operating points crawl through gmin steps.
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0 v(xr0c1.qb)={vdd} v(xr0c1.q)=0 v(xr0c2.q)={vdd} v(xr0c2.qb)=0 v(xr0c3.qb)={vdd} v(xr0c3.q)=0
.ic v(xr0c4.q)={vdd} v(xr0c4.qb)=0 v(xr0c5.qb)={vdd} v(xr0c5.q)=0 v(xr0c6.q)={vdd} v(xr0c6.qb)=0 v(xr0c7.qb)={vdd} v(xr0c7.q)=0
.ic v(xr0c8.q)={vdd} v(xr0c8.qb)=0 v(xr0c9.qb)={vdd} v(xr0c9.q)=0 v(xr0c10.q)={vdd} v(xr0c10.qb)=0 v(xr0c11.qb)={vdd} v(xr0c11.q)=0
.ic v(xr0c12.q)={vdd} v(xr0c12.qb)=0 v(xr0c13.qb)={vdd} v(xr0c13.q)=0 v(xr0c14.q)={vdd} v(xr0c14.qb)=0 v(xr0c15.qb)={vdd} v(xr0c15.q)=0
.ic v(xl0.qb)={vdd} v(xl0.q)=0 v(xl1.q)={vdd} v(xl1.qb)=0 v(xl2.qb)={vdd} v(xl2.q)=0 v(xl3.q)={vdd} v(xl3.qb)=0
.ic v(xl4.qb)={vdd} v(xl4.q)=0 v(xl5.q)={vdd} v(xl5.qb)=0 v(xl6.qb)={vdd} v(xl6.q)=0 v(xl7.q)={vdd} v(xl7.qb)=0
.ic v(xl8.qb)={vdd} v(xl8.q)=0 v(xl9.q)={vdd} v(xl9.qb)=0 v(xl10.qb)={vdd} v(xl10.q)=0 v(xl11.q)={vdd} v(xl11.qb)=0
.ic v(xl12.qb)={vdd} v(xl12.q)=0 v(xl13.q)={vdd} v(xl13.qb)=0 v(xl14.qb)={vdd} v(xl14.q)=0 v(xl15.q)={vdd} v(xl15.qb)=0
.ic v(xl16.qb)={vdd} v(xl16.q)=0 v(xc16.q)={vdd} v(xc16.qb)=0
.nodeset v(xr0c0.qb)=0 v(xr0c1.q)=0 v(xr0c2.qb)=0 v(xr0c3.q)=0 v(xr0c4.qb)=0 v(xr0c5.q)=0 v(xr0c6.qb)=0 v(xr0c7.q)=0
.nodeset v(xr0c8.qb)=0 v(xr0c9.q)=0 v(xr0c10.qb)=0 v(xr0c11.q)=0 v(xr0c12.qb)=0 v(xr0c13.q)=0 v(xr0c14.qb)=0 v(xr0c15.q)=0
.nodeset v(xl0.q)=0 v(xl1.qb)=0 v(xl2.q)=0 v(xl3.qb)=0 v(xl4.q)=0 v(xl5.qb)=0 v(xl6.q)=0 v(xl7.qb)=0
.nodeset v(xl8.q)=0 v(xl9.qb)=0 v(xl10.q)=0 v(xl11.qb)=0 v(xl12.q)=0 v(xl13.qb)=0 v(xl14.q)=0 v(xl15.qb)=0
.nodeset v(xl16.q)=0 v(xc16.qb)=0

* FORCING SOURCES
* Off until the butterfly, where VFORCE turns them on. VDDC16 is then held at the level of the
* normal write, and one DC sweep of VSWEEP from 0 to twice the supply takes both half-cell curves:
* up to the supply it forces Q to VSWEEP through 10 ohm, and above it QB to VSWEEP less the supply
* and one step. One sweep starts from a cold operating point once, where two sweeps did twice.
VFV fv 0 {vdd}
RFV fv VDDC16 1e12
VFORCE force 0 0
VSWEEP sweep 0 0
BFQ xc16.q 0 I = v(force) * (v(sweep) < {vdd + 0.01} ? (v(xc16.q) - v(sweep)) / 10 : 0)
BFQB xc16.qb 0 I = v(force) * (v(sweep) > {vdd + 0.01} ? (v(xc16.qb) - v(sweep) + {vdd + 0.02}) / 10 : 0)

.control
let half = vdd / 2
* A copy of vdd under another name, because a plot that holds every node has a vector vdd.
let supply = vdd
save v(xr0c0.q) v(xr0c1.q) v(xr0c2.q) v(xr0c3.q) v(xr0c4.q) v(xr0c5.q) v(xr0c6.q) v(xr0c7.q)
+ v(xr0c8.q) v(xr0c9.q) v(xr0c10.q) v(xr0c11.q) v(xr0c12.q) v(xr0c13.q) v(xr0c14.q) v(xr0c15.q)
+ v(wwl0) v(vddc16)

* HALTS
* One transient runs the whole search, halting at every CLK fall, so the operating point is
* solved once. Twenty-five cycles cover eight trials of at most three writes. Only the cycles
* that the search uses are simulated.
let cycle = 1
while cycle < 26
  let due = lead + (cycle - 0.5) * period
  stop when time = $&due
  let cycle = cycle + 1
end
let run_end = lead + 25 * period

* CALIBRATION SEARCH
* The code steps up from 0 to the first pass, as the controller does. Most dies pass at code 0
* to 2, so this takes fewer trials than a bisection, which always takes four.
* A trial passes when every write passes and row 0 has flipped once each way. It takes two
* writes from the checkerboard left by a passing write, and three after a failed write, whose
* first write sets the state as the controller's first 0xAAAA does. Row 0 alternates between
* 0xAAAA and 0x5555 every cycle, and a trial ends at the first wrong bit.
let low = 0
let high = 8
let trials = 0
let cycle = 0
let clean = 1
let code = 0
let fixed = fixed_code
if fixed >= 0
  let code = fixed
  let low = fixed
  let high = fixed + 1
  let bit0 = supply * (code - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * floor(code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  let guard = code + 1
  if guard > 7
    let guard = 7
  end
  let gbit0 = supply * (guard - 2 * floor(guard / 2))
  let gbit1 = supply * (floor(guard / 2) - 2 * floor(guard / 4))
  let gbit2 = supply * floor(guard / 4)
  alter vguard0 dc = $&gbit0
  alter vguard1 dc = $&gbit1
  alter vguard2 dc = $&gbit2
end
tran 50p $&run_end 0 1n
while low < high
  let trials = trials + 1
  let writes = 3 - clean
  let errors = 0
  while writes > 0
    if cycle > 0
      resume
    end
    let cycle = cycle + 1
    let last = length(time) - 1
    let due = lead + (cycle - 0.5) * period
    if time[last] < due - 1e-12
      let stopped_ns = time[last] * 1e9
      echo the transient at code $&code stopped early, at $&stopped_ns ns
      quit
    end

    * ROW 0 CHECK
    * Q of every cell against 1 (odd columns) and 0 (even columns) after an odd cycle, which
    * writes 0xAAAA, and the reverse after an even one.
    let odd_bit = cycle - 2 * floor(cycle / 2)
    foreach cell 1 3 5 7 9 11 13 15
      let errors = errors + ((v(xr0c{$cell}.q)[last] gt half) ne odd_bit)
    end
    foreach cell 0 2 4 6 8 10 12 14
      let errors = errors + ((v(xr0c{$cell}.q)[last] gt half) eq odd_bit)
    end
    echo code $&code cycle $&cycle: $&errors wrong bits
    if errors > 0
      break
    end
    let writes = writes - 1
  end
  let clean = errors eq 0
  if fixed >= 0
    let code_pass = errors eq 0
    break
  end
  if errors = 0
    let high = code
  else
    let low = code + 1
  end

  * NEXT CODE
  * Set at the CLK fall, a half period ahead of the next write.
  if low < high
    let code = low
  else
    let code = low + 1
    if code > 7
      let code = 7
    end
  end
  let bit0 = supply * (code - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * floor(code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  if low < high
    let guard = code + 1
    if guard > 7
      let guard = 7
    end
    let gbit0 = supply * (guard - 2 * floor(guard / 2))
    let gbit1 = supply * (floor(guard / 2) - 2 * floor(guard / 4))
    let gbit2 = supply * floor(guard / 4)
    alter vguard0 dc = $&gbit0
    alter vguard1 dc = $&gbit1
    alter vguard2 dc = $&gbit2
  end
end

* KEPT CODE
if fixed >= 0
  let cal_fail = 1 - code_pass
  print code code_pass
else
  let cal_fail = low gt 7
end
print code cal_fail trials

* LEVEL AT THE KEPT CODE
* VDDC16 at its lowest while WWL0 is up in the last write, which belongs to the deciding trial.
meas tran wwl_rise when v(wwl0)=$&half rise=$&cycle
meas tran wwl_fall when v(wwl0)=$&half fall=$&cycle
meas tran vddc_low min v(vddc16) from=$&wwl_rise to=$&wwl_fall
meas tran vddc_at_wwl find v(vddc16) at=$&wwl_rise
let vddc_mv = vddc_low * 1000
let vddc_wwl_mv = vddc_at_wwl * 1000
print vddc_mv vddc_wwl_mv

* WRITE PULSE AGAINST THE SLOWEST FLIP
* Taken in the same write. Only a write without a wrong bit flips all sixteen cells, so a failed
* last write (no code passed, or a failing fixed code) gives neither figure.
if errors = 0
  let write_start = lead + (cycle - 1) * period
  let flip_times = vector(16)
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran flip_at when v(xr0c{$cell}.q)=$&half cross=1 from=$&write_start
    let flip_times[$cell] = flip_at
  end
  let wwl_width_ns = (wwl_fall - wwl_rise) * 1e9
  let t_flip_max_ns = (vecmax(flip_times) - wwl_rise) * 1e9
  print wwl_width_ns t_flip_max_ns
else
  echo no write pulse figures, because the last write left wrong bits
end

* WRITE BUTTERFLY
* The halts on time would be errors in the DC analysis, so they go, and the save list with them.
delete all
save v(vddc16) v(xc16.q) v(xc16.qb) v(sweep) v(wbl16)
alter vfv dc = $&vddc_low
alter rfv = 1
alter vwwl16 dc = $&supply
alter vwen16 dc = $&supply
alter vpre16 dc = $&supply
alter vforce dc = 1
let stress_on = supply * butterfly_stress
alter vstr16 dc = $&stress_on

* Steps of 20 mV move the margin by less than 0.5 mV against 10 mV, for half the time.
* write_qb_forced marks the points of the second curve, where QB is forced and Q follows.
let sweep_end = 2 * supply + 0.02
dc vsweep 0 $&sweep_end 20m
let write_q = v(xc16.q)
let write_qb = v(xc16.qb)
let write_qb_forced = v(sweep) gt (supply + 0.01)
let butterfly_vddc = v(vddc16)
let butterfly_wbl = v(wbl16)
write wm.raw write_q write_qb write_qb_forced butterfly_vddc butterfly_wbl
.endc

.end
