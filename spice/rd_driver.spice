* word-line driver: about 16 fF of gates and wire a line, under 150 ps at ss_cold
.subckt rd_driver A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends rd_driver
