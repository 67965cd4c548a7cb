# The trim bench's simulator settings on its own figures (design review CR-5)

Part of the record in doc/numerics.md. CR-5 asks that the trim and cal benches' settings be proven on their own
figures: trip points and residuals within 0.1 mV of a run at half the tolerance, with the same
codes, and the CPU budget (30 CPU-seconds a trim sample) holding at those settings. This note is the
trim bench's part (the cal bench's is doc/numerics_cal.md). It holds two proofs, the later first:
the setting A (reltol 5e-4 with KLU; runs of 03:45 to 04:18 UTC on 2026-12-22), the bench's
default since then, then the record of the earlier setting S (runs of 01:20 to 02:33 UTC the same
day).

## A: reltol 5e-4 with KLU (runs of 03:45 to 04:18 UTC, 2026-12-22)

**Verdict.** A passes the figures' criterion against A halved, at slow_cold over all 100 samples
and in the nominal runs at slow_cold and tt. As the tree stood then it did not hold the CPU budget:
1.11 to 1.27 times S's CPU side by side, 27.0 to 42.2 s a sample (median 31.3 s, 72 of 100 over
30 s) with about six runs on the 8 cores. About a quarter of each sample's CPU went to the Python
side of meas.offset.Session, which made and destroyed a thread state at every callback from
ngspice's thread; with that mended (the state kept, the decisions byte-identical) A took 21.1 to
23.1 s a sample at load 6, and it became the bench's default. A check run after the change
(`signoff sim signoff/ambrez.toml trim --corner slow_cold --samples 6 -j 6`, 04:22 UTC, load about
2): 21.1 to 25.0 s a sample, residuals within 0.002 mV of CI's run of S on the same six seeds.
CI's figures are in the README.

- **Codes and votes:** the same in 100 of 100 samples and in both nominal runs. Every decision is
  the same in 93 of 100 samples.
- **residual_mv:** within 0.008 mV in 96 of 100 samples. The other four are ties on a bracket's
  edge, and each input is within 0.016 mV of the trip point:
  - seeds 56, 68 and 70 differ by half a bracket (0.51 mV), on the -2 mV stretch limit;
  - seed 81 differs by a whole bracket (1.03 mV), on the split at 0.
- **offset_before_mv:** within 0.07 mV in 96 of 100 samples. The other four are ties on a
  bracket's edge:
  - seeds 52, 1 and 33 differ by 0.50, 0.43 and 0.36 mV; the edge's input is within 0.02 to
    0.045 mV of the trip point;
  - seed 70 differs by 0.14 mV, because its search starts from its residual.
- **The 1/32 mV trip points** of the 13 seeds of the proof of S and the two nominal runs agree
  within 0.1 mV. The largest gaps are 0.099 mV (seed 59's residual) and 0.076 mV (seed 33's
  offset before trim).
  - At tt, the code-8 trip point agrees within 0.0004 mV. S put it 0.19 mV off.
  - The trips at codes 0 and 15 agree within 0.06 mV.
- **bypass** does not move the figures at reltol 5e-4. A against A without bypass (B):
  - the nominal run at tt, to 1/32 mV: within 0.07 mV on every trip point (code-8 residual
    0.032 mV);
  - seeds 45, 74, 1 and 59 with the bench's brackets: the same decisions, the plates within
    0.019 mV at equal inputs. The exception is seed 1's search before trim, which starts 0.26 mV
    apart in x (below).
  - B costs 1.32 to 1.63 times S.
- **KLU** saves little here. A (KLU) costs 1.11 to 1.27 times S. The same reltol with SPARSE cost
  1.13 to 1.34 times S in the record below, on the earlier circuit under another load.
- **Where the CPU goes:** about a quarter of every sample's CPU, at any setting, is Python
  creating and destroying a thread state for each callback from ngspice's background thread
  (meas/offset.py, `Session`). That is not in this bench's files. With that churn removed in a
  scratch copy, the decisions are byte-identical and A takes 21.1 to 23.1 s a sample. See "CPU a
  sample" below.

### Settings

    A:         .options method=gear reltol=5e-4 chgtol=1e-16 bypass=1 klu      .tran 0.1n T 0 1n
    A halved:  .options method=gear reltol=2.5e-4 chgtol=5e-17 bypass=1 klu    .tran 0.1n T 0 0.5n

- A is S with reltol halved and the KLU solver. abstol, vntol and trtol stay at ngspice's
  defaults on both sides.
- The bench now reads two more variables, TRIM_BYPASS (1 or 0) and TRIM_KLU (1 or 0). Their
  defaults are S's: bypass on, SPARSE. It prints its settings and the load average at its end in
  a `# settings:` line.
