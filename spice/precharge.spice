* PMOS precharge of the read and write bitlines of one column
.subckt precharge PRE_RN PRE_WN RBL RBLB WBL WBLB VDD

* READ PAIR
* read bitlines swing only a few hundred mV, so 0.4u restores them inside the low phase
XMRP RBL PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMRPB RBLB PRE_RN VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
* equaliser cancels what is left of the split before the next read
XMREQ RBL PRE_RN RBLB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* WRITE PAIR
* write bitlines return from 0 V, so they get the wider devices
XMWP WBL PRE_WN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMWPB WBLB PRE_WN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

.ends precharge
