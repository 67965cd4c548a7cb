* dc: the whole ambrez at transistor level at one DC input, dc_fraction of full scale (a run each:
* -0.5, 0, +0.5), for 128 clock cycles (256 samples) after reset (plan section 7). The post script
* (benches/record.py) prints the mean output level in units of full scale (mean_level), and
* conversion_error_pct = 100 |mean_level - dc_fraction|. The model's side of row 7 is not built yet.
.param dc_fraction=0
.param record=256 n_start=24 n0=26
* RST_INT falls 1.5 ns after instant n_start (47 ns + 50 ns n), in the gap before the next phase;
* 1.25 us of reset lets the CM loops settle from the operating point (about 1 us, doc/failures.md F-22)
.param t_rst={47n+50n*n_start+1.5n}
.param t0={47n+50n*n0}
.include common_top.inc
.include tied_logic.inc
* simulator settings, proven by the step-halving run recorded in doc/numerics.md (design review
* FC-1): KLU (twice as fast as the default solver here, F-5), gear at reltol 1e-3 (trapezoidal rang
* on the switched nodes, F-16), bypass, ngspice's default chgtol (1e-14 C), a 1 ns step ceiling
.options klu method=gear reltol=1e-3 bypass=1
Vip inp0 0 dc {0.9+0.3*dc_fraction}
Vin inn0 0 dc {0.9-0.3*dc_fraction}
Rip inp0 inp 100
Rin inn0 inn 100
.tran 1n {t0+50n*record+30n}
.save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(pw_vdd)
.meas tran p_vdd_w avg v(pw_vdd) from={t0} to={t0+50n*record}
.control
set wr_singlescale
run
wrdata bits.txt v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
* quit: in batch mode ngspice would otherwise run the .tran a second time (doc/failures.md, F-14)
quit
.endc
.end
