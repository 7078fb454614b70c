.control
save vdd clk ret ready cal_fail acode0 acode1 acode2 chk done done_late xcore.sae
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7 exp8 exp9 exp10 exp11 exp12 exp13 exp14 exp15
+ xcore.rwl0 xcore.rwl1 xcore.rwl2 xcore.rwl3 xcore.rwl4 xcore.rwl5 xcore.rwl6 xcore.rwl7
+ xcore.rwl8 xcore.rwl9 xcore.rwl10 xcore.rwl11 xcore.rwl12 xcore.rwl13 xcore.rwl14 xcore.rwl15
+ xcore.wwl0 xcore.wwl1 xcore.wwl2 xcore.wwl3 xcore.wwl4 xcore.wwl5 xcore.wwl6 xcore.wwl7
+ xcore.wwl8 xcore.wwl9 xcore.wwl10 xcore.wwl11 xcore.wwl12 xcore.wwl13 xcore.wwl14 xcore.wwl15
+ xcore.rbl0 xcore.rbl1 xcore.rbl2 xcore.rbl3 xcore.rbl4 xcore.rbl5 xcore.rbl6 xcore.rbl7
+ xcore.rbl8 xcore.rbl9 xcore.rbl10 xcore.rbl11 xcore.rbl12 xcore.rbl13 xcore.rbl14 xcore.rbl15
+ xcore.rblb0 xcore.rblb1 xcore.rblb2 xcore.rblb3 xcore.rblb4 xcore.rblb5 xcore.rblb6 xcore.rblb7
+ xcore.rblb8 xcore.rblb9 xcore.rblb10 xcore.rblb11 xcore.rblb12 xcore.rblb13 xcore.rblb14 xcore.rblb15
+ xcore.xsa0.sab xcore.xsa1.sab xcore.xsa2.sab xcore.xsa3.sab xcore.xsa4.sab xcore.xsa5.sab
+ xcore.xsa6.sab xcore.xsa7.sab xcore.xsa8.sab xcore.xsa9.sab xcore.xsa10.sab xcore.xsa11.sab
+ xcore.xsa12.sab xcore.xsa13.sab xcore.xsa14.sab xcore.xsa15.sab
+ xcore.xsa0.sa xcore.xsa1.sa xcore.xsa2.sa xcore.xsa3.sa xcore.xsa4.sa xcore.xsa5.sa
+ xcore.xsa6.sa xcore.xsa7.sa xcore.xsa8.sa xcore.xsa9.sa xcore.xsa10.sa xcore.xsa11.sa
+ xcore.xsa12.sa xcore.xsa13.sa xcore.xsa14.sa xcore.xsa15.sa

* RUN
* The run ends once the stimulus raises done. A macro that never gets there runs to the cap,
* and the measures below then fail, which voids the run.
* With the A devices, xtrtol stands in for trtol. At 4 in place of 7 the truncation error holds
* the steps through the fast edges of the write pulse line, where the default let a step jump a
* gate output from -0.08 to 0.72 V and the run then stopped with timestep too small (see Design
* failures).
set xtrtol=4
stop when v(done_late) > 0.35
* A step limit of 2 ns in place of the 1 ns that the print step implies halves the points in the
* quiet part of each phase.
tran 1n $&tcap 0 2n uic
rusage all

