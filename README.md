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

Figures at 0.8 V unless stated. "Schematic" means transistors with estimated wire loads (the kit's cap_cpara), before the array is drawn.

| Row (specification) | Limit | Figure | Run | Source |
|---|---|---|---|---|
| Checkerboard and inverse after calibration, 25 MHz (pattern_tt) | 0 bits | 0 bits, code 1 kept, READY at 362 ns | `signoff sim` macro, tt | schematic |
| Same, slow and cold (pattern) | 0 bits | 0 bits, code 1 kept | `signoff sim` macro, ss_cold | schematic |
| Read access, RWL to latched Q, worst of 32 reads | 12 ns | 2.56 ns (tt), 4.44 ns (ss_cold) | `signoff sim` macro, tt and ss_cold | schematic |
| Least read bitline split at SAE | 100 mV (plan) | 644 mV (tt), 648 mV (ss_cold) | `signoff sim` macro, tt and ss_cold | schematic |
| Hold SNM, mean and sigma | mean minus 4 sigma 80 mV | 343 mV, sigma 10 mV (tt, 3 samples); 348 mV, sigma 7 mV (ss_cold, 5 samples) | `signoff sim` snm | schematic |
| Half-select SNM at code 7's VDDC, worst bitline state | mean minus 4 sigma 0 mV | 237 mV, sigma 7 mV (tt, 3 samples); 261 mV, sigma 6 mV (ss_cold, 5 samples) | `signoff sim` snm | schematic |
| Write margin at the calibrated code | mean minus 4 sigma 60 mV | 344 mV, sigma 23 mV (tt, 2 samples); 334 mV, sigma 11 mV (ss_cold, 3 samples) | `signoff sim` wm | schematic |
| Sense amplifier offset sigma, untrimmed | 12 mV | 9.17 mV worst (ff_hot), 8.06 to 9.12 mV elsewhere, 100 samples a corner | `signoff sim` offset, five corners | schematic |
| Array retention leakage, ff_hot | 1 uA | 0.487 uA | `signoff sim` leakage, ff_hot | schematic |
| Active power, 50 MHz alternating write and read, tt, 0.9 V | 250 uW | 84.5 uW with code 7, controller not included | `signoff sim` power, tt at 0.9 V | schematic |
| Controller outputs unknown after reset | 0 bits | 0 bits | `signoff sim` ctrl_sim | logic simulation |

The full CI run gives every row at every corner and its mismatch runs, with the same benches. Rows not met yet, and parts not built yet (the model, the controller's flow, the drawn array), are listed with their reasons in signoff/pending.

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
| macro | deck, whole macro with sram_cal_ctrl in d_cosim under Icarus | pattern_tt, pattern, pattern_vmax, pattern_0v7, pattern_mismatch, access, startup | 28 min at tt and at ss_cold (3 us simulated) | 9 |
| addressing | deck, the macro bench with the walking-one and walking-zero pass | pattern_addressing (own row) | ADDR_TIME | 1 |
| power | deck, core at 50 MHz | active_power | about 5 min | 1 |
| leakage | deck, array alone | retention_leakage | under 10 s | 1, and 1 for the planted fault |
| snm | deck and Python post | hold_snm_mean, hold_snm_sigma, half_select_mean, half_select_sigma | 3 s | 500 |
| wm | deck and Python post | write_margin_mean, write_margin_sigma | 9 to 15 s | 500 |
| offset | deck, binary search | sa_offset_sigma | 2 s | 500 |
| ctrl_sim | command, Icarus | ctrl_reset_unknowns | 1 s | 1 |

The macro bench's time was set from a 10-cycle slice of the core at ss_cold, timed first at 248 s of CPU (about 25 s a cycle) with KLU, reltol of 1e-3 and a 1 ns step cap. A whole run, calibration and 64 pattern cycles, then took 28 minutes. The sum is about 460 core-minutes, so CI takes about an hour on 8 cores, with the addressing run as its longest single job. That is over the specification's aim of 30 minutes and under the 120-minute limit of a CI run.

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
| doc/ | design review table, design failures |
