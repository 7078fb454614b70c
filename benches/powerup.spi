* power-up state of every cell and output latch, fixed pseudo-random
* Typed out by scripts/gen_powerup.py (seed 2026); edit the script, not this file.
.ic v(xcore.xarr.xr0c0.qb)={vdd} v(xcore.xarr.xr0c0.q)=0
.ic v(xcore.xarr.xr0c1.q)={vdd} v(xcore.xarr.xr0c1.qb)=0
.ic v(xcore.xarr.xr0c2.qb)={vdd} v(xcore.xarr.xr0c2.q)=0
.ic v(xcore.xarr.xr0c3.qb)={vdd} v(xcore.xarr.xr0c3.q)=0
.ic v(xcore.xarr.xr0c4.q)={vdd} v(xcore.xarr.xr0c4.qb)=0
.ic v(xcore.xarr.xr0c5.q)={vdd} v(xcore.xarr.xr0c5.qb)=0
.ic v(xcore.xarr.xr0c6.q)={vdd} v(xcore.xarr.xr0c6.qb)=0
.ic v(xcore.xarr.xr0c7.qb)={vdd} v(xcore.xarr.xr0c7.q)=0
.ic v(xcore.xarr.xr0c8.qb)={vdd} v(xcore.xarr.xr0c8.q)=0
.ic v(xcore.xarr.xr0c9.qb)={vdd} v(xcore.xarr.xr0c9.q)=0
.ic v(xcore.xarr.xr0c10.qb)={vdd} v(xcore.xarr.xr0c10.q)=0
.ic v(xcore.xarr.xr0c11.q)={vdd} v(xcore.xarr.xr0c11.qb)=0
.ic v(xcore.xarr.xr0c12.qb)={vdd} v(xcore.xarr.xr0c12.q)=0
.ic v(xcore.xarr.xr0c13.q)={vdd} v(xcore.xarr.xr0c13.qb)=0
.ic v(xcore.xarr.xr0c14.qb)={vdd} v(xcore.xarr.xr0c14.q)=0
.ic v(xcore.xarr.xr0c15.q)={vdd} v(xcore.xarr.xr0c15.qb)=0
.ic v(xcore.xarr.xr1c0.q)={vdd} v(xcore.xarr.xr1c0.qb)=0
.ic v(xcore.xarr.xr1c1.qb)={vdd} v(xcore.xarr.xr1c1.q)=0
.ic v(xcore.xarr.xr1c2.q)={vdd} v(xcore.xarr.xr1c2.qb)=0
.ic v(xcore.xarr.xr1c3.q)={vdd} v(xcore.xarr.xr1c3.qb)=0
.ic v(xcore.xarr.xr1c4.q)={vdd} v(xcore.xarr.xr1c4.qb)=0
.ic v(xcore.xarr.xr1c5.q)={vdd} v(xcore.xarr.xr1c5.qb)=0
.ic v(xcore.xarr.xr1c6.q)={vdd} v(xcore.xarr.xr1c6.qb)=0
.ic v(xcore.xarr.xr1c7.qb)={vdd} v(xcore.xarr.xr1c7.q)=0
.ic v(xcore.xarr.xr1c8.q)={vdd} v(xcore.xarr.xr1c8.qb)=0
.ic v(xcore.xarr.xr1c9.qb)={vdd} v(xcore.xarr.xr1c9.q)=0
.ic v(xcore.xarr.xr1c10.q)={vdd} v(xcore.xarr.xr1c10.qb)=0
.ic v(xcore.xarr.xr1c11.q)={vdd} v(xcore.xarr.xr1c11.qb)=0
.ic v(xcore.xarr.xr1c12.q)={vdd} v(xcore.xarr.xr1c12.qb)=0
.ic v(xcore.xarr.xr1c13.qb)={vdd} v(xcore.xarr.xr1c13.q)=0
.ic v(xcore.xarr.xr1c14.q)={vdd} v(xcore.xarr.xr1c14.qb)=0
.ic v(xcore.xarr.xr1c15.qb)={vdd} v(xcore.xarr.xr1c15.q)=0
.ic v(xcore.xarr.xr2c0.q)={vdd} v(xcore.xarr.xr2c0.qb)=0
.ic v(xcore.xarr.xr2c1.q)={vdd} v(xcore.xarr.xr2c1.qb)=0
.ic v(xcore.xarr.xr2c2.q)={vdd} v(xcore.xarr.xr2c2.qb)=0
.ic v(xcore.xarr.xr2c3.q)={vdd} v(xcore.xarr.xr2c3.qb)=0
.ic v(xcore.xarr.xr2c4.qb)={vdd} v(xcore.xarr.xr2c4.q)=0
.ic v(xcore.xarr.xr2c5.q)={vdd} v(xcore.xarr.xr2c5.qb)=0
.ic v(xcore.xarr.xr2c6.q)={vdd} v(xcore.xarr.xr2c6.qb)=0
.ic v(xcore.xarr.xr2c7.qb)={vdd} v(xcore.xarr.xr2c7.q)=0
.ic v(xcore.xarr.xr2c8.q)={vdd} v(xcore.xarr.xr2c8.qb)=0
.ic v(xcore.xarr.xr2c9.q)={vdd} v(xcore.xarr.xr2c9.qb)=0
.ic v(xcore.xarr.xr2c10.q)={vdd} v(xcore.xarr.xr2c10.qb)=0
.ic v(xcore.xarr.xr2c11.q)={vdd} v(xcore.xarr.xr2c11.qb)=0
.ic v(xcore.xarr.xr2c12.q)={vdd} v(xcore.xarr.xr2c12.qb)=0
.ic v(xcore.xarr.xr2c13.q)={vdd} v(xcore.xarr.xr2c13.qb)=0
.ic v(xcore.xarr.xr2c14.qb)={vdd} v(xcore.xarr.xr2c14.q)=0
.ic v(xcore.xarr.xr2c15.qb)={vdd} v(xcore.xarr.xr2c15.q)=0
.ic v(xcore.xarr.xr3c0.qb)={vdd} v(xcore.xarr.xr3c0.q)=0
.ic v(xcore.xarr.xr3c1.qb)={vdd} v(xcore.xarr.xr3c1.q)=0
.ic v(xcore.xarr.xr3c2.qb)={vdd} v(xcore.xarr.xr3c2.q)=0
.ic v(xcore.xarr.xr3c3.q)={vdd} v(xcore.xarr.xr3c3.qb)=0
.ic v(xcore.xarr.xr3c4.q)={vdd} v(xcore.xarr.xr3c4.qb)=0
.ic v(xcore.xarr.xr3c5.qb)={vdd} v(xcore.xarr.xr3c5.q)=0
.ic v(xcore.xarr.xr3c6.q)={vdd} v(xcore.xarr.xr3c6.qb)=0
.ic v(xcore.xarr.xr3c7.qb)={vdd} v(xcore.xarr.xr3c7.q)=0
.ic v(xcore.xarr.xr3c8.qb)={vdd} v(xcore.xarr.xr3c8.q)=0
.ic v(xcore.xarr.xr3c9.q)={vdd} v(xcore.xarr.xr3c9.qb)=0
.ic v(xcore.xarr.xr3c10.q)={vdd} v(xcore.xarr.xr3c10.qb)=0
.ic v(xcore.xarr.xr3c11.q)={vdd} v(xcore.xarr.xr3c11.qb)=0
.ic v(xcore.xarr.xr3c12.q)={vdd} v(xcore.xarr.xr3c12.qb)=0
.ic v(xcore.xarr.xr3c13.q)={vdd} v(xcore.xarr.xr3c13.qb)=0
.ic v(xcore.xarr.xr3c14.q)={vdd} v(xcore.xarr.xr3c14.qb)=0
.ic v(xcore.xarr.xr3c15.q)={vdd} v(xcore.xarr.xr3c15.qb)=0
.ic v(xcore.xarr.xr4c0.q)={vdd} v(xcore.xarr.xr4c0.qb)=0
.ic v(xcore.xarr.xr4c1.qb)={vdd} v(xcore.xarr.xr4c1.q)=0
.ic v(xcore.xarr.xr4c2.q)={vdd} v(xcore.xarr.xr4c2.qb)=0
.ic v(xcore.xarr.xr4c3.q)={vdd} v(xcore.xarr.xr4c3.qb)=0
.ic v(xcore.xarr.xr4c4.qb)={vdd} v(xcore.xarr.xr4c4.q)=0
.ic v(xcore.xarr.xr4c5.qb)={vdd} v(xcore.xarr.xr4c5.q)=0
.ic v(xcore.xarr.xr4c6.qb)={vdd} v(xcore.xarr.xr4c6.q)=0
.ic v(xcore.xarr.xr4c7.q)={vdd} v(xcore.xarr.xr4c7.qb)=0
.ic v(xcore.xarr.xr4c8.q)={vdd} v(xcore.xarr.xr4c8.qb)=0
.ic v(xcore.xarr.xr4c9.q)={vdd} v(xcore.xarr.xr4c9.qb)=0
.ic v(xcore.xarr.xr4c10.qb)={vdd} v(xcore.xarr.xr4c10.q)=0
.ic v(xcore.xarr.xr4c11.q)={vdd} v(xcore.xarr.xr4c11.qb)=0
.ic v(xcore.xarr.xr4c12.q)={vdd} v(xcore.xarr.xr4c12.qb)=0
.ic v(xcore.xarr.xr4c13.q)={vdd} v(xcore.xarr.xr4c13.qb)=0
.ic v(xcore.xarr.xr4c14.q)={vdd} v(xcore.xarr.xr4c14.qb)=0
.ic v(xcore.xarr.xr4c15.q)={vdd} v(xcore.xarr.xr4c15.qb)=0
.ic v(xcore.xarr.xr5c0.qb)={vdd} v(xcore.xarr.xr5c0.q)=0
.ic v(xcore.xarr.xr5c1.q)={vdd} v(xcore.xarr.xr5c1.qb)=0
.ic v(xcore.xarr.xr5c2.q)={vdd} v(xcore.xarr.xr5c2.qb)=0
.ic v(xcore.xarr.xr5c3.q)={vdd} v(xcore.xarr.xr5c3.qb)=0
.ic v(xcore.xarr.xr5c4.qb)={vdd} v(xcore.xarr.xr5c4.q)=0
.ic v(xcore.xarr.xr5c5.q)={vdd} v(xcore.xarr.xr5c5.qb)=0
.ic v(xcore.xarr.xr5c6.q)={vdd} v(xcore.xarr.xr5c6.qb)=0
.ic v(xcore.xarr.xr5c7.q)={vdd} v(xcore.xarr.xr5c7.qb)=0
.ic v(xcore.xarr.xr5c8.qb)={vdd} v(xcore.xarr.xr5c8.q)=0
.ic v(xcore.xarr.xr5c9.q)={vdd} v(xcore.xarr.xr5c9.qb)=0
.ic v(xcore.xarr.xr5c10.q)={vdd} v(xcore.xarr.xr5c10.qb)=0
.ic v(xcore.xarr.xr5c11.qb)={vdd} v(xcore.xarr.xr5c11.q)=0
.ic v(xcore.xarr.xr5c12.q)={vdd} v(xcore.xarr.xr5c12.qb)=0
.ic v(xcore.xarr.xr5c13.q)={vdd} v(xcore.xarr.xr5c13.qb)=0
.ic v(xcore.xarr.xr5c14.q)={vdd} v(xcore.xarr.xr5c14.qb)=0
.ic v(xcore.xarr.xr5c15.qb)={vdd} v(xcore.xarr.xr5c15.q)=0
.ic v(xcore.xarr.xr6c0.qb)={vdd} v(xcore.xarr.xr6c0.q)=0
.ic v(xcore.xarr.xr6c1.q)={vdd} v(xcore.xarr.xr6c1.qb)=0
.ic v(xcore.xarr.xr6c2.qb)={vdd} v(xcore.xarr.xr6c2.q)=0
.ic v(xcore.xarr.xr6c3.q)={vdd} v(xcore.xarr.xr6c3.qb)=0
.ic v(xcore.xarr.xr6c4.qb)={vdd} v(xcore.xarr.xr6c4.q)=0
.ic v(xcore.xarr.xr6c5.qb)={vdd} v(xcore.xarr.xr6c5.q)=0
.ic v(xcore.xarr.xr6c6.qb)={vdd} v(xcore.xarr.xr6c6.q)=0
.ic v(xcore.xarr.xr6c7.q)={vdd} v(xcore.xarr.xr6c7.qb)=0
.ic v(xcore.xarr.xr6c8.qb)={vdd} v(xcore.xarr.xr6c8.q)=0
.ic v(xcore.xarr.xr6c9.qb)={vdd} v(xcore.xarr.xr6c9.q)=0
.ic v(xcore.xarr.xr6c10.qb)={vdd} v(xcore.xarr.xr6c10.q)=0
.ic v(xcore.xarr.xr6c11.qb)={vdd} v(xcore.xarr.xr6c11.q)=0
.ic v(xcore.xarr.xr6c12.qb)={vdd} v(xcore.xarr.xr6c12.q)=0
.ic v(xcore.xarr.xr6c13.q)={vdd} v(xcore.xarr.xr6c13.qb)=0
.ic v(xcore.xarr.xr6c14.q)={vdd} v(xcore.xarr.xr6c14.qb)=0
.ic v(xcore.xarr.xr6c15.qb)={vdd} v(xcore.xarr.xr6c15.q)=0
.ic v(xcore.xarr.xr7c0.qb)={vdd} v(xcore.xarr.xr7c0.q)=0
.ic v(xcore.xarr.xr7c1.q)={vdd} v(xcore.xarr.xr7c1.qb)=0
.ic v(xcore.xarr.xr7c2.q)={vdd} v(xcore.xarr.xr7c2.qb)=0
.ic v(xcore.xarr.xr7c3.qb)={vdd} v(xcore.xarr.xr7c3.q)=0
.ic v(xcore.xarr.xr7c4.qb)={vdd} v(xcore.xarr.xr7c4.q)=0
.ic v(xcore.xarr.xr7c5.q)={vdd} v(xcore.xarr.xr7c5.qb)=0
.ic v(xcore.xarr.xr7c6.qb)={vdd} v(xcore.xarr.xr7c6.q)=0
.ic v(xcore.xarr.xr7c7.q)={vdd} v(xcore.xarr.xr7c7.qb)=0
.ic v(xcore.xarr.xr7c8.qb)={vdd} v(xcore.xarr.xr7c8.q)=0
.ic v(xcore.xarr.xr7c9.q)={vdd} v(xcore.xarr.xr7c9.qb)=0
.ic v(xcore.xarr.xr7c10.qb)={vdd} v(xcore.xarr.xr7c10.q)=0
.ic v(xcore.xarr.xr7c11.qb)={vdd} v(xcore.xarr.xr7c11.q)=0
.ic v(xcore.xarr.xr7c12.q)={vdd} v(xcore.xarr.xr7c12.qb)=0
.ic v(xcore.xarr.xr7c13.q)={vdd} v(xcore.xarr.xr7c13.qb)=0
.ic v(xcore.xarr.xr7c14.q)={vdd} v(xcore.xarr.xr7c14.qb)=0
.ic v(xcore.xarr.xr7c15.qb)={vdd} v(xcore.xarr.xr7c15.q)=0
.ic v(xcore.xarr.xr8c0.qb)={vdd} v(xcore.xarr.xr8c0.q)=0
.ic v(xcore.xarr.xr8c1.q)={vdd} v(xcore.xarr.xr8c1.qb)=0
.ic v(xcore.xarr.xr8c2.qb)={vdd} v(xcore.xarr.xr8c2.q)=0
.ic v(xcore.xarr.xr8c3.qb)={vdd} v(xcore.xarr.xr8c3.q)=0
.ic v(xcore.xarr.xr8c4.q)={vdd} v(xcore.xarr.xr8c4.qb)=0
.ic v(xcore.xarr.xr8c5.qb)={vdd} v(xcore.xarr.xr8c5.q)=0
.ic v(xcore.xarr.xr8c6.qb)={vdd} v(xcore.xarr.xr8c6.q)=0
.ic v(xcore.xarr.xr8c7.q)={vdd} v(xcore.xarr.xr8c7.qb)=0
.ic v(xcore.xarr.xr8c8.q)={vdd} v(xcore.xarr.xr8c8.qb)=0
.ic v(xcore.xarr.xr8c9.qb)={vdd} v(xcore.xarr.xr8c9.q)=0
.ic v(xcore.xarr.xr8c10.qb)={vdd} v(xcore.xarr.xr8c10.q)=0
.ic v(xcore.xarr.xr8c11.q)={vdd} v(xcore.xarr.xr8c11.qb)=0
.ic v(xcore.xarr.xr8c12.q)={vdd} v(xcore.xarr.xr8c12.qb)=0
.ic v(xcore.xarr.xr8c13.q)={vdd} v(xcore.xarr.xr8c13.qb)=0
.ic v(xcore.xarr.xr8c14.q)={vdd} v(xcore.xarr.xr8c14.qb)=0
.ic v(xcore.xarr.xr8c15.q)={vdd} v(xcore.xarr.xr8c15.qb)=0
.ic v(xcore.xarr.xr9c0.qb)={vdd} v(xcore.xarr.xr9c0.q)=0
.ic v(xcore.xarr.xr9c1.q)={vdd} v(xcore.xarr.xr9c1.qb)=0
.ic v(xcore.xarr.xr9c2.q)={vdd} v(xcore.xarr.xr9c2.qb)=0
.ic v(xcore.xarr.xr9c3.qb)={vdd} v(xcore.xarr.xr9c3.q)=0
.ic v(xcore.xarr.xr9c4.qb)={vdd} v(xcore.xarr.xr9c4.q)=0
.ic v(xcore.xarr.xr9c5.qb)={vdd} v(xcore.xarr.xr9c5.q)=0
.ic v(xcore.xarr.xr9c6.q)={vdd} v(xcore.xarr.xr9c6.qb)=0
.ic v(xcore.xarr.xr9c7.q)={vdd} v(xcore.xarr.xr9c7.qb)=0
.ic v(xcore.xarr.xr9c8.q)={vdd} v(xcore.xarr.xr9c8.qb)=0
.ic v(xcore.xarr.xr9c9.qb)={vdd} v(xcore.xarr.xr9c9.q)=0
.ic v(xcore.xarr.xr9c10.qb)={vdd} v(xcore.xarr.xr9c10.q)=0
.ic v(xcore.xarr.xr9c11.q)={vdd} v(xcore.xarr.xr9c11.qb)=0
.ic v(xcore.xarr.xr9c12.qb)={vdd} v(xcore.xarr.xr9c12.q)=0
.ic v(xcore.xarr.xr9c13.qb)={vdd} v(xcore.xarr.xr9c13.q)=0
.ic v(xcore.xarr.xr9c14.qb)={vdd} v(xcore.xarr.xr9c14.q)=0
.ic v(xcore.xarr.xr9c15.qb)={vdd} v(xcore.xarr.xr9c15.q)=0
.ic v(xcore.xarr.xr10c0.qb)={vdd} v(xcore.xarr.xr10c0.q)=0
.ic v(xcore.xarr.xr10c1.q)={vdd} v(xcore.xarr.xr10c1.qb)=0
.ic v(xcore.xarr.xr10c2.qb)={vdd} v(xcore.xarr.xr10c2.q)=0
.ic v(xcore.xarr.xr10c3.q)={vdd} v(xcore.xarr.xr10c3.qb)=0
.ic v(xcore.xarr.xr10c4.qb)={vdd} v(xcore.xarr.xr10c4.q)=0
.ic v(xcore.xarr.xr10c5.qb)={vdd} v(xcore.xarr.xr10c5.q)=0
.ic v(xcore.xarr.xr10c6.qb)={vdd} v(xcore.xarr.xr10c6.q)=0
.ic v(xcore.xarr.xr10c7.qb)={vdd} v(xcore.xarr.xr10c7.q)=0
.ic v(xcore.xarr.xr10c8.qb)={vdd} v(xcore.xarr.xr10c8.q)=0
.ic v(xcore.xarr.xr10c9.qb)={vdd} v(xcore.xarr.xr10c9.q)=0
.ic v(xcore.xarr.xr10c10.q)={vdd} v(xcore.xarr.xr10c10.qb)=0
.ic v(xcore.xarr.xr10c11.q)={vdd} v(xcore.xarr.xr10c11.qb)=0
.ic v(xcore.xarr.xr10c12.q)={vdd} v(xcore.xarr.xr10c12.qb)=0
.ic v(xcore.xarr.xr10c13.q)={vdd} v(xcore.xarr.xr10c13.qb)=0
.ic v(xcore.xarr.xr10c14.qb)={vdd} v(xcore.xarr.xr10c14.q)=0
.ic v(xcore.xarr.xr10c15.q)={vdd} v(xcore.xarr.xr10c15.qb)=0
.ic v(xcore.xarr.xr11c0.q)={vdd} v(xcore.xarr.xr11c0.qb)=0
.ic v(xcore.xarr.xr11c1.qb)={vdd} v(xcore.xarr.xr11c1.q)=0
.ic v(xcore.xarr.xr11c2.q)={vdd} v(xcore.xarr.xr11c2.qb)=0
.ic v(xcore.xarr.xr11c3.qb)={vdd} v(xcore.xarr.xr11c3.q)=0
.ic v(xcore.xarr.xr11c4.q)={vdd} v(xcore.xarr.xr11c4.qb)=0
.ic v(xcore.xarr.xr11c5.q)={vdd} v(xcore.xarr.xr11c5.qb)=0
.ic v(xcore.xarr.xr11c6.q)={vdd} v(xcore.xarr.xr11c6.qb)=0
.ic v(xcore.xarr.xr11c7.q)={vdd} v(xcore.xarr.xr11c7.qb)=0
.ic v(xcore.xarr.xr11c8.q)={vdd} v(xcore.xarr.xr11c8.qb)=0
.ic v(xcore.xarr.xr11c9.q)={vdd} v(xcore.xarr.xr11c9.qb)=0
.ic v(xcore.xarr.xr11c10.qb)={vdd} v(xcore.xarr.xr11c10.q)=0
.ic v(xcore.xarr.xr11c11.q)={vdd} v(xcore.xarr.xr11c11.qb)=0
.ic v(xcore.xarr.xr11c12.q)={vdd} v(xcore.xarr.xr11c12.qb)=0
.ic v(xcore.xarr.xr11c13.q)={vdd} v(xcore.xarr.xr11c13.qb)=0
.ic v(xcore.xarr.xr11c14.qb)={vdd} v(xcore.xarr.xr11c14.q)=0
.ic v(xcore.xarr.xr11c15.q)={vdd} v(xcore.xarr.xr11c15.qb)=0
.ic v(xcore.xarr.xr12c0.qb)={vdd} v(xcore.xarr.xr12c0.q)=0
.ic v(xcore.xarr.xr12c1.qb)={vdd} v(xcore.xarr.xr12c1.q)=0
.ic v(xcore.xarr.xr12c2.qb)={vdd} v(xcore.xarr.xr12c2.q)=0
.ic v(xcore.xarr.xr12c3.qb)={vdd} v(xcore.xarr.xr12c3.q)=0
.ic v(xcore.xarr.xr12c4.qb)={vdd} v(xcore.xarr.xr12c4.q)=0
.ic v(xcore.xarr.xr12c5.q)={vdd} v(xcore.xarr.xr12c5.qb)=0
.ic v(xcore.xarr.xr12c6.q)={vdd} v(xcore.xarr.xr12c6.qb)=0
.ic v(xcore.xarr.xr12c7.q)={vdd} v(xcore.xarr.xr12c7.qb)=0
.ic v(xcore.xarr.xr12c8.qb)={vdd} v(xcore.xarr.xr12c8.q)=0
.ic v(xcore.xarr.xr12c9.qb)={vdd} v(xcore.xarr.xr12c9.q)=0
.ic v(xcore.xarr.xr12c10.q)={vdd} v(xcore.xarr.xr12c10.qb)=0
.ic v(xcore.xarr.xr12c11.qb)={vdd} v(xcore.xarr.xr12c11.q)=0
.ic v(xcore.xarr.xr12c12.q)={vdd} v(xcore.xarr.xr12c12.qb)=0
.ic v(xcore.xarr.xr12c13.qb)={vdd} v(xcore.xarr.xr12c13.q)=0
.ic v(xcore.xarr.xr12c14.qb)={vdd} v(xcore.xarr.xr12c14.q)=0
.ic v(xcore.xarr.xr12c15.q)={vdd} v(xcore.xarr.xr12c15.qb)=0
.ic v(xcore.xarr.xr13c0.qb)={vdd} v(xcore.xarr.xr13c0.q)=0
.ic v(xcore.xarr.xr13c1.q)={vdd} v(xcore.xarr.xr13c1.qb)=0
.ic v(xcore.xarr.xr13c2.q)={vdd} v(xcore.xarr.xr13c2.qb)=0
.ic v(xcore.xarr.xr13c3.qb)={vdd} v(xcore.xarr.xr13c3.q)=0
.ic v(xcore.xarr.xr13c4.qb)={vdd} v(xcore.xarr.xr13c4.q)=0
.ic v(xcore.xarr.xr13c5.q)={vdd} v(xcore.xarr.xr13c5.qb)=0
.ic v(xcore.xarr.xr13c6.qb)={vdd} v(xcore.xarr.xr13c6.q)=0
.ic v(xcore.xarr.xr13c7.q)={vdd} v(xcore.xarr.xr13c7.qb)=0
.ic v(xcore.xarr.xr13c8.qb)={vdd} v(xcore.xarr.xr13c8.q)=0
.ic v(xcore.xarr.xr13c9.qb)={vdd} v(xcore.xarr.xr13c9.q)=0
.ic v(xcore.xarr.xr13c10.qb)={vdd} v(xcore.xarr.xr13c10.q)=0
.ic v(xcore.xarr.xr13c11.q)={vdd} v(xcore.xarr.xr13c11.qb)=0
.ic v(xcore.xarr.xr13c12.qb)={vdd} v(xcore.xarr.xr13c12.q)=0
.ic v(xcore.xarr.xr13c13.qb)={vdd} v(xcore.xarr.xr13c13.q)=0
.ic v(xcore.xarr.xr13c14.q)={vdd} v(xcore.xarr.xr13c14.qb)=0
.ic v(xcore.xarr.xr13c15.q)={vdd} v(xcore.xarr.xr13c15.qb)=0
.ic v(xcore.xarr.xr14c0.qb)={vdd} v(xcore.xarr.xr14c0.q)=0
.ic v(xcore.xarr.xr14c1.q)={vdd} v(xcore.xarr.xr14c1.qb)=0
.ic v(xcore.xarr.xr14c2.q)={vdd} v(xcore.xarr.xr14c2.qb)=0
.ic v(xcore.xarr.xr14c3.qb)={vdd} v(xcore.xarr.xr14c3.q)=0
.ic v(xcore.xarr.xr14c4.q)={vdd} v(xcore.xarr.xr14c4.qb)=0
.ic v(xcore.xarr.xr14c5.q)={vdd} v(xcore.xarr.xr14c5.qb)=0
.ic v(xcore.xarr.xr14c6.qb)={vdd} v(xcore.xarr.xr14c6.q)=0
.ic v(xcore.xarr.xr14c7.qb)={vdd} v(xcore.xarr.xr14c7.q)=0
.ic v(xcore.xarr.xr14c8.q)={vdd} v(xcore.xarr.xr14c8.qb)=0
.ic v(xcore.xarr.xr14c9.q)={vdd} v(xcore.xarr.xr14c9.qb)=0
.ic v(xcore.xarr.xr14c10.q)={vdd} v(xcore.xarr.xr14c10.qb)=0
.ic v(xcore.xarr.xr14c11.qb)={vdd} v(xcore.xarr.xr14c11.q)=0
.ic v(xcore.xarr.xr14c12.qb)={vdd} v(xcore.xarr.xr14c12.q)=0
.ic v(xcore.xarr.xr14c13.qb)={vdd} v(xcore.xarr.xr14c13.q)=0
.ic v(xcore.xarr.xr14c14.qb)={vdd} v(xcore.xarr.xr14c14.q)=0
.ic v(xcore.xarr.xr14c15.qb)={vdd} v(xcore.xarr.xr14c15.q)=0
.ic v(xcore.xarr.xr15c0.q)={vdd} v(xcore.xarr.xr15c0.qb)=0
.ic v(xcore.xarr.xr15c1.qb)={vdd} v(xcore.xarr.xr15c1.q)=0
.ic v(xcore.xarr.xr15c2.qb)={vdd} v(xcore.xarr.xr15c2.q)=0
.ic v(xcore.xarr.xr15c3.q)={vdd} v(xcore.xarr.xr15c3.qb)=0
.ic v(xcore.xarr.xr15c4.q)={vdd} v(xcore.xarr.xr15c4.qb)=0
.ic v(xcore.xarr.xr15c5.q)={vdd} v(xcore.xarr.xr15c5.qb)=0
.ic v(xcore.xarr.xr15c6.qb)={vdd} v(xcore.xarr.xr15c6.q)=0
.ic v(xcore.xarr.xr15c7.q)={vdd} v(xcore.xarr.xr15c7.qb)=0
.ic v(xcore.xarr.xr15c8.q)={vdd} v(xcore.xarr.xr15c8.qb)=0
.ic v(xcore.xarr.xr15c9.qb)={vdd} v(xcore.xarr.xr15c9.q)=0
.ic v(xcore.xarr.xr15c10.q)={vdd} v(xcore.xarr.xr15c10.qb)=0
.ic v(xcore.xarr.xr15c11.q)={vdd} v(xcore.xarr.xr15c11.qb)=0
.ic v(xcore.xarr.xr15c12.qb)={vdd} v(xcore.xarr.xr15c12.q)=0
.ic v(xcore.xarr.xr15c13.q)={vdd} v(xcore.xarr.xr15c13.qb)=0
.ic v(xcore.xarr.xr15c14.q)={vdd} v(xcore.xarr.xr15c14.qb)=0
.ic v(xcore.xarr.xr15c15.q)={vdd} v(xcore.xarr.xr15c15.qb)=0
.ic v(xcore.sq0)={vdd} v(xcore.sqb0)=0
.ic v(xcore.sq1)={vdd} v(xcore.sqb1)=0
.ic v(xcore.sqb2)={vdd} v(xcore.sq2)=0
.ic v(xcore.sq3)={vdd} v(xcore.sqb3)=0
.ic v(xcore.sqb4)={vdd} v(xcore.sq4)=0
.ic v(xcore.sq5)={vdd} v(xcore.sqb5)=0
.ic v(xcore.sq6)={vdd} v(xcore.sqb6)=0
.ic v(xcore.sq7)={vdd} v(xcore.sqb7)=0
.ic v(xcore.sqb8)={vdd} v(xcore.sq8)=0
.ic v(xcore.sq9)={vdd} v(xcore.sqb9)=0
.ic v(xcore.sq10)={vdd} v(xcore.sqb10)=0
.ic v(xcore.sq11)={vdd} v(xcore.sqb11)=0
.ic v(xcore.sqb12)={vdd} v(xcore.sq12)=0
.ic v(xcore.sq13)={vdd} v(xcore.sqb13)=0
.ic v(xcore.sqb14)={vdd} v(xcore.sq14)=0
.ic v(xcore.sqb15)={vdd} v(xcore.sq15)=0
