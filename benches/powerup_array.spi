* power-up state of every cell and output latch, fixed pseudo-random
* Typed out by scripts/gen_powerup.py (seed 2026); edit the script, not this file.
.ic v(xarr.xr0c0_qb)={vdd} v(xarr.xr0c0_q)=0
.ic v(xarr.xr0c1_q)={vdd} v(xarr.xr0c1_qb)=0
.ic v(xarr.xr0c2_qb)={vdd} v(xarr.xr0c2_q)=0
.ic v(xarr.xr0c3_qb)={vdd} v(xarr.xr0c3_q)=0
.ic v(xarr.xr0c4_q)={vdd} v(xarr.xr0c4_qb)=0
.ic v(xarr.xr0c5_q)={vdd} v(xarr.xr0c5_qb)=0
.ic v(xarr.xr0c6_q)={vdd} v(xarr.xr0c6_qb)=0
.ic v(xarr.xr0c7_qb)={vdd} v(xarr.xr0c7_q)=0
.ic v(xarr.xr0c8_qb)={vdd} v(xarr.xr0c8_q)=0
.ic v(xarr.xr0c9_qb)={vdd} v(xarr.xr0c9_q)=0
.ic v(xarr.xr0c10_qb)={vdd} v(xarr.xr0c10_q)=0
.ic v(xarr.xr0c11_q)={vdd} v(xarr.xr0c11_qb)=0
.ic v(xarr.xr0c12_qb)={vdd} v(xarr.xr0c12_q)=0
.ic v(xarr.xr0c13_q)={vdd} v(xarr.xr0c13_qb)=0
.ic v(xarr.xr0c14_qb)={vdd} v(xarr.xr0c14_q)=0
.ic v(xarr.xr0c15_q)={vdd} v(xarr.xr0c15_qb)=0
.ic v(xarr.xr1c0_q)={vdd} v(xarr.xr1c0_qb)=0
.ic v(xarr.xr1c1_qb)={vdd} v(xarr.xr1c1_q)=0
.ic v(xarr.xr1c2_q)={vdd} v(xarr.xr1c2_qb)=0
.ic v(xarr.xr1c3_q)={vdd} v(xarr.xr1c3_qb)=0
.ic v(xarr.xr1c4_q)={vdd} v(xarr.xr1c4_qb)=0
.ic v(xarr.xr1c5_q)={vdd} v(xarr.xr1c5_qb)=0
.ic v(xarr.xr1c6_q)={vdd} v(xarr.xr1c6_qb)=0
.ic v(xarr.xr1c7_qb)={vdd} v(xarr.xr1c7_q)=0
.ic v(xarr.xr1c8_q)={vdd} v(xarr.xr1c8_qb)=0
.ic v(xarr.xr1c9_qb)={vdd} v(xarr.xr1c9_q)=0
.ic v(xarr.xr1c10_q)={vdd} v(xarr.xr1c10_qb)=0
.ic v(xarr.xr1c11_q)={vdd} v(xarr.xr1c11_qb)=0
.ic v(xarr.xr1c12_q)={vdd} v(xarr.xr1c12_qb)=0
.ic v(xarr.xr1c13_qb)={vdd} v(xarr.xr1c13_q)=0
.ic v(xarr.xr1c14_q)={vdd} v(xarr.xr1c14_qb)=0
.ic v(xarr.xr1c15_qb)={vdd} v(xarr.xr1c15_q)=0
.ic v(xarr.xr2c0_q)={vdd} v(xarr.xr2c0_qb)=0
.ic v(xarr.xr2c1_q)={vdd} v(xarr.xr2c1_qb)=0
.ic v(xarr.xr2c2_q)={vdd} v(xarr.xr2c2_qb)=0
.ic v(xarr.xr2c3_q)={vdd} v(xarr.xr2c3_qb)=0
.ic v(xarr.xr2c4_qb)={vdd} v(xarr.xr2c4_q)=0
.ic v(xarr.xr2c5_q)={vdd} v(xarr.xr2c5_qb)=0
.ic v(xarr.xr2c6_q)={vdd} v(xarr.xr2c6_qb)=0
.ic v(xarr.xr2c7_qb)={vdd} v(xarr.xr2c7_q)=0
.ic v(xarr.xr2c8_q)={vdd} v(xarr.xr2c8_qb)=0
.ic v(xarr.xr2c9_q)={vdd} v(xarr.xr2c9_qb)=0
.ic v(xarr.xr2c10_q)={vdd} v(xarr.xr2c10_qb)=0
.ic v(xarr.xr2c11_q)={vdd} v(xarr.xr2c11_qb)=0
.ic v(xarr.xr2c12_q)={vdd} v(xarr.xr2c12_qb)=0
.ic v(xarr.xr2c13_q)={vdd} v(xarr.xr2c13_qb)=0
.ic v(xarr.xr2c14_qb)={vdd} v(xarr.xr2c14_q)=0
.ic v(xarr.xr2c15_qb)={vdd} v(xarr.xr2c15_q)=0
.ic v(xarr.xr3c0_qb)={vdd} v(xarr.xr3c0_q)=0
.ic v(xarr.xr3c1_qb)={vdd} v(xarr.xr3c1_q)=0
.ic v(xarr.xr3c2_qb)={vdd} v(xarr.xr3c2_q)=0
.ic v(xarr.xr3c3_q)={vdd} v(xarr.xr3c3_qb)=0
.ic v(xarr.xr3c4_q)={vdd} v(xarr.xr3c4_qb)=0
.ic v(xarr.xr3c5_qb)={vdd} v(xarr.xr3c5_q)=0
.ic v(xarr.xr3c6_q)={vdd} v(xarr.xr3c6_qb)=0
.ic v(xarr.xr3c7_qb)={vdd} v(xarr.xr3c7_q)=0
.ic v(xarr.xr3c8_qb)={vdd} v(xarr.xr3c8_q)=0
.ic v(xarr.xr3c9_q)={vdd} v(xarr.xr3c9_qb)=0
.ic v(xarr.xr3c10_q)={vdd} v(xarr.xr3c10_qb)=0
.ic v(xarr.xr3c11_q)={vdd} v(xarr.xr3c11_qb)=0
.ic v(xarr.xr3c12_q)={vdd} v(xarr.xr3c12_qb)=0
.ic v(xarr.xr3c13_q)={vdd} v(xarr.xr3c13_qb)=0
.ic v(xarr.xr3c14_q)={vdd} v(xarr.xr3c14_qb)=0
.ic v(xarr.xr3c15_q)={vdd} v(xarr.xr3c15_qb)=0
.ic v(xarr.xr4c0_q)={vdd} v(xarr.xr4c0_qb)=0
.ic v(xarr.xr4c1_qb)={vdd} v(xarr.xr4c1_q)=0
.ic v(xarr.xr4c2_q)={vdd} v(xarr.xr4c2_qb)=0
.ic v(xarr.xr4c3_q)={vdd} v(xarr.xr4c3_qb)=0
.ic v(xarr.xr4c4_qb)={vdd} v(xarr.xr4c4_q)=0
.ic v(xarr.xr4c5_qb)={vdd} v(xarr.xr4c5_q)=0
.ic v(xarr.xr4c6_qb)={vdd} v(xarr.xr4c6_q)=0
.ic v(xarr.xr4c7_q)={vdd} v(xarr.xr4c7_qb)=0
.ic v(xarr.xr4c8_q)={vdd} v(xarr.xr4c8_qb)=0
.ic v(xarr.xr4c9_q)={vdd} v(xarr.xr4c9_qb)=0
.ic v(xarr.xr4c10_qb)={vdd} v(xarr.xr4c10_q)=0
.ic v(xarr.xr4c11_q)={vdd} v(xarr.xr4c11_qb)=0
.ic v(xarr.xr4c12_q)={vdd} v(xarr.xr4c12_qb)=0
.ic v(xarr.xr4c13_q)={vdd} v(xarr.xr4c13_qb)=0
.ic v(xarr.xr4c14_q)={vdd} v(xarr.xr4c14_qb)=0
.ic v(xarr.xr4c15_q)={vdd} v(xarr.xr4c15_qb)=0
.ic v(xarr.xr5c0_qb)={vdd} v(xarr.xr5c0_q)=0
.ic v(xarr.xr5c1_q)={vdd} v(xarr.xr5c1_qb)=0
.ic v(xarr.xr5c2_q)={vdd} v(xarr.xr5c2_qb)=0
.ic v(xarr.xr5c3_q)={vdd} v(xarr.xr5c3_qb)=0
.ic v(xarr.xr5c4_qb)={vdd} v(xarr.xr5c4_q)=0
.ic v(xarr.xr5c5_q)={vdd} v(xarr.xr5c5_qb)=0
.ic v(xarr.xr5c6_q)={vdd} v(xarr.xr5c6_qb)=0
.ic v(xarr.xr5c7_q)={vdd} v(xarr.xr5c7_qb)=0
.ic v(xarr.xr5c8_qb)={vdd} v(xarr.xr5c8_q)=0
.ic v(xarr.xr5c9_q)={vdd} v(xarr.xr5c9_qb)=0
.ic v(xarr.xr5c10_q)={vdd} v(xarr.xr5c10_qb)=0
.ic v(xarr.xr5c11_qb)={vdd} v(xarr.xr5c11_q)=0
.ic v(xarr.xr5c12_q)={vdd} v(xarr.xr5c12_qb)=0
.ic v(xarr.xr5c13_q)={vdd} v(xarr.xr5c13_qb)=0
.ic v(xarr.xr5c14_q)={vdd} v(xarr.xr5c14_qb)=0
.ic v(xarr.xr5c15_qb)={vdd} v(xarr.xr5c15_q)=0
.ic v(xarr.xr6c0_qb)={vdd} v(xarr.xr6c0_q)=0
.ic v(xarr.xr6c1_q)={vdd} v(xarr.xr6c1_qb)=0
.ic v(xarr.xr6c2_qb)={vdd} v(xarr.xr6c2_q)=0
.ic v(xarr.xr6c3_q)={vdd} v(xarr.xr6c3_qb)=0
.ic v(xarr.xr6c4_qb)={vdd} v(xarr.xr6c4_q)=0
.ic v(xarr.xr6c5_qb)={vdd} v(xarr.xr6c5_q)=0
.ic v(xarr.xr6c6_qb)={vdd} v(xarr.xr6c6_q)=0
.ic v(xarr.xr6c7_q)={vdd} v(xarr.xr6c7_qb)=0
.ic v(xarr.xr6c8_qb)={vdd} v(xarr.xr6c8_q)=0
.ic v(xarr.xr6c9_qb)={vdd} v(xarr.xr6c9_q)=0
.ic v(xarr.xr6c10_qb)={vdd} v(xarr.xr6c10_q)=0
.ic v(xarr.xr6c11_qb)={vdd} v(xarr.xr6c11_q)=0
.ic v(xarr.xr6c12_qb)={vdd} v(xarr.xr6c12_q)=0
.ic v(xarr.xr6c13_q)={vdd} v(xarr.xr6c13_qb)=0
.ic v(xarr.xr6c14_q)={vdd} v(xarr.xr6c14_qb)=0
.ic v(xarr.xr6c15_qb)={vdd} v(xarr.xr6c15_q)=0
.ic v(xarr.xr7c0_qb)={vdd} v(xarr.xr7c0_q)=0
.ic v(xarr.xr7c1_q)={vdd} v(xarr.xr7c1_qb)=0
.ic v(xarr.xr7c2_q)={vdd} v(xarr.xr7c2_qb)=0
.ic v(xarr.xr7c3_qb)={vdd} v(xarr.xr7c3_q)=0
.ic v(xarr.xr7c4_qb)={vdd} v(xarr.xr7c4_q)=0
.ic v(xarr.xr7c5_q)={vdd} v(xarr.xr7c5_qb)=0
.ic v(xarr.xr7c6_qb)={vdd} v(xarr.xr7c6_q)=0
.ic v(xarr.xr7c7_q)={vdd} v(xarr.xr7c7_qb)=0
.ic v(xarr.xr7c8_qb)={vdd} v(xarr.xr7c8_q)=0
.ic v(xarr.xr7c9_q)={vdd} v(xarr.xr7c9_qb)=0
.ic v(xarr.xr7c10_qb)={vdd} v(xarr.xr7c10_q)=0
.ic v(xarr.xr7c11_qb)={vdd} v(xarr.xr7c11_q)=0
.ic v(xarr.xr7c12_q)={vdd} v(xarr.xr7c12_qb)=0
.ic v(xarr.xr7c13_q)={vdd} v(xarr.xr7c13_qb)=0
.ic v(xarr.xr7c14_q)={vdd} v(xarr.xr7c14_qb)=0
.ic v(xarr.xr7c15_qb)={vdd} v(xarr.xr7c15_q)=0
.ic v(xarr.xr8c0_qb)={vdd} v(xarr.xr8c0_q)=0
.ic v(xarr.xr8c1_q)={vdd} v(xarr.xr8c1_qb)=0
.ic v(xarr.xr8c2_qb)={vdd} v(xarr.xr8c2_q)=0
.ic v(xarr.xr8c3_qb)={vdd} v(xarr.xr8c3_q)=0
.ic v(xarr.xr8c4_q)={vdd} v(xarr.xr8c4_qb)=0
.ic v(xarr.xr8c5_qb)={vdd} v(xarr.xr8c5_q)=0
.ic v(xarr.xr8c6_qb)={vdd} v(xarr.xr8c6_q)=0
.ic v(xarr.xr8c7_q)={vdd} v(xarr.xr8c7_qb)=0
.ic v(xarr.xr8c8_q)={vdd} v(xarr.xr8c8_qb)=0
.ic v(xarr.xr8c9_qb)={vdd} v(xarr.xr8c9_q)=0
.ic v(xarr.xr8c10_qb)={vdd} v(xarr.xr8c10_q)=0
.ic v(xarr.xr8c11_q)={vdd} v(xarr.xr8c11_qb)=0
.ic v(xarr.xr8c12_q)={vdd} v(xarr.xr8c12_qb)=0
.ic v(xarr.xr8c13_q)={vdd} v(xarr.xr8c13_qb)=0
.ic v(xarr.xr8c14_q)={vdd} v(xarr.xr8c14_qb)=0
.ic v(xarr.xr8c15_q)={vdd} v(xarr.xr8c15_qb)=0
.ic v(xarr.xr9c0_qb)={vdd} v(xarr.xr9c0_q)=0
.ic v(xarr.xr9c1_q)={vdd} v(xarr.xr9c1_qb)=0
.ic v(xarr.xr9c2_q)={vdd} v(xarr.xr9c2_qb)=0
.ic v(xarr.xr9c3_qb)={vdd} v(xarr.xr9c3_q)=0
.ic v(xarr.xr9c4_qb)={vdd} v(xarr.xr9c4_q)=0
.ic v(xarr.xr9c5_qb)={vdd} v(xarr.xr9c5_q)=0
.ic v(xarr.xr9c6_q)={vdd} v(xarr.xr9c6_qb)=0
.ic v(xarr.xr9c7_q)={vdd} v(xarr.xr9c7_qb)=0
.ic v(xarr.xr9c8_q)={vdd} v(xarr.xr9c8_qb)=0
.ic v(xarr.xr9c9_qb)={vdd} v(xarr.xr9c9_q)=0
.ic v(xarr.xr9c10_qb)={vdd} v(xarr.xr9c10_q)=0
.ic v(xarr.xr9c11_q)={vdd} v(xarr.xr9c11_qb)=0
.ic v(xarr.xr9c12_qb)={vdd} v(xarr.xr9c12_q)=0
.ic v(xarr.xr9c13_qb)={vdd} v(xarr.xr9c13_q)=0
.ic v(xarr.xr9c14_qb)={vdd} v(xarr.xr9c14_q)=0
.ic v(xarr.xr9c15_qb)={vdd} v(xarr.xr9c15_q)=0
.ic v(xarr.xr10c0_qb)={vdd} v(xarr.xr10c0_q)=0
.ic v(xarr.xr10c1_q)={vdd} v(xarr.xr10c1_qb)=0
.ic v(xarr.xr10c2_qb)={vdd} v(xarr.xr10c2_q)=0
.ic v(xarr.xr10c3_q)={vdd} v(xarr.xr10c3_qb)=0
.ic v(xarr.xr10c4_qb)={vdd} v(xarr.xr10c4_q)=0
.ic v(xarr.xr10c5_qb)={vdd} v(xarr.xr10c5_q)=0
.ic v(xarr.xr10c6_qb)={vdd} v(xarr.xr10c6_q)=0
.ic v(xarr.xr10c7_qb)={vdd} v(xarr.xr10c7_q)=0
.ic v(xarr.xr10c8_qb)={vdd} v(xarr.xr10c8_q)=0
.ic v(xarr.xr10c9_qb)={vdd} v(xarr.xr10c9_q)=0
.ic v(xarr.xr10c10_q)={vdd} v(xarr.xr10c10_qb)=0
.ic v(xarr.xr10c11_q)={vdd} v(xarr.xr10c11_qb)=0
.ic v(xarr.xr10c12_q)={vdd} v(xarr.xr10c12_qb)=0
.ic v(xarr.xr10c13_q)={vdd} v(xarr.xr10c13_qb)=0
.ic v(xarr.xr10c14_qb)={vdd} v(xarr.xr10c14_q)=0
.ic v(xarr.xr10c15_q)={vdd} v(xarr.xr10c15_qb)=0
.ic v(xarr.xr11c0_q)={vdd} v(xarr.xr11c0_qb)=0
.ic v(xarr.xr11c1_qb)={vdd} v(xarr.xr11c1_q)=0
.ic v(xarr.xr11c2_q)={vdd} v(xarr.xr11c2_qb)=0
.ic v(xarr.xr11c3_qb)={vdd} v(xarr.xr11c3_q)=0
.ic v(xarr.xr11c4_q)={vdd} v(xarr.xr11c4_qb)=0
.ic v(xarr.xr11c5_q)={vdd} v(xarr.xr11c5_qb)=0
.ic v(xarr.xr11c6_q)={vdd} v(xarr.xr11c6_qb)=0
.ic v(xarr.xr11c7_q)={vdd} v(xarr.xr11c7_qb)=0
.ic v(xarr.xr11c8_q)={vdd} v(xarr.xr11c8_qb)=0
.ic v(xarr.xr11c9_q)={vdd} v(xarr.xr11c9_qb)=0
.ic v(xarr.xr11c10_qb)={vdd} v(xarr.xr11c10_q)=0
.ic v(xarr.xr11c11_q)={vdd} v(xarr.xr11c11_qb)=0
.ic v(xarr.xr11c12_q)={vdd} v(xarr.xr11c12_qb)=0
.ic v(xarr.xr11c13_q)={vdd} v(xarr.xr11c13_qb)=0
.ic v(xarr.xr11c14_qb)={vdd} v(xarr.xr11c14_q)=0
.ic v(xarr.xr11c15_q)={vdd} v(xarr.xr11c15_qb)=0
.ic v(xarr.xr12c0_qb)={vdd} v(xarr.xr12c0_q)=0
.ic v(xarr.xr12c1_qb)={vdd} v(xarr.xr12c1_q)=0
.ic v(xarr.xr12c2_qb)={vdd} v(xarr.xr12c2_q)=0
.ic v(xarr.xr12c3_qb)={vdd} v(xarr.xr12c3_q)=0
.ic v(xarr.xr12c4_qb)={vdd} v(xarr.xr12c4_q)=0
.ic v(xarr.xr12c5_q)={vdd} v(xarr.xr12c5_qb)=0
.ic v(xarr.xr12c6_q)={vdd} v(xarr.xr12c6_qb)=0
.ic v(xarr.xr12c7_q)={vdd} v(xarr.xr12c7_qb)=0
.ic v(xarr.xr12c8_qb)={vdd} v(xarr.xr12c8_q)=0
.ic v(xarr.xr12c9_qb)={vdd} v(xarr.xr12c9_q)=0
.ic v(xarr.xr12c10_q)={vdd} v(xarr.xr12c10_qb)=0
.ic v(xarr.xr12c11_qb)={vdd} v(xarr.xr12c11_q)=0
.ic v(xarr.xr12c12_q)={vdd} v(xarr.xr12c12_qb)=0
.ic v(xarr.xr12c13_qb)={vdd} v(xarr.xr12c13_q)=0
.ic v(xarr.xr12c14_qb)={vdd} v(xarr.xr12c14_q)=0
.ic v(xarr.xr12c15_q)={vdd} v(xarr.xr12c15_qb)=0
.ic v(xarr.xr13c0_qb)={vdd} v(xarr.xr13c0_q)=0
.ic v(xarr.xr13c1_q)={vdd} v(xarr.xr13c1_qb)=0
.ic v(xarr.xr13c2_q)={vdd} v(xarr.xr13c2_qb)=0
.ic v(xarr.xr13c3_qb)={vdd} v(xarr.xr13c3_q)=0
.ic v(xarr.xr13c4_qb)={vdd} v(xarr.xr13c4_q)=0
.ic v(xarr.xr13c5_q)={vdd} v(xarr.xr13c5_qb)=0
.ic v(xarr.xr13c6_qb)={vdd} v(xarr.xr13c6_q)=0
.ic v(xarr.xr13c7_q)={vdd} v(xarr.xr13c7_qb)=0
.ic v(xarr.xr13c8_qb)={vdd} v(xarr.xr13c8_q)=0
.ic v(xarr.xr13c9_qb)={vdd} v(xarr.xr13c9_q)=0
.ic v(xarr.xr13c10_qb)={vdd} v(xarr.xr13c10_q)=0
.ic v(xarr.xr13c11_q)={vdd} v(xarr.xr13c11_qb)=0
.ic v(xarr.xr13c12_qb)={vdd} v(xarr.xr13c12_q)=0
.ic v(xarr.xr13c13_qb)={vdd} v(xarr.xr13c13_q)=0
.ic v(xarr.xr13c14_q)={vdd} v(xarr.xr13c14_qb)=0
.ic v(xarr.xr13c15_q)={vdd} v(xarr.xr13c15_qb)=0
.ic v(xarr.xr14c0_qb)={vdd} v(xarr.xr14c0_q)=0
.ic v(xarr.xr14c1_q)={vdd} v(xarr.xr14c1_qb)=0
.ic v(xarr.xr14c2_q)={vdd} v(xarr.xr14c2_qb)=0
.ic v(xarr.xr14c3_qb)={vdd} v(xarr.xr14c3_q)=0
.ic v(xarr.xr14c4_q)={vdd} v(xarr.xr14c4_qb)=0
.ic v(xarr.xr14c5_q)={vdd} v(xarr.xr14c5_qb)=0
.ic v(xarr.xr14c6_qb)={vdd} v(xarr.xr14c6_q)=0
.ic v(xarr.xr14c7_qb)={vdd} v(xarr.xr14c7_q)=0
.ic v(xarr.xr14c8_q)={vdd} v(xarr.xr14c8_qb)=0
.ic v(xarr.xr14c9_q)={vdd} v(xarr.xr14c9_qb)=0
.ic v(xarr.xr14c10_q)={vdd} v(xarr.xr14c10_qb)=0
.ic v(xarr.xr14c11_qb)={vdd} v(xarr.xr14c11_q)=0
.ic v(xarr.xr14c12_qb)={vdd} v(xarr.xr14c12_q)=0
.ic v(xarr.xr14c13_qb)={vdd} v(xarr.xr14c13_q)=0
.ic v(xarr.xr14c14_qb)={vdd} v(xarr.xr14c14_q)=0
.ic v(xarr.xr14c15_qb)={vdd} v(xarr.xr14c15_q)=0
.ic v(xarr.xr15c0_q)={vdd} v(xarr.xr15c0_qb)=0
.ic v(xarr.xr15c1_qb)={vdd} v(xarr.xr15c1_q)=0
.ic v(xarr.xr15c2_qb)={vdd} v(xarr.xr15c2_q)=0
.ic v(xarr.xr15c3_q)={vdd} v(xarr.xr15c3_qb)=0
.ic v(xarr.xr15c4_q)={vdd} v(xarr.xr15c4_qb)=0
.ic v(xarr.xr15c5_q)={vdd} v(xarr.xr15c5_qb)=0
.ic v(xarr.xr15c6_qb)={vdd} v(xarr.xr15c6_q)=0
.ic v(xarr.xr15c7_q)={vdd} v(xarr.xr15c7_qb)=0
.ic v(xarr.xr15c8_q)={vdd} v(xarr.xr15c8_qb)=0
.ic v(xarr.xr15c9_qb)={vdd} v(xarr.xr15c9_q)=0
.ic v(xarr.xr15c10_q)={vdd} v(xarr.xr15c10_qb)=0
.ic v(xarr.xr15c11_q)={vdd} v(xarr.xr15c11_qb)=0
.ic v(xarr.xr15c12_qb)={vdd} v(xarr.xr15c12_q)=0
.ic v(xarr.xr15c13_q)={vdd} v(xarr.xr15c13_qb)=0
.ic v(xarr.xr15c14_q)={vdd} v(xarr.xr15c14_qb)=0
.ic v(xarr.xr15c15_q)={vdd} v(xarr.xr15c15_qb)=0
