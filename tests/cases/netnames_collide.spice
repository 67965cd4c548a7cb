* netnames test case (written for tests/test_netnames.py): a phase buffer whose output net p1
* differs from its input port P1 only in case, so SPICE ties them together (design review FC-3)
.subckt phasebuf P1 OUT VDD VSS
xb P1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2
xs OUT p1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends phasebuf
