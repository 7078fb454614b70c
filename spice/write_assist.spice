* column supply collapse, ratioed so that every code has a DC level
.subckt write_assist AEN ACODE0 ACODE1 ACODE2 VDDC VDD VSS

* HEADER AND KEEPER
* header off only while AEN is high; 1u restores 16 cells' VDDC in well under 1 ns
XMHDR VDDC AEN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
* keeper always on and linear down to code 7, so each unit's current is an equal VDDC step;
* 0.31 um2 of gate keeps its mismatch, which sets every level, near 4 mV
XMKEEP VDDC VSS VDD VDD sg13_lv_pmos w=0.6u l=0.52u ng=1 m=1

* FLOOR CLAMP
* A diode PMOS takes over once VDDC is a threshold below VDD, so no code or mismatch can take
* the half-selected cells below the level that tracks their own pull-up threshold.
XMCLMP VDDC VDDC VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1

* PULL-DOWN UNITS
* A unit is a short AEN switch over a long code device in saturation. The 6 um length gives
* 20 to 35 mV a unit over the corners and keeps code 7 between 0.52 and 0.65 V.
* The long gates sit on the static code lines, so AEN sees only the small switches.
XMSW0 VDDC AEN U0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMCS0 U0 ACODE0 VSS VSS sg13_lv_nmos w=0.15u l=6.0u ng=1 m=1

* Bits 1 and 2 are two and four such units in parallel, written with m. Their shared middle node
* sits where each unit's own would, and the kit scales threshold and mobility mismatch with the
* gate area times m, so one draw has the spread of the units' average, as separate units give it.
XMSW1 VDDC AEN U1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XMCS1 U1 ACODE1 VSS VSS sg13_lv_nmos w=0.15u l=6.0u ng=1 m=2

XMSW2 VDDC AEN U2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XMCS2 U2 ACODE2 VSS VSS sg13_lv_nmos w=0.15u l=6.0u ng=1 m=4

.ends write_assist
