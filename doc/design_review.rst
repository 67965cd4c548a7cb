Design review of the plan
=========================

The plan (blocks, ports, budgets) was reviewed before any design work by reviewers who had no part
in it; each finding below was shown with a failing case, and the plan was fixed before the
circuits were drawn. A second review of the plan and the specification followed (cases R2-1 to
R2-3). This table names, for each finding, the test or run that now covers it, and says plainly
where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - DR-1
     - high
     - A sign-only successive-approximation search ends at the last code that leaves the residual
       positive: the residual spreads one-sided over a whole trim step, and 97 of 100 samples
       within +-3 mV is practically never reached; codes 0..15 about 8 reach only +28 mV.
     - HALF (a half-step trim, on during the search only) centres the residual to +-s/2; step s
       between 4.3 and 5.5 mV at slow_cold; code range -8s..+7s.
     - ``trim`` bench, 100 seeds at slow_cold (offset row, its stretch and the spread before trim);
       ``trim.step_mv`` at every corner (project rows ``trim_step_min`` / ``trim_step_max``);
       ``cal`` prints each comparator's code.
   * - DR-2
     - high
     - Transmission gates at 0.9 V are twenty times weaker at slow_cold, 1.62 V, than near the
       rails; the input and the CAL, adder and CMFB switches sat at 0.9 V.
     - Only bootstrapped NMOS switches (``sw_boot``) touch the 0.9 V input; the OTAs' input and
       output CMs are VCMI = 0.4 V and VCMO = 0.6 V; every other switch is a single NMOS at VCMI,
       VCMO or VREFN, or a single PMOS at VREFP.
     - ``switch`` bench: each switch's on-resistance at the voltages it sees, at every corner
       (the bootstrapped switch moves by 5% over 0.6..1.2 V at slow_cold); ``dc`` at every corner.
       The sine bench at slow_cold outside CI is not run yet (listed in signoff/pending).
   * - DR-3
     - medium
     - With 2 ns of R·C per switch, two in series, the planned OTA settles in 42 to 60 ns, not 40.
     - The series switches of a transfer path together at most 1 ns of R·Cs at slow_hot and
       slow_cold; the OTA's loop target raised to 45 MHz; switches in the stability loop.
     - ``switch.transfer_rc_ns`` (project row ``switch_transfer_rc``, at most 1 ns at the slow
       corners); ``int1_settle`` at every corner with the real switches and DAC drive;
       ``stability`` with the switch resistances in the loop.
   * - DR-4
     - medium
     - The comparator outputs reach the logic through two flip-flops; with 4 cycles a bit, votes
       are made with the previous code, and no bench could see it.
     - 5 cycles a bit, votes sampled at t+1..t+3 after the bit is set at t (30 cycles in all); the
       trim bench replays the logic's rule and latency exactly, with seeded noise sized from .noise.
     - ``fsm_bench`` (comparator models of known offset, noise and latency; final codes checked);
       ``cal`` (co-simulation with the transistor comparators, codes checked, cycles counted);
       ``trim``.
   * - DR-5
     - medium
     - Resetting the integrators by shorting Ci leaves each OTA's input at its output CM, where
       the PMOS pair is off at slow corners; the inputs return to VCMI only by charge sharing
       after calibration, while CAL_DONE already says the output is valid.
     - RST ties each Ci's plates to their CMs (summing nodes to VCMI, outputs to VCMO), the OTA
       inputs stay at VCMI; RST_N low at least 10 us. Added in the design: RST also holds each
       CMFB node at VBREF, so the CM loop leaves reset settled (doc/failures.md, F-4).
     - ``startup`` at every corner; ``dc`` and ``sine`` start from reset; ``int1_settle`` starts
       from reset 300 ns before its sequence.
   * - DR-6
     - medium
     - A 512-sample record leaves 32 in-band bins: the ideal loop reads 37.1 to 44 dB across tone
       bins and phases, so the transistor row would pass or fail by the tone's choice.
     - 1024 samples where CPU time allows; else 512 with the bin and phase chosen beforehand by
       the ideal loop (within 0.3 dB of its 2^14-sample value), its figure printed beside.
     - ``sine`` (512 samples, bin 7, phase 0.3927 rad, chosen with the loop started at the
       record's first sample: 41.86 dB against 41.85 dB at 2^14) prints ``ideal_db``, which now
       replays the bench's own start (FC-2); tests/test_sndr.py, tests/test_record.py.
   * - DR-7
     - low
     - A full-scale step from reset moves u1 by 0.6 V, beyond the OTA's +-0.4 V linear swing.
     - The bench preloads u1 with a half-scale transfer, then changes x - y by VR (-0.3 to +0.3 V).
     - ``int1_settle``.
   * - DR-8
     - low
     - The plan's SNDR budget sums to 40.5 dB, and +-3 mV residual offsets take it to 39.5 dB.
     - Budget restated (DAC and settling at most -56 dBc each, noise about -72 dBFS); model
       target at least 40 dB at the worst corner.
     - ``model`` (benches/model.py: sndr_model, the 40 dB stretch and mismatch_loss at every
       corner, parameters from its own block runs); a planted fault (the resonator's Ci at half its
       side, tests/faults/res2_ci_half_side.patch) fails sndr_model.
   * - DR-9
     - medium
     - About 1,400 MOSFETs at 2.2 s a cycle: all transistor runs take over 125 CPU-minutes and
       fit CI only side by side.
     - Each DC input is its own run; the first cut measures its CPU time per cycle and sets the
       record lengths from it.
     - The CI log's times; the README records the measured cost per cycle (about 12 s, five times
       the plan's estimate) and the record lengths chosen from it.
   * - R2-1
     - high
     - Calibration trims the comparators at a different common mode from conversion: the x and
       threshold branches drop the comparator inputs by 0.3(Ca+Ck)/Ctot at sharing, and a
       capacitive trim's effect scales with overdrive.
     - CAL lets the adders track and share exactly as in conversion and shorts CMP_P to CMP_N
       through the sharing; the short opens before the trim's charge arrives (the trim now sits on
       the top plates, FC-8), so the comparator decides on its own offset and the trim at the
       conversion CM; the trim bench bisects the residual through the adder's normal sharing.
     - ``trim`` (steps 2 and 3 run through ``adder`` with CAL as in the circuit).
   * - R2-2
     - high
     - No row checks the codes that the real logic gives the real comparators: a reversed trim
       sign or swapped TRIM buses leave every row passing.
     - ``cal`` gives the seven comparators known offsets of both signs and prints the cycles only
       if every final code leaves its comparator within the offset limit.
     - ``cal`` (calibration_cycles row).
   * - R2-3
     - medium
     - The model assumes +-3 mV residual offsets at corners where nothing measures them; the
       trim step grows with overdrive, largest at fast_cold.
     - Trim step measured, and capped, at every corner; the model is to draw its residual
       offsets from each corner's trim result.
     - ``trimstep`` at every corner (project rows). The model draws its residual offsets uniform
       within half of its own trim step (a capacitive estimate from the netlist, 4.76 to 4.99 mV
       against trimstep's 4.45 to 4.70), not yet from the trim result (signoff/pending,
       model_first_cut).

