v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRIM3 dir=in}
T {TRIM3} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TRIM2 dir=in}
T {TRIM2} -55 14 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=TRIM1 dir=in}
T {TRIM1} -55 34 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=TRIM0 dir=in}
T {TRIM0} -55 54 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=SHT dir=in}
T {SHT} -55 74 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=RT dir=in}
T {RT} -55 94 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=H2 dir=in}
T {H2} -55 114 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VREFP dir=inout}
T {VREFP} -55 134 0 0 0.12 0.12 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VCMI dir=inout}
T {VCMI} -55 154 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=CP dir=inout}
T {CP} 55 -6 0 1 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=CN dir=inout}
T {CN} 55 14 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
T {VDD} 55 34 0 1 0.12 0.12 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {VSS} 55 54 0 1 0.12 0.12 {}
T {@symname} -55 -40 0 0 0.15 0.15 {}
T {@name} 0 -40 0 0 0.15 0.15 {}
