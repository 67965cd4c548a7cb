* netnames test case (written for tests/test_netnames.py): the same buffer with a distinct output
* name, an xschem-style commented .subckt line, a continuation line and quoted parameters
**.subckt phasebuf P1 OUT VDD VSS
xb P1 VSS VSS VDD VDD p1_buf sky130_fd_sc_hd__buf_2
XM1 OUT p1_buf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
C1 OUT VSS 1f m=1
**.ends