Review of the first cut
=======================

After the first whole circuit landed it was reviewed as at a design review, by two reviewers who
had no part in it (one on the circuit, one on verification and CPU), with a 32-cycle window of the
sine deck probed at tt; its findings FC-1 to FC-11 are in the shared review. This table names the
repair made for each and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Repair
     - Test or run that covers it
   * - FC-1
     - high
     - Trapezoidal integration at reltol 3e-3 rang on the stiff switched nodes, and the
       comparators regenerated on the ringing: 8 thermometer bubbles and 26 decisions against
       inputs above 2 mV in 51 samples.
     - Every whole-modulator deck (sine, dc, powerup) uses settings proven by step-halving runs
       of the sine deck's window (84 samples) at tt and at fast_cold on the final circuit: gear,
       reltol 1e-3, bypass, 1 ns step ceiling; no decision went against an input above 2 mV
       (FC-13 below; doc/numerics.md). The trim and cal benches, whose bisections resolve their
       limits on floating plates, add chgtol 1e-16, proven on their own figures (CR-5).
     - ``make numerics`` (benches/numerics.py, its own configuration benches/numerics.toml, kept
       out of CI, tt and fast_cold), recorded in doc/numerics.md.
   * - FC-2
     - high
     - The ideal figure beside the transistor SNDR ran the loop from a zero state at record
       sample 0, while the bench recorded 16 samples after reset: 37.60 dB replayed exactly,
       against 41.86 dB printed.
     - RST_INT falls 1.5 ns after sampling instant n_start (36 in the sine deck, 1.8 us of reset; 24 in the dc deck), in the
       gap before the next phase, so that sample is the first whose transfer reaches the
       integrators; ``ideal_db`` replays the loop from zero states there (meas/loop.py
       ``replay``). The record: two 512-sample records from two start states, pooled (CR-2);
       bin and phases chosen before any transistor run of them and not re-chosen. ``make
       sine-long`` (2048 samples; tone chosen by ``python3 -m meas.tone 2048 2`` before any run
       of it) is recorded in the README.
     - ``sine`` (``ideal_db`` beside ``sndr_db``); tests/test_record.py (a record made by the
       ideal loop from the deck's start reads as the ideal figure; the first cut's reference
       differs by more than 1 dB).
   * - FC-3
     - high
     - SPICE names are case-insensitive: int1's and res2's phase buffers drove nets (``p1``) that
       were their own inputs (``P1``).
     - The phase buffers moved into clkgen, which gives int1 and res2 their buffered phases
       (PH1, PH1D, PH2, PH2D, PH1DB, PH2DB); the build fails on any two net names of one cell
       that differ only in case.
     - ``make netlists`` runs mk/netnames.py over every netlist; tests/test_netnames.py (a
       colliding pair fails, a clean cell passes, an unreadable line fails).
   * - FC-4
     - high
     - CI cost about 815 CPU-minutes and 140 minutes of wall time; the long runs started last.
     - The lock's rows reordered (by its owner) so the long runs start first; ``-j`` at the core
       count; the modulator cut from 1,267 to 853 MOSFETs (863 with F-28's calibration window; trim 294 to 112, DAC drive 182 to 28,
       int1's and res2's phase buffers gone, comparator core 31 to 24; the plan's 800 is not met,
       signoff/pending); about 9 s a clock cycle at tt and 8 s at fast_cold on the proven
       settings; the trim bench about 50 s a sample (the first cut about 110 s), cal about 19
       CPU-minutes a corner; each run's CPU listed from CI's log.
       Since: clkgen's three strongest drivers as its own fingered devices (797 instances, within
       the plan's 800), 1.25 us of reset in the dc deck, bypass in the trim bench; trtol 14, a
       5 ns ceiling and trapezoidal dc were tried and rejected by step-halving (doc/numerics.md).
       CI on a clean clone of commit 9e7cdd6 still took 134 minutes on the machine of that run
       (about 8.8 s a clock cycle). On this session's machine the same circuit costs 3.3 s a cycle
       at tt and 3.7 s at fast_cold, and CI on a clean clone of commit a555c2e took 45 minutes
       (the README's CPU section); a 2-core machine would need about 150 (signoff/pending,
       ci_two_cores).
     - CI's log (each ``signoff run``'s time); the README's CPU table.
   * - FC-5
     - high
     - The trim bench did not calibrate as the circuit does (ideal phases at tt timing, a Python
       rule replacing the decisions near the trip point).
     - The trim bench runs clkgen and adder_sw themselves at its corner, the transistors'
       calibration-mode decisions with seeded noise sized from .noise, and the residual through
       the normal sharing; the six other adders' load on the shared nets is kit capacitors of
       their series value. Two faults found after that were mended: the comparators were reset
       before they had resolved in calibration at the cold corners, so the search ran on stale
       decisions (doc/failures.md F-28: in calibration one decision a period, at P1D's fall, with
       its window open until P1 rises), and the noise estimate took gm at a bias averaged over
       the tail's turn-on, about four times too high (F-30); and half a trim step left too little
       of the +-3 mV row (F-31: six MIM units a plate, 4.45 to 4.70 mV a step). Then 100 of 100
       slow_cold samples within +-3 mV; the figures of CI's run are in the README.
     - ``trim`` (offset row, 100 samples at slow_cold; its stretch and spread).
   * - FC-6
     - medium
     - The stability and start-up benches simulated redrawn copies of the integrators.
     - Both benches simulate the IP's own cells: stability (now benches/stability.py) copies
       int1's and res2's netlists as built and only brings the OTAs' outputs out to its probe,
       saying so in its header; start-up runs from the supply ramp (references ramping with it)
       through RST_N's release and the logic's release of RST_INT, judging the input CMs too.
     - ``stability``, ``startup`` at every corner.
   * - FC-7
     - medium
     - The power figure clamped each source at zero, so a sign slip read 0 mW; the logic's power
       was not counted.
     - Signed sum of every source; the run fails if VDD's power is not positive; the
       calibration logic's power added as a stated estimate (0.06 mW, from the kit's Liberty).
     - ``sine`` (power row); tests/test_record.py (a swapped VDD sign and a missing source fail).
   * - FC-8
     - medium
     - The trim step followed the input pair's overdrive: 4.6 mV at slow_cold, 7.2 to 8.0 mV
       elsewhere.
     - A new trim, reviewed as an architecture change (TR-1 to TR-6 and TR2-1 below): MOM units
       on the adder's top plates, stepped by a 0.8 V reference difference after the sharing.
       Later six MIM units a plate to VSS brought the step from 5.05-5.34 to 4.45-4.70 mV, so
       that half a step leaves room in the +-3 mV row for what the shorted inputs cannot see
       (doc/failures.md F-31).
     - The project's trim-step rows at every corner; ``trim``; ``cal``.
   * - FC-9
     - medium
     - At slow_hot a slow decision landed after the DAC had taken the stale bit, and TOP reset
       the comparator's inputs while it decided; no break-before-make on D.
     - int1's DAC enables are PH2D and PH1D gated by LATCH delayed one gate, so a path's DAC
       takes its bit only once LATCH has fallen and the comparator's SR latch holds it; each
       unit's gate follows its bit while the path's rails float (break-before-make on D); TOP
       waits for LATCH too. The plan's "DAC ready 4 ns after the sampling instant" becomes about
       5 ns; the settling row still holds at every corner.
     - The project's timing row at every corner (``timing.dac_margin_ns``); ``dc`` at slow_hot.
   * - FC-10
     - medium
     - The bootstrapped switch put about 2.4 to 3 V across some terminal pairs of 1.8 V devices.
     - sw_boot rearranged (the cascode's gate on the boost capacitor's bottom plate, the boosted
       NMOS in isolated p-wells; attempt 3: M11 holds G until NP falls, ENBD made from ENB and NX,
       doc/failures.md F-20), the stress bench driven by clkgen itself: 1.65 to 1.83 V at three
       corners, 2.005 V at fast_cold against the supply's maximum of 1.98 V (the kit's files state
       no rating), on a phase pin driven by a kit buffer; unmet after three attempts
       (signoff/pending).
     - The project's stress row at every corner (``stress.vmax_v``).
   * - FC-11
     - medium
     - The cal bench found residuals in isolated slices with ideal test offsets in series.
     - Residuals found in the shared quantizer with the final codes held; seeded mismatch as well
       as the known test offsets. With the calibration window of F-28 and the step of F-31 every
       residual is within 2.5 mV at the four corners (30 cycles).
     - ``cal`` at every corner.

