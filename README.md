# sram10t

sram10t is a 256-bit (16 words of 16 bits) single-port SRAM macro in 10T cells for the packet buffer of a battery-powered radio on IHP SG13G2. It runs from one supply of 0.8 to 1.0 V over -20 to 85 C and uses sg13_lv devices only. A write assist collapses the selected column's cell supply (VDDC) through a strong header, a weak keeper and binary pull-down units set by a 3-bit code. The macro calibrates that code itself at start-up: it takes the weakest code that writes and reads back row 0 under a stressed write, plus one step of guard, and then raises READY. Between bursts the system can hold the data in a retention mode: with RET high the macro takes no access and leaves its bitlines floating, the controller holds its state, and VDD may be lowered to 0.6 V (Retention mode).

```
            A[3:0] CE WE D[15:0] RET                   CLK RST_N RECAL
                  |                                           |
          +-------v-------------------------------------------v------+
          |  sram_cal_ctrl (SystemVerilog): start-up calibration,    |
          |  port mux, READY, CAL_FAIL, ACODE[2:0], RET hold         |
          +-------+------------------------------------------+-------+
                  | core port and RET, launched at CLK fall  | ACODE
   +--------------v---------+   +----------------------------v-----+
   | ctrl_timing            |   | 16 columns:  precharge           |
   | input latches, phases, |   |  write_driver  write_assist      |
   | REN WEN AEN PRE; RET   |   |  sense_amp (StrongARM + SR)      |
   | stops the precharge    |   +--+---------------+----------+----+
   +--+-------------+-------+      | WBL/WBLB      | RBL/RBLB | VDDC
      |             |              |               |          |
   +--v---------+ +-v-----------+  |               |          |
   | row_decoder| | replica_bl  +--+--- SAE -------+          |
   | 2x 2-to-4  | | 4 of 48     |  +----------------------------------+
   | NAND pre-  | | stacks on   |  | sram_array: 16 x 16 sram_cell10t |
   | decode     | +-------------+  +----------------------------------+
   +--+---------+                     ^ RWL[15:0] WWL[15:0]
      +-------------------------------+
```

## Results

Figures at 0.8 V unless stated. The array is the extracted layout (capacitance only) and the periphery is schematic, with estimated wire loads (doc/wire_loads.md); signoff prints "met on the schematic" for that reason. "CI" is the whole sign-off in `.ci/run` on a clean clone of revision 44ec5da, which ended in 58.4 minutes on 8 cores with SIGNOFF PASS for sram_array and SIGNOFF OPEN for sram10t, whose one failing row, the array's current in retention, is listed in signoff/pending. The CI runs of e55dbfd and da4920a printed the same figures, split_min_mismatch to within 0.03 mV. That revision adds the retention mode: RET's latch and the precharge gates in ctrl_timing, the controller's hold, and a retention in every macro run. The new devices change the order in which the mismatch samples are drawn, so the sf_cold samples are not the dies of earlier runs.

