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
* Four stacks on against the load of three columns, so the replica falls 4/3 as fast as a read
* bitline. With four against one column, the weakest read stack of the array (its access device
* 100 mV above nominal) kept only 100 mV of split at SAE at sf_cold. Mismatch of the read stacks
* sets that tail, and only a longer discharge covers it. The 48 stacks are three columns of 16.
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
XS16 VSS VSS RBLR VSS rb_stack
XS17 VSS VSS RBLR VSS rb_stack
XS18 VSS VSS RBLR VSS rb_stack
XS19 VSS VSS RBLR VSS rb_stack
XS20 VSS VSS RBLR VSS rb_stack
XS21 VSS VSS RBLR VSS rb_stack
XS22 VSS VSS RBLR VSS rb_stack
XS23 VSS VSS RBLR VSS rb_stack
XS24 VSS VSS RBLR VSS rb_stack
XS25 VSS VSS RBLR VSS rb_stack
XS26 VSS VSS RBLR VSS rb_stack
XS27 VSS VSS RBLR VSS rb_stack
XS28 VSS VSS RBLR VSS rb_stack
XS29 VSS VSS RBLR VSS rb_stack
XS30 VSS VSS RBLR VSS rb_stack
XS31 VSS VSS RBLR VSS rb_stack
XS32 VSS VSS RBLR VSS rb_stack
XS33 VSS VSS RBLR VSS rb_stack
XS34 VSS VSS RBLR VSS rb_stack
XS35 VSS VSS RBLR VSS rb_stack
XS36 VSS VSS RBLR VSS rb_stack
XS37 VSS VSS RBLR VSS rb_stack
XS38 VSS VSS RBLR VSS rb_stack
XS39 VSS VSS RBLR VSS rb_stack
XS40 VSS VSS RBLR VSS rb_stack
XS41 VSS VSS RBLR VSS rb_stack
XS42 VSS VSS RBLR VSS rb_stack
XS43 VSS VSS RBLR VSS rb_stack
XS44 VSS VSS RBLR VSS rb_stack
XS45 VSS VSS RBLR VSS rb_stack
XS46 VSS VSS RBLR VSS rb_stack
XS47 VSS VSS RBLR VSS rb_stack

* COLUMN LOADS
XCRBL1 RBLR VSS cparasitic c=7.68f $ column wire, as in sram_array
XMPRE1 RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 $ matches the column's precharge device
XMEQD1 RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ one drain of the equaliser, as a column has
* The dummy input sits over an off tail, so its source floats up as the real input's does
* before SAE. A grounded source would give it a full channel and about 5 fF too much.
XMSAD1 VDD RBLR DTAIL1 VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1 $ matches XMIN of sense_amp
XMSAT1 DTAIL1 VSS VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1 $ matches XMTAIL of sense_amp, held off

XCRBL2 RBLR VSS cparasitic c=7.68f
XMPRE2 RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMEQD2 RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMSAD2 VDD RBLR DTAIL2 VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1
XMSAT2 DTAIL2 VSS VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1

XCRBL3 RBLR VSS cparasitic c=7.68f
XMPRE3 RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMEQD3 RBLR PRE_RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMSAD3 VDD RBLR DTAIL3 VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1
XMSAT3 DTAIL3 VSS VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1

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
