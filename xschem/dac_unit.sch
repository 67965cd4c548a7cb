v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_unit: one 50 fF unit of the first integrator's sampling capacitor, which is also one unit of the
3-bit DAC (plan section 3). TOP is the top plate (the OTA side); BOT, the bottom plate, samples the input through
the path's bootstrapped switches and is then driven to VREFP (H low) or VREFN (L high) by dac_drv.} -400 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CU model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
T {W=L=4.85 um: 50 fF (53 fF at 5 um in ngspice, tt). kT/C of 7 units a side: -72 dBFS (plan);
sigma 0.1% by the kit's 0.47%/sqrt(area) (design review)} 40 -50 0 0 0.15 0.15 {}
C {sw_p.sym} 300 0 0 0 {name=xp }
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 lab=VREFP}
C {devices/lab_pin.sym} 340 0 0 0 {name=l4 lab=BOT}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l5 lab=H}
C {devices/lab_pin.sym} 300 40 0 0 {name=l6 lab=VDD}
T {sw_p unit: about 4.7 kohm at 1.2 V, slow_cold: tau 0.23 ns with 50 fF (DR-3 budget 1 ns for the path)} 340 -60 0 0 0.15 0.15 {}
C {sw_n.sym} 600 0 0 0 {name=xn }
C {devices/lab_pin.sym} 560 0 0 0 {name=l7 lab=VREFN}
C {devices/lab_pin.sym} 640 0 0 0 {name=l8 lab=BOT}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l9 lab=L}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=VSS}
T {sw_n unit: about 1.5 kohm at 0.6 V, slow_cold: tau 75 ps} 640 -60 0 0 0.15 0.15 {}
C {devices/iopin.sym} -400 -270 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -400 -240 0 0 {name=p2 lab=BOT}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=H}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=L}
C {devices/iopin.sym} -400 -150 0 0 {name=p5 lab=VREFP}
C {devices/iopin.sym} -400 -120 0 0 {name=p6 lab=VREFN}
C {devices/iopin.sym} -400 -90 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=VSS}
