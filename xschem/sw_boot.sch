v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_boot: bootstrapped NMOS for the 0.9 V input (design review DR-2). While EN is high the main switch MS
sees Vgs = VDD * Cb/(Cb + Cg) whatever the input, so its resistance does not move with the signal. While EN is low,
Cb is charged to VDD (M1, M2) and G is held at VSS (M5, M6, and M11 to W). At turn-on M8 pulls NP low, M3 joins Cb to G, and
only then (ENBD, which M10 pulls down once NX, and so G, has risen) M2B lets Cb's bottom plate W go, and M4 lifts it
to the input. At turn-off ENB turns M2 and M6 on and lifts ENBD through M12.
Stress (review of the first cut, FC-10): no terminal pair of any device may exceed the supply's maximum, 1.98 V
(the kit under PDK_ROOT states no other rating for nfet_01v8 and pfet_01v8). So:
- M3's gate NP is pulled to Cb's bottom plate W (the input) at turn-on by M8, not to VSS: M3 and M7 then see
  Cb's voltage (about 0.85 VDD), not A + VDD;
- every NMOS whose gate is boosted (MS, M4 and int1's six unit switches on G) sits in one isolated
  p-well, W, tied to Cb's bottom plate (the net W is both): VSS while off, the input while on, so gate-body and drain-body stay within Cb's voltage.
  W is a port so that int1's unit switches share it. The well's junction to its deep n-well (at VDD; about
  30 fF for an int1 path's nine NMOS, kit model sky130_fd_pr__model__parasitic__diode_pw2dn) is left to
  extraction: with that diode here, ngspice's transient stopped in its first picoseconds (timestep too small).
G is a port so that the seven unit-capacitor switches of one int1 path (gate G, source A, body W) share one
bootstrap; Cb is sized for that load.} -300 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=W}
T {W=2 L=0.15 LVT: the main switch, 0.50-0.51 kohm at 0.6-1.2 V, slow_cold (switch bench); body on W, so no body effect while on} 40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=CT}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=CT}
T {W=1: charges Cb to VDD while G is low; body on CT, the highest node} 340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=W}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=ENB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {W=4: clamps Cb bottom plate and the well W to VSS as soon as the switch turns off (G, falling, drags Cb top plate down through M3)} 640 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M2B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l13 lab=W}
C {devices/lab_pin.sym} 580 300 0 0 {name=l14 lab=ENBD}
C {devices/lab_pin.sym} 620 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l16 lab=VSS}
T {W=4: holds W at VSS through the first 0.3-0.5 ns of turn-on (gate ENBD), while G draws about 0.5 mA from Cb: released with ENB, W dipped to -0.36 V at tt} 640 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l17 lab=CT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l18 lab=NP}
C {devices/lab_pin.sym} 920 30 0 1 {name=l19 lab=G}
C {devices/lab_pin.sym} 920 0 0 1 {name=l20 lab=CT}
T {W=2: connects Cb top plate to G while on; sized to lift the G load in 0.3 ns} 940 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=A}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=G}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=W}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=W}
T {W=1 LVT: puts the input on Cb bottom plate W (also the well) while on} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=G}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=NX}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=NX}
T {W=3: cascode, keeps M6 drain below VDD when G is boosted; body on its source NX in an isolated p-well of its own, so its drain-body stays under VDD and its gate-body does not see W dip at turn-on} 340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l29 lab=NX}
C {devices/lab_pin.sym} 580 900 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 620 930 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 900 0 1 {name=l32 lab=VSS}
T {W=1.5: pulls G to VSS while off (about 0.3 ns); at W=3 its channel charge kicked G to -0.09 V as ENB fell at turn-on, and M1 saw 2.08 V at fast_cold. At W=0.42 G stalled at 0.4 V after turn-off (NP, floating, followed CT below VSS and kept M3 on against it)} 640 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l33 lab=CT}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=G}
C {devices/lab_pin.sym} 920 330 0 1 {name=l35 lab=NP}
C {devices/lab_pin.sym} 920 300 0 1 {name=l36 lab=CT}
T {W=0.5: weak; holds NP at Cb top plate (M3 off) while G is low, loses to M8 at turn-on} 940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l37 lab=NP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 lab=EN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 lab=W}
C {devices/lab_pin.sym} 20 600 0 1 {name=l40 lab=VSS}
T {W=0.42: at turn-on pulls NP to W, Cb bottom plate (VSS at first, then the input): M3 sees Cb voltage, not A + VDD; stronger than M7. NP falls in about 0.1 ns: at W=1 (50 ps) its fall kicked G 20 mV below VSS through M3 and M11, and EN kicked NP above VDD} 40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l42 lab=ENB}
C {devices/lab_pin.sym} 320 630 0 1 {name=l43 lab=ENBD}
C {devices/lab_pin.sym} 320 600 0 1 {name=l44 lab=VSS}
T {M12, M10: ENBD, for M2B, high while off and falling late at turn-on. M12 W=1 LVT, a follower of ENB: ENBD rises with ENB at turn-off and stays at ENB - Vt (1.44 V at fast_cold, 0.95 V at slow_cold), below VDD, while off. The first cut made ENBD with an inverter on EN (PMOS M9, M10 L=0.3): EN's fall at turn-off kicked ENBD 13 mV below VSS through their gates and its rise kicked it 6 mV above VDD, 1.994 V across M9 at fast_cold (F-20)} 340 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l45 lab=ENBD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l46 lab=NX}
C {devices/lab_pin.sym} 620 630 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l48 lab=VSS}
T {W=0.42: pulls ENBD down once NX has risen, that is once G is up (self-timed: M2B lets W go only after M3 has joined Cb to G); off as NX falls at turn-off, while M12 lifts ENBD} 640 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CD model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l49 lab=ENBD}
C {devices/lab_pin.sym} 0 930 0 1 {name=l50 lab=VSS}
T {CD 4.5 um, about 40 fF: holds ENBD against the kicks of W and G through M2B and M10 while M12 and M10 are both off (at turn-on, until NX rises); with an L=1 NMOS and no CD, ENBD once reached -0.54 V} 40 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CN model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 1 {name=l51 lab=NP}
C {devices/lab_pin.sym} 300 930 0 1 {name=l52 lab=CT}
T {CN 2.5 um, about 12 fF: ties NP to Cb top plate, so the kick of EN through M8 (about 0.1 V at fast_cold) reaches M3 and M7 gates only as a fraction} 340 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CBST model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l53 lab=CT}
C {devices/lab_pin.sym} 900 630 0 1 {name=l54 lab=W}
T {Cb 10x10 um, about 200 fF: seven W=2 unit switches, M4, M1 and the junctions on G and CT are about 40 fF, so G rises by 0.83 VDD above the input} 940 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l57 lab=G}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l58 lab=NP}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l59 lab=W}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l60 lab=W}
T {W=1.5: holds G at W (VSS) from ENB's fall until NP falls, in W's well. NP is M3's gate too, so G is handed from M11 to M3 and never floats: with M6 alone on ENB, which falls about 80 ps before EN rises, G dipped to -0.06 V at turn-on and M1 saw 2.04 V at fast_cold (F-20). Off while on: NP = W} 340 1150 0 0 0.15 0.15 {}
C {devices/capa.sym} 900 1200 0 0 {name=CWG m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l55 lab=G}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l56 lab=VSS}
T {estimated wire load of the G net across a path seven units} 940 1150 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 800 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 830 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 860 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 890 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 920 0 0 {name=p5 lab=G}
C {devices/iopin.sym} -300 950 0 0 {name=p6 lab=W}
C {devices/iopin.sym} -300 980 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 1010 0 0 {name=p8 lab=VSS}
