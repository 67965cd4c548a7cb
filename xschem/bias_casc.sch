v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_casc: 10 uA into MN0 sets every current; wide-swing cascode gates for both OTAs.} -420 -350 0 0 0.25 0.25 {}
T {VB1 (PMOS sources) and VB4 (NMOS sinks) are wide-swing: each unit sits under its cascode as in ota_fc.} -420 -320 0 0 0.25 0.25 {}
T {VBREF is a one-fifth-scale replica of one ota_fc half (source, tail half, cascodes, sinks), so it is the CMFB gate} -420 -290 0 0 0.25 0.25 {}
T {that gives the OTA's currents. Own current 50 uA (tt). Every branch is pulled by an NMOS mirror of IBIAS or by} -420 -260 0 0 0.25 0.25 {}
T {VB1 derived from one: no zero-current state, no start-up circuit needed.} -420 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MN0 W=12 L=2: input diode, 10 uA: the NMOS sink unit} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MN1 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=VB1}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {MN1 W=12 L=2: 10 uA for the VB1 branch} 480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MP1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 860 30 0 1 {name=l10 lab=X1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l11 lab=VB1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {MP1 W=8 L=2: PMOS source unit, 10 uA} 900 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MP1C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=X1}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l14 lab=VB1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l15 lab=VB2}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {MP1C W=8 L=0.5: cascode at ota_fc's density: unit's Vds as in the OTA} 1320 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=VB2}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l19 lab=IBIAS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {MN2 W=6 L=2: 5 uA for the VB2 diode} 1740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MP2 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 250 0 1 {name=l22 lab=VB2}
C {devices/lab_pin.sym} -20 220 0 0 {name=l23 lab=VB2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 lab=VDD}
T {MP2 W=1 L=2.5: VB2 diode, 5 uA: W/L 0.4 sets the PMOS sources' Vds with about 0.2 V over their Vdsat} 60 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 220 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 440 250 0 1 {name=l26 lab=X3}
C {devices/lab_pin.sym} 400 220 0 0 {name=l27 lab=VB1}
C {devices/lab_pin.sym} 440 220 0 1 {name=l28 lab=VDD}
T {MP3 W=4 L=2: 5 uA for the VB3 diode} 480 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 220 0 0 {name=MP3C L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l29 lab=X3}
C {devices/lab_pin.sym} 860 250 0 1 {name=l30 lab=VB3}
C {devices/lab_pin.sym} 820 220 0 0 {name=l31 lab=VB2}
C {devices/lab_pin.sym} 860 220 0 1 {name=l32 lab=VDD}
T {MP3C W=4 L=0.5: cascode} 900 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=MN3 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l33 lab=VB3}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l35 lab=VB3}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l36 lab=VSS}
T {MN3 W=1 L=2.5: VB3 diode, 5 uA: W/L 0.4 puts the folding node at 0.17-0.23 V, 0.07-0.09 V over the sinks' Vdsat} 1320 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 220 0 0 {name=MP4 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l38 lab=X4}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l39 lab=VB1}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l40 lab=VDD}
T {MP4 W=8 L=2: 10 uA for the VB4 branch} 1740 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MP4C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=X4}
C {devices/lab_pin.sym} 20 470 0 1 {name=l42 lab=VB4}
C {devices/lab_pin.sym} -20 440 0 0 {name=l43 lab=VB2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=VDD}
T {MP4C W=8 L=0.5: cascode} 60 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MN4C L=0.7 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l45 lab=VB4}
C {devices/lab_pin.sym} 440 470 0 1 {name=l46 lab=Y4}
C {devices/lab_pin.sym} 400 440 0 0 {name=l47 lab=VB3}
C {devices/lab_pin.sym} 440 440 0 1 {name=l48 lab=VSS}
T {MN4C W=8 L=0.7: NMOS cascode at ota_fc's density} 480 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MN4 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 1 {name=l49 lab=Y4}
C {devices/lab_pin.sym} 860 470 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 820 440 0 0 {name=l51 lab=VB4}
C {devices/lab_pin.sym} 860 440 0 1 {name=l52 lab=VSS}
T {MN4 W=12 L=2: NMOS sink unit, wide-swing: gate on the cascode's drain} 900 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 440 0 0 {name=MP5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l54 lab=X5}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l55 lab=VB1}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l56 lab=VDD}
T {MP5 W=8 L=2: replica of an output branch's source, 10 uA} 1320 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 440 0 0 {name=MP5C L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l57 lab=X5}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l58 lab=VBREF}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l59 lab=VB2}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l60 lab=VDD}
T {MP5C W=8 L=0.5: replica PMOS cascode} 1740 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN5C L=0.7 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l61 lab=VBREF}
C {devices/lab_pin.sym} 20 690 0 1 {name=l62 lab=Y5}
C {devices/lab_pin.sym} -20 660 0 0 {name=l63 lab=VB3}
C {devices/lab_pin.sym} 20 660 0 1 {name=l64 lab=VSS}
T {MN5C W=8 L=0.7: replica NMOS cascode} 60 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 660 0 0 {name=MP6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 440 690 0 1 {name=l66 lab=Y5}
C {devices/lab_pin.sym} 400 660 0 0 {name=l67 lab=VB1}
C {devices/lab_pin.sym} 440 660 0 1 {name=l68 lab=VDD}
T {MP6 W=8 L=2: replica of half the tail, 10 uA into the folding node} 480 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MN5A L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l69 lab=Y5}
C {devices/lab_pin.sym} 860 690 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 820 660 0 0 {name=l71 lab=VB4}
C {devices/lab_pin.sym} 860 660 0 1 {name=l72 lab=VSS}
T {MN5A W=12 L=2: replica of the fixed sink unit} 900 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MN5B L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l73 lab=Y5}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l75 lab=VBREF}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l76 lab=VSS}
T {MN5B W=12 L=2: replica of the CMFB sink unit: its gate is VBREF} 1320 700 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VB1}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VB2}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VB3}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VB4}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VBREF}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
