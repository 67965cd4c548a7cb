* mosfets test case (written for tests/test_mosfets.py): a top cell `ambrez` of known count.
* blk: two MOSFETs (one drawn as m=4) and a kit capacitor; inv: two MOSFETs.
* ambrez: two blk, one inv, one inv with m=2: 2*2 + 2 + 2 = 8 instances, 2*(1+4) + 2 + 2*2 = 16 with m expanded
**.subckt blk A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XM2 A B VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 m=4
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
**.ends
.subckt inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
.ends
.subckt ambrez IN OUT VDD VSS
x1 IN mid VDD VSS blk
x2 mid OUT VDD VSS blk
x3 OUT o2 VDD VSS inv
x4 o2 o3 VDD VSS inv m=2
c1 o3 VSS 1f
.ends