- Every run's trim.sp was read for its `.options` and `.tran` lines. Every trim.log of a KLU run
  says "Using KLU as Direct Linear Solver".

### What was run

Every run is on the tree as it stands (the circuit of commit 0cd555a, unchanged since), from
03:45:50 UTC on 2026-12-22, when CI's run on this machine had ended. At most six runs were made at
once, one thread each, on 8 cores, with a load average of 5.3 to 6.6 (3.4 to 5 in the first two
minutes). Scratch scripts are in /tmp/trimproof2: modes.sh, job.sh, sig.sh, sched.py, an.py.

- **The samples:** `signoff sim signoff/ambrez.toml trim --corner slow_cold --samples 100 -j N
  --out /tmp/trimproof2/sig_A` (N = 2), and likewise `sig_AH` (N = 3). Each ran with all five
  TRIM_* variables set: for A, TRIM_RELTOL=5e-4 TRIM_CHGTOL=1e-16 TRIM_TMAX=1n TRIM_BYPASS=1
  TRIM_KLU=1; for A halved, 2.5e-4, 5e-17, 0.5n, 1, 1.
  - The two ran side by side: A halved at 03:45 to 04:11, A at 03:48 to 04:15.
  - The row figures were: offset_after_cal_2mv 0.79 (A) and 0.76 (A halved); spread before trim
    5.902 and 5.906 mV.
- **Nominal runs:** `signoff sim signoff/ambrez.toml trim --corner C --samples 0 -j 1 --out
  /tmp/trimproof2/sig_{A,AH}_nom_C`, at slow_cold and tt.
- **Trip points to 1/32 mV:** a copy of benches/trim.py in /tmp/trimproof2/fine whose only change
  is the two brackets, `RESOLUTION = 1e-3 / 32` and `RESOLUTION_BEFORE = 0.5e-3 / 16`. It ran at A
  and A halved on:
  - the two nominal runs;
  - the 13 seeds of the proof of S: 59, 73, 74, 18, 72, 29, 45, 27, 90, 4, 50, 1 and 56;
  - the seeds whose printed figures differed: 33, 52, 68, 70 and 81.

  It ran from the project's root as signoff runs a command bench, with each seed's header.spice
  (byte-equal to CI's of 03:26) and the cells.spice of the signoff runs (byte-equal to CI's).
- **CPU side by side:**
  - seeds 45, 74, 1 and 59 at S, A and B, each seed's three runs started together;
  - seeds 45, 74, 1 and 59 at S and A together, with the scratch copy /tmp/trimproof2/gil, whose
    meas/offset.py keeps ngspice's thread's Python state.
- **A diagnosis:** seed 45 at A under `strace -f -c` and under `perf record`
  (/tmp/trimproof2/runs/diag_*).

### The samples, at the bench's own brackets (slow_cold, 100 of 100 seeds)

- Codes, search votes and offset_ok: the same in 100 of 100 (offset_ok 98 and 98).
- offset_ok_stretch: 79 at A, 76 at A halved (seeds 56, 68 and 70, below).
- residual_mv within 0.008 mV, and offset_before_mv within 0.07 mV, in every sample but these seven:

| seed | code | residual_mv A / A halved | bracket A / A halved (mV) | offset_before_mv A / A halved | offset_ok_stretch | first decision that differs (x, plates as the comparator fired, decision) | input at the comparator A / A halved (mV) | trip point at 1/32 mV A / A halved (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | 10 | 0.5147 / 0.5173 | 0.000..1.029 / 0.000..1.035 | **10.29 / 10.72** | 1 / 1 | #12, code 8 (before trim): x 577.781 / 577.038 mV, plates 10.849 / 10.723 mV, above / below | 10.540 / 10.473 | 10.560 / 10.580 |
| 33 | 7 | 1.512 / 1.515 | 1.030..1.994 / 1.027..2.003 | **-3.662 / -3.300** | 1 / 1 | #13, code 8 (before trim): x 493.356 / 493.227 mV, plates -3.267 / -3.287 mV, above / below | -3.474 / -3.487 | -3.518 / -3.442 |
| 52 | 8 | 1.515 / 1.520 | 1.035..1.996 / 1.032..2.007 | **1.765 / 1.269** | 1 / 1 | #13, code 8 (before trim): x 523.364 / 523.412 mV, plates 1.478 / 1.498 mV, below / above | 1.515 / 1.520 | 1.551 / 1.547 |
| 56 | 8 | **-1.515 / -2.029** | -2.000..-1.031 / -2.053..-2.005 | -1.765 / -1.778 | **1 / 0** | #12, code 8 (the -2 mV level): x 502.253 / 502.180 mV, plates -1.846 / -1.847 mV, below / above | -2.000 / -2.005 | -1.998 / -1.998 |
| 68 | 8 | **-1.514 / -2.030** | -1.999..-1.028 / -2.058..-2.002 | -1.763 / -1.780 | **1 / 0** | #12, code 8 (the -2 mV level): x 502.237 / 502.220 mV, plates -2.048 / -2.038 mV, below / above | -1.999 / -2.002 | -1.996 / -1.993 |
| 70 | 9 | **-1.516 / -2.030** | -1.999..-1.033 / -2.062..-1.998 | **2.920 / 2.777** | **1 / 0** | #12, code 9 (the -2 mV level): x 502.284 / 502.275 mV, plates 2.702 / 2.712 mV, below / above | -1.999 / -1.997 | -1.953 / -2.001 |
| 81 | 8 | **0.5167 / -0.5158** | 0.000..1.033 / -1.032..0.000 | 0.2668 / 0.2333 | 1 / 1 | #9, code 8 (the residual's first step, at 0): x 514.286 in both, plates 0.520 / 0.534 mV, below / above | 0.000 / 0.000 | +0.016 / -0.016 |

(The input at the comparator is the run's adder_atten times x minus 3 Delta. The trip point is the
1/32 mV run's residual_mv for the residual's searches and its offset_before_mv for the search before
trim. The plates include the comparator's own offset.)

Each of the seven is a tie on a bracket's edge:

- **Seeds 56, 68, 70 and 81.** The two runs decided at the same level (the -2 mV stretch limit,
  or 0) and went opposite ways. The inputs lie within 0.016 mV of that level. The trip points at
  1/32 mV are within 0.007 mV of it (seeds 56 and 68 on both sides, 81 on both sides, 70 at A
  halved); seed 70's is within 0.047 mV at A. The two runs' trip points agree within 0.048 mV.
- **Seeds 1, 33 and 52.** The search before trim starts from the residual and the running fit of
  the attenuation, which rests on the three or four decisions made so far. That fit differs by a
  few tenths of a percent between the runs, so the two searches probe different x, 0.05 to
  0.7 mV apart (0.01 to 0.12 mV at the comparator). Their 0.5 mV brackets then lie on different
  grids. Where the trip point falls between the grids' edges, the figures differ by up to one
  bracket.
  - In each seed, the edge that decided is within 0.045 mV of the run's trip point: A's edge in
    seed 1 (0.020 mV) and both runs' edges in seeds 33 and 52.
  - The two runs' trip points agree within 0.076 mV.
  - Seed 70's offset before trim moves by 0.14 mV for the same reason: its search starts from the
    residual, which the -2 mV tie moved.

### Nominal runs, at the bench's own brackets

| corner | code | votes | residual_mv A / A halved | offset_before_mv A / A halved | step_mv | range_pos_mv | range_neg_mv | decision_ns | decisions | cpu_s A / A halved |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 8 / 8 | the same | 0.5150 / 0.5151 | 0.2641 / 0.2653 | 4.866 / 4.811 | 38.49 / 38.60 | -34.49 / -33.57 | 1.845 / 1.857 | 25 / 25 | 41.91 / 55.80 |
| tt | 8 / 8 | the same | 0.5025 / 0.5016 | 0.2520 / 0.2520 | 5.070 / 5.061 | 40.53 / 40.38 | -35.52 / -35.53 | 0.9097 / 0.9134 | 25 / 25 | 44.08 / 61.47 |

The residual and the offset before trim agree within 0.0012 mV at both corners. The ranges are
trip points 34 to 41 mV from code 8's, bracketed to 1 mV.

- At tt every decision is the same. The codes-0 and -15 searches probe x up to 0.5 mV apart,
  because they start from the fitted attenuation (0.1621 against 0.1618), and range_pos_mv moves
  by 0.15 mV.
- At slow_cold the code-15 search starts 0.38 mV apart in x. Its brackets fall either side of the
  trip point (decision 24: x 311.256 / 310.880 mV, plates +0.034 / -0.025 mV). range_neg_mv moves
  by 0.92 mV, a bracket less the grids' offset.

The same trip points at 1/32 mV agree within 0.06 mV (below).

### The trip points themselves (1/32 mV brackets, scratch copy of the bench)

| run | code A / A halved | search votes (the same on both sides) | residual_mv A / A halved (diff) | offset_before_mv A / A halved (diff) | step_mv | range_pos_mv | range_neg_mv | cpu_s A / A halved |
|---|---|---|---|---|---|---|---|---|
| nominal, slow_cold | 8 / 8 | 8:00 12:11 10:11 9:11 | 0.2413 / 0.2414 (+0.000) | 0.2569 / 0.2570 (+0.000) | 4.852 / 4.849 | 38.78 / 38.72 (-0.060) | -34.00 / -34.02 (-0.020) | 68.29 / 105.6 |
| **nominal, tt** | 8 / 8 | 8:00 12:11 10:11 9:11 | **0.3607 / 0.3611 (+0.000)** | **0.3763 / 0.3767 (+0.000)** | 5.062 / 5.068 | 40.48 / 40.54 (+0.060) | -35.44 / -35.47 (-0.030) | 74.98 / 106.2 |
| 59 | 10 / 10 | 8:00 12:11 10:00 11:11 | 1.243 / 1.144 (**-0.099**) | 10.84 / 10.78 (-0.060) | | | | 42.66 / 62.09 |
| 73 | 7 / 7 | 8:11 4:00 6:00 7:00 | -0.2412 / -0.2400 (+0.001) | -4.831 / -4.786 (+0.045) | | | | 41.63 / 59.76 |
| 74 | 7 / 7 | 8:11 4:00 6:00 7:00 | 2.311 / 2.304 (-0.007) | -2.767 / -2.776 (-0.009) | | | | 43.66 / 59.50 |
| 18 | 8 / 8 | 8:00 12:11 10:11 9:11 | -0.4988 / -0.5012 (-0.002) | -0.4831 / -0.5168 (-0.034) | | | | 39.06 / 56.11 |
| 72 | 8 / 8 | 8:00 12:11 10:11 9:11 | -0.4987 / -0.4985 (+0.000) | -0.5143 / -0.5142 (+0.000) | | | | 39.48 / 57.17 |
| 29 | 7 / 7 | 8:11 4:00 6:00 7:00 | 1.557 / 1.561 (+0.004) | -3.153 / -3.158 (-0.005) | | | | 43.39 / 64.10 |
| 45 | 7 / 7 | 8:11 4:00 6:00 7:00 | -2.368 / -2.331 (+0.037) | -7.384 / -7.320 (+0.064) | | | | 46.98 / 61.86 |
| 27 | 6 / 6 | 8:11 4:00 6:00 7:101 | 2.074 / 2.075 (+0.001) | -7.804 / -7.818 (-0.014) | | | | 47.95 / 64.18 |
| 90 | 10 / 10 | 8:00 12:11 10:00 11:11 | -2.461 / -2.461 (+0.000) | 7.301 / 7.321 (+0.020) | | | | 42.99 / 63.36 |
| 4 | 10 / 10 | 8:00 12:11 10:100 11:11 | -2.075 / -2.077 (-0.002) | 7.520 / 7.530 (+0.010) | | | | 44.47 / 62.04 |
| 50 | 7 / 7 | 8:11 4:00 6:00 7:00 | 1.304 / 1.301 (-0.003) | -3.309 / -3.315 (-0.006) | | | | 41.04 / 58.21 |
| 1 | 10 / 10 | 8:00 12:11 10:00 11:11 | 0.7881 / 0.7943 (+0.006) | 10.56 / 10.58 (+0.020) | | | | 41.73 / 58.27 |
| 56 | 8 / 8 | 8:00 12:11 10:11 9:11 | -1.998 / -1.998 (+0.000) | -1.982 / -1.983 (-0.001) | | | | 42.88 / 58.80 |
| 33 | 7 / 7 | 8:11 4:00 6:00 7:00 | 1.271 / 1.264 (-0.007) | -3.518 / -3.442 (+0.076) | | | | 42.31 / 59.36 |
| 52 | 8 / 8 | 8:00 12:11 10:11 9:11 | 1.567 / 1.562 (-0.005) | 1.551 / 1.547 (-0.004) | | | | 42.19 / 65.02 |
| 68 | 8 / 8 | 8:00 12:11 10:11 9:11 | -1.996 / -1.993 (+0.003) | -1.981 / -1.977 (+0.004) | | | | 45.28 / 58.51 |
| 70 | 9 / 9 | 8:00 12:11 10:11 9:00 | -1.953 / -2.001 (-0.048) | 2.872 / 2.919 (+0.047) | | | | 41.61 / 60.71 |
| 81 | 8 / 8 | 8:00 12:11 10:11 9:11 | 0.0161 / -0.0161 (-0.032) | 0.0005 / -0.0005 (-0.001) | | | | 40.14 / 57.90 |

Every pair agrees within 0.1 mV.

- The largest gap is seed 59's residual, 0.099 mV. Its two brackets are 1/32 mV each, so the gap
  is known to about +-0.03 mV. That seed's trip points 10 mV from zero were the ones that moved
  0.114 mV between S and S halved.
- Where the code is 8, the residual and the offset before trim are the same trip point measured
  twice in one run. They agree within 0.017 mV.
- The seeds were picked on the earlier circuit, so some no longer lie near a limit: the redrawn
  cells give seed 74 code 7 and a residual of +2.3 mV.

### CPU a sample

cpu_s is the bench's own figure: the user and system CPU of the bench and its ngspice. The load
average is the bench's own print at its end.

| seed | S | A | B (A without bypass) | A / S | B / S | load |
|---|---|---|---|---|---|---|
| 45 | 28.18 | 32.67 | 37.12 | 1.16 | 1.32 | 3.4 |
| 74 | 26.90 | 34.09 | 40.23 | 1.27 | 1.50 | 4.5 |
| 1 | 24.40 | 29.61 | 34.60 | 1.21 | 1.42 | 5.0 |
| 59 | 31.08 | 34.59 | 50.61 | 1.11 | 1.63 | 5.6 |
| all 100 (sig_A, sig_AH) | | 26.96 to 42.18, median 31.34, 72 over 30 | A halved: 38.75 to 62.60, median 44.70 | | | 5.3 to 6.6 |

- In CI's run on this machine (`.ci/run` on commit 9b46ce3, its trim samples at 03:26 to 03:33
  UTC, about eight runs side by side), S took 21.98 to 31.85 s a sample, mean 25.64, 3 of 100
  over 30 s. For seeds 45, 74, 1 and 59 that was 25.62, 25.48, 27.93 and 26.62 s.
- At 1.11 to 1.27 times that, A would take about 24 to 40 s a sample in CI.

**Where the CPU goes** (seed 45 at A; /tmp/trimproof2/runs/diag_*):

- perf: 60% of the samples in libngspice and 22% in the kernel. Python's own interpreter takes 5%.
- strace: 684,479 mmap and 684,822 munmap calls, and 684,453 gettid calls. That is one of each
  for every callback from ngspice's background thread (the external sources' values at every
  load and every accepted time point).
