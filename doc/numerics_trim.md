# The trim bench's simulator settings on its own figures (design review CR-5)

Part of the record in doc/numerics.md. CR-5 asks that the trim and cal benches' settings be proven on their own
figures: trip points and residuals within 0.1 mV of a run at half the tolerance, with the same
codes, and the CPU budget (30 CPU-seconds a trim sample) holding at those settings. This note is the
trim bench's part; the cal bench (benches/cal.py, the same three settings and the same defaults)
was not run here.

**Verdict.** The criterion holds at slow_cold, the corner of the trim bench's rows, for the codes
and the residuals. It fails narrowly there for the offset before trim. It fails at tt.

- **Codes and votes:** every code and every search vote is the same at S and S halved in all 100
  seeds at slow_cold, and in the nominal runs at slow_cold and tt.
- **Residuals at slow_cold:** resolved to 1/32 mV in 13 seeded pairs and the nominal run, they
  agree within 0.065 mV.
- **Offset before trim at slow_cold:** the trip points agree within 0.057 mV, except in seeds 59
  and 73, picked because a decision changed there: 0.114 and 0.111 mV (trips at +9.8 and -4.1 mV).
- **The bench's own printed figures (1 mV and 0.5 mV brackets):**
  - residual_mv is within 0.013 mV in 97 of 100 seeds. Seeds 18 and 72 differ by a whole bracket
    and seed 74 by half of one, each a tie on a bracket's edge.
  - offset_before_mv is within 0.09 mV in 79 of 100. Four seeds changed a decision at the trip
    point. The other 17 made one bisection step more in one run than the other, with no decision
    changed: a rounding fault in the bench (below).
  - The rows: offset_after_cal 100 of 100 on both sides; the stretch 85 of 100 at S, 86 at S
    halved (seed 74, whose trip lies on -2 mV); spread before trim 5.92 and 5.91 mV.
- **tt, the nominal run (CI does not run this bench at tt):** the code-8 trip point moves by
  0.19 mV (residual) and 0.25 mV (offset before trim). A run at a quarter of the tolerances agrees
  with S halved, so the error is S's.
- **Settings that pass:** halving reltol alone (5e-4, with chgtol 1e-16 and the 1 ns ceiling)
  passes against its own halving at tt (nominal run) and at slow_cold (seeds 59 and 73), within
  0.07 mV. It costs 1.13 to 1.34 times S's CPU: 30.7 to 34.4 s a
  seeded sample, over the 30 s budget.
- **CPU:** S holds the budget, at 22.3 to 27.5 s a sample. S halved does not: 32.2 to 56.3 s,
  median 37.3 s.

The bench's settings were not changed.

## Settings

S is the bench's setting (benches/trim.py, its simulator settings block and `deck()`):

    .options method=gear reltol=1e-3 chgtol=1e-16 bypass=1      (gear at ngspice's default order)
    .tran 0.1n T 0 1n                                           (the 1 ns step ceiling)

S halved sets `TRIM_RELTOL=5e-4 TRIM_CHGTOL=5e-17 TRIM_TMAX=0.5n`. Every run's trim.sp was read to
check that the bench took them: `.options method=gear reltol=5e-4 chgtol=5e-17 bypass=1` and
`.tran 0.1n ... 0 0.5n`. bypass=1 is written into the deck with no variable, so both sides have
it. It is not a tolerance of its own: ngspice skips a device's evaluation only while its terminal
voltages move less than reltol's (and vntol's) bound, so halving reltol tightens bypass with it.
abstol and vntol stay at ngspice's defaults on both sides. Removing bypass was not tried here.
The bench's header records a separate check of bypass against none (seeds 1 and 2, 2026-12-21).

## What was run