Review of CI's cost and of the numerics' proof
==============================================

The first cut's repairs did not land in CI's time; the landed design was measured again (17 runs
of a 41.8-cycle window of the sine deck at tt under different integration settings) and its
budgets reviewed, by reviewers who had no part in them; findings FC-12 to FC-14 and CR-1 to CR-5
are in the shared review. What was done for each, and the test or run that covers it:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Repair
     - Test or run that covers it
   * - FC-12
     - high
     - The locked whole-modulator work alone was about 500 CPU-minutes at 15.6 s a clock cycle
       (1,273 MOSFETs); with the trim search (112 CPU-seconds a sample) and the co-simulated
       calibration (about 27 CPU-minutes a corner) CI had no room.
     - 797 MOSFET instances (the first cut 1,267): the capacitive trim (FC-8), the DAC drive inside
       int1, clkgen's phase logic and its three strongest drivers as its own devices, int1's and
       res2's phase buffers gone. The trim search about 25 CPU-seconds a sample, the co-simulated
       calibration 5.6 to 6.7 CPU-minutes a corner (doc/numerics_cal.md). CI's time and each run's CPU in the README.
     - The project row ``mosfets`` (benches/mosfets.py counts the MOSFET instances of the netlist
       signoff simulates, from ``ambrez`` down; a cell defined nowhere fails it;
       tests/test_mosfets.py); CI's log (each ``signoff run``'s time); the README's CPU table.
   * - FC-13
     - high
     - "No decision may change" cannot pass: a loop's sequence diverges for good after one
       sub-millivolt flip.
     - The proof compares the decks' setting (gear, reltol 1e-3, bypass, 1 ns ceiling) with the
       same setting halved over 84 samples (42 clock cycles) and lists every decision that differs
       or goes against its own input, with that input: on the final circuit no decision went
       against an input above 2 mV (largest 0.30 mV at tt, 0.86 mV at fast_cold); the first
       differing decision fell on 0.05 mV at tt (a tie) and 0.66 mV at fast_cold.
     - ``make numerics`` (tt and fast_cold), recorded in doc/numerics.md; the sine and dc decks
       use the proven setting.
   * - FC-14
     - medium
     - A deck with XSPICE devices runs at trtol 1 unless ``xtrtol`` is set, so a whole-modulator
       power-up run through the co-simulated calibration costs several times a plain one.
     - The power-up run is a make target whose result is recorded (``make powerup``); CI's
       co-simulation holds the quantizer only (``cal``), its settings proven on its own figures
       (doc/numerics_cal.md).
     - ``make powerup`` (recorded in the README); ``cal`` at every corner.
   * - CR-1
     - high
     - 700 MOSFETs was out of reach with the cuts first assigned (bottom-up about 767).
     - The budget is at most 800 (aim 700): 797 instances today (quantizer 350, int1 236, clkgen
       128, res2 64, bias 19); clkgen's unused complement inverters removed. The aim of 700 is not
       reached: the comparators' helper devices are the next cut.
     - The ``mosfets`` row (at most 800).
   * - CR-2
     - high
     - A 512-sample record judges the 38 dB row on a fresh draw (40.7 +- 2.0 dB over start states).
     - The sine bench (benches/sine.py) runs two 512-sample records side by side, as two one-thread
       ngspice processes, from two start states fixed before its first run (bin 7; tone phases
       0.3927 rad, chosen by the ideal loop before the first cut's runs, and 1.9635 rad, the shared
       review's second start), and pools their in-band noise into ``sndr_db``; the ideal loop is
       pooled the same way beside it (``ideal_db``). ``make sine-long`` (2048 samples in one
       record) is recorded in the README.
     - ``sine`` (sndr_transistors at tt); tests/test_sndr.py (pooling: noise powers add, either
       order; one record pools to itself; no record fails).
   * - CR-3
     - high
     - Only 78% of the CPU follows the device count, so 800 MOSFETs give about 9 s a cycle, and
       ``-j`` above the cores starves the sine run.
     - ``signoff run -j`` at the core count (.ci/run); the long runs start first (the lock's
       order). Measured on this machine: 3.3 s a clock cycle at tt and 3.7 s at fast_cold at the
       proven setting (doc/numerics.md), a third of the review's estimate on its machine.
     - CI's log; the README's CPU table.
   * - CR-4
     - medium
     - A capacitive trim's share of the adder's top plate lowers the adder's attenuation, and the
       +-3 mV residual referred to the quantizer could pass the no-overload margin.
     - Settled in the trim's own review (TR-1 to TR-6, TR2-1 below): a 0.8 V reference difference
       (VREFP to VCMI) and an adder attenuation aimed at 1/6.2 (the trim bench measures 0.163 to
       0.167 at slow_cold); the residual offsets at the quantizer are in the model, whose SNDR
       (row 4) and 40 dB stretch CI judges at every corner.
     - ``trimstep`` (the trim-step rows at every corner); ``model`` (residual offsets within half
       a step, row 4).
   * - CR-5
     - medium
     - The 2 mV decision proof is as coarse as the limits that the trim and cal benches judge.
     - Each bench's settings against the same halved, on its own figures. cal (reltol 5e-4,
       chgtol 5e-17, 0.5 ns, xtrtol 3): codes, cycles and residuals equal, trip points within
       0.031 mV (tt) and 0.094 mV (slow_cold) (doc/numerics_cal.md). trim: reltol 1e-3 put two
       trip points before trim 0.11 mV apart and the tt trip 0.19 mV; reltol 5e-4 with KLU (the
       default now) against its halving, 100 samples at slow_cold: codes and votes equal, every
       residual and offset before trim within 0.1 mV but for ties on a bracket's edge, trip points
       to 1/32 mV within 0.1 mV on 18 seeds and both nominal runs (doc/numerics_trim.md); about 21
       to 25 CPU-seconds a sample once the Python side of the ngspice session kept its thread
       state (it had spent a quarter of the CPU making and destroying it).
     - The records named; ``trim``, ``cal``.

