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

RESULTS_TABLE

## Commands

The main job, the whole macro at typical (calibration, then checkerboard and inverse):

    make macro

The tests (pytest on the measurement code, then `signoff run` whole on each configuration in signoff/):

    make test

CI runs `.ci/run`, which installs what it uses, builds the cell netlist and the controller images from source, and calls `make test`.

## Sign-off

The project needs the installed `signoff` command, which judges every row of the specification from the benches in signoff/sram10t.toml. Only a last line of SIGNOFF PASS is signed off. A SIGNOFF OPEN verdict means that every failing item is on the list in signoff/pending, which CI prints.

## Benches

BENCH_TABLE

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
