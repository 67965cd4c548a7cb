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
