write margin at the calibrated assist code, on row 0 of sixteen columns and a seventeenth cell

.csparam vdd = {vdd}

* STRESSED WRITE TIMING
* wwl_cal_ns and aen_cal_ns stand for the calibration pulses of ctrl_timing until those are measured.
* Each cycle ends with the precharge block's own budget at ss_cold (8 ns), so every write
* starts from bitlines at VDD as in the macro's long low phase.
.param wwl_cal_ns = 1.5
.param aen_cal_ns = 1.0
.param edge = 100p
.param lead_ns = 0.3
.param precharge_ns = 8
.param cycle_ns = {lead_ns + wwl_cal_ns + 0.1 + precharge_ns}
.csparam wwl_cal_ns = {wwl_cal_ns}
.csparam aen_cal_ns = {aen_cal_ns}
.csparam cycle_ns = {cycle_ns}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup VDD 1

* CODE LINES
* One code bus for every column, as in the macro. The search sets each bit with alter,
* because a reset would parse the whole netlist and its mismatch models again.
VCODE0 code0_src 0 0
RCODE0 code0_src ACODE0 1k
VCODE1 code1_src 0 0
RCODE1 code1_src ACODE1 1k
VCODE2 code2_src 0 0
RCODE2 code2_src ACODE2 1k

* ROW 0 STROBES
* Precharge is released 200 ps before the write and restored 100 ps after it. WEN, WWL and
* AEN rise together, AEN falls first, so the written cells regenerate at the full supply.
VPRE pre_src 0 pulse(0 {vdd} 0.1n {edge} {edge} {(lead_ns + wwl_cal_ns) * 1n - edge} {cycle_ns * 1n})
RPRE pre_src PRE_WN 1k
VWEN wen_src 0 pulse(0 {vdd} {lead_ns * 1n} {edge} {edge} {wwl_cal_ns * 1n - edge} {cycle_ns * 1n})
RWEN wen_src WEN 1k
VWWL wwl_src 0 pulse(0 {vdd} {lead_ns * 1n} {edge} {edge} {wwl_cal_ns * 1n - edge} {cycle_ns * 1n})
RWWL wwl_src WWL0 1k
XCWWL WWL0 0 cparasitic c=14.4f
VAEN aen_src 0 pulse(0 {vdd} {lead_ns * 1n} {edge} {edge} {aen_cal_ns * 1n - edge} {cycle_ns * 1n})
RAEN aen_src AEN 1k

* ROW 0 DATA
* 0xAAAA, 0x5555 and 0xAAAA: odd columns take 1, 0, 1 and even columns 0, 1, 0.
* Data changes as the precharge is released, with WEN still low, to share its breakpoints.
VDODD dodd_src 0 pwl(0 {vdd} {cycle_ns * 1n + 0.1n} {vdd} {cycle_ns * 1n + 0.1n + edge} 0
+ {2 * cycle_ns * 1n + 0.1n} 0 {2 * cycle_ns * 1n + 0.1n + edge} {vdd})
RDODD dodd_src DODD 1k
VDEVEN deven_src 0 pwl(0 0 {cycle_ns * 1n + 0.1n} 0 {cycle_ns * 1n + 0.1n + edge} {vdd}
+ {2 * cycle_ns * 1n + 0.1n} {vdd} {2 * cycle_ns * 1n + 0.1n + edge} 0)
RDEVEN deven_src DEVEN 1k

* ROW 0
* Each column has its own cell, driver, assist and precharge. The read side is idle and
* precharged. A column line carries its wire plus the junctions of fifteen idle cells.
XC0 WWL0 0 WBL0 WBLB0 VDD VDD VDDC0 VDD 0 sram_cell10t
XD0 DEVEN WEN WBL0 WBLB0 VDD 0 write_driver
XA0 AEN ACODE0 ACODE1 ACODE2 VDDC0 VDD 0 write_assist
XP0 VDD PRE_WN VDD VDD WBL0 WBLB0 VDD precharge
XCWBL0 WBL0 0 cparasitic c=10f
XCWBLB0 WBLB0 0 cparasitic c=10f
XCVDDC0 VDDC0 0 cparasitic c=12f

XC1 WWL0 0 WBL1 WBLB1 VDD VDD VDDC1 VDD 0 sram_cell10t
XD1 DODD WEN WBL1 WBLB1 VDD 0 write_driver
XA1 AEN ACODE0 ACODE1 ACODE2 VDDC1 VDD 0 write_assist
XP1 VDD PRE_WN VDD VDD WBL1 WBLB1 VDD precharge
XCWBL1 WBL1 0 cparasitic c=10f
XCWBLB1 WBLB1 0 cparasitic c=10f
XCVDDC1 VDDC1 0 cparasitic c=12f

