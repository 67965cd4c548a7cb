#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from a finished `signoff run` of signoff/ambrez.toml and
signoff/int1.toml (CI's run folders, build/signoff/ambrez and build/signoff/int1, or a clean
clone's): the specification's table with each figure, its corner, its source and the run, and the
plots that the datasheet names. It simulates nothing but the real-number model (Icarus) for the
SNDR-against-level curve, with the parameters that the model bench wrote at tt.

    python3 doc/datasheet.py [--build BUILD] --run "CI of commit abc1234, 2026-12-21"

Every figure it writes comes from the run folders it reads; a missing folder, file or figure stops
it (exit 1), so a datasheet is never written from part of a run.
"""
import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import sndr  # noqa: E402

DOC = ROOT / "doc"


class SheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.exists():
        raise SheetError(f"missing {path}")
    return path


def values(spec):
    """Rows of signoff's values.csv: (row, where, value, unit, netlist)."""
    with need(spec / "values.csv").open() as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise SheetError(f"{spec / 'values.csv'} holds no figure")
    return rows


def table(spec):
    """signoff's table.md, parsed: about text -> dict of its columns."""
    out = []
    lines = need(spec / "table.md").read_text().splitlines()
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    for ln in lines[2:]:
        if ln.startswith("|"):
            out.append(dict(zip(head, [c.strip() for c in ln.strip("|").split("|")])))
    return out


def figure(log, name):
    m = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", need(log).read_text(), re.M)
    if not m:
        raise SheetError(f"{log}: no '{name} = number'")
    return float(m[-1])


def plot_spectrum(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    runs = sorted((spec / "sine").glob("tt_*"))
    if not runs:
        raise SheetError(f"no sine run at tt under {spec / 'sine'}")
    curves = []
    for name in ("a", "b"):         # benches/sine.py: two records from two start states
        codes, head = sndr.read_record(need(runs[0] / f"record_{name}" / "record.txt"))
        curves.append((f"transistors, tt, record {name}, {len(codes)} samples", codes, head["tone_bin"]))
    models = sorted((spec / "model").glob("tt_amplitude_dbfs_-3.0"))
    if not models:
        raise SheetError(f"no model run at tt under {spec / 'model'}")
    mcodes, mhead = sndr.read_codes(need(models[0] / "matched_0_record.txt"))
    curves.append(("model, tt, %d samples" % len(mcodes), mcodes, mhead["tone_bin"]))
    for label, c, tb in curves:
        lv = (2.0 * np.asarray(c, float) - 7.0) / 7.0
        n = len(lv)
        ps = np.abs(np.fft.rfft(lv)) ** 2 / (n / 2) ** 2         # a full-scale sine: 0 dBFS in its bin
        f = np.arange(len(ps)) * 20e6 / n
        ax.semilogx(f[1:] / 1e6, 10 * np.log10(ps[1:] + 1e-30), lw=0.7,
                    label=f"{label}: SNDR {sndr.sndr_db(c, tb):.1f} dB")
    ax.axvline(1.25, color="k", ls=":", lw=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("power (dBFS a bin)")
    ax.set_ylim(-140, 5)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("Output spectrum, -3 dBFS sine (band edge 1.25 MHz dotted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return runs[0], models[0]


def plot_sndr_level(model_run, out, work):
    """SNDR against input level, the model with the parameters its bench used at tt (matched paths,
    the first tone phase and noise seeds)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import run_model
    text = need(model_run / "matched_0_params.txt").read_text()
    params = {}
    for ln in text.splitlines():
        f = ln.split()
        if len(f) == 3 and not ln.startswith("#"):
            name = f[0] if f[1] == "-1" else "%s_%s" % (f[0], f[1])
            params[name] = float(f[2])
    levels = np.arange(-40.0, 1.0, 3.0)
    result = []
    work.mkdir(parents=True, exist_ok=True)
    vvp = run_model.compile_model(work)
    for lv in levels:
        codes, _, _ = run_model.run(params, work, 2 ** 14, tone_bin=359, amplitude_dbfs=float(lv),
                                    name="level", vvp=vvp)
        result.append(sndr.sndr_db(codes, 359))
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    ax.plot(levels, result, "o-", ms=3)
    ax.axhline(38, color="r", ls=":", lw=0.8, label="row 4: 38 dB at -3 dBFS")
    ax.set_xlabel("input (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title("SNDR against input level: the model at tt, 2^14 samples", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return list(zip(levels, result))


def plot_offsets(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = sorted((spec / "trim").glob("slow_cold_sample_*"))
    if not runs:
        raise SheetError(f"no trim samples under {spec / 'trim'}")
    before, after, stopped = [], [], []
    for r in runs:
        try:
            b, a = figure(r / "command.log", "offset_before_mv"), figure(r / "command.log", "residual_mv")
        except SheetError:
            stopped.append(r.name)
            continue
        before.append(b)
        after.append(a)
    fig, ax = plt.subplots(figsize=(5.2, 3.4))
    bins = np.arange(-20, 20.5, 1.0)
    ax.hist(before, bins=bins, alpha=0.6, label="before calibration (sigma %.2f mV)" % np.std(before))
    ax.hist(after, bins=bins, alpha=0.8, label="after (within %.2f mV)" % max(abs(a) for a in after))
    ax.axvline(-3, color="r", ls=":", lw=0.8)
    ax.axvline(3, color="r", ls=":", lw=0.8, label="row 2: +-3 mV")
    ax.set_xlabel("comparator offset at its input (mV)")
    ax.set_ylabel("samples")
    ax.legend(fontsize=7)
    ax.set_title("Comparator 6, 100 mismatch samples, slow_cold (trim bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return len(runs), stopped


def plot_settling(spec, out):
    """The first integrator's output after the full-scale step, at each corner of the settling
    row's runs (int1_settle's settle.txt): its distance from the settled value against the time
    from the DAC step, with the 0.1% band."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs = sorted((spec / "int1_settle").glob("*"))
    if not runs:
        raise SheetError(f"no settling run under {spec / 'int1_settle'}")
    fig, ax = plt.subplots(figsize=(5.6, 3.4))
    for r in runs:
        log = need(r / "run.log")
        wave = np.loadtxt(need(r / "settle.txt"))
        u1_end, settle = figure(log, "u1_end"), figure(log, "settle_ns")
        u1_before = figure(log, "u1_before")
        # the deck's step instant: tsh + 401 ns, read back from the deck as run
        m = re.search(r"(?im)^\.param\s+tsh\s*=\s*([0-9.]+(?:e[+-]?\d+)?)([fpnum]?)\b", need(r / "run.sp").read_text())
        if not m:
            raise SheetError(f"{r / 'run.sp'}: no plain .param tsh")
        scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[m.group(2).lower()]
        t_step = float(m.group(1)) * scale + 401e-9
        t, u = wave[:, 0], wave[:, 1]
        keep = (t >= t_step) & (t <= t_step + 45e-9)
        err = np.abs(u[keep] - u1_end) / abs(u1_end - u1_before)
        ax.semilogy((t[keep] - t_step) * 1e9, np.maximum(err, 1e-6), lw=0.8,
                    label=f"{r.name}: {settle:.1f} ns to 0.1%")
    ax.axhline(1e-3, color="k", ls=":", lw=0.8)
    ax.axvline(40, color="r", ls=":", lw=0.8, label="row 1: 40 ns")
    ax.set_xlabel("time from the DAC step (ns)")
    ax.set_ylabel("|u1 - settled| / step")
    ax.set_ylim(1e-5, 2)
    ax.legend(fontsize=7)
    ax.set_title("First integrator, full-scale step (int1_settle, schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return [r.name for r in runs]


PINS = """| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog blocks and the logic |
| INP, INN | in | differential input about VCM = 0.9 V, driven through 100 ohm a side; full scale +-0.6 V differential |
| VREFP, VREFN | in | DAC references, 1.2 V and 0.6 V, through 10 ohm each |
| VCMO, VCMI | in | OTA output and input common modes, 0.6 V and 0.4 V |
| IBIAS | in | 10 uA into the IP's NMOS diode, from a high-impedance source |
| CLK | in | 10 MHz clock of the calibration logic. It rises 75 ns into each period of the phases. |
| P1, P1D, P2, P2D | in | high from 0 to 46 ns (P1), 1 to 47 ns (P1D), 50 to 96 ns (P2) and 51 to 97 ns (P2D) of each 100 ns period, with 0.2 ns edges, driven through 200 ohm. Samples are taken at P1D's and P2D's falls. The comparators decide in the 3 ns from P1D's (P2D's) fall to P2's (P1's) rise, so that gap must not be shorter. |
| RST_N | in | active-low reset, held at least 10 us after VDD is in range; its release starts calibration |
| DOUT[6:0] | out | thermometer code, new every half period (20 MS/s), valid from 5 ns after each sampling instant |
| CAL_DONE | out | high once calibration has ended, 30 CLK cycles after RST_N's release. DOUT is valid from then on. |
"""


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default=str(ROOT / "build"), help="the folder holding signoff/ambrez and signoff/int1")
    ap.add_argument("--run", required=True, help="the run that made the figures, named in the datasheet")
    a = ap.parse_args(argv)
    build = Path(a.build)
    spec = need(build / "signoff" / "ambrez" / "spec")
    report = json.loads(need(build / "signoff" / "ambrez" / "report.json").read_text())
    vals = values(spec)
    rows = table(spec)
    int1_vals = values(need(build / "signoff" / "int1" / "spec"))
    work = build / "datasheet"
    work.mkdir(parents=True, exist_ok=True)
    sine_run, model_run = plot_spectrum(spec, DOC / "datasheet_spectrum.png")
    level = plot_sndr_level(model_run, DOC / "datasheet_sndr_level.png", work)
    nsamp, stopped = plot_offsets(spec, DOC / "datasheet_offsets.png")
    settle_runs = plot_settling(spec, DOC / "datasheet_settling.png")

    L = ["<!-- Generated by doc/datasheet.py from the run named below; edit the generator, not this file. -->",
         "# ambrez datasheet", "",
         f"Figures from: {a.run}. signoff's verdict on that run: {report.get('verdict', '?')}.", "",
         "ambrez is the baseband ADC of a low-power radio receiver on SKY130: a double-sampled",
         "second-order delta-sigma modulator at 20 MS/s, OSR 8, 1.25 MHz band, with the noise transfer",
         "function (1 - z^-1)^2 (1 + z^-1) from a double-sampled resonator, unity signal transfer",
         "through a passive adder, and seven StrongARM comparators whose 4-bit trims are calibrated at",
         "power-up (within 128 clock cycles of RST_N's release). The output is the 7-bit thermometer",
         "code of an 8-level quantizer, one code a half period of the 10 MHz clock.", "",
         "## Pins", "", PINS,
         "## Operating conditions", "",
         "| corner | process | VDD | temperature | passives |", "|---|---|---|---|---|",
         "| tt | typical | 1.8 V | 27 C | nominal |", "| slow_hot | ss | 1.62 V | 85 C | res and cap high |",
         "| slow_cold | ss | 1.62 V | -40 C | res and cap high |", "| fast_cold | ff | 1.98 V | -40 C | res and cap low |", "",
         "## Specification and project rows", "",
         "Each row's worst figure over its corners and conditions, as signoff judged it. Source: the view",
         "simulated (schematic: the cells' netlists; model: the real-number model with parameters from",
         "block runs on the schematic; extracted: int1's C extraction). Status as signoff printed it.", "",
         "| row | limit | worst | unit | where | status |", "|---|---|---|---|---|---|"]
    for r in rows:
        L.append("| %s | %s | %s | %s | %s | %s |" % (r.get("Row", ""), r.get("Limit", ""), r.get("Worst", ""),
                                                     r.get("Unit", ""), r.get("Where", ""), r.get("Status", "")))
    L += ["", "Every figure of every row and condition (signoff's values.csv of the same run):", "",
          "| row | where | value | unit | netlist |", "|---|---|---|---|---|"]
    for v in vals + int1_vals:
        L.append("| %s | %s | %s | %s | %s |" % (v["row"], v["where"], v["value"], v["unit"], v["netlist"]))
    L += ["", "## Curves", "",
          f"![output spectrum](datasheet_spectrum.png)", "",
          f"Output spectrum at -3 dBFS: the two transistor records of the sine bench at tt ({sine_run.name}) and the",
          f"model's first matched record at tt ({model_run.name}), both from the run above.", "",
          "![SNDR against level](datasheet_sndr_level.png)", "",
          "SNDR against input level: the model at tt with its bench's parameters from the run above (matched",
          "paths, first tone phase and noise seeds), 2^14 samples, bin 359; run by this generator: " +
          ", ".join("%.0f dBFS %.1f dB" % (lv, s) for lv, s in level) + ".", "",
          "![offsets](datasheet_offsets.png)", "",
          f"Comparator offsets before and after calibration, the mismatch samples of the trim bench at",
          f"slow_cold (the run above): {nsamp - len(stopped)} of {nsamp} printed their figures" +
          (f"; {', '.join(stopped)} stopped with a bench error and are not in the plot." if stopped else "."), "",
          "![settling](datasheet_settling.png)", "",
          "The first integrator's output after the full-scale step (row 1's bench on the schematic, the run",
          f"above: {', '.join(settle_runs)}); row 1 on int1's extraction is signoff/int1.toml's settling_extracted.", "",
          "## Schematics", "",
          "Four leaf cells as drawn in xschem (`make sch-png` draws the pictures; each redrawn netlist holds",
          "the same devices and nets as before the redraw, compared line by line and by netgen):", "",
          "![ota_fc](sch_ota_fc.png)", "", "ota_fc: the folded-cascode OTA of both integrators.", "",
          "![cmfb_sc](sch_cmfb_sc.png)", "", "cmfb_sc: the switched-capacitor common-mode feedback.", "",
          "![comp_sa](sch_comp_sa.png)", "", "comp_sa: the StrongARM comparator with its SR latch.", "",
          "![sw_boot](sch_sw_boot.png)", "", "sw_boot: the bootstrapped input switch.", "",
          "## Layout", "",
          "![int1 layout](int1_layout.png)", "",
          "The drawn first integrator (layout/int1.tcl; `make layout` draws the picture).", ""]
    (DOC / "datasheet.md").write_text("\n".join(L) + "\n")
    print(f"wrote {DOC / 'datasheet.md'} and four plots")


if __name__ == "__main__":
    try:
        main()
    except (SheetError, OSError) as e:
        print(f"error: datasheet.py: {e}", file=sys.stderr)
        sys.exit(1)
