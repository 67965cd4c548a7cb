# The cal bench: its settings, their proof and its CPU (design review FC-12, FC-14, CR-5)

Part of the record in doc/numerics.md. The `cal` bench (benches/cal.py) co-simulates the calibration logic
(rtl/ambrez_cal.sv in Icarus through d_cosim) with the shared quantizer at transistor level (seven
adders with their trims, adder_sw, seven comparators, clkgen), with the kit's mismatch on under one
fixed seed a corner and known test offsets of both signs, then finds each comparator's residual in
the shared quantizer with the final codes held. The plan allows it 10 CPU-minutes a corner
(architecture section 7, FC-12); its settings must be proven on its own figures (CR-5): trip points
and residuals within 0.1 mV of a run at half the tolerance, with the same codes and cycles.

Result: the settings S' below take 5.6 to 6.7 CPU-minutes a corner here. The bench as committed
took 6.9 (tt) and 7.1 (fast_cold) on this machine, at trtol 1 and settings never proven. S' is
proven at tt and slow_cold: the same codes, cycles and decisions as S' halved, with trip points at
most 0.031 mV (tt) and 0.094 mV (slow_cold) apart. The cheaper S (2.3 to 2.5 CPU-minutes) did not
pass at tt (up to 0.126 mV). At every corner: 30 cycles, codes_ok 1, every residual within the 3 mV
limit.

## What was run, when, on what

Every run was made on 2026-12-22 between 01:20 and 02:52 UTC on one machine: 8 cores (AMD EPYC),
23 GB, shared with the other runs of this work (load average 7 to 9 throughout, so every
CPU figure here is of one run among about eight side by side). Software: ngspice-45 as a shared
library (KLU compiled in), Icarus Verilog 13.0, Python 3.11.7. The circuit is commit 8c18875's
(spice/quant.spice, adder_sw.spice, clkgen.spice and the xschem cells as signoff netlists them). The
bench is benches/cal.py as committed in 8c18875 for the two "before" runs, and as changed in the
working tree (described below) for the others. Each run is

    CAL_...=... signoff sim signoff/ambrez.toml cal --corner C --out /tmp/calh/runs/NAME

with the CAL_* variables named below, one ngspice thread a run, and at most two of these runs at
once. The two "before" runs were made with the bench as committed, in
/tmp/base/out_cal.tt and /tmp/base/out_cal.fast_cold (01:20 to 01:29 UTC). `cpu_s` is the bench's
own figure: the CPU of its process (ngspice runs inside it, as a library), from its start to the
last decision of the bench's own figures. The proof's runs carry on past that point
(CAL_FINE=5: five more bisections of every trip point, 35 half periods, made after every figure of
the bench is decided, so their figures and cpu_s are those of a plain run). The CPU of that extra
part is listed separately.

## The settings and what changed in the bench

    .options method=gear reltol=5e-4 chgtol=5e-17 klu xtrtol=3      (no bypass)
    .tran 0.1n T 0 0.5n                                              (0.5 ns step ceiling)

Called S' below. The bench had reltol 1e-3, chgtol 1e-16, a 1 ns ceiling, SPARSE and no bypass. It ran
at trtol 1, because ngspice prints "Reducing trtol to 1 for xspice 'A' devices" and lowers trtol
for any deck with the logic's 'A' devices. `.options xtrtol=N` sets it to N instead (the log then
says "Override trtol to N").

