# ambrez

ambrez is the baseband ADC of a low-power radio receiver: a double-sampled second-order
delta-sigma modulator on SKY130 that converts at 20 MS/s with an oversampling ratio of 8, for
38 dB SNDR in a 1.25 MHz band. Its noise transfer function is the FIR (1 - z^-1)^2 (1 + z^-1): the
zero at fs/2 comes from a double-sampled resonator and keeps the sampling paths' mismatch from
folding quantization noise into the band. The signal reaches the quantizer through a passive
switched-capacitor adder (unity STF), and seven StrongARM comparators, whose 4-bit trims a
calibration logic sets at power-up, quantize it to 8 levels.

    INP/INN ─► int1: double-sampled integrator ─u1─► res2: double-sampled resonator ─u2─┐
      │        (Cs A/B = the 3-bit DAC, ota_fc,       (Ci_a on P1, Ci_b on P2)          │
      │         cmfb_sc, sw_boot inputs)                                                 ▼
      └───────────────── x ──────────────────────────────────────► 7 x adder + trim4 ─► 7 x comp_sa ─► DOUT[6:0]
                ▲                                        u1 ─────►  (x + u1 + u2 - threshold       │
                │                                                    + trim, on the top plates)    │
                └──────────────── dac_drv ◄─────────────────────────────────────────────────────────┘
    IBIAS ─► bias_casc ─► both OTAs     P1 P1D P2 P2D, CAL ─► clkgen ─► every phase (int1, res2, quantizer)
    CLK RST_N ─► ambrez_cal ─► TRIM, CAL, HALF, RST_INT, CAL_DONE

## Results

Every figure names the run that made it and says whether it comes from the schematic (transistor
level, no layout), an extracted layout or the model. "schematic" means the xschem cells with the
kit's devices, junction areas and estimated wire loads, simulated in ngspice 45 on the settings
that doc/numerics.md proves. Figures marked (CI) come from `.ci/run` on a clean clone of commit
9e7cdd6 (its `signoff run` logs, 2026-12-21); the others name their run. `signoff/pending`
lists what is not met and why.

