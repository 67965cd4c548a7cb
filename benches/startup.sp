* startup: the IP's own first integrator (int1 as xschem netlists it) and resonator (res2, spice/res2.spice),
* with bias_casc, both ota_fc and cmfb_sc inside them, from a supply ramp 0 -> vdd in 1 us with the phases
* running (review of the first cut, FC-6; design review DR-5).
*
* The phases come from pulse sources through 200 ohm (200 ps edges) into kit standard cells powered from
* the ramping supply, as clkgen gives them: PH1 PH1D PH2 PH2D (buf_4), PH1DB PH2DB (inv_2), LATCH (buf_4,
* rising 1.5 ns after each sampling instant, falling 0.5 ns after P1D/P2D rises). The bench plays the
* logic's outputs: RST_N is released 10 us after VDD is in range (at 11 us), and the logic releases RST_INT
* 30 clock cycles (3 us) later, at 14 us, as CAL_DONE rises (plan section 5); RST_INT reaches int1 and res2
* through a kit buffer, as the logic's output. x = 0 (INP = INN = VCM through 100 ohm) and the code
* runs 3, 4, 4, 3 from the release on (D3 changes 2 ns after a sampling instant, while LATCH is high), so
* x - y = +1, -1, -1, +1 (VR/7) and u1 = +1, 0, -1, 0: u1 has zero mean on each path's samples, so res2,
* which integrates them at half rate with no quantizer around it, stays bounded too (with 3, 4, 3, 4 it
* ran to its rail). The quantizer's load on u1 and u2 is an estimate with kit
* devices (a W=2 tracking switch, held on, into 7 x 20 fF of MIM, 10 fF of wire, a side). The run ends at 16 us.
*
* Figures. Final values are the means over 15.5-16 us. A signal has settled at the last time it leaves
* its band: 1% of the final value for each bias current (each OTA's tail, each OTA's supply current: its
* tail and its two PMOS output sources, the devices on VDD; each bias_casc branch), 10 mV about VCMO for
* each OTA's output CM. Samples are judged in a strobe window, 43-45 ns into each half period (the 2 ns
* before each sampling instant), where the sampled-data circuit is quiet; every sample in every window
* counts. settle_us = the latest of them all, over the whole run, through RST_INT's release (so a
* disturbance at the release counts). Input CMs (DR-5): vicm_err_mv = the largest |input CM - VCMI| of
* either OTA in any strobe from 2 us (VDD in range + 1 us) to the end, in reset and after it;
* vicm_*_in_reset at 13.9 us; vocm_err_release_mv = the largest |output CM - VCMO| in any strobe after the
* release. iint1_ua, ires2_ua, itotal_ua: mean supply currents of int1, res2 and (with bias_casc) all
* three over 15.5-16 us, printed, not judged (they hold the switches' and logic's charge).