XC2 WWL0 0 WBL2 WBLB2 VDD VDD VDDC2 VDD 0 sram_cell10t
XD2 DEVEN WEN WBL2 WBLB2 VDD 0 write_driver
XA2 AEN ACODE0 ACODE1 ACODE2 VDDC2 VDD 0 write_assist
XP2 VDD PRE_WN VDD VDD WBL2 WBLB2 VDD precharge
XCWBL2 WBL2 0 cparasitic c=10f
XCWBLB2 WBLB2 0 cparasitic c=10f
XCVDDC2 VDDC2 0 cparasitic c=12f

XC3 WWL0 0 WBL3 WBLB3 VDD VDD VDDC3 VDD 0 sram_cell10t
XD3 DODD WEN WBL3 WBLB3 VDD 0 write_driver
XA3 AEN ACODE0 ACODE1 ACODE2 VDDC3 VDD 0 write_assist
XP3 VDD PRE_WN VDD VDD WBL3 WBLB3 VDD precharge
XCWBL3 WBL3 0 cparasitic c=10f
XCWBLB3 WBLB3 0 cparasitic c=10f
XCVDDC3 VDDC3 0 cparasitic c=12f

XC4 WWL0 0 WBL4 WBLB4 VDD VDD VDDC4 VDD 0 sram_cell10t
XD4 DEVEN WEN WBL4 WBLB4 VDD 0 write_driver
XA4 AEN ACODE0 ACODE1 ACODE2 VDDC4 VDD 0 write_assist
XP4 VDD PRE_WN VDD VDD WBL4 WBLB4 VDD precharge
XCWBL4 WBL4 0 cparasitic c=10f
XCWBLB4 WBLB4 0 cparasitic c=10f
XCVDDC4 VDDC4 0 cparasitic c=12f

XC5 WWL0 0 WBL5 WBLB5 VDD VDD VDDC5 VDD 0 sram_cell10t
XD5 DODD WEN WBL5 WBLB5 VDD 0 write_driver
XA5 AEN ACODE0 ACODE1 ACODE2 VDDC5 VDD 0 write_assist
XP5 VDD PRE_WN VDD VDD WBL5 WBLB5 VDD precharge
XCWBL5 WBL5 0 cparasitic c=10f
XCWBLB5 WBLB5 0 cparasitic c=10f
XCVDDC5 VDDC5 0 cparasitic c=12f

XC6 WWL0 0 WBL6 WBLB6 VDD VDD VDDC6 VDD 0 sram_cell10t
XD6 DEVEN WEN WBL6 WBLB6 VDD 0 write_driver
XA6 AEN ACODE0 ACODE1 ACODE2 VDDC6 VDD 0 write_assist
XP6 VDD PRE_WN VDD VDD WBL6 WBLB6 VDD precharge
XCWBL6 WBL6 0 cparasitic c=10f
XCWBLB6 WBLB6 0 cparasitic c=10f
XCVDDC6 VDDC6 0 cparasitic c=12f

XC7 WWL0 0 WBL7 WBLB7 VDD VDD VDDC7 VDD 0 sram_cell10t
XD7 DODD WEN WBL7 WBLB7 VDD 0 write_driver
XA7 AEN ACODE0 ACODE1 ACODE2 VDDC7 VDD 0 write_assist
XP7 VDD PRE_WN VDD VDD WBL7 WBLB7 VDD precharge
XCWBL7 WBL7 0 cparasitic c=10f
XCWBLB7 WBLB7 0 cparasitic c=10f
XCVDDC7 VDDC7 0 cparasitic c=12f

XC8 WWL0 0 WBL8 WBLB8 VDD VDD VDDC8 VDD 0 sram_cell10t
XD8 DEVEN WEN WBL8 WBLB8 VDD 0 write_driver
XA8 AEN ACODE0 ACODE1 ACODE2 VDDC8 VDD 0 write_assist
XP8 VDD PRE_WN VDD VDD WBL8 WBLB8 VDD precharge
XCWBL8 WBL8 0 cparasitic c=10f
XCWBLB8 WBLB8 0 cparasitic c=10f
XCVDDC8 VDDC8 0 cparasitic c=12f

