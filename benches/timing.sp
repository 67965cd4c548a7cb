* timing: the decision-to-DAC margin (design review FC-9; a project row at every corner) and the
* quantizer's phase edges. The quantizer (clkgen, adder_sw, seven adders with their trims, seven
* comp_sa) with int1 and res2 as the phases' and the bits' real loads (both held in reset), the shared
* bias; the quantizer's u1 and u2 inputs rest at VCMO through 100 ohm, as from the reset integrators, every source through a real impedance: phases through 200 ohm
* with 200 ps edges, x through 100 ohm a side, references through 10 ohm. Codes 8, CAL (but in the last run) and HALF low.
* Comparator 3 (threshold 0) decides on 1 mV at its input, the slowest case, alternately +1 mV and
* -1 mV from its trip point from one sample to the next, so that its output D3 changes at every
* sample: samples 1 to 4 (sampling instants 97, 147, 197 and 247 ns; sample 0 at 47 ns sets the first
* state). The comparator's input is adder 3's top-plate difference CMP_N - CMP_P as LATCH rises: a
* first run with x at +-20 mV finds the line from x to it; three runs of three decisions each find the
* trip point on that scale (the kickback as the comparator fires and the trim's charge included), to
* within 0.13 mV; the last run sets x for the trip point +-1 mV.
* dac_margin_ns: the least, over samples 1 to 4, of the time from D3 crossing VDD/2 to the DAC enable
* of the path that takes that bit crossing VDD/2 (int1's PH2D.!LATCH after a P1D sampling instant,
* PH1D.!LATCH after a P2D one: its NOR outputs ta0, tb0). Positive: the bit is held before the DAC
* takes it. decision_ns: the most, over the same samples, from LATB falling to D3 crossing VDD/2.
* cmp_in_mv: the smallest distance of those decisions' inputs from the trip point (1 mV by
* construction, printed as a check); trip_mv: the trip point on the comparator's input scale. The edges of sample 2 (P1D falling at 147 ns, times from its mid-swing, ns): latch_rise,
* latch_fall, top_fall, top_rise, trk_fall, trk_rise, share_rise, share_fall, sht_rise.
* cal_residue_mv: a last run in calibration mode (CAL high, codes 8, HALF low): the largest of the
* seven comparators' top-plate differences CMP_N - CMP_P as LATB falls (at 0.9 VDD, as the tails
* begin to conduct: later, each comparator's own kickback is in it), with x = 0 (sample 2, P1D's fall
* at 147 ns: in calibration the comparators decide only at P1D's fall, once a period, clkgen).
* The short has cancelled every difference before it opened, and code 8 moves both plates alike, so
* it reads 0 when the bottom-plate nets had settled before the short opened and the trim's plates
* before LATB fell (review TR-3, TR2-1). cal_residue_x_mv: the same with x at +0.5 and
* -0.5 of full scale (+-0.3 V, samples 4 and 6, at 247 and 347 ns). cals_fall_ns, cal_sht_rise_ns,
* cal_latb_fall_ns: that run's CALS fall, SHT rise and LATB fall in sample 2, from P1D's mid-swing.
* run 1's x is +-20 mV (xa)
.param x0=0 x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 calv=0
.include ../spice/clkgen.spice
.include ../spice/adder_sw.spice
.include ../spice/quant.spice
.include ../spice/res2.spice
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
* x about VCM = 0.9 V, differential x(k) for sample k, changed 20 ns into each half period and held
* through the sampling instant
Bxp xps 0 v=0.9+0.5*(v(xd))
Bxn xns 0 v=0.9-0.5*(v(xd))
Vxd xd 0 pwl(0 {x0} 70n {x0} 70.2n {x1} 120n {x1} 120.2n {x2} 170n {x2} 170.2n {x3} 220n {x3} 220.2n {x4} 270n {x4} 270.2n {x5} 320n {x5} 320.2n {x6})
Rxp xps inp 100
Rxn xns inn 100
* the calibration logic's outputs after calibration, as DC levels through 200 ohm: codes 8, CAL, HALF low
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
Vrst rst0 0 {vdd}
Rrst rst0 rst 200
xbias ibias vb1 vb2 vb3 vb4 vbref vdd 0 bias_casc
* CAL: low, high in the last run
Vcal cal0 0 {calv*vdd}
Rcal cal0 cal 200
xclk p1 p1d p2 p2d cal ph1 ph1d ph2 ph2d ph1db ph2db top trk trkb share cals sht latch latb vdd 0 clkgen
xint1 inp inn vrefp vrefn vcmi vcmo d6 d5 d4 d3 d2 d1 d0 ph1 ph1d ph2 ph2d ph1db ph2db latch rst
+ vb1 vb2 vb3 vb4 vbref vdd 0 u1p u1n int1
xres2 u1p u1n vcmi vcmo ph1 ph1d ph2 ph2d rst vb1 vb2 vb3 vb4 vbref u2p u2n vdd 0 res2
* u1 and u2 of the quantizer: VCMO through 100 ohm a side
Ru1p vco0 qu1p 100
Ru1n vco0 qu1n 100
Ru2p vco0 qu2p 100
Ru2n vco0 qu2n 100
xq inp inn qu1p qu1n qu2p qu2n vrefp vrefn vcmo vcmi top trk trkb share cals sht latb lo
+ lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi
+ d0 d1 d2 d3 d4 d5 d6 vdd 0 quant
* each DOUT bit loaded by the receiver's logic: a kit flip-flop's input, about 2 fF
cl0 d0 0 2f
cl1 d1 0 2f
cl2 d2 0 2f
cl3 d3 0 2f
cl4 d4 0 2f
cl5 d5 0 2f
cl6 d6 0 2f
* chgtol 1e-16 as in the trim and cal benches: at ngspice's default (1e-14 C, a 10 fF node's charge at
* 1 V) the top plates carry errors near 1 mV, and at tt the bisection's decisions contradicted each
* other (a trip point bracketed at 0.375 to 0.5 mV, then no decision high at +1.4 mV: F-29)
.options klu method=gear reltol=1e-3 chgtol=1e-16
.save v(d3) v(latch) v(latb) v(top) v(trk) v(share) v(cals) v(sht) v(p1d) v(xq.cn3) v(xq.cp3)
+ v(xint1.ta0) v(xint1.tb0) v(vdd) v(p2d) v(xq.cn0) v(xq.cp0) v(xq.cn1) v(xq.cp1) v(xq.cn2) v(xq.cp2)
+ v(xq.cn4) v(xq.cp4) v(xq.cn5) v(xq.cp5) v(xq.cn6) v(xq.cp6)
.tran 0.1n 260n
.control
set noaskquit
* run 1: x = +20 mV (samples 0, 1), -20 mV (samples 2 to 4): the line from x to adder 3's top-plate
* difference as LATCH rises
alterparam x0=0.02
alterparam x1=0.02
alterparam x2=-0.02
alterparam x3=-0.02
alterparam x4=-0.02
reset
run
let h = v(vdd)[1]/2
let vd3 = v(xq.cn3) - v(xq.cp3)
meas tran tl1 when v(latch)=h rise=1 from=95n
meas tran tl3 when v(latch)=h rise=1 from=195n
meas tran vdp find vd3 at=tl1
meas tran vdn find vd3 at=tl3
setplot const
let att = (tran1.vdp - tran1.vdn)/0.04
let off = (tran1.vdp + tran1.vdn)/2
let lo = -4e-3
let hi = 4e-3
echo "# run 1: adder 3 gain $&const.att (top-plate difference per volt of x), $&const.off V at x = 0"
* runs 2 to 4: decisions at the quarter points of the bracket (samples 1 to 3, after sample 0 at its
* low end); each run narrows it four times
let it = 0
while const.it < 3
  setplot const
  let xw = (const.lo - const.off)/const.att
  let x1 = (const.lo + (const.hi - const.lo)/4 - const.off)/const.att
  let x2 = (const.lo + (const.hi - const.lo)/2 - const.off)/const.att
  let x3 = (const.lo + 3*(const.hi - const.lo)/4 - const.off)/const.att
  alterparam x0=$&const.xw
  alterparam x1=$&const.x1
  alterparam x2=$&const.x2
  alterparam x3=$&const.x3
  alterparam x4=$&const.x3
  reset
  run
  meas tran e1 find v(d3) at=144n
  meas tran e2 find v(d3) at=194n
  meas tran e3 find v(d3) at=244n
  let hh = v(vdd)[1]/2
  let q = (const.hi - const.lo)/4
  if e1 > hh
    let const.hi = const.lo + q
  else
    if e2 > hh
      let const.lo = const.lo + q
      let const.hi = const.lo + q
    else
      if e3 > hh
        let const.lo = const.lo + 2*q
        let const.hi = const.lo + q
      else
        let const.lo = const.lo + 3*q
      end
    end
  end
  echo "# bisection: trip point between $&const.lo and $&const.hi V at the comparator"
  let const.it = const.it + 1
