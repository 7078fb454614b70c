# Design failures

Each note gives what failed, the cause found on the waveforms or operating points, and the fix.

## Write assist collapsed below retention at the deep codes

The first assist had a gate-grounded keeper against short pull-down units. A DC sweep of the codes with four cells on VDDC gave 0.07 V at code 7 at tt and 0.04 V at ss_cold, far below any retention voltage. The keeper leaves its linear region once VDDC is about 0.3 V below VDD, and from there its current is fixed while the units keep pulling, so every further code step falls all the way.

Fix: the units became current sinks (a 2 um code device under a short switch) and a diode PMOS clamp was added from VDD to VDDC. The clamp takes over about one threshold below VDD, so the deep codes flatten at 0.24 V (ss_cold) to 0.44 V (ff_hot) while the first codes step by 40 to 60 mV at tt.

## AEN loaded by the long assist devices

With the long devices gated by AEN, each column put about 22 fF of gate on AEN, about 360 fF for the macro, which a pulse of one gate delay's precision cannot drive. The long devices now sit under the static ACODE lines and AEN drives only the short switches and the header (about 3 fF a column).

## False code-0 level in the assist sweep

The first DC sweep gave VDDC of 0.736 V at code 0 and ff_hot, where only leakage loads it. The four cells had no state, the operating point left them metastable, and their crowbar current loaded VDDC. A nodeset of each cell's state removed it (0.800 V). The benches set every latch's state before a current or level is read.

## Controller co-simulation stopped on a time reversal

The first macro run at tt stopped at 120 ns with "time reversal in Icarus Shim VPI". d_cosim advances Icarus only after a time step is accepted, and with a 10 ps output delay each controller output cut the next analog step to just past Icarus's time. When that step then failed to converge and was cut again, the analog time fell behind Icarus's. The model's output delay is now 1 ns, a realistic clock-to-output for kit cells at 0.8 V, and outputs that fall within it are scheduled without cutting the step.

## Half-selected cells lost their data at code 7 at ss_cold

With 2 um code devices the snm bench gave VDDC of about 250 mV at code 7 at ss_cold, and the half-selected cell's butterfly had a single crossing (hs_snm_mv of -8 to -21 mV in three samples). At -20 C the slow PMOS clamp only conducts well below VDD minus its threshold, while the seven units still sink their full current. Lengthening the code devices to 6 um alone moved code 7 at ss_cold to 0.38 V, but that level sat on the knee where the keeper leaves its linear region, and three mismatch samples spread it from 342 to 572 mV (hs_snm_mv from 54 to 219 mV, a sigma that fails the goal). The keeper was the largest mismatch term at 0.15/0.13 um. It is now 0.6/0.52 um at the same W/L, and with the 6 um units every code stays on the keeper's linear part: 20 to 35 mV a step and code 7 between 0.52 V (fs_hot) and 0.65 V (sf_cold) in the DC sweep. The write margin at the calibrated code barely depends on VDDC in this cell (330 to 370 mV at codes 1 and 2), so the smaller steps cost no margin.

## Macro run at 0.7 V stops in the first write cycles

The stretch run at 0.7 V and tt calibrated (READY at 362 ns, code 1) and then stopped at 524 ns, inside the write pulse of the fourth pattern cycle, with "timestep too small". The cause was the Newton iteration limit, as for sf_cold below, and the run finishes with itl4 of 40.

## Macro run at fs_hot lost its last read

At fs_hot every read matched, but the run was voided because the 32nd strobe fall was never found. The run stopped when done crossed 0.35 V, and done rises on the same CLK fall as the last strobe falls, so with equal 100 ps bridge edges the stop could come before the strobe reached vmid. The stop now waits for done through a 5 ns RC in the bench.

## Timestep too small in the write cycles at sf_cold and 0.7 V

Three macro runs stop with "timestep too small": sf_cold at 423.154 ns, its second mismatch sample at 903 ns, and tt at 0.7 V at 524 ns. Each is 3 to 4 ns after the CLK rise of a normal write. The waveforms of the sf_cold run up to the stop show the first pattern write of row 0 in progress, with the odd columns' Q falling at about 1.5 V/ns and the write delay line switching, which is ordinary for a write. Nothing in the circuit is out of range there, so the failure is numerical. It is repeatable: the same deck stops at exactly 423.154 ns every time.

Attempts, each on a copy of the sf_cold deck:
- Gear order limited to 2 (now in the macro benches): the deck still stops at 423.154 ns.
- A 0.5 ns step cap in place of 1 ns: passes 450 ns (stopped there), 266 s.
- reltol of 5e-4 in place of 1e-3: passes 450 ns (stopped there), 300 s.

The time steps of the sf_cold deck were then read from 410 ns to the stop, saved with every node. The last accepted steps were 21, 42 and 83 ps and growing, while the eight odd cells of row 0 and the third stage of the write delay line swung by 100 to 300 mV a step. The next point was then refused again and again, the step falling from 83 ps to ngspice's floor of 1e-20 s and once more to 1.25e-21 s. Cuts by eight down to the floor are ngspice's answer to a Newton iteration that does not converge within its limit (itl4, ten iterations a time point by default). A truncation-error rejection would shrink the step by the error ratio instead, and ngspice recorded no node. The cause is therefore the Newton limit at a point where many strongly coupled nodes switch at once. The step cap and the tighter reltol only moved the step sequence off that point, because the failing step of 83 ps was already under either cap.

The same deck with itl4 raised to 40 and nothing else changed ran through 423.154 ns to 430 ns. Every macro bench (macro and addressing) now sets itl4=40 in benches/macro_body.spi and keeps the 1 ns step limit. With it, on the extracted array, the three runs that stopped before finish: sf_cold nominal and both mismatch samples (`signoff sim signoff/sram10t.toml macro --corner sf_cold --at vdd=0.8 --samples 2`, 0 bit errors in all three) and tt at 0.7 V (0 bit errors, access 5.25 ns). These runs were made before the replica and assist changes below, and every corner runs again in CI.

## Calibration fails in the sf_cold mismatch samples

Both fixed-seed mismatch samples of the macro at sf_cold raised CAL_FAIL (READY at 762 ns, every code from 0 to 7 failing its first read-back), while the nominal sf_cold run kept code 1. The first sample still wrote and read the whole pattern without an error at code 7 with normal pulses. So at least one of row 0's sixteen mismatched cells is not written inside the stressed pulse (two delay stages of WEN and one of AEN) even at the strongest code, whose VDDC at sf_cold is only 0.65 V. The waveforms of these runs have not been read yet, so which cell, and whether the write or the read-back fails, is still open. The shape of the fix is a deeper code 7 at sf_cold or a stressed pulse that tracks the cell's write time, and the half-select rows must hold whichever is chosen.

## Substrate ties of the first drawn cell below the pSD minimum area

The first drawn array passed LVS but failed the kit's DRC deck on pSD.k (pSD area at least 0.25 um2) at every substrate tie, 144 places in the array and 2 in the cell. Each tie was a 0.50 by 0.30 um p+ island under the VSS rail, and mirrored rows stack their ties on the same spot, so no merge rescued the area. The ties were widened to 0.40 by 0.66 um. Magic's own rule check then found the left tie 0.10 um from the mirrored neighbour's tie at the column edge, so that tie now runs to the cell's edge and merges with its neighbour's. The array then passed drc and lvs in `signoff run signoff/sram_array.toml`.

## Sense enable fired long after the read bitlines had split

The first replica was designed for about 170 mV of split at SAE, and the macro bench measured 640 to 789 mV. The measurement was right. A first draft of the read_split bench (schematic, tt, nominal, four reads) gave 677 to 682 mV, taken from its raw file, with every column agreeing. The waveforms showed three causes:
- A read bitline falls at about 0.6 V/ns at tt, so every 100 ps between the word line and SAE adds about 60 mV.
- The detector could not trip near VDD/2. Its PMOS only conducts once the replica bitline is below VDD less the PMOS threshold, about 0.3 V at tt, whatever the ratio. DET crossed VDD/2 with the replica at 0.12 V, so the replica had fallen 0.7 V, not 0.35 V.
- The SAE buffer took 0.47 ns from DET to SAE, worth another 0.3 V on the bitlines. The replica also fell only about 1.45 times as fast as a read bitline with two stacks on. We put most of that on the dummy input, whose grounded source and drain gave it a full channel while a real input floats over its off tail.

Fix, all in replica_bl:
- Four replica stacks on instead of two.
- Skewed detector, SAE predriver and SAE driver, with the final PMOS at 16 um. The SAE line also gets its 14.4 fF of wire.
- The dummy input sits over an off copy of the tail, and the replica bitline carries one equaliser drain, as a column does.
- The replica word line is driven by rd_nand3 and rd_driver, the decoder's own cells, and carries the 32 read access gates of a row.

