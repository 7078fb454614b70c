sram10t whole macro: calibration, then seeded random words written and read back in shuffled orders, at 25 MHz
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
* One row is read straight after its write and another twice in a row. tb/macro_words.svh holds
* the 34 operations, 18 of them reads.
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim_random.vvp"] delay=1n
.csparam reads=18
.csparam tcap=6u
.csparam retention=0
.include $ROOT/benches/macro_checks.spi
.end