| Row (specification) | Limit | Figure | Run and source |
|---|---|---|---|
| Checkerboard and inverse after calibration, tt (pattern_tt) | 0 bits | 0 bits, code 1 kept, READY at 361.6 ns | CI, extracted array |
| Same, every corner (pattern) | 0 bits | 0 bits at tt, ss_cold, ff_hot, sf_cold and fs_hot, code 1 kept at each | CI, extracted array |
| Same, ff_hot at 1.0 V (pattern_vmax) | 0 bits | 0 bits | CI, extracted array |
| Same, two mismatch samples at sf_cold (pattern_mismatch) | 0 bits | 0 bits in both, code 1 kept in both | CI, extracted array |
| Stretch, tt at 0.7 V (pattern_0v7) | 0 bits | 0 bits, code 1 kept, access 4.62 ns | CI, extracted array |
| Seeded random words, distinct by row and by bit column, written to all 16 rows and read back in shuffled orders, ss_cold (own row pattern_addressing) | 0 bits | 0 bits, 16 of 16 reads measured, access 5.72 ns | CI, extracted array |
| Read access, RWL to the later of every StrongARM decision and every changing Q, worst of 32 reads (access) | 12 ns | 5.73 ns (ss_cold), 2.49 ns (tt), 3.23 ns (sf_cold), 2.04 ns (fs_hot), 1.42 ns (ff_hot), 0.86 ns (ff_hot at 1.0 V); 3.43 and 3.35 ns in the sf_cold mismatch samples; 32 of 32 reads measured in each run | CI, extracted array |
| Start-up without CAL_FAIL (startup) | 0 | 0 at every corner | CI, extracted array |
| Start-up with mismatch, sf_cold (own row startup_mismatch) | 0 | 0 in both samples | CI, extracted array |
| Least read split at SAE (own row split_min) | at least 100 mV | 413.6 mV (sf_cold) to 486.5 mV (fs_hot), 490.2 mV at 1.0 V | CI, extracted array |
| Least read split of the whole macro, two mismatch samples at sf_cold (own row split_min_mismatch_macro) | at least 100 mV | 243.5 mV (sample 1) and 207.5 mV (sample 2) | CI, extracted array |
| Least read split of three reads, the first out of retention, two mismatch samples at sf_cold (own row split_min_mismatch) | at least 150 mV | 329.0 mV (sample 1) and 342.6 mV (sample 2); 226.4 mV least of twenty samples at sf_cold and 238.3 mV at ss_cold (`make read_split_mc` at 3ce9258, without wire loads, doc/read_split.md) | CI, extracted array |
| Hold SNM, 100 samples a corner | mean minus 4 sigma at least 80 mV | 271.8 mV (goal hold_snm_m4s: least mean 306.4 mV at ff_hot, greatest sigma 8.66 mV at sf_cold) | CI, extracted cell |
| Half-select SNM at code 7's collapse, 100 samples a corner | mean minus 4 sigma at least 0 mV | 116.6 mV (least mean 168.0 mV at fs_hot, greatest sigma 12.8 mV at fs_hot) | CI, extracted cell |
| Write margin at the calibrated code, 100 samples a corner | mean minus 4 sigma at least 60 mV | 291.0 mV (least mean 354.3 mV at sf_cold, greatest sigma 15.8 mV at ss_cold); code 1 kept | CI, extracted cell, lumped columns with the line loads |
| Sense amplifier offset sigma, untrimmed, 100 samples a corner | 12 mV | 8.06 to 9.17 mV, the most at ff_hot | CI, schematic |
| Array retention leakage, ff_hot | 1 uA | 0.575 uA | CI, extracted array |
| Active power, 50 MHz alternating write and read, tt, 0.9 V | 250 uW | 163.8 uW, core and routed controller as transistors, code 1 kept by calibration | CI, extracted array, routed controller netlist |
| Model against transistors, read access, every corner | 15% | 6.42% worst (fs_hot); 5.10% tt, 6.29% ss_cold, 4.25% ff_hot, 4.12% sf_cold | CI, model against the extracted array |
| Controller's self-checking bench around the model | 0 errors | 0 errors in 28 cases, 12 of them with RET | ctrl_sim, logic simulation |
| Controller outputs unknown after reset | 0 bits | 0 bits | ctrl_sim, logic simulation |
| Controller setup slack, 50 MHz, slow Liberty (1.08 V, 125 C), 5% derate | at least 0 ns | 1.392 ns | ctrl_flow, routed layout with OpenRCX parasitics |
| Controller hold slack, fast Liberty (1.32 V, -40 C) | at least 0 ns | 0.100 ns | ctrl_flow, routed layout |
| Controller routing, antenna and electrical violations | 0 | 0 | ctrl_flow, routed layout |
| Controller derate, early and late | at least 5% | 5% | ctrl_flow |
| Write word line past the slowest flip of row 0's sixteen cells, calibration write, code 1 (own row write_pulse_margin) | at least 1 ns | 3.69 ns (ff_hot) to 6.58 ns (ss_cold); over the wm bench's 500 samples the word line outlasts the slowest flip by 3.46 ns at the least (ff_hot), the slowest flip being 2.61 ns (ss_cold) | CI, schematic periphery, extracted cell |
| VDDC within 10 mV of VDD before the word line falls (own row write_vddc_restored) | at least 0 ns | 1.20 ns (ff_hot) to 2.81 ns (ss_cold) | CI, schematic periphery, extracted cell |
| Write or assist pulse in a read or after CLK fall (own row write_stray_pulses) | 0 | 0 at every corner | CI, schematic periphery |
| CLK rise to the word line's fall at 50 MHz, tt, 0.9 V (own row write_in_high_phase) | 10 ns | 7.66 ns | CI, schematic periphery |
| Checkerboard written at 0.8 V, held through RET and the supply's ramps to 0.6 V and back, 256 bits read correct (own row retention_pattern) | 0 bits | 0 bits at tt, sf_cold and fs_hot, the two corners of least hold SNM at 0.6 V, and at ss_cold, ff_hot, 1.0 V, 0.7 V and both mismatch samples; the supply reached 600 mV in each (own row retention_supply_reached) | CI, extracted array |
| No word line rises while RET is high, CE high throughout (own row retention_wordlines) | 0 | 0 at every corner | CI, extracted array |
| Hold SNM at 0.6 V with the write bitlines at 0 V, 100 samples a corner (own rows retention_snm_mean and retention_snm_sigma) | mean minus 4 sigma at least 80 mV | 192.1 mV (goal retention_snm_m4s: least mean 229.4 mV at fs_hot, greatest sigma 9.32 mV at sf_cold); corner by corner the least are sf_cold (198.8 mV) and fs_hot (199.6 mV) | CI, extracted cell |
| Array current in retention at 0.6 V, both bitline pairs floating, ff_hot (own row retention_array_current) | at most 0.15 uA | 0.269 uA, not met: the cells' own leakage at 0.6 V and 85 C is above the limit, three attempts recorded; listed in signoff/pending | CI, extracted array |
| Whole-macro current in retention, clock stopped low, ff_hot (own stretch row retention_macro_current) | reported | 2.77 uA, of which the array 0.27 uA and the controller about 1.25 uA (Design failures, Whole-macro retention current); 3.74 uA at 0.8 V with RET low | CI, extracted array, routed controller as transistors |
| First correct read after RET falls, from the worst floating bitlines (own row wake_read_cycles) | at most 2 cycles; held to 1 | 1 cycle at tt, ss_cold and ff_hot | CI, extracted array |
| Lowest bitline at the first CLK rise after RET falls, from 0 V (own row wake_bitline_min) | at least 790 mV | 799.9 mV (ff_hot) to 800.0 mV | CI, extracted array |

