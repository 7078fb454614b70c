.subckt sense_amp SAE RBL RBLB Q QB VDD VSS

* STRONGARM LATCH
XMTAIL tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1 $ wide and short so the tail is no limit at ss_cold
XMIN x RBL tail VSS sg13_lv_nmos w=1.6u l=0.4u ng=1 m=1 $ 0.64 um2 for about 7 mV of pair offset, gate kept near 9 fF
XMINB xb RBLB tail VSS sg13_lv_nmos w=1.6u l=0.4u ng=1 m=1 $ matches XMIN
XMN sa sab x VSS sg13_lv_nmos w=2u l=0.4u ng=1 m=1 $ 0.8 um2 keeps this pair near 3 mV at the input
XMNB sab sa xb VSS sg13_lv_nmos w=2u l=0.4u ng=1 m=1 $ matches XMN
XMP sa sab VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1 $ 0.25 um2, the PMOS pair weighs least at the input
XMPB sab sa VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 m=1 $ matches XMP

* RESET
XMRS sa SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ restores the output inside the shortest SAE low phase
XMRSB sab SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 $ matches XMRS
XMRX x SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ small, the inner node needs only to start from VDD
XMRXB xb SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ matches XMRX

* SR LATCH
XMQP1 Q sab VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ sets Q, sized for the buffer and 10 fF in about 100 ps
XMQP2 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ holds Q only
XMQN1 Q QB nq VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ series pair at twice the PMOS strength
XMQN2 nq sab VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ matches XMQN1
XMBP1 QB sa VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 $ mirror of XMQP1, so SA and SAB see equal loads
XMBP2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 $ mirror of XMQP2
XMBN1 QB Q nqb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ mirror of XMQN1
XMBN2 nqb sa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 $ mirror of XMQN2

.ends