The new trim (FC-8): review of the architecture change
======================================================

The trim proposed for FC-8 was reviewed before it was built, by a reviewer who had no part in it,
by reading, hand calculation and small runs of kit devices; the amended design was then reviewed
again by another. Findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - TR-1
     - high
     - A single PMOS joining a trim unit to its moving net could not pass 0.6 V: at slow_cold bit
       3's plate moved 17% of its step in 0.8 ns, the weights lost their binary ratio and the
       span shrank to about +-6 mV.
     - Each bit's bottom plate is driven by a stage whose PMOS pass only VREFP (1.2 V) and whose
       NMOS pass only VCMI (0.4 V): every device at its own rail.
     - The trim-step rows at every corner; ``trim`` at slow_cold.
   * - TR-2
     - medium
     - With the comparator's evaluating input capacitance (about 25 fF a side) the proposed 0.6 V
       step gave 3.97 to 4.23 mV, below 4.3 mV at every corner.
     - The reference difference is 0.8 V (VREFP to VCMI); the comparator's input pair grew
       (W=6, L=0.75, for its offset), which gave the top plates the load that a 10 fF MIM would
       have: 4.98 to 5.29 mV at the four corners (``trimstep``, before the calibration-mode fix).
     - The trim-step rows (``trim.step_mv``) at every corner.
   * - TR-3
     - medium
     - With an input present during calibration, the short opened before the x nets had settled:
       about 3 mV seen in calibration and not in conversion, at slow_hot.
     - The short opens two stages after SHARE (RH/RL share switches W=16), the trim moves after
       it: residue 0.12 mV (slow_hot) at x = 0, but 0.88 mV with x at +-0.5 of full scale
       (signoff/pending).
     - ``cal``; the timing bench's edge times at slow_hot.
   * - TR-4
     - low
     - HALF as two units in series with a reset middle node gave 0.42 to 0.44 of a step, not 0.5.
     - HALF is one identical unit moving by half the reference difference (0.4 V, VCMI to VSS) on
       a net shared by the seven adders: s/2 by construction (not yet measured on transistors).
     - ``trim`` (residual histogram and mean).
   * - TR-5
     - low
     - With the proposed polarities code 8 injected one step.
     - Selected (bit high) units move; code c moves c units against 8 fixed ones.
     - ``trim``, ``cal`` (codes and residuals of known offsets of both signs); ``fsm_bench``.
   * - TR-6
     - low
     - The kit's MOM subcircuit uses ``mult`` only for its mismatch: ``mult=8`` alone is one unit.
     - Every MOM instance writes ``mult=k m=k``.
     - The trim-step rows (a bit's weight shows in the step).
   * - TR2-1
     - high
     - With SHD3 unbuffered and minimum NMOS, the trim's plates were still moving when LATCH rose
       (code 15 read +38.7 mV where -34.1 mV was due).
     - The trim's step (SHT) through a buf_16; each bit's stage scaled with its weight (plates
       recover in about 6 ps); LATB waits for the bottom plates and for SHT; LATCH falls after the
       next phase rises, and TRK, TOP and the DAC enables wait for it.
     - The timing bench at every corner (decision done before LATCH falls; decision-to-DAC
       margin); the trim-step rows.
