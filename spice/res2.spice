* res2: the double-sampled resonator, u2 = R(z) u1, R(z) = z^-1 / (1 - z^-2) (plan section 1; Yavari et
* al., ISCAS 2006, section 2: the resonator that puts the NTF's second zero at fs/2). It is an
* integrator at half rate: Ci_a integrates only while P1 is high, Ci_b only while P2 is high, and the
* OTA's output shows each in turn. Path A samples u1 on P1/P1D and dumps into Ci_b on P2/P2D; path B
* samples on P2/P2D and dumps into Ci_a on P1/P1D. So during P2 the output is Ci_b's charge,
* u2[n] = u2[n-2] + u1[n-1], and the adders sample it at the end of P2D.
* Gain 1: Cr = Ci_a = Ci_b = 100 fF (6.9 um MIM). The swing is at most Delta/2 (86 mV differential).
* Every switch is a single NMOS: u1 and the outputs sit at VCMO (0.6 V), the summing nodes at VCMI.
* Ci_a and Ci_b are chosen by an SR latch of two NORs set by P1 and reset by P2: it holds through the
* 4 ns gaps between the phases, so the OTA always has one of them in its feedback, and it switches
* break-before-make (one NOR delay) at the start of each phase, before the transfer (P1D, P2D).
.subckt res2 U1P U1N VCMI VCMO P1 P1D P2 P2D RST VB1 VB2 VB3 VB4 VBREF OUTP OUTN VDD VSS
* phase buffers (kit cells); each drives at most 8 switch gates of W=2 (about 30 fF)
xb1 P1  VSS VSS VDD VDD p1  sky130_fd_sc_hd__buf_2
xb2 P1D VSS VSS VDD VDD p1d sky130_fd_sc_hd__buf_2
xb3 P2  VSS VSS VDD VDD p2  sky130_fd_sc_hd__buf_2
xb4 P2D VSS VSS VDD VDD p2d sky130_fd_sc_hd__buf_2
xb5 RST VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2
* integrating-capacitor select: sela high from P1 rising until P2 rises, selb the reverse
xsa p2 selb VSS VSS VDD VDD sela sky130_fd_sc_hd__nor2_1
xsb p1 sela VSS VSS VDD VDD selb sky130_fd_sc_hd__nor2_1
* path A, P side: samples u1p, dumps into SUMN (the OTA's INN; Ci from INN to OUTP)
xcrap trap brap sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xaps1 U1P p1d brap VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaps2 brap p2d VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapt1 trap p1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapt2 trap p2 SUMN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path A, N side
xcran tran bran sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xans1 U1N p1d bran VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xans2 bran p2d VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xant1 tran p1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xant2 tran p2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path B, P side: samples on P2/P2D, dumps on P1/P1D
xcrbp trbp brbp sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xbps1 U1P p2d brbp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbps2 brbp p1d VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpt1 trbp p2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpt2 trbp p1 SUMN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path B, N side
xcrbn trbn brbn sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xbns1 U1N p2d brbn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbns2 brbn p1d VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnt1 trbn p2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnt2 trbn p1 SUMP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ci_a (in the loop while sela is high); top plate on the summing-node side
xciap ciap_i ciap_o sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsap1 ciap_i sela SUMN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap2 ciap_o sela OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcian cian_i cian_o sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsan1 cian_i sela SUMP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsan2 cian_o sela OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Ci_b (in the loop while selb is high)
xcibp cibp_i cibp_o sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsbp1 cibp_i selb SUMN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp2 cibp_o selb OUTP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcibn cibn_i cibn_o sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xsbn1 cibn_i selb SUMP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn2 cibn_o selb OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: summing nodes to VCMI, outputs to VCMO; each Ci is cleared in its own phase (DR-5)
xrsn SUMN rst VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp SUMP rst VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrop OUTP rst VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xron OUTN rst VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the CMFB node to VBREF, its settled level, while in reset: the CM loop then leaves reset settled
xrcm cmfb rst VBREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* amplifier and CM loop: the same cells as int1's
xota SUMP SUMN OUTP OUTN cmfb VB1 VB2 VB3 VB4 VDD VSS ota_fc
xcm OUTP OUTN VCMO VBREF cmfb p1 p2 VDD VSS cmfb_sc
* estimated wire loads
cw1 SUMP VSS 5f
cw2 SUMN VSS 5f
cw3 OUTP VSS 15f
cw4 OUTN VSS 15f
.ends res2
