* stability: loop gain of the first integrator's and the resonator's ota_fc in their integrating
* phase, differential and common mode, with their switches, caps, CMFB and loads.
*
* Method. Each OTA output is broken by a 0 V source (vx*) between the OTA's output pin (y side)
* and everything that it drives (x side: feedback cap, loads, CMFB sense caps). Two .ac runs per
* mode: a series voltage injection (Tv = -vy/vx) and a shunt current injection into y
* (Ti = -i_driver/i_load); the loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double
* injection, which Tian's method reproduces exactly for a single loop). Differential mode injects
* +1 on P and -1 on N; common mode injects +1 on both, so the CM run holds the whole CM loop
* (sense caps -> CMFB node -> folding sinks -> outputs) and the CM path through the integrating caps.
*
* Operating point. In the integrating phase the OTA inputs and the CMFB node are joined to
* capacitors and gates only: they have no DC path, by design. The deck first runs 3 us of
* transient with the CMFB switching (P1, P2 through 200 ohm, 200 ps edges) and the integrator's
* switches closed as in a transfer; a bench reset switch (a kit NMOS) holds the OTA inputs at VCMI
* for the first 1 us, as RST does in int1, then opens. At the end of a P1 phase (3.045 us) the deck
* reads the charge state: the voltage across each integrating cap (Vout - Vin) and across the
* sense caps (Vocm - VCMFB). For the .ac it puts that voltage, as a DC source in series with
* 1 Gohm, across each of those caps (vbat*, rbat*). At DC this reproduces the transient's settled
* state exactly (the battery is the cap's charge); above a few kHz the 1 Gohm is invisible beside
* the caps it bridges (350 fF: 0.45 kHz; 50 fF sense cap: 3.2 kHz), and the loop's unity-gain
* frequencies are tens of MHz, so the loop gain it reports is that of the real switched circuit
* frozen in its P1 state. The batteries' values are printed. In the transient the batteries hold
* a nominal value through 1 Gohm: at most 0.3 nA, a few fC over the run, against 50-350 fF caps.
*
* dc_gain_db: the OTA's own differential gain vy/(vinp - vinn) at 1 kHz in the voltage-injection
* run (its output pole is near 300 kHz, so 1 kHz is its DC gain at this operating point).

* ---------------------------------------------------------------- supplies and references
vdd vdd 0 {vdd}
vcmi vcmi 0 0.4
vcmo vcmo 0 0.6
vrefp vrefp 0 1.2
vrefn vrefn 0 0.6
* bias current: a high-impedance source, as the IP's IBIAS port gets it
ib vdd ibias 10u
xb ibias vb1 vb2 vb3 vb4 vbref vdd 0 bias_casc

* ---------------------------------------------------------------- clocks (200 ohm, 200 ps edges)
* dc values are the frozen P1 state for the .ac; the pulses run in the transient
vp1 p1s 0 dc {vdd} pulse(0 {vdd} 0 0.2n 0.2n 45.8n 100n)
rp1 p1s p1 200
vp2 p2s 0 dc 0 pulse(0 {vdd} 50n 0.2n 0.2n 45.8n 100n)
rp2 p2s p2 200
* integrator switches: closed as during a transfer (gate high; PMOS gate low)
von ons 0 {vdd}
ron ons on 200
voff offs 0 0
roff offs onb 200
* bench reset of the OTA inputs to VCMI during the first 1 us of the transient (open in the .ac)
vrst rsts 0 dc 0 pulse({vdd} 0 1u 0.2n 0.2n 10u 20u)
rrst rsts rst 200

* ================================================================ first integrator
* sampling caps Cs = 7 x 50 fF per side, bottom plates at VREFP (P) and VREFN (N), 7 unit switches
xcsp bp1 tp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xcsn bn1 tn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xbsp1 vrefp bp1 onb vdd sw_p
xbsp2 vrefp bp1 onb vdd sw_p
xbsp3 vrefp bp1 onb vdd sw_p
xbsp4 vrefp bp1 onb vdd sw_p
xbsp5 vrefp bp1 onb vdd sw_p
xbsp6 vrefp bp1 onb vdd sw_p
xbsp7 vrefp bp1 onb vdd sw_p
xbsn1 vrefn bn1 on 0 sw_n
xbsn2 vrefn bn1 on 0 sw_n
xbsn3 vrefn bn1 on 0 sw_n
xbsn4 vrefn bn1 on 0 sw_n
xbsn5 vrefn bn1 on 0 sw_n
xbsn6 vrefn bn1 on 0 sw_n
xbsn7 vrefn bn1 on 0 sw_n
* top-plate switches into the OTA inputs (sw_n, m=6)
xtsp tp1 inp1 on 0 sw_n m=6
xtsn tn1 inn1 on 0 sw_n m=6
* integrating caps Ci = 350 fF: INN to OUTP, INP to OUTN
xcip inn1 outp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
xcin inp1 outn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7 m=7
* bench reset switches (kit NMOS, off after 1 us)
xrp1 inp1 rst vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xrn1 inn1 rst vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
* the OTA; its output pins are the y side of the break
xo1 inp1 inn1 yp1 yn1 cmfb1 vb1 vb2 vb3 vb4 vdd 0 ota_fc
vxp1 outp1 yp1 dc 0 ac 0
vxn1 outn1 yn1 dc 0 ac 0
iip1 0 yp1 dc 0 ac 0
iin1 0 yn1 dc 0 ac 0
* its CMFB
xc1 outp1 outn1 vcmo vbref cmfb1 p1 p2 vdd 0 cmfb_sc
* output loads per side: resonator sampling cap 100 fF through a switch (its far plate at the
* resonator's top-plate level), seven adders' u1 caps 7 x 20 fF through the tracking switch
* (far plates at the comparators' reset level), and about 20 fF of wire
xlrp1 outp1 lrp1 on 0 sw_n m=2
xlrp2 lrp1 vcmi sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xlrn1 outn1 lrn1 on 0 sw_n m=2
xlrn2 lrn1 vcmi sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xlap1 outp1 lap1 on 0 sw_n m=4
xlap2 lap1 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xlan1 outn1 lan1 on 0 sw_n m=4
xlan2 lan1 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
* estimated wire load (ideal capacitor, an estimate)
cwp1 outp1 0 20f
cwn1 outn1 0 20f
* operating-point holders (see the header): battery across each integrating cap and sense cap
vbatip1 outp1 hip1 dc 0.2
rbatip1 hip1 inn1 1g
vbatin1 outn1 hin1 dc 0.2
rbatin1 hin1 inp1 1g
vbatcp1 outp1 hcp1 dc -0.12
rbatcp1 hcp1 cmfb1 1g
vbatcn1 outn1 hcn1 dc -0.12
rbatcn1 hcn1 cmfb1 1g

* ================================================================ resonator
* input caps Cr = 100 fF; their far plates are driven by the first integrator's output (a low
* impedance: here VCMO) through a switch; top plates into the OTA through a switch
xrsp1 vcmo rbp2 on 0 sw_n m=2
xrsn1 vcmo rbn2 on 0 sw_n m=2
xcrp rbp2 tp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xcrn rbn2 tn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xtsp2 tp2 inp2 on 0 sw_n m=2
xtsn2 tn2 inn2 on 0 sw_n m=2
* the integrating cap of this phase (Ci_a = 100 fF), joined to the output through its phase switch;
* Ci_b (the other phase's) is open and holds its charge
xcip2 inn2 cap2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xcin2 inp2 can2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=2 m=2
xsip2 cap2 outp2 on 0 sw_n m=2
xsin2 can2 outn2 on 0 sw_n m=2
xrp2 inp2 rst vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xrn2 inn2 rst vcmi 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xo2 inp2 inn2 yp2 yn2 cmfb2 vb1 vb2 vb3 vb4 vdd 0 ota_fc
vxp2 outp2 yp2 dc 0 ac 0
vxn2 outn2 yn2 dc 0 ac 0
iip2 0 yp2 dc 0 ac 0
iin2 0 yn2 dc 0 ac 0
xc2 outp2 outn2 vcmo vbref cmfb2 p1 p2 vdd 0 cmfb_sc
* loads: seven adders' u2 caps 7 x 20 fF through the tracking switch, about 20 fF of wire
xlap3 outp2 lap2 on 0 sw_n m=4
xlap4 lap2 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
xlan3 outn2 lan2 on 0 sw_n m=4
xlan4 lan2 vcmi sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=7 m=7
cwp2 outp2 0 20f
cwn2 outn2 0 20f
vbatip2 cap2 hip2 dc 0.2
rbatip2 hip2 inn2 1g
vbatin2 can2 hin2 dc 0.2
rbatin2 hin2 inp2 1g
vbatcp2 outp2 hcp2 dc -0.12
rbatcp2 hcp2 cmfb2 1g
vbatcn2 outn2 hcn2 dc -0.12
rbatcn2 hcn2 cmfb2 1g

.control
set num_threads=1
* ---- 1. transient: the settled charge state at the end of a P1 phase
tran 0.1n 3.045u
let t_ip1 = v(outp1)[length(v(outp1))-1] - v(inn1)[length(v(outp1))-1]
let t_in1 = v(outn1)[length(v(outp1))-1] - v(inp1)[length(v(outp1))-1]
let t_cp1 = v(outp1)[length(v(outp1))-1] - v(cmfb1)[length(v(outp1))-1]
let t_cn1 = v(outn1)[length(v(outp1))-1] - v(cmfb1)[length(v(outp1))-1]
let t_ip2 = v(cap2)[length(v(outp1))-1] - v(inn2)[length(v(outp1))-1]
let t_in2 = v(can2)[length(v(outp1))-1] - v(inp2)[length(v(outp1))-1]
let t_cp2 = v(outp2)[length(v(outp1))-1] - v(cmfb2)[length(v(outp1))-1]
let t_cn2 = v(outn2)[length(v(outp1))-1] - v(cmfb2)[length(v(outp1))-1]
let vocm_int = (v(outp1)[length(v(outp1))-1] + v(outn1)[length(v(outp1))-1])/2
let vocm_res = (v(outp2)[length(v(outp1))-1] + v(outn2)[length(v(outp1))-1])/2
let vicm_int = (v(inp1)[length(v(outp1))-1] + v(inn1)[length(v(outp1))-1])/2
let vicm_res = (v(inp2)[length(v(outp1))-1] + v(inn2)[length(v(outp1))-1])/2
let vcmfb_int = v(cmfb1)[length(v(outp1))-1]
let vcmfb_res = v(cmfb2)[length(v(outp1))-1]
let vbref = v(vbref)[length(v(outp1))-1]
alter vbatip1 dc = $&t_ip1
alter vbatin1 dc = $&t_in1
alter vbatcp1 dc = $&t_cp1
alter vbatcn1 dc = $&t_cn1
alter vbatip2 dc = $&t_ip2
alter vbatin2 dc = $&t_in2
alter vbatcp2 dc = $&t_cp2
alter vbatcn2 dc = $&t_cn2
echo "tran_vocm_int = $&vocm_int"
echo "tran_vocm_res = $&vocm_res"
echo "tran_vicm_int = $&vicm_int"
echo "tran_vicm_res = $&vicm_res"
echo "tran_vcmfb_int = $&vcmfb_int"
echo "tran_vcmfb_res = $&vcmfb_res"
echo "tran_vbref = $&vbref"
echo "bat_ci_int = $&t_ip1"
echo "bat_cs_int = $&t_cp1"

* ---- 2. differential mode: voltage injection, then current injection
alter @vxp1[acmag] = 1
alter @vxn1[acmag] = 1
alter @vxn1[acphase] = 180
alter @vxp2[acmag] = 1
alter @vxn2[acmag] = 1
alter @vxn2[acphase] = 180
ac dec 40 1k 3g
alter @vxp1[acmag] = 0
alter @vxn1[acmag] = 0
alter @vxp2[acmag] = 0
alter @vxn2[acmag] = 0
alter @iip1[acmag] = 1
alter @iin1[acmag] = 1
alter @iin1[acphase] = 180
alter @iip2[acmag] = 1
alter @iin2[acmag] = 1
alter @iin2[acphase] = 180
ac dec 40 1k 3g
* ---- 3. common mode: the same with equal signs
alter @iip1[acmag] = 0
alter @iin1[acmag] = 0
alter @iip2[acmag] = 0
alter @iin2[acmag] = 0
alter @vxp1[acmag] = 1
alter @vxn1[acmag] = 1
alter @vxn1[acphase] = 0
alter @vxp2[acmag] = 1
alter @vxn2[acmag] = 1
alter @vxn2[acphase] = 0
ac dec 40 1k 3g
alter @vxp1[acmag] = 0
alter @vxn1[acmag] = 0
alter @vxp2[acmag] = 0
alter @vxn2[acmag] = 0
alter @iip1[acmag] = 1
alter @iin1[acmag] = 1
alter @iin1[acphase] = 0
alter @iip2[acmag] = 1
alter @iin2[acmag] = 1
alter @iin2[acphase] = 0
ac dec 40 1k 3g

* ---- 4. loop gains. x side: out*, y side: y*; i(vx) flows from x into the source, so the
* current into the load (from y to x) is -i(vx); in the current runs i_driver = i_load - i_inj.
* plots: ac1 DM voltage, ac2 DM current, ac3 CM voltage, ac4 CM current
setplot ac4
let tv_dm1 = -(ac1.v(yp1) - ac1.v(yn1)) / (ac1.v(outp1) - ac1.v(outn1))
let il_dm1 = -(ac2.i(vxp1) - ac2.i(vxn1))
let ti_dm1 = -(il_dm1 - 2) / il_dm1
let t_dm1 = (tv_dm1*ti_dm1 - 1) / (tv_dm1 + ti_dm1 + 2)
let tv_dm2 = -(ac1.v(yp2) - ac1.v(yn2)) / (ac1.v(outp2) - ac1.v(outn2))
let il_dm2 = -(ac2.i(vxp2) - ac2.i(vxn2))
let ti_dm2 = -(il_dm2 - 2) / il_dm2
let t_dm2 = (tv_dm2*ti_dm2 - 1) / (tv_dm2 + ti_dm2 + 2)
let tv_cm1 = -(ac3.v(yp1) + ac3.v(yn1)) / (ac3.v(outp1) + ac3.v(outn1))
let il_cm1 = -(ac4.i(vxp1) + ac4.i(vxn1))
let ti_cm1 = -(il_cm1 - 2) / il_cm1
let t_cm1 = (tv_cm1*ti_cm1 - 1) / (tv_cm1 + ti_cm1 + 2)
let tv_cm2 = -(ac3.v(yp2) + ac3.v(yn2)) / (ac3.v(outp2) + ac3.v(outn2))
let il_cm2 = -(ac4.i(vxp2) + ac4.i(vxn2))
let ti_cm2 = -(il_cm2 - 2) / il_cm2
let t_cm2 = (tv_cm2*ti_cm2 - 1) / (tv_cm2 + ti_cm2 + 2)
let a_ota = (ac1.v(yp1) - ac1.v(yn1)) / (ac1.v(inp1) - ac1.v(inn1))
let db_int = db(t_dm1)
let db_res = db(t_dm2)
let db_cm1 = db(t_cm1)
let db_cm2 = db(t_cm2)
let ph_int = 180/pi*cph(t_dm1)
let ph_res = 180/pi*cph(t_dm2)
let ph_cm1 = 180/pi*cph(t_cm1)
let ph_cm2 = 180/pi*cph(t_cm2)
let db_a = db(a_ota)
meas ac dc_gain_db find db_a at=1k
meas ac t0_int_db find db_int at=1k
meas ac ugb_int when db_int=0
meas ac ph_ugb_int find ph_int when db_int=0
meas ac ugb_res when db_res=0
meas ac ph_ugb_res find ph_res when db_res=0
meas ac ugb_cm_int when db_cm1=0
meas ac ph_ugb_cm_int find ph_cm1 when db_cm1=0
meas ac ugb_cm_res when db_cm2=0
meas ac ph_ugb_cm_res find ph_cm2 when db_cm2=0
meas ac ph0_int find ph_int at=100k
meas ac ph0_res find ph_res at=100k
meas ac ph0_cm1 find ph_cm1 at=100k
meas ac ph0_cm2 find ph_cm2 at=100k
* the loop gain is positive (negative feedback) well inside the loop's band: its phase there
* names the branch of the unwrapped phase, a multiple of 360 degrees
let pm_int_deg = 180 + ph_ugb_int - 360*floor((ph0_int + 180)/360)
let pm_res_deg = 180 + ph_ugb_res - 360*floor((ph0_res + 180)/360)
let pm_cm_int = 180 + ph_ugb_cm_int - 360*floor((ph0_cm1 + 180)/360)
let pm_cm_res = 180 + ph_ugb_cm_res - 360*floor((ph0_cm2 + 180)/360)
let pm_cm_deg = pm_cm_int
if pm_cm_res < pm_cm_int
  let pm_cm_deg = pm_cm_res
end
let ugb_int_mhz = ugb_int/1e6
let ugb_res_mhz = ugb_res/1e6
let ugb_cm_int_mhz = ugb_cm_int/1e6
let ugb_cm_res_mhz = ugb_cm_res/1e6
echo "pm_int_deg = $&pm_int_deg"
echo "pm_res_deg = $&pm_res_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "pm_cm_int_deg = $&pm_cm_int"
echo "pm_cm_res_deg = $&pm_cm_res"
echo "ugb_int_mhz = $&ugb_int_mhz"
echo "ugb_res_mhz = $&ugb_res_mhz"
echo "ugb_cm_int_mhz = $&ugb_cm_int_mhz"
echo "ugb_cm_res_mhz = $&ugb_cm_res_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "ph0_int_deg = $&ph0_int"
echo "ph0_cm_int_deg = $&ph0_cm1"
echo "t0_int_db = $&t0_int_db"
.endc
.end
