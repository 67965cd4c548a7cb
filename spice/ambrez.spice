* ambrez: the modulator's analog part and its standard-cell phase logic, at transistor level
* (plan sections 1 to 4). The calibration logic ambrez_cal (rtl/ambrez_cal.sv) drives CAL, HALF,
* RST_INT and TRIM from CLK and RST_N, and raises CAL_DONE; benches run it in co-simulation.
*   x -> int1 (u1 = I(z)(x - y)) -> res2 (u2 = R(z) u1) -> 7 x adder (x + u1 + u2 - threshold)
*     -> comp_sa -> DOUT (thermometer, new each half period) -> dac_drv (in int1) -> int1
* NTF = (1 - z^-1)^2 (1 + z^-1), STF = 1.
* VCM, the input's CM, is the driver's: no switch inside touches it except through INP and INN.
.include quant.spice
.include res2.spice
.include clkgen.spice
.include adder_sw.spice
.subckt ambrez VDD VSS INP INN VREFP VREFN VCMO VCMI IBIAS P1 P1D P2 P2D CAL HALF RST_INT
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6
xbias IBIAS vb1 vb2 vb3 vb4 vbref VDD VSS bias_casc
* every phase of the IP: int1's and res2's buffered phases, the quantizer's, and the calibration
* short (CALS) and the trim's step (SHT) from CAL
xclk P1 P1D P2 P2D CAL ph1 ph1d ph2 ph2d ph1db ph2db top trk trkb share cals sht latch latb VDD VSS
+ clkgen
xint1 INP INN VREFP VREFN VCMI VCMO DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 ph1 ph1d ph2 ph2d
+ ph1db ph2db latch RST_INT vb1 vb2 vb3 vb4 vbref VDD VSS u1p u1n int1
xres2 u1p u1n VCMI VCMO ph1 ph1d ph2 ph2d RST_INT vb1 vb2 vb3 vb4 vbref u2p u2n VDD VSS res2
xq INP INN u1p u1n u2p u2n VREFP VREFN VCMO VCMI top trk trkb share cals sht latb HALF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13
+ TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 VDD VSS quant
.ends ambrez