| lever | run | CPU at tt (cpu_s) | what it does to the figures |
|---|---|---|---|
| before: trtol 1, SPARSE, no bypass, the old search | the first measurement | 412.5 s | |
| trtol 7 (`xtrtol=7`, ngspice's own trtol, that of every deck without 'A' devices and of the trim bench) | e1 | 222.8 s | a tolerance: see S below |
| KLU instead of SPARSE (a solver, no tolerance) | e2 | 190.6 s | e1 against e2: every decision alike, fine trip points in the same 31 uV brackets, inputs within 2 uV |
| bypass=1 (as the trim bench and the long decks) | e3 = S | 140.8 s | e2 against e3: every decision of the bench alike, inputs within 0.026 mV, fine trip points up to 0.061 mV apart |
| S' (chosen): reltol 5e-4, chgtol 5e-17, 0.5 ns, trtol 3, KLU, no bypass | h_tt | 338.3 s | proven below |
| S' with bypass=1 | pb_tt, pb_slow_cold | 330.7 s | moved a residual bracket and trip points by up to 0.59 mV at tt, and a calibration vote and a code at slow_cold: not taken |

The residual search now takes three decisions a comparator; it took four in about half of them. The
old search ran 89 half periods at tt and 87 at fast_cold; the new one runs 84 at tt and 83 at the other
corners. Three changes made that saving:

- A rounding of RESOLUTION / a caused a fourth halving and a 0.5 mV bracket. In these runs the bench
  passed a resolution a hair wider. Since commit 04deeb9, meas.offset.trip_search stops at the
  resolution itself whatever the rounding (doc/failures.md F-34), so the bench passes
  RESOLUTION / a again, with the same decisions. tests/test_cal.py checks the count.
- A limit that the refitted attenuation has moved less than meas.offset.within's own 10 uV into a
  bracket is now decided by that bracket's end, not by a further decision.
- The bench no longer spends a half period at x = 0 after CAL_DONE. The search's first input is set
  after the read of the first decision made with CAL and HALF low, 29.4 ns past that decision's
  instant, so the search's first decision tracks and shares wholly in conversion mode with the
  codes held.

Every residual still comes from decisions, with brackets of 1 mV on whole millivolts, and every limit
inside a bracket is decided.

Unchanged: the circuit (quant, clkgen, adder_sw, the seven comparators, and the kit's cells with
their fingers merged as before), the logic and its latency (d_cosim, bridges, 1.4 ns delay), the
mismatch seeds and test offsets, and the saved nodes. The bench now also writes every half period's
seven decisions and inputs to decisions.csv, and the accepted time points to timepoints.npy, in its
run folder; `python3 benches/cal.py compare A B` sets two runs side by side.

Levers looked at and not taken:

- **S itself** (reltol 1e-3, chgtol 1e-16, 1 ns, trtol 7, bypass, KLU). These are the trim bench's
  settings with the trtol of a plain deck. S is 2.4 times cheaper than S' (141 to 151 s a corner), but
  it did not pass the proof at tt: its fine trip points lie 0.063 to 0.126 mV from those of S halved
  for comparator 1, and 0.060 to 0.122 mV for comparator 3 (table below). S halved is S', which agrees
  with its own half to within one 31 uV bracket at tt, so S's trip points are off by about 0.09 mV
  there. Halving reltol alone (run t_r, 182.4 s) or trtol alone (t_t, 187.1 s) still left 0.063 and
  0.094 mV between the middles of the fine brackets and S halved's, so no single tolerance closes the
  gap.
- **Sharing decisions among the seven searches.** Each half period decides all seven comparators at
  one x, but a decision informs only the comparator whose threshold x probes. Once calibrated, every
  other comparator's trip point lies a threshold or more from that x: 53 to 58 mV at its input through
  the adders (attenuation 0.1545 at fast_cold to 0.1683 at slow_hot). It decides as the thermometer
  code says: decisions.csv of the six runs at S and S halved holds 336 or 342 such decisions a run,
  none against the code. A step near threshold k serves no other comparator, so the searches take
  their steps in turn, three each.
- **The idle half period in calibration.** In calibration clkgen keeps the comparators' window open
  through the other half period (doc/failures.md F-28), so that half period makes no decision; the
  record shows 29 half periods with nothing to read, all in calibration, at every corner. Its events
  are the circuit's own. At S and tt, of about 850 time points a period, about 85 fall in the sharing
  chain at P2D's fall and about 250 in the comparators' reset as P1 rises, which every decision needs.
  Another 337 fall in the 10 ns after each sampling instant, and 26 around CLK's edge. Leaving them out
  would change the phases the circuit runs on, so it was not done.
- **bypass=1 with S'** (runs pb_tt and pb_slow_cold, `CAL_BYPASS=1 CAL_FINE=5`).
  - At tt: 330.7 s against 338.3 s without bypass. The calibration is alike, but comparator 1's
    first search decision (half period 66) went the other way. Its residual bracket became
    [-1.0, 0] mV against [0, +1.0] mV, and the fine trip points lay up to 0.59 mV from S' halved
    (comparator 1: -0.140 against +0.421 mV).
  - At slow_cold: 387.5 s against 344.0 s. A calibration vote changed (half period 32), and
    comparator 2 ended at code 12 instead of 11. Its residual is -2.50 instead of +2.50 mV, both
    within the limit, and the other trip points moved by 0.06 to 0.75 mV.
  - So bypass=1 is not taken. With bypass the comparators' decisions move by tenths of a millivolt
    at reltol 5e-4; at S (reltol 1e-3) they moved by up to 0.061 mV (e2 against e3). The trim bench
    runs with bypass=1, and its halved runs (reltol 5e-4) too; this was not checked there.
- **The step ceiling.** Quiet stretches are the only place where the ceiling sets the step (about 80
  of 850 points a period at 1 ns).
- **Saving fewer nodes.** The 61 saved vectors cost the Python side roughly 60 us a time point, about
  2% of the CPU (an estimate, not measured). Not tried.
- **Merging parallel fingers.** Already done for the kit's cells (clkgen's and the load inverters).

