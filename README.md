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
   | 2x 2-to-4  | | 2 of 16     |  +----------------------------------+
   | NAND pre-  | | stacks on   |  | sram_array: 16 x 16 sram_cell10t |
   | decode     | +-------------+  +----------------------------------+
   +--+---------+                     ^ RWL[15:0] WWL[15:0]
      +-------------------------------+
```

## Results

Figures at 0.8 V unless stated. The array is the extracted layout (capacitance only) and the periphery is schematic, except where a row says otherwise. Each figure names its run: "pre-run" means `signoff sim signoff/sram10t.toml BENCH --corner C` on the merged design of this revision, "CI" the whole sign-off in `.ci/run` on a clean clone. The macro pre-runs at tt, ss_cold, ff_hot, fs_hot, ff_hot at 1.0 V and tt at 0.7 V were made before two later changes (ctrl_pulses split out of ctrl_timing without a change of devices, and rshunt in the macro benches); CI runs them again on the final netlists, and its figures equal the pre-runs' wherever both exist.

| Row (specification) | Limit | Figure | Run and source |
|---|---|---|---|
| Checkerboard and inverse after calibration, tt (pattern_tt) | 0 bits | 0 bits, code 1 kept, READY at 362 ns | macro pre-run, extracted array |
| Same, every corner (pattern) | 0 bits | 0 bits at tt, ss_cold, ff_hot and fs_hot; no figure at sf_cold, where the run stops on a numerical failure (see signoff/pending) | macro pre-runs, extracted array |
| Same, ff_hot at 1.0 V (pattern_vmax) | 0 bits | 0 bits | macro pre-run, extracted array |
| Same, two mismatch samples at sf_cold (pattern_mismatch) | 0 bits | no figure: sample 1 stops at 705 ns after calibrating at code 4; sample 2 gives 0 bits at code 6 (READY at 841.6 ns, access 2.25 ns) | CI, extracted array |
| Stretch, tt at 0.7 V (pattern_0v7) | 0 bits | 0 bits, access 3.29 ns | macro pre-run, extracted array |
| Addressing pass, tt (own row pattern_addressing) | 0 bits | 0 bits | addressing pre-run on the final netlists, extracted array |
| Read access, RWL to latched Q, worst of 32 reads (access) | 12 ns | 3.76 ns (ss_cold), 1.82 ns (tt), 0.71 ns (ff_hot at 1.0 V); no figure at sf_cold | macro pre-runs, extracted array |
| Start-up without CAL_FAIL (startup) | 0 | 0 at tt, ss_cold, ff_hot, fs_hot; the sf_cold run calibrates at code 1 before it stops | macro pre-runs, extracted array |
| Start-up with mismatch, sf_cold (own row startup_mismatch) | 0 | no figure (the stop voids sample 1, whose CAL_FAIL stayed low at code 4); sample 2 keeps code 6 without CAL_FAIL | CI, extracted array |
| Least read split at SAE (own row split_min) | at least 100 mV | 245.7 mV (ff_hot) to 296.5 mV over four corners, 290.9 mV at 1.0 V, 223.4 mV at 0.7 V; 87.4 mV in sf_cold mismatch sample 2, which no row judges | CI, extracted array |
| Least read split, two mismatch samples at sf_cold (own row split_min_mismatch) | at least 100 mV | 172.3 mV; 182.9 to 255.9 mV at the other corners | read_split pre-run, extracted array |
| Hold SNM and half-select SNM | mean at least 80 mV and 0 mV | see the CI report; unchanged cell and assist since the first cut (272 mV and 114 mV at mean minus 4 sigma then) | snm, extracted cell |
| Write margin at the calibrated code, sf_cold, 20 samples | mean at least 60 mV, sigma at most 85 mV | mean 121.9 mV, sigma 50.2 mV, codes 1 to 6 kept | wm pre-run, extracted cell, lumped columns |
| Sense amplifier offset sigma, untrimmed | 12 mV | 8.06 to 9.17 mV at the corners (first cut, unchanged block); 9.46 to 10.33 mV at the crossings | offset, schematic |
| Array retention leakage, ff_hot | 1 uA | 0.479 uA | leakage pre-run, extracted array |
| Active power, 50 MHz alternating write and read, tt, 0.9 V | 250 uW | 100.4 uW at code 7, controller not included | power pre-run, extracted array |
| Controller outputs unknown after reset | 0 bits | 0 bits | logic simulation |

The crossings of the ranges (slow and cold with best-case passives, fast and hot with worst-case passives, sf hot and fs cold) are in doc/crossings.md. Rows not met yet, and parts not built yet (the model, the controller's flow, recalibration), are listed with their reasons in signoff/pending.

## Commands

The main job, the whole macro at typical (calibration, then checkerboard and inverse):

    make macro

The tests (pytest on the measurement code, then `signoff run` whole on each configuration in signoff/):

    make test

The crossings of the ranges, kept out of CI (figures in doc/crossings.md):

    make crossings

CI runs `.ci/run`, which installs what it uses, builds the cell netlist, the drawn array and the controller images from source, and calls `make test`.

## Sign-off

The project needs the installed `signoff` command, which judges every row of the specification from the benches in signoff/sram10t.toml. Only a last line of SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that every failing item is on the list in signoff/pending, which CI prints.

## Benches

| Bench | Kind | Rows | Time a run | Runs in CI |
|---|---|---|---|---|
| macro | deck, whole macro with sram_cal_ctrl in d_cosim under Icarus | pattern_tt, pattern, pattern_vmax, pattern_0v7, pattern_mismatch, access, startup, split_min, startup_mismatch | 35 to 39 min of wall time on a full machine (CI) | 9 |
| addressing_one | deck, the macro bench with the walking-one passes | pattern_addressing_one (own row) | see the CI figures below | 1 |
| addressing_zero | deck, the macro bench with the walking-zero passes | pattern_addressing_zero (own row) | see the CI figures below | 1 |
| power | deck, core at 50 MHz | active_power | 11 min of wall time on a loaded machine (pre-run) | 1 |
| read_split | deck and Python post, three reads of the core | split_min_mismatch (own row) | about 1 min | 7 |
| leakage | deck, array alone | retention_leakage | 11 s | 1 |
| snm | deck and Python post | hold_snm_mean, hold_snm_sigma, half_select_mean, half_select_sigma | 3 s | 500 |
| wm | deck and Python post, row 0 on ctrl_timing's pulse generator | write_margin_mean, write_margin_sigma | 25 s (code kept at the first trial) to about 50 s | 500 |
| offset | deck, binary search | sa_offset_sigma | 2 s | 500, and 500 for the planted fault |
| ctrl_sim | command, Icarus | ctrl_reset_unknowns | 1 s | 1 |

signoff/sram_array.toml, the array's analog configuration, adds drc, lvs, pex, one leakage run and the planted layout fault, a few minutes in all.

The long benches are listed first in signoff/sram10t.toml. A macro run simulates calibration and 64 pattern cycles, about 3 us. Profiling 1.2 us of it at tt (schematic array) gave 5113 time points and 21,388 Newton iterations, and 702 s of its 774 s went into loading the devices, so its cost is the number of devices times the iterations, not the matrix. The nine macro runs take about 340 core-minutes and the wm bench's 500 runs about 250, so the whole sign-off cannot meet the 75-minute budget on 8 cores. It is listed as ci_time in signoff/pending, with the wall time of the last CI run.

## Layout of the sources

| Path | Contents |
|---|---|
| cells/ | sram_cell10t, drawn in xschem |
| spice/ | one hand-written subcircuit a leaf block; sram_array and sram_core are typed out by scripts/gen_array.py and scripts/gen_core.py |
| rtl/ | sram_cal_ctrl and its d_cosim wrapper |
| tb/ | the macro bench's stimulus, the controller's reset test |
| benches/ | ngspice decks and their Python posts |
| python/sram10t/ | raw-file reader, maximum square on the rotated butterfly, worst-case pick |
| tests/ | pytest tests; tests/cases holds inputs the project writes, tests/faults the planted faults |
| layout/ | sram_array.tcl, the Magic script that draws sram_cell10t and tiles the array |
| crossings/ | the configuration of the crossings run, kept out of CI |
| doc/ | design review table, design failures, crossings table, layout pictures |

## Layout

The 16 x 16 array is drawn by layout/sram_array.tcl, which `make layout` (part of `make all`) runs in Magic to write build/layout/sram_cell10t.gds and sram_array.gds. The cell pitch is 5.86 by 3.10 um and the array's bounding box is 4798 um2. Odd rows and columns are mirrored, so neighbours share the rails, the tie contacts and the n-well. Every cell carries its own n-well tap under VDD and two substrate ties under VSS. WWL and RWL run across each row in poly with a Metal1 tap in every cell, and WBL, WBLB, RBL, RBLB and VDDC run down each column in Metal2. Every port is labelled on metal in the top cell.

The array is judged in its own analog configuration, signoff/sram_array.toml, whose drc runs the kit's KLayout deck. That deck holds the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the spacing rules beside wide lines (M1.e, M2.e to M5.e and TM2.bR), so no script of ours repeats them. The planted layout fault tests/faults/dropped_substrate_ties.patch leaves the substrate ties out of the cell, and drc catches it on LU.b. The planted circuit fault of signoff/sram10t.toml, tests/faults/sense_pair_width.patch, draws the sense amplifier's input pair at a tenth of its width, and the offset sigma row catches it. In the models configuration the cell and the array carry their layout, so every bench simulates the array as Magic extracts it, capacitance only, and the estimated wire loads of the first cut are gone.

![The drawn array](doc/sram_array_layout.png)

