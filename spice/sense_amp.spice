.subckt sense_amp SAE RBL RBLB Q QB VDD VSS

* STRONGARM LATCH
XMTAIL tail SAE VSS VSS sg13_lv_nmos w=1.5u l=0.3u ng=1 m=1 $ sets the current, a stronger tail raises the latch pairs' share of the offset
XMIN x RBL tail VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1 $ 0.8 um2 for 6.2 mV of pair offset, wide so it integrates at a low overdrive
XMINB xb RBLB tail VSS sg13_lv_nmos w=5u l=0.16u ng=1 m=1 $ matches XMIN
XMN sa sab x VSS sg13_lv_nmos w=4u l=0.4u ng=1 m=1 $ 1.6 um2, this pair reaches the input at a gain near 1 at 0.8 V
XMNB sab sa xb VSS sg13_lv_nmos w=4u l=0.4u ng=1 m=1 $ matches XMN
XMP sa sab VDD VDD sg13_lv_pmos w=1.5u l=0.25u ng=1 m=1 $ 0.375 um2, wide enough to restore the winning side at ss_cold
XMPB sab sa VDD VDD sg13_lv_pmos w=1.5u l=0.25u ng=1 m=1 $ matches XMP

* RESET
XMRS sa SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ resets the output in about 1.5 ns at ss_cold
XMRSB sab SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ matches XMRS
XMRX x SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ small, the inner node only has to start each decision at VDD
XMRXB xb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ matches XMRX

* SR LATCH
XMQP1 Q sab VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 $ sets Q into the buffer and 10 fF while SAB is still falling
XMQP2 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ holds Q only
XMQN1 Q QB nq VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 m=1 $ resets Q, L of 0.2 um for a lower threshold at ss_cold
XMQN2 nq sab VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 m=1 $ matches XMQN1
XMBP1 QB sa VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 $ mirror of XMQP1, so SA and SAB see equal loads
XMBP2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ mirror of XMQP2
XMBN1 QB Q nqb VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 m=1 $ mirror of XMQN1
XMBN2 nqb sa VSS VSS sg13_lv_nmos w=1.2u l=0.2u ng=1 m=1 $ mirror of XMQN2

.ends