## CPU a corner

cpu_s at each corner (the figure that the 600 s budget judges), with the half periods and the
accepted time points of the bench's one ngspice run; "with the proof" is the whole run's CPU with
CAL_FINE=5.

| run | corner | settings | cpu_s | half periods (calibration + residuals) | time points (calibration + residuals) | with the proof |
|---|---|---|---|---|---|---|
| before (first measurement) | tt | trtol 1, SPARSE, no bypass, old search | 412.5 | 89 | not counted | |
| before (first measurement) | fast_cold | the same | 425.5 | 87 | not counted | |
| h_tt | tt | **S'** | **338.3** | 62 + 22 | 55,359 + 26,636 | 523 |
| p_slow_hot | slow_hot | **S'** | **389.7** | 62 + 21 | 51,771 + 23,498 | (no proof's bisections) |
| h_slow_cold | slow_cold | **S'** | **344.0** | 62 + 21 | 55,896 + 25,449 | 514 |
| p_fast_cold | fast_cold | **S'** | **402.6** | 62 + 21 | 56,276 + 25,807 | (no proof's bisections) |
| q_tt | tt | S' halved: reltol 2.5e-4, chgtol 2.5e-17, 0.25 ns, trtol 1 | 717.8 | 62 + 22 | 117,312 + 57,618 | 1152 |
| q_slow_cold | slow_cold | the same | 804.1 | 62 + 21 | 118,001 + 54,372 | 1266 |
| pb_tt | tt | S' with bypass=1 | 330.7 | 62 + 22 | 55,662 + 26,699 | 512 |
| pb_slow_cold | slow_cold | S' with bypass=1 | 387.5 | 62 + 21 | 56,591 + 26,771 | 552 |
| e1 | tt | S without bypass, SPARSE | 222.8 | 62 + 22 | 27,545 + 12,914 | 330 |
| e2 | tt | S without bypass | 190.6 | 62 + 22 | 27,568 + 12,903 | 286 |
| e3 | tt | S | 140.8 | 62 + 22 | 27,504 + 12,924 | 215 |
| s_slow_hot | slow_hot | S | 140.5 | 62 + 21 | 25,511 + 11,344 | 208 |
| s_slow_cold | slow_cold | S | 148.8 | 62 + 21 | 27,932 + 12,511 | 222 |
| s_fast_cold | fast_cold | S | 150.5 | 62 + 21 | 28,071 + 12,516 | 229 |
| t_r | tt | S with reltol 5e-4 | 182.4 | 62 + 22 | 35,481 + 16,885 | 278 |
| t_t | tt | S with trtol 3 | 187.1 | 62 + 22 | 37,524 + 17,948 | 288 |

