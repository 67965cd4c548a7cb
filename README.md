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
RESULTS_TABLE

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

CPU_TIME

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
