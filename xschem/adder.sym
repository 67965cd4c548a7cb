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
L 4 60 -20 60 440 {}
L 4 60 440 -60 440 {}
L 4 -60 440 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=XB_P dir=in}
T {XB_P} -55 -6 0 0 0.12 0.12 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=XB_N dir=in}
T {XB_N} -55 14 0 0 0.12 0.12 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=U1B_P dir=in}
T {U1B_P} -55 34 0 0 0.12 0.12 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=U1B_N dir=in}
T {U1B_N} -55 54 0 0 0.12 0.12 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=U2B_P dir=in}
T {U2B_P} -55 74 0 0 0.12 0.12 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=U2B_N dir=in}
T {U2B_N} -55 94 0 0 0.12 0.12 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=K1B_P dir=in}
T {K1B_P} -55 114 0 0 0.12 0.12 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=K1B_N dir=in}
T {K1B_N} -55 134 0 0 0.12 0.12 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=K2B_P dir=in}
T {K2B_P} -55 154 0 0 0.12 0.12 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=K2B_N dir=in}
T {K2B_N} -55 174 0 0 0.12 0.12 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 197.5 -77.5 202.5 {name=TOP dir=in}
T {TOP} -55 194 0 0 0.12 0.12 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 217.5 -77.5 222.5 {name=CALS dir=in}
T {CALS} -55 214 0 0 0.12 0.12 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 237.5 -77.5 242.5 {name=TRIM3 dir=in}
T {TRIM3} -55 234 0 0 0.12 0.12 {}
L 4 -80 260 -60 260 {}
B 5 -82.5 257.5 -77.5 262.5 {name=TRIM2 dir=in}
T {TRIM2} -55 254 0 0 0.12 0.12 {}
L 4 -80 280 -60 280 {}
B 5 -82.5 277.5 -77.5 282.5 {name=TRIM1 dir=in}
T {TRIM1} -55 274 0 0 0.12 0.12 {}
L 4 -80 300 -60 300 {}
B 5 -82.5 297.5 -77.5 302.5 {name=TRIM0 dir=in}
T {TRIM0} -55 294 0 0 0.12 0.12 {}
L 4 -80 320 -60 320 {}
B 5 -82.5 317.5 -77.5 322.5 {name=SHT dir=in}
T {SHT} -55 314 0 0 0.12 0.12 {}
L 4 -80 340 -60 340 {}
B 5 -82.5 337.5 -77.5 342.5 {name=RT dir=in}
T {RT} -55 334 0 0 0.12 0.12 {}
L 4 -80 360 -60 360 {}
B 5 -82.5 357.5 -77.5 362.5 {name=H2 dir=in}
T {H2} -55 354 0 0 0.12 0.12 {}
L 4 -80 380 -60 380 {}
B 5 -82.5 377.5 -77.5 382.5 {name=VREFP dir=inout}
T {VREFP} -55 374 0 0 0.12 0.12 {}
L 4 -80 400 -60 400 {}
B 5 -82.5 397.5 -77.5 402.5 {name=VCMI dir=inout}
T {VCMI} -55 394 0 0 0.12 0.12 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=CMP_P dir=out}
T {CMP_P} 55 -6 0 1 0.12 0.12 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=CMP_N dir=out}
T {CMP_N} 55 14 0 1 0.12 0.12 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
T {VDD} 55 34 0 1 0.12 0.12 {}
L 4 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {VSS} 55 54 0 1 0.12 0.12 {}
T {@symname} -55 -40 0 0 0.15 0.15 {}
T {@name} 0 -40 0 0 0.15 0.15 {}