Eight stacks were tried first. They gave 198 mV at sf_cold nominal, but only 117 and 121 mV in the two sf_cold mismatch samples, where the split of one column spread by about 18% of its mean (one sigma, taken from those runs' raw files by the method that the read_split post now uses).

| Corner | Least split (mV) | RWL to SAE (ns) |
|---|---|---|
| tt | 330 | 0.69 |
| ss_cold | 317 | 1.34 |
| ff_hot | 328 | 0.40 |
| sf_cold | 287 | 0.81 |
| fs_hot | 372 | 0.61 |
| sf_cold, samples 1 and 2 | 188 to 207 | 0.79 to 0.82 |

The figures are from read_split on the schematic, three reads (rows 0, 5 and 10, power-up data), nominal unless samples are named. Over the 48 column reads of each sf_cold sample the post gives a mean of 279 and 288 mV and a sigma of 36 mV, so the mean less 4 sigma is 137 and 146 mV.

The whole macro was run once at tt and once at ss_cold (schematic, 0.8 V, nominal). Both read the pattern with 0 bit errors over 32 measured reads and kept code 1.

| Corner | split_min_mv | t_access_ns | t_access_ns before |
|---|---|---|---|
| tt | 312 | 1.75 | 2.56 |
| ss_cold | 310 | 2.95 | 4.44 |

The macro's split is now signed by the expected bit, so a pair that splits the wrong way would show as a negative figure. The macro was not run at ff_hot, sf_cold or fs_hot, or with mismatch.

Still open: the split is larger than the plan's 100 mV to 170 mV, because the detector's late trip and the 0.4 to 1.3 ns of SAE path must be covered by the cell's current. A detector with a threshold nearer VDD would allow more stacks and a smaller split.

## Stressed calibration write failed at every code in the sf_cold mismatch samples

The calibration window (0 to 820 ns) of both fixed-seed mismatch samples at sf_cold and 0.8 V was read with row 0's latch nodes, VDDC, WEN, AEN and WWL0 saved (schematic, a copy of the macro deck that stops after READY). The failing cells are written, not read, wrong. In sample 1 column 7 and in sample 2 columns 3 and 7 hold 0 after every write of 0xAAAA, at every code from 0 to 7, and the read-back reports exactly these bits. Every other cell of row 0 is written at code 0.

The cause is the cut timing, not the level of the code. WWL0 rises 0.6 ns after WEN, and the cut AEN (CLKD to TAP1) falls at that moment (702.68 ns against 702.63 ns at code 7 in sample 1). VDDC7 reaches its lowest, 0.681 V, before the word line is up, and it is back at 0.77 to 0.79 V while WWL0 is high. The cut WEN (CLKD to TAP2) then releases WBLB7 0.6 ns after WWL0 reaches the supply, so the bitline floats back from 0.05 to 0.15 V while WWL0 stays up for another 0.8 ns. Q of column 7 rises to 0.17 V and falls back. With the assist gone before the write starts, code 7 and code 0 give the same write, so no code can pass.

Fix:
- AEN now rises at CLK and falls at TAP6, and WEN runs from TAP2 to TAP7. WEN reaches WWL0 about 1.6 ns after its tap at sf_cold, so VDDC has settled (0.72 V at code 4, 1.6 ns after AEN) before the word line rises, and the header restores it one tap before WWL falls.
- A calibration write has the same pulses as a normal one. CAL instead raises STRESS from CLK rise to TAP7, and a 0.2/0.13 NMOS follower in each write driver holds the low write bitline about 60 mV above ground. STRESS falls with WEN, because a follower still on after the driver lets go pulls the floating bitline up to 0.3 V while WWL is high.
- A DC ramp of WWL on one cell on its assist (schematic, nominal, sf_cold) gives what the stress costs. The word line must reach 675 mV at code 0 and 575 mV at code 7 to write without the stress, and 735 and 640 mV with it. The stress is a static weakening, so the code decides the stressed write.

A first stress of 0.4/0.13 (85 mV on the bitline, 760 mV of WWL at code 0) was too strong. With it the nominal sf_cold wm run failed the stressed write at code 2 and passed at code 3, so a row 0 cell about 2 sigma weak would have needed a code above 7. The transient write also needs about 70 mV more than the DC ramp, because WWL overlaps the collapsed VDDC for only 1.3 ns at sf_cold with AEN ending at TAP5. The pulse ends moved one tap later for that reason.

## wm bench stopped with timestep too small at sf_cold

The wm bench on ctrl_timing and the full array stopped twice at sf_cold with "timestep too small", both times 5 to 6 ns after a CLK rise, near the end of the assist pulse. The first stop (35.97 ns, node vdd) came with a 1 Ω supply resistor, reltol 1e-3 and a 1 ns step cap. The second (55.27 ns, node clk_in, mismatch sample 2) came with the supply tied to its source and a 0.5 ns step cap. After a stop, ngspice's resume starts the transient again from zero, so the first stop was scored as 16 wrong bits at code 4. The check of each write now ends the run when the transient ends early, so a stop can no longer pass or fail a code. The deck now runs at the configuration's default tolerances (gear, reltol 1e-4). It has not been run since that change, so whether this cures the stop is still open.

## Macro runs at sf_cold after the assist and stress change

Both fixed-seed mismatch samples of the macro were run at sf_cold and 0.8 V with the new assist timing and the 0.2/0.13 stress follower (extracted array, the bench's 0.5 ns step cap). Sample 2 stopped with "timestep too small" at 145.3 ns, 5.3 ns after the CLK rise of the first calibration write, so it gives no figure. This is the same numerical stop as in the earlier sf_cold runs and the wm bench, each time in a write near the end of the assist pulse, where the sixteen headers turn on. Its cause has not been found. The waveforms up to the stop have not been read.

Sample 1 completed: cal_fail = 0, cal_code = 7, READY at 1241.6 ns, 0 bit errors over 32 reads, t_access 3.90 ns, least bitline split 296 mV. CAL_FAIL is gone in that sample, but the kept code is the strongest, so its first passing code was 6 or 7 and the guard step is used up or saturated. The nominal sf_cold wm run with the final bench keeps code 2 (code 0 fails one bit, code 1 passes), so row 0 of this sample holds a cell five or six codes weaker than nominal.

## wm bench too slow for its mismatch runs

The wm bench on ctrl_timing, the row decoder and the whole extracted array took 5 to 13 minutes a run, and the write-margin rows need 500 runs in CI. Its cost is device evaluation. On the bench that replaces it, the matrix load takes more than 90% of the analysis time, at about 9 ms an iteration for its 1,412 devices, 548 of them in ctrl_timing (sf_cold nominal, schematic periphery with the extracted cell, a run with ngspice's resource report). The full array carried about 2,400 more cell devices and the whole decoder, and each trial also solved an operating point from scratch.

Fix:
- Row 0 keeps sixteen extracted cells with their own write drivers and assists, and ctrl_timing with the decoder's own NAND3 and driver makes the pulses. Rows 1 to 15 of each column are one idle cell of m=15 kit devices holding its data, plus the extracted array's column capacitance less row 0's own cell (VDDC, WBL, WBLB and the read bitlines, with the couplings between them and between mirrored columns).
- One transient runs the whole search and the normal write, halting at each CLK fall to check row 0 and set the next code, so the operating point is solved once. A trial makes one stressed write of each polarity from the checkerboard left by a passing write, and three writes after a failed one.
- reltol is 1e-3 and itl4 is 40.

With the code forced to 2 at sf_cold (nominal, a diagnostic copy of the deck), the lumped bench gives VDDC 760.3 mV and 117.2 mV of write margin at the configuration's reltol of 1e-4, against 760.8 mV and 116.7 mV from the full-array bench. With reltol 1e-3 the same run gives 764.0 mV and 113.5 mV, in 28 s against 44 s of wall time. The whole search at sf_cold with reltol 1e-4 keeps code 1 with 776.1 mV and 100.2 mV in 173 s, against 781.1 mV and 95.0 mV with 1e-3.

Nominal runs of the committed bench (`--samples 0`, 0.8 V, schematic periphery and extracted cell):

| Corner | Kept code | VDDC (mV) | Write margin (mV) | CPU (s) |
|---|---|---|---|---|
| tt | 1 | 775.0 | 242.5 | 79 |
| ss_cold | 1 | 778.0 | 267.6 | 83 |
| ff_hot | 1 | 771.1 | 232.4 | 83 |
| sf_cold | 1 | 781.1 | 95.0 | 87 |
| fs_hot | 1 | 769.7 | 329.3 | 77 |

Five fixed-seed mismatch samples at sf_cold (`--samples 5`, seeds 1 to 5, same conditions) took 86 s of CPU each on average:

| Sample | Kept code | VDDC (mV) | Write margin (mV) |
|---|---|---|---|
| 1 | 2 | 764.7 | 100.2 |
| 2 | 3 | 740.2 | 114.5 |
| 3 | 2 | 763.3 | 104.8 |
| 4 | 2 | 763.5 | 158.6 |
| 5 | 2 | 766.0 | 68.0 |

Their mean is 109.2 mV and their sigma 32.6 mV. Five samples are too few for the rows, but a sigma of that size would leave mean minus 4 sigma below the specification's 60 mV. Most of it is the seventeenth cell's own mismatch at a nearly fixed VDDC.

Still open:
- A run takes 77 to 87 s of CPU, not the 20 s that 500 runs in CI need. The search writes nine cycles (four trials and the normal write) at about 160 time points a cycle and 5 iterations a point, so it is the pulse chain's sequence of edges on every device, not the load, that is left.
- At sf_cold the lumped bench keeps code 1 (code 0 passes both writes), while the full-array bench's nominal sf_cold run (schematic periphery, extracted array, the previous deck) kept code 2 because code 0 failed one bit in its first write from the power-up state. Every nominal corner passes at code 0 here, so the nominal sf_cold cell sits at the pass boundary of code 0 and the two searches split on it. Which cell failed in the full-array run, and whether the power-up start caused it, has not been looked at.

Later, the bench instantiates ctrl_timing's pulse generator (ctrl_pulses, now a cell of its own) with only the command latches, because the twenty address and data latches were about 360 of its 1,400 devices, and it steps the code up from 0 as the controller does, which takes one to three trials at most dies. A nominal run at sf_cold then took 26 s of wall time on a loaded machine (code 1, VDDC 777.6 mV, 98.6 mV), and 20 mismatch samples at sf_cold (`signoff sim signoff/sram10t.toml wm --corner sf_cold --samples 20`, extracted cell, schematic periphery) took 232 s on four cores, about 46 s a run, with a mean of 121.9 mV, a sigma of 50.2 mV and kept codes from 1 to 6.

The normal write that followed the search is gone as well. The seventeenth column's assist runs on a code bus of its own, one code above the trial's and saturating at 7, so in the trial that decides the search it already sits at the kept code, and VDDC16 is taken in that trial's last write. At sf_cold with the cell of the write-margin fix below (nominal, extracted cell) this gives 780.0 mV and 355.5 mV of write margin in 21.6 s, against 777.6 mV and 355.8 mV in 29.6 s from the deck with the extra cycle, both on the same loaded machine.

## Timestep stops at sf_cold after the assist and replica changes

With the new assist timing, the calibration stress and the new replica, the macro at sf_cold stopped again with "timestep too small", now about 5.1 ns after the CLK rise of a write: at 425.143 ns with itl4 of 40 alone (nominal), and at 545.147 ns (nominal) and 705.108 ns (sample 1) once a shunt of 1e12 ohm on every node (rshunt) was added as well. The addressing run at tt, which had stopped at 462.4 ns with itl4 alone, ran through with the shunt.

A copy of the nominal sf_cold deck with itl4 alone that saved every node and stopped at the same 425.143 ns shows where it happens. The accepted steps before the stop were 180 to 230 ps long. In the last of them TAP5 of the write delay line went from -24 mV to 618 mV, and the internal node net3 of the dlygate4sd3 cell that drives it stood at 905 mV, 105 mV above the supply, one step earlier. The step ran through a delay-cell edge, and the accepted state was far off the true waveform, with a node above the supply. Newton then did not converge from that point at any smaller step. We first read this as steps that are too long for the edge. A copy with reltol of 5e-4, however, stopped earlier, at 305.731 ns, again 5.7 ns after the CLK rise of a (calibration) write. So the cause lies in the write delay line of ctrl_timing at sf_cold, but it is not settled which device or model state Newton fails on. ngspice names no node for these stops.

Attempts:
- itl4 of 40: cured the first-cut decks (sf_cold, both samples, 0.7 V), not the later design.
- rshunt of 1e12: moved the sf_cold stops later, and cured the addressing run at tt.
- reltol of 5e-4 (on a copy of the nominal sf_cold deck): stopped earlier, at 305.7 ns.
- An earlier 0.5 ns step cap: moved the first-cut stop only.

Both options stay in the macro benches, because they cost little and cured the runs named. The sf_cold rows stay on the pending list with the stop as their reason.

## Write margin at sf_cold too low and too spread for mean minus 4 sigma

The CI run of the previous revision gave the goal write_margin_m4s as -124.3 mV (at least 60), from the lowest mean and the highest sigma over the corners. The 20-sample wm run at sf_cold (`signoff sim signoff/sram10t.toml wm --corner sf_cold --samples 20`, extracted cell, lumped columns) had a mean of 121.9 mV and a sigma of 50.2 mV, with kept codes from 1 to 6, and the nominal sf_cold run gave 98.6 mV at code 1.

The seventeenth cell's two half-cell curves of the nominal run were read. With QB forced to 0 and the write bitline low, Q stayed at 652 mV: the minimum-length pull-up (0.15/0.13, a fast PMOS at sf_cold) held Q against the minimum access NMOS with VDDC at 778 mV, the level that code 1 reaches within the pulse. The lobe of the old state closes only by 98.6 mV. The earlier bench had given 314 to 368 mV at code 1 because it took the butterfly with VDDC driven by its own assist in a DC operating point, where the cell's write current pulled the weak keeper further down than any pulse does; the present bench holds VDDC at its in-pulse level, which is the right figure. The assist cannot make up for it, because at sf_cold a code step moves VDDC by 15 to 25 mV and code 7 only to about 620 mV, and the spread of the kept code across samples then adds its own steps of margin to the cell's mismatch.

A study deck of the six latch devices alone at sf_cold (kit devices, VDDC held at 778 mV, WBL driven low through the write driver's stack, not committed) gave the nominal write margin and its change for a 30 mV threshold shift of each device:

| Pull-up | Access | Write margin (mV) | Pull-up 1, -30/+30 mV | Access 1, -30/+30 mV |
|---|---|---|---|---|
| 0.15/0.13 | 0.15/0.13 | 98 | | |
| 0.15/0.28 | 0.15/0.13 | 312 | 277/334 | 326/278 |
| 0.15/0.28 | 0.30/0.18 | 356 | 343/367 | 359/350 |

Both minimum-length devices sit where the margin moves about 1 mV for each mV of threshold. At 0.18 the access NMOS is both stronger (its threshold is lower past the halo's roll-up) and a third as sensitive.

Fix: the pull-ups are 0.15/0.28 and the access devices 0.30/0.18, drawn in layout/sram_array.tcl (pull-up gates widened towards their far contacts, WWL widened over the access strips alone, the right access strip and the right tie moved to keep Gat.c and pSD.d). The analog configuration passes drc and lvs on the new cell. In the study deck with pull-ups of 0.15/0.25 and 0.15/0.30, either side of the one chosen, hold SNM changes by -2 to +13 mV over the five corners and fs_cold, and the half-select SNM at code 7's level by -2 to +19 mV, the most at fs_cold (76 to 95 mV), because the weaker pull-up moves the trip point towards the middle of the collapsed supply. The wider access devices raise the retention leakage at ff_hot from 0.479 to 0.575 uA (leakage pre-run, extracted array), against 1 uA.

With the new cell the 20-sample wm run at sf_cold keeps code 1 in every sample (code 0 passes the stressed write in the first trial) and gives a mean of 351.5 mV and a sigma of 18.6 mV, from 309.5 to 399.0 mV. A first step to pull-ups of 0.15/0.28 alone gave 287.6 mV and 52.2 mV in 20 samples, with a tail of cells down to 171 mV whose Q held at 466 mV against a weak access device.

## Timestep stops after the cell change

With the cell of the write-margin fix (0.15/0.28 pull-ups, 0.30/0.18 access devices) the three sf_cold macro runs ran through: nominal and both fixed-seed mismatch samples (`signoff sim signoff/sram10t.toml macro --corner sf_cold --at vdd=0.8 --samples 2`, extracted array) gave 0 bit errors at code 1 with READY at 361.6 ns, and no stop. The walking-zero addressing deck at tt had stopped with timestep too small at 307.1 ns, 7.1 ns after a CLK rise in calibration, on the intermediate cell (0.15/0.28 pull-ups, minimum access devices); the same deck on the final cell ran through with 0 bit errors. Why the stops went away was not looked into, so the cause is still not settled, and a later change of the write path may bring them back. On copies of the final cell's tt deck, trapezoidal integration in place of gear stopped at 148.0 ns, and gmin of 1e-10 with itl4 of 100 ran through like the unchanged deck.

## Drawing the longer pull-up and access gates

Four steps of the layout change failed signoff/sram_array.toml before the final one passed:
- Pull-up gates of 0.30 came within 0.065 of the far contact's diffusion (Gat.d, 0.07 in the kit's deck, 1024 hits in the array). 0.28 leaves 0.085.
- Access strips of 0.22 under the 0.18 gate left the 0.30 contacted ends stepping out within 0.045 of the gate (Gat.d). The strips are now 0.30, as wide as the contacted ends.
- The right access gate then had 0.15 of end cap in the cell alone (Gat.c, 0.18). Running the poly 0.04 past the cell's edge widened the cell's bounding box, which shifted every mirrored cell and broke lvs and a dozen rules; the right access strip moved 0.04 inward instead.
- That move brought the right substrate tie within 0.18 of the access strip's contacted end in both directions (pSD.d); the tie moved 0.04 left.

A stale sram_cell10t.mag from the failed step was loaded again by the next Magic run and kept the wrong bounding box. The layout rule in the Makefile now removes the .mag files before Magic runs.

## CI over its 75-minute budget

The CI run of 1a3e3b1 took 92.9 minutes on 8 cores for 617 core-minutes of benches. Each macro run cost 38 to 45 minutes. A copy of its tt deck that saved every node (180 ns, schematic of the previous revision's periphery, extracted array) shows why: every cycle, read or write, rippled the seven dlygate4sd3 stages of ctrl_pulses' write delay line at CLK rise and again at CLK fall, and ngspice took steps of about 0.2 ns through each stage's edge, so the low phase of every cycle held about 8 ns of edges that time nothing, and the high phase of a read cycle 9 ns of edges for pulses that a read never uses. The 500 wm runs cost 202 core-minutes, and a third of a run's Newton iterations went into three operating points from a cold start (2314 iterations, 1312 of them in the transient), one for the transient and one for each of the two DC sweeps, each after plain Newton failed and gmin stepping took over.

Fix, in the circuit first:
- The delay line starts only in a write cycle (its input is CLKD AND WR), and every stage takes its input through an AND with CLKD, so CLK fall clears all taps one stage after CLKD. The line also draws no power in reads and is idle early in the 10 ns low phase at 50 MHz. WEN now starts at the gated IN3, which falls a stage ahead of TAP7 at CLK fall, so the taps clearing together cannot open a write pulse. The write pulses are longer by the AND delays: at tt the word line of the wm bench is up for 5.3 ns in place of 4.1 ns.
- The write assist's units for code bits 1 and 2 are written as two and four units with m, 17 devices to 9. Nominal behaviour is unchanged.

On the same 700 ns window of the tt macro run (calibration and the first pattern writes), Newton iterations fell from 13,547 to 12,357 with the cleared line and to 10,742 with the line gated by WR. The tt and sf_cold macro runs with the cleared line (`signoff sim signoff/sram10t.toml macro --corner tt --at vdd=0.8 --samples 0`, extracted array) gave the CI figures again: 0 bits at code 1, access 1.811 and 2.140 ns (1.814 and 2.135 before), least split 255.3 and 218.2 mV (255.2 and 216.9 before).

In the wm bench, noopiter sends the operating point straight to gmin stepping, and one DC sweep takes both half-cell curves, forcing Q up to the supply and QB above it, so two cold starts remain of three. On one tt sample both forms of the butterfly give 386.69 mV.

The CI run of bb16635, with these changes, xtrtol of 4 (next section) and the addressing passes in four runs, took 79.5 minutes for 564 core-minutes; the wm runs took 130.5 core-minutes against 202.1. It is still over the budget (own pending row ci_time).

The CI run of af9f8af took 72.4 minutes for 479 core-minutes, within the budget. The CI run of 866381a, on a slower machine, took 119.8 minutes for 808 core-minutes: macro runs of 41.3 to 49.3 minutes, wm runs of 18 to 37 s. Every bench was slower by 1.4 to 2 times, snm (20.8 to 39.6 core-minutes) and offset (14.7 to 22.1), whose circuits and decks had not changed, among them, and, side by side on that machine after CI, one nominal wm run at tt took 28.4 s at af9f8af and 19.8 s at 866381a, and one macro run at tt 42.1 and 39.5 minutes, so the machine's speed is read as the cause, and the macro deck of 866381a is about 6% faster than that of af9f8af. At that speed the benches need 808 / 8 = 101 minutes of the eight cores, so the budget can be met only with fewer core-minutes, and most of them are the nine macro runs (415) and the 500 wm runs (207). Not met at 866381a.

The CI run of a8b766c, with the faster offset search below and no other change to the benches, took 109.6 minutes (6578.5 s) for 784 core-minutes and ended in SIGNOFF PASS. Its macro runs took 43.1 to 49.7 minutes, and the ninth, started when the first ended, ran until 89.9 minutes, so two macro runs back to back set a floor near 90 minutes on this machine. Not met.

The CI run of 774ddcc, with the same decks but for the offset bench's parameter clean-up, took 102.3 minutes (6138.9 s) for 729 core-minutes and ended in SIGNOFF PASS with every figure of report.json equal to that of a8b766c. Its macro runs took 37.7 to 47.7 minutes and the ninth ended at 82.5, so the machine ran about 7% faster than for a8b766c. Not met.

Tried and dropped: chgtol of 2e-14 in place of 1e-14 cut a wm run's Newton iterations by 10% (VDDC 1.5 mV higher, margin 0.3 mV lower), but a copy of the tt macro deck with it stopped with timestep too small at 428.4 ns. The macro benches keep the default.

Tried again, on copies of CI decks of a8b766c (extracted array), one setting at a time. The window is the first 900 ns of the tt macro deck (reset, calibration and the first checkerboard writes); alone on the machine it took 16,071 Newton iterations over 2853 accepted and 742 rejected time points, and 503 s of device load, 31 ms an iteration against 46 ms in CI with eight runs side by side.

| Change on the 900 ns tt window | Iterations | Against the CI settings |
|---|---|---|
| none (xtrtol 4, vntol 1e-4, itl4 40) | 16,071 | |
| itl4 15 | 16,071 | the same points |
| vntol 1e-3 | 15,317 | -4.7% |
| xtrtol 5 | 14,576 | -9.3% |
| xtrtol 7 and chgtol 1e-15 | 26,139 | +63% |

The saved points of that window show where a write cycle's points go: about 80 in the 10 ns after CLK rise, about 43 in the 5 ns after CLK fall, and 2 or 3 in every other 5 ns. Some 60 of the 80 are the ripple of the write pulse line (seven dlygate4sd3 of four stages and seven and2), at 100 to 190 ps a step; the bench's clock source and buffer take about 8 points an edge.

xtrtol 5 with vntol 1e-3 on whole decks: sf_cold and its samples 1 and 2 ran through, in 52,461, 55,035 and 59,015 iterations against 58,998, 59,861 and 64,769 in CI (11%, 8% and 9% fewer), with 0 bits at codes 1, 1 and 2 as in CI, access 3.193, 3.467 and 3.534 ns (3.161, 3.484 and 3.539 in CI) and least splits 411.2, 224.7 and 223.7 mV (407.0, 225.6 and 223.6). ss_cold stopped with timestep too small at 426.657 ns, cause unrecorded. A rerun of it that saved every node shows the same kind of step as before, inside a calibration write's pulse line: TAP3 went from -0.105 to 0.627 V in one step of 0.240 ns, then IN4 from -0.144 to 0.624 V in the next, of 0.237 ns, while WEN rose, and no step after it converged.

Both are outputs of small gates, whose charge sits under chgtol, so the truncation-error test does not hold the step on their edges (see Timestep stops with the new pulse line). chgtol of 1e-15 in place of 1e-14 confirms the reading: the ss_cold deck above ran past 426.657 ns to 520 ns, and sf_cold sample 2 with xtrtol 7, which had stopped at 341.8 ns, ran to 520 ns. But with the small nodes held the pulse line's ripple takes many more points, and the tt window with xtrtol 7 and chgtol 1e-15 took 63% more iterations than with the CI settings. So the settings that hold these edges cost more than the looser xtrtol saves, and the ones that save stop a cold corner. The macro benches keep xtrtol 4 and vntol 1e-4.

On the wm bench, vntol 1e-4 and a 2 ns step limit were run again on one sample at each corner (tt 1, ss_cold 1, ff_hot 1, sf_cold 22, fs_hot 1), alone and together. Alone they moved the iterations by -2.4% to -8.9% and by +0.1% to -14.0%, together by +0.3% to -11.3%, and the margins by at most 0.70 mV; the gain is uneven and not additive, and it was not run over the 500 sign-off samples, so the wm deck is unchanged. Also tried: `option noopiter=0` before the wm bench's DC sweep left its operating point on gmin stepping, with the same iterations at tt and sf_cold sample 22. The power bench with a 2 ns step limit in place of the 0.5 ns that its print step implies gave 136.767 uW (136.76 in CI) in 19,523 iterations, under load; its count with the CI settings was not taken, so it was not changed.

A list-scheduling model of the CI run of a8b766c (its 1524 runs, in signoff's order and with their measured times, on 8 cores) ends the spec at 105.1 minutes against the 105.3 measured. In that model 9 or 12 workers in place of 8 end later (106.9 and 107.3 minutes), because the power run (22.6 minutes) and the four addressing runs (16.5 to 17.7) start only once the 1500 snm, wm and offset runs have been handed out; the wm runs 45% cheaper end it at 92.4 minutes, and only macro, addressing and wm runs a quarter to a half cheaper and a power run 40% cheaper together bring it near 77 minutes. No setting tried here gives such cuts without stopping a run, so the budget stays unmet with these circuits.

### The CI run of 8ff7482

With the estimated wire loads, the one addressing run in place of four, the power bench's cut and the write delay line kept, the CI run of 8ff7482 on a clean clone took 68.9 minutes (4135 s) on 8 cores and ended in SIGNOFF PASS for both configurations. The benches took 470 core-minutes: macro 277.5 (nine runs of 28.5 to 33.7 minutes), wm 108.1, snm 20.7, model 18.6, addressing 14.5, power 13.6, offset 8.3 (with the planted fault's 500), read_split 4.9, pulse 1.9 and ctrl_flow 1.3. The tt macro run took 64,431 Newton iterations over 15,569 time points (3876 rejected), the same counts as the delay-line run beside the timer runs (Write timers in place of the delay line), so the macro decks and circuit are those of that comparison. The macro runs were 25 to 30% faster than in the CI run of 774ddcc on the same decks with the wire loads added, which we read as the machine's load and speed, as before, and not as a change in the decks. The ninth macro run (sf_cold sample 2, code 2 kept) ran from 28 to 60 minutes, power from 50 to 63 and the addressing run, whose own row comes after the specification's, from 51 to 66, where the spec phase ended; the planted faults took 2.3 minutes after it. Not met: the 60-minute aim, the 360 core-minutes and the 20 minutes a macro run.

### The CI run of 7bc510f

With the estimated wire loads inside ctrl_pulses and no other change to a circuit, deck or configuration since 8ff7482, the CI run of 7bc510f on a clean clone took 55.1 minutes (3303 s) on 8 cores and ended in SIGNOFF PASS for both configurations. The benches took 376.2 core-minutes: macro 221.8 (nine runs of 22.5 to 27.1 minutes), wm 86.6, snm 17.0, model 14.8, addressing 11.8, power 11.5, offset 6.3, read_split 3.6, pulse 1.6, ctrl_flow 1.0 and leakage 0.2. The tt macro run took 64,050 Newton iterations over 15,948 time points (3667 rejected) against 64,431 over 15,569 (3876) at 8ff7482, so the decks cost what they did, and the 20% less wall time is the machine's speed and load. The ninth macro run (sf_cold sample 2) ran from 22.5 to 49.6 minutes, power from 40.0 to 51.5 and addressing from 41.1 to 52.9; the spec phase took 3177 s and the planted faults 103 s. The scheduling model gives 52.7 minutes on 8 cores against 54.8 measured, 98.0 on 4 and 189.1 on 2. Met: the 60-minute aim on this machine. Not met: the 360 core-minutes and the 20 minutes a macro run.

### The CI run of 44ec5da

With the retention mode the CI run of 44ec5da on a clean clone took 58.4 minutes (3502 s) on 8 cores. It ended in SIGNOFF PASS for sram_array and SIGNOFF OPEN for sram10t, whose one failing row, the array's retention current, is in signoff/pending. The benches took 402.3 core-minutes: macro 231.2 (nine runs of 22.5 to 28.5 minutes), wm 90.1, snm 21.4, model 17.1, power 12.0, addressing 11.8, read_split 8.1, offset 6.8, pulse 1.4, ctrl_flow 1.2, retention 0.7 and leakage 0.6. Against 7bc510f that is 26.1 core-minutes and 3.3 minutes more. The macro runs pay 9.4 for seven cycles of retention each, read_split 4.5 for three nominal runs, snm 4.4 for the sweep at 0.6 V and the model bench 2.3 for its retention runs. The tt macro run took 69,677 Newton iterations in a dry run with ten cycles of retention, against 64,050 without, and the retention was cut to seven cycles, the least that the datasheet's earliest times allow, before this run. The scheduling model gives 55.8 minutes on 8 cores, 103.2 on 4 and 201.3 on 2. The CI run of e55dbfd, with the same decks and figures and the records of the retention-current attempts added, took 56.9 minutes (3413 s) and 391.5 core-minutes, with macro runs of 22.8 to 27.6 minutes. The CI run of da4920a, with CE held low in read_split's retention cycle and otherwise the same decks, took 52.3 minutes (3138 s) and 356.7 core-minutes, with macro runs of 21.1 to 25.3 minutes, so the machine's load moves the same decks by about 12%. Met: the 60-minute aim on this machine in all three runs, and the 360 core-minutes in the run of da4920a alone. Not met: the 20 minutes a macro run.

### The CI run of 1e5080f

The CI run of 1e5080f, whose circuits, decks and configuration are those of da4920a, ran on a clean clone on a host of 8 cores at 2.0 GHz and took 158.0 minutes. Every bench that ran to its end on decks unchanged since the CI run of 44ec5da was 2.2 to 3.9 times slower than there: wm 271.3 core-minutes against 90.1, snm 47.8 against 21.4, offset with its planted fault 22.0 against 6.8, addressing 38.0 against 11.8, pulse 5.5 against 1.4 and ctrl_flow 3.5 against 1.2. All nine macro runs passed the bench's 60-minute time-out, the power run its 30 minutes and the model bench its 10 minutes, so signoff gave no value for the fourteen rows that they carry, nor for the stretch row pattern_0v7, and ended in SIGNOFF FAIL for sram10t. The addressing run and every other bench ended within their time-outs with no miss but the pending retention current, and sram_array ended in SIGNOFF PASS. At about three times the 356.7 core-minutes of the run of da4920a, an estimate from these ratios and not a run, the benches would need some 1000 core-minutes, over 120 minutes of 8 cores even without time-outs, so a run on such a host cannot land within the 120-minute cut. Not met: the 120-minute cut and the bench time-outs on such a host.

### Where a wm run and a power run spend their time

A nominal wm run at tt (1ea279a circuits, ngspice's resource report) took 10.3 s: 2.3 s of parsing and subcircuit expansion, because every kit device is a subcircuit with its own mismatch parameters, and 8.0 s of matrix load in 8.7 s of analysis. Of its 1977 Newton iterations, the transient's operating point (gmin stepping) took 201, the first write 375 (86 accepted and 21 rejected points), the low phase and the second write 730 (117 and 28), the butterfly's operating point 205 and its 82-point sweep 265. Every sample of a check set of three a corner kept code 1 in one trial, so no cycle is simulated that the figures do not use. Source stepping for the transient's operating point took it from 319 to 194 iterations on one tt sample but failed at all three ss_cold samples ("source stepping failed", then "Transient op failed"), and spice3 gmin or source stepping with fixed steps was slower or failed, so the deck keeps gmin stepping. Merging load devices was not tried, because the kit draws each device's mismatch in instance order and every later draw would move. The wm deck is unchanged but for the two printed figures wwl_width_ns and t_flip_max_ns, which left code, VDDC, margin and Newton iterations equal in fifteen samples (three a corner).

The power run (tt, 0.9 V, 50 MHz) took 23,218 iterations over 3965 accepted and 974 rejected points, 831 s of its 947 s of analysis in matrix load, and everything before 250 ns (reset, calibration and two warm-up cycles) precedes its window. With a 2 ns step limit in place of 0.5 ns, reset released at 5 ns in place of 45 ns (the controller's reset is asynchronous, so calibration starts at the first CLK rise) and 8 calibration cycles in place of 10, it took 21,716 iterations and 750.5 s against 956.7 s under the same load, with 156.20 uW against 156.42 uW and READY 40 ns earlier at code 1; a 5 ns step limit saved nothing more and moved the figure by 0.7%. These runs had the wire loads of sram_core and ctrl_timing and the delay line, so 156 uW is not the figure of any one commit; the CI run of 8ff7482 gives 156.2 uW.

### The bench's clock edges

The saved steps of the timer runs put the bench's clock path at the head of the nodes that move most in a step, so the clock source's edges were tried on an 800 ns window (reset, calibration and the first writes) of the tt random-word deck of ef7f0c6, extracted array, beside four macro runs on the machine:

| Clock source | Newton iterations | Accepted points | Rejected points | Analysis (s) |
|---|---|---|---|---|
| pulse with 200 ps edges, as in the benches | 16,766 | 3210 | 964 | 400.9 |
| pulse with 1 ns edges | 18,204 (+8.6%) | 3275 | 1177 | 408.4 |
| a smooth square wave without breakpoints, vdd/2 (1 + tanh(70 sin(2 pi t / T))) | stopped with timestep too small at 138.2 ns | | | |

Slower edges keep the buffer in its switching region longer, and a source without breakpoints lets a step run into the edge, so neither cuts the points. The benches keep the 200 ps edges through 100 ohm.

### Where the CI run of 774ddcc spent its time

signoff starts the runs in the order of the rows, the specification's first, and own rows after them. Eight macro runs start together and end at 37.7 to 47.7 minutes; the ninth (sf_cold sample 2) starts when the first ends and runs until 82.5 minutes, while snm (41 to 50 minutes) and wm (50 to 75) fill the other cores. The offset runs take 75 to 76 minutes, power runs from 76.3 to 96.4, and the four addressing runs start at 78.4 to 82.3 and end at 94.8 to 98.2. The planted faults then take the machine for 3.2 minutes, side by side on two threads each. A macro run simulates calibration and 64 pattern cycles, about 3 us, and its cost is the number of devices times the Newton iterations: perf on 40 s of a tt run (revision 1a3e3b1) put about three quarters of the time in the PSP model's code, its evaluation, its maths library calls and its Jacobian loads, and ngspice's own count for the tt run of the CI of 866381a gives 2359 s of its 2673 s of analysis to loading the matrix, over 53,858 Newton iterations at 12,276 time points. An iteration takes about 44 ms of analysis with eight runs on the machine (the first 1.3 us of the tt deck of 866381a, 23,373 iterations in 1031 s) and about 26 ms with the run alone (the first 1.2 us of the tt deck of f0b75b0, 24,125 iterations in 624 s of CPU).

The CI run of a8b766c, with the same decks but for the offset bench's parameter clean-up, took 109.6 minutes (6578.5 s) for 784 core-minutes, its macro runs 43.1 to 49.7 minutes and its wm runs 18 to 36 s, so the machine was about 7% slower then. The CI run of 866381a took 119.8 minutes for 808 core-minutes, with the same decks except the offset search, whose 500 runs took 22.1 core-minutes there and whose rerun for the planted sense amplifier fault set the last 11.5 minutes. The faster search (below) took 10.2 minutes off the whole run. The same benches took 479 core-minutes in the CI run of af9f8af (72.4 minutes in all, macro runs of 25.6 to 29.7 minutes, wm runs of 10 to 16 s). Every bench is slower on this machine, by 1.4 to 2 times, the benches whose circuits and decks did not change too. Run side by side after the CI of 866381a, one nominal wm run at tt took 28.4 s at af9f8af and 19.8 s at 866381a, and one macro run at tt took 42.1 minutes at af9f8af and 39.5 minutes at 866381a, started together beside four to seven other runs. The decks are therefore not the cause, and the difference is read as the machine's speed. The nine macro runs on eight cores set a floor of two macro runs back to back, 82.5 and 89.9 minutes in the CI runs of 774ddcc and a8b766c, so the budget needs cheaper macro runs, and the simulator settings that would give them stop the integrator at the cold corners, while the settings that hold those steps cost more than the looser ones save. A scheduling model of these runs shows that the power run and the four addressing runs, which start only after the 1500 snm, wm and offset runs, also set the end, so a budget of 75 minutes needs the macro, addressing, wm and power runs all a quarter to a half cheaper.

### Offset search parsed the circuit again in every trial

The offset bench set each trial's split with alterparam and reset, and ngspice's reset reads the whole circuit again, so each of the twelve trials spent about 0.1 s in parsing and its operating point before a 15 ns transient that ran to its end after the latch had decided. One run took 2.3 s alone on the machine (ss_cold sample 1). signoff reruns the 500 offset runs on two threads for the planted sense amplifier fault after the spec, and in the CI run of 866381a they set its last 11.5 minutes.

Fix: each trial moves RBL's source with alter, which keeps the sample's mismatch, and two stop conditions end a trial once SA, SAB, Q and QB all sit beyond 10% and 90% of the supply, one way or the other. Eight copies of CI decks of 866381a (all five corners) then took 0.71 to 0.99 s alone on the machine and printed the same offsets to the last digit, and `signoff sim signoff/sram10t.toml offset --corner ss_cold --samples 100` at a8b766c gave the same sigma, 8.060 mV. In the CI run of a8b766c one of the 500 samples (ff_hot sample 6) moved by one search step, from -15.186 to -15.283 mV, which we read as a trial that close to the offset falling the other way now that each operating point starts from the last trial's solution in place of a fresh parse (not tested apart), and the ff_hot sigma went from 9.166 to 9.168 mV. The 500 runs took 6.9 core-minutes in place of 22.1, and the planted faults 3.3 minutes after the spec in place of 11.5.

### Simulator settings tried on the macro and wm decks

Copies of the CI decks of 866381a, changed one setting at a time. The macro runs are the first 1.3 us of the tt deck (reset, calibration, the sixteen checkerboard writes and seven reads), seven side by side with one wm run beside them:

| Change | Time points | Rejected | Iterations | Analysis (s) |
|---|---|---|---|---|
| none | 5278 | 1094 | 23,373 | 1031 |
| xtrtol 7 in place of 4 | 3880 | 619 | 19,162 | 829 |
| abstol 1e-10 | 5274 | 1093 | 23,243 | 1044 |
| step limit 4 ns in place of 2 ns | 5121 | 1095 | 22,961 | 1027 |
| reltol 2e-3 | stopped, timestep too small at 229.0 ns | | | |
| reltol 2e-3 and abstol 1e-10 | stopped, timestep too small at 149.1 ns | | | |
| method=trap | stopped, timestep too small at 750.3 ns | | | |

xtrtol 7 moved every read timing by at most 54 ps and the bitline levels at SAE by at most 9.4 mV, but it is the setting that stopped the cold corners (see Timestep stops with the new pulse line), so the macro benches keep 4.

On the wm deck (tt sample 1 and sf_cold sample 22, and for itl4 also sf_cold samples 16 and 17, ss_cold 5, ff_hot 9 and fs_hot 3):
- itl4 of 10, 20 and 40 gave the same iteration counts in all seven samples, so no time point needs more than ten Newton iterations and the rejected points are truncation-error rejections.
- vntol 1e-4 took 3.4% (tt) and 8.9% (sf_cold) of the iterations out and moved the margin by 0 and -0.26 mV.
- A 2 ns step limit in place of 1 ns took 0.7% and 14% out and moved the margin by -0.10 and +0.70 mV.
- Butterfly steps of 40 mV moved the tt margin from 385.41 to 378.46 mV and were dropped.
- The butterfly's cold operating point takes 218 Newton iterations at tt and 703 at sf_cold sample 22, of 1940 and 2475 in the run. Without the nodeset on the forced cell's QB (which points the other way once Q is forced low) it takes 534 at sf_cold and the same 218 at tt, and still needs gmin stepping.

None of the wm changes was taken, because each changes every one of the 500 sign-off runs and none was run over them, and trtol 20 had passed single samples before it stopped two of twenty (see Timestep stops in the wm bench with trtol 20).

xtrtol 7 was tried again on whole macro decks of a8b766c (ss_cold, sf_cold and its samples 1 and 2, each with and without wire loads, eight runs side by side), because the cell, stress and replica have changed since it last stopped. It still stops with timestep too small at sf_cold (784.9 ns) and in sf_cold sample 2 (341.8 ns), and with 2 fF of estimated wire load on every net inside ctrl_pulses at sf_cold sooner, at 182.0 ns, each 1.8 to 4.9 ns after a CLK rise of calibration. ss_cold and sample 1 ran through, with 0 bits at code 1, access 5.632 and 3.501 ns and least splits 474.9 and 225.4 mV (5.602 and 3.484 ns, 477.4 and 225.6 mV in CI), in 49,576 and 49,434 Newton iterations against 58,220 and 59,861 in CI, 15% and 17% fewer; with the wire loads they also ran through (5.628 and 3.479 ns), and so did sample 2 (code 2, 0 bits, 3.559 ns), while the nominal sf_cold run stopped. Sample 2, run again to the stop with every node saved, stops in a calibration read: in the last accepted step (0.265 ns) REN went from 0.03 to 0.45 V while RENN fell, and no step after it converged, down to 2.5e-21 s. The middle nodes of the unselected write-word-line NAND3 gates (rd_nand3, node n2) sit at -0.16 to -0.18 V from about 200 ns on, where only leakage reaches them. What keeps Newton from converging at any step after such a step is not found, and it is where a cheaper macro run would have to start.

## Write timers in place of the delay line

We built the write timing from two timers in place of the seven-stage delay line (revisions 6399c1c and 8c05f96). Each timer is an inverter whose pull-down is one long NMOS (0.3/2.0) discharging a MIM capacitor (3.6 by 3.6 um for the assist lead, 6.5 by 6.5 um for the word-line pulse) into a kit inverter, so a write has two slow edges where the line had some thirty fast ones, and the delay follows an NMOS saturation current as the cell's write through its access device does. AEN ran from CLK rise to the second timer, WEN from the first timer to the second timer plus one buffer, and STRESS as before.

In the pulse bench (row 0 of sixteen cells with their drivers, assists and column loads, and the estimated line loads across the columns, schematic periphery, extracted cell) the timers kept the sequence at every corner and crossing, and their stressed-write pulse outlasted the slowest of sixteen cells' flips by 3.19 ns (ff_hot) to 6.41 ns (ss_cold), against 3.39 to 5.69 ns for the delay line (run of 8ff7482). Over twenty mismatch samples at sf_cold and twenty at ss_cold the least margin was 3.39 and 5.66 ns, the slowest flips 1.50 and 2.37 ns. At the crossings it was 4.18 (fs_cold) to 5.31 ns (ss_cold with best-case passives), with the header back on 0.33 ns ahead of the word line's fall at ff_hot with worst-case passives. The pulse generator drew 452 fJ a write cycle from its own supply at tt and 0.8 V, against 538 fJ for the delay line, and 573 against 689 fJ at 0.9 V, the supply of the active power row.

The macro runs did not carry the timers. At the CI settings (xtrtol 4, gear of order 2, itl4 40, rshunt 1e12, vntol 1e-4) the random-word case stopped with timestep too small at tt (308.6 ns), ss_cold (313.4 ns), ff_hot (945.9 ns) and fs_hot (508.6 ns), each 6 to 13 ns into a write; only sf_cold ran through (8c05f96, extracted array). A copy of the ss_cold deck run again with every node saved shows the cause. ngspice took steps of 1.2 ns along the timer's ramp, which falls at constant current and so gives the truncation error nothing to hold the step by. One such step carried the inverter into its switching region (EXPIRED from -0.002 to 0.184 V), the next took EXPIRED to 0.617 V and the AEN gate's inner node from 0.804 to 0.264 V, and no step after it converged, down to 2.5e-21 s.

Attempts, each on copies of the decks of 8c05f96 with the extracted array:
- A feedback NMOS on each timer node, turned on by the inverter's output, to snap the crossing. The ss_cold copy ran past 313.4 ns but stopped at 552.3 ns in the same way (EXPIRED from -0.001 to 0.179 V in a step of 1.13 ns). A tt copy stopped at 147.9 ns, and again at 147.9 ns with the MIM capacitors replaced by ideal ones, so the MIM model's series resistor is not the cause. The wm bench at sf_cold, which runs at xtrtol 7 with a 1 ns step limit, stopped at 50.9 ns, and the pulse bench, at ff_hot and fs_hot at 0.9 V (supplies that no row runs there), stopped at 23.7 and 69.2 ns. Dropped.
- ngspice's defaults (xtrtol 7, no itl4, rshunt or vntol, gear of the default order), without the feedback. tt, ss_cold and both sf_cold mismatch samples ran through with 0 bits (access 2.484, 5.707, 3.295 and 3.434 ns; codes 1, 1, 2 and 2), but took 98,543, 107,241, 112,357 and 111,127 Newton iterations over 26,460 to 29,380 time points, 7465 to 8260 of them rejected. The delay line at the CI settings took 64,431 iterations over 15,569 points (3876 rejected) at tt, with the same wire loads, side by side on the same machine: 2213 s of analysis against 2751 s for the timers. On a 700 ns tt window with the feedback, gear of order 2 alone gave the same counts as the defaults (21,485 iterations), vntol 1e-4 took 5% out, and xtrtol 4 with order 2 stopped at 147.9 ns. chgtol 1e-15 with the defaults took an ss_cold window to 1200 ns in 74,140 iterations against 41,882.
- A step limit of 0.5 ns at the CI settings, so that no step can cross a timer's threshold. The tt window with the feedback ran through 450 ns (8438 iterations), but the ss_cold copy of the timers without it stopped at 233.6 ns.

So no setting tried both carries every run and costs no more than the delay line: the CI settings stop, and the settings that carry the runs cost half as much again, which puts two macro runs back to back near 100 minutes. The delay line stays as signed off, and the pulse bench and its rows now guard it. What keeps Newton from converging after the step is not found. The saved steps of the ss_cold window (380 to 553 ns, 631 accepted steps, 146 a cycle) also show that the write timing is not where most of a cycle's points go: the node that moved most in each step was the bench's clock path (its source, the 100 ohm resistor and the clock buffer) in 108 steps, ctrl_pulses' CLKD inverters in 84, the timers in 49, and the rest spread over WEN, AEN, the decoder and the latches. A cheaper macro run has to start at the clock edges.

## Timestep stops with the new pulse line

The CI run of fecb294 (line started by WR and cleared by CLKD, assist units with m), stopped once the macro runs had ended, ran through at tt, ff_hot, fs_hot and tt at 0.7 V (which had stopped at 310.8 ns before), but stopped with timestep too small at sf_cold (1864.95 ns) and at ss_cold (2226.82 ns), both 5 to 7 ns after the CLK rise of a write, inside the pulse line's ripple.

A copy of the sf_cold deck with a shunt of 1e11 ohm stopped earlier, at 504.945 ns, 4.9 ns after a write's CLK rise, and a rerun of it that saved every node shows the step: in the last accepted step (0.26 ns) the and2 output IN4 went from -0.084 to 0.723 V while WEN rose, and no step after it converged. We read it so: the output of a small gate carries less charge than chgtol (10 fC), so the default truncation-error test, with trtol overridden to xtrtol = 7 by the A devices, does not hold the step on its edge. This reading was not tested apart from the xtrtol run below.

Attempts, each on a copy of a CI deck:
- rshunt of 1e11 (sf_cold): stopped earlier, at 504.9 ns.
- gmin of 1e-10 (sf_cold): stopped at the same 1864.95 ns.
- The old ungated chain started by WR alone, so that only read cycles are quiet (sf_cold sample 1): stopped at 2701.74 ns.
- xtrtol of 4 in place of 7 (sf_cold): ran through, 0 bits at code 1, access 2.146 ns, least split 223.3 mV, in 39.5 min of wall time on a machine loaded with eight runs.

The macro benches now set xtrtol to 4. In the CI run of bb16635 all nine macro runs (the 0.7 V stretch run included) and the four addressing runs ran through, in 32.9 to 38.0 min and 15.0 to 15.3 min; the fs_hot, ff_hot and tt runs had taken 26.7 to 28.7 min at xtrtol 7 in the stopped run.

Later attempts to take back time from xtrtol, each on a copy of the tt or cold macro deck of f0b75b0:
- The first 1.2 us of the tt run (calibration, the sixteen checkerboard writes and five reads) took 624 s of CPU at xtrtol 4 (5452 time points, 1056 of them rejected, 24,125 Newton iterations) and 510 s at xtrtol 7 (4134 points, 617 rejected, 19,779 iterations), alone on the machine.
- A step cap of 5 ns in place of the 1 ns that `tran 1n` implies, so that the quiet low phases take longer steps: stopped with timestep too small at tt, at 460 ns with xtrtol 4 and at 149 ns with xtrtol 7. A rerun of the second that saved every node shows the same kind of step as above: 0.2 ns steps while TAP7 rises in a calibration write, in which the nand3b inputs of WEN and STRESS swing from 0.85 to 0.14 V and STRESSC from 0.84 to 0.19 V in one step, and no step after it converged.
- xtrtol of 6 (`signoff sim signoff/sram10t.toml macro --corner ss_cold,sf_cold`): stopped at 226.8 ns (ss_cold) and 224.9 ns (sf_cold), in the first calibration writes. The ss_cold stop, rerun with every node saved, comes while TAP3 drives IN4 up (from -0.02 to 0.71 V in one 0.25 ns step), with the write driver stack nodes N0 at -0.23 V and the decoder NAND internal nodes at -0.15 V.
- Looser vntol (1e-5) and abstol (1e-10) with chgtol 1e-15: 13,669 time points and 1329 s for the same 1.2 us, twice the baseline, so the charge tolerance, not the node tolerances, sets the step count.

xtrtol stays at 4. What makes the pulse line's edges stop the integrator at any looser setting is not found yet, so the macro runs keep their 33 to 38 minutes in CI.

## Controller synthesised with no clock period

The first ORFS run of sram_cal_ctrl reported a clock period of 0 in synthesis, because our constraint.sdc set the period in a variable of its own name while the flow's synthesis step reads `clk_period` from the SDC. The SDC now sets `clk_period`, and the flow reports the 20 ns clock in every step.

## OpenROAD stopped in the controller's report script

report.tcl segfaulted in `sta::max_fanout_violation_count` when it ran on the freshly loaded odb and SPEF before any timing had been asked for. The script now takes the setup and hold slacks first, which brings the timing graph up, and counts the slew, capacitance and fanout violators after them.

## READY found at the start of the power and recalibration runs

Under `uic` the bridges and the routed controller's outputs start at mid-rail, so the first search for READY in the power bench found a rise at 0.1 ns, and the recalibration run found READY's fall at 0.02 ns. The power bench now searches for READY after RST_N's release, and the recalibration run searches for READY's fall after its first rise.

## Comparisons in ngspice's control language

ngspice misread `<` and `>` in an `if` of the power deck's control block, so the test of READY against the start of the external port did not decide as written. The decks now use `lt` and `gt`.

## Icarus dropped the controller bench's assignments

In tb/ctrl_tb.sv, nonblocking assignments made inside automatic tasks never took effect under Icarus 13, so the stimulus that those tasks drove did not reach the controller. The bench's tasks are now static, and every case then passed.

## Model's drift record crashed Icarus

`make model_records` stopped the drift record at every corner with exit -11 (a segmentation fault in vvp), while the other three records ran. The drift task passed an element of a dynamic array, declared inside the automatic task, as the output argument of calibrate(). A module that does only this crashes Icarus 13.0 in the same way, and it runs with a fixed-size local array or with the dynamic array declared in the module. The old drift record with only that call changed ran through.

Fix: calibrate() returns the code into a scalar, which the task copies into its array. The record now also prints the least and greatest kept code at each calibration point.

## Model's failure record repeated one temperature

At ss_cold, sf_cold, ff_hot and fs_hot the failure record was taken at the reference temperature, at -20 C and at 85 C, so the reference rows appeared twice and 27 C was missing. It now runs at -20, 27 and 85 C at every corner.

## Macro bench run time and access on every read

### Where a macro run spends its time

The CI runs of af9f8af took 25.6 to 29.7 minutes a macro run. The tt deck of 2dec1b0 (extracted array, schematic periphery, nominal) was profiled with ngspice's resource report, on a copy that also wrote its saved nodes. It ran 1824 s of wall time on this machine with four to seven other runs beside it and gave the CI figures again (0 bits, code 1, access 1.783 ns, split 253.17 mV).

| Counter | Whole run (2.96 us, 74 cycles) | First 800 ns |
|---|---|---|
| Time points | 13,805 | 3523 |
| Rejected | 2618 (19%) | 679 |
| Newton iterations | 60,215 (4.4 a point) | 15,548 |
| Matrix load | | 88% of the analysis time |
| Factor and solve | | 9% |

The device load is the cost, so the figure of merit is the Newton iteration count. The window run with itl4 at 20 in place of 40 made exactly the same points and iterations, so no time point at tt needed more than 20 iterations: every rejection is a truncation-error rejection, and no time goes into failed Newton solves.

The accepted points of the whole run fall as follows (a cycle has 151 on average, 148 in reads and 152 in writes):

| Part of the cycle | Points a cycle | What happens |
|---|---|---|
| 0 to 6 ns after CLK rise | 70 | clock tree, decoder, word line, bitlines, SAE, latch, Q, and in writes the pulse line and assist |
| 6 to 20 ns | 14 | nothing, steps at the 1 ns limit |
| 20 to 25.5 ns (CLK fall) | 50 | precharge, latch reset, port launch |
| 25.5 to 40 ns | 15 | nothing, steps at the 1 ns limit |

Three breakpoint clusters from the bench's bridges each cut the step to a few ps and cost about five points while it grew again: the stimulus's port at 1.1 ns after CLK fall, the same port passed through the controller's mux 1.1 ns later (it went out through a DAC bridge and came back through an ADC bridge), and chk, launched at the read's CLK rise, 1.3 ns into every read. The points at the step limit cost little, because they converge in two or three iterations.

Single changes on the first 800 ns of the tt deck (reset, calibration and ten pattern writes):

| Change | Time points | Iterations |
|---|---|---|
| none | 3523 | 15,548 |
| vntol 1e-4 in place of 1e-6 | 3519 | 14,981 (-3.6%) |
| step limit 2 ns in place of 1 ns | 3310 | 15,194 (-2.3%) |
| itl4 20 in place of 40 | 3523 | 15,548 |
| port inside the Icarus image, chk at the launching fall | 3437 | 15,188 (-2.3%) |

The port change saves more over a whole run than in this window, which holds only ten pattern cycles and no pattern read.

Fix, in the bench alone:
- The stimulus drives the controller's external port inside the Icarus image, so the core port changes once, 1 ns after CLK fall, as the controller's own outputs do in calibration.
- chk is launched with the read at the CLK fall before it, together with the port.
- vntol is 0.1 mV and the step limit 2 ns.

The changed bench (189e02a, `signoff sim signoff/sram10t.toml macro --corner C --samples 0 --at vdd=0.8 -j 1`, extracted array, schematic periphery) ran through at the corners that stopped before, with no timestep stop. Sample 2 at sf_cold was run outside signoff from the sf_cold deck with the mismatch libraries and seed 2, as signoff writes it. The wall times are from this machine with four to six other ngspice runs beside each.

| Run | Bits | Code | Access (ns) | Split (mV) | READY (ns) | Wall (min) | Points | Iterations |
|---|---|---|---|---|---|---|---|---|
| tt, 2dec1b0 | 0 | 1 | 1.783 | 253.17 | 361.549 | 30.4 | 13,805 | 60,215 |
| tt | 0 | 1 | 1.801 | 258.50 | 361.548 | 30.8 | | |
| sf_cold | 0 | 1 | 2.132 | 217.82 | 361.596 | 32.3 | | |
| ss_cold | 0 | 1 | 3.708 | 258.98 | 361.746 | 34.5 | 12,217 | 55,842 |
| sf_cold, sample 2 | 0 | 1 | 2.410 | 122.22 | 361.560 | 34.9 | 12,867 | 56,915 |

Against the CI run of af9f8af the access times moved by 1.0% (tt), -0.7% (sf_cold), 0.8% (ss_cold) and -0.7% (sample 2), and the least splits by 5.3, -5.4, 3.1 and -0.4 mV. A read bitline falls at about 0.6 V/ns, so 5 mV is 8 ps of the interpolated SAE crossing. The tt and sf_cold runs printed only the short resource report.

The bench changes did not show in the wall time: the tt run took 30.8 minutes against 30.4 for the old deck on the same loaded machine, and the run-to-run spread of CPU time on this machine is about 15% (the same 800 ns deck took 442 and 515 s). The saving that the window runs show is a few percent of the iterations, far from the 15 minutes aimed at, and the macro runs stay above 25 minutes when the machine is loaded.

With all three changes the first 800 ns of the tt deck take 3193 time points (655 rejected) and 14,096 iterations, 9.4% and 9.3% fewer than the old deck's 3523 and 15,548, and 482 s of analysis time against 442 s, another sign that the load on the machine sets the wall time as much as the deck does.

The levers left are the truncation tolerance and the device count, and neither is the bench's. xtrtol at 4 in place of 7 costs about a quarter more points (see Timestep stops with the new pulse line), and the bench's own devices are 196 of 4763 (kit buffers on the inputs, the clock and the Q loads).

### Access passed at 0 ns when no read changed every bit

The access measure took a read only if all sixteen Q outputs changed, and printed 0 ns when no read did. A read sequence whose words share bits gave reads_measured = 0 and t_access_ns = 0, which the access row (at most 12 ns) passes.

Fix: each read's access now runs from RWL to the later of every StrongARM decision (sa or sab falling through mid-supply) and every Q crossing before the read is judged, the last crossing where a Q crosses more than once. The latch decides in every read, so every read gives a figure. A read in which some latch does not decide gives none, and the run then prints no t_access_ns, so the row fails. The searches for the two latch outputs, one of which never falls in a read, are on the bench's may_fail list beside t_flip. Reads are found as CLK rises with chk high a quarter period later, which holds for chk launched at the rise (recalibration stimulus) or at the fall before it (the macro and addressing stimuli). A read is now judged 0.5 ns before CLK falls at the bench's clock node, where it was judged 0.5 ns before chk fell, about 0.55 ns after CLK fall.

On the saved raw file of the profile run the new measure gives the same 1.783 ns and 32 reads, because in the checkerboard every Q changes after its latch has decided.

The repeat-bits case (tests/cases/macro_repeat_bits.sp, `make macro_repeat_bits` at 189e02a, tt, 0.8 V, extracted array) writes the row number into every nibble of rows 0 to 15 and reads rows 0, 0 and 1 to 7, so each read changes no bit or four to twelve bits of Q, and the old measure would have measured none of its reads. It gave 0 bit errors, 9 of 9 reads measured and an access of 1.766 ns (least split 264.9 mV, 15.3 minutes), against 1.801 ns in the pattern run of the same revision. No row reads this bench.

### Read figures from a run that ended early

A run that stopped before its last read still printed bit_errors = 0 and split_min_mv = 1000 (the start value), beside a failed strobe search. The failed search voided the run, but a bench whose rows read these figures should not print them. A run that finds fewer reads than it made now prints neither, and no access time.

## Calibration stress

### Stressed write passed at code 0 everywhere

With the 0.15/0.28 pull-ups and 0.30/0.18 access devices, the 0.2/0.13 follower took only 26 to 60 mV out of a write margin of 355 to 389 mV (seventeenth cell's butterfly with and without the stress, 0.8 V, nominal), so code 0 passed at every corner and calibration kept code 1 in every run. The stress had been set for the earlier, weaker cell.

Fix: the follower is 0.8/0.13. It takes 100 to 213 mV over the five corners, against the 76 mV that the array's weakest cell needs (Calibration stress). Code 0 still passes at 0.8 V, which is expected of a cell with this much margin.

### Fixed-code wm runs void below 0.6 V

At sf_cold and 0.6 V the first write's word line rose 26 ns after CLK, after the 20 ns high phase of the 25 MHz clock. The run stopped at its CLK-fall check with no word-line pulse, its measures of the pulse failed, and signoff voided it. The write Vmin runs use a 1 MHz clock for that reason. At 1 MHz the word line still does not rise within the high phase at 0.45 V (sf_cold) and 0.40 V (fs_cold), and `make stress_vmin` first stopped there with no verdict. Each corner's range now ends above that supply, and a run without a verdict still stops the table.

### Bitline level read where the cell feeds it

The first level printed by the wm bench was the low bitline with Q forced to the supply, 132.6 mV at tt without any stress, because the access device then drives the cell's current into the bitline. The bench now prints the level with Q forced to 0, where the access device carries no current and only the follower and the stack set it.

### Timestep stops in the wm bench with trtol 20

To cut the wm bench's cost, trtol was raised from 7 to 20, which took 40% of the transient's time points away and moved the margin by at most 1.2 mV at tt and sf_cold. In 20 fixed-seed samples at sf_cold, samples 16 and 17 then stopped with "timestep too small" in the first write, at 7.02 ns on the bench's clock buffer and at 5.52 ns on its input. The same samples run through with trtol 7.

Fix: trtol is back at 7. The longer steps let a gate edge jump far enough that Newton fails, which is the stop met before on this kit, and 500 samples in CI leave no room for it.

## Read split

### Least read split at 100 mV in the sf_cold mismatch sample

The macro's least read split at SAE was 223.3 mV in the nominal sf_cold run but 100.49 mV in the first fixed-seed mismatch sample and 122.7 mV in the second (CI run of af9f8af, extracted array, code 1). The first sample was run again outside signoff from signoff's own deck at 2dec1b0, with a `write` added and the replica nodes saved, and gave 100.491 mV again. The instance parameters of every read stack were printed from the same netlist and seed.

The worst read is the 14th (row 13, a one, so RBL falls), column 7. At SAE its RBL was at 0.664 V against 0.531 V in the nominal run, while RBLB was at 0.764 V in both runs (0.5 mV apart). The access device of that read stack has a delvto of +99.7 mV (3.6 sigma of the kit's 27.9 mV for 0.15/0.13 um), and its data device -4.1 mV. Over all 512 read accesses of the sample, the low level's shift from nominal follows 1.18 mV per mV of the access device's delvto and 0.83 mV per mV of the data device's (R2 of 0.90), with a sigma of 43 mV. The other terms are small:
- Replica stacks and SAE path: the sample's four replica access devices sit at -20.3, +16.6, -21.1 and -24.5 mV, and SAE came 26 ps early on average over the 32 reads (3% of 0.84 ns), 6 ps early in the worst read.
- High side: every read bitline starts the read about 28 mV above VDD, pushed up when PRE_RN rises. In columns 1 to 14, where the high side is RBLB it then loses 48 to 91 mV before SAE, and where it is RBL 13 to 27 mV. The array puts RBLB of each column beside RBLB of its mirrored neighbour (3.94 fF of the 12.05 fF of extracted wire), and in the checkerboard that neighbour is the low side. The RBLB high side loses about 0.21 of the neighbour's fall (fit over 224 reads). This loss is the same in the nominal run, so it is not what the sample lost.

So the weakest read stack of the array sets the figure, and the replica, which averages its own four stacks, cannot track it. The only cure in the read path is a longer discharge before SAE.

Fix, in replica_bl: four stacks on against the load of three columns (48 stacks, three column wires, three dummy inputs and three precharge and equaliser copies), so the replica falls 4/3 as fast as a read bitline instead of four times. RWL to SAE at sf_cold went from 0.84 to about 1.4 ns. Variants on read_split at sf_cold (`signoff sim signoff/sram10t.toml read_split --corner sf_cold --samples 4`, extracted array) were compared by their mean split over the four samples: 298 mV as it was, 418 mV with two stacks on against one column, 413 mV with four against two columns, 477 mV with three against two, 523 mV with the chosen replica and 596 mV with three against three.

Added devices in replica_bl come before the array in the netlist, so a fixed seed gives the array other draws than before. The mismatch samples after the fix are therefore new draws, not the old ones with a new replica.

Macro runs after the fix (revision 25cd37f, extracted array, decks typed out by `signoff sim signoff/sram10t.toml macro --corner sf_cold --samples 2` and run with ngspice outside signoff, the mismatch samples with the kit's mismatch libraries and seeds 1 and 2 as CI runs them, ss_cold nominal with its corner's libraries):

| Run | split_min_mv | t_access_ns | bit_errors | cal_code | RWL to SAE (ns) |
|---|---|---|---|---|---|
| sf_cold sample 1 | 230.1 | 3.474 | 0 | 1 | 1.34 to 1.45 |
| sf_cold sample 2 | 226.1 | 3.557 | 0 | 1 | 1.50 to 1.56 |
| ss_cold | 473.9 | 5.587 | 0 | 1 | 2.36 to 2.43 |

Before the fix the same runs gave 100.5 mV at 2.287 ns, 122.7 mV at 2.428 ns and 255.8 mV at 3.678 ns (CI run of af9f8af). The ss_cold access grew by 1.9 ns while SAE moved by only 1.04 ns. The low side there ends at 0.21 V on average, and the rest is read as the latch deciding more slowly with one input that low, which was not checked on the latch's own nodes. The access stays within 6 ns, half the specification's 12 ns, by 0.41 ns.

In the new sample 1 the worst split (read 9, column 14) has its high side 143 mV down through the neighbour coupling, so that coupling, which the array's layout sets, is now as large a term as the weak stack.

### Timestep stops in the read_split mismatch runs

Three of the forty runs of `make read_split_mc` at revision 9681ab8 stopped with timestep too small in the second read, at 61.8 ns (sf_cold sample 14) and at 22.5 and 64.9 ns (ss_cold samples 6 and 8), with ngspice naming the clock buffer's input or its first stage. The deck ran with the default trtol of 7. Copies of the three decks were run outside signoff. itl4 of 40 with rshunt (the macro bench's cure) carried ss_cold sample 6 to the end but not the other two, and adding reltol of 1e-4 or gmin of 1e-10 to it did not carry sf_cold sample 14 either. trtol of 4 alone carried all three to the end. The bench now runs with trtol of 4, and its two CI samples at sf_cold read 356.6 and 380.6 mV (revision 3413e2a).

## Retention current of the array

The retention mode's limit on the array is 0.15 uA at ff_hot and 85 C. With both bitline pairs floating behind their off precharge devices the array draws 0.269 uA there (leakage bench at e47d8ef, extracted array with schematic precharge): 0.178 uA from the cell supply, 0.039 uA from the read precharge devices and 0.052 uA from the write precharge devices, with the floating read bitlines settled at about 20 mV and the write bitlines at 35 to 90 mV.

The cause is in the cell. At 0.6 V its two latch devices that are off leak 0.136 uA over the 256 cells, against 0.149 uA at 0.8 V, so lowering the supply buys little at 85 C. Each cell's write access devices add to that whatever the bitlines do. A write bitline at the supply leaks into the node that holds a zero (0.226 uA over the array), and a write bitline near ground takes current from the node that holds a one through an access device at zero gate voltage, which raises the cell supply to 0.178 uA. Three attempts were recorded, each a scratch variant of the leakage bench at ff_hot:
- Both pairs floating, the design: 0.269 uA.
- The write bitlines held by a source at 0.05, 0.1, 0.2, 0.3 and 0.6 V: 0.279, 0.294, 0.319, 0.341 and 0.401 uA. Above the level where they float, the zero-side access devices leak more than the one-side devices save.
- The precharge devices taken out altogether, the bound that a header in their supply could approach: 0.211 uA, all of it from the cell supply, with the bitlines settled at the level that the cells alone give them.

The row stays unmet with 0.269 uA and is listed in signoff/pending. A cell with longer access and pull-down devices, or a raised cell ground in retention, would lower the latches' own leakage, and either is a new design with its own review.

## Wake-up read ran after an unblocked read

The first version of the read_split wake-up case held CE high through its retention cycle. The bench drives the core directly, and the core gates only its precharge with RET, since the controller blocks CE, so the core read row 0 at the first CLK rise with no precharge. On the saved waveforms of the CI run of e55dbfd at ss_cold RWL0 is high from 24.2 to 39.3 ns, and the bitline that had to fall in the first read after RET (set to the supply at the start) was already at 0 V when RET fell, with the other at 0.22 V. The first read after RET therefore started with a split of the right sign, not the worst start that the bench was meant to give, and the wake figures of that run do not show that start.

Fix: the bench holds CE low while RET is high, as the controller does. On the new waveforms no word line rises before RET falls, and at RET's fall the line that must fall is at 0.82 V (ss_cold) and the line that must stay high at 0.28 V. The first read is still right in the first cycle at tt, ss_cold, ff_hot and sf_cold, every bitline is within 0.1 mV of the supply at the first rise, and the least split of that read is 460.8 mV at tt, 488.4 mV at ss_cold and 415.2 mV at ff_hot, the least of the three reads there (`signoff sim signoff/sram10t.toml read_split --corner tt,ss_cold,ff_hot,sf_cold --samples 2` on the tree of 2de9c8c with the fix, schematic periphery, extracted array).

## Whole-macro retention current

The whole macro in retention (core and routed controller as transistors, clock stopped low, ff_hot, 0.6 V) draws 2.77 uA, against 3.74 uA at 0.8 V with RET low (retention bench at e47d8ef). The array's 0.27 uA is a tenth of it. An operating point of the same circuit with a zero-volt source in each block's supply (scratch deck at e47d8ef; the write assists' figure there was spoiled by cells that the operating point left between their states, and is not used) puts 1.25 uA in the 355 kit cells of the controller, 0.41 uA in ctrl_timing's latches and pulse gates, 0.21 uA in the sixteen sense amplifiers, 0.12 uA in the row decoder and its drivers, 0.09 uA in the replica, 0.065 uA in the output buffers and 0.05 uA in the precharge devices. These are lv kit cells and devices at 85 C, and only a supply switch that cuts them off (which would lose the controller's state) would remove most of it. The figure is reported, on a stretch row held against the specification's 1 uA for the array at 0.8 V, and gates nothing.
