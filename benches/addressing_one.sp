sram10t whole macro: walking-one words at 25 MHz
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
* A word of 1 << row in every row, read back from all rows, shows a row that aliases another
* or two swapped data bits, which the checkerboard passes.
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim_walk_one.vvp"] delay=1n
.csparam reads=16
.csparam tcap=6u
.include $ROOT/benches/macro_checks.spi
.end
