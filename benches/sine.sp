* sine: the whole ambrez at transistor level converting a -3 dBFS coherent sine (plan section 7).
* 512 samples, with the tone's bin and phase chosen beforehand from the ideal loop so that its
* 512-sample SNDR lies within 0.3 dB of its 2^14-sample value (design review DR-6; python3 -m
* meas.tone). The record length follows from the measured CPU time (README). The post script
* (benches/record.py) reads the output bits at each sample, writes the record, and prints
* sndr_db, the ideal loop's figure at the same bin and phase (ideal_db), and power_mw: the mean
* over the record of the power delivered by VDD, VREFP, VREFN, VCMO, VCMI and IBIAS.
.param amplitude_dbfs=-3
.param tone_bin=7 tone_phase=0.392699 record=512 n_start=36 n0=38
* Sampling instants at 47 ns + 50 ns n. RST_INT falls 1.5 ns after instant n_start, in the gap before
* the next phase, when no transfer is under way: sample n_start is the first whose transfer reaches
* the integrators (their states are zero until then), so the ideal loop replays the run exactly by
* starting from zero states at sample n_start (design review FC-2). First recorded sample: n0.
* The reset lasts 1.8 us: from the operating point the CM loops need about 1 us to settle, with
* the integrators' outputs shorted in reset (doc/failures.md F-22).
.param t_rst={47n+50n*n_start+1.5n}
.param t0={47n+50n*n0} fin={tone_bin*20e6/record}
.param amp={0.6*pwr(10,amplitude_dbfs/20)}
* x(t) = amp sin(2 pi fin (t - t0) + tone_phase): the phase at the first recorded sample is the chosen one
.param phdeg={(tone_phase-2*3.14159265358979*fin*t0)*180/3.14159265358979}
.include common_top.inc
.include tied_logic.inc
* simulator settings, proven by the step-halving run recorded in doc/numerics.md (design review
* FC-1): KLU (twice as fast as the default solver here, F-5), gear at reltol 1e-3 (trapezoidal rang
* on the switched nodes, F-16), bypass, ngspice's default chgtol (1e-14 C), a 1 ns step ceiling
.options klu method=gear reltol=1e-3 bypass=1
Vip inp0 0 sin(0.9 {amp/2} {fin} 0 0 {phdeg})
Vin inn0 0 sin(0.9 {-amp/2} {fin} 0 0 {phdeg})
Rip inp0 inp 100
Rin inn0 inn 100
.tran 1n {t0+50n*record+30n}
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(pw_vdd) v(pw_vrp) v(pw_vrn) v(pw_vco) v(pw_vci) v(pw_ib)
.meas tran p_vdd_w avg v(pw_vdd) from={t0} to={t0+50n*record}
.meas tran p_vrp_w avg v(pw_vrp) from={t0} to={t0+50n*record}
.meas tran p_vrn_w avg v(pw_vrn) from={t0} to={t0+50n*record}
.meas tran p_vco_w avg v(pw_vco) from={t0} to={t0+50n*record}
.meas tran p_vci_w avg v(pw_vci) from={t0} to={t0+50n*record}
.meas tran p_ib_w avg v(pw_ib) from={t0} to={t0+50n*record}
.control
set wr_singlescale
run
wrdata bits.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
* quit: in batch mode ngspice would otherwise run the .tran a second time (doc/failures.md, F-14)
quit
.endc
.end
