sram10t whole macro: walking-one words in all rows, rows 8 to 15 read back, at 25 MHz
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
* A word of 1 << r in every row r, read back, shows a row that aliases another or two swapped
* data bits, which the checkerboard passes. All 16 rows are written before any read, and
* this run reads rows 8 to 15; addressing_one_low reads rows 0 to 7.
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim_walk_one_high.vvp"] delay=1n
.csparam reads=8
.csparam tcap=6u
.include $ROOT/benches/macro_checks.spi
.end