The kit has no Liberty below 1.08 V, so the controller's timing at 0.8 V is taken from a transistor bench of the kit's cells: they are 3.30 times slower at 0.8 V and ss_cold than at the slow Liberty corner, and the routed design timed again with every cell delay scaled by that ratio leaves 2.28 ns of setup slack at 25 MHz, the macro's clock at 0.8 V, and -1.72 ns at 50 MHz, on the read-back compare from Q to READY (`make ctrl_delay_ratio` at 521c762, doc/controller.md). The macro is therefore clocked at 25 MHz at 0.8 V.

The calibration's stress is set so that a pass on row 0 leaves the specification's write margin on the array's weakest cell (doc/calibration.md). At 0.8 V code 0 still passes at every nominal corner, so the search decides where the cell is weaker: in CI's sf_cold mismatch sample 2, where calibration kept code 2; at sf_cold below 0.53 V in the write Vmin table (`make stress_vmin`); and at sf_cold with the stress followers widened from the bench (`make macro_stress` at e2add6a, code 7 kept, 0 bits).

The checkerboard and its inverse, run at every corner, write and read every cell at both values beside neighbours of the opposite value. They catch a stuck or unwritable cell, bit line or sense amplifier, a weak read of either value, and a row or data fault across the parity, such as a row aliased to a row of the other parity or two swapped neighbouring bits. They cannot see a row aliased to another of the same parity, as a fault on address bits 1 to 3 gives, or two swapped data bits or columns of the same parity, because the two hold the same data. The addressing run (benches/addressing.sp, at ss_cold) covers these: it writes sixteen seeded random words to all rows in a shuffled order and reads all of them back in another, and no two rows hold the same word and no two bit columns read alike over the rows. An aliased row then returns the later of two words on one of the two reads, at least 3 bits off, and two swapped bits or columns read wrong in at least two rows. python/sram10t/word_table.py checks both conditions, and a logic simulation of the stimulus against a plain array (tests/test_word_table.py) shows a same-parity alias and a same-parity bit swap passing the checkerboard and failing this run.

