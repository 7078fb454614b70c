# sram10t

sram10t is a 256-bit (16 words of 16 bits) single-port SRAM macro in 10T cells for the packet buffer of a battery-powered radio on IHP SG13G2. It runs from one supply of 0.8 to 1.0 V over -20 to 85 C and uses sg13_lv devices only. A write assist collapses the selected column's cell supply (VDDC) through a strong header, a weak keeper and binary pull-down units set by a 3-bit code. The macro calibrates that code itself at start-up: it takes the weakest code that writes and reads back row 0 under a stressed write, plus one step of guard, and then raises READY.

```
            A[3:0] CE WE D[15:0]                          CLK RST_N
                  |                                           |
          +-------v-------------------------------------------v------+
          |  sram_cal_ctrl (SystemVerilog): start-up calibration,    |
          |  port mux, READY, CAL_FAIL, ACODE[2:0]                   |
          +-------+------------------------------------------+-------+
                  | core port, launched at CLK fall          | ACODE
   +--------------v---------+   +----------------------------v-----+
   | ctrl_timing            |   | 16 columns:  precharge           |
   | input latches, phases, |   |  write_driver  write_assist      |
   | REN WEN AEN PRE        |   |  sense_amp (StrongARM + SR)      |
   +--+-------------+-------+   +--+---------------+----------+----+
      |             |              | WBL/WBLB      | RBL/RBLB | VDDC
   +--v---------+ +-v-----------+  |               |          |
   | row_decoder| | replica_bl  +--+--- SAE -------+          |
   | 2x 2-to-4  | | 4 of 48     |  +----------------------------------+
   | NAND pre-  | | stacks on   |  | sram_array: 16 x 16 sram_cell10t |
   | decode     | +-------------+  +----------------------------------+
   +--+---------+                     ^ RWL[15:0] WWL[15:0]
      +-------------------------------+
```

## Results

Figures at 0.8 V unless stated. The array is the extracted layout (capacitance only) and the periphery is schematic; signoff prints "met on the schematic" for that reason. "CI" is the whole sign-off in `.ci/run` on a clean clone of revision 866381a, which ended in SIGNOFF PASS for both configurations. The CI run of a8b766c, whose only change to the benches is a faster offset search, also ended in SIGNOFF PASS (109.6 minutes on 8 cores, over the 75-minute budget; see Benches) and gave the same figures, except that the ff_hot offset sigma is 9.168 mV in place of 9.166 because one of its 100 samples moved by one search step (0.098 mV). The CI run of 774ddcc, whose benches differ from those of a8b766c only in the offset bench's parameter clean-up, ended in SIGNOFF PASS for both configurations (102.3 minutes) with every figure of report.json equal to that of a8b766c.

