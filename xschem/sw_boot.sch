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
bootstrap; Cb is sized for that load.} -640 -860 0 0 0.2 0.2 {}
T {M12} -620 340 0 0 0.19999999999999998 0.19999999999999998 {}
T {M12, M10: ENBD, for M2B, high while off and falling late at
turn-on. M12 W=1 LVT, a follower of ENB: ENBD rises with ENB
at turn-off and stays at ENB - Vt (1.44 V at fast_cold, 0.95
V at slow_cold), below VDD, while off. The first cut made
ENBD with an inverter on EN (PMOS M9, M10 L=0.3): EN's fall
at turn-off kicked ENBD 13 mV below VSS through their gates
and its rise kicked it 6 mV above VDD, 1.994 V across M9 at
fast_cold (F-20)} -550 340 0 0 0.18 0.18 {}
T {M10} -620 500 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.42: pulls ENBD down once NX has risen, that is once G is
up (self-timed: M2B lets W go only after M3 has joined Cb to
G); off as NX falls at turn-off, while M12 lifts ENBD} -550 500 0 0 0.18 0.18 {}
T {CD} -620 565 0 0 0.19999999999999998 0.19999999999999998 {}
T {CD 4.5 um, about 40 fF: holds ENBD against the kicks of W
and G through M2B and M10 while M12 and M10 are both off (at
turn-on, until NX rises); with an L=1 NMOS and no CD, ENBD
once reached -0.54 V} -550 565 0 0 0.18 0.18 {}
T {M2B} -620 649 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=4: holds W at VSS through the first 0.3-0.5 ns of turn-on
(gate ENBD), while G draws about 0.5 mA from Cb: released
with ENB, W dipped to -0.36 V at tt} -550 649 0 0 0.18 0.18 {}
T {M2} -620 714 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=4: clamps Cb bottom plate and the well W to VSS as soon as
the switch turns off (G, falling, drags Cb top plate down
through M3)} -550 714 0 0 0.18 0.18 {}
T {M1} -620 779 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1: charges Cb to VDD while G is low; body on CT, the
highest node} -550 779 0 0 0.18 0.18 {}
T {CBST} -620 825 0 0 0.19999999999999998 0.19999999999999998 {}
T {Cb 10x10 um, about 200 fF: seven W=2 unit switches, M4, M1
and the junctions on G and CT are about 40 fF, so G rises by
0.83 VDD above the input} -550 825 0 0 0.18 0.18 {}
T {M7} 150 340 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5: weak; holds NP at Cb top plate (M3 off) while G is
low, loses to M8 at turn-on} 220 340 0 0 0.18 0.18 {}
T {CN} 150 386 0 0 0.19999999999999998 0.19999999999999998 {}
T {CN 2.5 um, about 12 fF: ties NP to Cb top plate, so the kick
of EN through M8 (about 0.1 V at fast_cold) reaches M3 and
M7 gates only as a fraction} 220 386 0 0 0.18 0.18 {}
T {M3} 150 451 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=2: connects Cb top plate to G while on; sized to lift the
G load in 0.3 ns} 220 451 0 0 0.18 0.18 {}
T {M8} 150 497 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.42: at turn-on pulls NP to W, Cb bottom plate (VSS at
first, then the input): M3 sees Cb voltage, not A + VDD;
stronger than M7. NP falls in about 0.1 ns: at W=1 (50 ps)
its fall kicked G 20 mV below VSS through M3 and M11, and EN
kicked NP above VDD} 220 497 0 0 0.18 0.18 {}
T {M11} 150 600 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1.5: holds G at W (VSS) from ENB's fall until NP falls, in
W's well. NP is M3's gate too, so G is handed from M11 to M3
and never floats: with M6 alone on ENB, which falls about 80
ps before EN rises, G dipped to -0.06 V at turn-on and M1
saw 2.04 V at fast_cold (F-20). Off while on: NP = W} 220 600 0 0 0.18 0.18 {}
T {MS} 860 340 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=2 L=0.15 LVT: the main switch, 0.50-0.51 kohm at 0.6-1.2
V, slow_cold (switch bench); body on W, so no body effect
while on} 930 340 0 0 0.18 0.18 {}
T {M4} 860 405 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 LVT: puts the input on Cb bottom plate W (also the well)
while on} 930 405 0 0 0.18 0.18 {}
T {M5} 860 451 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=3: cascode, keeps M6 drain below VDD when G is boosted;
body on its source NX in an isolated p-well of its own, so
its drain-body stays under VDD and its gate-body does not
see W dip at turn-on} 930 451 0 0 0.18 0.18 {}
T {M6} 860 535 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1.5: pulls G to VSS while off (about 0.3 ns); at W=3 its
channel charge kicked G to -0.09 V as ENB fell at turn-on,
and M1 saw 2.08 V at fast_cold. At W=0.42 G stalled at 0.4 V
after turn-off (NP, floating, followed CT below VSS and kept
M3 on against it)} 930 535 0 0 0.18 0.18 {}
T {CWG} 860 638 0 0 0.19999999999999998 0.19999999999999998 {}
T {estimated wire load of the G net across a path seven units} 930 638 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 -430 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -430 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_wire.sym} 100 -360 0 0 {name=l2 sig_type=std_logic lab=CT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=CBST model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 120 0 0 0 {name=l3 sig_type=std_logic lab=W}
C {sky130_fd_pr/nfet_01v8.sym} -20 60 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 60 0 0 {name=M2B L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -350 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -480 -100 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} -460 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 120 0 0 {name=l6 sig_type=std_logic lab=NX}
C {devices/lab_wire.sym} -360 60 0 0 {name=l7 sig_type=std_logic lab=ENBD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -580 10 0 0 {name=CD model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 220 -300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -300 0 0 {name=l8 sig_type=std_logic lab=G}
C {devices/lab_wire.sym} 300 -240 0 0 {name=l9 sig_type=std_logic lab=NP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 2 1 {name=CN model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -170 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 -170 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -170 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 680 -235 0 0 {name=l11 sig_type=std_logic lab=G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -70 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 -70 0 0 {name=l12 sig_type=std_logic lab=G}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -120 3 1 {name=MS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -170 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -170 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -50 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 -50 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1200 -110 0 0 {name=l15 sig_type=std_logic lab=NX}
C {devices/capa.sym} 1360 -175 0 0 {name=CWG m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/iopin.sym} 700 -100 2 0 {name=p1 lab=A}
C {devices/iopin.sym} 1080 -100 0 0 {name=p2 lab=B}
C {devices/ipin.sym} 220 -170 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -80 60 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} 1360 -235 0 0 {name=p5 lab=G}
C {devices/iopin.sym} -300 0 2 0 {name=p6 lab=W}
C {devices/iopin.sym} -640 -500 2 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -640 300 2 0 {name=p8 lab=VSS}
N 700 -100 800 -100 {lab=A}
N 800 -100 930 -100 {lab=A}
N 990 -100 1080 -100 {lab=B}
N 0 -430 40 -430 {lab=CT}
N 40 -430 40 -360 {lab=CT}
N 0 -400 0 -360 {lab=CT}
N 0 -360 0 -230 {lab=CT}
N 0 -360 40 -360 {lab=CT}
N 40 -360 100 -360 {lab=CT}
N 100 -360 240 -360 {lab=CT}
N 240 -360 280 -360 {lab=CT}
N 280 -360 400 -360 {lab=CT}
N 400 -360 580 -360 {lab=CT}
N 580 -360 620 -360 {lab=CT}
N 240 -330 240 -360 {lab=CT}
N 400 -330 400 -360 {lab=CT}
N 580 -330 580 -360 {lab=CT}
N 240 -300 280 -300 {lab=CT}
N 280 -300 280 -360 {lab=CT}
N 580 -300 620 -300 {lab=CT}
N 620 -300 620 -360 {lab=CT}
N 220 -170 280 -170 {lab=EN}
N -80 60 -40 60 {lab=ENB}
N -440 -70 -440 -20 {lab=ENBD}
N -440 -20 -580 -20 {lab=ENBD}
N -440 -20 -440 60 {lab=ENBD}
N -440 60 -360 60 {lab=ENBD}
N -440 60 -440 90 {lab=ENBD}
N -360 60 -280 60 {lab=ENBD}
N 580 -270 580 -235 {lab=G}
N 580 -235 580 -200 {lab=G}
N 580 -235 680 -235 {lab=G}
N 680 -235 960 -235 {lab=G}
N 960 -235 960 -140 {lab=G}
N 960 -235 1200 -235 {lab=G}
N 1200 -235 1360 -235 {lab=G}
N 1360 -235 1360 -205 {lab=G}
N 1200 -200 1200 -235 {lab=G}
N 240 -270 240 -240 {lab=NP}
N 400 -270 400 -240 {lab=NP}
N 240 -240 300 -240 {lab=NP}
N 300 -240 320 -240 {lab=NP}
N 320 -240 400 -240 {lab=NP}
N 400 -240 540 -240 {lab=NP}
N 540 -240 540 -300 {lab=NP}
N 320 -200 320 -240 {lab=NP}
N 540 -170 540 -240 {lab=NP}
N 1200 -170 1240 -170 {lab=NX}
N 1240 -170 1240 -110 {lab=NX}
N 1200 -140 1200 -110 {lab=NX}
N 1200 -110 1200 -80 {lab=NX}
N 1240 -110 1200 -110 {lab=NX}
N -640 -500 -440 -500 {lab=VDD}
N -440 -500 0 -500 {lab=VDD}
N 0 -500 1440 -500 {lab=VDD}
N 0 -460 0 -500 {lab=VDD}
N -440 -130 -440 -500 {lab=VDD}
N 320 -170 410 -170 {lab=VSS}
N 1360 -145 1360 300 {lab=VSS}
N -440 -100 -350 -100 {lab=VSS}
N 1200 -50 1240 -50 {lab=VSS}
N 1240 -50 1240 300 {lab=VSS}
N 1200 -20 1200 300 {lab=VSS}
N -580 40 -580 300 {lab=VSS}
N -240 60 -200 60 {lab=VSS}
N -200 60 -200 300 {lab=VSS}
N 0 60 40 60 {lab=VSS}
N 40 60 40 300 {lab=VSS}
N -240 90 -240 300 {lab=VSS}
N 0 90 0 300 {lab=VSS}
N -440 120 -400 120 {lab=VSS}
N -400 120 -400 300 {lab=VSS}
N -440 150 -440 300 {lab=VSS}
N -640 300 -580 300 {lab=VSS}
N -580 300 -440 300 {lab=VSS}
N -440 300 -400 300 {lab=VSS}
N -400 300 -240 300 {lab=VSS}
N -240 300 -200 300 {lab=VSS}
N -200 300 0 300 {lab=VSS}
N 0 300 40 300 {lab=VSS}
N 40 300 1200 300 {lab=VSS}
N 1200 300 1240 300 {lab=VSS}
N 1240 300 1360 300 {lab=VSS}
N 1360 300 1440 300 {lab=VSS}
N 0 -170 0 0 {lab=W}
N 580 -170 620 -170 {lab=W}
N 620 -170 620 0 {lab=W}
N 320 -140 320 0 {lab=W}
N 580 -140 580 0 {lab=W}
N 960 -100 960 0 {lab=W}
N 800 -70 840 -70 {lab=W}
N 840 -70 840 0 {lab=W}
N 800 -40 800 0 {lab=W}
N -300 0 -240 0 {lab=W}
N -240 0 0 0 {lab=W}
N 0 0 120 0 {lab=W}
N 120 0 320 0 {lab=W}
N 320 0 580 0 {lab=W}
N 580 0 620 0 {lab=W}
N 620 0 800 0 {lab=W}
N 800 0 840 0 {lab=W}
N 840 0 960 0 {lab=W}
N -240 30 -240 0 {lab=W}
N 0 30 0 0 {lab=W}
