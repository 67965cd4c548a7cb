v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IBIAS dir=in}
L 4 -100 -100 -80 -100 {}
T {IBIAS} -75 -106 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VB1 dir=out}
L 4 80 -100 100 -100 {}
T {VB1} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VB2 dir=out}
L 4 80 -80 100 -80 {}
T {VB2} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VB3 dir=out}
L 4 80 -60 100 -60 {}
T {VB3} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VB4 dir=out}
L 4 80 -40 100 -40 {}
T {VB4} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBREF dir=out}
L 4 80 -20 100 -20 {}
T {VBREF} 75 -26 0 1 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 120 0 140 {}
T {@symname} -40 -160 0 0 0.2 0.2 {}
T {@name} -40 130 0 0 0.2 0.2 {}
