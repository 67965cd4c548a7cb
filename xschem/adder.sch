v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adder: passive switched-capacitor adder of one comparator (Yavari et al., ISCAS 2006, passive adder).
Per side Ca = 7 units from x, u1, u2; K1 = 2 units, K2 = 4 units (2/7 and 4/7 Ca) from the threshold nets;
trim4 adds the comparator's offset trim as charge on the same top plates. Top plates held at VCMI while TOP;
CALS shorts CMP_P to CMP_N through the sharing in calibration, and opens before the trim's charge arrives.} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CXBP_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=CMP_P}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 40 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CXBP_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l3 lab=CMP_P}
C {devices/lab_pin.sym} 500 30 0 0 {name=l4 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 540 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CXBP_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l5 lab=CMP_P}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l6 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 1040 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CXBP_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l7 lab=CMP_P}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l8 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 1540 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CXBP_4 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l9 lab=CMP_P}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l10 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 2040 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 0 0 0 {name=CXBP_5 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l11 lab=CMP_P}
C {devices/lab_pin.sym} 2500 30 0 0 {name=l12 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 2540 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CXBP_6 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l13 lab=CMP_P}
C {devices/lab_pin.sym} 0 230 0 0 {name=l14 lab=XB_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CU1BP_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l15 lab=CMP_P}
C {devices/lab_pin.sym} 500 230 0 0 {name=l16 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CU1BP_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l17 lab=CMP_P}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l18 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 1040 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CU1BP_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l19 lab=CMP_P}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l20 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 1540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CU1BP_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l21 lab=CMP_P}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l22 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 2040 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 200 0 0 {name=CU1BP_4 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l23 lab=CMP_P}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l24 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 2540 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CU1BP_5 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l25 lab=CMP_P}
C {devices/lab_pin.sym} 0 430 0 0 {name=l26 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 40 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=CU1BP_6 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l27 lab=CMP_P}
C {devices/lab_pin.sym} 500 430 0 0 {name=l28 lab=U1B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CU2BP_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l29 lab=CMP_P}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l30 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 1040 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CU2BP_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 0 {name=l31 lab=CMP_P}
C {devices/lab_pin.sym} 1500 430 0 0 {name=l32 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CU2BP_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l33 lab=CMP_P}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l34 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 2040 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 400 0 0 {name=CU2BP_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 370 0 0 {name=l35 lab=CMP_P}
C {devices/lab_pin.sym} 2500 430 0 0 {name=l36 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 2540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CU2BP_4 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l37 lab=CMP_P}
C {devices/lab_pin.sym} 0 630 0 0 {name=l38 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 40 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CU2BP_5 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l39 lab=CMP_P}
C {devices/lab_pin.sym} 500 630 0 0 {name=l40 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CU2BP_6 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l41 lab=CMP_P}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l42 lab=U2B_P}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 1040 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CK1BP_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l43 lab=CMP_P}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l44 lab=K1B_P}
T {W=L=1.05 (2.88 fF): unit; 2 of them make K1B, ratios exact by units} 1540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CK1BP_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l45 lab=CMP_P}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l46 lab=K1B_P}
T {W=L=1.05 (2.88 fF): unit; 2 of them make K1B, ratios exact by units} 2040 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=CK2BP_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 0 {name=l47 lab=CMP_P}
C {devices/lab_pin.sym} 2500 630 0 0 {name=l48 lab=K2B_P}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 2540 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CK2BP_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l49 lab=CMP_P}
C {devices/lab_pin.sym} 0 830 0 0 {name=l50 lab=K2B_P}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 40 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=CK2BP_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l51 lab=CMP_P}
C {devices/lab_pin.sym} 500 830 0 0 {name=l52 lab=K2B_P}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 540 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 800 0 0 {name=CK2BP_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 0 {name=l53 lab=CMP_P}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l54 lab=K2B_P}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 1040 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CXBN_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 770 0 0 {name=l55 lab=CMP_N}
C {devices/lab_pin.sym} 1500 830 0 0 {name=l56 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 1540 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CXBN_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l57 lab=CMP_N}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l58 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 2040 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 800 0 0 {name=CXBN_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 770 0 0 {name=l59 lab=CMP_N}
C {devices/lab_pin.sym} 2500 830 0 0 {name=l60 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 2540 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CXBN_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l61 lab=CMP_N}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l62 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 40 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=CXBN_4 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 0 {name=l63 lab=CMP_N}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l64 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=CXBN_5 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l65 lab=CMP_N}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l66 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 1040 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1000 0 0 {name=CXBN_6 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 970 0 0 {name=l67 lab=CMP_N}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l68 lab=XB_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make XB, ratios exact by units} 1540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=CU1BN_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 970 0 0 {name=l69 lab=CMP_N}
C {devices/lab_pin.sym} 2000 1030 0 0 {name=l70 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 2040 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1000 0 0 {name=CU1BN_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 970 0 0 {name=l71 lab=CMP_N}
C {devices/lab_pin.sym} 2500 1030 0 0 {name=l72 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 2540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CU1BN_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l73 lab=CMP_N}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l74 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 40 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CU1BN_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l75 lab=CMP_N}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l76 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 540 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CU1BN_4 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l77 lab=CMP_N}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l78 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 1040 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=CU1BN_5 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l79 lab=CMP_N}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l80 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 1540 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CU1BN_6 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l81 lab=CMP_N}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l82 lab=U1B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U1B, ratios exact by units} 2040 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=CU2BN_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l83 lab=CMP_N}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l84 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 2540 1160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CU2BN_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l85 lab=CMP_N}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l86 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 40 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1400 0 0 {name=CU2BN_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l87 lab=CMP_N}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l88 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 540 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=CU2BN_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l89 lab=CMP_N}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l90 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 1040 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1400 0 0 {name=CU2BN_4 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l91 lab=CMP_N}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l92 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 1540 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1400 0 0 {name=CU2BN_5 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1370 0 0 {name=l93 lab=CMP_N}
C {devices/lab_pin.sym} 2000 1430 0 0 {name=l94 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 2040 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1400 0 0 {name=CU2BN_6 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1370 0 0 {name=l95 lab=CMP_N}
C {devices/lab_pin.sym} 2500 1430 0 0 {name=l96 lab=U2B_N}
T {W=L=1.05 (2.88 fF): unit; 7 of them make U2B, ratios exact by units} 2540 1360 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CK1BN_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l97 lab=CMP_N}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l98 lab=K1B_N}
T {W=L=1.05 (2.88 fF): unit; 2 of them make K1B, ratios exact by units} 40 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1600 0 0 {name=CK1BN_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l99 lab=CMP_N}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l100 lab=K1B_N}
T {W=L=1.05 (2.88 fF): unit; 2 of them make K1B, ratios exact by units} 540 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=CK2BN_0 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l101 lab=CMP_N}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l102 lab=K2B_N}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 1040 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=CK2BN_1 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l103 lab=CMP_N}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l104 lab=K2B_N}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 1540 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=CK2BN_2 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l105 lab=CMP_N}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l106 lab=K2B_N}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 2040 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1600 0 0 {name=CK2BN_3 model=cap_mim_m3_1 W=1.05 L=1.05 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1570 0 0 {name=l107 lab=CMP_N}
C {devices/lab_pin.sym} 2500 1630 0 0 {name=l108 lab=K2B_N}
T {W=L=1.05 (2.88 fF): unit; 4 of them make K2B, ratios exact by units} 2540 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=MTP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l109 lab=CMP_P}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l110 lab=VCMI}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l111 lab=TOP}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l112 lab=VSS}
T {W=0.5 L=0.15 LVT: top-plate reset to VCMI, about 3 kohm x 130 fF, small for little charge injection} 60 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1800 0 0 {name=MTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 1770 0 0 {name=l113 lab=CMP_N}
C {devices/lab_pin.sym} 520 1830 0 0 {name=l114 lab=VCMI}
C {devices/lab_pin.sym} 480 1800 0 0 {name=l115 lab=TOP}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l116 lab=VSS}
T {W=0.5 L=0.15 LVT: matched to MTP} 560 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1800 0 0 {name=MCAL L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l117 lab=CMP_P}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l118 lab=CMP_N}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l119 lab=CALS}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l120 lab=VSS}
T {W=3 L=0.15 LVT: calibration short of the top plates at 0.3 V, about 0.5 kohm: cancels the signal's and the threshold's difference while the bottom plates go to VCMO (W=0.5 left 16 mV, F-10)} 1060 1760 0 0 0.15 0.15 {}
C {trim4.sym} 1500 1800 0 0 {name=xt}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l121 lab=TRIM3}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l122 lab=TRIM2}
C {devices/lab_pin.sym} 1420 1840 0 0 {name=l123 lab=TRIM1}
C {devices/lab_pin.sym} 1420 1860 0 0 {name=l124 lab=TRIM0}
C {devices/lab_pin.sym} 1420 1880 0 0 {name=l125 lab=SHT}
C {devices/lab_pin.sym} 1420 1900 0 0 {name=l126 lab=RT}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=l127 lab=H2}
C {devices/lab_pin.sym} 1420 1940 0 0 {name=l128 lab=VREFP}
C {devices/lab_pin.sym} 1420 1960 0 0 {name=l129 lab=VCMI}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l130 lab=CMP_P}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l131 lab=CMP_N}
C {devices/lab_pin.sym} 1580 1840 0 0 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 1580 1860 0 0 {name=l133 lab=VSS}
T {trim4: the offset trim on the top plates (CP = CMP_P, the comparator's INN; CN = CMP_N, its INP)} 1560 1700 0 0 0.15 0.15 {}
C {devices/capa.sym} 2000 1800 0 0 {name=CWP m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l134 lab=CMP_P}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l135 lab=VSS}
T {estimated wire load of CMP_P (ideal, marked as such)} 2040 1760 0 0 0.15 0.15 {}
C {devices/capa.sym} 2500 1800 0 0 {name=CWN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1770 0 0 {name=l136 lab=CMP_N}
C {devices/lab_pin.sym} 2500 1830 0 0 {name=l137 lab=VSS}
T {estimated wire load of CMP_N (ideal, marked as such)} 2540 1760 0 0 0.15 0.15 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=XB_P}
C {devices/ipin.sym} -700 -270 0 0 {name=p2 lab=XB_N}
C {devices/ipin.sym} -700 -240 0 0 {name=p3 lab=U1B_P}
C {devices/ipin.sym} -700 -210 0 0 {name=p4 lab=U1B_N}
C {devices/ipin.sym} -700 -180 0 0 {name=p5 lab=U2B_P}
C {devices/ipin.sym} -700 -150 0 0 {name=p6 lab=U2B_N}
C {devices/ipin.sym} -700 -120 0 0 {name=p7 lab=K1B_P}
C {devices/ipin.sym} -700 -90 0 0 {name=p8 lab=K1B_N}
C {devices/ipin.sym} -700 -60 0 0 {name=p9 lab=K2B_P}
C {devices/ipin.sym} -700 -30 0 0 {name=p10 lab=K2B_N}
C {devices/ipin.sym} -700 0 0 0 {name=p11 lab=TOP}
C {devices/ipin.sym} -700 30 0 0 {name=p12 lab=CALS}
C {devices/ipin.sym} -700 60 0 0 {name=p13 lab=TRIM3}
C {devices/ipin.sym} -700 90 0 0 {name=p14 lab=TRIM2}
C {devices/ipin.sym} -700 120 0 0 {name=p15 lab=TRIM1}
C {devices/ipin.sym} -700 150 0 0 {name=p16 lab=TRIM0}
C {devices/ipin.sym} -700 180 0 0 {name=p17 lab=SHT}
C {devices/ipin.sym} -700 210 0 0 {name=p18 lab=RT}
C {devices/ipin.sym} -700 240 0 0 {name=p19 lab=H2}
C {devices/iopin.sym} -700 270 0 0 {name=p20 lab=VREFP}
C {devices/iopin.sym} -700 300 0 0 {name=p21 lab=VCMI}
C {devices/opin.sym} -700 330 0 0 {name=p22 lab=CMP_P}
C {devices/opin.sym} -700 360 0 0 {name=p23 lab=CMP_N}
C {devices/iopin.sym} -700 390 0 0 {name=p24 lab=VDD}
C {devices/iopin.sym} -700 420 0 0 {name=p25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CLP model=cap_mim_m3_1 W=1.05 L=1.05 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l138 lab=CMP_P}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l139 lab=VSS}
T {6 units to VSS a plate (17 fF): the trim's step is a unit's 0.8 V over the plate's total; with them it is about
4.5 to 4.8 mV (5.05 to 5.34 without), so the calibration's +-step/2 leaves more of the +-3 mV row to the adder's
threshold error and the comparator's noise (doc/failures.md F-31); the attenuation goes from 0.19 to about 0.17,
nearer the plan's 1/6.2} 3040 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=CLN model=cap_mim_m3_1 W=1.05 L=1.05 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l140 lab=CMP_N}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l141 lab=VSS}
T {CMP_N's 6 units, as CMP_P's: both plates alike, so the step and the attenuation match} 3040 160 0 0 0.15 0.15 {}
