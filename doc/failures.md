# Design failures

Each failure met while designing ambrez, with its cause and its fix. Figures name the run that
showed them (`signoff sim signoff/ambrez.toml BENCH --corner C` unless said otherwise).

## F-1: ngspice stops on `m=` on the project's own subcircuits
- Seen: the first whole-modulator deck stopped with "too few nodes" on the quantizer's instance,
  and a one-line reduction with "Too few parameters for subcircuit type adder_sw".
- Cause: in ngspice 45, an instance of a parameterless subcircuit with `m=N`, itself inside a
  parameterless subcircuit, breaks the expansion of the enclosing instance. (Kit devices, whose
  subcircuits take parameters, are not affected.)
- Fix: no `m=` on the project's cells. A switch wider than the unit is one kit device of the width
  it needs (cheaper to simulate than N copies, too).

## F-2: comparators fired while the adders were still sharing
- Seen: clkgen's first cut, at slow_hot: SHARE, from a nor2_2 into about 70 fF of switch gates,
  took 1 ns to rise; the x net had moved only a fifth of its way to VCMO when LATCH rose.
- Cause: a weak gate driving the share switches, and share switches too small (W=4).
- Fix: SHARE buffered by buf_12, share switches W=8, LATCH two dlygate4sd1 after SHARE: the net is
  within 0.8 mV of VCMO when LATCH rises at slow_hot.

## F-3: the PMOS reference switch was four times weaker than planned
- Seen: `switch` at slow_cold: sw_p (W=2) at VREFP measured 10.9 kohm (planned about 2 kohm).
- Cause: at ss and -40 C the PMOS threshold leaves little overdrive at Vsg = 1.2 V.
- Fix: sw_p W=4: 4.7 kohm, 0.23 ns with a 50 fF unit; the transfer path's R.C is 0.36 ns.

## F-4: the first integrator's outputs ran to the rail after reset
- Seen: the first `int1_settle` (reset 300 ns) at tt: both outputs rose together to 1.79 V after
  reset release, and the step came out 0.38 V instead of 0.6 V.
- Cause: the switched-capacitor CMFB node has no DC path, so it starts wherever the operating point
  leaves it (0.27 V here, the folding sinks off), and its refresh capacitors (27 fF) move it by about
  1% a half period against the sink gates' 2 pF: several microseconds to settle.
- Fix: RST also holds each CMFB node at VBREF (one NMOS, in int1 and res2), so the CM loop leaves
  reset settled; the step is then 0.5985 V and settles in 17.0 ns at tt.

## F-5: a clock cycle of the whole modulator cost five times the plan's estimate
- Seen: the first whole-modulator deck took 134 s a cycle; 75 s with a 1-cycle run on SPARSE,
  41 s with KLU (`.options klu`), 12 to 13 s with KLU and a 1 ns print step.
- Cause: a 0.1 ns print step caps ngspice's time step, giving about 1,100 points a cycle; ngspice's
  default SPARSE solver is twice as slow as KLU on this netlist.
