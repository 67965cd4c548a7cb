* trimstep: the comparator trim's step at this corner (project rows: 4.3 to 5.5 mV, range -8s..+7s,
* monotonic), nominal devices. The whole quantizer (clkgen, adder_sw, seven adders with their trims,
* seven comp_sa) with every source through a real impedance: phases through 200 ohm with 200 ps
* edges, x through 100 ohm a side, references through 10 ohm, u1 and u2 at VCMO through 100 ohm (the
* integrators in reset), CAL and HALF low. Comparator 6 (threshold +3 Delta, its inputs lowest) runs
* codes 0, 1, 2, 4, 7, 8 and 15, one per sample (samples 1 to 7, sampling instants 97 to 397 ns; the
* other comparators at code 8); its trip point in x at each code is found by bisection on its own
* decisions, all codes side by side, one decision a code a run, to 0.8 mV in x (0.13 mV at the comparator).
* A first run (code 8, x = 3 Delta +-20 mV) gives the adder's gain from x to the comparator's input
* (the top-plate difference as LATCH rises), which refers the trip points to the comparator's input.
* Prints step_mv ((trip(0) - trip(15)) / 15 at the comparator's input), step_x_mv (the same in x),
* range_pos_mv and range_neg_mv (how far codes 0 and 15 move the trip point from code 8, at the
* comparator's input: +8 s and -7 s), trip0_x_mv, trip8_x_mv, trip15_x_mv (in x, from 3 Delta),
* bit0_lsb .. bit3_lsb (each bit's weight in steps: 1, 2, 4, 8), carry_lsb (the 7 -> 8 step in
* steps, 1 when exact; monotonic while above 0) and adder_gain.
.param x0=0 x1=0 x2=0 x3=0 x4=0 x5=0 x6=0 x7=0 x8=0
.param b0_0=0 b0_1=0 b0_2=0 b0_3=0 b1_0=0 b1_1=0 b1_2=0 b1_3=0 b2_0=0 b2_1=0 b2_2=0 b2_3=0 b3_0=0 b3_1=0 b3_2=0 b3_3=0 b4_0=0 b4_1=0 b4_2=0 b4_3=0 b5_0=0 b5_1=0 b5_2=0 b5_3=0 b6_0=0 b6_1=0 b6_2=0 b6_3=0 b7_0=0 b7_1=0 b7_2=0 b7_3=0 b8_0=0 b8_1=0 b8_2=0 b8_3=0
* x about VCM = 0.9 V, differential x(k) for sample k, changed 20 ns into each half period
.include ../spice/clkgen.spice
.include ../spice/adder_sw.spice
.include ../spice/quant.spice
Vsup vdd 0 {vdd}
Vrp vrp0 0 1.2
Rrp vrp0 vrefp 10
Vrn vrn0 0 0.6
Rrn vrn0 vrefn 10
Vco vco0 0 0.6
Rco vco0 vcmo 10
Vci vci0 0 0.4
Rci vci0 vcmi 10
Vp1 p1s 0 pulse(0 {vdd} 0n 0.2n 0.2n 45.8n 100n)
Vp1d p1ds 0 pulse(0 {vdd} 1n 0.2n 0.2n 45.8n 100n)
Vp2 p2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
Vp2d p2ds 0 pulse(0 {vdd} 51n 0.2n 0.2n 45.8n 100n)
R1 p1s p1 200
R2 p1ds p1d 200
R3 p2s p2 200
R4 p2ds p2d 200
Bxp xps 0 v=0.9+0.5*(v(xd))
Bxn xns 0 v=0.9-0.5*(v(xd))
Rxp xps inp 100
Rxn xns inn 100
Vxd xd 0 pwl(0 {x0} 70n {x0} 70.2n {x1} 120n {x1} 120.2n {x2} 170n {x2} 170.2n {x3} 220n {x3} 220.2n {x4} 270n {x4} 270.2n {x5} 320n {x5} 320.2n {x6} 370n {x6} 370.2n {x7} 420n {x7} 420.2n {x8})
* comparator 6's code (TRIM27..24) for sample k, through 200 ohm
Vt0 t0s 0 pwl(0 {b0_0*vdd} 70n {b0_0*vdd} 70.2n {b1_0*vdd} 120n {b1_0*vdd} 120.2n {b2_0*vdd} 170n {b2_0*vdd} 170.2n {b3_0*vdd} 220n {b3_0*vdd} 220.2n {b4_0*vdd} 270n {b4_0*vdd} 270.2n {b5_0*vdd} 320n {b5_0*vdd} 320.2n {b6_0*vdd} 370n {b6_0*vdd} 370.2n {b7_0*vdd} 420n {b7_0*vdd} 420.2n {b8_0*vdd})
Rt0 t0s t6_0 200
Vt1 t1s 0 pwl(0 {b0_1*vdd} 70n {b0_1*vdd} 70.2n {b1_1*vdd} 120n {b1_1*vdd} 120.2n {b2_1*vdd} 170n {b2_1*vdd} 170.2n {b3_1*vdd} 220n {b3_1*vdd} 220.2n {b4_1*vdd} 270n {b4_1*vdd} 270.2n {b5_1*vdd} 320n {b5_1*vdd} 320.2n {b6_1*vdd} 370n {b6_1*vdd} 370.2n {b7_1*vdd} 420n {b7_1*vdd} 420.2n {b8_1*vdd})
Rt1 t1s t6_1 200
Vt2 t2s 0 pwl(0 {b0_2*vdd} 70n {b0_2*vdd} 70.2n {b1_2*vdd} 120n {b1_2*vdd} 120.2n {b2_2*vdd} 170n {b2_2*vdd} 170.2n {b3_2*vdd} 220n {b3_2*vdd} 220.2n {b4_2*vdd} 270n {b4_2*vdd} 270.2n {b5_2*vdd} 320n {b5_2*vdd} 320.2n {b6_2*vdd} 370n {b6_2*vdd} 370.2n {b7_2*vdd} 420n {b7_2*vdd} 420.2n {b8_2*vdd})
Rt2 t2s t6_2 200
Vt3 t3s 0 pwl(0 {b0_3*vdd} 70n {b0_3*vdd} 70.2n {b1_3*vdd} 120n {b1_3*vdd} 120.2n {b2_3*vdd} 170n {b2_3*vdd} 170.2n {b3_3*vdd} 220n {b3_3*vdd} 220.2n {b4_3*vdd} 270n {b4_3*vdd} 270.2n {b5_3*vdd} 320n {b5_3*vdd} 320.2n {b6_3*vdd} 370n {b6_3*vdd} 370.2n {b7_3*vdd} 420n {b7_3*vdd} 420.2n {b8_3*vdd})
Rt3 t3s t6_3 200
Ru1p vco0 qu1p 100
Ru1n vco0 qu1n 100
Ru2p vco0 qu2p 100
Ru2n vco0 qu2n 100
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xclk p1 p1d p2 p2d lo ph1 ph1d ph2 ph2d ph1db ph2db top trk trkb share cals sht latch latb vdd 0 clkgen
xq inp inn qu1p qu1n qu2p qu2n vrefp vrefn vcmo vcmi top trk trkb share cals sht latb lo
+ lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi t6_0 t6_1 t6_2 t6_3
+ d0 d1 d2 d3 d4 d5 d6 vdd 0 quant
* the phases' other loads (int1, res2) as lumped gates, and each DOUT bit's logic input
cph1 ph1 0 60f
cph2 ph2 0 60f
cph1d ph1d 0 20f
cph2d ph2d 0 20f
cph1db ph1db 0 15f
cph2db ph2db 0 15f
clat latch 0 5f
cl0 d0 0 2f
cl1 d1 0 2f
cl2 d2 0 2f
cl3 d3 0 2f
cl4 d4 0 2f
cl5 d5 0 2f
cl6 d6 0 10f
* reltol 1e-4: the floating top plates hold their charge to well under the 0.13 mV the bisection resolves
* (at 1e-3 they drifted by about 1 mV, F-11)
.options klu method=gear reltol=1e-4
.save v(d6) v(latch) v(vdd) v(xq.cn6) v(xq.cp6)
.tran 0.1n 460n
.control
set noaskquit
* run 1: code 8 at x = 3 Delta + 20 mV (samples 0 to 2), - 20 mV (samples 3 to 8): the adder's gain
alterparam x0=0.534286
alterparam b0_0=0
alterparam b0_1=0
alterparam b0_2=0
alterparam b0_3=1
alterparam x1=0.534286
alterparam b1_0=0
alterparam b1_1=0
alterparam b1_2=0
alterparam b1_3=1
alterparam x2=0.534286
alterparam b2_0=0
alterparam b2_1=0
alterparam b2_2=0
alterparam b2_3=1
alterparam x3=0.494286
alterparam b3_0=0
alterparam b3_1=0
alterparam b3_2=0
alterparam b3_3=1
alterparam x4=0.494286
alterparam b4_0=0
alterparam b4_1=0
alterparam b4_2=0
alterparam b4_3=1
alterparam x5=0.494286
alterparam b5_0=0
alterparam b5_1=0
alterparam b5_2=0
alterparam b5_3=1
alterparam x6=0.494286
alterparam b6_0=0
alterparam b6_1=0
alterparam b6_2=0
alterparam b6_3=1
alterparam x7=0.494286
alterparam b7_0=0
alterparam b7_1=0
alterparam b7_2=0
alterparam b7_3=1
alterparam x8=0.494286
alterparam b8_0=0
alterparam b8_1=0
alterparam b8_2=0
alterparam b8_3=1
reset
run
let h = v(vdd)[1]/2
let vd6 = v(xq.cn6) - v(xq.cp6)
meas tran tl1 when v(latch)=h rise=1 from=95n
meas tran tl4 when v(latch)=h rise=1 from=245n
meas tran vdp find vd6 at=tl1
meas tran vdn find vd6 at=tl4
setplot const
let gain = (tran1.vdp - tran1.vdn)/0.04
let lo1 = 0.614286
let hi1 = 0.834286
let lo2 = 0.594286
let hi2 = 0.814286
let lo3 = 0.574286
let hi3 = 0.784286
let lo4 = 0.514286
let hi4 = 0.714286
let lo5 = 0.464286
let hi5 = 0.634286
let lo6 = 0.444286
let hi6 = 0.604286
let lo7 = 0.214286
let hi7 = 0.434286
* each bracket's first ends, kept to check below that the search straddled its trip point
let lo1o = lo1
let hi1o = hi1
let lo2o = lo2
let hi2o = hi2
let lo3o = lo3
let hi3o = hi3
let lo4o = lo4
let hi4o = hi4
let lo5o = lo5
let hi5o = hi5
let lo6o = lo6
let hi6o = hi6
let lo7o = lo7
let hi7o = hi7
echo "# run 1: adder 6 gain $&const.gain"
let it = 0
while const.it < 8
  setplot const
  let m1 = (const.lo1 + const.hi1)/2
  let m2 = (const.lo2 + const.hi2)/2
  let m3 = (const.lo3 + const.hi3)/2
  let m4 = (const.lo4 + const.hi4)/2
  let m5 = (const.lo5 + const.hi5)/2
  let m6 = (const.lo6 + const.hi6)/2
  let m7 = (const.lo7 + const.hi7)/2
  alterparam x0=$&const.m1
  alterparam b0_0=0
  alterparam b0_1=0
  alterparam b0_2=0
  alterparam b0_3=0
  alterparam x1=$&const.m1
  alterparam b1_0=0
  alterparam b1_1=0
  alterparam b1_2=0
  alterparam b1_3=0
  alterparam x2=$&const.m2
  alterparam b2_0=1
  alterparam b2_1=0
  alterparam b2_2=0
  alterparam b2_3=0
  alterparam x3=$&const.m3
  alterparam b3_0=0
  alterparam b3_1=1
  alterparam b3_2=0
  alterparam b3_3=0
  alterparam x4=$&const.m4
  alterparam b4_0=0
  alterparam b4_1=0
  alterparam b4_2=1
  alterparam b4_3=0
  alterparam x5=$&const.m5
  alterparam b5_0=1
  alterparam b5_1=1
  alterparam b5_2=1
  alterparam b5_3=0
  alterparam x6=$&const.m6
  alterparam b6_0=0
  alterparam b6_1=0
  alterparam b6_2=0
  alterparam b6_3=1
  alterparam x7=$&const.m7
  alterparam b7_0=1
  alterparam b7_1=1
  alterparam b7_2=1
  alterparam b7_3=1
  alterparam x8=$&const.m7
  alterparam b8_0=1
  alterparam b8_1=1
  alterparam b8_2=1
  alterparam b8_3=1
  reset
  run
  let hh = v(vdd)[1]/2
  meas tran e1 find v(d6) at=144n
  if e1 > hh
    let const.hi1 = const.m1
  else
    let const.lo1 = const.m1
  end
  meas tran e2 find v(d6) at=194n
  if e2 > hh
    let const.hi2 = const.m2
  else
    let const.lo2 = const.m2
  end
  meas tran e3 find v(d6) at=244n
  if e3 > hh
    let const.hi3 = const.m3
  else
    let const.lo3 = const.m3
  end
  meas tran e4 find v(d6) at=294n
  if e4 > hh
    let const.hi4 = const.m4
  else
    let const.lo4 = const.m4
  end
  meas tran e5 find v(d6) at=344n
  if e5 > hh
    let const.hi5 = const.m5
  else
    let const.lo5 = const.m5
  end
  meas tran e6 find v(d6) at=394n
  if e6 > hh
    let const.hi6 = const.m6
  else
    let const.lo6 = const.m6
  end
  meas tran e7 find v(d6) at=444n
  if e7 > hh
    let const.hi7 = const.m7
  else
    let const.lo7 = const.m7
  end
  let const.it = const.it + 1
end
setplot const
let tr0 = (lo1 + hi1)/2
let tr1 = (lo2 + hi2)/2
let tr2 = (lo3 + hi3)/2
let tr4 = (lo4 + hi4)/2
let tr7 = (lo5 + hi5)/2
let tr8 = (lo6 + hi6)/2
let tr15 = (lo7 + hi7)/2
let step_x_mv = 1e3*(tr0 - tr15)/15
let step_mv = step_x_mv*gain
let range_pos_mv = 1e3*(tr0 - tr8)*gain
let range_neg_mv = 1e3*(tr15 - tr8)*gain
let trip0_x_mv = 1e3*(tr0 - 0.514286)
let trip8_x_mv = 1e3*(tr8 - 0.514286)
let trip15_x_mv = 1e3*(tr15 - 0.514286)
let bit0_lsb = 1e3*(tr0 - tr1)/step_x_mv
let bit1_lsb = 1e3*(tr0 - tr2)/step_x_mv
let bit2_lsb = 1e3*(tr0 - tr4)/step_x_mv
let bit3_lsb = 1e3*(tr0 - tr8)/step_x_mv
let carry_lsb = 1e3*(tr7 - tr8)/step_x_mv
let adder_gain = gain
* a trip point outside its first bracket leaves one end of it unmoved: then the figures would be a
* bracket's end, not a trip point, so none is printed and the rows fail for want of them
let straddled = 1
if (lo1 = lo1o) | (hi1 = hi1o) | (lo2 = lo2o) | (hi2 = hi2o) | (lo3 = lo3o) | (hi3 = hi3o)
  let straddled = 0
end
if (lo4 = lo4o) | (hi4 = hi4o) | (lo5 = lo5o) | (hi5 = hi5o) | (lo6 = lo6o) | (hi6 = hi6o)
  let straddled = 0
end
if (lo7 = lo7o) | (hi7 = hi7o)
  let straddled = 0
end
if straddled = 1
  print step_mv step_x_mv range_pos_mv range_neg_mv trip0_x_mv trip8_x_mv trip15_x_mv
  print bit0_lsb bit1_lsb bit2_lsb bit3_lsb carry_lsb adder_gain
else
  echo "trimstep: a trip point lies outside its first bracket; no figure printed"
end
.endc
.end
