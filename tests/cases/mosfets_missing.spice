* mosfets test case (written for tests/test_mosfets.py): the top cell names a cell defined nowhere
.subckt ambrez IN OUT VDD VSS
x1 IN OUT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
x2 IN OUT VDD VSS comp_sa
.ends
