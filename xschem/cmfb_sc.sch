v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MSAP1 W=0.42 L=0.15: to the output on P1; minimum
width for little charge injection; 0.4-0.8 V node} 140 720 0 0 0.18 0.18 {}
T {MSAP2 W=0.42 L=0.15: to CMFB on P1} 140 770 0 0 0.18 0.18 {}
T {CRAP 3.6x3.6 um: refresh cap 28 fF (tt), half the
sense cap: the CM loop settles in a few half
periods, little output load} 140 798 0 0 0.18 0.18 {}
T {MSAP3 W=0.42 L=0.15: to VCMO on P2} 140 870 0 0 0.18 0.18 {}
T {MSAP4 W=0.42 L=0.15: to VBREF on P2} 140 898 0 0 0.18 0.18 {}
T {MSBP1 W=0.42 L=0.15: to the output on P2; minimum
width for little charge injection; 0.4-0.8 V node} 660 720 0 0 0.18 0.18 {}
T {MSBP2 W=0.42 L=0.15: to CMFB on P2} 660 770 0 0 0.18 0.18 {}
T {CRBP 3.6x3.6 um: refresh cap 28 fF (tt), half the
sense cap: the CM loop settles in a few half
periods, little output load} 660 798 0 0 0.18 0.18 {}
T {MSBP3 W=0.42 L=0.15: to VCMO on P1} 660 870 0 0 0.18 0.18 {}
T {MSBP4 W=0.42 L=0.15: to VBREF on P1} 660 898 0 0 0.18 0.18 {}
T {MSAN1 W=0.42 L=0.15: to the output on P1; minimum
width for little charge injection; 0.4-0.8 V node} 1180 720 0 0 0.18 0.18 {}
T {MSAN2 W=0.42 L=0.15: to CMFB on P1} 1180 770 0 0 0.18 0.18 {}
T {CRAN 3.6x3.6 um: refresh cap 28 fF (tt), half the
sense cap: the CM loop settles in a few half
periods, little output load} 1180 798 0 0 0.18 0.18 {}
T {MSAN3 W=0.42 L=0.15: to VCMO on P2} 1180 870 0 0 0.18 0.18 {}
T {MSAN4 W=0.42 L=0.15: to VBREF on P2} 1180 898 0 0 0.18 0.18 {}
T {MSBN1 W=0.42 L=0.15: to the output on P2; minimum
width for little charge injection; 0.4-0.8 V node} 1700 720 0 0 0.18 0.18 {}
T {MSBN2 W=0.42 L=0.15: to CMFB on P2} 1700 770 0 0 0.18 0.18 {}
T {CRBN 3.6x3.6 um: refresh cap 28 fF (tt), half the
sense cap: the CM loop settles in a few half
periods, little output load} 1700 798 0 0 0.18 0.18 {}
T {MSBN3 W=0.42 L=0.15: to VCMO on P1} 1700 870 0 0 0.18 0.18 {}
T {MSBN4 W=0.42 L=0.15: to VBREF on P1} 1700 898 0 0 0.18 0.18 {}
T {CS1 5.0x5.0 um: sense cap 53 fF
(tt): CM sensed onto CMFB with the
sinks gate cap about 3:1 down} -470 310 0 0 0.18 0.18 {}
T {CS2 5.0x5.0 um: sense cap 53 fF
(tt): CM sensed onto CMFB with the
sinks gate cap about 3:1 down} 2410 310 0 0 0.18 0.18 {}
T {cmfb_sc: double-sampled switched-capacitor CMFB, NMOS switches only, no static current.} 80 -380 0 0 0.25 0.25 {}
T {CS1, CS2 sense the output CM onto CMFB. CRA* are refreshed to VCMO - VBREF on P2 and put across CS on P1;} 80 -350.0 0 0 0.25 0.25 {}
T {CRB* the other way round: the sense caps are refreshed every half period.} 80 -320.0 0 0 0.25 0.25 {}
T {Settles to CMFB - Vocm = VBREF - VCMO. VDD is unused (no device on it); kept for the common port order.} 80 -290.0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 230 2 1 {name=MSAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 450 0 0 {name=MSAP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 450 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 230 2 0 {name=MSAP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 450 0 1 {name=MSAP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 340 2 1 {name=CRAP model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 390 260 0 0 {name=l5 sig_type=std_logic lab=RAPO}
C {devices/lab_wire.sym} 390 420 0 0 {name=l6 sig_type=std_logic lab=RAPQ}
C {devices/lab_pin.sym} 160 340 0 0 {name=l7 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 560 340 0 1 {name=l8 sig_type=std_logic lab=P2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 230 2 0 {name=MSBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 230 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 450 0 1 {name=MSBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 450 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 230 2 1 {name=MSBP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 450 0 0 {name=MSBP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 340 2 1 {name=CRBP model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 910 260 0 0 {name=l13 sig_type=std_logic lab=RBPO}
C {devices/lab_wire.sym} 910 420 0 0 {name=l14 sig_type=std_logic lab=RBPQ}
C {devices/lab_pin.sym} 1080 340 0 1 {name=l15 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 680 340 0 0 {name=l16 sig_type=std_logic lab=P1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 230 2 1 {name=MSAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 450 0 0 {name=MSAN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 230 2 0 {name=MSAN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 450 0 1 {name=MSAN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 450 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 340 2 1 {name=CRAN model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1430 260 0 0 {name=l21 sig_type=std_logic lab=RANO}
C {devices/lab_wire.sym} 1430 420 0 0 {name=l22 sig_type=std_logic lab=RANQ}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l23 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1600 340 0 1 {name=l24 sig_type=std_logic lab=P2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 230 2 0 {name=MSBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 450 0 1 {name=MSBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 230 2 1 {name=MSBN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 450 0 0 {name=MSBN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 450 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 340 2 1 {name=CRBN model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 1950 260 0 0 {name=l29 sig_type=std_logic lab=RBNO}
C {devices/lab_wire.sym} 1950 420 0 0 {name=l30 sig_type=std_logic lab=RBNQ}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l31 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l32 sig_type=std_logic lab=P1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 340 2 1 {name=CS1 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2280 340 2 1 {name=CS2 model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 110 0 0 {name=l33 sig_type=std_logic lab=VCMO}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l34 sig_type=std_logic lab=VBREF}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=OUTP}
C {devices/ipin.sym} -120 -80 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} 580 110 0 0 {name=p3 lab=VCMO}
C {devices/ipin.sym} 580 570 0 0 {name=p4 lab=VBREF}
C {devices/opin.sym} 2400 680 0 0 {name=p5 lab=CMFB}
C {devices/ipin.sym} -120 -280 0 0 {name=p6 lab=P1}
C {devices/ipin.sym} -120 -240 0 0 {name=p7 lab=P2}
C {devices/iopin.sym} -120 -360 2 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -120 -200 2 0 {name=p9 lab=VSS}
N 0 370 0 680 {lab=CMFB}
N 2280 370 2280 680 {lab=CMFB}
N 200 480 200 680 {lab=CMFB}
N 1040 480 1040 680 {lab=CMFB}
N 1240 480 1240 680 {lab=CMFB}
N 2080 480 2080 680 {lab=CMFB}
N 0 680 200 680 {lab=CMFB}
N 200 680 1040 680 {lab=CMFB}
N 1040 680 1240 680 {lab=CMFB}
N 1240 680 2080 680 {lab=CMFB}
N 2080 680 2280 680 {lab=CMFB}
N 2280 680 2400 680 {lab=CMFB}
N -120 -80 1240 -80 {lab=OUTN}
N 1240 -80 2080 -80 {lab=OUTN}
N 2080 -80 2280 -80 {lab=OUTN}
N 2280 -80 2280 310 {lab=OUTN}
N 1240 200 1240 -80 {lab=OUTN}
N 2080 200 2080 -80 {lab=OUTN}
N -120 0 0 0 {lab=OUTP}
N 0 0 0 310 {lab=OUTP}
N 0 0 200 0 {lab=OUTP}
N 200 0 1040 0 {lab=OUTP}
N 200 200 200 0 {lab=OUTP}
N 1040 200 1040 0 {lab=OUTP}
N 160 230 160 340 {lab=P1}
N 680 230 680 340 {lab=P1}
N 1200 230 1200 340 {lab=P1}
N 1720 230 1720 340 {lab=P1}
N 160 340 160 450 {lab=P1}
N 680 340 680 450 {lab=P1}
N 1200 340 1200 450 {lab=P1}
N 1720 340 1720 450 {lab=P1}
N 560 230 560 340 {lab=P2}
N 1080 230 1080 340 {lab=P2}
N 1600 230 1600 340 {lab=P2}
N 2120 230 2120 340 {lab=P2}
N 560 340 560 450 {lab=P2}
N 1080 340 1080 450 {lab=P2}
N 1600 340 1600 450 {lab=P2}
N 2120 340 2120 450 {lab=P2}
N 1240 260 1400 260 {lab=RANO}
N 1400 260 1400 310 {lab=RANO}
N 1400 260 1430 260 {lab=RANO}
N 1430 260 1560 260 {lab=RANO}
N 1400 370 1400 420 {lab=RANQ}
N 1240 420 1400 420 {lab=RANQ}
N 1400 420 1430 420 {lab=RANQ}
N 1430 420 1560 420 {lab=RANQ}
N 200 260 360 260 {lab=RAPO}
N 360 260 360 310 {lab=RAPO}
N 360 260 390 260 {lab=RAPO}
N 390 260 520 260 {lab=RAPO}
N 360 370 360 420 {lab=RAPQ}
N 200 420 360 420 {lab=RAPQ}
N 360 420 390 420 {lab=RAPQ}
N 390 420 520 420 {lab=RAPQ}
N 1920 260 1920 310 {lab=RBNO}
N 1920 260 1760 260 {lab=RBNO}
N 1950 260 1920 260 {lab=RBNO}
N 2080 260 1950 260 {lab=RBNO}
N 1920 370 1920 420 {lab=RBNQ}
N 1920 420 1760 420 {lab=RBNQ}
N 1950 420 1920 420 {lab=RBNQ}
N 2080 420 1950 420 {lab=RBNQ}
N 880 260 880 310 {lab=RBPO}
N 880 260 720 260 {lab=RBPO}
N 910 260 880 260 {lab=RBPO}
N 1040 260 910 260 {lab=RBPO}
N 880 370 880 420 {lab=RBPQ}
N 880 420 720 420 {lab=RBPQ}
N 910 420 880 420 {lab=RBPQ}
N 1040 420 910 420 {lab=RBPQ}
N 520 480 520 520 {lab=VBREF}
N 720 480 720 520 {lab=VBREF}
N 1560 480 1560 520 {lab=VBREF}
N 1760 480 1760 520 {lab=VBREF}
N 520 520 620 520 {lab=VBREF}
N 620 520 620 570 {lab=VBREF}
N 620 520 720 520 {lab=VBREF}
N 1560 520 1660 520 {lab=VBREF}
N 1660 520 1660 570 {lab=VBREF}
N 1660 520 1760 520 {lab=VBREF}
N 620 570 580 570 {lab=VBREF}
N 1660 570 1620 570 {lab=VBREF}
N 620 110 580 110 {lab=VCMO}
N 1660 110 1620 110 {lab=VCMO}
N 520 160 620 160 {lab=VCMO}
N 620 160 620 110 {lab=VCMO}
N 620 160 720 160 {lab=VCMO}
N 1560 160 1660 160 {lab=VCMO}
N 1660 160 1660 110 {lab=VCMO}
N 1660 160 1760 160 {lab=VCMO}
N 520 200 520 160 {lab=VCMO}
N 720 200 720 160 {lab=VCMO}
N 1560 200 1560 160 {lab=VCMO}
N 1760 200 1760 160 {lab=VCMO}
N 200 230 300 230 {lab=VSS}
N 520 230 420 230 {lab=VSS}
N 720 230 820 230 {lab=VSS}
N 1040 230 940 230 {lab=VSS}
N 1240 230 1340 230 {lab=VSS}
N 1560 230 1460 230 {lab=VSS}
N 1760 230 1860 230 {lab=VSS}
N 2080 230 1980 230 {lab=VSS}
N 200 450 300 450 {lab=VSS}
N 520 450 420 450 {lab=VSS}
N 720 450 820 450 {lab=VSS}
N 1040 450 940 450 {lab=VSS}
N 1240 450 1340 450 {lab=VSS}
N 1560 450 1460 450 {lab=VSS}
N 1760 450 1860 450 {lab=VSS}
N 2080 450 1980 450 {lab=VSS}