- Fix: KLU and a 1 ns step in the long decks (about 330 points and 1,600 iterations a cycle). The
  remaining cost is the device count (about 2,000 MOSFETs with the kit's standard cells); the
  record lengths follow from it (README).

## F-6: the OTA's gain and swing at slow_hot (ota_fc, bias_casc)
- Seen: first cuts gave 38 dB (folding node in triode: the VB3 diode put it at 0.10-0.14 V, under the
  sinks' Vdsat), then 46.5 dB (short input pair, sinks and cascodes), a 44 MHz loop at 160 uA, and a
  swing of only +-0.30 V (the NMOS cascode in triode below 0.45 V out). Regular pfet_01v8 needed
  Vsg 1.4 V at 5 uA/um, leaving no headroom at 1.62 V.
- Fix: VB3 diode W=1 L=2.5 (folding node 0.17-0.23 V); input L=0.5, sinks and PMOS sources L=2, NMOS
  cascode L=0.7; the OTA scaled to 200 uA; sinks twice as wide; every PMOS LVT. `stability` at
  slow_hot: 58.9 dB, 52 MHz loop unity gain, 87.6 deg; swing +-0.40 V (a development bench).

## F-7: the start-up bench's own slips (benches/startup.sp)
- Seen: the reset switches' ports out of order (sw_n is A B EN VSS), `>` in an ngspice `let` taken as
  output redirection, and supply currents judged on every sample, where each half period's
  switching kicks exceed 1%.
- Fix: ports in order, `gt` for the comparison, and the currents and CMs judged in the quiet 2 ns
  before each sampling instant.

## F-8: the trim's unit capacitor (trim4, comp_sa)
- Seen: with the least MIM unit (1 um, 2.6 fF) the trim step came out 17-24 mV: the input pair must
  stay small for the adder's attenuation and the decision time.
- Fix: each trim unit is a switched PMOS gate capacitor (W=0.42 L=0.15, about 0.5 fF), a kit device;
  the kit's MIM has no unit that small. Open: the step is 4.59 mV at slow_cold but 7.2 to 8.0 mV at
  the other corners (it follows the input pair's overdrive), so the residual can reach +-4 mV there
  (signoff/pending).

## F-9: the comparator's offset followed its last decision (comp_sa)
- Seen: a NOR SR latch straight on the StrongARM's outputs loaded them unequally, for 3-10 mV of
  offset that depended on the previous decision; a W=4 L=0.35 input pair gave 12 mV sigma.
- Fix: equal inverters, then a NAND latch; a W=6 L=0.5 pair and wider latch devices: about 8 mV
  sigma at slow_cold (8 seeds, comparator alone).

## F-10: calibration ran with the adder's short too weak (adder)
- Seen: the W=0.5 CAL switch left 16 mV between the top plates at LATCH at slow_hot, so the search
  ran biased; the trim bench's `cal_disagree` figure caught it.
- Fix: W=3; the bench reads at most 0.003 mV across it.

## F-11: the trim bench's decisions and its simulator tolerance (benches/trim.py)
- Seen: at reltol 1e-3 the floating top plates moved by 0.8 mV; at 1e-4, fast_cold decisions were
  non-monotonic within about +-1 mV. A `.noise` with LATCH held at DC read 6.9 mV (the comparator
  latches at DC).
- Fix: reltol 1e-4 (slow_cold and slow_hot consistent to 0.02 mV; fast_cold open); the noise is a
  `.noise` of the input device at its integration bias, and says that it is an estimate.

## F-12: the calibration logic's benches and flow (tb/, flow/)
- Seen: every output X with RST_N low from time 0 (the reset reacts to an edge); gate-level outputs X
  1 ns after RST_N fell (three cells of 1 ns unit delay); the flow's violation count read from a log
  line that ends in a period; no 6_final.sdc without the GDS step.
- Fix: power-up modelled as RST_N X then low; gates checked 10 ns after; violations read from the
  router's metrics JSON; the project's SDC read back for timing.

## F-13: the cal bench took 43 minutes a corner (benches/cal.py)
- Seen: 34 s of CPU a cycle for the full quantizer in co-simulation, and bisections through the
  shared quantizer costing 8 cycles a step.
- Fix: one slice a comparator for the bisections (seven advance per deck), KLU, and RST_N released
  at 0.5 us (the quantizer has no bias or CM loop to settle).

## F-14: every long deck ran its transient twice
- Seen: the first sine run wrote its record at 18:55 and was still computing 20 minutes later; the
  slow_cold DC runs hit their 60-minute limit after writing their results.
- Cause: in batch mode ngspice runs the netlist's `.tran` again after a `.control` block that has
  already run it.
- Fix: `quit` at the end of those control blocks (sine, dc, int1_settle); the figures come from the
  first run, as before.

## F-15: the comparators decided against their inputs in the whole modulator
- Seen: the first 512-sample sine at tt gave 37.27 dB against the ideal loop's 41.86 dB at the same
  tone, with three times as many extreme codes. A 64-sample rerun with the adders' outputs saved
  showed comparator 6 deciding high with -6 to -9 mV at its input, and comparator 3 low with
  +5 mV; the adders' thresholds themselves were right (+-0.52 V for m = +-3).
- Cause: clkgen's LATCH rose only about 0.45 ns after SHARE at tt, while the top plates were still
  moving, and TOP reset the top plates from P2's rise while the comparators could still be deciding.
  The trim bench, driving the phases itself with 0.6 ns between SHARE and LATCH, had not shown it.
- Tried (attempt 1 of 3 on the SNDR row): LATCH four delay gates after SHARE (0.64 ns at tt, 1.0 ns at
  slow_hot), and TOP = P1.P1D + P2.P2D, so the top plates are held again only from P2D (P1D); the
  trim bench's phases follow.
- Result: not mended. The 512-sample sine at tt gave 37.09 dB with 72 thermometer bubbles (the
  first run had none). The cause is still open: the next step is to probe each comparator's inputs
  and outputs through a decision in the whole quantizer (kickback onto the floating top plates,
  about 170 mV differential as the latch regenerates, and the shared LATCH and TOP edges), against
  the trim bench, where the same comparator decides within 1 mV.
- A lead, from that run's output bits: 71 of the 72 bubbles follow the sampling instants at the end
  of P1, none is mid-level when read, and the most frequent are comparator 0 low under 1 high and
  5 low under 6 high. What differs between the two half periods has to be found (the phases' own
  buffers, and which path's transfer and which resonator capacitor start as the comparators decide).

## F-16: the bubbles of F-15 were the solver's (design review FC-1)
- Seen: the review of the first cut ran one 32-cycle window of the sine deck three ways:
  trapezoidal at reltol 3e-3 gave 8 bubbles and 26 decisions against inputs above 2 mV; gear at
  reltol 1e-3 gave none.
- Cause: ngspice's trapezoidal rule rings on the stiff switched nodes (threshold nets, LATCH) at a
  loose tolerance, and the latches regenerated on the ringing. F-15's two changes chased this.
- Fix: the long decks use gear at reltol 1e-3 under a 1 ns step ceiling, chosen by a recorded
  step-halving run of the sine deck's window (benches/numerics.py, doc/numerics.md). On the first
  cut, that run at tt over 40 samples (280 decisions) changed no decision when step and tolerance
  were halved; gear at reltol 2e-3 changed 20.

## F-17: the SNDR row was compared with an ideal loop from the wrong start (FC-2)
- Seen: replayed from the bench's own start (reset, then 16 samples of warm-up), the ideal loop
  gives 37.60 dB at the first cut's tone, not the 41.86 dB printed beside the transistor figure.
- Cause: record.py ran the ideal loop from a zero state at the record's first sample; a
  512-sample record moves by about +-2 dB with the loop's start.
- Fix: RST_INT falls in the gap after sampling instant 8, so that sample is the first whose
  transfer reaches the integrators, and the ideal loop replays the run from zero states there
  (meas/loop.py replay); tests/test_record.py holds a record of the ideal loop to its figure.

## F-18: int1's and res2's phase buffers drove their own inputs (FC-3)
- Seen: at the first cut's operating point RST_INT sat at 0.79 V inside int1.
- Cause: SPICE names are case-insensitive: `xbp1 P1 ... p1 buf_4` ties the buffer's output net p1
  to its input port P1, so every switch ran on the bench's raw phases with the buffers fighting
  the 200 ohm drivers.
- Fix: the phase buffers moved to clkgen, which gives int1 and res2 distinct buffered phases; the
  build runs mk/netnames.py, which fails on any two net names of a cell that differ only in case.

## F-19: the power figure hid a sign slip (FC-7)
- Seen: benches/record.py clamped each source's power at zero, so a VDD measured with the wrong
  sign read 0 mW and passed the 6 mW row.
- Fix: the signed sum of every source; a VDD that delivers no power fails the run; the
  calibration logic's power is added as a stated estimate (0.06 mW).

## F-20: the bootstrapped switch overstressed its devices (FC-10)
- Seen: about 2.4 to 2.6 V across XM3's gate oxide and XM7's drain-source at tt, 3 V at fast_cold.
- Cause: M3's gate was held at VSS while the boost capacitor's top plate sat at the input plus
  0.85 VDD, and the boosted NMOS had their bodies at VSS.
- Fix: M3's gate goes to the capacitor's bottom plate (W); the boosted NMOS sit in an isolated
  p-well tied to W, M5 in its own on NX. Then W dipped -0.36 V at turn-on (fixed with M2B on a
  late-falling ENBD) and -0.29 V at turn-off (M2 on ENB, W=4); an L=1 delay device kicked ENBD to
  -0.54 V (L=0.3 and CD); M6's channel charge kicked G down (W=1.5). Left: at fast_cold the gate
  dips 0.06 V below ground at turn-on, so M1 sees 2.04 V against the supply's maximum of 1.98 V,
  and a kit buffer's output itself overshoots the rail by about 0.05 V (signoff/pending).
- Attempt 2 (a scratch clone, not applied): the gate G floats for about 80 ps at turn-on, between
  ENB's fall (an inverter) and EN's rise (a buffer); M6's channel charge, ENB's kick through M5
  and NP's fall through M3's and M7's overlaps take it to -0.063 V at 101.21 ns (fast_cold). An
  NMOS from G to W with its gate on NP (W=1.5, in W's well) holding G until NP falls, and M8 at
  W=0.42, brought the dip to -0.019 V, with DRC and LVS of the drawn int1 clean, the switch's
  R.C and the settling unchanged; but the judged figure only went from 2.043 to 2.040 V: at
  fast_cold the stress bench's kit buffers driving PH1D and PH2D (buf_4) overshoot to 2.037 V
  as they fall and its inverters to 2.010 V, and every gate on those pins sees it to VSS; ENBD
  dips to -0.031 V at each turn-off (2.011 V on M9). Not applied: six more devices, slow_cold
  up from 1.81 to 1.83 V, and no change in the figure. Next: the stress bench drives the phases
  with buf_4 and inv_2 where clkgen uses buf_2 and inv_1; drive it from clkgen itself, then
  judge what is left of the kit cells' own overshoot.
- A scratch run of the stress bench with clkgen's drivers on PH1D, PH2D, PH1DB, PH2DB (buf_2,
  inv_1, clkgen's wire loads and res2's gates as 15 fF; the circuit of commit dcf5dcb, without
  attempt 2's device): 2.032 V at fast_cold, the worst pair xsbn's M1 g-s (the gate's dip at
  turn-on); no pair on a phase pin is worse. So attempt 3 is the bench driven as clkgen drives,
  with attempt 2's device, and ENBD's dip at turn-off (2.011 V) mended.
- Attempt 3 (applied). The stress bench drives int1 from clkgen itself (buf_2 on PH1D and PH2D,
  inv_1 on PH1DB and PH2DB, clkgen's wire loads; res2's and the quantizer's gates lumped), with
  attempt 2's M11 and M8: 1.9985 V at fast_cold, worst xsap's M9 g-s (PH1D 18 mV below VSS as it
  starts to rise). ENBD's cause: an inverter on EN (M9, M10 at L=0.3) whose gates coupled EN's edges
  into it: 13 mV below VSS at turn-off (M9 d-s 1.994 V) and 6 mV above VDD at turn-on (M2B g-s).
  Fix: ENBD no longer hangs on EN. M12 (LVT, W=1), a follower of ENB, lifts it at turn-off and holds
  it at ENB - Vt while off (1.44 V at fast_cold, 0.95 V at slow_cold); M10 (L=0.15) pulls it down
  from NX, so M2B lets W go once G is up; M9 is gone. ENBD stays within -0.04 mV and 1.44 V at
  fast_cold; W's dip at turn-on went from -30 to -20 mV (fast_cold) and from -130 to -37 mV
  (slow_cold); G reaches 2 V 0.1 ns later (scratch runs of the bench's deck, every node saved).
  Tried and dropped: an ENB-gated dummy on ENBD, or M12 with M10 still on EN, lifted ENBD while EN
  was high and kicked EN (a phase pin) up through M10's gate; M10 at L=0.15 with CD at 60 fF only
  halved the dip.
- Figures (`signoff sim signoff/ambrez.toml stress --corner C`): 1.831 (tt), 1.654 (slow_hot), 1.656
  (slow_cold), 2.005 V (fast_cold), still a miss. The worst pair is now a phase pin itself: xsbp's
  M8 g-b, PH2D at 2.005 V as clkgen's buf_2 starts to pull it down (its first stage kicking the
  output through the output stage's gate-drain capacitance); at a 10 ps step over 0-260 ns (scratch
  ngspice run of the same deck) PH1D and PH2D peak at 2.009 V and dip to -0.020 V, so the bench's
  own step reads these 30 ps spikes about 4 mV low. What the switch makes itself (vmax_inner_v):
  1.996 V, M5's g-s, as NX and G dip 16 and 13 mV when ENB falls at turn-on (M6's channel charge; G
  is then held only through M5, M11 and M2B). Switch bench at slow_cold: Ron 0.50-0.51 kohm
  (0.49-0.50 before, +5 ohm of it from M11's junction on G), transfer R.C 0.59 ns as before; int1's
  DRC and LVS clean.
- Open, after three attempts: at fast_cold the limit equals VDD, and every gate on a clocked pin
  sees the kit cells' own overshoot beyond the rails against its other terminal on the opposite rail
  (M2, M6, M8, M12 here, and any kit gate on those pins): no change inside sw_boot reaches it. Not
  tried: other phase drivers in clkgen.

## F-21: the deep n-well junction stopped the transient
- Seen: with the isolated p-wells' diode to the deep n-well (kit model diode_pw2dn, about 30 fF)
  in sw_boot, ngspice stopped with "timestep too small".
- Fix: left out of the schematic; the layout's extraction is to add that junction.

## F-22: a common-mode step at the integrators' reset release
- Seen: at RST_INT's release both OTAs' output CMs stepped 32 to 36 mV for about 0.2 us
  (start-up settle 14.19 us).
- Cause: RST held each CMFB node at VBREF, 3.5 mV from the level the CM loop itself settles to,
  and the loop moves that node's 2 pF only through its 50 fF sense capacitors.
- Fix: RST shorts each OTA's outputs to each other (and its summing nodes to VCMI) and leaves the
  CM loop running; from the operating point the loops need about 1 us, so the benches held reset
  1.8 us. To save CI's time the dc deck holds it 1.25 us (n_start 24; CI's 12 dc runs of commit
  9e7cdd6 within 0.22%). The sine deck did too in that run and gave 38.72 dB; at 1.8 us `signoff sim`
  gave 42.56 dB on the same circuit (commit eaffb21) and 38.52 dB on commit 9bf4dc1's (before the
  switch's attempt 3), so the 512-sample figure scatters by several dB with small changes and the
  reset's share in the drop is not established; the sine deck is back at 1.8 us (n_start 36).

## F-23: the stability and int1_settle benches' own slips
- Seen: the second `.ac` of the stability bench returned nan at every node; int1_settle with codes
  3, 4 alternating left u1 a mean on each path and ran res2 to its rail.
- Fix: `reset` before each `.ac`; the code sequence 3, 4, 4, 3.

## F-24: the new trim's bisection needed reltol 1e-4, and its carry was 1.37 steps (trim4, adder_sw)
- Seen: the trim-step bisection at reltol 1e-3 gave bit weights of 0.91 to 1.18 steps and a step
  the wrong way between codes 1 and 2 (the floating top plates lose about 1 mV of charge, more than
  the 0.13 mV resolved: F-11 again); with minimum trim drivers the 7 -> 8 step was 1.37 steps at tt.
- Cause of the carry: as LATB falls, the comparator's tail lifts the top plates' common mode by
  about 180 mV; every trim bottom plate bounces with it and recovers through its own driver, and
  the selected, unselected, shared and static plates had time constants from 0 to 60 ps.
- Fix: benches/trimstep.sp at reltol 1e-4; driver widths in proportion to each bit's units, RT's
  NMOS W=16: carry 1.00 (tt), 1.07 (slow_hot), 1.17 (slow_cold), 1.00 (fast_cold) steps
  (`signoff sim signoff/ambrez.toml trimstep --corner C`, the quantizer as first delivered). Open:
  1.17 at slow_cold.

## F-25: the comparators' decisions overlapped int1's phase edges (clkgen)
- Seen: in the timing bench at tt, with LATCH four delay stages after SHARE, comparator 3's decision
  on +-1 mV depended on the previous sample.
- Cause: LATB fell 1.7 ns (tt) to 2.3 ns (slow_hot) after the sampling instant, so decisions were
  still running when PH2 (PH1) rose about 3.3 ns after it, and int1's switches kicked the
  references that the trim's plates sit on.
- Fix: a shorter chain (no delay gate before SHARE; the adders sample when TOP opens). Open: at
  slow_cold a 1 mV decision still ends about 0.2 ns after PH rises, and in calibration mode LATB
  falls about 0.6 ns later than in conversion.

## F-26: calibration saw residues that conversion does not (clkgen, adder_sw, trim4)
- Seen (cal and trim benches, slow_cold): the calibration short opened one buffer after SHARE,
  while RH was still at 0.89 V on its way to 0.6 V: about -72 mV left on comparator 6's plates, a
  residue of about -10.6 mV per Delta of threshold, and every search ran to code 15; the trim's
  charge was still arriving as LATB fell (SHT's 1.5 ns edge from a nor2_4 into about 200 fF), and
  the sharing pulled the selected trim plates and RT about 40 mV low through a W=0.42 PMOS.
- Fix: the short opens two stages after SHARE, RH/RL share switches W=16; SHT = SHARE and not CALS
  through a buf_16, LATB waits for it; the trim PMOS scaled with its bit, RT's PMOS W=16. The
  calibration-mode residue at x = 0 is 0.12 mV (slow_hot) and 0.09 mV (slow_cold) (`timing`). Open:
  with x at +-0.5 of full scale during calibration it is 0.88 and 0.32 mV: the x nets are not
  settled when the short opens.

## F-27: the layout script's traps (layout/int1.tcl)
- The kit's device generators in batch mode, with no box or under `units microns`, drew devices
  with their terminals shorted: internal units, a box at the origin, defaults merged and the
  generator's own check run first.
- `save dir/name` renamed the cell to the path; `getcell` places a cell by its bounding-box corner;
  narrow single fingers got gate contacts at both ends with the source shorted to the gate (`botc
  0`); a Tcl proc named `port` replaced Magic's own command; device cells made after `load int1`
  took the rest of the drawing.
- capm.11 sets the array's pitch (8.8 x 8.45 um); a MIM's top-plate stub must overlap the
  generator's contact area; deep n-wells 6.3 um apart and 4.5 um from other n-wells.
- Three shorts passed DRC and only LVS found them (a supply via stack on an inverter's output, a
  mirrored CMFB half reaching into the bank, one phase's m4 drop crossing the other's line); the
  first m5 crossing coupled 10 fF into path A's top plate and was moved over the channel.
- Open: Magic extracts no isolated p-well to deep n-well junction, so the extracted int1 has the
  p-wells' bulk nodes without their diodes; with it, the whole modulator's operating point fails
  and becomes a transient one, and its runs cost about 60% more CPU a cycle (signoff/pending).

## F-28: calibration ran on stale decisions at the cold corners (clkgen)
- Seen (trim bench, slow_cold, six mismatch seeds): the search's votes did not follow the offset
  that conversion showed (searches ended at codes 7 or 8 whatever the offset; residuals up to
  10 mV, up to 45 mV with the adders' capacitors made ideal in a scratch copy). The decisions'
  log showed a comparator calling 1 at -43 mV on its plates in calibration, and 0 at the same
  input in conversion, and a vote of 0 at +18.5 mV right after a 0.
- Cause: in calibration the chain to LATB is three stages longer (CALS, SHT, shtd): LATB fell
  3.4 ns after the sampling instant and rose with gap's end 1.1 ns later. At slow_cold the
  comparator's drains had not resolved when it was reset (waveforms: XP 1.35 V, XN 1.43 V at
  1.0 ns, reset at 1.2 ns), so its output latch kept the last decision. In conversion the window
  is about 2 ns.
- Fix: in calibration the window stays open until P1 rises (gx = gap | CAL.!P1, an inv_1 and an
  a21o_1 in clkgen): one decision a period, at P1D's fall, the one that CLK samples 75 ns into
  the period; none at P2D's fall, which the logic never sampled. The trim bench makes the
  calibration decisions at P1D's fall only (an idle half period before each that would fall at
  P2D's), and the timing bench reads the calibration residue at P1D's falls. After it the same
  six seeds' calibration-mode and conversion trip points agree (sample 1: between 8.0 and 13.8 mV
  in calibration, 10.3 mV in conversion).

## F-29: the timing bench's bisection contradicted itself at tt
- Seen (CI, tt): the trip point was bracketed at 0.375 to 0.5 mV, then the comparator did not go
  high at +1.4 mV, D3 never rose and every measure after it failed.
- Cause: ngspice's default chgtol (1e-14 C, a 10 fF node's charge at 1 V) leaves errors near
  1 mV on the floating top plates, as the trim bench had found.
- Fix: chgtol 1e-16 in benches/timing.sp, as in the trim and cal benches; at tt the margin is
  then 2.70 ns and the four decisions land as set.

## F-30: the comparator's noise estimate was four times too high
- Seen (trim bench, slow_cold): noise_mv 1.5 to 2.4 mV against a 5.3 mV trim step; with three
  votes the searches missed by a code in three of six seeds once F-28 was mended.
- Cause: the estimate took the input device's .noise at its bias averaged over the integration
  window, which begins as the tail turns on: at that averaged bias the device is near threshold,
  and its gm is a small fraction of its mean over the window.
- Fix: the device's gm (.op) and gate-referred density (.noise) at eight instants along its bias
  path, and sigma^2 = sum S gm^2 dt / (sum gm dt)^2 (the two drains' noise charge against the
  signal's charge; it is S / t_int at a constant bias, as before). noise_mv is then 0.44 to
  0.49 mV on the same seeds, still an estimate.

## F-31: the calibration's quantization left too little of the offset row (adder)
- Seen (trim bench, slow_cold, 100 seeds, after F-28 and F-30): 96 of 100 within +-3 mV, every miss
  at about -3.3 mV; the residuals spread over one trim step (-3.3 to +2.7 mV, 5.34 mV a step). The
  cal bench at fast_cold (seed 1104) left comparator 6 at +3 to +4 mV.
- Cause: with HALF the search leaves the comparator within half a step, 2.5 to 2.7 mV at 5.05 to
  5.34 mV a step, so 0.3 to 0.5 mV of the 3 mV row was left for three things that the shorted
  inputs cannot see or decide: the adder's threshold error (its MIM units' mismatch, 2.8% over the
  square root of a unit's area, on the threshold units against the x units: the conversion-mode
  plate difference at x = 3 Delta moved by about +-0.3 mV from seed to seed against the
  calibration-mode one), the comparator's noise (0.46 mV rms, an estimate), and a calibration-mode
  trip point about 0.5 mV from the conversion one in the shared quantizer (cal bench, fast_cold,
  comparator 6: 1 at -2.93 mV in calibration, 0 at -2.92 mV in conversion).
- Fix: six MIM units from each top plate to VSS (17 fF a plate): the step is 4.45 to 4.70 mV at
  the four corners (the project's band is 4.3 to 5.5), the range +35.6 / -31.2 mV at its smallest
  (rows at +-30), half a step 2.2 to 2.35 mV; the adder's attenuation falls from about 0.19 to
  0.17 (the plan aimed at 1/6.2). Then (`signoff sim ... trim --corner slow_cold --samples 100`,
  commit d4bc225) 100 of 100 within +-3 mV, residuals -2.53 to +2.53 mV, 77 within the +-2 mV
  stretch; the cal bench within 1.51 (tt), 1.75 (slow_hot), 1.75 (slow_cold) and 2.50 mV
  (fast_cold), 30 cycles at each.

## F-32: the model bench's own slips (benches/model.py)
- Seen, in its first runs at tt: the feedback factor read 0.35 (a summing-node parasitic of 306 fF);
  the trim step 0.62 mV; the OTA's loop gain 7% off the stability bench's in a run by hand; the
  ideal model and meas/loop.py parted after about 200 samples at a DC input of 0.5; and one
  record's SNDR moved by 0.27 dB (standard deviation, 8 pairs of tone phase and noise seeds) with
  nothing but its phase and seeds, against the 0.5 dB of row 5.
- Causes: beta was taken as |T / A|, the double-injection loop gain over the OTA's gain from the
  voltage-injection run, whose load differs (the OTA's output impedance against its load: Tv reads
  high above 100 kHz), where the summing nodes against the outputs in that same run are beta;
  the trim's vpp units were counted as m times the kit's `mult`, which only scales the kit's
  mismatch draw (8 x 8 units for 8); ngspice ran without signoff's start-up file
  (ngbehavior=hsa), which changes how the kit's models read; at 0.5 the sums land exactly on a
  threshold (the second sample's is 4/7), and the model's sum over seven units rounds otherwise
  than the loop's one sum; and the modulator is chaotic: any change of the input or the noise
  gives another quantization sequence.
- Fixes: beta from the voltage-injection run's summing nodes (0.42 at tt, Cp 134 fF); m alone
  (step 4.99 mV at tt); the bench fails without SPICE_USERINIT_DIR's .spiceinit; the test of the
  ideal model at DC takes 0.4321 and compares its first 150 codes and its mean; sndr_db and
  mismatch_loss_db are means over six pairs of records, with the loss's standard error printed
  beside it.

## F-33: the drawn int1's dummies floated; the whole modulator's operating point failed on its extraction
- Seen: with int1's C extraction (a short dc deck at tt) the operating point hit a singular matrix
  at a dummy unit's net; gmin and source stepping failed and a transient operating point took over
  (529 s of analysis against 148 s, 386 s of it in the failed operating point). int1_settle on the
  extraction did the same and still printed a figure, so the settling figures of signoff/int1.toml
  before this fix came from a failed operating point.
- Cause: the 38 dummy MIM units had their two plates joined but tied to nothing: 38 nets with only
  capacitors on them and no DC path. Not the isolated p-wells: W and NX are tapped and driven, and
  Magic gives their junction to the deep n-well as a linear capacitance (120 aF/um2).
- Fix: layout/int1.tcl ties the ring of dummies to VSS (m4 bars along the bottom and top rows and
  the left column, m5 over the right column, a via4 to the VSS line at y 40.4). DRC 0, LVS match,
  area unchanged; the operating point converges by dynamic gmin stepping, as on the schematic.
  Settling on the extraction (scratch runs of the short-deck study, 2026-12-22): 25.24 (tt),
  31.98 (slow_hot), 27.10 (slow_cold), 19.98 ns (fast_cold).
- F-21's cause, found on the way: the kit's diode_pw2dn model writes rs = 900e-12, which ngspice
  divides by the instance's area in um2 (2.4 pohm for a 380 um2 well): its transient took 3.7 times
  the Newton iterations, and the whole modulator stopped at 98 ps; with rs = 900 a copy runs. Magic's
  sky130 technology has no pw2dn device and a schematic diode fails LVS, so the extraction's linear
  overlap (about 46 fF against the model's 128 to 159 fF at tt) stands in for the junction.

## F-34: the trip-point bisection's stop rule left a step to rounding (meas/offset.py)
- Seen: in the trim bench's settings proof (doc/numerics_trim.md), 17 of 100 samples made one
  decision more at one setting than at the other with no decision changed, and their offset
  before trim moved by 0.12 to 0.18 mV.
- Cause: a bracket a power of two times the resolution wide halves down to the resolution itself;
  `hi - lo > resolution` then compared two equal numbers up to rounding.
- Fix: the stop test allows a relative 1e-9 (tests/test_offset.py: a bracket whose floating-point
  width after two halvings is a hair above the resolution takes no third decision).

## F-35: a planted fault's patch went stale with the schematic it patches
- Seen: CI of commit 9b46ce3 (2026-12-22) failed signoff's fault check: tests/faults/ota_tail_length.patch
  no longer applied ("1 out of 1 hunk FAILED") once ota_fc.sch was redrawn with wires.
- Cause: the patch carried the old drawing's coordinates and neighbouring lines.
- Fix: the patch written again against the redrawn ota_fc.sch (the same slip: the tail M0 at L=20);
  checked on a copy: it applies, the netlist holds L=20, and the settling bench at tt gives no
  settled figure. A redraw of a cell is now checked against every patch that touches it
  (`patch --dry-run`) before CI.