XC9 WWL0 0 WBL9 WBLB9 VDD VDD VDDC9 VDD 0 sram_cell10t
XD9 DODD WEN WBL9 WBLB9 VDD 0 write_driver
XA9 AEN ACODE0 ACODE1 ACODE2 VDDC9 VDD 0 write_assist
XP9 VDD PRE_WN VDD VDD WBL9 WBLB9 VDD precharge
XCWBL9 WBL9 0 cparasitic c=10f
XCWBLB9 WBLB9 0 cparasitic c=10f
XCVDDC9 VDDC9 0 cparasitic c=12f

XC10 WWL0 0 WBL10 WBLB10 VDD VDD VDDC10 VDD 0 sram_cell10t
XD10 DEVEN WEN WBL10 WBLB10 VDD 0 write_driver
XA10 AEN ACODE0 ACODE1 ACODE2 VDDC10 VDD 0 write_assist
XP10 VDD PRE_WN VDD VDD WBL10 WBLB10 VDD precharge
XCWBL10 WBL10 0 cparasitic c=10f
XCWBLB10 WBLB10 0 cparasitic c=10f
XCVDDC10 VDDC10 0 cparasitic c=12f

XC11 WWL0 0 WBL11 WBLB11 VDD VDD VDDC11 VDD 0 sram_cell10t
XD11 DODD WEN WBL11 WBLB11 VDD 0 write_driver
XA11 AEN ACODE0 ACODE1 ACODE2 VDDC11 VDD 0 write_assist
XP11 VDD PRE_WN VDD VDD WBL11 WBLB11 VDD precharge
XCWBL11 WBL11 0 cparasitic c=10f
XCWBLB11 WBLB11 0 cparasitic c=10f
XCVDDC11 VDDC11 0 cparasitic c=12f

XC12 WWL0 0 WBL12 WBLB12 VDD VDD VDDC12 VDD 0 sram_cell10t
XD12 DEVEN WEN WBL12 WBLB12 VDD 0 write_driver
XA12 AEN ACODE0 ACODE1 ACODE2 VDDC12 VDD 0 write_assist
XP12 VDD PRE_WN VDD VDD WBL12 WBLB12 VDD precharge
XCWBL12 WBL12 0 cparasitic c=10f
XCWBLB12 WBLB12 0 cparasitic c=10f
XCVDDC12 VDDC12 0 cparasitic c=12f

XC13 WWL0 0 WBL13 WBLB13 VDD VDD VDDC13 VDD 0 sram_cell10t
XD13 DODD WEN WBL13 WBLB13 VDD 0 write_driver
XA13 AEN ACODE0 ACODE1 ACODE2 VDDC13 VDD 0 write_assist
XP13 VDD PRE_WN VDD VDD WBL13 WBLB13 VDD precharge
XCWBL13 WBL13 0 cparasitic c=10f
XCWBLB13 WBLB13 0 cparasitic c=10f
XCVDDC13 VDDC13 0 cparasitic c=12f

XC14 WWL0 0 WBL14 WBLB14 VDD VDD VDDC14 VDD 0 sram_cell10t
XD14 DEVEN WEN WBL14 WBLB14 VDD 0 write_driver
XA14 AEN ACODE0 ACODE1 ACODE2 VDDC14 VDD 0 write_assist
XP14 VDD PRE_WN VDD VDD WBL14 WBLB14 VDD precharge
XCWBL14 WBL14 0 cparasitic c=10f
XCWBLB14 WBLB14 0 cparasitic c=10f
XCVDDC14 VDDC14 0 cparasitic c=12f

XC15 WWL0 0 WBL15 WBLB15 VDD VDD VDDC15 VDD 0 sram_cell10t
XD15 DODD WEN WBL15 WBLB15 VDD 0 write_driver
XA15 AEN ACODE0 ACODE1 ACODE2 VDDC15 VDD 0 write_assist
XP15 VDD PRE_WN VDD VDD WBL15 WBLB15 VDD precharge
XCWBL15 WBL15 0 cparasitic c=10f
XCWBLB15 WBLB15 0 cparasitic c=10f
XCVDDC15 VDDC15 0 cparasitic c=12f

* A fixed, mixed power-up state (0x35C6), so that the first write flips some cells and not others.
.ic v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

* The same state holds row 0 in the butterfly's operating points.
.nodeset v(xc0.q)=0 v(xc1.qb)=0 v(xc2.qb)=0 v(xc3.q)=0 v(xc4.q)=0 v(xc5.q)=0 v(xc6.qb)=0 v(xc7.qb)=0
.nodeset v(xc8.qb)=0 v(xc9.q)=0 v(xc10.qb)=0 v(xc11.q)=0 v(xc12.qb)=0 v(xc13.qb)=0 v(xc14.q)=0 v(xc15.q)=0

