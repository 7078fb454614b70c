* Reset and calibration, then 50 MHz alternating write and read; every read after the first flips all sixteen bits
* Typed out by scripts/gen_power_stim.py; edit the script, not this file.
.csparam cycles=26
.csparam calibration_cycles=8
.csparam t_reset=5.10n
vrst_n rst_n_src 0 pwl(0 0 5.00n 0 5.10n {vdd})
rrst_n rst_n_src rst_n_in 100
xbrst_n rst_n rst_n_in vbench 0 sg13g2_buf_1
rrecal recal_in 0 100
xbrecal recal recal_in vbench 0 sg13g2_buf_1
vce ce_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd})
rce ce_src ce_in 100
xbce pin_ce ce_in vbench 0 sg13g2_buf_1
vwe we_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 181.00n {1*vdd} 181.10n {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 221.00n {1*vdd} 221.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 261.00n {1*vdd} 261.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 301.00n {1*vdd} 301.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 341.00n {1*vdd} 341.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 381.00n {1*vdd} 381.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 421.00n {1*vdd} 421.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 461.00n {1*vdd} 461.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd} 501.00n {1*vdd} 501.10n {0*vdd})
rwe we_src we_in 100
xbwe pin_we we_in vbench 0 sg13g2_buf_1
va0 a0_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
ra0 a0_src a0_in 100
xba0 pin_a0 a0_in vbench 0 sg13g2_buf_1
va1 a1_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd})
ra1 a1_src a1_in 100
xba1 pin_a1 a1_in vbench 0 sg13g2_buf_1
va2 a2_src 0 pwl(0 {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
ra2 a2_src a2_in 100
xba2 pin_a2 a2_in vbench 0 sg13g2_buf_1
va3 a3_src 0 pwl(0 {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
ra3 a3_src a3_in 100
xba3 pin_a3 a3_in vbench 0 sg13g2_buf_1
vd0 d0_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd0 d0_src d0_in 100
xbd0 pin_d0 d0_in vbench 0 sg13g2_buf_1
vd1 d1_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd1 d1_src d1_in 100
xbd1 pin_d1 d1_in vbench 0 sg13g2_buf_1
vd2 d2_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd2 d2_src d2_in 100
xbd2 pin_d2 d2_in vbench 0 sg13g2_buf_1
vd3 d3_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd3 d3_src d3_in 100
xbd3 pin_d3 d3_in vbench 0 sg13g2_buf_1
vd4 d4_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd4 d4_src d4_in 100
xbd4 pin_d4 d4_in vbench 0 sg13g2_buf_1
vd5 d5_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd5 d5_src d5_in 100
xbd5 pin_d5 d5_in vbench 0 sg13g2_buf_1
vd6 d6_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd6 d6_src d6_in 100
xbd6 pin_d6 d6_in vbench 0 sg13g2_buf_1
vd7 d7_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd7 d7_src d7_in 100
xbd7 pin_d7 d7_in vbench 0 sg13g2_buf_1
vd8 d8_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd8 d8_src d8_in 100
xbd8 pin_d8 d8_in vbench 0 sg13g2_buf_1
vd9 d9_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd9 d9_src d9_in 100
xbd9 pin_d9 d9_in vbench 0 sg13g2_buf_1
vd10 d10_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd10 d10_src d10_in 100
xbd10 pin_d10 d10_in vbench 0 sg13g2_buf_1
vd11 d11_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd11 d11_src d11_in 100
xbd11 pin_d11 d11_in vbench 0 sg13g2_buf_1
vd12 d12_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd12 d12_src d12_in 100
xbd12 pin_d12 d12_in vbench 0 sg13g2_buf_1
vd13 d13_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd13 d13_src d13_in 100
xbd13 pin_d13 d13_in vbench 0 sg13g2_buf_1
vd14 d14_src 0 pwl(0 {0*vdd} 201.00n {0*vdd} 201.10n {1*vdd} 241.00n {1*vdd} 241.10n {0*vdd} 281.00n {0*vdd} 281.10n {1*vdd} 321.00n {1*vdd} 321.10n {0*vdd} 361.00n {0*vdd} 361.10n {1*vdd} 401.00n {1*vdd} 401.10n {0*vdd} 441.00n {0*vdd} 441.10n {1*vdd} 481.00n {1*vdd} 481.10n {0*vdd})
rd14 d14_src d14_in 100
xbd14 pin_d14 d14_in vbench 0 sg13g2_buf_1
vd15 d15_src 0 pwl(0 {0*vdd} 161.00n {0*vdd} 161.10n {1*vdd} 201.00n {1*vdd} 201.10n {0*vdd} 241.00n {0*vdd} 241.10n {1*vdd} 281.00n {1*vdd} 281.10n {0*vdd} 321.00n {0*vdd} 321.10n {1*vdd} 361.00n {1*vdd} 361.10n {0*vdd} 401.00n {0*vdd} 401.10n {1*vdd} 441.00n {1*vdd} 441.10n {0*vdd} 481.00n {0*vdd} 481.10n {1*vdd})
rd15 d15_src d15_in 100
xbd15 pin_d15 d15_in vbench 0 sg13g2_buf_1
