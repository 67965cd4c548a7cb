v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=B dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=ENB dir=in}
B 5 57.5 17.5 62.5 22.5 {name=G dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -10 0 0 0.15 0.15 {}
T {@name} -30 5 0 0 0.15 0.15 {}