* SEVENTEENTH CELL
* It stays idle and precharged through the calibration. For its butterfly the word line and
* the driver write Q = 0 while WBLB is held at VDD, and its assist sits at the kept code.
VWWL16 wwl16_src 0 0
RWWL16 wwl16_src WWL16 1k
VWEN16 wen16_src 0 0
RWEN16 wen16_src WEN16 1k
VD16 d16_src 0 0
RD16 d16_src D16 1k
VAEN16 aen16_src 0 0
RAEN16 aen16_src AEN16 1k
VPRE16 pre16_src 0 0
RPRE16 pre16_src PRE_WN16 1k
VWBLB16 wblb16_src 0 {vdd}
RWBLB16 wblb16_src WBLB16 1k
XC16 WWL16 0 WBL16 WBLB16 VDD VDD VDDC16 VDD 0 sram_cell10t
XD16 D16 WEN16 WBL16 WBLB16 VDD 0 write_driver
XA16 AEN16 ACODE0 ACODE1 ACODE2 VDDC16 VDD 0 write_assist
XP16 VDD PRE_WN16 VDD VDD WBL16 WBLB16 VDD precharge
XCWBL16 WBL16 0 cparasitic c=10f
XCWBLB16 WBLB16 0 cparasitic c=10f
XCVDDC16 VDDC16 0 cparasitic c=12f
* It starts from Q = 1. Only its low node is set, because VDDC sits below vdd at the kept code.
.nodeset v(xc16.qb)=0

* FORCING SOURCES
* Disconnected through 1 Tohm until the butterfly, where each in turn forces its node through 10 ohm.
VFQ fq 0 0
RFQ fq xc16.q 1e12
VFQB fqb 0 0
RFQB fqb xc16.qb 1e12

.control
save v(xc0.q) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q)
+ v(xc8.q) v(xc9.q) v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
let half = vdd / 2
* A copy of vdd under another name, because a plot that holds every node has a vector vdd.
let supply = vdd
let cycle = cycle_ns * 1e-9
let first_end = cycle
let second_end = 2 * cycle
let third_end = 3 * cycle
let errors = 0
let phase = 0
let first = 8
stop when time = $&first_end
stop when time = $&second_end

* CALIBRATION
* The controller's sequence from code 0 upward, bounded by the eight codes. Each trial
* halts at the end of every write cycle to read back, and is dropped at the first failed
* write. The halts are set once, because delete would drop the save list too.
let code = 0
while code < 8
  let bit0 = supply * (code - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * floor(code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  tran 100p $&third_end 0 1n

  * READ BACK
  * Q of every cell against 1, 0, 1 (odd columns) and 0, 1, 0 (even columns).
  let errors = 0
  let phase = 1
  while phase < 4
    if phase > 1
      resume
    end
    let last = length(time) - 1
    let odd_bit = phase - 2 * floor(phase / 2)
    foreach cell 1 3 5 7 9 11 13 15
      let errors = errors + ((v(xc{$cell}.q)[last] gt half) ne odd_bit)
    end
    foreach cell 0 2 4 6 8 10 12 14
      let errors = errors + ((v(xc{$cell}.q)[last] gt half) eq odd_bit)
    end
    echo code $&code write $&phase: $&errors failed reads
    if errors > 0
      break
    end
    let phase = phase + 1
  end
  if errors = 0
    let first = code
    break
  end
  let code = code + 1
end

* KEPT CODE
* The halts on time would be errors in the DC analyses, so they go, and the save list with them.
delete all
save v(vddc16) v(xc16.q) v(xc16.qb)
let cal_fail = first gt 7
let code = first + 1
if code > 7
  let code = 7
end
print code cal_fail
let bit0 = supply * (code - 2 * floor(code / 2))
let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
let bit2 = supply * floor(code / 4)
alter vcode0 dc = $&bit0
alter vcode1 dc = $&bit1
alter vcode2 dc = $&bit2

* WRITE BUTTERFLY
* The first write starts the raw file afresh, and the sweeps are appended to it.
alter vwwl16 dc = $&supply
alter vwen16 dc = $&supply
alter vaen16 dc = $&supply
alter vpre16 dc = $&supply
op
let vddc_mv = v(vddc16) * 1000
print vddc_mv
let wwl_pulse_ns = wwl_cal_ns
let aen_pulse_ns = aen_cal_ns
write wm.raw v(vddc16) wwl_pulse_ns aen_pulse_ns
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
