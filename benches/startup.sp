* startup: bias_casc and both ota_fc (first integrator, resonator) with their cmfb_sc and
* integrating-phase loads, from a supply ramp 0 -> vdd in 1 us with the phases running.
*
* The phases come from pulse sources through 200 ohm (200 ps edges) into kit standard-cell buffers
* powered from the ramping supply, as the IP's own clock buffers are. P1 and P2 drive both CMFBs;
* P1D and P2D drive the output-load switches (resonator sampling, adders' tracking). The
* integrators sit in their transfer configuration (sampling caps on VREFP/VREFN, top-plate switches
* closed). A reset (RST, buffered like the phases) holds the OTA inputs at VCMI through kit NMOS
* switches, as int1's RST does while RST_N is low; it is released at 12 us and the run goes on to
* 20 us, so the window shows the loops after the release too.
*
* Figures. Final values are the means over 18-20 us. A signal has settled at the last time it
* leaves its band (the last sample outside it). Bands: 1% of the
* final value for each bias current (each OTA's tail, each OTA's supply current, each bias_casc
* branch); 10 mV about VCMO for each OTA's output CM. Samples are judged in a strobe window,
* 43-45 ns into each half period (the 2 ns before each sampling instant), where the sampled-data
* circuit is quiet: the switching kicks within each half period on the supply pins and the
* outputs are not bias or CM drift. Every sample in every window counts, not an average.
* settle_us = the latest of them all. itotal_ua = the supply current of bias_casc and both OTAs.

vdd vdda 0 pwl(0 0 1u {vdd})
* ammeters: each OTA's and the bias block's supply pin
vmb vdda vddb 0
vmo1 vdda vddo1 0
vmo2 vdda vddo2 0
vmc vdda vddc 0
vcmi vcmi 0 0.4
vcmo vcmo 0 0.6
vrefp vrefpr 0 1.2
rrefp vrefpr vrefp 10
vrefn vrefnr 0 0.6
rrefn vrefnr vrefn 10
* bias current: a high-impedance source from the (ramping) supply
ib vdda ibias 10u
xb ibias vb1 vb2 vb3 vb4 vbref vddb 0 bias_casc

* ---------------------------------------------------------------- phases and controls
vp1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n 45.8n 100n)
vp1d p1ds 0 pulse(0 {vdd} 1n 0.2n 0.2n 45.8n 100n)
vp2 p2s 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
vp2d p2ds 0 pulse(0 {vdd} 51n 0.2n 0.2n 45.8n 100n)
vrst rsts 0 pwl(0 {vdd} 12u {vdd} 12.0002u 0)
von ons 0 {vdd}
voff offs 0 0
rp1 p1s p1r 200
rp1d p1ds p1dr 200
rp2 p2s p2r 200
rp2d p2ds p2dr 200
rrst rsts rstr 200
ron ons onr 200
roff offs offr 200
xbp1 p1r 0 0 vddc vddc p1 sky130_fd_sc_hd__buf_2
xbp1d p1dr 0 0 vddc vddc p1d sky130_fd_sc_hd__buf_2
xbp2 p2r 0 0 vddc vddc p2 sky130_fd_sc_hd__buf_2
xbp2d p2dr 0 0 vddc vddc p2d sky130_fd_sc_hd__buf_2
xbrst rstr 0 0 vddc vddc rst sky130_fd_sc_hd__buf_2
xbon onr 0 0 vddc vddc on sky130_fd_sc_hd__buf_2
xboff offr 0 0 vddc vddc onb sky130_fd_sc_hd__buf_2

* ================================================================ first integrator
xcsp bp1 tp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xcsn bn1 tn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xbsp1 vrefp bp1 onb vddc sw_p
xbsp2 vrefp bp1 onb vddc sw_p
xbsp3 vrefp bp1 onb vddc sw_p
xbsp4 vrefp bp1 onb vddc sw_p
xbsp5 vrefp bp1 onb vddc sw_p
xbsp6 vrefp bp1 onb vddc sw_p
xbsp7 vrefp bp1 onb vddc sw_p
xbsn1 vrefn bn1 on 0 sw_n
xbsn2 vrefn bn1 on 0 sw_n
xbsn3 vrefn bn1 on 0 sw_n
xbsn4 vrefn bn1 on 0 sw_n
xbsn5 vrefn bn1 on 0 sw_n
xbsn6 vrefn bn1 on 0 sw_n
xbsn7 vrefn bn1 on 0 sw_n
xtsp tp1 inp1 on 0 sw_n m=6
xtsn tn1 inn1 on 0 sw_n m=6
xcip inn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xcin inp1 outn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xrp1 inp1 vcmi rst 0 sw_n
xrn1 inn1 vcmi rst 0 sw_n
xo1 inp1 inn1 outp1 outn1 cmfb1 vb1 vb2 vb3 vb4 vddo1 0 ota_fc
xc1 outp1 outn1 vcmo vbref cmfb1 p1 p2 vddc 0 cmfb_sc
xlrp1 outp1 lrp1 p1d 0 sw_n m=2
xlrp2 lrp1 vcmi sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xlrn1 outn1 lrn1 p1d 0 sw_n m=2
xlrn2 lrn1 vcmi sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xlap1 outp1 lap1 p2d 0 sw_n m=4
xlap2 lap1 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xlan1 outn1 lan1 p2d 0 sw_n m=4
xlan2 lan1 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
* estimated wire load (ideal capacitor, an estimate)
cwp1 outp1 0 20f
cwn1 outn1 0 20f

