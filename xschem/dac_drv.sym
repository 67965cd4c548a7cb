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
L 4 60 0 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
L 4 -80 20 -60 20 {}
T {D} -55 14 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
L 4 -80 40 -60 40 {}
T {VDD} -55 34 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=GP dir=out}
L 4 60 20 80 20 {}
T {GP} 55 14 0 1 0.12 0.12 {}
B 5 77.5 37.5 82.5 42.5 {name=GN dir=out}
L 4 60 40 80 40 {}
T {GN} 55 34 0 1 0.12 0.12 {}
T {@symname} -50 -20 0 0 0.15 0.15 {}
T {@name} -50 85 0 0 0.15 0.15 {}