* STRONGARM OUTPUTS
* short names, because a control variable cannot be followed by a dot in a node name
let sa0 = v(xcore.xsa0.sa)
let sab0 = v(xcore.xsa0.sab)
let sa1 = v(xcore.xsa1.sa)
let sab1 = v(xcore.xsa1.sab)
let sa2 = v(xcore.xsa2.sa)
let sab2 = v(xcore.xsa2.sab)
let sa3 = v(xcore.xsa3.sa)
let sab3 = v(xcore.xsa3.sab)
let sa4 = v(xcore.xsa4.sa)
let sab4 = v(xcore.xsa4.sab)
let sa5 = v(xcore.xsa5.sa)
let sab5 = v(xcore.xsa5.sab)
let sa6 = v(xcore.xsa6.sa)
let sab6 = v(xcore.xsa6.sab)
let sa7 = v(xcore.xsa7.sa)
let sab7 = v(xcore.xsa7.sab)
let sa8 = v(xcore.xsa8.sa)
let sab8 = v(xcore.xsa8.sab)
let sa9 = v(xcore.xsa9.sa)
let sab9 = v(xcore.xsa9.sab)
let sa10 = v(xcore.xsa10.sa)
let sab10 = v(xcore.xsa10.sab)
let sa11 = v(xcore.xsa11.sa)
let sab11 = v(xcore.xsa11.sab)
let sa12 = v(xcore.xsa12.sa)
let sab12 = v(xcore.xsa12.sab)
let sa13 = v(xcore.xsa13.sa)
let sab13 = v(xcore.xsa13.sab)
let sa14 = v(xcore.xsa14.sa)
let sab14 = v(xcore.xsa14.sab)
let sa15 = v(xcore.xsa15.sa)
let sab15 = v(xcore.xsa15.sab)

* CALIBRATION
meas tran ready_t when v(ready)=$&vmid rise=1
let last = length(time) - 1
let ready_ns = ready_t * 1e9
let cal_fail = v(cal_fail)[last] gt vmid
let cal_code = (v(acode0)[last] gt vmid) + 2 * (v(acode1)[last] gt vmid) + 4 * (v(acode2)[last] gt vmid)
let rwl_any = v(xcore.rwl0) + v(xcore.rwl1) + v(xcore.rwl2) + v(xcore.rwl3) + v(xcore.rwl4)
+ + v(xcore.rwl5) + v(xcore.rwl6) + v(xcore.rwl7) + v(xcore.rwl8) + v(xcore.rwl9) + v(xcore.rwl10)
+ + v(xcore.rwl11) + v(xcore.rwl12) + v(xcore.rwl13) + v(xcore.rwl14) + v(xcore.rwl15)

* READS
* A read is a CLK rise with chk high a quarter period later, which holds whether the stimulus
* launches chk at the read's CLK rise or with the read at the CLK fall before it. Each read is
* judged half a nanosecond before CLK falls, while the StrongARM outputs are still resolved:
* Q and the latch must both agree with the expected word.
let bit_errors = 0
let reads_found = 0
let reads_measured = 0
let t_access = 0
let split_min = 1
let rise = 0
while reads_found lt reads
  let rise = rise + 1
  let t_rise = -1
  meas tran t_rise when v(clk)=$&vmid rise=$&rise
  if t_rise lt 0
    break
  end
  let t_mark = t_rise + tcycle / 4
  meas tran chk_level find v(chk) at=$&t_mark
  if chk_level gt vmid
    let reads_found = reads_found + 1
    meas tran t_fall when v(clk)=$&vmid fall=1 td=$&t_rise
    let t_judge = t_fall - 0.5e-9
    * RWL and SAE are searched from the low phase ahead of the read, when every word line is off.
    let t_search = t_rise - tcycle / 4
    meas tran t_rwl when rwl_any=$&vmid rise=1 td=$&t_search
    meas tran t_sae when v(xcore.sae)=$&vmid rise=1 td=$&t_search

    * Access runs from RWL to the later of every latch's decision and every Q that changes.
    * Every bit's StrongARM decides in every read, so each read gives a figure whatever its data.
    let decided = 0
    let t_latched = t_rwl
    let bit = 0
    while bit lt 16
      meas tran q_level find v(q$&bit) at=$&t_judge
      meas tran expect_level find v(exp$&bit) at=$&t_judge
      meas tran sa_level find sa$&bit at=$&t_judge
      meas tran sab_level find sab$&bit at=$&t_judge
      let expect_one = expect_level gt vmid
      let q_wrong = (q_level gt vmid) ne expect_one
      let sa_wrong = ((sab_level lt vmid) ne expect_one) or ((sa_level lt vmid) eq expect_one)
      let bit_errors = bit_errors + (q_wrong or sa_wrong)
      * A one reads with RBL below RBLB. The split is signed by the expected word, so a
      * read bitline pair that splits the wrong way shows as a negative figure.
      meas tran rbl_level find v(xcore.rbl$&bit) at=$&t_sae
      meas tran rblb_level find v(xcore.rblb$&bit) at=$&t_sae
      let split = rblb_level - rbl_level
      if expect_one eq 0
        let split = rbl_level - rblb_level
      end
      if split lt split_min
        let split_min = split
      end

      * The latch decides when sa or sab falls through mid-supply. Both are precharged high
      * from CLK fall, so the search starts with RWL's. The side that stays high has no fall in
      * this read, and its search finds a later read's or none.
      let t_sa_fall = 1
      let t_sab_fall = 1
      meas tran t_sa_fall when sa$&bit=$&vmid fall=1 td=$&t_search
      meas tran t_sab_fall when sab$&bit=$&vmid fall=1 td=$&t_search
      let t_decide = t_sa_fall
      if t_sab_fall lt t_decide
        let t_decide = t_sab_fall
      end
      if t_decide lt t_judge
        let decided = decided + 1
        if t_decide gt t_latched
          let t_latched = t_decide
        end
      end

      * A Q that changes is taken at its last crossing before the judgement.
      let crossing = 1
      while crossing le 3
        let t_flip = 1
        meas tran t_flip when v(q$&bit)=$&vmid cross=$&crossing td=$&t_rwl
        if t_flip lt t_judge
          if t_flip gt t_latched
            let t_latched = t_flip
          end
          let crossing = crossing + 1
        else
          let crossing = 4
        end
      end
      let bit = bit + 1
    end
    if decided eq 16
      let reads_measured = reads_measured + 1
      if t_latched - t_rwl gt t_access
        let t_access = t_latched - t_rwl
      end
    end
  end
