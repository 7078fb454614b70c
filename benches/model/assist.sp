sram10t write assist levels: VDDC settled at each code, one column of cells on it
.csparam vdd = {vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* ASSIST
* AEN is held high, so the header is off and the keeper and the selected units set the level.
vaen aen_src 0 {vdd}
raen aen_src aen 1k
vcode0 code0_src 0 0
rcode0 code0_src acode0 1k
vcode1 code1_src 0 0
rcode1 code1_src acode1 1k
vcode2 code2_src 0 0
rcode2 code2_src acode2 1k
xassist aen acode0 acode1 acode2 vddc vdd 0 write_assist

* COLUMN
* Sixteen idle cells in a checkerboard, word lines off and bitlines at the supply.
xc0 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc1 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc2 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc3 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc4 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc5 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc6 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc7 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc8 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc9 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc10 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc11 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc12 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc13 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc14 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
xc15 0 0 vdd vdd vdd vdd vddc vdd 0 sram_cell10t
.ic v(vddc)={vdd}
.ic v(xc0.q)=0 v(xc1.qb)=0 v(xc2.q)=0 v(xc3.qb)=0 v(xc4.q)=0 v(xc5.qb)=0 v(xc6.q)=0 v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc9.qb)=0 v(xc10.q)=0 v(xc11.qb)=0 v(xc12.q)=0 v(xc13.qb)=0 v(xc14.q)=0 v(xc15.qb)=0
.ic v(xc0.qb)={vdd} v(xc1.q)={vdd} v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc6.qb)={vdd} v(xc7.q)={vdd}
.ic v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc12.qb)={vdd} v(xc13.q)={vdd} v(xc14.qb)={vdd} v(xc15.q)={vdd}

.control
* An operating point can land every cell between its states, which then draws far more than its
* leakage from VDDC, so each level is taken at the end of a transient from the set state, and
* the cells are checked for a settled checkerboard.
let supply = vdd
save vddc xc0.q xc0.qb xc1.q xc1.qb xc2.q xc2.qb xc3.q xc3.qb xc4.q xc4.qb xc5.q xc5.qb
+ xc6.q xc6.qb xc7.q xc7.qb xc8.q xc8.qb xc9.q xc9.qb xc10.q xc10.qb xc11.q xc11.qb
+ xc12.q xc12.qb xc13.q xc13.qb xc14.q xc14.qb xc15.q xc15.qb
foreach code 0 1 2 3 4 5 6 7
  let bit0 = supply * ($code - 2 * floor($code / 2))
  let bit1 = supply * (floor($code / 2) - 2 * floor($code / 4))
  let bit2 = supply * floor($code / 4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  tran 0.1n 40n uic
  let last = length(time) - 1
  let level = v(vddc)[last]
  let unsettled = 0
  foreach cell 0 2 4 6 8 10 12 14
    let unsettled = unsettled + (v(xc{$cell}.qb)[last] lt 0.9 * level) + (v(xc{$cell}.q)[last] gt 0.1 * supply)
  end
  foreach cell 1 3 5 7 9 11 13 15
    let unsettled = unsettled + (v(xc{$cell}.q)[last] lt 0.9 * level) + (v(xc{$cell}.qb)[last] gt 0.1 * supply)
  end
  let level_mv = level * 1000
  echo "vddc_mv_$code = $&level_mv"
  echo "unsettled_cells_$code = $&unsettled"
end
.endc
.end
