v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_p: one PMOS switch, the unit of every switch at VREFP (1.2 V): on while ENB is low.
At 1.2 V a PMOS alone sees Vsg = 1.2 V; an NMOS would see 0.4 V and be off (design review DR-2).} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W=4 L=0.15: about 4.7 kohm at 1.2 V, slow_cold (ss PMOS at -40 C has little overdrive), tau 0.23 ns with a 50 fF DAC unit;
wider than the NMOS for the lower hole mobility and the higher threshold; body at VDD} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ENB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {devices/iopin.sym} -240 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -240 30 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -240 60 0 0 {name=p3 lab=ENB}
C {devices/iopin.sym} -240 90 0 0 {name=p4 lab=VDD}