At S' the bench takes 5.6 to 6.7 CPU-minutes (338 s at tt, 344 s at slow_cold, 390 s at slow_hot, 403 s at fast_cold) a corner here, with about eight runs on the machine's eight
cores: within the 10-minute budget with a margin of 1.5 at fast_cold. Before the change it took 6.9 (tt)
and 7.1 CPU-minutes (fast_cold) here; the slow corners were not measured before the change.

## The proof (CR-5): S' against S' halved, at tt and slow_cold

S' halved: reltol 2.5e-4, chgtol 2.5e-17, a 0.25 ns ceiling, trtol 1 (xtrtol takes an integer: 1,
below half of 3). Runs q_tt and q_slow_cold (`CAL_RELTOL=2.5e-4 CAL_CHGTOL=2.5e-17 CAL_TMAX=0.25n
CAL_XTRTOL=1 CAL_FINE=5`) against h_tt and h_slow_cold (S' with `CAL_FINE=5`; they were run as "S
halved" for the proof of S, with the same values written out). The table is `python3 benches/cal.py
compare` of the runs' folders. The "fine" trip points are the bench's trip points bisected five
times more (brackets of 31 uV at the comparator), referred to the comparator's input by the
attenuation fitted to every decision. A "bracket" row gives each run's fine bracket and how far
apart the two trip points can lie, from the gap between the brackets to their span; the proof
judges that upper figure.

| figure | tt: S' (h_tt) | tt: S' halved (q_tt) | difference | slow_cold: S' (h_slow_cold) | slow_cold: S' halved (q_slow_cold) | difference |
|---|---|---|---|---|---|---|
| code0 | 9 | 9 | +0 | 12 | 12 | +0 |
| code1 | 4 | 4 | +0 | 5 | 5 | +0 |
| code2 | 9 | 9 | +0 | 11 | 11 | +0 |
| code3 | 4 | 4 | +0 | 5 | 5 | +0 |
| code4 | 9 | 9 | +0 | 10 | 10 | +0 |
| code5 | 8 | 8 | +0 | 9 | 9 | +0 |
| code6 | 8 | 8 | +0 | 10 | 10 | +0 |
| cycles | 30.0000 | 30.0000 | +0.0000 | 30.0000 | 30.0000 | +0.0000 |
| codes_ok | 1.0000 | 1.0000 | +0.0000 | 1.0000 | 1.0000 | +0.0000 |
| residual0_mv | 2.5010 | 2.5010 | +0.0000 | 0.5140 | 0.5140 | +0.0000 |
| residual1_mv | 0.4990 | 0.4990 | +0.0000 | 0.4990 | 0.4990 | +0.0000 |
| residual2_mv | 1.4980 | 1.4980 | +0.0000 | 2.4970 | 2.4970 | +0.0000 |
| residual3_mv | -1.4990 | -1.4990 | +0.0000 | 0.5000 | 0.5000 | +0.0000 |
| residual4_mv | 1.4990 | 1.4990 | +0.0000 | -0.5000 | -0.5000 | +0.0000 |
| residual5_mv | -1.5000 | -1.5000 | +0.0000 | 0.5000 | 0.5000 | +0.0000 |
| residual6_mv | 0.5000 | 0.5000 | +0.0000 | 1.5000 | 1.5000 | +0.0000 |
| residual_max_mv | 2.5010 | 2.5010 | +0.0000 | 2.4970 | 2.4970 | +0.0000 |
| trip0_fine_mv | 2.3008 | 2.3008 | +0.0000 | 0.5302 | 0.5302 | +0.0000 |
| trip1_fine_mv | 0.4207 | 0.4207 | +0.0000 | 0.3898 | 0.3898 | +0.0000 |
| trip2_fine_mv | 1.6379 | 1.6380 | +0.0001 | 2.1385 | 2.1384 | -0.0001 |
| trip3_fine_mv | -1.1706 | -1.1707 | -0.0001 | 0.8909 | 0.8909 | +0.0000 |
| trip4_fine_mv | 1.8580 | 1.8580 | +0.0000 | -0.4534 | -0.3909 | +0.0625 |
| trip5_fine_mv | -1.9837 | -1.9838 | -0.0001 | 0.4847 | 0.4847 | +0.0000 |
| trip6_fine_mv | 0.4530 | 0.4530 | +0.0000 | 1.1097 | 1.1097 | +0.0000 |
| trip0 bracket | +2.2854 .. +2.3161 | +2.2855 .. +2.3162 | 0.0000 to 0.0308 apart | +0.5141 .. +0.5462 | +0.5141 .. +0.5462 | 0.0000 to 0.0321 apart |
| trip1 bracket | +0.4051 .. +0.4362 | +0.4051 .. +0.4363 | 0.0000 to 0.0312 apart | +0.3742 .. +0.4054 | +0.3742 .. +0.4054 | 0.0000 to 0.0312 apart |
| trip2 bracket | +1.6223 .. +1.6535 | +1.6224 .. +1.6536 | 0.0000 to 0.0313 apart | +2.1228 .. +2.1541 | +2.1228 .. +2.1541 | 0.0000 to 0.0313 apart |
| trip3 bracket | -1.1862 .. -1.1550 | -1.1863 .. -1.1551 | 0.0000 to 0.0313 apart | +0.8752 .. +0.9065 | +0.8752 .. +0.9065 | 0.0000 to 0.0313 apart |
| trip4 bracket | +1.8424 .. +1.8736 | +1.8424 .. +1.8737 | 0.0000 to 0.0313 apart | -0.4691 .. -0.4378 | -0.4065 .. -0.3752 | 0.0313 to 0.0939 apart |
| trip5 bracket | -1.9994 .. -1.9681 | -1.9994 .. -1.9681 | 0.0000 to 0.0313 apart | +0.4691 .. +0.5004 | +0.4691 .. +0.5004 | 0.0000 to 0.0313 apart |
| trip6 bracket | +0.4374 .. +0.4687 | +0.4374 .. +0.4687 | 0.0000 to 0.0313 apart | +1.0941 .. +1.1254 | +1.0941 .. +1.1254 | 0.0000 to 0.0313 apart |
| cpu_s | 338.3 | 717.8 |  | 344.0 | 804.1 |  |

- tt: all 119 half periods alike in the two runs (calibration, residual search and the proof's
  bisections), so every trip point lies in the same 31 uV bracket. The comparators' inputs as they
  fired agree within 0.0024 mV.
- slow_cold: the bench's own 83 half periods are alike, so the codes, cycles, residuals and brackets
  are the same. The proof's bisections part at half period 106 (comparator 4's fourth). There the
  S' run decided "above" and S' halved "below" at inputs 1.3 uV apart (9.0360 and 9.0373 mV, with
  x 0.02 uV apart). Comparator 4's trip points lie 0.031 to 0.094 mV apart; the others lie
  in the same brackets. Inputs agree within 0.022 mV in calibration and 0.0017 mV in the search.
- Largest difference of a trip point or residual: at most 0.031 mV at tt and at most 0.094 mV at
  slow_cold. Within 0.1 mV at both corners, with the same codes and cycles.

For comparison, S against S halved (= S'). The bench's own decisions are alike at both corners, but
the fine brackets allow up to 0.126 mV at tt:

| figure | tt: S (e3) | tt: S halved (h_tt) | difference | slow_cold: S (s_slow_cold) | slow_cold: S halved | difference |
|---|---|---|---|---|---|---|
| code0 | 9 | 9 | +0 | 12 | 12 | +0 |
| code1 | 4 | 4 | +0 | 5 | 5 | +0 |
| code2 | 9 | 9 | +0 | 11 | 11 | +0 |
| code3 | 4 | 4 | +0 | 5 | 5 | +0 |
| code4 | 9 | 9 | +0 | 10 | 10 | +0 |
| code5 | 8 | 8 | +0 | 9 | 9 | +0 |
| code6 | 8 | 8 | +0 | 10 | 10 | +0 |
| cycles | 30.0000 | 30.0000 | +0.0000 | 30.0000 | 30.0000 | +0.0000 |
| codes_ok | 1.0000 | 1.0000 | +0.0000 | 1.0000 | 1.0000 | +0.0000 |
| residual_max_mv | 2.5010 | 2.5010 | +0.0000 | 2.4980 | 2.4970 | -0.0010 |
| trip0_fine_mv | 2.2398 | 2.3008 | +0.0610 | 0.4983 | 0.5302 | +0.0319 |
| trip1_fine_mv | 0.3263 | 0.4207 | +0.0944 | 0.3904 | 0.3898 | -0.0006 |
| trip2_fine_mv | 1.6336 | 1.6379 | +0.0043 | 2.1082 | 2.1385 | +0.0303 |
| trip3_fine_mv | -1.2617 | -1.1706 | +0.0911 | 0.8606 | 0.8909 | +0.0303 |
| trip4_fine_mv | 1.8243 | 1.8580 | +0.0337 | -0.4539 | -0.4534 | +0.0005 |
| trip5_fine_mv | -1.9507 | -1.9837 | -0.0330 | 0.5163 | 0.4847 | -0.0316 |
| trip6_fine_mv | 0.4215 | 0.4530 | +0.0315 | 1.1107 | 1.1097 | -0.0010 |
| trip0 bracket | +2.2246 .. +2.2550 | +2.2854 .. +2.3161 | 0.0304 to 0.0915 apart | +0.4822 .. +0.5144 | +0.5141 .. +0.5462 | 0.0000 to 0.0640 apart |
| trip1 bracket | +0.3107 .. +0.3418 | +0.4051 .. +0.4362 | 0.0633 to 0.1255 apart | +0.3748 .. +0.4060 | +0.3742 .. +0.4054 | 0.0000 to 0.0318 apart |
| trip2 bracket | +1.6181 .. +1.6492 | +1.6223 .. +1.6535 | 0.0000 to 0.0354 apart | +2.0926 .. +2.1238 | +2.1228 .. +2.1541 | 0.0000 to 0.0615 apart |
| trip3 bracket | -1.2773 .. -1.2461 | -1.1862 .. -1.1550 | 0.0599 to 0.1223 apart | +0.8449 .. +0.8762 | +0.8752 .. +0.9065 | 0.0000 to 0.0616 apart |
| trip4 bracket | +1.8087 .. +1.8399 | +1.8424 .. +1.8736 | 0.0025 to 0.0649 apart | -0.4695 .. -0.4382 | -0.4691 .. -0.4378 | 0.0000 to 0.0317 apart |
| trip5 bracket | -1.9663 .. -1.9351 | -1.9994 .. -1.9681 | 0.0018 to 0.0643 apart | +0.5007 .. +0.5320 | +0.4691 .. +0.5004 | 0.0003 to 0.0629 apart |
| trip6 bracket | +0.4059 .. +0.4372 | +0.4374 .. +0.4687 | 0.0002 to 0.0628 apart | +1.0951 .. +1.1264 | +1.0941 .. +1.1254 | 0.0000 to 0.0323 apart |
| cpu_s | 140.8 | 338.3 |  | 148.8 | 344.0 |  |

The inputs as the comparators fired differ by up to 0.148 mV in calibration at slow_cold under S.
This is comparator 6, about 0.14 mV in every calibration decision; its inputs there lay 2 mV and
more from its trip point, so no vote changed.

## The four corners at S'

| corner | seed | cycles | codes 0..6 | residuals 0..6 (mV, bracket middles) | largest | codes_ok | cpu_s | run |
|---|---|---|---|---|---|---|---|---|
| tt | 1101 | 30 | 9 4 9 4 9 8 8 | 2.501 0.499 1.498 -1.499 1.499 -1.500 0.500 | 2.501 | 1 | 338.3 | h_tt |
| slow_hot | 1102 | 30 | 10 5 10 5 12 7 9 | 0.522 2.501 -1.499 -1.500 1.500 -1.500 -0.500 | 2.501 | 1 | 389.7 | p_slow_hot |
| slow_cold | 1103 | 30 | 12 5 11 5 10 9 10 | 0.514 0.499 2.497 0.500 -0.500 0.500 1.500 | 2.497 | 1 | 344.0 | h_slow_cold |
| fast_cold | 1104 | 30 | 12 6 9 4 10 6 8 | 0.478 -1.496 1.497 0.500 -1.500 0.500 1.500 | 1.500 | 1 | 402.6 | p_fast_cold |

The fine trip points (mV) at tt are 2.301 0.421 1.638 -1.171 1.858 -1.984 0.453 and at slow_cold
0.530 0.390 2.139 0.891 -0.453 0.485 1.110 (runs h_tt and h_slow_cold). S' was run at slow_hot and
fast_cold without the proof's bisections. S gave the same codes and cycles at every corner, and
bracket middles within 0.023 mV of S' (the attenuation that scales the brackets differs a little).
At S the fine trip points are: slow_hot 0.277 2.240 -1.456 -1.361 1.142 -1.486 -0.172, and
fast_cold 0.285 -1.314 1.744 0.799 -1.676 0.579 1.705 (runs s_slow_hot, s_fast_cold). Every fine
trip point lies within +-2.31 mV, inside the 3 mV limit: no residual is out of the limit and no code
is wrong at any corner.

The runs before the change (trtol 1, SPARSE, no bypass; the first measurement) gave the same codes at tt
(9 4 9 4 9 8 8) and fast_cold (12 6 9 4 10 6 8), the same cycles (30), and residual brackets that
hold the fine trip points found here. For example, fast_cold comparator 6 was [+1.501, +2.001] mV
before and is 1.705 mV at S now.

## Not done

- The proof at slow_hot and fast_cold: S' was run there for its figures and CPU only. So was S,
  which gave the same codes.
- A longer fine bisection for slow_cold's comparator 4. Its two runs part at a decision whose input
  differs by 1.3 uV, so its 0.031 to 0.094 mV is an interval, not a figure.
- The trim bench runs at S (reltol 1e-3, chgtol 1e-16, 1 ns, trtol 7, bypass). Here S put trip
  points up to about 0.09 mV from the converged ones at tt. The trim bench's own proof is doc/numerics_trim.md
  and was not repeated here.
- No run on a clean clone or under CI, where eight runs share the machine as they did here. The
  README of the previous CI run gives 21 to 24 CPU-minutes a corner for this bench on an earlier machine. That is about
  three times this machine's 6.9; if CI's machine is like that one, S' would take about 17 to 20
  minutes and break the budget, and S (about 7) would not.
- The circuit changed after these runs. Commit 04deeb9 redrew comp_sa and sw_boot, among others,
  with wires; that commit says their netlists are equal line for line up to order. One run of the
  final bench was made on it (final_tt, tt, the bench's defaults, no CAL_* variables, 02:46 to
  02:52 UTC):
  - its deck says `.options method=gear reltol=5e-4 chgtol=5e-17 klu xtrtol=3` and its log
    "Override trtol to 3";
  - cpu_s 378.3, 30 cycles, codes 9 4 9 4 9 8 8 (as before), codes_ok 1, largest residual 2.500 mV;
  - residuals 2.500 -0.499 2.496 -1.499 1.500 -1.500 0.500 mV. Against h_tt (the same settings on
    8c18875's circuit), comparator 1's bracket moved from [0, +1] to [-1, 0] mV and comparator 2's
    from [+1, +2] to [+2, +3] mV, while the adders' outputs in calibration agree within 0.003 mV.
  - The netlisted comp_sa lists its instances in another order (the two runs' netlists/ folders). The
    likely cause, inferred and not checked by a run: with the kit's mismatch on, the seeded draws go
    to the devices in netlist order, so the same seed now gives each comparator other offsets. If
    so, every seeded figure (this bench's, and the trim bench's 100 seeds) moves with such a
    reordering. That would be no fault of the circuit, but those records would need new runs.
  - The proof above was not repeated on this circuit.
