v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=INP dir=in}
L 4 -100 -140 -80 -140 {}
T {INP} -75 -146 0 0 0.15 0.15 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INN dir=in}
L 4 -100 -120 -80 -120 {}
T {INN} -75 -126 0 0 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=OUTP dir=out}
L 4 80 -140 100 -140 {}
T {OUTP} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=OUTN dir=out}
L 4 80 -120 100 -120 {}
T {OUTN} 75 -126 0 1 0.15 0.15 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CMFB dir=in}
L 4 -100 -100 -80 -100 {}
T {CMFB} -75 -106 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VB1 dir=in}
L 4 -100 -80 -80 -80 {}
T {VB1} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VB2 dir=in}
L 4 -100 -60 -80 -60 {}
T {VB2} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VB3 dir=in}
L 4 -100 -40 -80 -40 {}
T {VB3} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VB4 dir=in}
L 4 -100 -20 -80 -20 {}
T {VB4} -75 -26 0 0 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
L 4 0 -180 0 -160 {}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
L 4 0 160 0 180 {}
T {@symname} -40 -200 0 0 0.2 0.2 {}
T {@name} -40 170 0 0 0.2 0.2 {}
