sram10t whole macro: seeded random words in all rows, written and read back in shuffled orders, at 25 MHz
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
* No two rows hold one word and no two bit columns read alike over the 16 rows, so a row that
* aliases another or two swapped data bits or columns read back wrong, which the checkerboard
* passes. All 16 rows are written before the first read. tb/macro_words.svh holds the words.
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim_addressing.vvp"] delay=1n
.csparam reads=16
.csparam tcap=6u
.csparam retention=0
.include $ROOT/benches/macro_checks.spi
.end
