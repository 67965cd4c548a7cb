* int1_settle: settling of the first integrator's output after a full-scale step (row 1; plan
* section 7; design review DR-7). int1 with its real load: the resonator res2 and the seven adders'
* u1 branches (adder_sw and seven adder cells, as in the quantizer), its own switches and DAC drive,
* the shared bias, phases through 200 ohm. The bench plays the comparators: it sets D, the
* thermometer code, 2 ns after each sampling instant, as they do, and holds x at each sample.
* Reset ties each CMFB node to VBREF, so the CM loops leave it settled. tsh shifts the sequence
* (0 here). After reset (released at tsh + 300 ns) the transfers are, in units of volts (VR = 0.6 V):
*   tsh + 300-346 ns (P1): x - y = 0.0857 - 0.0857 = 0          (code 4)
*   tsh + 350-396 ns (P2): x - y = -0.0429 - 0.2571 = -0.3      (code 5): preloads u1 with half scale
*   tsh + 400-446 ns (P1): x - y = 0.3429 + 0.2571 = +0.6 = VR  (code 2): the full-scale step, -0.3 -> +0.3 V
*   tsh + 450-496 ns (P2): x - y = 0                            (code 4)
* settle_ns: from the DAC step (P1D rising at tsh + 401 ns at the bench) until u1 stays within 0.1% of
* the step (0.6 mV) of its value at the end of the phase (tsh + 445.9 ns). u1 = v(u1p) - v(u1n).
* reltol 1e-4 keeps the integration error well under the 0.6 mV being judged.
.param tsh=0 t_rst={tsh+300n}
.include ../spice/res2.spice
.include ../spice/clkgen.spice
.include ../spice/adder_sw.spice
Vsup vdd 0 {vdd}
Vrp vrp0 0 1.2
Rrp vrp0 vrefp 10
Vrn vrn0 0 0.6
Rrn vrn0 vrefn 10
Vco vco0 0 0.6
Rco vco0 vcmo 10
Vci vci0 0 0.4
Rci vci0 vcmi 10
Vbs vbs 0 {vdd}
Ib vbs ibias 10u
Vp1 p1s 0 pulse(0 {vdd} 0n 0.2n 0.2n 45.8n 100n)
Vp1d p1ds 0 pulse(0 {vdd} 1n 0.2n 0.2n 45.8n 100n)
Vp2 p2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
Vp2d p2ds 0 pulse(0 {vdd} 51n 0.2n 0.2n 45.8n 100n)
R1 p1s p1 200
R2 p1ds p1d 200
R3 p2s p2 200
R4 p2ds p2d 200
Vrst rst0 0 pwl(0 {vdd} {t_rst} {vdd} {t_rst+0.2n} 0)
Rrst rst0 rsts 200
xrb rsts 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Vd0 ds0 0 pwl(0 {1*vdd} {tsh+349n} {1*vdd} {tsh+349.2n} {1*vdd} {tsh+399n} {1*vdd} {tsh+399.2n} {1*vdd} {tsh+449n} {1*vdd} {tsh+449.2n} {1*vdd})
Rd0 ds0 dsr0 200
xdb0 dsr0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Vd1 ds1 0 pwl(0 {1*vdd} {tsh+349n} {1*vdd} {tsh+349.2n} {1*vdd} {tsh+399n} {1*vdd} {tsh+399.2n} {1*vdd} {tsh+449n} {1*vdd} {tsh+449.2n} {1*vdd})
Rd1 ds1 dsr1 200
xdb1 dsr1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Vd2 ds2 0 pwl(0 {1*vdd} {tsh+349n} {1*vdd} {tsh+349.2n} {1*vdd} {tsh+399n} {1*vdd} {tsh+399.2n} {0*vdd} {tsh+449n} {0*vdd} {tsh+449.2n} {1*vdd})
Rd2 ds2 dsr2 200
xdb2 dsr2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Vd3 ds3 0 pwl(0 {1*vdd} {tsh+349n} {1*vdd} {tsh+349.2n} {1*vdd} {tsh+399n} {1*vdd} {tsh+399.2n} {0*vdd} {tsh+449n} {0*vdd} {tsh+449.2n} {1*vdd})
Rd3 ds3 dsr3 200
xdb3 dsr3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Vd4 ds4 0 pwl(0 {0*vdd} {tsh+349n} {0*vdd} {tsh+349.2n} {1*vdd} {tsh+399n} {1*vdd} {tsh+399.2n} {0*vdd} {tsh+449n} {0*vdd} {tsh+449.2n} {0*vdd})
Rd4 ds4 dsr4 200
xdb4 dsr4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Vd5 ds5 0 pwl(0 {0*vdd} {tsh+349n} {0*vdd} {tsh+349.2n} {0*vdd} {tsh+399n} {0*vdd} {tsh+399.2n} {0*vdd} {tsh+449n} {0*vdd} {tsh+449.2n} {0*vdd})
Rd5 ds5 dsr5 200
xdb5 dsr5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Vd6 ds6 0 pwl(0 {0*vdd} {tsh+349n} {0*vdd} {tsh+349.2n} {0*vdd} {tsh+399n} {0*vdd} {tsh+399.2n} {0*vdd} {tsh+449n} {0*vdd} {tsh+449.2n} {0*vdd})
Rd6 ds6 dsr6 200
xdb6 dsr6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Vxp xps 0 pwl(0 {0.9+0.085714/2} {tsh+300n} {0.9+0.085714/2} {tsh+301n} {0.9-0.042857/2} {tsh+350n} {0.9-0.042857/2} {tsh+351n} {0.9+0.342857/2} {tsh+400n} {0.9+0.342857/2} {tsh+401n} {0.9+0.085714/2})
Vxn xns 0 pwl(0 {0.9-0.085714/2} {tsh+300n} {0.9-0.085714/2} {tsh+301n} {0.9+0.042857/2} {tsh+350n} {0.9+0.042857/2} {tsh+351n} {0.9-0.342857/2} {tsh+400n} {0.9-0.342857/2} {tsh+401n} {0.9-0.085714/2})
Rxp xps inp 100
Rxn xns inn 100
xbias ibias vb1 vb2 vb3 vb4 vbref vdd 0 bias_casc
xint1 inp inn vrefp vrefn vcmi vcmo d6 d5 d4 d3 d2 d1 d0 p1 p1d p2 p2d rst vb1 vb2 vb3 vb4 vbref vdd 0 u1p u1n int1
* its load: the resonator and the seven adders' u1 branches, as in ambrez
xres2 u1p u1n vcmi vcmo p1 p1d p2 p2d rst vb1 vb2 vb3 vb4 vbref u2p u2n vdd 0 res2
xclk p1 p1d p2 p2d top trk trkb share latch p1b p1db p2b p2db vdd 0 clkgen
xsw inp inn u1p u1n u2p u2n vrefp vrefn vcmo trk trkb share xbp xbn u1bp u1bn u2bp u2bn rh rl vdd 0 adder_sw
xa0 xbp xbn u1bp u1bn u2bp u2bn rh rl rh rl top 0 vcmi cp0 cn0 vdd 0 adder
xa1 xbp xbn u1bp u1bn u2bp u2bn vcmo vcmo rh rl top 0 vcmi cp1 cn1 vdd 0 adder
xa2 xbp xbn u1bp u1bn u2bp u2bn rh rl vcmo vcmo top 0 vcmi cp2 cn2 vdd 0 adder
xa3 xbp xbn u1bp u1bn u2bp u2bn vcmo vcmo vcmo vcmo top 0 vcmi cp3 cn3 vdd 0 adder
xa4 xbp xbn u1bp u1bn u2bp u2bn rl rh vcmo vcmo top 0 vcmi cp4 cn4 vdd 0 adder
xa5 xbp xbn u1bp u1bn u2bp u2bn vcmo vcmo rl rh top 0 vcmi cp5 cn5 vdd 0 adder
xa6 xbp xbn u1bp u1bn u2bp u2bn rl rh rl rh top 0 vcmi cp6 cn6 vdd 0 adder
.options klu
.csparam tsh={tsh}
.options reltol=1e-4
.tran 0.5n {tsh+460n}
.save v(u1p) v(u1n)
.control
run
let u1 = v(u1p) - v(u1n)
let t_before = tsh + 399n
let t_end = tsh + 445.9n
let t_from = tsh + 402n
let t_step = tsh + 401n
meas tran u1_before find u1 at=$&t_before
meas tran u1_end find u1 at=$&t_end
let err = abs(u1 - u1_end)
meas tran t_last when err=0.6m cross=LAST from=$&t_from to=$&t_end
let settle_ns = (t_last - t_step) * 1e9
let step_v = u1_end - u1_before
print u1_before u1_end step_v settle_ns
* quit: in batch mode ngspice would otherwise run the .tran a second time (doc/failures.md, F-14)
quit
.endc
.end
