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

Figures at 0.8 V unless stated, from one whole `signoff run signoff/sram10t.toml` on the working tree (2026-12-24, 89 minutes for the rows). "Schematic" means transistors with estimated wire loads (the kit's cap_cpara), before the array is drawn. Mean minus 4 sigma takes the lowest mean and the highest sigma over the five corners.

| Row (specification) | Limit | Figure | Source |
|---|---|---|---|
| Checkerboard and inverse after calibration, tt (pattern_tt) | 0 bits | 0 bits, code 1 kept, READY at 362 ns | schematic |
| Same, every corner (pattern) | 0 bits | 0 bits at tt, ss_cold, ff_hot and fs_hot; no figure at sf_cold (the run stops on a numerical failure) | schematic |
| Same, ff_hot at 1.0 V (pattern_vmax) | 0 bits | 0 bits | schematic |
| Same, two mismatch samples at sf_cold (pattern_mismatch) | 0 bits | 0 bits in sample 1, which raises CAL_FAIL; no figure in sample 2 | schematic |
| Stretch, tt at 0.7 V (pattern_0v7) | 0 bits | no figure (the run stops on a numerical failure) | schematic |
| Addressing pass, tt (own row pattern_addressing) | 0 bits | 0 bits | schematic |
| Read access, RWL to latched Q, worst of 32 reads (access) | 12 ns | 4.44 ns (ss_cold), 2.56 ns (tt), 2.30 ns (fs_hot), 1.64 ns (ff_hot) | schematic |
| Start-up without CAL_FAIL (startup) | 0 | 0 at four corners, no figure at sf_cold | schematic |
| Hold SNM, 100 samples a corner | mean minus 4 sigma at least 80 mV | 272 mV (lowest mean 314 mV at fs_hot, highest sigma 10.5 mV at sf_cold) | schematic |
| Half-select SNM at code 7's VDDC, worst bitline state, 100 samples | mean minus 4 sigma at least 0 mV | 114 mV (lowest mean 160 mV at fs_hot, highest sigma 11.4 mV at sf_cold) | schematic |
| Write margin at the calibrated code, 100 samples | mean minus 4 sigma at least 60 mV | 108 mV (lowest mean 314 mV and highest sigma 51 mV, both at sf_cold) | schematic |
| Sense amplifier offset sigma, untrimmed, 100 samples | 12 mV | 9.17 mV (ff_hot), 8.06 to 9.12 mV elsewhere | schematic |
| Array retention leakage, ff_hot | 1 uA | 0.487 uA | schematic |
| Active power, 50 MHz alternating write and read, tt, 0.9 V | 250 uW | 87.5 uW at code 7, controller not included | schematic |
| Controller outputs unknown after reset | 0 bits | 0 bits | logic simulation |
| Least read bitline split at SAE (plan, 100 mV) | | 640 to 789 mV over the four corners that finished | schematic |

Rows not met yet, and parts not built yet (the model, the controller's flow, the drawn array), are listed with their reasons in signoff/pending.

## Commands

The main job, the whole macro at typical (calibration, then checkerboard and inverse):

    make macro

The tests (pytest on the measurement code, then `signoff run` whole on each configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what it uses, builds the cell netlist and the controller images from source, and calls `make test`.

## Sign-off

The project needs the installed `signoff` command, which judges every row of the specification from the benches in signoff/sram10t.toml. Only a last line of SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that every failing item is on the list in signoff/pending, which CI prints.

## Benches

| Bench | Kind | Rows | CPU time a run | Runs in CI |
|---|---|---|---|---|
| macro | deck, whole macro with sram_cal_ctrl in d_cosim under Icarus | pattern_tt, pattern, pattern_vmax, pattern_0v7, pattern_mismatch, access, startup | 26 to 27 min (3 us simulated) | 9 |
| addressing | deck, the macro bench with the walking-one and walking-zero pass | pattern_addressing (own row) | 47 min | 1 |
| power | deck, core at 50 MHz | active_power | 7 min | 1 |
| leakage | deck, array alone | retention_leakage | 11 s | 1, and 1 for the planted fault |
| snm | deck and Python post | hold_snm_mean, hold_snm_sigma, half_select_mean, half_select_sigma | 3 s | 500 |
| wm | deck and Python post | write_margin_mean, write_margin_sigma | 9 to 15 s | 500 |
| offset | deck, binary search | sa_offset_sigma | 2 s | 500 |
| ctrl_sim | command, Icarus | ctrl_reset_unknowns | 1 s | 1 |

The macro bench's time was set from a 10-cycle slice of the core at ss_cold, timed first at 248 s of CPU (about 25 s a cycle) with KLU, reltol of 1e-3 and a 1 ns step cap. A whole run, calibration and 64 pattern cycles, then took 26 to 27 minutes. The sum is about 460 core-minutes, and the whole sign-off run took 89 minutes on 8 cores, with the addressing run (47 minutes) started late in it. That is well over the specification's aim of 30 minutes and under the 120-minute limit of a CI run.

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

The array is judged in its own analog configuration, signoff/sram_array.toml, whose drc runs the kit's KLayout deck. That deck holds the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the spacing rules beside wide lines (M1.e, M2.e to M5.e and TM2.bR), so no script of ours repeats them. The planted fault tests/faults/dropped_substrate_ties.patch leaves the substrate ties out of the cell, and drc catches it on LU.b. In the models configuration the cell and the array carry their layout, so every bench simulates the array as Magic extracts it, capacitance only, and the estimated wire loads of the first cut are gone.

![The drawn array](doc/sram_array_layout.png)

