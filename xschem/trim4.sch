v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim4: switched MOS-gate capacitance on the integrating nodes. A unit is a PMOS whose gate is XP or XN and
whose source and drain are a bit line: at VDD its channel is on (Cox W L on the node), at VSS it is off.
Bit i turns 2^i units on at XP when 1, at XN when 0 (constant total); XN has one unit always on (code 8
balanced) and one on HALF. More on XP = XP slower = trip point lower: Trip(c, HALF) = Vos - (c - 8 - HALF/2) s.
The least MIM (1 um square, 2.6 fF) would make a step of 5.3 fF, five times what a 5 mV step needs on the
50 fF integrating node; hence MOS units (and a MOS integrating cap in comp_sa, so that unit and total move
together with VDD - Vt).} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=TB0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=TRIM0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=0.42 L=0.15: minimum inverter, static bit} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=TB0}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=TRIM0}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {W=0.42 L=0.15: minimum inverter, static bit} 560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=TB1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=TRIM1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {W=0.42 L=0.15: minimum inverter, static bit} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=TB1}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=TRIM1}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {W=0.42 L=0.15: minimum inverter, static bit} 1560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=TB2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=TRIM2}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
T {W=0.42 L=0.15: minimum inverter, static bit} 2060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=TB2}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 lab=TRIM2}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
T {W=0.42 L=0.15: minimum inverter, static bit} 2560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=TB3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=TRIM3}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
T {W=0.42 L=0.15: minimum inverter, static bit} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=TB3}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l31 lab=TRIM3}
C {devices/lab_pin.sym} 520 200 0 0 {name=l32 lab=VSS}
T {W=0.42 L=0.15: minimum inverter, static bit} 560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MUP0_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 lab=TRIM0}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l34 lab=TRIM0}
C {devices/lab_pin.sym} 980 200 0 0 {name=l35 lab=XP}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MUP1_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l37 lab=TRIM1}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l38 lab=TRIM1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l39 lab=XP}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l40 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MUP1_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l41 lab=TRIM1}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l42 lab=TRIM1}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l43 lab=XP}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l44 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MUP2_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l45 lab=TRIM2}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l46 lab=TRIM2}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l47 lab=XP}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l48 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MUP2_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=TRIM2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l50 lab=TRIM2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=XP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MUP2_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l53 lab=TRIM2}
C {devices/lab_pin.sym} 520 430 0 0 {name=l54 lab=TRIM2}
C {devices/lab_pin.sym} 480 400 0 0 {name=l55 lab=XP}
C {devices/lab_pin.sym} 520 400 0 0 {name=l56 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MUP2_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 lab=TRIM2}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l58 lab=TRIM2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l59 lab=XP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MUP3_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l61 lab=TRIM3}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l62 lab=TRIM3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l63 lab=XP}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l64 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MUP3_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l65 lab=TRIM3}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l66 lab=TRIM3}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l67 lab=XP}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l68 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MUP3_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l69 lab=TRIM3}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l70 lab=TRIM3}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l71 lab=XP}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l72 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MUP3_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=TRIM3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l74 lab=TRIM3}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 lab=XP}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MUP3_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l77 lab=TRIM3}
C {devices/lab_pin.sym} 520 630 0 0 {name=l78 lab=TRIM3}
C {devices/lab_pin.sym} 480 600 0 0 {name=l79 lab=XP}
C {devices/lab_pin.sym} 520 600 0 0 {name=l80 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MUP3_5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l81 lab=TRIM3}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l82 lab=TRIM3}
C {devices/lab_pin.sym} 980 600 0 0 {name=l83 lab=XP}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l84 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MUP3_6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l85 lab=TRIM3}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l86 lab=TRIM3}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l87 lab=XP}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l88 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MUP3_7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l89 lab=TRIM3}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l90 lab=TRIM3}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l91 lab=XP}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l92 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MUPF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l95 lab=XP}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l96 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw: always off, dummy of XN's fixed unit} 2560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MUPH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 830 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l99 lab=XP}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw: always off, dummy of XN's HALF unit} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MUN0_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l101 lab=TB0}
C {devices/lab_pin.sym} 520 830 0 0 {name=l102 lab=TB0}
C {devices/lab_pin.sym} 480 800 0 0 {name=l103 lab=XN}
C {devices/lab_pin.sym} 520 800 0 0 {name=l104 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MUN1_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l105 lab=TB1}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l106 lab=TB1}
C {devices/lab_pin.sym} 980 800 0 0 {name=l107 lab=XN}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l108 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MUN1_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l109 lab=TB1}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l110 lab=TB1}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l111 lab=XN}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l112 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MUN2_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l113 lab=TB2}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l114 lab=TB2}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l115 lab=XN}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l116 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MUN2_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l117 lab=TB2}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l118 lab=TB2}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l119 lab=XN}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l120 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MUN2_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l121 lab=TB2}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l122 lab=TB2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l123 lab=XN}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l124 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MUN2_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l125 lab=TB2}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l126 lab=TB2}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l127 lab=XN}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l128 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 560 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MUN3_0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l129 lab=TB3}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l130 lab=TB3}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l131 lab=XN}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l132 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1060 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MUN3_1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l133 lab=TB3}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l134 lab=TB3}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l135 lab=XN}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l136 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1560 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MUN3_2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l137 lab=TB3}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l138 lab=TB3}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l139 lab=XN}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l140 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2060 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=MUN3_3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 0 {name=l141 lab=TB3}
C {devices/lab_pin.sym} 2520 1030 0 0 {name=l142 lab=TB3}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l143 lab=XN}
C {devices/lab_pin.sym} 2520 1000 0 0 {name=l144 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 2560 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MUN3_4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l145 lab=TB3}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l146 lab=TB3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l147 lab=XN}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l148 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 60 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MUN3_5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l149 lab=TB3}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l150 lab=TB3}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l151 lab=XN}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l152 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 560 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MUN3_6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l153 lab=TB3}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l154 lab=TB3}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l155 lab=XN}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l156 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1060 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MUN3_7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l157 lab=TB3}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l158 lab=TB3}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l159 lab=XN}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l160 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw} 1560 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MUNF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l162 lab=VDD}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l163 lab=XN}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l164 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw: always on, balances code 8} 2060 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MUNH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l165 lab=HALF}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l166 lab=HALF}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l167 lab=XN}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l168 lab=VDD}
T {W=0.42 L=0.15: trim unit, about 0.53 fF of gate when on; its own instance for its own mismatch draw: on with HALF, half a step} 2560 1160 0 0 0.15 0.15 {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=XP}
C {devices/iopin.sym} -700 -270 0 0 {name=p2 lab=XN}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=TRIM3}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -700 -150 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -700 -120 0 0 {name=p7 lab=HALF}
C {devices/iopin.sym} -700 -90 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -700 -60 0 0 {name=p9 lab=VSS}
