sram10t array leakage: word lines off, bitlines precharged at the supply, then both pairs floating at 0.6 V in retention
.include $ROOT/benches/powerup_array.spi

* SUPPLIES
* The array's pins are split over four sources, so the cells' supply, each bitline pair and the
* word lines are each measured. The supplies hold the corner's level for 50 ns and then fall to
* the retention level over 200 ns, no faster than the system may lower VDD.
.param ret_vdd=0.6
vcell vcell 0 PWL(0 {vdd} 50n {vdd} 250n {ret_vdd})
vread vread 0 PWL(0 {vdd} 50n {vdd} 250n {ret_vdd})
vwrite vwrite 0 PWL(0 {vdd} 50n {vdd} 250n {ret_vdd})
vword vword 0 0

* WORD LINES OFF
rwl0 vword rwl0 1k
rwl1 vword rwl1 1k
rwl2 vword rwl2 1k
rwl3 vword rwl3 1k
rwl4 vword rwl4 1k
rwl5 vword rwl5 1k
rwl6 vword rwl6 1k
rwl7 vword rwl7 1k
rwl8 vword rwl8 1k
rwl9 vword rwl9 1k
rwl10 vword rwl10 1k
rwl11 vword rwl11 1k
rwl12 vword rwl12 1k
rwl13 vword rwl13 1k
rwl14 vword rwl14 1k
rwl15 vword rwl15 1k
rww0 vword wwl0 1k
rww1 vword wwl1 1k
rww2 vword wwl2 1k
rww3 vword wwl3 1k
rww4 vword wwl4 1k
rww5 vword wwl5 1k
rww6 vword wwl6 1k
rww7 vword wwl7 1k
rww8 vword wwl8 1k
rww9 vword wwl9 1k
rww10 vword wwl10 1k
rww11 vword wwl11 1k
rww12 vword wwl12 1k
rww13 vword wwl13 1k
rww14 vword wwl14 1k
rww15 vword wwl15 1k


* PRECHARGE
* Both pairs are precharged until 40 ns and then float, the gates following the supply.
vpre_rn pre_rn 0 PWL(0 0 40n 0 41n {vdd} 50n {vdd} 250n {ret_vdd})
vpre_wn pre_wn 0 PWL(0 0 40n 0 41n {vdd} 50n {vdd} 250n {ret_vdd})

* The precharge block feeds both pairs from one pin, so each column has two blocks, one for its
* read pair on vread and one for its write pair on vwrite. The unused devices of each block have
* every terminal on that block's supply and carry no current.
xpr0 pre_rn vread rbl0 rblb0 vread vread vread precharge
xpr1 pre_rn vread rbl1 rblb1 vread vread vread precharge
xpr2 pre_rn vread rbl2 rblb2 vread vread vread precharge
xpr3 pre_rn vread rbl3 rblb3 vread vread vread precharge
xpr4 pre_rn vread rbl4 rblb4 vread vread vread precharge
xpr5 pre_rn vread rbl5 rblb5 vread vread vread precharge
xpr6 pre_rn vread rbl6 rblb6 vread vread vread precharge
xpr7 pre_rn vread rbl7 rblb7 vread vread vread precharge
xpr8 pre_rn vread rbl8 rblb8 vread vread vread precharge
xpr9 pre_rn vread rbl9 rblb9 vread vread vread precharge
xpr10 pre_rn vread rbl10 rblb10 vread vread vread precharge
xpr11 pre_rn vread rbl11 rblb11 vread vread vread precharge
xpr12 pre_rn vread rbl12 rblb12 vread vread vread precharge
xpr13 pre_rn vread rbl13 rblb13 vread vread vread precharge
xpr14 pre_rn vread rbl14 rblb14 vread vread vread precharge
xpr15 pre_rn vread rbl15 rblb15 vread vread vread precharge
xpw0 vwrite pre_wn vwrite vwrite wbl0 wblb0 vwrite precharge
xpw1 vwrite pre_wn vwrite vwrite wbl1 wblb1 vwrite precharge
xpw2 vwrite pre_wn vwrite vwrite wbl2 wblb2 vwrite precharge
xpw3 vwrite pre_wn vwrite vwrite wbl3 wblb3 vwrite precharge
xpw4 vwrite pre_wn vwrite vwrite wbl4 wblb4 vwrite precharge
xpw5 vwrite pre_wn vwrite vwrite wbl5 wblb5 vwrite precharge
xpw6 vwrite pre_wn vwrite vwrite wbl6 wblb6 vwrite precharge
xpw7 vwrite pre_wn vwrite vwrite wbl7 wblb7 vwrite precharge
xpw8 vwrite pre_wn vwrite vwrite wbl8 wblb8 vwrite precharge
xpw9 vwrite pre_wn vwrite vwrite wbl9 wblb9 vwrite precharge
xpw10 vwrite pre_wn vwrite vwrite wbl10 wblb10 vwrite precharge
xpw11 vwrite pre_wn vwrite vwrite wbl11 wblb11 vwrite precharge
xpw12 vwrite pre_wn vwrite vwrite wbl12 wblb12 vwrite precharge
xpw13 vwrite pre_wn vwrite vwrite wbl13 wblb13 vwrite precharge
xpw14 vwrite pre_wn vwrite vwrite wbl14 wblb14 vwrite precharge
xpw15 vwrite pre_wn vwrite vwrite wbl15 wblb15 vwrite precharge

