* COLUMN LOAD
* Rows 1 to 15 of a column as one idle cell of kit devices with m=15, holding its data with both
* word lines off. The devices copy the extracted cell, junctions included. Copies made with m share
* one mismatch draw, which is the spread of the average that a load needs.
* The capacitors are those of the extracted 16 x 16 array layout (capacitance only)
* less row 0's own extracted cell, which the row instance carries. A column has 11.59 fF on
* VDDC, 11.92 fF on WBL and 14.29 fF on WBLB, of which that cell holds 0.79, 0.76 and 0.69 fF.
* Couplings between nets that move in a write are kept as such. The internal nodes of rows 1 to
* 15 are lumped on q and qb, and VDD, the idle word lines and the read stack nodes on VSS.
.subckt column_load VDDC WBL WBLB RBL RBLB VDD VSS
XMWA1 WBL VSS q VSS sg13_lv_nmos ad=0.1035p pd=1.29u as=77.5f ps=0.895u w=0.3u l=0.18u m=15 pre_layout=0
XMPU1 q qb VDDC VDD sg13_lv_pmos ad=0.10275p pd=1.37u as=0.1005p ps=1.34u w=0.15u l=0.28u m=15 pre_layout=0
XMPU2 VDDC q qb VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.10275p ps=1.37u w=0.15u l=0.28u m=15 pre_layout=0
XMRA1 rn1 VSS RBL VSS sg13_lv_nmos ad=46.125f pd=0.765u as=0.1005p ps=1.34u w=0.15u l=0.13u m=15 pre_layout=0
XMPD2 VSS q qb VSS sg13_lv_nmos ad=0.104p pd=1.34u as=0.137p ps=1.67u w=0.2u l=0.13u m=15 pre_layout=0
XMPD1 q qb VSS VSS sg13_lv_nmos ad=77.5f pd=0.895u as=0.104p ps=1.34u w=0.2u l=0.13u m=15 pre_layout=0
XMRD2 VSS qb rn2 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=46.125f ps=0.765u w=0.15u l=0.13u m=15 pre_layout=0
XMRA2 rn2 VSS RBLB VSS sg13_lv_nmos ad=46.125f pd=0.765u as=0.1005p ps=1.34u w=0.15u l=0.13u m=15 pre_layout=0
XMWA2 WBLB VSS qb VSS sg13_lv_nmos ad=0.1035p pd=1.29u as=0.1035p ps=1.29u w=0.3u l=0.18u m=15 pre_layout=0
XMRD1 VSS q rn1 VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=46.125f ps=0.765u w=0.15u l=0.13u m=15 pre_layout=0

XCVW VDDC WBL cparasitic c=2.75f
XCVR VDDC RBL cparasitic c=0.79f
XCVQ VDDC q cparasitic c=2.00f
XCVQB VDDC qb cparasitic c=1.73f
XCV VDDC VSS cparasitic c=3.58f
XCWR WBL RBLB cparasitic c=4.93f
XCWQ WBL q cparasitic c=0.73f
XCW WBL VSS cparasitic c=2.76f
XCBR WBLB RBL cparasitic c=5.49f
XCBQB WBLB qb cparasitic c=0.85f
XCB WBLB VSS cparasitic c=2.19f
XCRQB RBL qb cparasitic c=0.83f
XCR RBL VSS cparasitic c=2.94f
XCRB RBLB VSS cparasitic c=2.56f
XCQQB q qb cparasitic c=2.53f
XCQ q VSS cparasitic c=7.39f
XCQB qb VSS cparasitic c=11.51f
.ends column_load
