v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=WWL dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RWL dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=WBL dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WBLB dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=RBL dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=RBLB dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VDDC dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