- The cause: ctypes enters Python from a foreign thread with PyGILState_Ensure. With no thread
  state kept for that thread, each callback creates one (with its frame stack, an mmap) and
  deletes it. The bench's time.txt shows 6 to 8 s of system CPU a sample.

**The same runs with that churn removed** (scratch: /tmp/trimproof2/gil/meas/offset.py, where each
callback first calls `ctypes.pythonapi.PyGILState_Ensure()` once for its thread and never releases
it; not in the tree):

| seed | S | A | A / S | load |
|---|---|---|---|---|
| 45 | 19.00 | 21.10 | 1.11 | 5.7 |
| 74 | 19.07 | 21.35 | 1.12 | 5.8 |
| 1 | 17.90 | 21.34 | 1.19 | 6.0 |
| 59 | 19.08 | 23.14 | 1.21 | 5.6 |

- All eight decisions.txt are byte-identical to the runs without the change, as are A's seeds 2
  and 3 against sig_A's.
- System CPU falls to 0.3 s a sample, and cpu_s falls by 25 to 40% at the same load: A's seeds 2
  and 3 took 25.2 and 22.3 s against sig_A's 33.8 and 37.4 s.
- With that change, A would take about 21 to 23 s a sample here. Scaled from S's CI figures
  without the change, that is about 19 to 29 s in CI. This was not run in CI, nor over 100
  samples.

### Not run

- A over 100 samples with the thread-state change, and the cal bench with it (the same Session).
- A without bypass (B) against its own halving; B was run only against A, as above.
- reltol between 5e-4 and 1e-3; corners other than slow_cold and tt; mismatch seeds at tt.

## The bench's setting S (runs of 01:20 to 02:33 UTC, 2026-12-22)

The earlier record, as written then (the circuit of commit 8c18875; the bench had no TRIM_BYPASS or
TRIM_KLU yet, and its cal-bench remark predates doc/numerics_cal.md).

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

### Settings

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

### What was run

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

### The bench's own figures, sample by sample (slow_cold)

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

### The trip points themselves (1/32 mV brackets, scratch copy of the bench)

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

### CPU a sample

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

### Not run

- The cal bench (benches/cal.py). It uses the same reltol, chgtol and ceiling at every corner,
  tt included. The tt result above suggests that its tt figures carry the same 0.2 mV; not
  measured.
- Mismatch seeds at tt (the bench runs them only at slow_cold), and corners other than slow_cold
  and tt.
- A run without bypass.
- reltol values between 5e-4 and 1e-3.
