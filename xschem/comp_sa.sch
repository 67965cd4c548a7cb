v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp_sa: StrongARM comparator, PMOS input pair (inputs at 0.22 to 0.34 V), evaluates while LATB is low
(LATB comes from clkgen, one driver for the seven). SP rises when INP > INN; equal inverters buffer SP and SN,
and a NAND SR latch holds OUTP from LATB's rise until the next decision (FC-9). The trim is not here: it is
charge on the adder's top plates (trim4, in adder), so no load imbalance on XP/XN (FC-8).} -1160 -620 0 0 0.2 0.2 {}
T {MR5} -1130 240 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: resets CS to VSS while LATB is high, so
both input devices sit off (depletion) while the trim's
charge lands on the top plates: their gate capacitance
is then small, equal and nearly constant, and the trim
step stays linear (left floating, CS follows the lower
gate, the pair sits in weak inversion and its gate
capacitance depends on the plates' difference and on the
last decision)} -1060 240 0 0 0.18 0.18 {}
T {MR1} -1130 400 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: resets XP to VSS while LATB is high (40
ns); small to load the node little} -1060 400 0 0 0.18 0.18 {}
T {CXP} -1130 446 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=L=1.8 MIM (about 8 fF): XP's integrating capacitance;
a longer integration before the latch fires divides the
latch's own mismatch by the pair's gain (offset sigma
11.7 mV without, 8.4 with 10 fF at L=0.5)} -1060 446 0 0 0.18 0.18 {}
T {CWXP} -1130 530 0 0 0.19999999999999998 0.19999999999999998 {}
T {estimated wire load of XP (ideal, marked as such)} -1060 530 0 0 0.18 0.18 {}
T {MR3} -1130 557 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: resets SN to VSS while LATB is high (40
ns); small to load the node little} -1060 557 0 0 0.18 0.18 {}
T {CWSN} -1130 603 0 0 0.19999999999999998 0.19999999999999998 {}
T {estimated wire load of SN (ideal, marked as such)} -1060 603 0 0 0.18 0.18 {}
T {MT} -380 240 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=3 L=0.15: tail, on while LATB is low; sized for a
decision within 2 ns at slow_hot on 1 mV} -310 240 0 0 0.18 0.18 {}
T {M1} -380 286 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=6 L=0.75 LVT: input pair; area for an offset sigma
under 8 mV at slow_cold (40 mismatch samples); its gate
is part of the top plate's fixed load that sets the trim
step; LVT for headroom at 0.22 V gates; bulk at CS} -310 286 0 0 0.18 0.18 {}
T {M2} -380 370 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=6 L=0.75 LVT: matched to M1} -310 370 0 0 0.18 0.18 {}
T {M3} -380 397 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=3 L=0.15: latch PMOS, passes XP's charge to SN once XP
is a Vt above it; wide for matching} -310 397 0 0 0.18 0.18 {}
T {M4} -380 443 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=3 L=0.15: matched to M3} -310 443 0 0 0.18 0.18 {}
T {M5} -380 470 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=2 L=0.15: latch NMOS, regenerates with M3/M4; wide for
matching, L minimum for speed} -310 470 0 0 0.18 0.18 {}
T {M6} -380 516 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=2 L=0.15: matched to M5} -310 516 0 0 0.18 0.18 {}
T {MR4} 500 240 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: resets SP to VSS while LATB is high (40
ns); small to load the node little} 570 240 0 0 0.18 0.18 {}
T {CWSP} 500 286 0 0 0.19999999999999998 0.19999999999999998 {}
T {estimated wire load of SP (ideal, marked as such)} 570 286 0 0 0.18 0.18 {}
T {MR2} 500 313 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: resets XN to VSS while LATB is high (40
ns); small to load the node little} 570 313 0 0 0.18 0.18 {}
T {CXN} 500 359 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=L=1.8 MIM: matched to CXP} 570 359 0 0 0.18 0.18 {}
T {CWXN} 500 386 0 0 0.19999999999999998 0.19999999999999998 {}
T {estimated wire load of XN (ideal, marked as such)} 570 386 0 0 0.18 0.18 {}
T {MBNp} 820 740 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: inverter on SN, matched to SP's} 890 740 0 0 0.18 0.18 {}
T {MBNn} 820 767 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: inverter on SN} 890 767 0 0 0.18 0.18 {}
T {MLe} 820 794 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND latch, QB side: set by SNB low} 890 794 0 0 0.18 0.18 {}
T {MLf} 820 821 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND pull-up, feedback} 890 821 0 0 0.18 0.18 {}
T {MLg} 820 848 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND pull-down, series} 890 848 0 0 0.18 0.18 {}
T {MLh} 820 875 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND pull-down, series, feedback} 890 875 0 0 0.18 0.18 {}
T {MBPp} 820 980 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: inverter on SP: the same load on SP and SN
whatever the latch holds (F-9)} 890 980 0 0 0.18 0.18 {}
T {MBPn} 820 1026 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=0.5 L=0.15: inverter on SP, threshold near VDD/2} 890 1026 0 0 0.18 0.18 {}
T {MLa} 820 1053 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND latch, OUTP side: set by SPB low (SP
high: INP > INN)} 890 1053 0 0 0.18 0.18 {}
T {MLb} 820 1099 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND pull-up, feedback} 890 1099 0 0 0.18 0.18 {}
T {MLc} 820 1126 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND pull-down, series; drives OUTP's load
(the DAC drive, DOUT, the logic: about 10 fF) directly} 890 1126 0 0 0.18 0.18 {}
T {MLd} 820 1172 0 0 0.19999999999999998 0.19999999999999998 {}
T {W=1 L=0.15: NAND pull-down, series, feedback} 890 1172 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -330 0 0 {name=MT L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -280 0 1 {name=l1 sig_type=std_logic lab=CS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -190 0 0 {name=M1 L=0.75 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -190 0 1 {name=M2 L=0.75 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -60 0 1 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -90 -60 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 -60 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 490 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 20 60 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l4 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l5 sig_type=std_logic lab=XN}
C {devices/lab_wire.sym} -40 0 0 0 {name=l6 sig_type=std_logic lab=SN}
C {devices/lab_wire.sym} 480 0 0 0 {name=l7 sig_type=std_logic lab=SP}
C {sky130_fd_pr/nfet_01v8.sym} -140 30 0 1 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 30 0 1 {name=l9 sig_type=std_logic lab=LATB}
C {devices/capa.sym} -360 30 0 0 {name=CWSN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} -480 -90 0 1 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -590 -90 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -460 -90 0 1 {name=l11 sig_type=std_logic lab=LATB}
C {sky130_fd_pr/cap_mim_m3_1.sym} -760 -90 0 0 {name=CXP model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/capa.sym} -880 -90 0 0 {name=CWXP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -230 0 1 {name=MR5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1110 -230 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l13 sig_type=std_logic lab=LATB}
C {sky130_fd_pr/nfet_01v8.sym} 540 30 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 650 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 30 0 0 {name=l15 sig_type=std_logic lab=LATB}
C {devices/capa.sym} 760 30 0 0 {name=CWSP m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 880 -90 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 990 -90 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -90 0 0 {name=l17 sig_type=std_logic lab=LATB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -90 0 0 {name=CXN model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {devices/capa.sym} 1280 -90 0 0 {name=CWXN m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} -620 980 0 0 {name=MBNp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -620 1140 0 0 {name=MBNn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 1060 0 0 {name=l18 sig_type=std_logic lab=SN}
C {sky130_fd_pr/pfet_01v8.sym} -420 850 0 0 {name=MLe L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -220 850 0 0 {name=MLf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 960 0 0 {name=MLg L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -220 1040 0 0 {name=MLh L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 1000 0 1 {name=l19 sig_type=std_logic lab=nqb}
C {devices/lab_pin.sym} -240 850 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -240 1040 0 0 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -80 930 0 1 {name=l22 sig_type=std_logic lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 80 980 0 0 {name=MBPp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 1140 0 0 {name=MBPn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 1060 0 0 {name=l23 sig_type=std_logic lab=SP}
C {sky130_fd_pr/pfet_01v8.sym} 280 850 0 0 {name=MLa L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 480 850 0 0 {name=MLb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 960 0 0 {name=MLc L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 1040 0 0 {name=MLd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l24 sig_type=std_logic lab=nq}
C {devices/lab_pin.sym} 460 850 0 0 {name=l25 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 460 1040 0 0 {name=l26 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -600 1060 0 1 {name=l27 sig_type=std_logic lab=SNB}
C {devices/lab_pin.sym} 100 1060 0 1 {name=l28 sig_type=std_logic lab=SPB}
C {devices/ipin.sym} -120 -190 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 520 -190 2 0 {name=p2 lab=INN}
C {devices/ipin.sym} 60 -330 0 0 {name=p3 lab=LATB}
C {devices/opin.sym} 720 930 0 0 {name=p4 lab=OUTP}
C {devices/iopin.sym} -1200 -400 2 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -1200 1300 2 0 {name=p6 lab=VSS}
N 200 -300 200 -280 {lab=CS}
N 200 -280 200 -260 {lab=CS}
N -1020 -260 0 -260 {lab=CS}
N 0 -260 40 -260 {lab=CS}
N 40 -260 200 -260 {lab=CS}
N 200 -260 360 -260 {lab=CS}
N 360 -260 400 -260 {lab=CS}
N 0 -220 0 -260 {lab=CS}
N 400 -220 400 -260 {lab=CS}
N 0 -190 40 -190 {lab=CS}
N 40 -190 40 -260 {lab=CS}
N 360 -190 360 -260 {lab=CS}
N 400 -190 360 -190 {lab=CS}
N 440 -190 520 -190 {lab=INN}
N -120 -190 -40 -190 {lab=INP}
N 60 -330 160 -330 {lab=LATB}
N 300 880 300 930 {lab=OUTP}
N 500 880 500 930 {lab=OUTP}
N 300 930 500 930 {lab=OUTP}
N 500 930 620 930 {lab=OUTP}
N 620 930 720 930 {lab=OUTP}
N -400 880 -400 930 {lab=QB}
N -200 880 -200 930 {lab=QB}
N -400 930 -200 930 {lab=QB}
N -200 930 -80 930 {lab=QB}
N 360 -60 360 -15 {lab=SN}
N 0 -30 0 -15 {lab=SN}
N 0 -15 360 -15 {lab=SN}
N 0 -15 0 0 {lab=SN}
N 360 -15 360 60 {lab=SN}
N -160 0 -360 0 {lab=SN}
N -40 0 -160 0 {lab=SN}
N 0 0 0 30 {lab=SN}
N 0 0 -40 0 {lab=SN}
N -640 980 -640 1060 {lab=SN}
N -700 1060 -640 1060 {lab=SN}
N -640 1060 -640 1140 {lab=SN}
N -440 960 -240 960 {lab=SNB}
N -440 960 -440 850 {lab=SNB}
N -600 1010 -600 1060 {lab=SNB}
N -600 1060 -440 1060 {lab=SNB}
N -600 1060 -600 1110 {lab=SNB}
N -440 1060 -440 960 {lab=SNB}
N 40 -60 40 15 {lab=SP}
N 400 -30 400 0 {lab=SP}
N 400 0 400 15 {lab=SP}
N 400 0 480 0 {lab=SP}
N 480 0 560 0 {lab=SP}
N 560 0 760 0 {lab=SP}
N 40 15 40 60 {lab=SP}
N 400 15 40 15 {lab=SP}
N 400 15 400 30 {lab=SP}
N 60 980 60 1060 {lab=SP}
N 0 1060 60 1060 {lab=SP}
N 60 1060 60 1140 {lab=SP}
N 260 960 460 960 {lab=SPB}
N 260 960 260 850 {lab=SPB}
N 100 1010 100 1060 {lab=SPB}
N 100 1060 260 1060 {lab=SPB}
N 100 1060 100 1110 {lab=SPB}
N 260 1060 260 960 {lab=SPB}
N -1200 -400 -1160 -400 {lab=VDD}
N -1160 -400 -1160 700 {lab=VDD}
N -1160 -400 200 -400 {lab=VDD}
N 200 -400 240 -400 {lab=VDD}
N 240 -400 1360 -400 {lab=VDD}
N 200 -360 200 -400 {lab=VDD}
N 200 -330 240 -330 {lab=VDD}
N 240 -330 240 -400 {lab=VDD}
N 0 -60 -90 -60 {lab=VDD}
N 400 -60 490 -60 {lab=VDD}
N -1160 700 -600 700 {lab=VDD}
N -600 700 -560 700 {lab=VDD}
N -560 700 -400 700 {lab=VDD}
N -400 700 -360 700 {lab=VDD}
N -360 700 -200 700 {lab=VDD}
N -200 700 -160 700 {lab=VDD}
N -160 700 100 700 {lab=VDD}
N 100 700 140 700 {lab=VDD}
N 140 700 300 700 {lab=VDD}
N 300 700 340 700 {lab=VDD}
N 340 700 500 700 {lab=VDD}
N 500 700 540 700 {lab=VDD}
N 540 700 1360 700 {lab=VDD}
N -400 820 -400 700 {lab=VDD}
N -200 820 -200 700 {lab=VDD}
N 300 820 300 700 {lab=VDD}
N 500 820 500 700 {lab=VDD}
N -400 850 -360 850 {lab=VDD}
N -360 850 -360 700 {lab=VDD}
N -200 850 -160 850 {lab=VDD}
N -160 850 -160 700 {lab=VDD}
N 300 850 340 850 {lab=VDD}
N 340 850 340 700 {lab=VDD}
N 500 850 540 850 {lab=VDD}
N 540 850 540 700 {lab=VDD}
N -600 950 -600 700 {lab=VDD}
N 100 950 100 700 {lab=VDD}
N -600 980 -560 980 {lab=VDD}
N -560 980 -560 700 {lab=VDD}
N 100 980 140 980 {lab=VDD}
N 140 980 140 700 {lab=VDD}
N -1020 -230 -1110 -230 {lab=VSS}
N -1020 -200 -1020 200 {lab=VSS}
N -500 -90 -590 -90 {lab=VSS}
N 900 -90 990 -90 {lab=VSS}
N -880 -60 -880 200 {lab=VSS}
N -760 -60 -760 200 {lab=VSS}
N -500 -60 -500 200 {lab=VSS}
N 900 -60 900 200 {lab=VSS}
N 1160 -60 1160 200 {lab=VSS}
N 1280 -60 1280 200 {lab=VSS}
N -160 30 -250 30 {lab=VSS}
N 560 30 650 30 {lab=VSS}
N -360 60 -360 200 {lab=VSS}
N -160 60 -160 200 {lab=VSS}
N -100 60 -100 200 {lab=VSS}
N 0 60 -100 60 {lab=VSS}
N 400 60 500 60 {lab=VSS}
N 500 60 500 200 {lab=VSS}
N 560 60 560 200 {lab=VSS}
N 760 60 760 200 {lab=VSS}
N 0 90 0 200 {lab=VSS}
N 400 90 400 200 {lab=VSS}
N -1120 200 -1020 200 {lab=VSS}
N -1020 200 -880 200 {lab=VSS}
N -880 200 -760 200 {lab=VSS}
N -760 200 -500 200 {lab=VSS}
N -500 200 -360 200 {lab=VSS}
N -360 200 -160 200 {lab=VSS}
N -160 200 -100 200 {lab=VSS}
N -100 200 0 200 {lab=VSS}
N 0 200 400 200 {lab=VSS}
N 400 200 500 200 {lab=VSS}
N 500 200 560 200 {lab=VSS}
N 560 200 760 200 {lab=VSS}
N 760 200 900 200 {lab=VSS}
N 900 200 1160 200 {lab=VSS}
N 1160 200 1280 200 {lab=VSS}
N 1280 200 1400 200 {lab=VSS}
N 1400 200 1400 1300 {lab=VSS}
N -200 960 -160 960 {lab=VSS}
N -160 960 -160 1040 {lab=VSS}
N 500 960 540 960 {lab=VSS}
N 540 960 540 1040 {lab=VSS}
N -200 1040 -160 1040 {lab=VSS}
N -160 1040 -160 1300 {lab=VSS}
N 500 1040 540 1040 {lab=VSS}
N 540 1040 540 1300 {lab=VSS}
N -200 1070 -200 1300 {lab=VSS}
N 500 1070 500 1300 {lab=VSS}
N -600 1140 -560 1140 {lab=VSS}
N -560 1140 -560 1300 {lab=VSS}
N 100 1140 140 1140 {lab=VSS}
N 140 1140 140 1300 {lab=VSS}
N -600 1170 -600 1300 {lab=VSS}
N 100 1170 100 1300 {lab=VSS}
N -600 1300 -1200 1300 {lab=VSS}
N -560 1300 -600 1300 {lab=VSS}
N -200 1300 -560 1300 {lab=VSS}
N -160 1300 -200 1300 {lab=VSS}
N 100 1300 -160 1300 {lab=VSS}
N 140 1300 100 1300 {lab=VSS}
N 500 1300 140 1300 {lab=VSS}
N 540 1300 500 1300 {lab=VSS}
N 1400 1300 540 1300 {lab=VSS}
N 400 -160 400 -120 {lab=XN}
N 400 -120 400 -90 {lab=XN}
N 400 -120 900 -120 {lab=XN}
N 900 -120 1160 -120 {lab=XN}
N 1160 -120 1280 -120 {lab=XN}
N 0 -160 0 -120 {lab=XP}
N -760 -120 -880 -120 {lab=XP}
N -500 -120 -760 -120 {lab=XP}
N 0 -120 0 -90 {lab=XP}
N 0 -120 -500 -120 {lab=XP}
N 500 990 500 1000 {lab=nq}
N 500 1000 500 1010 {lab=nq}
N -200 990 -200 1000 {lab=nqb}
N -200 1000 -200 1010 {lab=nqb}