| Row (specification) | Limit | Figure | Run and source |
|---|---|---|---|
| Checkerboard and inverse after calibration, tt (pattern_tt) | 0 bits | 0 bits, code 1 kept, READY at 361.5 ns | CI, extracted array |
| Same, every corner (pattern) | 0 bits | 0 bits at tt, ss_cold, ff_hot, sf_cold and fs_hot, code 1 kept at each | CI, extracted array |
| Same, ff_hot at 1.0 V (pattern_vmax) | 0 bits | 0 bits | CI, extracted array |
| Same, two mismatch samples at sf_cold (pattern_mismatch) | 0 bits | 0 bits in both; code 1 kept in sample 1, and code 2 in sample 2, where the stressed write at code 0 failed on row 0 (READY at 601.6 ns) | CI, extracted array |
| Stretch, tt at 0.7 V (pattern_0v7) | 0 bits | 0 bits, code 1 kept, access 4.51 ns | CI, extracted array |
| Walking one, tt, rows 0 to 7 and 8 to 15 read back (own rows pattern_addressing_one_low and _high) | 0 bits | 0 bits in both | CI, extracted array |
| Walking zero, tt, the same halves (own rows pattern_addressing_zero_low and _high) | 0 bits | 0 bits in both | CI, extracted array |
| Read access, RWL to the later of every StrongARM decision and every changing Q, worst of 32 reads (access) | 12 ns | 5.60 ns (ss_cold), 2.44 ns (tt), 3.16 ns (sf_cold), 1.99 ns (fs_hot), 1.41 ns (ff_hot), 0.85 ns (ff_hot at 1.0 V); 3.48 and 3.54 ns in the sf_cold mismatch samples; 32 of 32 reads measured in each run | CI, extracted array |
| Start-up without CAL_FAIL (startup) | 0 | 0 at every corner | CI, extracted array |
| Start-up with mismatch, sf_cold (own row startup_mismatch) | 0 | 0 in both samples | CI, extracted array |
| Least read split at SAE (own row split_min) | at least 100 mV | 400.2 mV (ff_hot) to 477.4 mV (ss_cold), 480.4 mV at 1.0 V | CI, extracted array |
| Least read split of the whole macro, two mismatch samples at sf_cold (own row split_min_mismatch_macro) | at least 100 mV | 225.6 mV (sample 1) and 223.6 mV (sample 2) | CI, extracted array |
| Least read split of three reads, two mismatch samples at sf_cold (own row split_min_mismatch) | at least 150 mV | 380.6 mV (sample 1) and 356.6 mV (sample 2); 226.4 mV least of twenty samples at sf_cold and 238.3 mV at ss_cold (`make read_split_mc` at 3ce9258, doc/read_split.md) | CI, extracted array |
| Hold SNM, 100 samples a corner | mean minus 4 sigma at least 80 mV | 271.8 mV (goal hold_snm_m4s: least mean 306.4 mV at ff_hot, greatest sigma 8.66 mV at sf_cold) | CI, extracted cell |
| Half-select SNM at code 7's collapse, 100 samples a corner | mean minus 4 sigma at least 0 mV | 116.6 mV (least mean 168.0 mV at fs_hot, greatest sigma 12.8 mV at fs_hot) | CI, extracted cell |
| Write margin at the calibrated code, 100 samples a corner | mean minus 4 sigma at least 60 mV | 291.2 mV (least mean 355.1 mV at sf_cold, greatest sigma 16.0 mV at tt); code 1 kept | CI, extracted cell, lumped columns |
| Sense amplifier offset sigma, untrimmed, 100 samples a corner | 12 mV | 8.06 to 9.17 mV, the most at ff_hot | CI, schematic |
| Array retention leakage, ff_hot | 1 uA | 0.575 uA | CI, extracted array |
| Active power, 50 MHz alternating write and read, tt, 0.9 V | 250 uW | 136.8 uW, core and routed controller as transistors, code 1 kept by calibration | CI, extracted array, routed controller netlist |
| Model against transistors, read access, every corner | 15% | 4.53% worst (fs_hot); 2.83% tt, 4.19% ss_cold, 3.28% ff_hot, 2.15% sf_cold | CI, model against the extracted array |
| Controller's self-checking bench around the model | 0 errors | 0 errors in 16 cases | ctrl_sim, logic simulation |
| Controller outputs unknown after reset | 0 bits | 0 bits | ctrl_sim, logic simulation |
| Controller setup slack, 50 MHz, slow Liberty (1.08 V, 125 C), 5% derate | at least 0 ns | 1.401 ns | ctrl_flow, routed layout with OpenRCX parasitics |
| Controller hold slack, fast Liberty (1.32 V, -40 C) | at least 0 ns | 0.097 ns | ctrl_flow, routed layout |
| Controller routing, antenna and electrical violations | 0 | 0 | ctrl_flow, routed layout |
| Controller derate, early and late | at least 5% | 5% | ctrl_flow |

The kit has no Liberty below 1.08 V, so the controller's timing at 0.8 V is taken from a transistor bench of the kit's cells: they are 3.30 times slower at 0.8 V and ss_cold than at the slow Liberty corner, and the routed design timed again with every cell delay scaled by that ratio leaves 2.28 ns of setup slack at 25 MHz, the macro's clock at 0.8 V, and -1.72 ns at 50 MHz, on the read-back compare from Q to READY (`make ctrl_delay_ratio` at 521c762, doc/controller.md). The macro is therefore clocked at 25 MHz at 0.8 V.

The calibration's stress is set so that a pass on row 0 leaves the specification's write margin on the array's weakest cell (doc/calibration.md). At 0.8 V code 0 still passes at every nominal corner, so the search decides where the cell is weaker: in CI's sf_cold mismatch sample 2, where calibration kept code 2; at sf_cold below 0.53 V in the write Vmin table (`make stress_vmin`); and at sf_cold with the stress followers widened from the bench (`make macro_stress` at e2add6a, code 7 kept, 0 bits).

Three faults are planted in CI, each a patch applied to a copy. The sense amplifier's input pair at a tenth of its width is caught by the offset sigma row (21.16 to 21.57 mV). All 48 replica stacks turned on is caught by split_min_mismatch (135.2 and 126.8 mV in sf_cold samples 1 and 2). The recalibration request taken from RECAL's level in place of its rising edge is caught by the controller bench (11 errors). These figures are from CI. The planted layout fault (the substrate ties left out) is caught by LU.b. The crossings of the ranges (slow and cold with best-case passives, fast and hot with worst-case passives, sf hot and fs cold) are in doc/crossings.md. Rows not met yet are listed with their reasons in signoff/pending.