* ARRAY
* VDDC is held at VDD, as the write assist's header holds it between writes.
xarr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rblb0 rblb1 rblb2 rblb3 rblb4 rblb5 rblb6 rblb7 rblb8 rblb9 rblb10 rblb11 rblb12 rblb13 rblb14 rblb15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell vcell
+ vcell 0 sram_array


.options klu
.control
* PRECHARGED
* The state is set by .ic and held for 40 ns before the current is read, so no latch is left
* in the metastable point that a failed operating point would give.
tran 0.5n 40n uic
meas tran i_cell avg i(vcell) from=30n to=40n
meas tran i_read avg i(vread) from=30n to=40n
meas tran i_write avg i(vwrite) from=30n to=40n
meas tran i_word avg i(vword) from=30n to=40n
let cell_ua = -i_cell * 1e6
let bitline_ua = -(i_read + i_write) * 1e6
let word_ua = abs(i_word) * 1e6
let leak_ua = cell_ua + bitline_ua + word_ua
echo "leak_ua = $&leak_ua"
echo "cell_supply_ua = $&cell_ua"
echo "bitline_ua = $&bitline_ua"

* RETENTION
* The floating bitlines settle where the current into them equals the current out. That takes
* about 10 us at ff_hot, 1 ms at tt and half a second at ss_cold, so the run lasts a second and
* each current is read over two windows. A part that still moves by more than 1% between them
* leaves the retention figures unprinted, and every row that reads them fails.
save i(vcell) i(vread) i(vwrite) i(vword)
tran 10u 1 0 5m uic
meas tran early_cell avg i(vcell) from=0.45 to=0.5
meas tran early_read avg i(vread) from=0.45 to=0.5
meas tran early_write avg i(vwrite) from=0.45 to=0.5
meas tran early_word avg i(vword) from=0.45 to=0.5
meas tran late_cell avg i(vcell) from=0.95 to=1
meas tran late_read avg i(vread) from=0.95 to=1
meas tran late_write avg i(vwrite) from=0.95 to=1
meas tran late_word avg i(vword) from=0.95 to=1
let ret_cell_ua = -late_cell * 1e6
let ret_read_ua = -late_read * 1e6
let ret_write_ua = -late_write * 1e6
let ret_word_ua = abs(late_word) * 1e6
let ret_leak_ua = ret_cell_ua + ret_read_ua + ret_write_ua + ret_word_ua
let drift = vector(4)
let drift[0] = abs(late_cell - early_cell) / abs(late_cell)
let drift[1] = abs(late_read - early_read) / abs(late_read)
let drift[2] = abs(late_write - early_write) / abs(late_write)
let drift[3] = abs(late_word - early_word) / abs(late_word)
let ret_drift_pct = 100 * maximum(drift)
echo "ret_drift_pct = $&ret_drift_pct"
if ret_drift_pct < 1
  echo "ret_leak_ua = $&ret_leak_ua"
  echo "ret_cell_supply_ua = $&ret_cell_ua"
  echo "ret_read_bitline_ua = $&ret_read_ua"
  echo "ret_write_bitline_ua = $&ret_write_ua"
else
  echo "retention current not settled after 1 s: its parts moved by up to $&ret_drift_pct % over the last half"
end
.endc
.end
