v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim4: the comparator's 4-bit offset trim, as charge on the adder's top plates (architecture change TR-1..TR-6).
A unit is the kit's smallest MOM capacitor (0.78 fF typical; the kit scales its value by m and uses mult only
for mismatch, so every instance writes mult=k m=k). Bit k's 2^k units on CP have their bottom plate on a
NAND-shaped stage between VREFP (1.2 V, two parallel PMOS) and VCMI (0.4 V, two series NMOS), inputs TRIM bit
and SHT: VREFP while tracking, VCMI from SHT if the bit is 1; each device passes only its own rail (DR-2).
CN holds 8 units on RT (VREFP, then VCMI from SHT: code 8 balanced) and 7 on VREFP (equal capacitance).
Step s = Cu (VREFP - VCMI) / Ct: a capacitor ratio times a reference difference (FC-8). Code c moves CP by
-c s and CN by -8 s; the comparator takes INP = CN, INN = CP, so code c adds (c - 8) s to INP - INN.
HALF: one unit on CN whose bottom plate is H2 (VCMI, then VSS from SHT while HALF is high: 0.4 V, half the
step exactly), subtracting s/2 (trip point = Vos - (c - 8 - HALF/2) s, rtl/ambrez_cal.sv); its twin on CP sits
on VCMI.} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0a L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREFP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=B0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=TRIM0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {W=0.5 L=0.15: bit 0 to VREFP while TRIM0 is 0; as strong as the NMOS pair, so the plate's time constant (about 6 ps) is the same selected or not} 60 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP0b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=VREFP}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=B0}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=SHT}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
T {W=0.5 L=0.15: bit 0 to VREFP while SHT is low, as strong as MP0a: the sharing's common-mode kick (about 50 mV through the unit) is gone before the calibration short opens; at W=0.42 a selected plate was still 40 mV low then at slow_cold, so calibration saw a smaller step than conversion} 560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN0a L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=B0}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l10 lab=M0}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=TRIM0}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
T {W=0.42 L=0.15 LVT: bit 0 to VCMI, series with MN0b; width in proportion to the bit's 1 unit, so every bit's plate has the same time constant (about 6 ps): the comparator's common-mode kick as it fires then moves every bottom plate alike, whatever the code (with equal minimum devices the 7 to 8 step was 1.37 steps at tt)} 1060 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN0b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l13 lab=M0}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l14 lab=VCMI}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=SHT}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
T {W=0.42 L=0.15 LVT: series, SHT at the VCMI end} 1560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 2000 0 0 0 {name=CU0 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l17 lab=B0}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l18 lab=CP}
C {devices/lab_pin.sym} 1980 10 0 0 {name=l19 lab=VSS}
T {1 unit (mult=1 m=1): bit 0; c0 (the side with the substrate parasitic) on the driven plate} 2040 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP1a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l20 lab=VREFP}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l21 lab=B1}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l22 lab=TRIM1}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l23 lab=VDD}
T {W=1 L=0.15: bit 1 to VREFP while TRIM1 is 0; as strong as the NMOS pair, so the plate's time constant (about 6 ps) is the same selected or not} 2560 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l24 lab=VREFP}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=B1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=SHT}
C {devices/lab_pin.sym} 20 200 0 0 {name=l27 lab=VDD}
T {W=1 L=0.15: bit 1 to VREFP while SHT is low, as strong as MP1a: the sharing's common-mode kick (about 50 mV through the unit) is gone before the calibration short opens; at W=0.42 a selected plate was still 40 mV low then at slow_cold, so calibration saw a smaller step than conversion} 60 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MN1a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l28 lab=B1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l29 lab=M1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l30 lab=TRIM1}
C {devices/lab_pin.sym} 520 200 0 0 {name=l31 lab=VSS}
T {W=0.84 L=0.15 LVT: bit 1 to VCMI, series with MN1b; width in proportion to the bit's 2 units, so every bit's plate has the same time constant (about 6 ps): the comparator's common-mode kick as it fires then moves every bottom plate alike, whatever the code (with equal minimum devices the 7 to 8 step was 1.37 steps at tt)} 560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MN1b L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l32 lab=M1}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l33 lab=VCMI}
C {devices/lab_pin.sym} 980 200 0 0 {name=l34 lab=SHT}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l35 lab=VSS}
T {W=0.84 L=0.15 LVT: series, SHT at the VCMI end} 1060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 1500 200 0 0 {name=CU1 model=cap_vpp_01p8x01p8_m1m2_noshield mult=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l36 lab=B1}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l37 lab=CP}
C {devices/lab_pin.sym} 1480 210 0 0 {name=l38 lab=VSS}
T {2 units (mult=2 m=2): bit 1; c0 (the side with the substrate parasitic) on the driven plate} 1540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MP2a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l39 lab=VREFP}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l40 lab=B2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l41 lab=TRIM2}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l42 lab=VDD}
T {W=2 L=0.15: bit 2 to VREFP while TRIM2 is 0; as strong as the NMOS pair, so the plate's time constant (about 6 ps) is the same selected or not} 2060 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MP2b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 0 {name=l43 lab=VREFP}
C {devices/lab_pin.sym} 2520 230 0 0 {name=l44 lab=B2}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l45 lab=SHT}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l46 lab=VDD}
T {W=2 L=0.15: bit 2 to VREFP while SHT is low, as strong as MP2a: the sharing's common-mode kick (about 50 mV through the unit) is gone before the calibration short opens; at W=0.42 a selected plate was still 40 mV low then at slow_cold, so calibration saw a smaller step than conversion} 2560 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN2a L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l47 lab=B2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l48 lab=M2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l49 lab=TRIM2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l50 lab=VSS}
T {W=1.7 L=0.15 LVT: bit 2 to VCMI, series with MN2b; width in proportion to the bit's 4 units, so every bit's plate has the same time constant (about 6 ps): the comparator's common-mode kick as it fires then moves every bottom plate alike, whatever the code (with equal minimum devices the 7 to 8 step was 1.37 steps at tt)} 60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MN2b L=0.15 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l51 lab=M2}
C {devices/lab_pin.sym} 520 430 0 0 {name=l52 lab=VCMI}
C {devices/lab_pin.sym} 480 400 0 0 {name=l53 lab=SHT}
C {devices/lab_pin.sym} 520 400 0 0 {name=l54 lab=VSS}
T {W=1.7 L=0.15 LVT: series, SHT at the VCMI end} 560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 1000 400 0 0 {name=CU2 model=cap_vpp_01p8x01p8_m1m2_noshield mult=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l55 lab=B2}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l56 lab=CP}
C {devices/lab_pin.sym} 980 410 0 0 {name=l57 lab=VSS}
T {4 units (mult=4 m=4): bit 2; c0 (the side with the substrate parasitic) on the driven plate} 1040 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP3a L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l58 lab=VREFP}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l59 lab=B3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l60 lab=TRIM3}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l61 lab=VDD}
T {W=4 L=0.15: bit 3 to VREFP while TRIM3 is 0; as strong as the NMOS pair, so the plate's time constant (about 6 ps) is the same selected or not} 1560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MP3b L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l62 lab=VREFP}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l63 lab=B3}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l64 lab=SHT}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l65 lab=VDD}
T {W=4 L=0.15: bit 3 to VREFP while SHT is low, as strong as MP3a: the sharing's common-mode kick (about 50 mV through the unit) is gone before the calibration short opens; at W=0.42 a selected plate was still 40 mV low then at slow_cold, so calibration saw a smaller step than conversion} 2060 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 400 0 0 {name=MN3a L=0.15 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l66 lab=B3}
C {devices/lab_pin.sym} 2520 430 0 0 {name=l67 lab=M3}
C {devices/lab_pin.sym} 2480 400 0 0 {name=l68 lab=TRIM3}
C {devices/lab_pin.sym} 2520 400 0 0 {name=l69 lab=VSS}
T {W=3.4 L=0.15 LVT: bit 3 to VCMI, series with MN3b; width in proportion to the bit's 8 units, so every bit's plate has the same time constant (about 6 ps): the comparator's common-mode kick as it fires then moves every bottom plate alike, whatever the code (with equal minimum devices the 7 to 8 step was 1.37 steps at tt)} 2560 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN3b L=0.15 W=3.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l70 lab=M3}
C {devices/lab_pin.sym} 20 630 0 0 {name=l71 lab=VCMI}
C {devices/lab_pin.sym} -20 600 0 0 {name=l72 lab=SHT}
C {devices/lab_pin.sym} 20 600 0 0 {name=l73 lab=VSS}
T {W=3.4 L=0.15 LVT: series, SHT at the VCMI end} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 500 600 0 0 {name=CU3 model=cap_vpp_01p8x01p8_m1m2_noshield mult=8 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l74 lab=B3}
C {devices/lab_pin.sym} 500 630 0 0 {name=l75 lab=CP}
C {devices/lab_pin.sym} 480 610 0 0 {name=l76 lab=VSS}
T {8 units (mult=8 m=8): bit 3; c0 (the side with the substrate parasitic) on the driven plate} 540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 1000 600 0 0 {name=CH0 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l77 lab=VCMI}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l78 lab=CP}
C {devices/lab_pin.sym} 980 610 0 0 {name=l79 lab=VSS}
T {1 unit: HALF's twin on CP, static, so both plates carry 16 units} 1040 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 1500 600 0 0 {name=CF8 model=cap_vpp_01p8x01p8_m1m2_noshield mult=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l80 lab=RT}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l81 lab=CN}
C {devices/lab_pin.sym} 1480 610 0 0 {name=l82 lab=VSS}
T {8 units on RT: code 8 injects no difference} 1540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 2000 600 0 0 {name=CF7 model=cap_vpp_01p8x01p8_m1m2_noshield mult=7 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l83 lab=VREFP}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l84 lab=CN}
C {devices/lab_pin.sym} 1980 610 0 0 {name=l85 lab=VSS}
T {7 units static on VREFP: CN carries as many units as CP (equal attenuation)} 2040 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/vpp_cap.sym} 2500 600 0 0 {name=CH1 model=cap_vpp_01p8x01p8_m1m2_noshield mult=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l86 lab=H2}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l87 lab=CN}
C {devices/lab_pin.sym} 2480 610 0 0 {name=l88 lab=VSS}
T {1 unit on H2: HALF, -s/2 during the search} 2540 560 0 0 0.15 0.15 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=TRIM3}
C {devices/ipin.sym} -700 -270 0 0 {name=p2 lab=TRIM2}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=TRIM1}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=SHT}
C {devices/ipin.sym} -700 -150 0 0 {name=p6 lab=RT}
C {devices/ipin.sym} -700 -120 0 0 {name=p7 lab=H2}
C {devices/iopin.sym} -700 -90 0 0 {name=p8 lab=VREFP}
C {devices/iopin.sym} -700 -60 0 0 {name=p9 lab=VCMI}
C {devices/iopin.sym} -700 -30 0 0 {name=p10 lab=CP}
C {devices/iopin.sym} -700 0 0 0 {name=p11 lab=CN}
C {devices/iopin.sym} -700 30 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -700 60 0 0 {name=p13 lab=VSS}
