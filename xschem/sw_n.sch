v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_n: one NMOS switch, the unit of every switch at VCMI (0.4 V), VCMO (0.6 V) or VREFN (0.6 V).
No complement is needed: at those levels Vgs is at least 1.0 V at 1.62 V supply (design review DR-2).
Wider switches are single devices of the width they need (no m= on the project cells, doc/failures.md F-1).} -260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {W=1 L=0.15 LVT: about 1.5 kohm at 0.6 V, slow_cold, so a 50 fF DAC unit settles with tau 75 ps;
minimum L for speed, LVT for headroom at 1.62 V; junctions small so charge injection stays under 1 fF-V} 40 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=B}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/iopin.sym} -240 0 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -240 30 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -240 60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -240 90 0 0 {name=p4 lab=VSS}