- **S, the samples:** the run of all 100 samples at slow_cold made at 01:20-01:27 UTC on
  2026-12-22 (`signoff sim signoff/ambrez.toml trim --corner slow_cold`, folder
  /tmp/base/out_trim.slow_cold; not run here), reused sample by sample from each sample's
  command.log and decisions.txt. The work tree's trim files were checked to be that run's:
  benches/trim.py, meas/offset.py, spice/*.spice and the xschem cells bear times of 01:15:55 and
  build/xschem of 01:16:32, all before 01:20; they are those of commit 8c18875 (01:29).
  signoff/ambrez.toml was written at 01:27, after that run started. Its trim entry and slow_cold's
  parameters are the ones used here, and the checks below show that the circuit is the same. A
  fresh run's cells.spice, quant_trim.spice, stdcells.spice and .spiceinit are
  byte-identical to the base run's, whose 100 samples share one copy of each. Seeds 45 and 74,
  rerun here at S, reproduced the base run's decisions.txt exactly: every input, plate voltage and
  decision. Only cpu_s differed.
- **S halved, the samples:** `benches/trim.py` run as signoff runs it (/opt/signoff's bench.py
  `_shell`): from the project's root with `bash -e -o pipefail -c 'python3 benches/trim.py'`, the
  base run's own header.spice (`.option seed=N`) and cells.spice of that sample, the same .spiceinit
  (`SPICE_USERINIT_DIR`), `SIGNOFF_SEED=N` with the other `SIGNOFF_*` variables of slow_cold, and
  `OPENBLAS_NUM_THREADS=1`. signoff's `--samples` takes only 0 or 2 and more, from seed 1, so it
  cannot pick seeds. Scratch folders are /tmp/trimproof_H/slow_cold_sample_N. They ran from 01:30
  to 02:27 UTC on 2026-12-22.
- **Nominal runs (no seed), both sides:** `signoff sim signoff/ambrez.toml trim --corner C
  --samples 0 -j 1 --out /tmp/trimproof_{S,H}_nom_C` at slow_cold and at tt, with the three
  variables set for H. The base run had no nominal run.
- **Trip points to 1/32 mV (scratch):** a copy of benches/trim.py in /tmp/trimproof/fine whose
  only change is the two brackets: `RESOLUTION = 1e-3 / 32` and `RESOLUTION_BEFORE = 0.5e-3 / 16`.
  It runs from the project's root on the same spice/ and meas/ and prints the trip points
  themselves. Its first 12 decisions reproduce the base run's exactly (seeds 45, 74, 1). It was run
  at S (F) and S halved (G) on the two nominal runs and on 13 seeds: 74, 29, 45, 27, 90, 4, 50,
  1 and 56 from the picked set, then 18, 72, 59 and 73, where the full comparison found a changed
  decision. At tt it was also run at a quarter of every tolerance (Q: 2.5e-4, 2.5e-17, 0.25 ns) and
  with one setting halved at a time (R: reltol 5e-4; C: chgtol 5e-17; T: ceiling 0.5 ns). R was
  run at its own halving (RH: reltol 2.5e-4, chgtol 5e-17, 0.5 ns) at tt and on seeds 59 and 73.
  R was also run at slow_cold: the nominal run and seeds 74, 45, 1, 59 and 73 at 1/32 mV, and seeds 45, 74, 1, 27,
  90 and 4 with the bench's own brackets. These runs went from 01:39 to 02:33 UTC.
- Every run had one thread, and at most two of these runs ran at once. The machine (8 cores) was
  shared with other runs of this work, with a load average of 6 to 9.

**The seeds were picked from the S run's figures.** The residual brackets that reach a +-3 mV limit
are the 14 with a residual of +-2.53 mV (brackets about 2.06..3.00 mV): seeds 45, 90, 32, 22, 50, 39,
4, 33, 29, 100, 56, 54, 52 and 27. The trip nearest the +-2 mV stretch limit is seed 74's (bracket
-2.061..-1.997 mV). Seeds 99, 40 and 1 have brackets of about 1.03..2.0 mV, which reach the stretch
limit from inside. Time allowed S halved on the other 82 seeds as well, so all 100 were compared.

## The bench's own figures, sample by sample (slow_cold)

The residual's bracket is 1 mV at the comparator's input, split where a +-3 or +-2 mV limit lies in
it. The offset before trim is bracketed to 0.5 mV. A figure is its bracket's middle times the fitted
attenuation, so equal decisions give figures equal to the fit's few microvolts. A difference of a
whole bracket means a decision changed (its input is given), or that one run made one bisection
step more (below).

The picked seeds (S is the base run, H is S halved):

| seed | code S / H | residual_mv S / H | bracket S / H (mV) | offset_before_mv S / H | offset_ok | offset_ok_stretch | decisions S / H | cpu_s S / H | first decision that differs |
|---|---|---|---|---|---|---|---|---|---|
| 45 | 7 / 7 | -2.534 / -2.531 | -3.006..-2.062 / -3.001..-2.062 | -7.73 / -7.72 | 1 / 1 | 0 / 0 | 17 / 17 | 24.89 / 39.55 | none |
| 90 | 9 / 9 | 2.532 / 2.532 | 2.059..3.005 / 2.051..3.012 | 6.974 / 6.974 | 1 / 1 | 0 / 0 | 17 / 17 | 26.07 / 37.62 | none |
| 32 | 7 / 7 | -2.532 / -2.534 | -3.002..-2.061 / -3.004..-2.064 | -6.969 / -6.972 | 1 / 1 | 0 / 0 | 17 / 17 | 25.2 / 39.32 | none |
| 22 | 9 / 9 | -2.532 / -2.532 | -2.996..-2.067 / -3.007..-2.057 | 2.278 / 2.286 | 1 / 1 | 0 / 0 | 17 / 17 | 24.69 / 38.43 | none |
| 50 | 8 / 8 | -2.53 / -2.526 | -3.003..-2.058 / -2.995..-2.057 | -2.405 / -2.276 | 1 / 1 | 0 / 0 | 17 / 16 | 24.72 / 36.2 | none; S makes one step more (the rounding tie, below) |
| 39 | 9 / 9 | -2.53 / -2.528 | -3.000..-2.060 / -2.998..-2.058 | 2.661 / 2.656 | 1 / 1 | 0 / 0 | 17 / 17 | 24.57 / 37.44 | none |
| 4 | 9 / 9 | 2.529 / 2.53 | 2.059..2.999 / 2.056..3.004 | 7.347 / 7.344 | 1 / 1 | 0 / 0 | 18 / 18 | 27.34 / 38.51 | none |
| 33 | 8 / 8 | -2.529 / -2.521 | -2.998..-2.060 / -2.988..-2.054 | -2.779 / -2.771 | 1 / 1 | 0 / 0 | 17 / 17 | 25.27 / 38.64 | none |
| 29 | 8 / 8 | -2.529 / -2.532 | -3.001..-2.057 / -3.004..-2.059 | -2.779 / -2.281 | 1 / 1 | 0 / 0 | 16 / 16 | 22.65 / 36.72 | #13 (code 8): x 499.043 / 499.041 mV, plates -2.2238 / -2.2075 mV, S above, H below |
| 100 | 9 / 9 | -2.529 / -2.532 | -2.997..-2.061 / -3.002..-2.061 | 2.658 / 2.657 | 1 / 1 | 0 / 0 | 17 / 17 | 25.94 / 37.31 | none |
| 56 | 8 / 8 | -2.528 / -2.531 | -2.999..-2.058 / -3.001..-2.061 | -2.278 / -2.406 | 1 / 1 | 0 / 0 | 16 / 17 | 23.68 / 37.32 | none; H makes one step more (the rounding tie, below) |
| 54 | 7 / 7 | 2.528 / 2.525 | 2.059..2.997 / 2.059..2.992 | -2.661 / -2.655 | 1 / 1 | 0 / 0 | 17 / 17 | 24.89 / 36.84 | none |
| 52 | 9 / 9 | -2.528 / -2.527 | -2.997..-2.060 / -2.991..-2.063 | 2.661 / 2.654 | 1 / 1 | 0 / 0 | 17 / 17 | 24.81 / 35.16 | none |
| 27 | 6 / 6 | 2.525 / 2.529 | 2.052..2.998 / 2.054..3.004 | -7.604 / -7.603 | 1 / 1 | 0 / 0 | 19 / 19 | 27.52 / 39.6 | none |
| 74 | 8 / 8 | -2.029 / -1.519 | -2.061..-1.997 / -2.007..-1.032 | -2.279 / -1.895 | 1 / 1 | 0 / 1 | 16 / 17 | 24.8 / 36.88 | #12 (code 8): x 502.274 / 502.232 mV, plates -1.9112 / -1.9123 mV, S above, H below |
| 99 | 7 / 7 | 1.528 / 1.516 | 1.036..2.020 / 1.026..2.006 | -2.938 / -2.926 | 1 / 1 | 1 / 1 | 17 / 17 | 25.77 / 36.35 | none |
| 40 | 10 / 10 | -1.521 / -1.517 | -2.012..-1.031 / -2.008..-1.025 | 8.265 / 8.244 | 1 / 1 | 1 / 1 | 17 / 17 | 24.69 / 35.77 | none |
| 1 | 10 / 10 | 1.514 / 1.513 | 1.029..1.999 / 1.030..1.996 | 10.76 / 10.88 | 1 / 1 | 1 / 1 | 17 / 18 | 24.52 / 38.27 | none; H makes one step more (the rounding tie, below) |

Nominal runs (one run each side):

| corner | code S / H | residual_mv S / H | offset_before_mv S / H | step_mv | range_pos_mv | range_neg_mv | decision_ns | decisions | cpu_s S / H |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 8 / 8 | 0.5157 / 0.5152 | 0.2658 / 0.2648 | 4.853 / 4.821 | 38.54 / 38.53 | -34.26 / -33.79 | 1.836 / 1.853 | 26 / 26 | 36.59 / 52.69 |
| tt | 8 / 8 | 0.5043 / 0.5008 | **0.6286 / 0.2499** | 5.117 / 5.067 | 40.26 / 40.44 | **-36.49 / -35.56** | 0.9166 / 0.9105 | 26 / 25 | 35.52 / 48.50 |

**Over all 100 seeds:** all 100 seeds were run at both settings.
- Codes, search votes, offset_ok: the same in 100 of 100.
- Every decision the same in 73 of 100.
- offset_ok_stretch: 85 at S, 86 at S halved (seed 74).
- residual_mv: within 0.013 mV in 97. Seeds 18 and 72 differ by 1.03 mV and seed 74 by 0.51 mV.
- offset_before_mv: within 0.09 mV in 79. Seeds 29, 74, 73 and 59 differ by 0.50, 0.38, 0.36
  and 0.25 mV, each with a changed decision. Seeds 62, 38, 69, 50, 56, 12, 87, 80, 31, 48, 5, 81,
  53, 8, 61, 35 and 1 differ by 0.12 to 0.18 mV, with one bisection step more in one of the runs
  and no decision changed.
- The spread before trim (sigma of 100): 5.923 mV at S, 5.911 mV at S halved.

**Changed decisions and their inputs.** The first differing decision of each seed, with its input
as x and as the top plates read when the comparator fired (S / S halved). The trip points come
from the 1/32 mV runs.
- Seeds 18 and 72, decision 9: the residual search's first step, at 0 mV (x 514.286 mV in both
  runs). Plates: -0.1516 / -0.1240 mV (seed 18) and -0.1240 / -0.0933 mV (seed 72). S decided
  below and S halved above. The trip points are +0.048 / -0.016 mV (seed 18) and +0.016 /
  -0.016 mV (seed 72): ties at 0. residual_mv flips from +0.515 to -0.515 mV, a whole bracket,
  because the residual's bracket is split at 0.
- Seed 59, decision 16, and seed 73, decision 15: the search before trim (code 8). The two runs'
  inputs were 0.14 and 0.10 mV apart in x (0.02 mV at the comparator). S decided below at the lower
  input and S halved above at the higher one; each decision agrees with its own run's trip point.
  The 1/32 mV runs put these trips at +9.835 / +9.721 mV and -4.033 / -4.144 mV: 0.114 and
  0.111 mV apart, **over 0.1 mV**. offset_before_mv moves by 0.25 and 0.36 mV. The R and RH runs
  put them at +9.821 / +9.826 mV and -4.141 / -4.135 mV. So at seed 59 the S-halved run is the one
  0.1 mV off, and at seed 73 the S run: a scatter of about 0.1 mV on trips 4 to 10 mV from zero
  that does not shrink steadily with all three tolerances halved together.
- Seed 74, decision 12 (the -2 mV stretch level, code 8): x 502.274 / 502.232 mV. The top plates
  read -1.9112 / -1.9123 mV as the comparator fired. S decided above, S halved below. The 1/32 mV
  runs put this trip at -2.000 mV (S; bracket -2.001..-2.000) and -1.953 mV (S halved): a tie on
  the limit. The residual figure moves by half a bracket, -2.029 to -1.519 mV, and
  offset_ok_stretch flips from 0 to 1.
- Seed 29, decision 13 (the first step of the search before trim, code 8): x 499.043 / 499.041 mV,
  which is -2.53 mV at the comparator. The plates read -2.2238 / -2.2075 mV. S decided above,
  S halved below. The 1/32 mV runs put the trip at -2.572 / -2.568 mV, about 0.04 mV from the
  input: a tie. offset_before_mv moves by one 0.5 mV bracket (-2.779 / -2.281).
- Nominal, tt, decision 12 (code 8, the residual's search): x 517.386 mV in both runs, 0.50 mV at
  the comparator. The plates read 0.4758 / 0.4852 mV. S decided below, S halved above. This is no
  tie: the 1/32 mV runs put the trip point at 0.55 to 0.63 mV at S and 0.36 to 0.38 mV at S
  halved, either side of the input. offset_before_mv moves by a bracket (0.6286 / 0.2499). The
  code-15 trip's search starts from the offset before trim, so it starts from a different
  bracket, and range_neg_mv moves by 0.93 mV.
- Nominal, slow_cold: no decision changed on an equal input. The code-15 search started 0.38 mV
  apart in x (0.06 mV at the comparator): it starts from the offset before trim and the running
  attenuation fit, which differ slightly. Its brackets then fell either side of the trip point
  (S 308.43..311.43, S halved 311.06..314.07 mV in x; both are consistent with a trip between
  311.06 and 311.43 mV). range_neg_mv moves by 0.47 mV; the 1/32 mV runs agree within 0.05 mV.

**A fault in the bench's bisection (report; benches/trim.py with meas/offset.py `trip_search`).**
Each search can start from a bracket whose width is the resolution times a power of two. For the
residual it is 8 mV / a against 1 mV / a. Before trim it is 0.5 mV / a against a starting width of
4 mV / a when the final code is 8, or 8 mV / a when it is 6 or 10. Codes 5, 7, 9 and 11 give widths
of 12 and 20 brackets, and so no tie. The stop test `hi - lo > resolution` therefore compares two
equal numbers, and floating-point rounding decides whether one more decision is made. That is why
17 of the 100 seeds make one decision more in one run than in the other, with no decision changed;
all 17 have final codes of 6, 8 or 10.
Their offset_before_mv moves by 0.12 to 0.18 mV, a quarter bracket or more where the code is far
from 8. The nominal runs' 0.5 mV code-15 brackets come from the same tie. A stop test with a
margin (`hi - lo > resolution * (1 + 1e-9)`), or an odd starting width, would make the figure
depend on the decisions alone. Mended after these runs: `trip_search` now stops at the
resolution times (1 + 1e-9) (meas/offset.py; tests/test_offset.py holds a bracket whose width
rounds a hair above the resolution); so the figures of CI's runs after that commit can differ
from the table above by that one step in those 17 seeds.

## The trip points themselves (1/32 mV brackets, scratch copy of the bench)

F is S and G is S halved. Both figures are trip points at the comparator's input (a times x). At
1/32 mV the residual and the offset before trim are the same trip point whenever the code is 8, and
they show each run's own repeatability.

| run | code F / G | search votes F / G | residual_mv F / G (G - F) | offset_before_mv F / G (G - F) | step_mv F / G | range_pos_mv F / G | range_neg_mv F / G | cpu_s F / G |
|---|---|---|---|---|---|---|---|---|
| 74 | 8 / 8 | 8:00 12:11 10:11 9:11, the same | -2.000 / -1.953 (+0.047) | -1.985 / -1.938 (+0.047) | | | | 36.45 / 48.24 |
| 29 | 8 / 8 | 8:00 12:11 10:11 9:11, the same | -2.557 / -2.560 (-0.003) | -2.572 / -2.568 (+0.004) | | | | 34.39 / 51.02 |
| 45 | 7 / 7 | 8:11 4:00 6:00 7:00, the same | -2.554 / -2.594 (-0.040) | -7.558 / -7.593 (-0.035) | | | | 35.35 / 51.25 |
| 27 | 6 / 6 | 8:11 4:00 6:00 7:101, the same | 2.168 / 2.168 (0.000) | -7.610 / -7.603 (+0.007) | | | | 37.43 / 55.96 |
| 90 | 9 / 9 | 8:00 12:11 10:11 9:00, the same | 2.169 / 2.160 (-0.009) | 7.132 / 7.081 (-0.051) | | | | 36.06 / 54.71 |
| 4 | 9 / 9 | 8:00 12:11 10:101 9:00, the same | 2.337 / 2.328 (-0.009) | 7.262 / 7.252 (-0.010) | | | | 38.77 / 55.69 |
| 50 | 8 / 8 | 8:00 12:11 10:11 9:11, the same | -2.301 / -2.298 (+0.003) | -2.317 / -2.306 (+0.011) | | | | 35.47 / 52.72 |
| 1 | 10 / 10 | 8:00 12:11 10:00 11:11, the same | 1.144 / 1.112 (-0.032) | 10.89 / 10.84 (-0.050) | | | | 36.56 / 50.43 |
| 56 | 8 / 8 | 8:00 12:11 10:11 9:11, the same | -2.302 / -2.299 (+0.003) | -2.310 / -2.307 (+0.003) | | | | 34.11 / 47.79 |
| 18 | 8 / 8 | 8:00 12:11 10:11 9:11, the same | 0.0482 / -0.0161 (-0.064) | 0.0639 / 0.0073 (-0.057) | | | | 54.27 / 74.08 |
| 72 | 8 / 8 | 8:00 12:11 10:11 9:11, the same | 0.0161 / -0.0161 (-0.032) | 0.0005 / -0.0082 (-0.009) | | | | 46.33 / 62.67 |
| 59 | 10 / 10 | 8:00 12:11 10:00 11:11, the same | 0.1127 / 0.1128 (+0.000) | **9.835 / 9.721 (-0.114)** | | | | 39.59 / 61.21 |
| 73 | 7 / 7 | 8:11 4:00 6:00 7:00, the same | 0.4005 / 0.4653 (+0.065) | **-4.033 / -4.144 (-0.111)** | | | | 40.80 / 55.51 |
| nominal, slow_cold | 8 / 8 | 8:00 12:11 10:11 9:11, the same | 0.2413 / 0.2416 (+0.000) | 0.2490 / 0.2573 (+0.008) | 4.849 / 4.857 | 38.74 / 38.81 | -33.99 / -34.04 | 58.65 / 85.71 |
| **nominal, tt** | 8 / 8 | 8:00 12:11 10:11 9:11, the same | **0.5502 / 0.3602 (-0.190)** | **0.6278 / 0.3759 (-0.252)** | 5.083 / 5.056 | 40.49 / 40.43 | -35.76 / -35.40 | 58.97 / 85.28 |

At slow_cold the residuals agree within 0.065 mV (seed 73). The offsets before trim agree within
0.057 mV (seed 18) in 11 of 13 seeds. The other two are seeds 59 and 73, at 0.114 and 0.111 mV:
trips at +9.8 and -4.1 mV on code 8, where the final code is 10 and 7. On the plates, seed 59's
trip is 9.675..9.706 mV at S and 9.581..9.606 mV at S halved. Seed 73's is -4.292..-4.267 mV and
-4.377..-4.353 mV.
The trip points at codes 0 and 15 of the nominal run (offset before trim plus range) differ by
0.08 mV (38.99 / 39.07) and 0.04 mV (-33.74 / -33.78). On the nominal run, a run at a quarter of
the tolerances (Q) gives 0.2412 / 0.2568, 38.99 and -33.74 mV, which agrees with S.

At tt it is not:

| setting (nominal, tt, 1/32 mV) | residual_mv | offset_before_mv | trip at code 0 / code 15 (mV) | adder_atten | cpu_s |
|---|---|---|---|---|---|
| F: S (reltol 1e-3, chgtol 1e-16, 1 ns) | 0.5502 | 0.6278 | 41.12 / -35.13 | 0.1623 | 58.97 |
| G: S halved | 0.3602 | 0.3759 | 40.81 / -35.02 | 0.1616 | 85.28 |
| Q: S quartered (2.5e-4, 2.5e-17, 0.25 ns) | 0.3609 | 0.3453 | 40.90 / -35.09 | 0.1620 | 113.9 |
| R: reltol 5e-4 alone | 0.3609 | 0.3767 | 40.91 / -35.04 | 0.1620 | 68.07 |
| RH: R halved (2.5e-4, 5e-17, 0.5 ns) | 0.3612 | 0.3690 | 40.91 / -35.11 | 0.1621 | 101.9 |
| C: chgtol 5e-17 alone | 0.3919 | 0.4696 | 40.89 / -35.11 | 0.1618 | 59.47 |
| T: ceiling 0.5 ns alone | 0.2354 | 0.5624 | 41.05 / -34.90 | 0.1620 | 53.56 |

At tt, S's code-8 trip point (0.550 and 0.628 mV) lies 0.17 to 0.28 mV above the converged value
(G, Q, R and RH: 0.345 to 0.377 mV). Within the one S run, the same trip point measured twice
differs by 0.08 mV (0.550 and 0.628). On the plates, the comparator decided above at 0.534 mV in
the residual's search and below at 0.590 mV in the search before trim. T's two measurements differ by 0.33 mV. Halving
chgtol or the ceiling alone does not mend it; halving reltol does. R agrees with its own halving
(RH) within 0.008 mV on the code-8 trip point and within 0.07 mV at codes 0 and 15. At slow_cold
R gives the same figures as S and S halved: nominal 0.2413 / 0.2491, 39.02 / -33.74 mV; seeds 74,
45 and 1: -1.951, -2.572 and 1.144 mV, against S halved's -1.953, -2.594 and 1.112 mV. On seeds 59
and 73, R and RH agree within 0.006 mV (offset before trim 9.821 / 9.826 and -4.141 / -4.135 mV;
residuals 0.1129 / 0.1129 and 0.4663 / 0.4648 mV). R was not run against RH on the other seeds.

## CPU a sample

cpu_s is the bench's own figure (user and system time of the bench and its ngspice). Every figure
here comes from runs beside 5 to 8 others on 8 cores, which inflates CPU.

| setting | runs | cpu_s a sample |
|---|---|---|
| S | the base run's 100 samples (01:20-01:27; side by side with other runs) | 22.27 to 27.52, mean 24.49 |
| S | seeds 45 and 74 rerun here (beside the S-halved runs) | 28.62, 24.14 |
| S halved | all 100 seeds (01:30-02:27, beside a load that grew during the run) | 32.15 to 56.30, median 37.3 (the 18 picked seeds, run first: 35.16 to 39.60) |
| S / S halved | seed 45, both run at the same time | 28.62 / 39.55 (1.38 times) |
| R (reltol 5e-4 alone) | seeds 45, 74, 1, 27, 90, 4 with the bench's own brackets | 32.45, 32.41, 32.68, 34.44, 30.68, 34.04 |
| S / S halved | nominal runs (26 decisions), slow_cold; tt | 36.59 / 52.69; 35.52 / 48.50 |

The budget of 30 CPU-seconds a sample holds at S, though the highest sample is 27.5 s and a loaded
machine added up to 4 s here. It does not hold at S halved (about 1.5 times S). Nor does it hold at
R: 1.13 and 1.34 times S's reruns of seeds 45 and 74 beside the same load, and 1.15 times S in
the 1/32 mV nominal runs (68 against 59 s).

## Not run

- The cal bench (benches/cal.py). It uses the same reltol, chgtol and ceiling at every corner,
  tt included. The tt result above suggests that its tt figures carry the same 0.2 mV; not
  measured.
- Mismatch seeds at tt (the bench runs them only at slow_cold), and corners other than slow_cold
  and tt.
- A run without bypass.
- reltol values between 5e-4 and 1e-3.