Three faults are planted in CI, each a patch applied to a copy. The sense amplifier's input pair at a tenth of its width is caught by the offset sigma row (21.16 to 21.57 mV). All 48 replica stacks turned on is caught by split_min_mismatch (117.7 and 116.6 mV in sf_cold samples 1 and 2). The recalibration request taken from RECAL's level in place of its rising edge is caught by the controller bench (14 errors). These figures are from the CI run of 44ec5da. The planted layout fault (the substrate ties left out) is caught by LU.b. The crossings of the ranges (slow and cold with best-case passives, fast and hot with worst-case passives, sf hot and fs cold) are in doc/crossings.md. Rows not met yet are listed with their reasons in signoff/pending.

The datasheet (doc/datasheet.md) has the ports, the timing and the main curves. The retention mode's plan, its review and its figures are in Retention mode, and the array's retention current, which misses the mode's limit, in Design failures (Retention current of the array). The recalibration run at sf_cold is in doc/recalibration.md, and the model, its records and the drift record are in doc/model.md.

## Commands

The main job, the whole macro at typical (calibration, then checkerboard and inverse):

    make macro

The tests (pytest on the measurement code, then `signoff run` whole on each configuration in signoff/):

    make test

The crossings of the ranges, kept out of CI (figures in doc/crossings.md):

    make crossings

The controller's flow, its routed netlist and its delay at 0.8 V (doc/controller.md):

    make ctrl_flow
    make ctrl_netlist
    make ctrl_delay_ratio

The recalibration run at sf_cold, kept out of CI (doc/recalibration.md):

    make recal_run

The calibration stress: the write Vmin of each fixed code at sf_cold and fs_cold, and the whole macro at sf_cold with the stress followers widened from the bench so that calibration keeps a code above 1, both kept out of CI (doc/calibration.md):

    make stress_vmin
    make macro_stress

Seeded random words written and read back in shuffled orders at the five corners, kept out of CI (doc/random_words.md). Its run at ef7f0c6 reached the last read at every corner with 0 bits, 18 of 18 reads measured and access from 1.43 ns (ff_hot) to 5.67 ns (ss_cold), extracted array:

    make macro_random

The read split of twenty mismatch samples at sf_cold and ss_cold (doc/read_split.md), and the whole macro at tt reading words that repeat bits of the word before, both kept out of CI:

    make read_split_mc
    make macro_repeat_bits

The model's parameter files at the five corners and its longer records (doc/model.md):

    make model_params
    make model_records

The datasheet's runs and plots (doc/datasheet.md, doc/plots/), which need matplotlib:

    make datasheet

CI runs `.ci/run`, which installs what it uses, builds the cell netlist, the drawn array and the controller images from source, and calls `make test`.

## Sign-off

The project needs the installed `signoff` command, which judges every row of the specification from the benches in signoff/sram10t.toml. The controller's flow needs the kit's stock OpenROAD flow scripts in FLOW_HOME, with OpenROAD and Yosys. Only a last line of SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that every failing item is on the list in signoff/pending, which CI prints.

