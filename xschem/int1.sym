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
L 4 60 0 60 540 {}
L 4 60 540 -60 540 {}
L 4 -60 540 -60 0 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INP dir=in}
L 4 -80 20 -60 20 {}
T {INP} -55 14 0 0 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
L 4 -80 40 -60 40 {}
T {INN} -55 34 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VREFP dir=in}
L 4 -80 60 -60 60 {}
T {VREFP} -55 54 0 0 0.12 0.12 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VREFN dir=in}
L 4 -80 80 -60 80 {}
T {VREFN} -55 74 0 0 0.12 0.12 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VCMI dir=in}
L 4 -80 100 -60 100 {}
T {VCMI} -55 94 0 0 0.12 0.12 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VCMO dir=in}
L 4 -80 120 -60 120 {}
T {VCMO} -55 114 0 0 0.12 0.12 {}
B 5 -82.5 137.5 -77.5 142.5 {name=D6 dir=in}
L 4 -80 140 -60 140 {}
T {D6} -55 134 0 0 0.12 0.12 {}
B 5 -82.5 157.5 -77.5 162.5 {name=D5 dir=in}
L 4 -80 160 -60 160 {}
T {D5} -55 154 0 0 0.12 0.12 {}
B 5 -82.5 177.5 -77.5 182.5 {name=D4 dir=in}
L 4 -80 180 -60 180 {}
T {D4} -55 174 0 0 0.12 0.12 {}
B 5 -82.5 197.5 -77.5 202.5 {name=D3 dir=in}
L 4 -80 200 -60 200 {}
T {D3} -55 194 0 0 0.12 0.12 {}
B 5 -82.5 217.5 -77.5 222.5 {name=D2 dir=in}
L 4 -80 220 -60 220 {}
T {D2} -55 214 0 0 0.12 0.12 {}
B 5 -82.5 237.5 -77.5 242.5 {name=D1 dir=in}
L 4 -80 240 -60 240 {}
T {D1} -55 234 0 0 0.12 0.12 {}
B 5 -82.5 257.5 -77.5 262.5 {name=D0 dir=in}
L 4 -80 260 -60 260 {}
T {D0} -55 254 0 0 0.12 0.12 {}
B 5 -82.5 277.5 -77.5 282.5 {name=PH1 dir=in}
L 4 -80 280 -60 280 {}
T {PH1} -55 274 0 0 0.12 0.12 {}
B 5 -82.5 297.5 -77.5 302.5 {name=PH1D dir=in}
L 4 -80 300 -60 300 {}
T {PH1D} -55 294 0 0 0.12 0.12 {}
B 5 -82.5 317.5 -77.5 322.5 {name=PH2 dir=in}
L 4 -80 320 -60 320 {}
T {PH2} -55 314 0 0 0.12 0.12 {}
B 5 -82.5 337.5 -77.5 342.5 {name=PH2D dir=in}
L 4 -80 340 -60 340 {}
T {PH2D} -55 334 0 0 0.12 0.12 {}
B 5 -82.5 357.5 -77.5 362.5 {name=PH1DB dir=in}
L 4 -80 360 -60 360 {}
T {PH1DB} -55 354 0 0 0.12 0.12 {}
B 5 -82.5 377.5 -77.5 382.5 {name=PH2DB dir=in}
L 4 -80 380 -60 380 {}
T {PH2DB} -55 374 0 0 0.12 0.12 {}
B 5 -82.5 397.5 -77.5 402.5 {name=LATCH dir=in}
L 4 -80 400 -60 400 {}
T {LATCH} -55 394 0 0 0.12 0.12 {}
B 5 -82.5 417.5 -77.5 422.5 {name=RST dir=in}
L 4 -80 420 -60 420 {}
T {RST} -55 414 0 0 0.12 0.12 {}
B 5 -82.5 437.5 -77.5 442.5 {name=VB1 dir=in}
L 4 -80 440 -60 440 {}
T {VB1} -55 434 0 0 0.12 0.12 {}
B 5 -82.5 457.5 -77.5 462.5 {name=VB2 dir=in}
L 4 -80 460 -60 460 {}
T {VB2} -55 454 0 0 0.12 0.12 {}
B 5 -82.5 477.5 -77.5 482.5 {name=VB3 dir=in}
L 4 -80 480 -60 480 {}
T {VB3} -55 474 0 0 0.12 0.12 {}
B 5 -82.5 497.5 -77.5 502.5 {name=VB4 dir=in}
L 4 -80 500 -60 500 {}
T {VB4} -55 494 0 0 0.12 0.12 {}
B 5 -82.5 517.5 -77.5 522.5 {name=VBREF dir=in}
L 4 -80 520 -60 520 {}
T {VBREF} -55 514 0 0 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 60 20 80 20 {}
T {VDD} 55 14 0 1 0.12 0.12 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 60 40 80 40 {}
T {VSS} 55 34 0 1 0.12 0.12 {}
B 5 77.5 57.5 82.5 62.5 {name=OUTP dir=out}
L 4 60 60 80 60 {}
T {OUTP} 55 54 0 1 0.12 0.12 {}
B 5 77.5 77.5 82.5 82.5 {name=OUTN dir=out}
L 4 60 80 80 80 {}
T {OUTN} 55 74 0 1 0.12 0.12 {}
T {@symname} -50 -20 0 0 0.15 0.15 {}
T {@name} -50 545 0 0 0.15 0.15 {}