end
let t_access_ns = t_access * 1e9
let split_min_mv = split_min * 1e3

* RETENTION
* The window runs from RET's rise to a quarter period after its fall, ahead of the word line
* of the first read after it. Every word line must stay low in it, with CE high throughout.
if retention gt 0
  let wwl_any = v(xcore.wwl0) + v(xcore.wwl1) + v(xcore.wwl2) + v(xcore.wwl3) + v(xcore.wwl4)
+ + v(xcore.wwl5) + v(xcore.wwl6) + v(xcore.wwl7) + v(xcore.wwl8) + v(xcore.wwl9) + v(xcore.wwl10)
+ + v(xcore.wwl11) + v(xcore.wwl12) + v(xcore.wwl13) + v(xcore.wwl14) + v(xcore.wwl15)
  meas tran t_ret_rise when v(ret)=$&vmid rise=1
  meas tran t_ret_fall when v(ret)=$&vmid fall=1 td=$&t_ret_rise
  let t_window_end = t_ret_fall + tcycle / 4
  meas tran rwl_peak max rwl_any from=$&t_ret_rise to=$&t_window_end
  meas tran wwl_peak max wwl_any from=$&t_ret_rise to=$&t_window_end
  meas tran vdd_low min v(vdd) from=$&t_ret_rise to=$&t_ret_fall
  let ret_wordline_high = (rwl_peak gt vmid) + (wwl_peak gt vmid)
  let ret_vdd_min_mv = vdd_low * 1e3
  let ret_cycles = (t_ret_fall - t_ret_rise) / tcycle
end

* FIGURES
* A run that ended before its last read prints no read figure, and a read without an access
* figure leaves out the access time, so their rows fail in place of passing a start value.
if reads_found eq reads
  echo "bit_errors = $&bit_errors"
  echo "split_min_mv = $&split_min_mv"
end
if reads_measured eq reads
  echo "t_access_ns = $&t_access_ns"
end
echo "reads_measured = $&reads_measured"
if retention gt 0
  echo "ret_wordline_high = $&ret_wordline_high"
  echo "ret_vdd_min_mv = $&ret_vdd_min_mv"
  echo "ret_cycles = $&ret_cycles"
end
echo "cal_fail = $&cal_fail"
echo "cal_code = $&cal_code"
echo "ready_ns = $&ready_ns"
.endc