## Benches

Times are from the CI run of 44ec5da on a clean clone (8 cores, this machine): each run's wall time from its netlist to its simulator log with the other runs beside it, and the bench's sum over its runs, planted-fault reruns included.

| Bench | Kind | Rows | Time a run | Runs in CI | Core-minutes in CI |
|---|---|---|---|---|---|
| macro | deck, whole macro with sram_cal_ctrl in d_cosim under Icarus, with a retention at 0.6 V between the inverse write and the inverse read | pattern_tt, pattern, pattern_vmax, pattern_0v7, pattern_mismatch, access, startup, split_min, startup_mismatch, split_min_mismatch_macro, retention_pattern, retention_supply_reached, retention_wordlines | 22.5 to 28.5 min | 9 | 231.2 |
| wm | deck and Python post, row 0 on ctrl_timing's pulse generator | write_margin_mean, write_margin_sigma | 8 to 16 s | 500 | 90.1 |
| snm | deck and Python post, hold at 0.8 V and at 0.6 V and three half-selects | hold_snm_mean, hold_snm_sigma, half_select_mean, half_select_sigma, retention_snm_mean, retention_snm_sigma | 1 to 5 s | 500 | 21.4 |
| model | command, block runs and a read of the extracted core, then the model under Icarus | model_access_agreement | 3.3 to 3.6 min | 5 | 17.1 |
| power | deck, core and routed controller at 50 MHz | active_power | 12.0 min | 1 | 12.0 |
| addressing | deck, the macro bench writing seeded random words to all rows and reading all back | pattern_addressing (own row) | 11.8 min | 1 | 11.8 |
| read_split | deck and Python post, three reads of the core, the first out of retention from the worst floating bitlines | split_min_mismatch, wake_read_cycles, wake_bitline_min (own rows) | 0.9 to 1.4 min | 5, and 2 for the planted replica fault | 8.1 |
| offset | deck, binary search | sa_offset_sigma | under 1 s | 500, and 500 for the planted fault | 6.8 |
| pulse | deck and Python post, row 0 written by ctrl_pulses, two normal and two calibration writes and a read | write_pulse_margin, write_vddc_restored, write_stray_pulses, write_in_high_phase (own rows) | 13 to 14 s | 6 | 1.4 |
| ctrl_flow | command, the kit's ORFS flow on two threads | ctrl_setup_slack, ctrl_hold_slack, ctrl_route_violations, ctrl_derate | 72 s | 1 | 1.2 of wall time, on up to 2 threads |
| retention | deck, core and routed controller at 0.6 V with RET high and at 0.8 V with RET low, clock stopped | retention_macro_current (own stretch row) | 44 s | 1 | 0.7 |
| leakage | deck, array alone, standby at the corner's supply, then retention at 0.6 V to 1 s | retention_leakage, retention_array_current | 17 to 18 s | 1, and 1 in sram_array | 0.6 |
| ctrl_sim | command, Icarus | ctrl_bench_errors, ctrl_reset_unknowns | under 1 s | 1, and 1 for the planted logic fault | 0 |

