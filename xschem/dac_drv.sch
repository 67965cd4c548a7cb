v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_drv: the DAC drive of one thermometer bit D for both paths of int1 (kit standard cells).
Path A transfers while TA (P2D) is high, path B while TB (P1D) is high; outside that, every DAC switch is off,
so the bottom plates are free for sampling (break-before-make with the bootstrapped input switches: the
phases do not overlap, 3 ns gap). While TA is high: D=1 puts the P side's unit on VREFP (AHP low) and the
N side's on VREFN (ALN high); D=0 the reverse. Loads are one switch gate each (under 5 fF): size 1 cells.
D settles about 2 ns after the sampling instant, before TA/TB rise 4 ns after it.} -400 -420 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xi0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=D}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=DB}
C {sky130_stdcells/nand2_1.sym} 200 -100 0 0 {name=xa1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 -120 0 0 {name=l3 lab=TA}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l4 lab=D}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l5 lab=AHP}
C {sky130_stdcells/inv_1.sym} 400 -100 0 0 {name=xa2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 -100 0 0 {name=l6 lab=AHP}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l7 lab=ALN}
C {sky130_stdcells/nand2_1.sym} 200 0 0 0 {name=xa3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 -20 0 0 {name=l8 lab=TA}
C {devices/lab_pin.sym} 140 20 0 0 {name=l9 lab=DB}
C {devices/lab_pin.sym} 260 0 0 0 {name=l10 lab=AHN}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=xa4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 lab=AHN}
C {devices/lab_pin.sym} 440 0 0 0 {name=l12 lab=ALP}
C {sky130_stdcells/nand2_1.sym} 200 150 0 0 {name=xb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 130 0 0 {name=l13 lab=TB}
C {devices/lab_pin.sym} 140 170 0 0 {name=l14 lab=D}
C {devices/lab_pin.sym} 260 150 0 0 {name=l15 lab=BHP}
C {sky130_stdcells/inv_1.sym} 400 150 0 0 {name=xb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 150 0 0 {name=l16 lab=BHP}
C {devices/lab_pin.sym} 440 150 0 0 {name=l17 lab=BLN}
C {sky130_stdcells/nand2_1.sym} 200 250 0 0 {name=xb3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 140 230 0 0 {name=l18 lab=TB}
C {devices/lab_pin.sym} 140 270 0 0 {name=l19 lab=DB}
C {devices/lab_pin.sym} 260 250 0 0 {name=l20 lab=BHN}
C {sky130_stdcells/inv_1.sym} 400 250 0 0 {name=xb4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 250 0 0 {name=l21 lab=BHN}
C {devices/lab_pin.sym} 440 250 0 0 {name=l22 lab=BLP}
C {devices/ipin.sym} -400 -270 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -240 0 0 {name=p2 lab=TA}
C {devices/ipin.sym} -400 -210 0 0 {name=p3 lab=TB}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=AHP}
C {devices/opin.sym} -400 -150 0 0 {name=p5 lab=AHN}
C {devices/opin.sym} -400 -120 0 0 {name=p6 lab=ALP}
C {devices/opin.sym} -400 -90 0 0 {name=p7 lab=ALN}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=BHP}
C {devices/opin.sym} -400 -30 0 0 {name=p9 lab=BHN}
C {devices/opin.sym} -400 0 0 0 {name=p10 lab=BLP}
C {devices/opin.sym} -400 30 0 0 {name=p11 lab=BLN}
C {devices/iopin.sym} -400 60 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -400 90 0 0 {name=p13 lab=VSS}
