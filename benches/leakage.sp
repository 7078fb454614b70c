sram10t array retention leakage: word lines off, bitlines precharged
.include $ROOT/benches/powerup_array.spi

* SUPPLIES
* The array's pins are split over three sources, so the cells' supply, the bitlines and the
* word lines are each measured.
vcell vcell 0 {vdd}
vbit vbit 0 {vdd}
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

* BITLINES PRECHARGED
* Each column's own precharge block holds its four bitlines from the bitline supply.
vpre pre_n 0 0
xpc0 pre_n pre_n rbl0 rblb0 wbl0 wblb0 vbit precharge
xpc1 pre_n pre_n rbl1 rblb1 wbl1 wblb1 vbit precharge
xpc2 pre_n pre_n rbl2 rblb2 wbl2 wblb2 vbit precharge
xpc3 pre_n pre_n rbl3 rblb3 wbl3 wblb3 vbit precharge
xpc4 pre_n pre_n rbl4 rblb4 wbl4 wblb4 vbit precharge
xpc5 pre_n pre_n rbl5 rblb5 wbl5 wblb5 vbit precharge
xpc6 pre_n pre_n rbl6 rblb6 wbl6 wblb6 vbit precharge
xpc7 pre_n pre_n rbl7 rblb7 wbl7 wblb7 vbit precharge
xpc8 pre_n pre_n rbl8 rblb8 wbl8 wblb8 vbit precharge
xpc9 pre_n pre_n rbl9 rblb9 wbl9 wblb9 vbit precharge
xpc10 pre_n pre_n rbl10 rblb10 wbl10 wblb10 vbit precharge
xpc11 pre_n pre_n rbl11 rblb11 wbl11 wblb11 vbit precharge
xpc12 pre_n pre_n rbl12 rblb12 wbl12 wblb12 vbit precharge
xpc13 pre_n pre_n rbl13 rblb13 wbl13 wblb13 vbit precharge
xpc14 pre_n pre_n rbl14 rblb14 wbl14 wblb14 vbit precharge
xpc15 pre_n pre_n rbl15 rblb15 wbl15 wblb15 vbit precharge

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
* The state is set by .ic and held for 40 ns before the current is read, so no latch is left
* in the metastable point that a failed operating point would give.
tran 0.5n 40n uic
meas tran i_cell avg i(vcell) from=30n to=40n
meas tran i_bit avg i(vbit) from=30n to=40n
meas tran i_word avg i(vword) from=30n to=40n
let cell_ua = -i_cell * 1e6
let bitline_ua = -i_bit * 1e6
let word_ua = abs(i_word) * 1e6
let leak_ua = cell_ua + bitline_ua + word_ua
echo "leak_ua = $&leak_ua"
echo "cell_supply_ua = $&cell_ua"
echo "bitline_ua = $&bitline_ua"
.endc
.end
