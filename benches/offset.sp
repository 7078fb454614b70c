sense amplifier input offset, binary search of the bitline split

.param common = {vdd}
.csparam vdd = {vdd}
.csparam common = {common}

* SUPPLY
VSUP vsup 0 {vdd}
RSUP vsup VDD 2
CSUP VDD 0 1p

* READ BITLINES
* The bitlines are held through 50 kohm, so the latch's kickback stays on them
* through the decision as it would on a floating precharged bitline.
VRBLB rblb_src 0 {common}
RRBLB rblb_src RBLB 50k
XCRBLB RBLB 0 cparasitic c=20f
VRBL rbl_src 0 {common}
RRBL rbl_src RBL 50k
XCRBL RBL 0 cparasitic c=20f

* SENSE ENABLE
VSAE sae_src 0 pulse(0 {vdd} 0.2n 100p 100p 100n 200n)
RSAE sae_src SAE 1k

* SENSE AMPLIFIER AND ITS LOAD
XDUT SAE RBL RBLB Q QB VDD 0 sense_amp
XBUF qbuf Q VDD 0 sg13g2_buf_1
XCQ Q 0 cparasitic c=10f

* The operating point leaves the SR latch metastable, so it starts at Q low.
.ic v(q)=0 v(qb)={vdd}

.control
save v(xdut.sa) v(xdut.sab) v(q) v(qb)
* The range reaches 200 mV either way, far past any offset that the 12 mV sigma bar lets
* through, so that a much worse amplifier still gives a figure; twelve trials halve it to 0.1 mV.
let low = -200
let high = 200
let tried_low = 0
let tried_high = 0
let failed = 0
let rail_low = 0.1 * vdd
let rail_high = 0.9 * vdd

* SEARCH
* Each trial moves RBL with alter, which keeps the sample's mismatch and, unlike a reset, does
* not parse the circuit again. The window is long because at ss_cold the latch regenerates with
* a time constant near 0.7 ns when the split is within a microvolt of the offset, but a trial
* halts once all four outputs sit at the rails one way or the other, most within 2 ns. A trial
* whose outputs do not reach the rails by the end of the window ends the run with no figure.
stop when v(xdut.sa) < $&rail_low when v(xdut.sab) > $&rail_high when v(q) < $&rail_low when v(qb) > $&rail_high
stop when v(xdut.sab) < $&rail_low when v(xdut.sa) > $&rail_high when v(q) > $&rail_high when v(qb) < $&rail_low
let trial = 0
while trial < 12
  let middle = (low + high) / 2
  let rbl_level = common + middle * 1e-3
  alter vrbl dc = $&rbl_level
  tran 50p 15n
  let last = length(time) - 1
  let sa_end = v(xdut.sa)[last]
  let sab_end = v(xdut.sab)[last]
  let q_end = v(q)[last]
  let qb_end = v(qb)[last]
  if sa_end < rail_low & sab_end > rail_high & q_end < rail_low & qb_end > rail_high
    let high = middle
    let tried_high = 1
  else
    if sab_end < rail_low & sa_end > rail_high & q_end > rail_high & qb_end < rail_low
      let low = middle
      let tried_low = 1
    else
      echo "offset: no decision at split $&middle mV (sa $&sa_end, sab $&sab_end, q $&q_end, qb $&qb_end)"
      let failed = 1
      break
    end
  end
  destroy all
  let trial = trial + 1
end

* RESULT
* Both outcomes must have been seen, or the offset lies outside the search range.
if failed = 0 & tried_low = 1 & tried_high = 1
  let offset = (low + high) / 2
  echo "offset_mv = $&offset"
else
  echo "offset: search failed (low $&low, high $&high)"
  quit 1
end
.endc

.end
