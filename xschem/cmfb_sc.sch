v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: double-sampled switched-capacitor CMFB, NMOS switches only, no static current.} -420 -320 0 0 0.25 0.25 {}
T {CS1, CS2 sense the output CM onto CMFB. CRA* are refreshed to VCMO - VBREF on P2 and put across CS on P1;} -420 -290 0 0 0.25 0.25 {}
T {CRB* the other way round: the sense caps are refreshed every half period.} -420 -260 0 0 0.25 0.25 {}
T {Settles to CMFB - Vocm = VBREF - VCMO. VDD is unused (no device on it); kept for the common port order.} -420 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS1 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=CMFB}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=OUTP}
T {CS1 5.0x5.0 um: sense cap 53 fF (tt): CM sensed onto CMFB with the sinks gate cap about 3:1 down} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CS2 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=CMFB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=OUTN}
T {CS2 5.0x5.0 um: sense cap 53 fF (tt): CM sensed onto CMFB with the sinks gate cap about 3:1 down} 480 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CRAP model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 lab=RAPQ}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 lab=RAPO}
T {CRAP 3.6x3.6 um: refresh cap 28 fF (tt), half the sense cap: the CM loop settles in a few half periods, little output load} 900 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 0 0 0 {name=MSAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l7 lab=RAPO}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l8 lab=OUTP}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l9 lab=P1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l10 lab=VSS}
T {MSAP1 W=0.42 L=0.15: to the output on P1; minimum width for little charge injection; 0.4-0.8 V node} 1320 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MSAP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l11 lab=RAPQ}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l12 lab=CMFB}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l13 lab=P1}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l14 lab=VSS}
T {MSAP2 W=0.42 L=0.15: to CMFB on P1} 1740 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MSAP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 lab=RAPO}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 lab=VCMO}
C {devices/lab_pin.sym} -20 220 0 0 {name=l17 lab=P2}
C {devices/lab_pin.sym} 20 220 0 1 {name=l18 lab=VSS}
T {MSAP3 W=0.42 L=0.15: to VCMO on P2} 60 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 220 0 0 {name=MSAP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l19 lab=RAPQ}
C {devices/lab_pin.sym} 440 250 0 1 {name=l20 lab=VBREF}
C {devices/lab_pin.sym} 400 220 0 0 {name=l21 lab=P2}
C {devices/lab_pin.sym} 440 220 0 1 {name=l22 lab=VSS}
T {MSAP4 W=0.42 L=0.15: to VBREF on P2} 480 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 220 0 0 {name=CRAN model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 190 0 1 {name=l23 lab=RANQ}
C {devices/lab_pin.sym} 840 250 0 1 {name=l24 lab=RANO}
T {CRAN 3.6x3.6 um: refresh cap 28 fF (tt), half the sense cap: the CM loop settles in a few half periods, little output load} 900 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 220 0 0 {name=MSAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l25 lab=RANO}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l26 lab=OUTN}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l27 lab=P1}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l28 lab=VSS}
T {MSAN1 W=0.42 L=0.15: to the output on P1; minimum width for little charge injection; 0.4-0.8 V node} 1320 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 220 0 0 {name=MSAN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l29 lab=RANQ}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l30 lab=CMFB}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l31 lab=P1}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l32 lab=VSS}
T {MSAN2 W=0.42 L=0.15: to CMFB on P1} 1740 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MSAN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=RANO}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=VCMO}
C {devices/lab_pin.sym} -20 440 0 0 {name=l35 lab=P2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {MSAN3 W=0.42 L=0.15: to VCMO on P2} 60 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=MSAN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l37 lab=RANQ}
C {devices/lab_pin.sym} 440 470 0 1 {name=l38 lab=VBREF}
C {devices/lab_pin.sym} 400 440 0 0 {name=l39 lab=P2}
C {devices/lab_pin.sym} 440 440 0 1 {name=l40 lab=VSS}
T {MSAN4 W=0.42 L=0.15: to VBREF on P2} 480 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 440 0 0 {name=CRBP model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 410 0 1 {name=l41 lab=RBPQ}
C {devices/lab_pin.sym} 840 470 0 1 {name=l42 lab=RBPO}
T {CRBP 3.6x3.6 um: refresh cap 28 fF (tt), half the sense cap: the CM loop settles in a few half periods, little output load} 900 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 440 0 0 {name=MSBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l43 lab=RBPO}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l44 lab=OUTP}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l45 lab=P2}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l46 lab=VSS}
T {MSBP1 W=0.42 L=0.15: to the output on P2; minimum width for little charge injection; 0.4-0.8 V node} 1320 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 440 0 0 {name=MSBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l47 lab=RBPQ}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l48 lab=CMFB}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l49 lab=P2}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l50 lab=VSS}
T {MSBP2 W=0.42 L=0.15: to CMFB on P2} 1740 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=MSBP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=RBPO}
C {devices/lab_pin.sym} 20 690 0 1 {name=l52 lab=VCMO}
C {devices/lab_pin.sym} -20 660 0 0 {name=l53 lab=P1}
C {devices/lab_pin.sym} 20 660 0 1 {name=l54 lab=VSS}
T {MSBP3 W=0.42 L=0.15: to VCMO on P1} 60 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 660 0 0 {name=MSBP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l55 lab=RBPQ}
C {devices/lab_pin.sym} 440 690 0 1 {name=l56 lab=VBREF}
C {devices/lab_pin.sym} 400 660 0 0 {name=l57 lab=P1}
C {devices/lab_pin.sym} 440 660 0 1 {name=l58 lab=VSS}
T {MSBP4 W=0.42 L=0.15: to VBREF on P1} 480 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 660 0 0 {name=CRBN model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 630 0 1 {name=l59 lab=RBNQ}
C {devices/lab_pin.sym} 840 690 0 1 {name=l60 lab=RBNO}
T {CRBN 3.6x3.6 um: refresh cap 28 fF (tt), half the sense cap: the CM loop settles in a few half periods, little output load} 900 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 660 0 0 {name=MSBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l61 lab=RBNO}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l62 lab=OUTN}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l63 lab=P2}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l64 lab=VSS}
T {MSBN1 W=0.42 L=0.15: to the output on P2; minimum width for little charge injection; 0.4-0.8 V node} 1320 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 660 0 0 {name=MSBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l65 lab=RBNQ}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l66 lab=CMFB}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l67 lab=P2}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l68 lab=VSS}
T {MSBN2 W=0.42 L=0.15: to CMFB on P2} 1740 700 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=MSBN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l69 lab=RBNO}
C {devices/lab_pin.sym} 20 910 0 1 {name=l70 lab=VCMO}
C {devices/lab_pin.sym} -20 880 0 0 {name=l71 lab=P1}
C {devices/lab_pin.sym} 20 880 0 1 {name=l72 lab=VSS}
T {MSBN3 W=0.42 L=0.15: to VCMO on P1} 60 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 880 0 0 {name=MSBN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l73 lab=RBNQ}
C {devices/lab_pin.sym} 440 910 0 1 {name=l74 lab=VBREF}
C {devices/lab_pin.sym} 400 880 0 0 {name=l75 lab=P1}
C {devices/lab_pin.sym} 440 880 0 1 {name=l76 lab=VSS}
T {MSBN4 W=0.42 L=0.15: to VBREF on P1} 480 920 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=VCMO}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VBREF}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=P2}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
