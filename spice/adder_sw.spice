* adder_sw: the quantizer's shared bottom-plate switches. The seven adders' x caps share one
* bottom-plate net a side, as do their u1 caps, u2 caps and threshold caps, since every one of
* them tracks the same signal and goes to VCMO at the same instant. While TRK is high the nets
* follow x (bootstrapped: x sits at 0.9 V, design review DR-2), u1, u2, VREFP (PMOS alone) and
* VREFN; while SHARE is high they all go to VCMO (0.6 V).
* The trim's shared nets (trim4): RT, the bottom plate of each adder's 8 fixed units, is VREFP while
* SHT is low and VCMI (0.4 V) from SHT, as a selected trim bit is; H2, the bottom plate of each
* adder's HALF unit, is VCMI, and VSS from SHT while HALF is high (half the 0.8 V step). Every device
* passes only its own rail: PMOS at VREFP, NMOS at VCMI or VSS.
* Loads a side: x and u1 and u2 nets 7 x 20 fF each; RH and RL about 70 fF; RT about 60 fF; H2 about 10 fF.
.subckt adder_sw XP XN U1P U1N U2P U2N VREFP VREFN VCMO VCMI TRK TRKB SHARE SHT HALF
+ XB_P XB_N U1B_P U1B_N U2B_P U2B_N RH RL RT H2 VDD VSS
* x: bootstrapped, about 0.5 kohm; 150 fF -> tau 80 ps, 45 ns of tracking
xbp XP XB_P TRK TRKB gxp wxp VDD VSS sw_boot
xbn XN XB_N TRK TRKB gxn wxn VDD VSS sw_boot
* u1, u2 at 0.6 V: W=2 (about 0.7 kohm), tau 0.1 ns
xu1p U1P TRK U1B_P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1n U1N TRK U1B_N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2p U2P TRK U2B_P VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2n U2N TRK U2B_N VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* references: PMOS at VREFP (1.2 V, W=4 for about 70 fF), NMOS at VREFN (0.6 V)
xrh VREFP TRKB RH VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrl VREFN TRK RL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sharing: every net to VCMO before the calibration short opens (a buf_2 and a dlygate after SHARE): x's nets
* carry the largest step (up to 0.4 V) and load (about 180 fF at cap high): W=16 (about 0.15 kohm at
* slow_hot), tau 25 ps, so 0.1% is left after 0.2 ns (review TR-3); the others W=8 (about 0.3 kohm),
* tau 45 ps
xsxp XB_P SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xsxn XB_N SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xs1p U1B_P SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs1n U1B_N SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2p U2B_P SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xs2n U2B_N SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* RH and RL: W=16 like x's: RH carries the largest step (0.6 V), and at W=8 it was still 1.7 mV
* above VCMO as the short began to open at slow_cold (0.15 mV of residue on comparator 0); RL is
* sized as RH so that both threshold nets settle alike
xsrh RH SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xsrl RL SHARE VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
* RT: PMOS to VREFP (W=16, as strong per unit as a trim bit's own PMOS: the sharing's common-mode
* kick, about 50 mV, is gone before the calibration short opens; at W=2 RT was 40 mV low then at
* slow_cold, and calibration saw a smaller step than conversion), NMOS to VCMI (W=16 LVT, about 0.1 kohm into 60 fF: tau
* 6 ps, as the trim bits' own stages, so the fixed and the selected units move alike, also when the
* comparators' common-mode kick bounces them)
xrtp RT SHT VREFP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
xrtn RT SHT VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.3
* H2: to VCMI while NAND(HALF, SHT) is high (W=1 LVT), to VSS through HALF and SHT in series (W=1 each:
* about 2 kohm into 10 fF, tau 20 ps)
xhn HALF SHT VSS VSS VDD VDD h2n sky130_fd_sc_hd__nand2_1
xh2c H2 h2n VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2a H2 HALF h2m VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xh2b h2m SHT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire loads of the nets that run along the seven adders
cw1 XB_P VSS 10f
cw2 XB_N VSS 10f
cw3 U1B_P VSS 10f
cw4 U1B_N VSS 10f
cw5 U2B_P VSS 10f
cw6 U2B_N VSS 10f
cw7 RH VSS 8f
cw8 RL VSS 8f
cw9 RT VSS 10f
cw10 H2 VSS 5f
.ends adder_sw
