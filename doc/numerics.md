# Simulator settings of the long decks: the step-halving record (design review FC-1, FC-13)

The long decks (`sine`, `dc`, `powerup`, and the whole-modulator window of `numerics`) use

    .options klu method=gear reltol=1e-3 bypass=1        (chgtol at ngspice's default, 1e-14 C)
    .tran 1n ...                                          (a 1 ns step ceiling)

proven by `make numerics` (benches/numerics.py in its own configuration benches/numerics.toml,
kept out of CI, at tt and at fast_cold): a window of the sine deck itself (the whole modulator at
transistor level, from reset, -3 dBFS sine, both half periods' decisions of all seven comparators)
run once at a setting S and once at S halved (every tolerance the setting writes out, reltol and
chgtol, and the step ceiling halved), each decision compared, and each comparator's input read as
LATB starts to fall (0.9 VDD), just before the comparators' tails turn on. The setting is
`gear1bq14`: the decks' setting with chgtol written out, so that the halved run halves it too.

What judges the setting (design review FC-13). Once one decision differs, the two runs' loops
carry different states and later decisions may differ, so only the first change says anything
about the settings: (a) the input of the first differing decision, and (b) every decision within
each run that goes against its own input; none may go against an input above 2 mV. A first change
on an input below the comparator's own noise (0.44 to 0.50 mV rms at slow_cold and fast_cold by
the trim bench's estimate, doc/failures.md F-30; 0.72 mV by its first estimate) is a tie that no
setting decides. The inputs' difference before the first change is the integration error itself,
at the comparators. The inputs are read on the adders' top plates: a decision against its input
also carries what the comparator itself adds (its noise is not simulated; the deck has no mismatch
and every trim at code 8), not only the solver's error.

The trim and cal benches, whose figures are judged against +-3 mV, prove their settings on their
own figures (design review CR-5): doc/numerics_trim.md (the trim bench, 100 samples at slow_cold
at S and at S halved, and trip points to 1/32 mV) and doc/numerics_cal.md (the cal bench).

## The proof on the final circuit (2026-12-22)

Run: `make numerics NUMERICS_OUT=/tmp`, which ran, one corner after the other,
`NUMERICS_SETS=gear1bq14 NUMERICS_SAMPLES=84 signoff sim benches/numerics.toml numerics --corner
tt --out /tmp/numerics_tt` and the same with `--corner fast_cold --out /tmp/numerics_fast_cold`,
from 01:27 to 01:38 UTC on 2026-12-22, on the work tree of 2026-12-22 (its circuit, decks and
benches/numerics.py are those of commit 8c18875: 797 MOSFET instances, counted by `signoff sim
signoff/ambrez.toml mosfets` on the same tree). S and S halved ran side by side, one thread each;
the machine (8 cores) was shared with other runs of this work: a sine run and a 2048-sample sine run
at tt, two cal runs at tt and trim samples at slow_cold (load average 7 to 10). Window: samples
38..121 of benches/sine.sp (84 samples, 42 clock cycles, after 1.8 us of reset), 588 decisions a
run. CPU a clock cycle counts the whole run (62 cycles with the reset).

| corner | first differing decision: sample, comparator, input at S / at S halved | inputs apart before it | decisions differing | against an input above 0.5 mV (S / S halved) | largest input against a decision (either run) | CPU a clock cycle, S / S halved |
|---|---|---|---|---|---|---|
| tt | 43, comparator 5, +0.045 / +0.031 mV: a tie | 0.37 mV | 12 of 588 (samples 43..75; the runs agree again from 76 to the window's end) | 0 / 0 | **0.30 mV** (sample 55, S) | 3.33 / 5.19 s (206 / 322 s) |
| fast_cold | 60, comparator 5, +0.657 / +0.151 mV | 0.71 mV | 35 of 588 (samples 60..120) | 2 / 0 | **0.86 mV** (sample 69, S) | 3.72 / 5.55 s (230 / 344 s) |

No decision of either run at either corner went against an input above 2 mV: the setting holds
at tt and at fast_cold on this window. At tt the first change is a tie (0.05 mV). At fast_cold
it falls on 0.66 mV at S and 0.15 mV at S halved, a little above the comparator's noise estimate
(0.44 to 0.50 mV rms), and the two runs' inputs were up to 0.71 mV apart before it: the integration
error at fast_cold is about twice that at tt, and within the 2 mV bar.

Every decision that differs between the two runs or goes against its own input in either run
(by any amount), with both runs' inputs (bit, input in mV: positive means the comparator should
decide 1); after the first change the loops' states differ, so later differences are expected.

tt:

| sample | comparator | S: bit, input (mV) | S halved: bit, input (mV) | what |
|---|---|---|---|---|
| 43 | 5 | 1, +0.045 | 0, +0.031 | differs, against in S halved |
| 44 | 5 | 0, -2.114 | 1, +25.779 | differs |
| 45 | 5 | 0, -8.202 | 1, +19.422 | differs |
| 46 | 6 | 1, +7.512 | 0, -19.130 | differs |
| 52 | 5 | 0, -0.687 | 1, +0.564 | differs |
| 53 | 6 | 1, +11.148 | 0, -17.821 | differs |
| 54 | 5 | 1, +19.488 | 0, -7.126 | differs |
| 55 | 5 | 0, +0.298 | 1, +26.019 | differs, against in S |
| 72 | 3 | 1, +1.008 | 0, +0.176 | differs, against in S halved |
| 73 | 2 | 0, -20.720 | 1, +4.662 | differs |
| 74 | 2 | 0, -8.479 | 1, +18.106 | differs |
| 75 | 2 | 1, +10.397 | 0, -18.653 | differs |
| 105 | 3 | 0, +0.133 | 0, -1.493 | against in S |
| 110 | 3 | 0, +0.272 | 0, -1.834 | against in S |
| 116 | 4 | 0, +0.203 | 0, -1.064 | against in S |

fast_cold:

| sample | comparator | S: bit, input (mV) | S halved: bit, input (mV) | what |
|---|---|---|---|---|
| 60 | 5 | 1, +0.657 | 0, +0.151 | differs, against in S halved |
| 61 | 5 | 0, -5.540 | 1, +20.624 | differs |
| 62 | 5 | 0, -23.362 | 1, +1.845 | differs |
| 63 | 4 | 1, +19.034 | 0, -6.677 | differs |
| 68 | 3 | 1, +3.030 | 0, -0.283 | differs |
| 69 | 3 | 1, -0.865 | 1, +26.458 | against in S |
| 69 | 4 | 0, -27.175 | 0, +0.175 | against in S halved |
| 70 | 2 | 0, -0.196 | 1, +48.758 | differs |
| 70 | 3 | 0, -26.489 | 1, +22.417 | differs |
| 72 | 3 | 1, +6.218 | 0, -24.155 | differs |
| 78 | 1 | 1, +1.189 | 0, -2.936 | differs |
| 79 | 1 | 0, -14.051 | 1, +11.283 | differs |
| 80 | 1 | 0, -0.010 | 1, +21.344 | differs |
| 81 | 1 | 1, +23.853 | 0, -3.563 | differs |
| 84 | 1 | 1, +2.227 | 0, -3.887 | differs |
| 85 | 1 | 0, -17.226 | 1, +7.782 | differs |
| 86 | 0 | 0, -11.651 | 1, +7.624 | differs |
| 87 | 0 | 1, +20.955 | 0, -6.388 | differs |
| 88 | 1 | 1, +1.037 | 0, -6.142 | differs |
| 89 | 1 | 0, -18.071 | 1, +6.841 | differs |
| 90 | 0 | 0, -10.061 | 1, +8.321 | differs |
| 91 | 0 | 1, +24.645 | 0, -2.935 | differs |
| 104 | 2 | 0, +0.719 | 0, -9.082 | against in S |
| 106 | 4 | 1, +1.616 | 0, -7.879 | differs |
| 107 | 3 | 0, -11.815 | 1, +9.904 | differs |
| 108 | 3 | 0, -13.470 | 1, +3.590 | differs |
| 109 | 3 | 1, +25.562 | 0, -4.615 | differs |
| 110 | 4 | 1, +4.848 | 0, -5.381 | differs |
| 112 | 3 | 0, -2.165 | 1, +39.395 | differs |
| 112 | 4 | 0, -28.482 | 1, +13.127 | differs |
| 114 | 4 | 1, +36.125 | 0, -0.787 | differs |
| 114 | 5 | 1, +9.815 | 0, -27.121 | differs |
| 116 | 5 | 0, -18.777 | 1, +22.875 | differs |
| 117 | 5 | 0, -12.899 | 1, +8.773 | differs |
| 118 | 5 | 1, +4.728 | 0, -6.086 | differs |
| 119 | 5 | 1, +2.872 | 0, -2.418 | differs |
| 120 | 5 | 0, -12.333 | 1, +29.127 | differs |
| 120 | 6 | 0, -38.723 | 1, +2.789 | differs |

Not run: slow_cold and slow_hot; a window longer than 84 samples; the dc deck's own window (it
shares the sine deck's setting and circuit, not its inputs).

## Earlier circuits (history)

The rows below ran on circuits before the final one, each named by its tree; they are kept as the
record of how the setting was chosen, not as its proof.

| run | setting (S) | window | first changed decision: sample, larger input of the two runs | inputs apart before it | decisions against an input above 0.5 mV (S / S halved) | CPU a clock cycle, S / S halved |
|---|---|---|---|---|---|---|
| commit 5520826 (clkgen with the calibration window of F-28; the adders before F-31's plate units), tt, `make numerics` of 2026-12-21 | gear, reltol 1e-3, bypass, chgtol 1e-14 written out | samples 38..67, 210 decisions | 43, 0.22 mV: a tie | 0.14 mV | 1 / 0 | 14.5 / 19.3 s (machine shared with about six other runs) |
| the previous session's circuit (its working tree of 05:18, quantizer and clkgen in progress), tt | gear, reltol 1e-3, bypass, chgtol 1e-14 written out | samples 38..67, 210 decisions | 43 (the 6th sample), 0.36 mV: a tie | 0.65 mV | 1 / 0 | 8.6 / 14.5 s (machine shared with about four other runs) |
| the working tree of 05:02 (quantizer as first delivered), fast_cold | gear, reltol 1e-3, bypass (chgtol not written, so not halved) | samples 38..49 | 43, 1.46 mV | 0.42 mV read 0.4 ns before LATCH (7 mV read at LATCH, during the kickback) | 0 / 1 | 7.8 / 9.9 s |
| first cut, tt | trapezoidal, reltol 3e-3 (the first cut's) | the review of the first cut: 51 samples | 8 bubbles, 26 decisions against inputs above 2 mV | | | 9.8 s (review) |
| first cut, tt | gear, reltol 2e-3 | samples 10..49 | 20 of 280 changed, 6 against | | | 15.0 / 19.9 s |
| first cut, tt | gear, reltol 1e-3 | samples 10..49 (a 3.5 MHz tone: that exploratory run shortened the record and with it the tone's frequency) | none of 280 | 0.55 mV | 0 / 0 | 18.3 / 23.8 s |

Tried for CI's time on 2026-12-21 and not taken (`make numerics` with NUMERICS_SETS="gear1bt14c5
gear1bc5" NUMERICS_SAMPLES=30 at tt, on the working tree with clkgen's own drivers and the
bootstrapped switch before attempt 3; samples 38..67, machine shared with about four other runs):

| setting (S) | first changed decision: sample, larger input | inputs apart before it | changed / against >0.5 mV (S) | CPU s a cycle, S / S halved |
|---|---|---|---|---|
| gear1bt14c5: gear, reltol 1e-3, bypass, chgtol 1e-14, trtol 14, 5 ns ceiling | 38, 7.63 mV | 0 | 29 / 22 | 9.5 / 17.9 |
| gear1bc5: the same with ngspice's trtol (7), 5 ns ceiling | 44, 2.12 mV | 0.44 mV | 8 / 2 | 11.4 / 18.1 |

Both change a decision on an input well above the comparator's noise. The dc deck at trapezoidal,
reltol 3e-3 (scratch runs at tt on commit d269d89's circuit, 256 samples): conversion errors 0.2232
(+0.5 of full scale) and 0.1116% (0) against 0.1116 and 0 at the proven setting, one code in 256
each, more than a tenth of the 1% limit, with 46 and 57 bubbles: not taken for dc either. A
20-sample window of the dc deck (scratch runs, the same circuit) counted 62,004 Newton iterations
at the proven setting, 57,007 with a 5 ns ceiling, 51,180 with trtol 14 and 46,262 with both;
maxord 3 and itl4 30 changed nothing.

Settings tried and not taken before: chgtol 1e-13 (first change on the first sample, 16 decisions against
their inputs in the halved run); chgtol 1e-15 and 1e-16 (about three times the CPU a cycle, 24 s,
not needed once the inputs are read before the kickback: the integration error before the first
change is 0.65 mV at the default, about the comparator's own noise); a 2 ns step ceiling (5% less
CPU, a first change on a sub-mV input as with 1 ns; not taken). The trim and cal benches, whose
bisections resolve 0.1 mV on floating plates in calibration mode, use chgtol 1e-16 (checked by
halving in those benches).
