* replica read bitline: times SAE for the 16 sense amplifiers
* replica read stack: access over a data device, both as in sram_cell10t
.subckt rb_stack RWL DATA RBL VSS
XMA RBL RWL N1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ copy of the cell's read access device
XMD N1 DATA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 $ copy of the cell's read data device
.ends rb_stack

.subckt replica_bl REN PRE_RN SAE VDD VSS

* REPLICA WORD LINE
XGATE VDD VDD REN RWLN VDD VSS rd_nand3
XDRV RWLN RRWL VDD VSS rd_driver
XCRWL RRWL VSS cparasitic c=14.4f $ word-line wire, as in sram_array

* REPLICA ROW
* The other 28 read access gates of a row hang on RRWL as off-side stacks, so the replica
* word line carries the 32 gates of a real one.
XW0 RRWL VSS VDD VSS rb_stack
XW1 RRWL VSS VDD VSS rb_stack
XW2 RRWL VSS VDD VSS rb_stack
XW3 RRWL VSS VDD VSS rb_stack
XW4 RRWL VSS VDD VSS rb_stack
XW5 RRWL VSS VDD VSS rb_stack
XW6 RRWL VSS VDD VSS rb_stack
XW7 RRWL VSS VDD VSS rb_stack
XW8 RRWL VSS VDD VSS rb_stack
XW9 RRWL VSS VDD VSS rb_stack
XW10 RRWL VSS VDD VSS rb_stack
XW11 RRWL VSS VDD VSS rb_stack
XW12 RRWL VSS VDD VSS rb_stack
XW13 RRWL VSS VDD VSS rb_stack
XW14 RRWL VSS VDD VSS rb_stack
XW15 RRWL VSS VDD VSS rb_stack
XW16 RRWL VSS VDD VSS rb_stack
XW17 RRWL VSS VDD VSS rb_stack
XW18 RRWL VSS VDD VSS rb_stack
XW19 RRWL VSS VDD VSS rb_stack
XW20 RRWL VSS VDD VSS rb_stack
XW21 RRWL VSS VDD VSS rb_stack
XW22 RRWL VSS VDD VSS rb_stack
XW23 RRWL VSS VDD VSS rb_stack
XW24 RRWL VSS VDD VSS rb_stack
XW25 RRWL VSS VDD VSS rb_stack
XW26 RRWL VSS VDD VSS rb_stack
XW27 RRWL VSS VDD VSS rb_stack

* REPLICA STACKS
* Four stacks on, not more. A column's split spreads by about 13% (one sigma) at sf_cold, and
* the least split must still clear 100 mV at 4 sigma.
XS0 RRWL VDD RBLR VSS rb_stack
XS1 RRWL VDD RBLR VSS rb_stack
XS2 RRWL VDD RBLR VSS rb_stack
XS3 RRWL VDD RBLR VSS rb_stack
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
XCRBL RBLR VSS cparasitic c=7.68f $ column wire, as in sram_array
XMPRE RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 $ matches the column's precharge device
XMEQD RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ one drain of the equaliser, as a column has
* The dummy input sits over an off tail, so its source floats up as the real input's does
* before SAE. A grounded source would give it a full channel and about 5 fF too much.
XMSAD VDD RBLR DTAIL VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1 $ matches XMIN of sense_amp
XMSAT DTAIL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1 $ matches XMTAIL of sense_amp, held off

* DETECTOR AND SAE DRIVER
* Each stage is skewed towards the edge that fires SAE. The reset edges have the whole low phase.
* No ratio lifts the detector's trip above VDD less the PMOS threshold (about 0.3 V at tt), so the
* replica falls through most of its swing before DET moves, and the stack count allows for it.
XMDP DET RBLR VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 $ wide for a fast DET rise
XMDN DET RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 $ reset only
XMBP SAEN DET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 $ reset only
XMBN SAEN DET VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 $ fans out about 4 to the SAE driver
XMSP SAE SAEN VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 m=1 $ 16 latches and their wire, about 150 fF
XMSN SAE SAEN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ reset only
XCSAE SAE VSS cparasitic c=14.4f $ SAE wire across 16 columns of 4.5 um

.ends replica_bl
