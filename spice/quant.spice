* quant: the 8-level quantizer, seven passive adders (one per comparator, each with its comparator's
* offset trim, trim4, on its top plates) each followed by a StrongARM comparator (plan section 3).
* Adder k forms (Ca/Ct)(x + u1 + u2 - m Delta) with m = k - 3, Delta = 2 VR / 7: its threshold caps K1 (2/7 Ca)
* and K2 (4/7 Ca) take their bottom plates from RL (VREFN) on one side and RH (VREFP) on the other, K1 for
* |m| = 1, K2 for |m| = 2, both for |m| = 3; unused ones sit on VCMO, so every adder has the same total
* capacitance and attenuation. For m > 0 the P side's threshold caps take RL and the N side's RH (a charge that
* subtracts m Delta), mirrored for m < 0. The adder's top plates move by -(Ca/Ct)(...), so comparator k takes
* INP = CMP_N. D(k) is high when x + u1 + u2 > m Delta: the thermometer code, k = 0 the lowest threshold.
* Comparator k's trim code is TRIM(4k+3..4k): trip point = Vos - (code - 8 - HALF/2) s (rtl/ambrez_cal.sv).
* adder_sw drives the shared bottom-plate nets, the trim's RT and HALF's H2; clkgen the phases.
.subckt quant XP XN U1P U1N U2P U2N VREFP VREFN VCMO VCMI TOP TRK TRKB SHARE CALS SHT LATB HALF
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27
+ D0 D1 D2 D3 D4 D5 D6 VDD VSS
xsw XP XN U1P U1N U2P U2N VREFP VREFN VCMO VCMI TRK TRKB SHARE SHT HALF xbp xbn u1bp u1bn u2bp u2bn rh rl rt h2 VDD VSS adder_sw
* comparator 0: threshold -3 Delta
xa0 xbp xbn u1bp u1bn u2bp u2bn rh rl rh rl TOP CALS TRIM3 TRIM2 TRIM1 TRIM0 SHT rt h2 VREFP VCMI cp0 cn0 VDD VSS adder
xc0 cn0 cp0 LATB D0 VDD VSS comp_sa
* comparator 1: threshold -2 Delta
xa1 xbp xbn u1bp u1bn u2bp u2bn VCMO VCMO rh rl TOP CALS TRIM7 TRIM6 TRIM5 TRIM4 SHT rt h2 VREFP VCMI cp1 cn1 VDD VSS adder
xc1 cn1 cp1 LATB D1 VDD VSS comp_sa
* comparator 2: threshold -1 Delta
xa2 xbp xbn u1bp u1bn u2bp u2bn rh rl VCMO VCMO TOP CALS TRIM11 TRIM10 TRIM9 TRIM8 SHT rt h2 VREFP VCMI cp2 cn2 VDD VSS adder
xc2 cn2 cp2 LATB D2 VDD VSS comp_sa
* comparator 3: threshold +0 Delta
xa3 xbp xbn u1bp u1bn u2bp u2bn VCMO VCMO VCMO VCMO TOP CALS TRIM15 TRIM14 TRIM13 TRIM12 SHT rt h2 VREFP VCMI cp3 cn3 VDD VSS adder
xc3 cn3 cp3 LATB D3 VDD VSS comp_sa
* comparator 4: threshold +1 Delta
xa4 xbp xbn u1bp u1bn u2bp u2bn rl rh VCMO VCMO TOP CALS TRIM19 TRIM18 TRIM17 TRIM16 SHT rt h2 VREFP VCMI cp4 cn4 VDD VSS adder
xc4 cn4 cp4 LATB D4 VDD VSS comp_sa
* comparator 5: threshold +2 Delta
xa5 xbp xbn u1bp u1bn u2bp u2bn VCMO VCMO rl rh TOP CALS TRIM23 TRIM22 TRIM21 TRIM20 SHT rt h2 VREFP VCMI cp5 cn5 VDD VSS adder
xc5 cn5 cp5 LATB D5 VDD VSS comp_sa
* comparator 6: threshold +3 Delta
xa6 xbp xbn u1bp u1bn u2bp u2bn rl rh rl rh TOP CALS TRIM27 TRIM26 TRIM25 TRIM24 SHT rt h2 VREFP VCMI cp6 cn6 VDD VSS adder
xc6 cn6 cp6 LATB D6 VDD VSS comp_sa
.ends quant
