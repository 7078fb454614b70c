* floating bitlines after a retention, the worst start for a first read of row 0
* Typed out by scripts/gen_powerup.py (seed 2026); edit the script, not this file.
.ic v(xcore.rblb0)={vdd} v(xcore.rbl0)=0 v(xcore.wbl0)=0 v(xcore.wblb0)=0
.ic v(xcore.rbl1)={vdd} v(xcore.rblb1)=0 v(xcore.wbl1)=0 v(xcore.wblb1)=0
.ic v(xcore.rblb2)={vdd} v(xcore.rbl2)=0 v(xcore.wbl2)=0 v(xcore.wblb2)=0
.ic v(xcore.rblb3)={vdd} v(xcore.rbl3)=0 v(xcore.wbl3)=0 v(xcore.wblb3)=0
.ic v(xcore.rbl4)={vdd} v(xcore.rblb4)=0 v(xcore.wbl4)=0 v(xcore.wblb4)=0
.ic v(xcore.rbl5)={vdd} v(xcore.rblb5)=0 v(xcore.wbl5)=0 v(xcore.wblb5)=0
.ic v(xcore.rbl6)={vdd} v(xcore.rblb6)=0 v(xcore.wbl6)=0 v(xcore.wblb6)=0
.ic v(xcore.rblb7)={vdd} v(xcore.rbl7)=0 v(xcore.wbl7)=0 v(xcore.wblb7)=0
.ic v(xcore.rblb8)={vdd} v(xcore.rbl8)=0 v(xcore.wbl8)=0 v(xcore.wblb8)=0
.ic v(xcore.rblb9)={vdd} v(xcore.rbl9)=0 v(xcore.wbl9)=0 v(xcore.wblb9)=0
.ic v(xcore.rblb10)={vdd} v(xcore.rbl10)=0 v(xcore.wbl10)=0 v(xcore.wblb10)=0
.ic v(xcore.rbl11)={vdd} v(xcore.rblb11)=0 v(xcore.wbl11)=0 v(xcore.wblb11)=0
.ic v(xcore.rblb12)={vdd} v(xcore.rbl12)=0 v(xcore.wbl12)=0 v(xcore.wblb12)=0
.ic v(xcore.rbl13)={vdd} v(xcore.rblb13)=0 v(xcore.wbl13)=0 v(xcore.wblb13)=0
.ic v(xcore.rblb14)={vdd} v(xcore.rbl14)=0 v(xcore.wbl14)=0 v(xcore.wblb14)=0
.ic v(xcore.rbl15)={vdd} v(xcore.rblb15)=0 v(xcore.wbl15)=0 v(xcore.wblb15)=0