* ================================================================ resonator
xrsp1 vcmo rbp2 on 0 sw_n m=2
xrsn1 vcmo rbn2 on 0 sw_n m=2
xcrp rbp2 tp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xcrn rbn2 tn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xtsp2 tp2 inp2 on 0 sw_n m=2
xtsn2 tn2 inn2 on 0 sw_n m=2
xcip2 inn2 cap2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xcin2 inp2 can2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xsip2 cap2 outp2 on 0 sw_n m=2
xsin2 can2 outn2 on 0 sw_n m=2
xrp2 inp2 vcmi rst 0 sw_n
xrn2 inn2 vcmi rst 0 sw_n
xo2 inp2 inn2 outp2 outn2 cmfb2 vb1 vb2 vb3 vb4 vddo2 0 ota_fc
xc2 outp2 outn2 vcmo vbref cmfb2 p1 p2 vddc 0 cmfb_sc
xlap3 outp2 lap2 p2d 0 sw_n m=4
xlap4 lap2 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xlan3 outn2 lan2 p2d 0 sw_n m=4
xlan4 lan2 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
cwp2 outp2 0 20f
cwn2 outn2 0 20f

.save v(outp1) v(outn1) v(outp2) v(outn2) v(inp1) v(inn1) v(inp2) v(inn2) v(cmfb1) v(cmfb2)
.save v(vb1) v(vb2) v(vb3) v(vb4) v(vbref) i(vmb) i(vmo1) i(vmo2)
.save @m.xo1.xm0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo2.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xb.xmn2.msky130_fd_pr__nfet_01v8[id]
.save @m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xb.xmp5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xb.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 0.2n 20u
let vocm1 = (v(outp1) + v(outn1))/2
let vocm2 = (v(outp2) + v(outn2))/2
let vicm1 = (v(inp1) + v(inn1))/2
let vicm2 = (v(inp2) + v(inn2))/2
let itail1 = @m.xo1.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
let itail2 = @m.xo2.xm0.msky130_fd_pr__pfet_01v8_lvt[id]
let iota1 = i(vmo1)
let iota2 = i(vmo2)
let ibias = i(vmb)
let ib1 = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id]
let ib2 = @m.xb.xmn2.msky130_fd_pr__nfet_01v8[id]
let ib3 = @m.xb.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
let ib4 = @m.xb.xmp4.msky130_fd_pr__pfet_01v8_lvt[id]
let ib5 = @m.xb.xmp5.msky130_fd_pr__pfet_01v8_lvt[id]
let ib6 = @m.xb.xmp6.msky130_fd_pr__pfet_01v8_lvt[id]
let itot = iota1 + iota2 + ibias
* final values: means over 18-20 us; settled from the last sample out of band (vector
* arithmetic, so no measure can fail: a signal never out of band gives 0)
let t = time
* strobe: the last 2 ns before each sampling instant (43-45 ns into every half period), when
* the transfers are over and the switches quiet; samples elsewhere (switching kicks on the
* supply pins, the bias lines and the outputs) are not judged
let ph = t - 50n*floor(t/50n)
let strobe = (ph gt 43n) * (ph lt 45n)
let tbias = 0
let bad_final = 0
foreach sig itail1 itail2 iota1 iota2 ibias ib1 ib2 ib3 ib4 ib5 ib6
  meas tran fin_$sig avg $sig from=18u to=20u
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
  meas tran fin_$sig avg $sig from=18u to=20u
  let out = strobe * (abs($sig - 0.6) gt 0.01)
  let ts = vecmax(out * t)
  let ts_us = ts*1e6
  echo "settle_us_$sig = $&ts_us"
  if ts > tcm
    let tcm = ts
  end
end
meas tran fin_vicm1 avg vicm1 from=18u to=20u
meas tran fin_vicm2 avg vicm2 from=18u to=20u
meas tran fin_vocm1 avg vocm1 from=18u to=20u
meas tran fin_vocm2 avg vocm2 from=18u to=20u
meas tran vicm1_11us find vicm1 at=11.9u
meas tran vicm2_11us find vicm2 at=11.9u
echo "vicm_int = $&fin_vicm1"
echo "vicm_res = $&fin_vicm2"
echo "vocm_int = $&fin_vocm1"
echo "vocm_res = $&fin_vocm2"
echo "vicm_int_in_reset = $&vicm1_11us"
echo "vicm_res_in_reset = $&vicm2_11us"
meas tran fin_itot avg itot from=18u to=20u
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
.endc
.end
