v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded cascode, PMOS LVT input at VCMI 0.4 V, output CM 0.6 V set through CMFB.} -420 -380 0 0 0.25 0.25 {}
T {Currents (tt): tail 100 uA, each output branch 50 uA, each folding sink 100 uA (half on VB4, half on CMFB): 200 uA.} -420 -350 0 0 0.25 0.25 {}
T {Units match bias_casc: PMOS source W=8 L=2 per 10 uA on VB1, NMOS sink W=12 L=2 per 10 uA on VB4 or CMFB,} -420 -320 0 0 0.25 0.25 {}
T {PMOS cascode W=8 L=0.5 per 10 uA on VB2, NMOS cascode W=8 L=0.7 per 10 uA on VB3. Wide cascodes and sinks (low Vdsat)} -420 -290 0 0 0.25 0.25 {}
T {keep +-0.2 V per side (+-0.4 V differential) at half the peak gain or better at slow_hot.} -420 -260 0 0 0.25 0.25 {}
T {INP up: M1 takes less, FN's cascode M8 takes more, OUTN falls (OUTP = +A (INP - INN)).} -420 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M0 L=2 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VB1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {M0 W=80 L=2 nf=10: tail 100 uA: 10 source units; L=2 for output resistance} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=M1 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 lab=FN}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=TAIL}
T {M1 W=60 L=0.5 nf=6: input: gm/Id about 11 at 50 uA; L=0.5 halves its gds at the folding node; body on source} 480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 860 30 0 1 {name=l10 lab=FP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=TAIL}
T {M2 W=60 L=0.5 nf=6: input, matched to M1} 900 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M3 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=FP}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 lab=VB4}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {M3 W=60 L=2 nf=10: fixed half of the folding sink: 5 units, 50 uA; wide for low Vdsat, so the folding node can sit at 0.17-0.23 V} 1320 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M4 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=FN}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=VB4}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {M4 W=60 L=2 nf=10: fixed half of the folding sink: 5 units, 50 uA} 1740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M5 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=FP}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 lab=CMFB}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {M5 W=60 L=2 nf=10: CMFB half of the folding sink: 5 units, 50 uA, as M3} 60 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=M6 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l25 lab=FN}
C {devices/lab_pin.sym} 440 250 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 400 220 0 0 {name=l27 lab=CMFB}
C {devices/lab_pin.sym} 440 220 0 1 {name=l28 lab=VSS}
T {M6 W=60 L=2 nf=10: CMFB half of the folding sink: 5 units, 50 uA, as M3} 480 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=M7 L=0.7 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l29 lab=OUTP}
C {devices/lab_pin.sym} 860 250 0 1 {name=l30 lab=FP}
C {devices/lab_pin.sym} 820 220 0 0 {name=l31 lab=VB3}
C {devices/lab_pin.sym} 860 220 0 1 {name=l32 lab=VSS}
T {M7 W=40 L=0.7 nf=8: NMOS cascode 50 uA: L=0.7 for gain, wide for output swing down to 0.4 V; folding pole near 1 GHz} 900 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=M8 L=0.7 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l34 lab=FN}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l35 lab=VB3}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l36 lab=VSS}
T {M8 W=40 L=0.7 nf=8: NMOS cascode 50 uA, as M7} 1320 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=M9 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l37 lab=PCP}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l38 lab=OUTP}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l39 lab=VB2}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l40 lab=VDD}
T {M9 W=40 L=0.5 nf=8: PMOS cascode 50 uA, wide for output swing up to 0.8 V at 1.62 V} 1740 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M10 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=PCN}
C {devices/lab_pin.sym} 20 470 0 1 {name=l42 lab=OUTN}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=VB2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {M10 W=40 L=0.5 nf=8: PMOS cascode 50 uA, wide for output swing up to 0.8 V at 1.62 V} 60 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 440 0 0 {name=M11 L=2 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 440 470 0 1 {name=l46 lab=PCP}
C {devices/lab_pin.sym} 400 440 0 0 {name=l47 lab=VB1}
C {devices/lab_pin.sym} 440 440 0 1 {name=l48 lab=VDD}
T {M11 W=40 L=2 nf=5: PMOS source 50 uA: 5 source units} 480 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 440 0 0 {name=M12 L=2 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 860 470 0 1 {name=l50 lab=PCN}
C {devices/lab_pin.sym} 820 440 0 0 {name=l51 lab=VB1}
C {devices/lab_pin.sym} 860 440 0 1 {name=l52 lab=VDD}
T {M12 W=40 L=2 nf=5: PMOS source 50 uA: 5 source units} 900 480 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VB1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VB2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VB3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VB4}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
