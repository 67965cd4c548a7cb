* res2: the double-sampled resonator, u2 = R(z) u1, R(z) = z^-1 / (1 - z^-2) (plan section 1; Yavari et
* al., ISCAS 2006, section 2: the resonator that puts the NTF's second zero at fs/2). It is an
* integrator at half rate: Ci_a integrates only while PH1 is high, Ci_b only while PH2 is high, and the
* OTA's output shows each in turn. Path A samples u1 on PH1/PH1D and dumps into Ci_b on PH2/PH2D; path B
* samples on PH2/PH2D and dumps into Ci_a on PH1/PH1D. So during PH2 the output is Ci_b's charge,
* u2[n] = u2[n-2] + u1[n-1], and the adders sample it at the end of PH2D.
* Gain 1: Cr = Ci_a = Ci_b = 100 fF (6.9 um MIM). The swing is at most Delta/2 (86 mV differential).
* Every switch is a single NMOS: u1 and the outputs sit at VCMO (0.6 V), the summing nodes at VCMI.
* Ci_a and Ci_b are chosen by an SR latch of two NORs set by PH1 and reset by PH2: it holds through the
* 4 ns gaps between the phases, so the OTA always has one of them in its feedback, and it switches
* break-before-make (one NOR delay) at the start of each phase, before the transfer (PH1D, PH2D).
.subckt res2 U1P U1N VCMI VCMO PH1 PH1D PH2 PH2D RST VB1 VB2 VB3 VB4 VBREF OUTP OUTN VDD VSS
* The phases come buffered from clkgen (each drives at most 8 switch gates of W=2 here, about 30 fF, and the
* CMFB's four W=0.42 switches); RST comes from the logic unbuffered (static while converting).
* integrating-capacitor select: sela high from PH1 rising until PH2 rises, selb the reverse
xsa PH2 selb VSS VSS VDD VDD sela sky130_fd_sc_hd__nor2_1
xsb PH1 sela VSS VSS VDD VDD selb sky130_fd_sc_hd__nor2_1
* path A, P side: samples u1p, dumps into SUMN (the OTA's INN; Ci from INN to OUTP)
xcrap trap brap sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xaps1 U1P PH1D brap VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xaps2 brap PH2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapt1 trap PH1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xapt2 trap PH2 SUMN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path A, N side
xcran tran bran sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xans1 U1N PH1D bran VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xans2 bran PH2D VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xant1 tran PH1 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xant2 tran PH2 SUMP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path B, P side: samples on PH2/PH2D, dumps on PH1/PH1D
xcrbp trbp brbp sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xbps1 U1P PH2D brbp VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbps2 brbp PH1D VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpt1 trbp PH2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpt2 trbp PH1 SUMN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* path B, N side
xcrbn trbn brbn sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xbns1 U1N PH2D brbn VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbns2 brbn PH1D VCMO VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnt1 trbn PH2 VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnt2 trbn PH1 SUMP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* reset (DR-5): summing nodes to VCMI; the outputs shorted together (u2 = 0, each Ci cleared in its own
* phase), while the CM loop keeps running and holds their CM at VCMO: with the outputs tied to VCMO and the
* CMFB node to VBREF (the first cut), the output CM stepped by 32-36 mV at RST's release, since VBREF lies a
* few mV from the CMFB node's own level (int1.sch)
xrsn SUMN RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsp SUMP RST VCMI VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xroo OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier and CM loop: the same cells as int1's
xota SUMP SUMN OUTP OUTN cmfb VB1 VB2 VB3 VB4 VDD VSS ota_fc
xcm OUTP OUTN VCMO VBREF cmfb PH1 PH2 VDD VSS cmfb_sc
* estimated wire loads
cw1 SUMP VSS 5f
cw2 SUMN VSS 5f
cw3 OUTP VSS 15f
cw4 OUTN VSS 15f
.ends res2
