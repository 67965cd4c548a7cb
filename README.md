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
      └───────────────── x ──────────────────────────────────────► 7 x adder ─► 7 x comp_sa + trim4 ─► DOUT[6:0]
                ▲                                        u1 ─────►  (x + u1 + u2 - threshold)           │
                └──────────────── dac_drv ◄──────────────────────────────────────────────────────────────┘
    IBIAS ─► bias_casc ─► both OTAs          P1 P1D P2 P2D ─► clkgen          CLK RST_N ─► ambrez_cal ─► TRIM, CAL, HALF, RST_INT, CAL_DONE

## Results

Every figure names the run that made it and says whether it comes from the schematic (transistor
level, no layout yet), the model or a layout. "schematic" means the xschem cells with the kit's
devices, junction areas and estimated wire loads, simulated in ngspice 45. Figures marked
*(first cut)* come from `signoff sim` runs during this first cut, not from CI; CI's `signoff run`
log is the record that counts, and `signoff/pending` lists what is not met.

| row | limit | figure | source | run |
|---|---|---|---|---|
| settling (row 1) | 40 ns | 12.0 (fast_cold), 17.0 (tt), 19.1 (slow_cold), 23.2 ns (slow_hot) | schematic | `.ci/run` on a clean clone of commit 2c183b9 (signoff run's logs) |
| offset after calibration (row 2) | 97 of 100 within +-3 mV, slow_cold | 100 of 100 (residuals -2.55 to +2.81 mV); stretch +-2 mV: 88 of 100; spread before trim 9.09 mV sigma | schematic | `.ci/run` on a clean clone of commit 2c183b9, `signoff run` (its trim samples' logs) |
| trim step (project rows) | 4.3 to 5.5 mV, each corner | 4.59 (slow_cold), 7.8 (tt), 7.2 (slow_hot), 8.0 (fast_cold): missed at three corners | schematic | the same command at each corner (first cut, before the phases' fix) |
| calibration cycles (row 3) | 128 | 30 (logic bench and co-simulation); row open: the residuals after calibration reach 8.31 mV (tt), 4.83 (slow_hot), 6.15 mV (slow_cold) | transistors + logic | `.ci/run` on a clean clone of commit 2c183b9 (cal's logs) |
| SNDR, transistors (tt) | 38 dB | **37.09 dB, not met** (72 thermometer bubbles); 37.27 dB before the quantizer's timing change (F-15) | transistors | `signoff sim signoff/ambrez.toml sine --corner tt`, 512 samples, bin 7, at commit 2c183b9; the ideal loop gives 41.86 dB at that tone |
| power (row 6) | 6 mW | 0.96 mW | transistors | same sine run |
| DC conversion (every corner) | 1% FS | at most 0.11% at -0.5, 0, +0.5 FS at tt, slow_hot and slow_cold (fast_cold: see CI's log) | transistors | `.ci/run` on a clean clone of commit 2c183b9 (dc's post logs) |
| stability: integrator / resonator / CM | 60 / 60 / 45 deg | 82.2-89.0 / 77.9-83.2 / 81.2-84.4 deg over the four corners | schematic | `.ci/run` on a clean clone of commit 2c183b9 (signoff run's logs) |
| start-up | 10 us | 1.84 to 2.24 us | schematic | `.ci/run` on a clean clone of commit 2c183b9 (signoff run's logs) |
| switch transfer R.C (project row) | 1 ns | 0.36 ns (slow_cold), 0.33 ns (slow_hot) | schematic | `.ci/run` on a clean clone of commit 2c183b9 (signoff run's logs) |
| logic bench / reset test | 0 / 0 | 0 failures of 530 checks / 0 unknown outputs | RTL, gates | `make fsm_bench`, `make fsm_reset` |
| flow: violations / setup / hold | 0 / >= 0 / >= 0 | 0 / 19.98 ns / 0.14 ns | routed, sky130hd | `flow/run.sh` |
| model SNDR, mismatch loss, agreement (rows 4, 5, 7) | 38 dB, 0.5 dB, 1% | not built | model | signoff/pending |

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

CI (`.ci/run`) installs what it uses, builds everything (`make all`: xschem netlists, the logic
for co-simulation), runs `make test`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`.

## CPU time

Measured on this machine (8 cores, ngspice 45, one thread a run), the whole modulator costs about
12 s of CPU a clock cycle at tt with KLU and a 1 ns step (reltol 3e-3; 16 s at reltol 1e-3): 50
cycles took 9.7 CPU-minutes (`signoff sim` of a 40-sample dc run, doc/failures.md F-5). That is five
times the plan's estimate: about 1,250 MOSFETs (quantizer 564, first integrator 397, phase logic
167) and 330 time points a cycle. So the sine record is 512 samples with its tone chosen by the
ideal loop (DR-6: bin 7, 41.86 dB against 41.85 dB at 2^14 samples), about 270 cycles, about an
hour; each DC input is its own run of 138 cycles (128 recorded), about half an hour; signoff runs
them side by side. CI's log prints the time of each `signoff run`.

## Layout of the repository

    xschem/   leaf cells (schematic and symbol)      spice/    hand-written levels above: res2,
    benches/  decks and command benches                        quant, clkgen, adder_sw, ambrez
    meas/     measurements (SNDR, offsets, the ideal loop, tone choice)
    rtl/      ambrez_cal.sv, the calibration logic   tb/       its benches
    flow/     its OpenROAD flow                      tests/    pytest, cases/, fixtures/, faults/
    signoff/  configurations and the open items      doc/      design review, failures, datasheet

The plan's documents: `doc/design_review.rst` (the review's findings and the tests that cover
them) and `doc/failures.md` (each design failure, its cause and fix). References are cited by
title: M. Yavari, O. Shoaei, A. Rodriguez-Vazquez, "Double-sampled cascaded sigma-delta modulator
topologies for low oversampling ratios", ISCAS 2006.
