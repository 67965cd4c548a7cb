v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_sa: StrongARM comparator, PMOS input pair (inputs at 0.22 to 0.34 V), evaluates while LATB is low
(LATB comes from clkgen, one driver for the seven). SP rises when INP > INN; equal inverters buffer SP and SN,
and a NAND SR latch holds OUTP from LATB's rise until the next decision (FC-9). The trim is not here: it is
charge on the adder's top plates (trim4, in adder), so no load imbalance on XP/XN (FC-8).} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=CS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=LATB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=3 L=0.15: tail, on while LATB is low; sized for a decision within 2 ns at slow_hot on 1 mV} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M1 L=0.75 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=CS}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=XP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=CS}
T {W=6 L=0.75 LVT: input pair; area for an offset sigma under 8 mV at slow_cold (40 mismatch samples); its gate is part of the top plate's fixed load that sets the trim step; LVT for headroom at 0.22 V gates; bulk at CS} 560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.75 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=CS}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=XN}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=CS}
T {W=6 L=0.75 LVT: matched to M1} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=XP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 lab=SN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=SP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDD}
T {W=3 L=0.15: latch PMOS, passes XP's charge to SN once XP is a Vt above it; wide for matching} 1560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=XN}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=SP}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=SN}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=VDD}
T {W=3 L=0.15: matched to M3} 2060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=SN}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 lab=SP}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VSS}
T {W=2 L=0.15: latch NMOS, regenerates with M3/M4; wide for matching, L minimum for speed} 2560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=SP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=SN}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {W=2 L=0.15: matched to M5} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MR5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=CS}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l31 lab=LATB}
C {devices/lab_pin.sym} 520 200 0 0 {name=l32 lab=VSS}
T {W=0.5 L=0.15: resets CS to VSS while LATB is high, so both input devices sit off (depletion) while the trim's charge lands on the top plates: their gate capacitance is then small, equal and nearly constant, and the trim step stays linear (left floating, CS follows the lower gate, the pair sits in weak inversion and its gate capacitance depends on the plates' difference and on the last decision)} 560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 lab=XP}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l35 lab=LATB}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 lab=VSS}
T {W=0.5 L=0.15: resets XP to VSS while LATB is high (40 ns); small to load the node little} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l37 lab=XN}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l39 lab=LATB}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l40 lab=VSS}
T {W=0.5 L=0.15: resets XN to VSS while LATB is high (40 ns); small to load the node little} 1560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l41 lab=SN}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l43 lab=LATB}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l44 lab=VSS}
T {W=0.5 L=0.15: resets SN to VSS while LATB is high (40 ns); small to load the node little} 2060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l45 lab=SP}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l47 lab=LATB}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l48 lab=VSS}
T {W=0.5 L=0.15: resets SP to VSS while LATB is high (40 ns); small to load the node little} 2560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CXP model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l49 lab=XP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l50 lab=VSS}
T {W=L=1.8 MIM (about 8 fF): XP's integrating capacitance; a longer integration before the latch fires divides the latch's own mismatch by the pair's gain (offset sigma 11.7 mV without, 8.4 with 10 fF at L=0.5)} 40 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=CXN model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l51 lab=XN}
C {devices/lab_pin.sym} 500 430 0 0 {name=l52 lab=VSS}
T {W=L=1.8 MIM: matched to CXP} 540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MBPp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l54 lab=SPB}
C {devices/lab_pin.sym} 980 400 0 0 {name=l55 lab=SP}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l56 lab=VDD}
T {W=1 L=0.15: inverter on SP: the same load on SP and SN whatever the latch holds (F-9)} 1060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MBPn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l57 lab=SPB}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l59 lab=SP}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l60 lab=VSS}
T {W=0.5 L=0.15: inverter on SP, threshold near VDD/2} 1560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MBNp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l62 lab=SNB}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l63 lab=SN}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l64 lab=VDD}
T {W=1 L=0.15: inverter on SN, matched to SP's} 2060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MBNn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l65 lab=SNB}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l67 lab=SN}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l68 lab=VSS}
T {W=0.5 L=0.15: inverter on SN} 2560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l70 lab=OUTP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 lab=SPB}
C {devices/lab_pin.sym} 20 600 0 0 {name=l72 lab=VDD}
T {W=1 L=0.15: NAND latch, OUTP side: set by SPB low (SP high: INP > INN)} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MLb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 520 630 0 0 {name=l74 lab=OUTP}
C {devices/lab_pin.sym} 480 600 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 520 600 0 0 {name=l76 lab=VDD}
T {W=1 L=0.15: NAND pull-up, feedback} 560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MLc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l77 lab=OUTP}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l78 lab=nq}
C {devices/lab_pin.sym} 980 600 0 0 {name=l79 lab=SPB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l80 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series; drives OUTP's load (the DAC drive, DOUT, the logic: about 10 fF) directly} 1060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MLd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l81 lab=nq}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l83 lab=QB}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l84 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series, feedback} 1560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MLe L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l86 lab=QB}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l87 lab=SNB}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l88 lab=VDD}
T {W=1 L=0.15: NAND latch, QB side: set by SNB low} 2060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MLf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l92 lab=VDD}
T {W=1 L=0.15: NAND pull-up, feedback} 2560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLg L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l93 lab=QB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l94 lab=nqb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l95 lab=SNB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l96 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MLh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l97 lab=nqb}
C {devices/lab_pin.sym} 520 830 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 480 800 0 0 {name=l99 lab=OUTP}
C {devices/lab_pin.sym} 520 800 0 0 {name=l100 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series, feedback} 560 760 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 800 0 0 {name=CWXP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l101 lab=XP}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l102 lab=VSS}
T {estimated wire load of XP (ideal, marked as such)} 1040 760 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 800 0 0 {name=CWXN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l103 lab=XN}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l104 lab=VSS}
T {estimated wire load of XN (ideal, marked as such)} 1540 760 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 800 0 0 {name=CWSP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l105 lab=SP}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l106 lab=VSS}
T {estimated wire load of SP (ideal, marked as such)} 2040 760 0 0 0.15 0.15 {}
C {devices/capa.sym} 2500 800 0 0 {name=CWSN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l107 lab=SN}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l108 lab=VSS}
T {estimated wire load of SN (ideal, marked as such)} 2540 760 0 0 0.15 0.15 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 -270 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=LATB}
C {devices/opin.sym} -700 -210 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -700 -180 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -700 -150 0 0 {name=p6 lab=VSS}
