sram10t whole macro: calibration, then checkerboard and inverse at 25 MHz, with a retention at 0.6 V between them
.param period=40n
.include $ROOT/spice/sram_core.spice
.include $ROOT/benches/macro_body.spi
.include $ROOT/benches/powerup.spi
.model digital d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_stim.vvp"] delay=1n
.csparam reads=32
.csparam tcap=6u
.csparam retention=1
.include $ROOT/benches/macro_checks.spi
.end
