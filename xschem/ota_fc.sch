v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded cascode, PMOS LVT input at VCMI 0.4 V, output CM 0.6 V set through CMFB.} -360 -640 0 0 0.25 0.25 {}
T {Currents (tt): tail 100 uA, each output branch 50 uA, each folding sink 100 uA (half on VB4, half on CMFB): 200 uA.} -360 -610.0 0 0 0.25 0.25 {}
T {Units match bias_casc: PMOS source W=8 L=2 per 10 uA on VB1, NMOS sink W=12 L=2 per 10 uA on VB4 or CMFB,} -360 -580.0 0 0 0.25 0.25 {}
T {PMOS cascode W=8 L=0.5 per 10 uA on VB2, NMOS cascode W=8 L=0.7 per 10 uA on VB3. Wide cascodes and sinks (low Vdsat)} -360 -550.0 0 0 0.25 0.25 {}
T {keep +-0.2 V per side (+-0.4 V differential) at half the peak gain or better at slow_hot.} -360 -520.0 0 0 0.25 0.25 {}
T {INP up: M1 takes less, FN's cascode M8 takes more, OUTN falls (OUTP = +A (INP - INN)).} -360 -490.0 0 0 0.25 0.25 {}
T {M12 W=40 L=2 nf=5: PMOS source 50 uA: 5
source units} 150 -380 0 0 0.18 0.18 {}
T {M10 W=40 L=0.5 nf=8: PMOS cascode 50 uA,
wide for output swing up to 0.8 V at
1.62 V} 150 -250 0 0 0.18 0.18 {}
T {M8 W=40 L=0.7 nf=8: NMOS cascode 50
uA, as M7} 170 -95 0 0 0.18 0.18 {}
T {M6 W=60 L=2 nf=10: CMFB half
of the folding sink: 5 units,
50 uA, as M3} -340 230 0 0 0.18 0.18 {}
T {M4 W=60 L=2 nf=10: fixed half
of the folding sink: 5 units,
50 uA} -80 230 0 0 0.18 0.18 {}
T {M0 W=80 L=2 nf=10: tail 100 uA: 10
source units; L=2 for output resistance} 760 -405 0 0 0.18 0.18 {}
T {M1 W=60 L=0.5 nf=6: input: gm/Id
about 11 at 50 uA; L=0.5 halves
its gds at the folding node; body
on source} 370 -95 0 0 0.18 0.18 {}
T {M2 W=60 L=0.5 nf=6: input, matched
to M1} 830 -95 0 0 0.18 0.18 {}
T {M11 W=40 L=2 nf=5: PMOS source 50 uA: 5
source units} 1500 -380 0 0 0.18 0.18 {}
T {M9 W=40 L=0.5 nf=8: PMOS cascode 50 uA,
wide for output swing up to 0.8 V at
1.62 V} 1500 -250 0 0 0.18 0.18 {}
T {M7 W=40 L=0.7 nf=8: NMOS cascode 50 uA:
L=0.7 for gain, wide for output swing
down to 0.4 V; folding pole near 1 GHz} 1500 -95 0 0 0.18 0.18 {}
T {M3 W=60 L=2 nf=10: fixed half of
the folding sink: 5 units, 50 uA;
wide for low Vdsat, so the folding
node can sit at 0.17-0.23 V} 1260 230 0 0 0.18 0.18 {}
T {M5 W=60 L=2 nf=10: CMFB half of
the folding sink: 5 units, 50 uA,
as M3} 1520 230 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -330 0 0 {name=M12 L=2 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -210 0 0 {name=M10 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=PCN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M8 L=0.7 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 110 -60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 90 0 0 {name=M4 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 90 0 0 {name=M6 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -330 0 0 {name=M0 L=2 W=80 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -330 0 0 {name=l3 sig_type=std_logic lab=VB1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -150 0 0 {name=M1 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -150 0 1 {name=M2 L=0.5 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l4 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 600 30 0 1 {name=l5 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=FP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -330 0 1 {name=M11 L=2 W=40 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l7 sig_type=std_logic lab=VB1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -210 0 1 {name=M9 L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -270 0 0 {name=l8 sig_type=std_logic lab=PCP}
C {devices/lab_pin.sym} 1420 -210 0 1 {name=l9 sig_type=std_logic lab=VB2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 1 {name=M7 L=0.7 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1290 -60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l11 sig_type=std_logic lab=VB3}
C {sky130_fd_pr/nfet_01v8.sym} 1400 90 0 1 {name=M3 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 90 0 1 {name=M5 L=2 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 1 {name=l12 sig_type=std_logic lab=VB4}
C {devices/lab_pin.sym} 1660 90 0 1 {name=l13 sig_type=std_logic lab=CMFB}
C {devices/ipin.sym} 480 -150 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 920 -150 2 0 {name=p2 lab=INN}
C {devices/opin.sym} 1620 -120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 160 -120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -320 90 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -320 -330 0 0 {name=p6 lab=VB1}
C {devices/ipin.sym} -320 -210 0 0 {name=p7 lab=VB2}
C {devices/ipin.sym} -320 -60 0 0 {name=p8 lab=VB3}
C {devices/ipin.sym} -60 90 0 0 {name=p9 lab=VB4}
C {devices/iopin.sym} -320 -420 2 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -320 200 2 0 {name=p11 lab=VSS}
N -320 90 -260 90 {lab=CMFB}
N 600 -120 600 30 {lab=FN}
N 20 -30 20 30 {lab=FN}
N -220 30 20 30 {lab=FN}
N 20 30 20 60 {lab=FN}
N 600 30 20 30 {lab=FN}
N -220 60 -220 30 {lab=FN}
N 800 -120 800 30 {lab=FP}
N 1380 -30 1380 30 {lab=FP}
N 800 30 1380 30 {lab=FP}
N 1380 30 1380 60 {lab=FP}
N 1620 30 1380 30 {lab=FP}
N 1620 60 1620 30 {lab=FP}
N 840 -150 920 -150 {lab=INN}
N 480 -150 560 -150 {lab=INP}
N 20 -180 20 -120 {lab=OUTN}
N 20 -120 160 -120 {lab=OUTN}
N 20 -120 20 -90 {lab=OUTN}
N 1380 -180 1380 -120 {lab=OUTP}
N 1380 -120 1620 -120 {lab=OUTP}
N 1380 -120 1380 -90 {lab=OUTP}
N 20 -300 20 -270 {lab=PCN}
N 20 -270 20 -240 {lab=PCN}
N 1380 -300 1380 -270 {lab=PCP}
N 1380 -270 1380 -240 {lab=PCP}
N 700 -300 700 -260 {lab=TAIL}
N 700 -260 700 -220 {lab=TAIL}
N 600 -220 640 -220 {lab=TAIL}
N 640 -220 700 -220 {lab=TAIL}
N 700 -220 760 -220 {lab=TAIL}
N 760 -220 800 -220 {lab=TAIL}
N 600 -180 600 -220 {lab=TAIL}
N 800 -180 800 -220 {lab=TAIL}
N 600 -150 640 -150 {lab=TAIL}
N 640 -150 640 -220 {lab=TAIL}
N 760 -150 760 -220 {lab=TAIL}
N 800 -150 760 -150 {lab=TAIL}
N -320 -330 -20 -330 {lab=VB1}
N -320 -210 -20 -210 {lab=VB2}
N -320 -60 -20 -60 {lab=VB3}
N -60 90 -20 90 {lab=VB4}
N -320 -420 20 -420 {lab=VDD}
N 20 -420 60 -420 {lab=VDD}
N 60 -420 700 -420 {lab=VDD}
N 700 -420 740 -420 {lab=VDD}
N 740 -420 1340 -420 {lab=VDD}
N 1340 -420 1380 -420 {lab=VDD}
N 1380 -420 1700 -420 {lab=VDD}
N 20 -360 20 -420 {lab=VDD}
N 700 -360 700 -420 {lab=VDD}
N 1380 -360 1380 -420 {lab=VDD}
N 20 -330 60 -330 {lab=VDD}
N 60 -330 60 -420 {lab=VDD}
N 700 -330 740 -330 {lab=VDD}
N 740 -330 740 -420 {lab=VDD}
N 1340 -330 1340 -420 {lab=VDD}
N 1380 -330 1340 -330 {lab=VDD}
N 20 -210 60 -210 {lab=VDD}
N 60 -210 60 -330 {lab=VDD}
N 1340 -210 1340 -330 {lab=VDD}
N 1380 -210 1340 -210 {lab=VDD}
N 20 -60 110 -60 {lab=VSS}
N 1380 -60 1290 -60 {lab=VSS}
N -220 90 -180 90 {lab=VSS}
N -180 90 -180 200 {lab=VSS}
N 20 90 60 90 {lab=VSS}
N 60 90 60 200 {lab=VSS}
N 1340 90 1340 200 {lab=VSS}
N 1380 90 1340 90 {lab=VSS}
N 1580 90 1580 200 {lab=VSS}
N 1620 90 1580 90 {lab=VSS}
N -220 120 -220 200 {lab=VSS}
N 20 120 20 200 {lab=VSS}
N 1380 120 1380 200 {lab=VSS}
N 1620 120 1620 200 {lab=VSS}
N -320 200 -220 200 {lab=VSS}
N -220 200 -180 200 {lab=VSS}
N -180 200 20 200 {lab=VSS}
N 20 200 60 200 {lab=VSS}
N 60 200 1340 200 {lab=VSS}
N 1340 200 1380 200 {lab=VSS}
N 1380 200 1580 200 {lab=VSS}
N 1580 200 1620 200 {lab=VSS}
N 1620 200 1700 200 {lab=VSS}