| row | limit | figure | source | run |
|---|---|---|---|---|
| SNDR, transistors (tt) | 38 dB | **38.72 dB** with 1.25 us of reset in that run (the ideal loop from the bench's own start: 45.33 dB; no bubble, no overload). The 512-sample figure moves by several dB with small changes: `signoff sim` runs at tt with 1.8 us of reset gave 42.56 dB on commit eaffb21's circuit and 38.52 dB on commit 9bf4dc1's (before the switch's attempt 3), 43.20 dB in CI on commit dcf5dcb; the sine deck is back at 1.8 us | schematic | (CI) sine, 512 samples, bin 7 |
| power (row 6, tt) | 6 mW | 1.03 mW (0.97 mW from the sources, signed, plus 0.06 mW estimated for the logic) | schematic | (CI) the same run |
| DC conversion (every corner) | 1% FS | at most 0.22% (fast_cold, +0.5 FS); 0 or 0.11% (one code in 256 samples) at the other 11 runs; no bubble | schematic | (CI) dc, 12 runs, 1.25 us of reset |
| model agreement (row 7) | 1% FS | at most 0.22% (slow_cold, -0.5 FS); 0 to 0.11% elsewhere | model against schematic | (CI) dc's post script, the same 12 runs |
| calibration cycles (row 3) | 128 | 30 at every corner, printed only with every residual within 3 mV: largest residuals 2.50 (tt), 2.50 (slow_hot), 2.25 (slow_cold), 1.75 mV (fast_cold) | transistors + logic | (CI) cal |
| offset after calibration (row 2, slow_cold) | 97 of 100 within +-3 mV | 98 samples printed, all within +-3 mV (residuals -2.53 to +2.53 mV); **2 samples stopped** on a bench error (a limit 11 uV inside a bracket after the final attenuation fit), mended in commit 05f180a; stretch +-2 mV: 83 of the 98; spread before trim 5.89 mV (sigma). With the mend (`signoff sim signoff/ambrez.toml trim --corner slow_cold --samples 100` on commit 26610d4): **100 of 100**, stretch 85 of 100, spread 5.92 mV | schematic | (CI) trim, 100 seeds; the `signoff sim` run named |
| stability: integrator / resonator / CM | 60 / 60 / 45 deg | 83.3-91.1 / 78.5-83.5 / 83.2-87.1 deg over the four corners | schematic (IP's own cells) | (CI) stability |
| settling (row 1) | 40 ns | 19.4 (tt), 25.9 (slow_hot), 21.9 (slow_cold), 14.0 ns (fast_cold); on int1's extraction (its load from schematics) 25.2 (tt), 32.0 (slow_hot), 27.1 (slow_cold), 19.9 ns (fast_cold) | schematic; extracted | (CI) int1_settle in ambrez.toml and in int1.toml (open there only because its load cells are not drawn) |
| start-up | 10 us | 1.79 (tt), 1.94 (slow_hot), 2.19 (slow_cold), 1.79 us (fast_cold), through RST_N's release and RST_INT's | schematic (IP's own cells) | (CI) startup |
| trim step (project rows) | 4.3 to 5.5 mV, range +-30 mV, monotonic | 4.57 (tt), 4.49 (slow_hot), 4.61 (slow_cold), 4.45 mV (fast_cold); range +35.6..+36.9 / -31.2..-32.3 mV; 7 -> 8 step 0.99-1.02 steps | schematic | (CI) trimstep |
| decision-to-DAC margin (project row) | 0.5 ns | 2.69 (tt), 1.78 (slow_hot), 1.27 (slow_cold), 3.07 ns (fast_cold) | schematic | (CI) timing |
| bootstrapped switch stress (project row) | 1.98 V | 1.83 (tt), 1.65 (slow_hot), 1.66 (slow_cold), **2.003 V (fast_cold): open** after three attempts, on a phase pin driven by clkgen's kit buffer (doc/failures.md F-20) | schematic | (CI) stress |
| switch transfer R.C (project row) | 1 ns | 0.59 (slow_cold), 0.49 ns (slow_hot) | schematic | (CI) switch |
| int1 drawn: DRC / LVS / area | 0 / match / 60,000 um2 | 0 (Magic and KLayout) / match, 284 devices / 53,500 um2 | layout | (CI) signoff/int1.toml |
| logic bench / reset test / flow | 0 / 0 / 0, >= 0, >= 0 | unchanged logic: 0 of 530 / 0 / 0 violations | RTL, gates, routed | (CI) fsm_bench, fsm_reset, fsm_flow |
| model SNDR (row 4; stretch 40 dB) | 38 dB | 42.05 (tt), 42.01 (slow_hot), 41.95 (slow_cold), 41.97 dB (fast_cold): means of six 2^14-sample records (tone phases and noise seeds); the ideal loop gives 41.85 dB on bin 359 | model, parameters from block runs on the schematic | (CI) model |
| mismatch loss (row 5) | 0.5 dB | -0.10 (tt), -0.05 (slow_hot), -0.08 (slow_cold), -0.08 dB (fast_cold): no loss that the records resolve (standard error 0.03 to 0.09 dB) | model | (CI) model |

## Runs outside CI

| run | what it is for | state |
|---|---|---|
| `make numerics` | the step-halving proof of the long decks' settings (design review FC-1) | run at tt on commit 5520826 (F-28's calibration window, before F-31's plate units): the first changed decision on a 0.22 mV input, a tie; doc/numerics.md |
| `make crossings` | each block's shortest bench at fast and hot at 1.62 V, and passives against transistors (res and cap high with ff, low with ss); slow and cold is the locked slow_cold, which CI runs | run on commit d4bc225: every row met at the three crossings (doc/crossings.md, generated by the script) |
| `make sine-slow-cold` | the sine bench once at slow_cold (DR-2) | run on commit 5520826 (before F-31's plate units in the adders): **41.37 dB** (the ideal loop from the bench's start 45.33 dB), no bubble, no overload, 0.90 mW (`build/sine_slow_cold`, 2026-12-21) |
| `make sine-long` | the sine bench at tt over 2048 samples (FC-2) | built, not run yet |
| `make powerup` | the whole modulator powered up with two mismatch seeds at tt: RST_N's release, the logic in co-simulation, DC conversion (issue part 3) | no run of it has ended yet: this session's were stopped to leave CI the cores (signoff/pending) |
| `python3 doc/datasheet.py --build B --run R` | doc/datasheet.md and its plots from a finished CI run's folders (B/signoff/ambrez, B/signoff/int1) | run on CI's folders of commit 9e7cdd6 (2026-12-21) |
| `make layout`, `signoff run signoff/int1.toml` | the drawn first integrator: DRC (Magic, KLayout), LVS, C extraction | in CI; `doc/int1_layout.png` |

## Using it

Tools the project needs, on the machine kind `chip`: ngspice 45, xschem, Icarus Verilog, Yosys,
OpenROAD-flow-scripts (`$FLOW_HOME`), SKY130 in `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest, and **`signoff`**, the project's sign-off tool (`signoff help`). Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is
on `signoff/pending`.

On a fresh machine, from the project's root:

    make all && signoff sim signoff/ambrez.toml sine --corner tt    # the main job: the whole modulator
                                                                    # converting a -3 dBFS sine at tt;
                                                                    # prints sndr_db and power_mw
    make test                                                       # the project's own tests

CI (`.ci/run`) installs what it uses, builds everything (`make all`: xschem netlists with their
net-name check, the logic for co-simulation, the drawn first integrator), runs `make test`, then
`signoff run` on each configuration in `signoff/` (`ambrez.toml`, the whole IP; `int1.toml`, the
drawn first integrator), prints each run's time and `signoff/pending`.

## CPU time

The whole modulator has 797 MOSFET instances (the first cut 1,267; the plan's budget is 800): the
quantizer 350 (seven comparators of 24, seven adders with their trims of 19, the shared bottom-plate
switches 49), the first integrator 236, clkgen 128 (its three strongest drivers, SHARE's, SHT's and
LATB's, are its own: each group of parallel fingers one instance with m, where the kit's cells
have 84 instances), the resonator 64, the bias 19 (counted from the netlists, kit cells by their
transistors). On the proven settings
(gear, reltol 1e-3, bypass, 1 ns step ceiling) a clock cycle of the whole modulator costs about
9.6 s of CPU at tt on one thread before clkgen's own drivers (a 20-sample window of the dc deck, 283
s of analysis, 62,004 Newton iterations, 11,301 accepted and 2,723 rejected time points, machine
otherwise idle) and about 8.8 s with them (the iterations scale with the instances), against the
plan's 6 s. Eight such runs side by side each took 1.2 times the CPU of one alone (364 against 303
s; ten runs on the 8 cores); a trim sample 58 s alone, 76 s beside three others. So the sine record
stays at 512 samples (about 280 cycles), each DC input is a run of its own of 143 cycles (1.25 us
of reset, then 128 cycles), and signoff starts the long runs first, one a core.

The model bench (benches/model.py) costs about 1 CPU-minute a run, two runs a corner (its rows'
two conditions): 25 s of block runs in ngspice and 12 records of 2^14 samples in Icarus. The dc
bench's post script adds about 25 CPU-seconds a run for the model's side of row 7.

CI's runs (`.ci/run` on a clean clone of commit 9e7cdd6, 8 cores, started 17:26; from 18:34 two
`signoff sim` sine runs of the diagnosis beside it): signoff/int1.toml 1,555 s; the ambrez.toml
wall times of its runs (each with 8 to 10 runs side by side): the sine 3,702 s, each DC input 1,760
to 2,180 s, cal 1,250 to 1,430 CPU-seconds a corner (its `cpu_s`), the trim bench 67 CPU-seconds a
sample on average (110 CPU-minutes for the 100), the rest (trimstep, timing, startup, stress,
stability, int1_settle, switch, model, the logic) the last 50 minutes. `signoff run signoff/ambrez.toml` took 7,974 s and the whole
`.ci/run` 8,022 s (134 minutes); its verdict was FAIL on two trim samples' bench error, mended since
(commit 05f180a).
That is over the 100 minutes CI is allowed (signoff/pending, ci_time): the locked rows alone need
about 520 CPU-minutes at one thread. The step-halving runs rejected every looser setting tried
(doc/numerics.md: trtol 14, a 5 ns ceiling, trapezoidal for dc), so the way down is the plan's
6 s a clock cycle: fewer instances and time points in the comparators, clkgen and the DAC drive.

## Layout of the repository

    xschem/   leaf cells (schematic and symbol)      spice/    hand-written levels above: res2,
    benches/  decks and command benches                        quant, clkgen, adder_sw, ambrez
    model/    the real-number model (SystemVerilog, Icarus) and its driver
    meas/     measurements (SNDR, offsets, the ideal loop, tone choice)
    rtl/      ambrez_cal.sv, the calibration logic   tb/       its benches
    flow/     its OpenROAD flow                      tests/    pytest, cases/, fixtures/, faults/
    layout/   int1.tcl, the drawn first integrator   mk/       make rules, the net-name check
    signoff/  configurations and the open items      doc/      design review, failures, numerics,
                                                               crossings, layout picture

The plan's documents: `doc/design_review.rst` (the reviews' findings, DR-1..DR-9, R2-1..R2-3,
FC-1..FC-11 and the new trim's TR-1..TR-6, TR2-1, and the tests that cover them),
`doc/failures.md` (each design failure, its cause and fix) and `doc/numerics.md` (the long decks'
simulator settings and their proof). References are cited by
title: M. Yavari, O. Shoaei, A. Rodriguez-Vazquez, "Double-sampled cascaded sigma-delta modulator
topologies for low oversampling ratios", ISCAS 2006.
