* mosfets test case (written for tests/test_mosfets.py): a cell that instantiates itself
.subckt loopcell A VSS
x1 A A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
x2 A VSS loopcell
.ends
.subckt ambrez A VSS
x1 A VSS loopcell
.ends
