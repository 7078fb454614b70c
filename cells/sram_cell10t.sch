v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch on the collapsible column supply VDDC, PMOS bulk on VDD} -220 -150 0 0 0.3 0.3 {}
T {pull-ups 0.15/0.28: the long gate keeps them weak against the access NMOS at sf_cold, about 300 mV of write margin with no assist and a steady hold SNM} 0 -110 0 0 0.2 0.2 {}
T {pull-downs 0.2u: hold SNM near the midpoint, one off device of leakage a side} 0 180 0 0 0.2 0.2 {}
T {access 0.30/0.18: past the minimum length the write margin moves a third as much with each device's threshold, which cuts its mismatch sigma at sf_cold} -420 100 0 0 0.2 0.2 {}
T {read stacks at minimum: about 5 uA at ss_cold discharges 20 fF by 100 mV in 0.4 ns} -420 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPU1 l=0.28u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDC}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=QB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MPD1 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPU2 l=0.28u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=VDDC}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=Q}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=QB}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MPD2 l=0.13u w=0.20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l13 lab=QB}
C {devices/lab_pin.sym} 280 120 0 0 {name=l14 lab=Q}
C {devices/lab_pin.sym} 320 150 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 60 0 0 {name=MWA1 l=0.18u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 0 {name=l17 lab=WBL}
C {devices/lab_pin.sym} -220 60 0 0 {name=l18 lab=WWL}
C {devices/lab_pin.sym} -180 90 0 0 {name=l19 lab=Q}
C {devices/lab_pin.sym} -180 60 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MWA2 l=0.18u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 0 {name=l21 lab=WBLB}
C {devices/lab_pin.sym} 480 60 0 0 {name=l22 lab=WWL}
C {devices/lab_pin.sym} 520 90 0 0 {name=l23 lab=QB}
C {devices/lab_pin.sym} 520 60 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=MRA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 230 0 0 {name=l25 lab=RBL}
C {devices/lab_pin.sym} -220 260 0 0 {name=l26 lab=RWL}
C {devices/lab_pin.sym} -180 290 0 0 {name=l27 lab=RN1}
C {devices/lab_pin.sym} -180 260 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 340 0 0 {name=MRD1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 310 0 0 {name=l29 lab=RN1}
C {devices/lab_pin.sym} -220 340 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} -180 370 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} -180 340 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MRA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 230 0 0 {name=l33 lab=RBLB}
C {devices/lab_pin.sym} 480 260 0 0 {name=l34 lab=RWL}
C {devices/lab_pin.sym} 520 290 0 0 {name=l35 lab=RN2}
C {devices/lab_pin.sym} 520 260 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=MRD2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 310 0 0 {name=l37 lab=RN2}
C {devices/lab_pin.sym} 480 340 0 0 {name=l38 lab=QB}
C {devices/lab_pin.sym} 520 370 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 340 0 1 {name=l40 lab=VSS}
C {devices/iopin.sym} -500 -100 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -500 -80 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} -500 -60 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} -500 -40 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} -500 -20 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} -500 0 0 0 {name=p6 lab=RBLB}
C {devices/iopin.sym} -500 20 0 0 {name=p7 lab=VDDC}
C {devices/iopin.sym} -500 40 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -500 60 0 0 {name=p9 lab=VSS}
