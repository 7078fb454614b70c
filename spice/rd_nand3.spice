* final NAND3: the enable on the bottom device, so the predecoded inputs settle ahead of it
.subckt rd_nand3 A B EN Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPE Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNA Y A N1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMNB N1 B N2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMNE N2 EN VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
.ends rd_nand3
