* 4-to-16 row decoder: two 2-to-4 NAND predecoders, final NAND3 gated by REN or WEN, inverter drivers
.subckt rd_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends rd_inv

* predecode NAND2: series NMOS at twice the inverter's width
.subckt rd_nand2 A B Y VDD VSS
XMPA Y A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMNA Y A N1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMNB N1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
.ends rd_nand2

.subckt row_decoder A0 A1 A2 A3 REN WEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* ADDRESS COMPLEMENTS
XIA0 A0 A0B VDD VSS rd_inv
XIA1 A1 A1B VDD VSS rd_inv
XIA2 A2 A2B VDD VSS rd_inv
XIA3 A3 A3B VDD VSS rd_inv

* PREDECODE A1 A0
XPL0 A0B A1B PLN0 VDD VSS rd_nand2
XPL1 A0 A1B PLN1 VDD VSS rd_nand2
XPL2 A0B A1 PLN2 VDD VSS rd_nand2
XPL3 A0 A1 PLN3 VDD VSS rd_nand2
XIL0 PLN0 PL0 VDD VSS rd_inv
XIL1 PLN1 PL1 VDD VSS rd_inv
XIL2 PLN2 PL2 VDD VSS rd_inv
XIL3 PLN3 PL3 VDD VSS rd_inv

* PREDECODE A3 A2
XPH0 A2B A3B PHN0 VDD VSS rd_nand2
XPH1 A2 A3B PHN1 VDD VSS rd_nand2
XPH2 A2B A3 PHN2 VDD VSS rd_nand2
XPH3 A2 A3 PHN3 VDD VSS rd_nand2
XIH0 PHN0 PH0 VDD VSS rd_inv
XIH1 PHN1 PH1 VDD VSS rd_inv
XIH2 PHN2 PH2 VDD VSS rd_inv
XIH3 PHN3 PH3 VDD VSS rd_inv

* READ WORD LINES
XRN0 PL0 PH0 REN RN0 VDD VSS rd_nand3
XRN1 PL1 PH0 REN RN1 VDD VSS rd_nand3
XRN2 PL2 PH0 REN RN2 VDD VSS rd_nand3
XRN3 PL3 PH0 REN RN3 VDD VSS rd_nand3
XRN4 PL0 PH1 REN RN4 VDD VSS rd_nand3
XRN5 PL1 PH1 REN RN5 VDD VSS rd_nand3
XRN6 PL2 PH1 REN RN6 VDD VSS rd_nand3
XRN7 PL3 PH1 REN RN7 VDD VSS rd_nand3
XRN8 PL0 PH2 REN RN8 VDD VSS rd_nand3
XRN9 PL1 PH2 REN RN9 VDD VSS rd_nand3
XRN10 PL2 PH2 REN RN10 VDD VSS rd_nand3
XRN11 PL3 PH2 REN RN11 VDD VSS rd_nand3
XRN12 PL0 PH3 REN RN12 VDD VSS rd_nand3
XRN13 PL1 PH3 REN RN13 VDD VSS rd_nand3
XRN14 PL2 PH3 REN RN14 VDD VSS rd_nand3
XRN15 PL3 PH3 REN RN15 VDD VSS rd_nand3
XRD0 RN0 RWL0 VDD VSS rd_driver
XRD1 RN1 RWL1 VDD VSS rd_driver
XRD2 RN2 RWL2 VDD VSS rd_driver
XRD3 RN3 RWL3 VDD VSS rd_driver
XRD4 RN4 RWL4 VDD VSS rd_driver
XRD5 RN5 RWL5 VDD VSS rd_driver
XRD6 RN6 RWL6 VDD VSS rd_driver
XRD7 RN7 RWL7 VDD VSS rd_driver
XRD8 RN8 RWL8 VDD VSS rd_driver
XRD9 RN9 RWL9 VDD VSS rd_driver
XRD10 RN10 RWL10 VDD VSS rd_driver
XRD11 RN11 RWL11 VDD VSS rd_driver
XRD12 RN12 RWL12 VDD VSS rd_driver
XRD13 RN13 RWL13 VDD VSS rd_driver
XRD14 RN14 RWL14 VDD VSS rd_driver
XRD15 RN15 RWL15 VDD VSS rd_driver

* WRITE WORD LINES
XWN0 PL0 PH0 WEN WN0 VDD VSS rd_nand3
XWN1 PL1 PH0 WEN WN1 VDD VSS rd_nand3
XWN2 PL2 PH0 WEN WN2 VDD VSS rd_nand3
XWN3 PL3 PH0 WEN WN3 VDD VSS rd_nand3
XWN4 PL0 PH1 WEN WN4 VDD VSS rd_nand3
XWN5 PL1 PH1 WEN WN5 VDD VSS rd_nand3
XWN6 PL2 PH1 WEN WN6 VDD VSS rd_nand3
XWN7 PL3 PH1 WEN WN7 VDD VSS rd_nand3
XWN8 PL0 PH2 WEN WN8 VDD VSS rd_nand3
XWN9 PL1 PH2 WEN WN9 VDD VSS rd_nand3
XWN10 PL2 PH2 WEN WN10 VDD VSS rd_nand3
XWN11 PL3 PH2 WEN WN11 VDD VSS rd_nand3
XWN12 PL0 PH3 WEN WN12 VDD VSS rd_nand3
XWN13 PL1 PH3 WEN WN13 VDD VSS rd_nand3
XWN14 PL2 PH3 WEN WN14 VDD VSS rd_nand3
XWN15 PL3 PH3 WEN WN15 VDD VSS rd_nand3
XWD0 WN0 WWL0 VDD VSS rd_driver
XWD1 WN1 WWL1 VDD VSS rd_driver
XWD2 WN2 WWL2 VDD VSS rd_driver
XWD3 WN3 WWL3 VDD VSS rd_driver
XWD4 WN4 WWL4 VDD VSS rd_driver
XWD5 WN5 WWL5 VDD VSS rd_driver
XWD6 WN6 WWL6 VDD VSS rd_driver
XWD7 WN7 WWL7 VDD VSS rd_driver
XWD8 WN8 WWL8 VDD VSS rd_driver
XWD9 WN9 WWL9 VDD VSS rd_driver
XWD10 WN10 WWL10 VDD VSS rd_driver
XWD11 WN11 WWL11 VDD VSS rd_driver
XWD12 WN12 WWL12 VDD VSS rd_driver
XWD13 WN13 WWL13 VDD VSS rd_driver
XWD14 WN14 WWL14 VDD VSS rd_driver
XWD15 WN15 WWL15 VDD VSS rd_driver

* WIRES
* The predecoders sit at the decoder's foot, so the predecoded lines and both enables run its
* 16 rows of 3.10 um (49.6 um of Metal2). A minimum-width line between two neighbours at
* minimum spacing is 0.462 fF/um with the coupling counted to ground, as Magic extracts it.
XCWPL0 PL0 VSS cparasitic c=22.9f
XCWPL1 PL1 VSS cparasitic c=22.9f
XCWPL2 PL2 VSS cparasitic c=22.9f
XCWPL3 PL3 VSS cparasitic c=22.9f
XCWPH0 PH0 VSS cparasitic c=22.9f
XCWPH1 PH1 VSS cparasitic c=22.9f
XCWPH2 PH2 VSS cparasitic c=22.9f
XCWPH3 PH3 VSS cparasitic c=22.9f
XCWREN REN VSS cparasitic c=22.9f
XCWWEN WEN VSS cparasitic c=22.9f

.ends row_decoder
