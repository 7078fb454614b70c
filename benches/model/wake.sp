sram10t wake-up: a read bitline pair precharged from 0 V after retention
.csparam vdd = {vdd}

* SUPPLY
vsupply vdd 0 {vdd}

* PRECHARGE GATE
* Off until 1 ns, then on through a kit buffer from 100 ohm.
vpre pre_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
rpre pre_src pre_in 100
xbpre pre_rn pre_in vdd 0 sg13g2_buf_4

* READ COLUMN
* The column's precharge, its sixteen read stacks with their word lines off and data devices on,
* the column wire as in sram_array, and the latch's inputs with SAE low. The write pair is held
* at the supply.
xpc pre_rn vdd rbl rblb vdd vdd vdd precharge
xma rbl 0 na 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ the rows' read access devices
xmd na vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16 $ their data devices
xmab rblb 0 nab 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xmdb nab vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
xcrbl rbl 0 cparasitic c=7.68f
xcrblb rblb 0 cparasitic c=7.68f
xsa 0 rbl rblb sq sqb vdd 0 sense_amp

* Both bitlines start at 0 V, as they can be left after a long retention.
.ic v(rbl)=0 v(rblb)=0

.control
let half = vdd / 2
let restored = 0.9 * vdd
save pre_rn rbl rblb
tran 5p 6n
meas tran gate_on when v(pre_rn)=$&half fall=1
meas tran rbl_up when v(rbl)=$&restored rise=1
meas tran rblb_up when v(rblb)=$&restored rise=1
let wake_ns = (max(rbl_up, rblb_up) - gate_on) * 1e9
echo "wake_ns = $&wake_ns"
.endc
.end
