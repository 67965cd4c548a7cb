* switch: on-resistance of each switch cell at the voltages it sees in ambrez (design review DR-2),
* and the first integrator's transfer-path time constant (DR-3). Each switch carries 10 uA from a
* source held at its working voltage; Ron = (V(A) - V(B)) / 10 uA, read near the end of an on-phase
* (the bootstrapped switch needs its clock to charge its capacitor). Working voltages:
*   sw_boot (input): 0.6, 0.9, 1.2 V (full-scale swing about VCM = 0.9 V)
*   sw_n: VCMI 0.4 V, VCMO and VREFN 0.6 V, u1 and u2 up to 0.75 V
*   sw_p: VREFP 1.2 V
* The int1 top-plate switches are the sw_n device at W=4, the share switches at W=8, int1's DAC rail
* switches a PMOS of W=28 at VREFP (seven sw_p widths) and an NMOS of W=7 at VREFN (seven sw_n widths):
* their resistance is the unit's divided by the width ratio (same device, same L).
* transfer_rc_ns = (Ron(top, W=4, at VCMI) + Ron(worst DAC unit switch) / 7 + Ron(its rail switch)) x 350 fF:
* the seven units each have their own bottom-plate switch into 50 fF, and each path and side's units reach
* VREFP (VREFN) through one rail switch that carries all seven.
.param ion=10u
Vsup vdd 0 {vdd}
Ven en0 0 pulse(0 {vdd} 10n 0.2n 0.2n 39.6n 100n)
Ren en0 en 200
Venb enb0 0 pulse({vdd} 0 10n 0.2n 0.2n 39.6n 100n)
Renb enb0 enb 200
* bootstrapped (input): each carries 10 uA into 350 fF, the load of one int1 path's seven units
Vb0 ba0 0 dc 0.6
xb0 ba0 bb0 en enb bg0 bw0 vdd 0 sw_boot
Cb0 bb0 0 350f
Ib0 bb0 0 {ion}
Vb1 ba1 0 dc 0.9
xb1 ba1 bb1 en enb bg1 bw1 vdd 0 sw_boot
Cb1 bb1 0 350f
Ib1 bb1 0 {ion}
Vb2 ba2 0 dc 1.2
xb2 ba2 bb2 en enb bg2 bw2 vdd 0 sw_boot
Cb2 bb2 0 350f
Ib2 bb2 0 {ion}
* sw_n units at VCMI, VCMO/VREFN and the top of u1's swing
Vn0 na0 0 dc 0.4
xn0 na0 nb0 en 0 sw_n
Cn0 nb0 0 50f
In0 nb0 0 {ion}
Vn1 na1 0 dc 0.6
xn1 na1 nb1 en 0 sw_n
Cn1 nb1 0 50f
In1 nb1 0 {ion}
Vn2 na2 0 dc 0.75
xn2 na2 nb2 en 0 sw_n
Cn2 nb2 0 50f
In2 nb2 0 {ion}
* sw_p unit at VREFP
Vp0 pa0 0 dc 1.2
xp0 pa0 pb0 enb vdd sw_p
Cp0 pb0 0 50f
Ip0 pb0 0 {ion}
.meas tran ron_boot_0_ohm find par('(v(ba0)-v(bb0))/ion') at=48n
.meas tran ron_boot_1_ohm find par('(v(ba1)-v(bb1))/ion') at=48n
.meas tran ron_boot_2_ohm find par('(v(ba2)-v(bb2))/ion') at=48n
.meas tran ron_n_0_ohm find par('(v(na0)-v(nb0))/ion') at=48n
.meas tran ron_n_1_ohm find par('(v(na1)-v(nb1))/ion') at=48n
.meas tran ron_n_2_ohm find par('(v(na2)-v(nb2))/ion') at=48n
.meas tran ron_p_vrefp_ohm find par('(v(pa0)-v(pb0))/ion') at=48n
* worst of each kind, and the transfer path's time constant (DR-3: at most 1 ns)
.meas tran ron_boot_max_ohm param='max(max(ron_boot_0_ohm, ron_boot_1_ohm), ron_boot_2_ohm)'
.meas tran ron_boot_min_ohm param='min(min(ron_boot_0_ohm, ron_boot_1_ohm), ron_boot_2_ohm)'
.meas tran ron_n_max_ohm param='max(max(ron_n_0_ohm, ron_n_1_ohm), ron_n_2_ohm)'
.meas tran transfer_rc_ns param='(ron_n_0_ohm/4 + 2*max(ron_n_1_ohm, ron_p_vrefp_ohm)/7)*350e-15*1e9'
.tran 0.1n 50n
.end