The benches took 402.3 core-minutes and the whole `.ci/run` 58.4 minutes (3502 s), within the 60-minute aim but over the 360 core-minutes and the 20 minutes a macro run. The CI run of e55dbfd, whose circuits, decks and figures are those of 44ec5da and which adds the records of the retention-current attempts, took 56.9 minutes (3413 s) and 391.5 core-minutes, with macro runs of 22.8 to 27.6 minutes. The CI run of da4920a, which holds CE low in read_split's retention cycle (Design failures, Wake-up read ran after an unblocked read) and prints the same figures but for split_min_mismatch (329.0 and 342.6 mV, as before to 0.1 mV), took 52.3 minutes (3138 s) and 356.7 core-minutes, with macro runs of 21.1 to 25.3 minutes (206.7 core-minutes) and a scheduling model of 50.0 minutes on 8 cores, 91.9 on 4 and 178.4 on 2. With the same macro decks the three runs differ by 12%, which is the machine's load. Against the CI run of 7bc510f (55.1 minutes, 376.2 core-minutes) the retention mode added 26.1 core-minutes: 9.4 in the macro runs for their seven cycles of retention, 4.5 in read_split for its three nominal runs, 4.4 in snm for the sweep at 0.6 V and 2.3 in the model bench for the retention leakage and wake-up runs. The retention in the macro runs was cut from ten cycles to seven before that run, the least that the datasheet's earliest times allow. The scheduling model (`PYTHONPATH=python python3 scripts/ci_schedule.py build`, which hands the runs of a finished sign-off out in signoff's order to the first free core, with the run times measured on 8 cores, where a run is slower than alone, so the fewer-core figures are upper ones) gives 55.8 minutes for the benches on 8 cores, 103.2 minutes on 4 cores and 201.3 on 2, so a host with 2 cores cannot land a run within the 120-minute cut. The history of the CI time, and what was tried, is in the CI section of the design failures. signoff/sram_array.toml, the array's analog configuration, adds drc, lvs, pex, one leakage run and the planted layout fault, under a minute in all.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | sram_cell10t, drawn in xschem |
| spice/ | one hand-written subcircuit a leaf block; sram_array and sram_core are typed out by scripts/gen_array.py and scripts/gen_core.py |
| rtl/ | sram_cal_ctrl, its d_cosim wrapper, and sram10t_model, the real-number model of the core |
| tb/ | the macro bench's stimulus, the controller's bench and reset test, the recalibration run's stimulus |
| benches/ | ngspice decks and their Python posts; benches/model holds the model bench's block decks and Icarus benches |
| python/sram10t/ | raw-file reader, maximum square on the rotated butterfly, worst-case pick, the model bench and its fits, the flow's report readers |
| tests/ | pytest tests; tests/cases holds inputs the project writes, tests/faults the planted faults |
| layout/ | sram_array.tcl, the Magic script that draws sram_cell10t and tiles the array |
| crossings/ | the configuration of the crossings run, kept out of CI |
| flow/ | the controller's ORFS configuration, its Tcl and the committed routed netlist; the delay-ratio bench's configuration |
| doc/ | datasheet and its plots, design review table, design failures, crossings table, controller, model, recalibration and retention notes, the records of the retention-current attempts, layout pictures |

## Layout

The 16 x 16 array is drawn by layout/sram_array.tcl, which `make layout` (part of `make all`) runs in Magic to write build/layout/sram_cell10t.gds and sram_array.gds. The cell pitch is 5.86 by 3.10 um and the array's bounding box is 4798 um2. Odd rows and columns are mirrored, so neighbours share the rails, the tie contacts and the n-well. Every cell carries its own n-well tap under VDD and two substrate ties under VSS. WWL and RWL run across each row in poly with a Metal1 tap in every cell, and WBL, WBLB, RBL, RBLB and VDDC run down each column in Metal2. Every port is labelled on metal in the top cell.

The array is judged in its own analog configuration, signoff/sram_array.toml, whose drc runs the kit's KLayout deck. That deck holds the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the spacing rules beside wide lines (M1.e, M2.e to M5.e and TM2.bR), so no script of ours repeats them. The planted layout fault tests/faults/dropped_substrate_ties.patch leaves the substrate ties out of the cell, and drc catches it on LU.b. The planted circuit fault of signoff/sram10t.toml, tests/faults/sense_pair_width.patch, draws the sense amplifier's input pair at a tenth of its width, and the offset sigma row catches it. In the models configuration the cell and the array carry their layout, so every bench simulates the array as Magic extracts it, capacitance only, and the estimated wire loads of the first cut are gone.

![The drawn array](doc/sram_array_layout.png)