end
setplot const
let vtrip = (const.lo + const.hi)/2
let xpos = (vtrip + 1e-3 - const.off)/const.att
let xneg = (vtrip - 1e-3 - const.off)/const.att
* last run: x for the trip point -1 mV, +1 mV alternately
alterparam x0=$&const.xneg
alterparam x1=$&const.xpos
alterparam x2=$&const.xneg
alterparam x3=$&const.xpos
alterparam x4=$&const.xneg
reset
run
let h = v(vdd)[1]/2
let vd3 = v(xq.cn3) - v(xq.cp3)
meas tran lb1 when v(latb)=h fall=1 from=95n
meas tran lr1 when v(latch)=h rise=1 from=95n
meas tran vin1 find vd3 at=lr1
meas tran td1 when v(d3)=h rise=1 from=97n
meas tran te1 when v(xint1.tb0)=h rise=1 from=97n
let mg1 = te1 - td1
let dt1 = td1 - lb1
echo "# sample 1: input $&vin1 V, LATB falls $&lb1, D3 settles $&td1, DAC enable $&te1, margin $&mg1"
meas tran lb2 when v(latb)=h fall=1 from=145n
meas tran lr2 when v(latch)=h rise=1 from=145n
meas tran vin2 find vd3 at=lr2
meas tran td2 when v(d3)=h fall=1 from=147n
meas tran te2 when v(xint1.ta0)=h rise=1 from=147n
let mg2 = te2 - td2
let dt2 = td2 - lb2
echo "# sample 2: input $&vin2 V, LATB falls $&lb2, D3 settles $&td2, DAC enable $&te2, margin $&mg2"
meas tran lb3 when v(latb)=h fall=1 from=195n
meas tran lr3 when v(latch)=h rise=1 from=195n
meas tran vin3 find vd3 at=lr3
meas tran td3 when v(d3)=h rise=1 from=197n
meas tran te3 when v(xint1.tb0)=h rise=1 from=197n
let mg3 = te3 - td3
let dt3 = td3 - lb3
echo "# sample 3: input $&vin3 V, LATB falls $&lb3, D3 settles $&td3, DAC enable $&te3, margin $&mg3"
meas tran lb4 when v(latb)=h fall=1 from=245n
meas tran lr4 when v(latch)=h rise=1 from=245n
meas tran vin4 find vd3 at=lr4
meas tran td4 when v(d3)=h fall=1 from=247n
meas tran te4 when v(xint1.ta0)=h rise=1 from=247n
let mg4 = te4 - td4
let dt4 = td4 - lb4
echo "# sample 4: input $&vin4 V, LATB falls $&lb4, D3 settles $&td4, DAC enable $&te4, margin $&mg4"
compose mgs values mg1 mg2 mg3 mg4
compose dts values dt1 dt2 dt3 dt4
compose vins values vin1 vin2 vin3 vin4
let dac_margin_ns = 1e9*vecmin(mgs)
let decision_ns = 1e9*vecmax(dts)
let cmp_in_mv = 1e3*vecmin(abs(vins - const.vtrip))
let trip_mv = 1e3*const.vtrip
* phase edges of sample 2 (P1D falls at 147 ns), from P1D's mid-swing
meas tran ts when v(p1d)=h fall=1 from=140n
meas tran a1 when v(latch)=h rise=1 from=140n
meas tran a2 when v(latch)=h fall=1 from=140n
meas tran a3 when v(top)=h fall=1 from=140n
meas tran a4 when v(top)=h rise=1 from=148n
meas tran a5 when v(trk)=h fall=1 from=140n
meas tran a6 when v(trk)=h rise=1 from=148n
meas tran a7 when v(share)=h rise=1 from=140n
meas tran a8 when v(share)=h fall=1 from=148n
meas tran a9 when v(sht)=h rise=1 from=140n
let latch_rise = (a1-ts)*1e9
let latch_fall = (a2-ts)*1e9
let top_fall = (a3-ts)*1e9
let top_rise = (a4-ts)*1e9
let trk_fall = (a5-ts)*1e9
let trk_rise = (a6-ts)*1e9
let share_rise = (a7-ts)*1e9
let share_fall = (a8-ts)*1e9
let sht_rise = (a9-ts)*1e9
print dac_margin_ns decision_ns cmp_in_mv trip_mv
print latch_rise latch_fall top_fall top_rise trk_fall trk_rise share_rise share_fall sht_rise
* last run: calibration mode, codes 8, HALF low; x = 0 (samples 0 to 2), +0.3 V (3, 4), -0.3 V (5, 6);
* the decisions at P1D's fall (samples 0, 2, 4, 6) are the calibration's
alterparam calv=1
alterparam x0=0
alterparam x1=0
alterparam x2=0
alterparam x3=0.3
alterparam x4=0.3
alterparam x5=-0.3
alterparam x6=-0.3
* reltol 1e-4 for this run: the top plates float from the short's opening, and at 1e-3 they drift by
* about 1 mV in proportion to their bottom plates' steps (F-11; 3.6 mV on comparator 0 at slow_hot)
reset
option reltol=1e-4
tran 0.1n 360n
let h = v(vdd)[1]/2
let r0 = v(xq.cn0) - v(xq.cp0)
let r1 = v(xq.cn1) - v(xq.cp1)
let r2 = v(xq.cn2) - v(xq.cp2)
let r3 = v(xq.cn3) - v(xq.cp3)
let r4 = v(xq.cn4) - v(xq.cp4)
let r5 = v(xq.cn5) - v(xq.cp5)
let r6 = v(xq.cn6) - v(xq.cp6)
meas tran c0 when v(p1d)=h fall=1 from=145n
meas tran c1 when v(cals)=h fall=1 from=145n
meas tran c2 when v(sht)=h rise=1 from=145n
let h9 = 0.9*v(vdd)[1]
meas tran c3 when v(latb)=h fall=1 from=145n
meas tran c9 when v(latb)=h9 fall=1 from=145n
meas tran k2 when v(latb)=h9 fall=1 from=245n
meas tran k3 when v(latb)=h9 fall=1 from=345n
let cals_fall_ns = (c1-c0)*1e9
let cal_sht_rise_ns = (c2-c0)*1e9
let cal_latb_fall_ns = (c3-c0)*1e9
meas tran q0 find r0 at=c9
meas tran q1 find r1 at=c9
meas tran q2 find r2 at=c9
meas tran q3 find r3 at=c9
meas tran q4 find r4 at=c9
meas tran q5 find r5 at=c9
meas tran q6 find r6 at=c9
meas tran p0 find r0 at=k2
meas tran p1 find r1 at=k2
meas tran p2 find r2 at=k2
meas tran p3 find r3 at=k2
meas tran p4 find r4 at=k2
meas tran p5 find r5 at=k2
meas tran p6 find r6 at=k2
meas tran n0 find r0 at=k3
meas tran n1 find r1 at=k3
meas tran n2 find r2 at=k3
meas tran n3 find r3 at=k3
meas tran n4 find r4 at=k3
meas tran n5 find r5 at=k3
meas tran n6 find r6 at=k3
compose rz values q0 q1 q2 q3 q4 q5 q6
compose rx values p0 p1 p2 p3 p4 p5 p6 n0 n1 n2 n3 n4 n5 n6
let cal_residue_mv = 1e3*vecmax(abs(rz))
let cal_residue_x_mv = 1e3*vecmax(abs(rx))
echo "# calibration mode, top-plate differences (V) as LATB falls, x = 0: $&q0 $&q1 $&q2 $&q3 $&q4 $&q5 $&q6"
echo "# x = +0.3 V: $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 $&p6"
echo "# x = -0.3 V: $&n0 $&n1 $&n2 $&n3 $&n4 $&n5 $&n6"
print cal_residue_mv cal_residue_x_mv cals_fall_ns cal_sht_rise_ns cal_latb_fall_ns
.endc
.end
