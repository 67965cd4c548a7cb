v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_boot: bootstrapped NMOS for the 0.9 V input (design review DR-2): while EN is high the main
switch MS sees Vgs = VDD * Cb/(Cb + Cg) whatever the input, so its resistance does not move with the
signal. While EN is low, Cb is charged to VDD (M1, M2) and G is held at VSS (M5, M6).
G is a port so that the seven unit-capacitor switches of one int1 path (nfet_01v8_lvt, gate G,
source A) share one bootstrap; Cb is sized for that load.} -300 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_MS_t lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MS_g lab=G}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_MS_b lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_MS_w lab=VSS}
T {W=2 L=0.15 LVT: the main switch, about 250 ohm at Vgs=1.4 V, slow_cold} 40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l_M1_t lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_M1_g lab=G}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_M1_b lab=CT}
C {devices/lab_pin.sym} 320 0 0 1 {name=l_M1_w lab=CT}
T {W=1: charges Cb to VDD while G is low; body on CT, the highest node} 340 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_M2_t lab=CB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_M2_g lab=ENB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l_M2_b lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_M2_w lab=VSS}
T {W=1: holds Cb's bottom plate at VSS while off} 640 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l_M3_t lab=CT}
C {devices/lab_pin.sym} 880 0 0 0 {name=l_M3_g lab=NP}
C {devices/lab_pin.sym} 920 30 0 1 {name=l_M3_b lab=G}
C {devices/lab_pin.sym} 920 0 0 1 {name=l_M3_w lab=CT}
T {W=2: connects Cb's top plate to G while on; sized to lift the G load in 0.3 ns} 940 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l_M4_t lab=A}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_M4_g lab=G}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_M4_b lab=CB}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_M4_w lab=VSS}
T {W=1 LVT: puts the input on Cb's bottom plate while on} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l_M5_t lab=G}
C {devices/lab_pin.sym} 280 300 0 0 {name=l_M5_g lab=VDD}
C {devices/lab_pin.sym} 320 330 0 1 {name=l_M5_b lab=NX}
C {devices/lab_pin.sym} 320 300 0 1 {name=l_M5_w lab=VSS}
T {W=3: cascode, keeps M6's drain below VDD when G is boosted} 340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l_M6_t lab=NX}
C {devices/lab_pin.sym} 580 300 0 0 {name=l_M6_g lab=ENB}
C {devices/lab_pin.sym} 620 330 0 1 {name=l_M6_b lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l_M6_w lab=VSS}
T {W=3: pulls G to VSS while off, fast: the x nets are sampled as G falls} 640 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l_M7_t lab=CT}
C {devices/lab_pin.sym} 880 300 0 0 {name=l_M7_g lab=G}
C {devices/lab_pin.sym} 920 330 0 1 {name=l_M7_b lab=NP}
C {devices/lab_pin.sym} 920 300 0 1 {name=l_M7_w lab=CT}
T {W=0.5: weak; holds NP at Cb's top plate (M3 off) while G is low, loses to M8 at turn-on} 940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M8b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M8b_t lab=NP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M8b_g lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M8b_b lab=NY}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M8b_w lab=VSS}
T {W=1: cascode, NP swings to VDD + Vin} 40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l_M8_t lab=NY}
C {devices/lab_pin.sym} 280 600 0 0 {name=l_M8_g lab=EN}
C {devices/lab_pin.sym} 320 630 0 1 {name=l_M8_b lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l_M8_w lab=VSS}
T {W=1: pulls M3's gate low at turn-on; stronger than M7} 340 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CBST model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l_cb_t lab=CT}
C {devices/lab_pin.sym} 700 630 0 1 {name=l_cb_b lab=CB}
T {Cb 10x10 um, about 200 fF: seven W=2 unit switches, M4, M1 and the junctions on G and CT are about
40 fF, so G rises by 0.83 VDD above the input} 740 550 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 600 0 0 {name=CWG value=3f}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l_cw_t lab=G}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l_cw_b lab=VSS}
T {estimated wire load of the G net across a path's seven units} 1040 550 0 0 0.15 0.15 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=G}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=VSS}
