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
     - ``sine`` (512 samples, bin 7, phase 0.3927 rad: the ideal loop gives 41.86 dB against
       41.85 dB at 2^14; ``python3 -m meas.tone``) prints ``ideal_db`` beside ``sndr_db``;
       tests/test_sndr.py.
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
     - ``model`` (SNDR rows and stretch): not built yet (signoff/pending).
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
     - CAL lets the adders track and share exactly as in conversion and shorts CMP_P to CMP_N,
       so the comparator sees zero differential at the conversion CM; the trim bench bisects the
       residual through the adder's normal sharing.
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
     - ``trim.step_mv`` at every corner (project rows). The model is not built yet.
