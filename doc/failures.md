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
