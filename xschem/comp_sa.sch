v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_sa: StrongARM comparator, PMOS input pair (inputs at 0.25 to 0.40 V), evaluates while LATCH is high;
SP rises when INP > INN; buffered, a NAND SR latch holds OUTP/OUTN through the reset. trim4 unbalances XP/XN.} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=LATB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=LATCH}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=1 L=0.15: LATB for the tail and resets; drives about 8 fF in 50 ps} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=LATB}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=LATCH}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {W=1 L=0.15: pulls LATB low fast, so the tail turns on about 60 ps after LATCH} 560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MT L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=CS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=LATB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VDD}
T {W=3.0 L=0.15: tail, sized for a decision within 2 ns at slow_hot; its current sets the pair's overdrive and so the trim step} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M1 L=0.5 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=CS}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 lab=XP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=INP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=CS}
T {W=6.0 L=0.5 LVT: input pair: area for an offset sigma near 8 mV (mismatch samples at slow_cold), against its gate load on the adder (attenuation 0.22 to 0.24 measured); LVT for headroom at 0.25 V gates; bulk at CS} 1560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M2 L=0.5 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l17 lab=CS}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l18 lab=XN}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l19 lab=INN}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l20 lab=CS}
T {W=6.0 L=0.5 LVT: matched to M1} 2060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l21 lab=XP}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l22 lab=SN}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l23 lab=SP}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l24 lab=VDD}
T {W=3.0 L=0.15: latch PMOS, passes XP's charge to SN once XP is a Vt above it; wide for matching, L minimum (L=0.4 tripled the offset spread)} 2560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=XN}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=SP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=SN}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
T {W=3.0 L=0.15: matched to M3} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=SN}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 0 {name=l31 lab=SP}
C {devices/lab_pin.sym} 520 200 0 0 {name=l32 lab=VSS}
T {W=2.0 L=0.15: latch NMOS, regenerates with M3/M4; wide for matching, L minimum for speed} 560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l33 lab=SP}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 980 200 0 0 {name=l35 lab=SN}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l36 lab=VSS}
T {W=2.0 L=0.15: matched to M5} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l37 lab=XP}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l39 lab=LATB}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l40 lab=VSS}
T {W=0.5 L=0.15: resets XP to VSS within the 46 ns reset; small to load the node little} 1560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l41 lab=XN}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l43 lab=LATB}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l44 lab=VSS}
T {W=0.5 L=0.15: resets XN to VSS within the 46 ns reset; small to load the node little} 2060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l45 lab=SN}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l47 lab=LATB}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l48 lab=VSS}
T {W=0.5 L=0.15: resets SN to VSS within the 46 ns reset; small to load the node little} 2560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=SP}
C {devices/lab_pin.sym} 20 430 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=LATB}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=VSS}
T {W=0.5 L=0.15: resets SP to VSS within the 46 ns reset; small to load the node little} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MCXP L=1.0 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 520 430 0 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 480 400 0 0 {name=l55 lab=XP}
C {devices/lab_pin.sym} 520 400 0 0 {name=l56 lab=VDD}
T {W=2.7 L=1.0: integrating cap of XP (about 25 fF on), a PMOS gate like trim4's units: the step is unit over total, so both move alike with VDD - Vt; sized for a 4.3 to 5.5 mV step at slow_cold} 560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MCXN L=1.0 W=2.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 0 {name=l59 lab=XN}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 lab=VDD}
T {W=2.7 L=1.0: integrating cap of XN (about 25 fF on), a PMOS gate like trim4's units: the step is unit over total, so both move alike with VDD - Vt; sized for a 4.3 to 5.5 mV step at slow_cold} 1060 360 0 0 0.15 0.15 {}
C {trim4.sym} 1500 400 0 0 {name=xt}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l61 lab=XP}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l62 lab=XN}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l63 lab=TRIM3}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l64 lab=TRIM2}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l65 lab=TRIM1}
C {devices/lab_pin.sym} 1420 460 0 0 {name=l66 lab=TRIM0}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l67 lab=HALF}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 1580 460 0 0 {name=l69 lab=VSS}
T {trim4: 4-bit binary capacitive imbalance on XP/XN, plus HALF} 1580 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MBSPBp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l71 lab=SPB}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l72 lab=SP}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l73 lab=VDD}
T {W=1 L=0.15: buffer of SP: the same load on SP and SN whatever the latch holds} 2060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MBSPBn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l74 lab=SPB}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l76 lab=SP}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l77 lab=VSS}
T {W=0.5 L=0.15: buffer of SP, threshold near VDD/2} 2560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBSNBp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 20 630 0 0 {name=l79 lab=SNB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l80 lab=SN}
C {devices/lab_pin.sym} 20 600 0 0 {name=l81 lab=VDD}
T {W=1 L=0.15: buffer of SN: the same load on SP and SN whatever the latch holds} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MBSNBn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l82 lab=SNB}
C {devices/lab_pin.sym} 520 630 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l84 lab=SN}
C {devices/lab_pin.sym} 520 600 0 0 {name=l85 lab=VSS}
T {W=0.5 L=0.15: buffer of SN, threshold near VDD/2} 560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MLPQa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l87 lab=Q}
C {devices/lab_pin.sym} 980 600 0 0 {name=l88 lab=SPB}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l89 lab=VDD}
T {W=1 L=0.15: NAND pull-up from the buffered StrongARM output} 1060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MLPQb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l92 lab=QB}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l93 lab=VDD}
T {W=1 L=0.15: NAND pull-up, feedback} 1560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MLNQa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l94 lab=Q}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l95 lab=nQ}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l96 lab=SPB}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l97 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series, buffered StrongARM output on top} 2060 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MLNQb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l98 lab=nQ}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l100 lab=QB}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l101 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series, feedback} 2560 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MLPQBa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 0 {name=l103 lab=QB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l104 lab=SNB}
C {devices/lab_pin.sym} 20 800 0 0 {name=l105 lab=VDD}
T {W=1 L=0.15: NAND pull-up from the buffered StrongARM output} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MLPQBb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 520 830 0 0 {name=l107 lab=QB}
C {devices/lab_pin.sym} 480 800 0 0 {name=l108 lab=Q}
C {devices/lab_pin.sym} 520 800 0 0 {name=l109 lab=VDD}
T {W=1 L=0.15: NAND pull-up, feedback} 560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MLNQBa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l111 lab=nQB}
C {devices/lab_pin.sym} 980 800 0 0 {name=l112 lab=SNB}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l113 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series, buffered StrongARM output on top} 1060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MLNQBb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l114 lab=nQB}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l116 lab=Q}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l117 lab=VSS}
T {W=1 L=0.15: NAND pull-down, series, feedback} 1560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MOOUTPp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l119 lab=OUTP}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l120 lab=QB}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l121 lab=VDD}
T {W=1 L=0.15: output buffer, isolates the latch from the logic's load} 2060 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MOOUTPn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 0 {name=l122 lab=OUTP}
C {devices/lab_pin.sym} 2520 830 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l124 lab=QB}
C {devices/lab_pin.sym} 2520 800 0 0 {name=l125 lab=VSS}
T {W=0.5 L=0.15: output buffer} 2560 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MOOUTNp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l127 lab=OUTN}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l128 lab=Q}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l129 lab=VDD}
T {W=1 L=0.15: output buffer, isolates the latch from the logic's load} 60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MOOUTNn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 970 0 0 {name=l130 lab=OUTN}
C {devices/lab_pin.sym} 520 1030 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l132 lab=Q}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l133 lab=VSS}
T {W=0.5 L=0.15: output buffer} 560 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1000 0 0 {name=CWXP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l134 lab=XP}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l135 lab=VSS}
T {estimated wire load of XP (ideal, marked as such)} 1040 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1000 0 0 {name=CWXN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l136 lab=XN}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l137 lab=VSS}
T {estimated wire load of XN (ideal, marked as such)} 1540 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1000 0 0 {name=CWSP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l138 lab=SP}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l139 lab=VSS}
T {estimated wire load of SP (ideal, marked as such)} 2040 960 0 0 0.15 0.15 {}
C {devices/capa.sym} 2500 1000 0 0 {name=CWSN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 970 0 0 {name=l140 lab=SN}
C {devices/lab_pin.sym} 2500 1030 0 0 {name=l141 lab=VSS}
T {estimated wire load of SN (ideal, marked as such)} 2540 960 0 0 0.15 0.15 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 -270 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=LATCH}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=TRIM3}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -700 -150 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -700 -120 0 0 {name=p7 lab=TRIM0}
C {devices/ipin.sym} -700 -90 0 0 {name=p8 lab=HALF}
C {devices/opin.sym} -700 -60 0 0 {name=p9 lab=OUTP}
C {devices/opin.sym} -700 -30 0 0 {name=p10 lab=OUTN}
C {devices/iopin.sym} -700 0 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -700 30 0 0 {name=p12 lab=VSS}
