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
L 4 60 0 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=A dir=inout}
L 4 -80 20 -60 20 {}
T {A} -55 14 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=B dir=inout}
L 4 -80 40 -60 40 {}
T {B} -55 34 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=EN dir=in}
L 4 -80 60 -60 60 {}
T {EN} -55 54 0 0 0.12 0.12 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ENB dir=in}
L 4 -80 80 -60 80 {}
T {ENB} -55 74 0 0 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=G dir=inout}
L 4 60 20 80 20 {}
T {G} 55 14 0 1 0.12 0.12 {}
B 5 77.5 37.5 82.5 42.5 {name=W dir=inout}
L 4 60 40 80 40 {}
T {W} 55 34 0 1 0.12 0.12 {}
B 5 77.5 57.5 82.5 62.5 {name=VDD dir=inout}
L 4 60 60 80 60 {}
T {VDD} 55 54 0 1 0.12 0.12 {}
B 5 77.5 77.5 82.5 82.5 {name=VSS dir=inout}
L 4 60 80 80 80 {}
T {VSS} 55 74 0 1 0.12 0.12 {}
T {@symname} -50 -20 0 0 0.15 0.15 {}
T {@name} -50 105 0 0 0.15 0.15 {}
