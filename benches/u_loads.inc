* The adders' u1 and u2 branches as the integrators' load (an estimate), included by the stability
* and model benches: per side, adder_sw's W=2 tracking switch (gate high in the P1 state) into the
* seven adders' caps (7 x W=L=3.1 kit MIM, about 20 fF each) whose far plates sit at VCMI, and 10 fF
* of wire.
xl1p u1p vdd lu1p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n u1n vdd lu1n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1p lu1p vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xc1n lu1n vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
cw1p lu1p 0 10f
cw1n lu1n 0 10f
xl2p u2p vdd lu2p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n u2n vdd lu2n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p lu2p vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xc2n lu2n vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
cw2p lu2p 0 10f
cw2n lu2n 0 10f