.include ../spice/res2.spice
vdd vdda 0 pwl(0 0 1u {vdd})
* ammeters: the supply pins of bias_casc, int1, res2, and the bench's phase buffers
vmb vdda vddb 0
vmi vdda vddi 0
vmr vdda vddr 0
vmc vdda vddc 0
* the references and the input's CM come from the receiver's own circuits on the same supply, so
* they ramp with it (a reference at its full value while VDD is at 0 V would forward-bias the PMOS
* switches' wells into the supply)
vcmi vcmi0 0 pwl(0 0 1u 0.4)
rcmi vcmi0 vcmi 10
vcmo vcmo0 0 pwl(0 0 1u 0.6)
rcmo vcmo0 vcmo 10
vrefp vrefp0 0 pwl(0 0 1u 1.2)
rrefp vrefp0 vrefp 10
vrefn vrefn0 0 pwl(0 0 1u 0.6)
rrefn vrefn0 vrefn 10
* bias current: a high-impedance source from the (ramping) supply
ib vdda ibias 10u
xb ibias vb1 vb2 vb3 vb4 vbref vddb 0 bias_casc
vx xs 0 pwl(0 0 1u 0.9)
rxp xs inp 100
rxn xs inn 100

* ---------------------------------------------------------------- phases and the logic's outputs
vp1 p1s 0 pulse(0 {vdd} 0n 0.2n 0.2n 45.8n 100n)
vp1d p1ds 0 pulse(0 {vdd} 1n 0.2n 0.2n 45.8n 100n)
vp2 p2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
vp2d p2ds 0 pulse(0 {vdd} 51n 0.2n 0.2n 45.8n 100n)
vlat lats 0 pulse(0 {vdd} 48.5n 0.2n 0.2n 2.8n 50n)
vrst rsts 0 pwl(0 0 1u {vdd} 14u {vdd} 14.0002u 0)
vd3 d3s 0 pulse(0 {vdd} 49n 0.2n 0.2n 99.8n 200n)
rp1 p1s p1r 200
rp1d p1ds p1dr 200
rp2 p2s p2r 200
rp2d p2ds p2dr 200
rlat lats latr 200
rrst rsts rstr 200
rd3 d3s d3r 200
xbp1 p1r 0 0 vddc vddc ph1 sky130_fd_sc_hd__buf_4
xbp1d p1dr 0 0 vddc vddc ph1d sky130_fd_sc_hd__buf_4
xbp2 p2r 0 0 vddc vddc ph2 sky130_fd_sc_hd__buf_4
xbp2d p2dr 0 0 vddc vddc ph2d sky130_fd_sc_hd__buf_4
xip1d p1dr 0 0 vddc vddc ph1db sky130_fd_sc_hd__inv_2
xip2d p2dr 0 0 vddc vddc ph2db sky130_fd_sc_hd__inv_2
xblat latr 0 0 vddc vddc latch sky130_fd_sc_hd__buf_4
xbrst rstr 0 0 vddc vddc rst sky130_fd_sc_hd__buf_2
xbd3 d3r 0 0 vddc vddc d3 sky130_fd_sc_hd__buf_2
xtie 0 0 vddc vddc hi lo sky130_fd_sc_hd__conb_1

* ---------------------------------------------------------------- the IP's cells
xi1 inp inn vrefp vrefn vcmi vcmo lo lo lo d3 hi hi hi ph1 ph1d ph2 ph2d ph1db ph2db latch rst
+ vb1 vb2 vb3 vb4 vbref vddi 0 u1p u1n int1
xr2 u1p u1n vcmi vcmo ph1 ph1d ph2 ph2d rst vb1 vb2 vb3 vb4 vbref u2p u2n vddr 0 res2
* the adders' u1 and u2 branches (estimate): tracking switch, 7 x 20 fF to VCMI, 10 fF of wire a side
xl1p u1p vddc lu1p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n u1n vddc lu1n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1p lu1p vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xc1n lu1n vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
cw1p lu1p 0 10f
cw1n lu1n 0 10f
xl2p u2p vddc lu2p 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2n u2n vddc lu2n 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p lu2p vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xc2n lu2n vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
cw2p lu2p 0 10f
cw2n lu2n 0 10f

.options klu
.save v(u1p) v(u1n) v(u2p) v(u2n) v(xi1.sump) v(xi1.sumn) v(xr2.sump) v(xr2.sumn)
.save i(vmb) i(vmi) i(vmr)
.save @m.xi1.xota.xm0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xr2.xota.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xi1.xota.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xi1.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xr2.xota.xm11.msky130_fd_pr__pfet_01v8_lvt[id] @m.xr2.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xb.xmn2.msky130_fd_pr__nfet_01v8[id]
.save @m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb.xmp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 0.5n 16u
let vocm1 = (v(u1p) + v(u1n))/2
let vocm2 = (v(u2p) + v(u2n))/2
let vicm1 = (v(xi1.sump) + v(xi1.sumn))/2
let vicm2 = (v(xr2.sump) + v(xr2.sumn))/2
let itail1 = @m.xi1.xota.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
let itail2 = @m.xr2.xota.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
let iint1 = i(vmi)
let ires2 = i(vmr)
let iota1 = @m.xi1.xota.xm0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xi1.xota.xm11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xi1.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
let iota2 = @m.xr2.xota.xm0.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xota.xm11.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xr2.xota.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias = i(vmb)
let ib1 = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id]
let ib2 = @m.xb.xmn2.msky130_fd_pr__nfet_01v8[id]
let ib3 = @m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
let ib4 = @m.xb.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
let ib5 = @m.xb.xmp5.msky130_fd_pr__pfet_01v8_lvt[id]
let ib6 = @m.xb.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]
let itot = iint1 + ires2 + ibias
let t = time
* strobe: the last 2 ns before each sampling instant (43-45 ns into every half period)
let ph = t - 50n*floor(t/50n)
let strobe = (ph gt 43n) * (ph lt 45n)
let tbias = 0
let bad_final = 0
foreach sig itail1 itail2 iota1 iota2 ibias ib1 ib2 ib3 ib4 ib5 ib6
  meas tran fin_$sig avg $sig from=15.5u to=16u
  let out = strobe * (abs($sig - fin_$sig) gt 0.01*abs(fin_$sig))
  let ts = vecmax(out * t)
  let ts_us = ts*1e6
  let fin_ua = fin_$sig*1e6
  echo "fin_ua_$sig = $&fin_ua"
  echo "settle_us_$sig = $&ts_us"
  if ts > tbias
    let tbias = ts
  end
  if fin_$sig < 1u
    let bad_final = 1
  end
