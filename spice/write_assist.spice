* column supply collapse, ratioed so that every code has a DC level
.subckt write_assist AEN ACODE0 ACODE1 ACODE2 VDDC VDD VSS

* HEADER AND KEEPER
* header off only while AEN is high; 1u restores 16 cells' VDDC in well under 1 ns
XMHDR VDDC AEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* keeper always on and in its linear region near VDD, so each unit's current is a VDDC step
XMKEEP VDDC VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* FLOOR CLAMP
* A diode PMOS takes over once VDDC is a threshold below VDD. The deep codes then flatten
* at a level that tracks the cells' own pull-up threshold, which keeps half-selected cells bistable.
XMCLMP VDDC VDDC VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1

* PULL-DOWN UNITS
* a unit is a code switch over a long AEN device in saturation; 2 um length gives
* 40 to 60 mV a unit at tt while the keeper is linear
XMSW0 VDDC ACODE0 U0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN0 U0 AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1

XMSW1A VDDC ACODE1 U1A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN1A U1A AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMSW1B VDDC ACODE1 U1B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN1B U1B AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1

XMSW2A VDDC ACODE2 U2A VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN2A U2A AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMSW2B VDDC ACODE2 U2B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN2B U2B AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMSW2C VDDC ACODE2 U2C VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN2C U2C AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1
XMSW2D VDDC ACODE2 U2D VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMEN2D U2D AEN VSS VSS sg13_lv_nmos w=0.15u l=2.0u ng=1 m=1

.ends write_assist
