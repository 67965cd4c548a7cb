v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_drv: the drive of one thermometer bit D for the DAC units of both paths (kit standard cells). GP = not D
goes to the P side's units (D=1: BOT on VREFP), GN = D to the N side's (D=1: BOT on VREFN). The path's timing is
not here: int1 joins each path's rails to VREFP and VREFN only while that path transfers and LATCH is low
(review of the first cut, FC-9), so a unit's gate may change only while its rails are floating, and a decision
that changes D cannot reach a path that has started its transfer or join VREFP to VREFN (break-before-make on D).
Two inverters a bit (4 MOSFETs; 26 in the first cut): the D port sees one inv_1 input, and each output drives two
units' gates (PMOS W=4 + NMOS W=1 each, about 20 fF with wire): about 0.2 ns at slow_hot, well inside the
3 ns from the comparators' decision to LATCH's fall.} -400 -300 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xi0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=GP}
T {inv_1: GP = not D, P side units of paths A and B} -40 -50 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=xi1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 0 0 0 {name=l3 lab=GP}
C {devices/lab_pin.sym} 240 0 0 1 {name=l4 lab=GN}
T {inv_1: GN = D, N side units of paths A and B} 160 -50 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 100 0 0 {name=p1 lab=D}
C {devices/opin.sym} -400 130 0 0 {name=p2 lab=GP}
C {devices/opin.sym} -400 160 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} -400 190 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 220 0 0 {name=p5 lab=VSS}
