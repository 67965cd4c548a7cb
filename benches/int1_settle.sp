* int1_settle: settling of the first integrator's output after a full-scale step (row 1; plan
* section 7; design review DR-7). int1 with its real load: the resonator res2 and the seven adders'
* u1 branches (adder_sw and seven adder cells, as in the quantizer), its own switches and DAC drive,
* the shared bias. The bench plays clkgen and the comparators: the phases PH1 PH1D PH2 PH2D, their
* complements PH1DB PH2DB, LATCH (rising 1.5 ns after each sampling instant, falling 0.5 ns after
* P1D/P2D rises) and the adders' TOP, TRK, TRKB, SHARE come from pulse sources through 200 ohm into
* kit standard cells, as clkgen gives them; D, the thermometer code, changes 2 ns after each sampling
* instant (while LATCH is high), as the comparators' latches do; x is held at each sample.
* Reset (RST) holds the summing nodes at VCMI and shorts each OTA's outputs, while its CM loop runs; from
* the DC operating point that loop needs about 1 us to settle (its switched-capacitor refresh moves the
* CMFB node's 2 pF by a fraction each half period), so reset lasts tsh + 300 ns with tsh = 1.5 us (with
* tsh = 0 the step came out 0.048 V). After reset (released at tsh + 300 ns) the transfers are, in units
* of volts (VR = 0.6 V):
*   tsh + 300-346 ns (P1): x - y = 0.0857 - 0.0857 = 0          (code 4)
*   tsh + 350-396 ns (P2): x - y = -0.0429 - 0.2571 = -0.3      (code 5): preloads u1 with half scale
*   tsh + 400-446 ns (P1): x - y = 0.3429 + 0.2571 = +0.6 = VR  (code 2): the full-scale step, -0.3 -> +0.3 V
*   tsh + 450-496 ns (P2): x - y = 0                            (code 4)
* settle_ns: from the start of the transfer phase (P1D rising at tsh + 401 ns at the bench; the DAC joins its
* references only when LATCH falls, 0.5 ns later, and that delay counts) until u1 stays within 0.1% of
* the step (0.6 mV) of its value at the end of the phase (tsh + 445.9 ns). u1 = v(u1p) - v(u1n).
* reltol 1e-4 keeps the integration error well under the 0.6 mV being judged.
.param tsh=1.5u t_rst={tsh+300n}
.include ../spice/res2.spice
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
* phases: P1 rises at 0 and falls at 46 ns, P1D 1/47, P2 50/96, P2D 51/97 (200 ps edges, 200 ohm),
* into kit buffers (PH*) and inverters (PH*DB); LATCH 48.5/51.5 (and each 50 ns after)
Vp1 p1s 0 pulse(0 {vdd} 0n 0.2n 0.2n 45.8n 100n)
Vp1d p1ds 0 pulse(0 {vdd} 1n 0.2n 0.2n 45.8n 100n)
Vp2 p2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
Vp2d p2ds 0 pulse(0 {vdd} 51n 0.2n 0.2n 45.8n 100n)
Vlat lats 0 pulse(0 {vdd} 48.5n 0.2n 0.2n 2.8n 50n)
R1 p1s p1r 200
R2 p1ds p1dr 200
R3 p2s p2r 200
R4 p2ds p2dr 200
R5 lats latr 200
xbp1 p1r 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_4
xbp1d p1dr 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_4
xbp2 p2r 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_4
xbp2d p2dr 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_4
xip1d p1dr 0 0 vdd vdd ph1db sky130_fd_sc_hd__inv_2
xip2d p2dr 0 0 vdd vdd ph2db sky130_fd_sc_hd__inv_2
xblat latr 0 0 vdd vdd latch sky130_fd_sc_hd__buf_4
* the adders' phases about as clkgen makes them: TOP low 46-51 ns (top plates released when P1 falls,
* held again from P2D), TRK low 47-51 ns (the sampling instant to P2D), SHARE high 47.3-50.7 ns (inside
* TRK's gap), SHT (the trim reference RT to VCMO) 48-50.7 ns, each 50 ns after. The adders' timing
* moves int1's load little; clkgen's own timing is judged in the quantizer's benches.
Vtop tops 0 pulse({vdd} 0 46n 0.2n 0.2n 4.8n 50n)
Vtrk trks 0 pulse({vdd} 0 47n 0.2n 0.2n 3.8n 50n)
Vsh shs 0 pulse(0 {vdd} 47.3n 0.2n 0.2n 3.2n 50n)
Vsht shts 0 pulse(0 {vdd} 48n 0.2n 0.2n 2.5n 50n)
R6 tops topr 200
R7 trks trkr 200
R8 shs shr 200
R9 shts shtr 200
xbtop topr 0 0 vdd vdd top sky130_fd_sc_hd__buf_2
xbtrk trkr 0 0 vdd vdd trk sky130_fd_sc_hd__buf_4
xitrk trkr 0 0 vdd vdd trkb sky130_fd_sc_hd__inv_2
xbsh shr 0 0 vdd vdd share sky130_fd_sc_hd__buf_8
xbsht shtr 0 0 vdd vdd sht sky130_fd_sc_hd__buf_2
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
xint1 inp inn vrefp vrefn vcmi vcmo d6 d5 d4 d3 d2 d1 d0 ph1 ph1d ph2 ph2d ph1db ph2db latch rst
+ vb1 vb2 vb3 vb4 vbref vdd 0 u1p u1n int1
* its load: the resonator and the seven adders' u1 branches, as in ambrez
xres2 u1p u1n vcmi vcmo ph1 ph1d ph2 ph2d rst vb1 vb2 vb3 vb4 vbref u2p u2n vdd 0 res2
* the adders as the quantizer wires them (spice/quant.spice), trim code 8 (TRIM3 high), CALS and HALF low
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xsw inp inn u1p u1n u2p u2n vrefp vrefn vcmo vcmi trk trkb share sht lo xbp xbn u1bp u1bn u2bp u2bn rh rl rt h2 vdd 0 adder_sw
xa0 xbp xbn u1bp u1bn u2bp u2bn rh rl rh rl top lo hi lo lo lo sht rt h2 vrefp vcmi cp0 cn0 vdd 0 adder
xa1 xbp xbn u1bp u1bn u2bp u2bn vcmo vcmo rh rl top lo hi lo lo lo sht rt h2 vrefp vcmi cp1 cn1 vdd 0 adder
xa2 xbp xbn u1bp u1bn u2bp u2bn rh rl vcmo vcmo top lo hi lo lo lo sht rt h2 vrefp vcmi cp2 cn2 vdd 0 adder
xa3 xbp xbn u1bp u1bn u2bp u2bn vcmo vcmo vcmo vcmo top lo hi lo lo lo sht rt h2 vrefp vcmi cp3 cn3 vdd 0 adder
xa4 xbp xbn u1bp u1bn u2bp u2bn rl rh vcmo vcmo top lo hi lo lo lo sht rt h2 vrefp vcmi cp4 cn4 vdd 0 adder
xa5 xbp xbn u1bp u1bn u2bp u2bn vcmo vcmo rl rh top lo hi lo lo lo sht rt h2 vrefp vcmi cp5 cn5 vdd 0 adder
xa6 xbp xbn u1bp u1bn u2bp u2bn rl rh rl rh top lo hi lo lo lo sht rt h2 vrefp vcmi cp6 cn6 vdd 0 adder
.options klu
.csparam tsh={tsh}
.csparam vddh={vdd/2}
.options reltol=1e-4
.tran 0.5n {tsh+460n}
.save v(u1p) v(u1n) v(latch) v(ph2d) v(d2) v(xint1.tb) v(xint1.tb_n) v(xint1.gn2) v(xint1.gp2)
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
* the differential output around the step, for the datasheet's settling plot (doc/datasheet.py)
wrdata settle.txt u1
* DAC timing (review of the first cut, FC-9) at the step's transfer: the sampling instant (PH2D falling,
* 397 ns), LATCH falling, path B's DAC enables (TB_N falling: its PMOS rails joined to VREFP; TB rising:
* its NMOS rails joined to VREFN), and the bit D2 (changed by the bench at 399 ns) reaching its unit
* gates GP2 and GN2 through dac_drv. 50% points.
let t_from2 = tsh + 396n
let t_from3 = tsh + 398n
let t_from4 = tsh + 400n
meas tran t_si when v(ph2d)=$&vddh fall=1 from=$&t_from2
meas tran t_latf when v(latch)=$&vddh fall=1 from=$&t_from4
meas tran t_tb when v(xint1.tb)=$&vddh rise=1 from=$&t_from4
meas tran t_tbn when v(xint1.tb_n)=$&vddh fall=1 from=$&t_from4
meas tran t_d when v(d2)=$&vddh fall=1 from=$&t_from3
meas tran t_gn when v(xint1.gn2)=$&vddh fall=1 from=$&t_from3
meas tran t_gp when v(xint1.gp2)=$&vddh rise=1 from=$&t_from3
* dac_ready_ns: sampling instant to the DAC joined (both rails); latch_to_dac_ns: LATCH's fall to the
* first rail joined; drv_ns: a bit's delay through dac_drv to the later of its two gates;
* dac_margin_ns = latch_to_dac_ns - drv_ns: how long before the first rail is joined a bit that changed
* at LATCH's fall (the last a comparator can move it) reaches its unit gates, so D never changes while
* the DAC is joined (positive: break-before-make on D holds)
let t_first = t_tbn
let t_both = t_tb
if t_tb < t_tbn
  let t_first = t_tb
  let t_both = t_tbn
end
let t_g = t_gn
if t_gp > t_gn
  let t_g = t_gp
end
let dac_ready_ns = (t_both - t_si)*1e9
let latch_to_dac_ns = (t_first - t_latf)*1e9
let drv_ns = (t_g - t_d)*1e9
let dac_margin_ns = latch_to_dac_ns - drv_ns
print dac_ready_ns latch_to_dac_ns drv_ns dac_margin_ns
* quit: in batch mode ngspice would otherwise run the .tran a second time (doc/failures.md, F-14)
quit
.endc
.end
