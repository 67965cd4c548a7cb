# Simulator settings of the long decks: the step-halving record (design review FC-1)

The long decks (`sine`, `dc`, `powerup`, and the whole-modulator window of `numerics`) use

    .options klu method=gear reltol=1e-3 bypass=1        (chgtol at ngspice's default, 1e-14 C)
    .tran 1n ...                                          (a 1 ns step ceiling)

chosen by `make numerics` (benches/numerics.py in its own configuration benches/numerics.toml,
kept out of CI): a window of the sine deck itself (the whole modulator at transistor level, from
reset, -3 dBFS sine, both half periods' decisions of all seven comparators) run once at a setting
S and once at S halved (every tolerance the setting writes out, reltol and chgtol, and the step
ceiling halved), each decision compared, and each comparator's input read as LATB starts to fall
(0.9 VDD), just before the comparators' tails turn on.

What a change means. Once one decision differs, the two runs' loops carry different states and
every later decision may differ, so only the first change says anything about the settings. A
first change on an input below the comparator's own noise (0.72 mV rms by the trim bench's first
estimate from .noise; 0.44 to 0.50 mV at slow_cold and fast_cold by its corrected estimate,
doc/failures.md F-30) is a tie that no setting decides; one on a larger input is the solver's. The inputs'
difference before the first change is the integration error itself, at the comparators.

## The record (schematic; the runs below name their tree)

| run | setting (S) | window | first changed decision: sample, larger input of the two runs | inputs apart before it | decisions against an input above 0.5 mV (S / S halved) | CPU a clock cycle, S / S halved |
|---|---|---|---|---|---|---|
| commit 5520826 (clkgen with the calibration window of doc/failures.md F-28; the adders before F-31's plate units), tt, `make numerics` of 2026-12-21 | gear, reltol 1e-3, bypass, chgtol 1e-14 written out | samples 38..67, 210 decisions | 43, 0.22 mV: a tie | 0.14 mV | 1 / 0 | 14.5 / 19.3 s (machine shared with about six other runs) |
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

Not done: the halving of this setting at the other corners over the final circuit (fast_cold above
ran before the quantizer's last change and without chgtol written out); a window longer than its
first tie.
