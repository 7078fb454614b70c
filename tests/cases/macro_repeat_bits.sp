sram10t whole macro: calibration, then reads of words that share bits with the word before, at 25 MHz
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim_repeat_bits.vvp"] delay=1n
.csparam reads=9
.csparam tcap=4u
.csparam retention=0
.include $ROOT/benches/macro_checks.spi
.end
