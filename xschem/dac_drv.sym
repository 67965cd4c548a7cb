v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 60 0 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
L 4 -80 20 -60 20 {}
T {D} -55 14 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TA dir=in}
L 4 -80 40 -60 40 {}
T {TA} -55 34 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TB dir=in}
L 4 -80 60 -60 60 {}
T {TB} -55 54 0 0 0.12 0.12 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDD dir=inout}
L 4 -80 80 -60 80 {}
T {VDD} -55 74 0 0 0.12 0.12 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
L 4 -80 100 -60 100 {}
T {VSS} -55 94 0 0 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=AHP dir=out}
L 4 60 20 80 20 {}
T {AHP} 55 14 0 1 0.12 0.12 {}
B 5 77.5 37.5 82.5 42.5 {name=AHN dir=out}
L 4 60 40 80 40 {}
T {AHN} 55 34 0 1 0.12 0.12 {}
B 5 77.5 57.5 82.5 62.5 {name=ALP dir=out}
L 4 60 60 80 60 {}
T {ALP} 55 54 0 1 0.12 0.12 {}
B 5 77.5 77.5 82.5 82.5 {name=ALN dir=out}
L 4 60 80 80 80 {}
T {ALN} 55 74 0 1 0.12 0.12 {}
B 5 77.5 97.5 82.5 102.5 {name=BHP dir=out}
L 4 60 100 80 100 {}
T {BHP} 55 94 0 1 0.12 0.12 {}
B 5 77.5 117.5 82.5 122.5 {name=BHN dir=out}
L 4 60 120 80 120 {}
T {BHN} 55 114 0 1 0.12 0.12 {}
B 5 77.5 137.5 82.5 142.5 {name=BLP dir=out}
L 4 60 140 80 140 {}
T {BLP} 55 134 0 1 0.12 0.12 {}
B 5 77.5 157.5 82.5 162.5 {name=BLN dir=out}
L 4 60 160 80 160 {}
T {BLN} 55 154 0 1 0.12 0.12 {}
T {@symname} -50 -20 0 0 0.15 0.15 {}
T {@name} -50 185 0 0 0.15 0.15 {}