The datasheet (doc/datasheet.md) has the ports, the timing and the main curves. The recalibration run at sf_cold is in doc/recalibration.md, and the model, its records and the drift record are in doc/model.md.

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

Seeded random words written and read back in shuffled orders at the five corners, kept out of CI (doc/random_words.md):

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

Times are from the CI run of 774ddcc: each run's wall time on a full machine, from its netlist to its simulator log, and the bench's sum over its runs.

| Bench | Kind | Rows | Time a run | Runs in CI | Core-minutes in CI |
|---|---|---|---|---|---|
| macro | deck, whole macro with sram_cal_ctrl in d_cosim under Icarus | pattern_tt, pattern, pattern_vmax, pattern_0v7, pattern_mismatch, access, startup, split_min, startup_mismatch, split_min_mismatch_macro | 37.7 to 47.7 min | 9 | 392.0 |
| addressing_one_low, addressing_one_high, addressing_zero_low, addressing_zero_high | deck, the macro bench writing walking-one or walking-zero words to all rows and reading back rows 0 to 7 or 8 to 15 | pattern_addressing_one_low, _one_high, _zero_low, _zero_high (own rows) | 15.2 to 16.4 min | 4 | 63.4 |
| power | deck, core and routed controller at 50 MHz | active_power | 20.0 min | 1 | 20.0 |
| read_split | deck and Python post, three reads of the core | split_min_mismatch (own row) | 1.7 min | 2, and 2 for the planted replica fault | 3.5 |
| leakage | deck, array alone | retention_leakage | 13 s | 1 | 0.2 |
| snm | deck and Python post | hold_snm_mean, hold_snm_sigma, half_select_mean, half_select_sigma | 3 to 11 s | 500 | 38.3 |
| wm | deck and Python post, row 0 on ctrl_timing's pulse generator | write_margin_mean, write_margin_sigma | 17 to 34 s | 500 | 172.7 |
| offset | deck, binary search | sa_offset_sigma | under 1 to 2 s | 500, and 500 for the planted fault | 7.0 |
| ctrl_sim | command, Icarus | ctrl_bench_errors, ctrl_reset_unknowns | under 1 s | 1, and 1 for the planted logic fault | 0 |
| model | command, block runs and a read of the extracted core, then the model under Icarus | model_access_agreement | 5.8 to 6.4 min | 5 | 30.3 |
| ctrl_flow | command, the kit's ORFS flow on two threads | ctrl_setup_slack, ctrl_hold_slack, ctrl_route_violations, ctrl_derate | 113 s | 1 | 1.9 of wall time, on up to 2 threads |

The benches took 729 core-minutes, the three planted faults 3.2 minutes of wall time after them, and the whole `.ci/run` 102.3 minutes (6138.9 s) of wall time on 8 cores. That is over the budget of 75 minutes, which this revision does not meet. signoff/sram_array.toml, the array's analog configuration, adds drc, lvs, pex, one leakage run and the planted layout fault, under a minute in all.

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
| doc/ | datasheet and its plots, design review table, design failures, crossings table, controller, model and recalibration notes, layout pictures |

## Layout

The 16 x 16 array is drawn by layout/sram_array.tcl, which `make layout` (part of `make all`) runs in Magic to write build/layout/sram_cell10t.gds and sram_array.gds. The cell pitch is 5.86 by 3.10 um and the array's bounding box is 4798 um2. Odd rows and columns are mirrored, so neighbours share the rails, the tie contacts and the n-well. Every cell carries its own n-well tap under VDD and two substrate ties under VSS. WWL and RWL run across each row in poly with a Metal1 tap in every cell, and WBL, WBLB, RBL, RBLB and VDDC run down each column in Metal2. Every port is labelled on metal in the top cell.

The array is judged in its own analog configuration, signoff/sram_array.toml, whose drc runs the kit's KLayout deck. That deck holds the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the spacing rules beside wide lines (M1.e, M2.e to M5.e and TM2.bR), so no script of ours repeats them. The planted layout fault tests/faults/dropped_substrate_ties.patch leaves the substrate ties out of the cell, and drc catches it on LU.b. The planted circuit fault of signoff/sram10t.toml, tests/faults/sense_pair_width.patch, draws the sense amplifier's input pair at a tenth of its width, and the offset sigma row catches it. In the models configuration the cell and the array carry their layout, so every bench simulates the array as Magic extracts it, capacitance only, and the estimated wire loads of the first cut are gone.

![The drawn array](doc/sram_array_layout.png)

