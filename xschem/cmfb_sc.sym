v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=OUTP dir=in}
L 4 -100 -120 -80 -120 {}
T {OUTP} -75 -126 0 0 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=OUTN dir=in}
L 4 -100 -100 -80 -100 {}
T {OUTN} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VCMO dir=in}
L 4 -100 -80 -80 -80 {}
T {VCMO} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VBREF dir=in}
L 4 -100 -60 -80 -60 {}
T {VBREF} -75 -66 0 0 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=CMFB dir=out}
L 4 80 -120 100 -120 {}
T {CMFB} 75 -126 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=P1 dir=in}
L 4 -100 -40 -80 -40 {}
T {P1} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=P2 dir=in}
L 4 -100 -20 -80 -20 {}
T {P2} -75 -26 0 0 0.15 0.15 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0 -160 0 -140 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 140 0 160 {}
T {@symname} -40 -180 0 0 0.2 0.2 {}
T {@name} -40 150 0 0 0.2 0.2 {}
