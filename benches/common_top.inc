* The bench around the whole ambrez (included by sine.sp, dc.sp and powerup.py's deck): supply,
* references, bias, phases, the loads on DOUT and the power measures. The instance of ambrez and
* what drives its calibration inputs are each deck's own: tied_logic.inc (sine, dc) or the logic
* in co-simulation (powerup). Every source drives the IP through a real impedance
* with real edges: phases through 200 ohm with 200 ps edges; references through 10 ohm; IBIAS
* 10 uA from a current source (a high-impedance source, as the receiver's bias block).
* P1 rises at 0 and falls at 46 ns, P1D 1/47, P2 50/96, P2D 51/97: sampling instants at
* 47 + 50 n ns (P1D and P2D falling).
.include ../spice/ambrez.spice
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
* each DOUT bit loaded by the receiver's logic: a kit flip-flop's input, about 2 fF
cl0 d0 0 2f
cl1 d1 0 2f
cl2 d2 0 2f
cl3 d3 0 2f
cl4 d4 0 2f
cl5 d5 0 2f
cl6 d6 0 2f
* power delivered by each source (bench measurement elements)
Bp1 pw_vdd 0 v=-v(vdd)*i(vsup)
Bp2 pw_vrp 0 v=-v(vrp0)*i(vrp)
Bp3 pw_vrn 0 v=-v(vrn0)*i(vrn)
Bp4 pw_vco 0 v=-v(vco0)*i(vco)
Bp5 pw_vci 0 v=-v(vci0)*i(vci)
Bp6 pw_ib 0 v=v(ibias)*10u
