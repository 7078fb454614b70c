hold and half-select butterflies of a 10T cell on its column's write assist

.csparam vdd = {vdd}
.param sweep_step = 10m
.csparam sweep_step = {sweep_step}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup VDD 1

* WRITE ASSIST AT CODE 7
VAEN aen_src 0 0
RAEN aen_src AEN 1k
VCODE code_src 0 {vdd}
RCODE code_src ACODE 1k
XASSIST AEN ACODE ACODE ACODE VDDC VDD 0 write_assist

* CELL UNDER TEST
VWWL wwl_src 0 0
RWWL wwl_src WWL 1k
VRWL rwl_src 0 0
RRWL rwl_src RWL 1k
VWBL wbl_src 0 {vdd}
RWBL wbl_src WBL 1k
VWBLB wblb_src 0 {vdd}
RWBLB wblb_src WBLB 1k
VRBL rbl_src 0 {vdd}
RRBL rbl_src RBL 1k
VRBLB rblb_src 0 {vdd}
RRBLB rblb_src RBLB 1k
X1 WWL RWL WBL WBLB RBL RBLB VDDC VDD 0 sram_cell10t

* FORCING SOURCES
* Each half-cell curve forces one latch node through a small resistor. The other
* resistor is raised to 1 Tohm, which leaves that node to its own inverter.
VFQ fq 0 0
RFQ fq x1.q 10
VFQB fqb 0 0
RFQB fqb x1.qb 1e12

* REST OF THE COLUMN
* Fifteen cells on the same VDDC, idle and precharged, so that their leakage loads the assist.
* Their word lines are held off at VSS.
X2 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X3 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X4 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X5 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X6 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X7 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X8 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X9 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X10 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X11 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X12 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X13 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X14 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X15 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t
X16 0 0 VDD VDD VDD VDD VDDC VDD 0 sram_cell10t

* A fixed pattern of stored data, so that no idle latch settles at its metastable point.
* Only the low node of each cell is set. A high node set to vdd makes the operating point
* at code 7 lose some cells' data, because their VDDC sits far below it.
.nodeset v(x2.q)=0 v(x3.qb)=0 v(x4.q)=0 v(x5.qb)=0 v(x6.q)=0 v(x7.qb)=0 v(x8.q)=0 v(x9.qb)=0
.nodeset v(x10.q)=0 v(x11.qb)=0 v(x12.q)=0 v(x13.qb)=0 v(x14.q)=0 v(x15.qb)=0 v(x16.q)=0

.control
save v(vddc) v(x1.q) v(x1.qb)
* A copy of vdd under another name, because a plot that holds every node has a vector vdd.
let supply = vdd

* CODE 7 LEVEL
* The first write starts the raw file afresh, and the sweeps are appended to it.
alter vaen dc = $&supply
op
let vddc7_mv = v(vddc) * 1000
print vddc7_mv
write snm.raw v(vddc)
set appendwrite

* The collapsed cell's curves are flat above VDDC, so its sweeps stop 60 mV past it.
let limit = v(vddc) + 0.06
set collapsed_top = "$&limit"
set full_top = "$&supply"

* BUTTERFLIES
* Hold at full VDDC with the header on, then three half-selects at code 7's level:
* precharged bitlines, and either write bitline low as in a write of another row.
* Last, hold again in retention, with the supply lowered to 0.6 V. The write bitlines float low
* there, so both are taken to 0 V, where each access device leaks from its node at zero gate voltage.
foreach condition 0 1 2 3 4
  set name = precharged
  set top = $collapsed_top
  alter vaen dc = $&supply
  alter vwbl dc = $&supply
  alter vwblb dc = $&supply
  if $condition = 0
    set name = hold
    set top = $full_top
    alter vaen dc = 0
  end
  if $condition = 2
    set name = wbl_low
    alter vwbl dc = 0
  end
  if $condition = 3
    set name = wblb_low
    alter vwblb dc = 0
  end
  if $condition = 4
    set name = retention
    set top = 0.6
    alter vsup dc = 0.6
    alter vaen dc = 0
    alter vwbl dc = 0
    alter vwblb dc = 0
  end

  alter rfq = 10
  alter rfqb = 1e12
  dc vfq 0 $top $&sweep_step
  let {$name}_qsweep_q = v(x1.q)
  let {$name}_qsweep_qb = v(x1.qb)
  write snm.raw {$name}_qsweep_q {$name}_qsweep_qb

  alter rfq = 1e12
  alter rfqb = 10
  dc vfqb 0 $top $&sweep_step
  let {$name}_qbsweep_q = v(x1.q)
  let {$name}_qbsweep_qb = v(x1.qb)
  write snm.raw {$name}_qbsweep_q {$name}_qbsweep_qb
end
.endc

.end
