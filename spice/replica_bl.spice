* replica read bitline: times SAE for the 16 sense amplifiers
* replica word-line gate and driver, copies of the decoder's final stage
.subckt rb_nand3 A B EN Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPE Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNA Y A N1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMNB N1 B N2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMNE N2 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
.ends rb_nand3

.subckt rb_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends rb_inv

* replica read stack: access over a data device, both as in sram_cell10t
.subckt rb_stack RWL DATA RBL VSS
XMA RBL RWL N1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMD N1 DATA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends rb_stack

.subckt replica_bl REN PRE_RN SAE VDD VSS

* REPLICA WORD LINE
XGATE VDD VDD REN RWLN VDD VSS rb_nand3
XDRV RWLN RRWL VDD VSS rb_inv
* the row's other 30 access gates and 14.4 fF of wire, so RRWL rises as a real RWL does
XCRWL RRWL VSS cparasitic c=20f

* REPLICA STACKS
* Two stacks on discharge the replica twice as fast as a cell does its bitline. The detector
* trips about 0.35 V down, which leaves a split of about 170 mV on the read bitlines.
XS0 RRWL VDD RBLR VSS rb_stack
XS1 RRWL VDD RBLR VSS rb_stack
XS2 VSS VSS RBLR VSS rb_stack
XS3 VSS VSS RBLR VSS rb_stack
XS4 VSS VSS RBLR VSS rb_stack
XS5 VSS VSS RBLR VSS rb_stack
XS6 VSS VSS RBLR VSS rb_stack
XS7 VSS VSS RBLR VSS rb_stack
XS8 VSS VSS RBLR VSS rb_stack
XS9 VSS VSS RBLR VSS rb_stack
XS10 VSS VSS RBLR VSS rb_stack
XS11 VSS VSS RBLR VSS rb_stack
XS12 VSS VSS RBLR VSS rb_stack
XS13 VSS VSS RBLR VSS rb_stack
XS14 VSS VSS RBLR VSS rb_stack
XS15 VSS VSS RBLR VSS rb_stack

* COLUMN LOADS
* wire of one column, its precharge and equaliser drains, and one sense-amplifier input gate
XCRBL RBLR VSS cparasitic c=7.68f
XMPRE RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMEQD RBLR VDD RBLR VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMSAD VSS RBLR VSS VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1

* DETECTOR AND SAE DRIVER
* detector PMOS at twice the NMOS width puts its threshold near VDD/2 at every corner
XMDP DET RBLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMDN DET RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBP SAEN DET VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMBN SAEN DET VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* 16 tails and 72 um of wire, about 60 fF
XMSP SAE SAEN VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
XMSN SAE SAEN VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=2 m=1

.ends replica_bl
