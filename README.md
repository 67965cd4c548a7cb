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
a555c2e (its `signoff run` logs, 2026-12-22, 45 minutes on 8 cores); the others name their run.
`signoff/pending` lists what is not met and why; doc/datasheet.md holds every figure of that run.

| row | limit | figure | source | run |
|---|---|---|---|---|
| SNDR, transistors (tt) | 38 dB | **39.70 dB**, two 512-sample records from two start states pooled (38.93 and 40.64 dB alone); the ideal loop replaying the bench's start, pooled the same way: 40.05 dB; no bubble, no overload. One 2048-sample record: 40.80 dB (`make sine-long`, below) | schematic | (CI) sine |
| power (row 6, tt) | 6 mW | 1.03 mW (0.97 mW from the sources, signed, plus 0.06 mW estimated for the logic) | schematic | (CI) the same run |
| DC conversion (every corner) | 1% FS | 0 or 0.11% (one code in 256 samples) at each of the 12 runs; no bubble | schematic | (CI) dc, 12 runs |
| model agreement (row 7) | 1% FS | at most 0.22% (slow_cold, -0.5 FS); 0 to 0.11% elsewhere | model against schematic | (CI) dc's post script, the same 12 runs |
| calibration cycles (row 3) | 128 | 30 at every corner, printed only with every residual within 3 mV: largest residuals 2.50 (tt), 2.50 (slow_hot), 2.50 (slow_cold), 2.50 mV (fast_cold) | transistors + logic | (CI) cal |
| offset after calibration (row 2, slow_cold) | 97 of 100 within +-3 mV | **98 of 100** (residuals -3.61 to +2.54 mV: samples 10 and 6 end at -3.61 and -3.05 mV, each one code from the best, where by the nominal step the calibration-mode trip lay about 1.3 mV from the conversion-mode one, beyond the half step's margin; the same seeds on the netlists before the schematics' redraw, whose order sets which device takes which mismatch draw, gave 100 of 100 at reltol 1e-3: `signoff sim signoff/ambrez.toml trim --corner slow_cold`, commit 8c18875's netlists, 2026-12-22 01:20 UTC); stretch +-2 mV: 79 of 100; spread before trim 5.90 mV (sigma) | schematic | (CI) trim, 100 seeds |
| stability: integrator / resonator / CM | 60 / 60 / 45 deg | 83.3-91.1 / 78.5-83.5 / 83.2-87.1 deg over the four corners | schematic (IP's own cells) | (CI) stability |
| settling (row 1) | 40 ns | 19.4 (tt), 25.9 (slow_hot), 21.9 (slow_cold), 14.0 ns (fast_cold); on int1's extraction (its load from schematics) 25.3 (tt), 32.0 (slow_hot), 27.1 (slow_cold), 20.0 ns (fast_cold) | schematic; extracted | (CI) int1_settle in ambrez.toml and in int1.toml (open there only because its load cells are not drawn) |
| start-up | 10 us | 1.79 (tt), 1.94 (slow_hot), 2.19 (slow_cold), 1.79 us (fast_cold), through RST_N's release and RST_INT's | schematic (IP's own cells) | (CI) startup |
| MOSFETs (project row) | 800 | 797 instances (quantizer 350, int1 236, clkgen 128, res2 64, bias 19) | schematic netlist | (CI) mosfets |
| trim step (project rows) | 4.3 to 5.5 mV, range +-30 mV, monotonic | 4.57 (tt), 4.49 (slow_hot), 4.61 (slow_cold), 4.45 mV (fast_cold); range +35.6..+36.9 / -31.2..-32.3 mV; 7 -> 8 step 0.99-1.02 steps | schematic | (CI) trimstep |
| decision-to-DAC margin (project row) | 0.5 ns | 2.69 (tt), 1.78 (slow_hot), 1.27 (slow_cold), 3.07 ns (fast_cold) | schematic | (CI) timing |
| bootstrapped switch stress (project row) | 1.98 V | 1.83 (tt), 1.65 (slow_hot), 1.66 (slow_cold), **2.0015 V (fast_cold): open** after three attempts, on a phase pin driven by clkgen's kit buffer (doc/failures.md F-20) | schematic | (CI) stress |
| switch transfer R.C (project row) | 1 ns | 0.59 (slow_cold), 0.49 ns (slow_hot) | schematic | (CI) switch |
| int1 drawn: DRC / LVS / area | 0 / match / 60,000 um2 | 0 (Magic and KLayout) / match / 53,500 um2 | layout | (CI) signoff/int1.toml |
| logic bench / reset test / flow | 0 / 0 / 0, >= 0, >= 0 | 0 failed checks / 0 unknown outputs / 0 violations, setup 19.98 ns, hold 0.14 ns | RTL, gates, routed | (CI) fsm_bench, fsm_reset, fsm_flow |
| model SNDR (row 4; stretch 40 dB) | 38 dB | 42.05 (tt), 42.01 (slow_hot), 41.95 (slow_cold), 41.97 dB (fast_cold): means of six 2^14-sample records (tone phases and noise seeds); the ideal loop gives 41.85 dB on bin 359 | model, parameters from block runs on the schematic | (CI) model |
| mismatch loss (row 5) | 0.5 dB | -0.10 (tt), -0.05 (slow_hot), -0.08 (slow_cold), -0.08 dB (fast_cold): no loss that the records resolve (standard error 0.03 to 0.09 dB) | model | (CI) model |
| planted faults | each fails its row | the OTA's tail at L=20 (settling), the resonator's Ci at half its side (model SNDR), the logic's bit counter one cycle short (logic bench), a unit of path A on path B's top plate in int1's layout (LVS) | | (CI) faults |

## Runs outside CI

Each is a make target whose result is recorded here with the run that made it (design review FC-1,
FC-2, FC-14, DR-2); none runs in CI.

| run | what it is for | result |
|---|---|---|
| `make numerics` | the step-halving proof of the whole-modulator decks' setting at tt and fast_cold (FC-1, FC-13) | 2026-12-22, commit 8c18875's circuit, 84 samples: no decision against an input above 2 mV (largest 0.30 mV at tt, 0.86 mV at fast_cold); first differing decision on 0.05 mV (tt) and 0.66 mV (fast_cold); doc/numerics.md |
| trim and cal settings (CR-5) | each bench against its settings halved, on its own figures | cal: proven at tt and slow_cold (doc/numerics_cal.md); trim: reltol 5e-4 with KLU proven over 100 samples at slow_cold and the nominal runs at slow_cold and tt (doc/numerics_trim.md), 2026-12-22 |
| `make sine-long` | the sine bench at tt over one 2048-sample record (FC-2, CR-2) | **40.80 dB** (the ideal loop from the bench's start 42.17 dB), no bubble, no overload, 1.03 mW; commit 8c18875's circuit, `signoff sim benches/sine_long.toml sine --corner tt`, 2026-12-22, 62 CPU-minutes |
| `make sine-slow-cold` | the sine bench (two records) once at slow_cold (DR-2) | **41.12 dB** pooled (records 40.17 and 42.34 dB; the ideal loop pooled 40.05 dB), no bubble, no overload, 0.90 mW; commit 04deeb9, 2026-12-22 |
| `make crossings` | each block's shortest bench at fast and hot at 1.62 V, and passives against transistors (res and cap high with ff, low with ss); slow and cold is the locked slow_cold, which CI runs | commit 04deeb9, 2026-12-22: every row met at the three crossings (doc/crossings.md, generated by the script) |
| `make powerup` | the whole modulator powered up with two mismatch seeds at tt: RST_N's release, the logic in co-simulation, conversion of a +0.25 FS DC input (FC-14) | both seeds: CAL_DONE 30 cycles after RST_N's release; conversion error 0.45% FS (mean levels 0.2455 and 0.2545 over 64 cycles), against the plan's 128 cycles and 1% FS; commit 8c18875's circuit, `signoff sim benches/powerup.toml powerup --corner tt`, 2026-12-22, about 21 CPU-minutes a seed |
| `python3 doc/datasheet.py --build B --run R` | doc/datasheet.md and its plots from a finished CI run's folders (B/signoff/ambrez, B/signoff/int1) | run on the folders of CI's run of commit a555c2e (2026-12-22) |
| `make layout-png`, `make sch-png` | the pictures of int1's layout and of four leaf cells' schematics (doc/) | 2026-12-22, commits f4e79c9 and 04deeb9 |

## Using it

Tools the project needs, on the machine kind `chip`: ngspice 45, xschem, Icarus Verilog, Yosys,
OpenROAD-flow-scripts (`$FLOW_HOME`), SKY130 in `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest, and **`signoff`**, the project's sign-off tool (`signoff help`). Only the last line
`SIGNOFF PASS` of `signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is
on `signoff/pending`.

On a fresh machine, from the project's root:

    make all && signoff sim signoff/ambrez.toml sine --corner tt    # the main job: the whole modulator
                                                                    # converting a -3 dBFS sine at tt,
                                                                    # two 512-sample records side by
                                                                    # side (about 17 minutes on two
                                                                    # cores); prints sndr_db (pooled)
                                                                    # and power_mw
    make test                                                       # the project's own tests

CI (`.ci/run`) installs what it uses, builds everything (`make all`: xschem netlists with their
net-name check, the logic for co-simulation, the drawn first integrator, the model), runs `make
test`, then `signoff run` on each configuration in `signoff/` (`ambrez.toml`, the whole IP, at `-j`
the core count; `int1.toml`, the drawn first integrator, on two more), prints each run's time, a
table of each bench's runs (doc/cpu_table.py) and `signoff/pending`.

## CPU time

The whole modulator has 797 MOSFET instances (the project row `mosfets`, counted by
benches/mosfets.py from the netlist that signoff simulates; an instance with m counts once, as the
simulator evaluates it once; 869 with every m expanded): the quantizer 350 (seven comparators of
24, seven adders with their trims of 19, the shared bottom-plate switches 49), the first integrator
236, clkgen 128, the resonator 64, the bias 19. The plan's budget is 800 (aim 700).

On the proven settings (gear, reltol 1e-3, bypass, 1 ns step ceiling) a clock cycle of the whole
modulator costs 3.33 s of CPU at tt and 3.72 s at fast_cold on one thread (the step-halving runs
of doc/numerics.md, 62 cycles each with the reset, two runs side by side on a machine running about
eight), against the plan's 9 s estimate. A 512-sample record of the sine bench takes about 14 to
18 CPU-minutes; a dc run (143 cycles) about 8 to 12, depending on what runs beside it.

CI's runs (`.ci/run` on a clean clone of commit a555c2e, 8 cores, 04:30 to 05:15 UTC on
2026-12-22, nothing else running): `signoff run signoff/ambrez.toml` 2,659 s with `-j 8`,
`signoff run signoff/int1.toml` 564 s beside it with `-j 2`, the whole `.ci/run` 45
minutes. Each bench's runs (doc/cpu_table.py, printed by `.ci/run`; a run's wall time is its
folder's first file to its last write, so for a one-thread run its CPU time stretched by the others
beside it):

| configuration | bench | runs | wall minutes, added | longest run, minutes | CPU minutes printed by the bench (cpu_s) |
|---|---|---|---|---|---|
| ambrez | cal | 4 | 30.0 | 8.5 | 26.1 (4 runs) |
| ambrez | dc | 12 | 145.5 | 14.0 | not printed |
| ambrez | fsm_bench | 1 | 0.0 | 0.0 | not printed |
| ambrez | fsm_flow | 1 | 1.7 | 1.7 | not printed |
| ambrez | fsm_reset | 1 | 0.0 | 0.0 | not printed |
| ambrez | int1_settle | 4 | 7.2 | 2.0 | not printed |
| ambrez | model | 8 | 2.8 | 0.4 | 2.7 (8 runs) |
| ambrez | mosfets | 1 | 0.0 | 0.0 | not printed |
| ambrez | sine | 1 | 21.6 | 21.6 | 35.8 (1 run) |
| ambrez | stability | 4 | 3.5 | 1.1 | not printed |
| ambrez | startup | 4 | 15.4 | 4.1 | not printed |
| ambrez | stress | 4 | 3.6 | 1.0 | not printed |
| ambrez | switch | 2 | 0.0 | 0.0 | not printed |
| ambrez | timing | 4 | 20.6 | 5.3 | not printed |
| ambrez | trim | 100 | 41.9 | 0.6 | 41.4 (100 runs) |
| ambrez | trimstep | 4 | 20.6 | 5.4 | not printed |
| int1 | int1_settle | 4 | 17.2 | 4.8 | not printed |

The trim search took 24.8 CPU-seconds a sample on average (the plan's budget 30; 19.6 to 34.7 s
with eight runs beside each), the co-simulated calibration 6.1 to 6.8 CPU-minutes a corner (the
plan's 10). The longest single run is the sine (two records side by side, about 22 minutes),
started first with the dc runs. All told about 300 CPU-minutes: a machine with 2 cores would need
about 150 minutes, over CI's 120 (signoff/pending, ci_two_cores).

## Layout of the repository

    xschem/   leaf cells (schematic and symbol)      spice/    hand-written levels above: res2,
    benches/  decks and command benches                        quant, clkgen, adder_sw, ambrez
    model/    the real-number model (SystemVerilog, Icarus) and its driver
    meas/     measurements (SNDR, offsets, the ideal loop, tone choice)
    rtl/      ambrez_cal.sv, the calibration logic   tb/       its benches
    flow/     its OpenROAD flow                      tests/    pytest, cases/, fixtures/, faults/
    layout/   int1.tcl, the drawn first integrator   mk/       make rules, the net-name check
    signoff/  configurations and the open items      doc/      datasheet, design review, failures,
                                                               numerics, crossings, pictures

The plan's documents: `doc/datasheet.md` (generated from CI's run), `doc/design_review.rst` (the
reviews' findings, DR-1..DR-9, R2-1..R2-3, FC-1..FC-14, CR-1..CR-5 and the new trim's TR-1..TR-6,
TR2-1, and the tests that cover them), `doc/failures.md` (each design failure, its cause and fix)
and `doc/numerics.md` (the simulator settings and their proofs, with doc/numerics_trim.md and
doc/numerics_cal.md). References are cited by
title: M. Yavari, O. Shoaei, A. Rodriguez-Vazquez, "Double-sampled cascaded sigma-delta modulator
topologies for low oversampling ratios", ISCAS 2006.
