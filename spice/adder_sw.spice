* adder_sw: the quantizer's shared bottom-plate switches. The seven adders' x caps share one
* bottom-plate net a side, as do their u1 caps, u2 caps and threshold caps, since every one of
* them tracks the same signal and goes to VCMO at the same instant. While TRK is high the nets
* follow x (bootstrapped: x sits at 0.9 V, design review DR-2), u1, u2, VREFP (PMOS alone) and
* VREFN; while SHARE is high they all go to VCMO (0.6 V).
* Loads a side: x and u1 and u2 nets 7 x 20 fF each; RH and RL about 70 fF.
.subckt adder_sw XP XN U1P U1N U2P U2N VREFP VREFN VCMO TRK TRKB SHARE
+ XB_P XB_N U1B_P U1B_N U2B_P U2B_N RH RL VDD VSS
* x: bootstrapped, about 0.5 kohm; 150 fF -> tau 80 ps, 45 ns of tracking
xbp XP XB_P TRK TRKB gxp VDD VSS sw_boot
xbn XN XB_N TRK TRKB gxn VDD VSS sw_boot
* u1, u2 at 0.6 V: W=2 (about 0.7 kohm), tau 0.1 ns
xu1p U1P TRK U1B_P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1n U1N TRK U1B_N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2p U2P TRK U2B_P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2n U2N TRK U2B_N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* references: PMOS at VREFP (1.2 V, W=4 for about 70 fF), NMOS at VREFN (0.6 V)
xrh VREFP TRKB RH VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl VREFN TRK RL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sharing: every net to VCMO within the 0.6 ns before LATCH: W=8 (about 0.3 kohm at slow_hot), tau 45 ps
xsxp XB_P SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsxn XB_N SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1p U1B_P SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1n U1B_N SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2p U2B_P SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2n U2B_N SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsrh RH SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xsrl RL SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* estimated wire loads of the nets that run along the seven adders
cw1 XB_P VSS 10f
cw2 XB_N VSS 10f
cw3 U1B_P VSS 10f
cw4 U1B_N VSS 10f
cw5 U2B_P VSS 10f
cw6 U2B_N VSS 10f
cw7 RH VSS 8f
cw8 RL VSS 8f
.ends adder_sw
