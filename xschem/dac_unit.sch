v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_unit: one unit of the first integrator's sampling array and 3-bit DAC: Cu = 50 fF (cap_mim_m3_1, 4.85 um)
and its two bottom-plate switches, one gate G for both: G low puts BOT on RH (a PMOS: RH is VREFP during the
transfer), G high on RL (an NMOS: RL is VREFN). The rails RH and RL are shared by the seven units of one path and
side, and are joined to VREFP and VREFN only while that path transfers (int1): so G may follow the thermometer bit
at any time, and only the rails carry the path's timing.} -300 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CU model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
T {Cu: 4.85 um, 50 fF (sigma about 0.1%, design review)} 40 -50 0 0 0.15 0.15 {}
C {sw_p.sym} 300 0 0 0 {name=xp }
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 lab=RH}
C {devices/lab_pin.sym} 340 0 0 1 {name=l4 lab=BOT}
C {devices/lab_pin.sym} 300 -40 0 0 {name=l5 lab=G}
C {devices/lab_pin.sym} 300 40 0 0 {name=l6 lab=VDD}
T {sw_p (W=4): BOT to RH while G is low} 350 -40 0 0 0.15 0.15 {}
C {sw_n.sym} 300 200 0 0 {name=xn }
C {devices/lab_pin.sym} 260 200 0 0 {name=l7 lab=RL}
C {devices/lab_pin.sym} 340 200 0 1 {name=l8 lab=BOT}
C {devices/lab_pin.sym} 300 160 0 0 {name=l9 lab=G}
C {devices/lab_pin.sym} 300 240 0 0 {name=l10 lab=VSS}
T {sw_n (W=1): BOT to RL while G is high} 350 160 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 300 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -300 330 0 0 {name=p2 lab=RH}
C {devices/iopin.sym} -300 360 0 0 {name=p3 lab=RL}
C {devices/iopin.sym} -300 390 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 420 0 0 {name=p5 lab=VSS}
C {devices/iopin.sym} -300 450 0 0 {name=p6 lab=TOP}
C {devices/iopin.sym} -300 480 0 0 {name=p7 lab=BOT}