end
let tcm = 0
foreach sig vocm1 vocm2
  let out = strobe * (abs($sig - 0.6) gt 0.01)
  let ts = vecmax(out * t)
  let ts_us = ts*1e6
  echo "settle_us_$sig = $&ts_us"
  if ts > tcm
    let tcm = ts
  end
end
let late = strobe * (t gt 2u)
let vicm_err = vecmax(late * abs(vicm1 - 0.4))
let vicm_err2 = vecmax(late * abs(vicm2 - 0.4))
if vicm_err2 > vicm_err
  let vicm_err = vicm_err2
end
let vicm_err_mv = vicm_err*1e3
echo "vicm_err_mv = $&vicm_err_mv"
let after = strobe * (t gt 14u)
let vocm_err = vecmax(after * abs(vocm1 - 0.6))
let vocm_err2 = vecmax(after * abs(vocm2 - 0.6))
if vocm_err2 > vocm_err
  let vocm_err = vocm_err2
end
let vocm_err_release_mv = vocm_err*1e3
echo "vocm_err_release_mv = $&vocm_err_release_mv"
meas tran fin_vicm1 avg vicm1 from=15.5u to=16u
meas tran fin_vicm2 avg vicm2 from=15.5u to=16u
meas tran fin_iint1 avg iint1 from=15.5u to=16u
meas tran fin_ires2 avg ires2 from=15.5u to=16u
let iint1_ua = fin_iint1*1e6
let ires2_ua = fin_ires2*1e6
echo "iint1_ua = $&iint1_ua"
echo "ires2_ua = $&ires2_ua"
meas tran fin_vocm1 avg vocm1 from=15.5u to=16u
meas tran fin_vocm2 avg vocm2 from=15.5u to=16u
meas tran vicm1_rst find vicm1 at=13.9u
meas tran vicm2_rst find vicm2 at=13.9u
echo "vicm_int = $&fin_vicm1"
echo "vicm_res = $&fin_vicm2"
echo "vocm_int = $&fin_vocm1"
echo "vocm_res = $&fin_vocm2"
echo "vicm_int_in_reset = $&vicm1_rst"
echo "vicm_res_in_reset = $&vicm2_rst"
meas tran fin_itot avg itot from=15.5u to=16u
let tmax = tbias
if tcm > tbias
  let tmax = tcm
end
* a dead bias (a final current under 1 uA) cannot count as settled
if bad_final > 0
  let tmax = 1
end
let bias_settle_us = tbias*1e6
let cm_settle_us = tcm*1e6
let settle_us = tmax*1e6
let itotal_ua = fin_itot*1e6
echo "bias_settle_us = $&bias_settle_us"
echo "cm_settle_us = $&cm_settle_us"
echo "settle_us = $&settle_us"
echo "itotal_ua = $&itotal_ua"
quit
.endc
.end
