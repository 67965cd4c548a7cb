#!/usr/bin/env python3
"""numerics: the step-halving proof of the long decks' simulator settings (design review FC-1).

The long decks (sine, dc, and the whole-modulator part of cal) rest on single comparator
decisions, which a loose integration can turn: at trapezoidal, reltol 3e-3, the first cut's
comparators regenerated on the solver's ringing. This bench runs a window of the sine deck itself
(benches/sine.sp: the whole ambrez at transistor level, from reset, -3 dBFS sine), changing only
the simulator settings (its `.options` line and the `.tran` step ceiling) and the record length,
once at each setting S of a list and once at S halved (every tolerance it sets and the step
ceiling halved). It
compares every output bit at every sample of the window (both half periods' decisions) and reads
each comparator's input (its adder's top plates, CMP_N - CMP_P, as LATB starts to fall) to show
how close each decision was.

A command bench in its own configuration (benches/numerics.toml, kept out of signoff/ so that CI
does not run it): `make numerics` runs it at each corner of NUMERICS_CORNERS (tt and fast_cold),
at the corner signoff gives ($SIGNOFF_HEADER). It prints, for each setting:
  changed_S          decisions (sample x comparator) that differ between S and S halved
  first_change_sample_S, first_change_input_mv_S
                     where the first of them falls, and the larger magnitude of that decision's
                     input in the two runs: once one decision differs, the two runs' loops carry
                     different states and every later decision may differ, so only the first
                     change says anything about the settings; one on an input below the
                     comparator's own noise is a tie that no setting decides
  input_diff_mv_S    the largest difference between the two runs' comparator inputs before the
                     first change (the integration error itself, at the comparators)
  cpu_cycle_s_S      CPU seconds a clock cycle at S (one thread)
  against_S          decisions taken against an input larger than 0.5 mV (both runs)
  against_max_mv_S   the largest input against which any decision of either run went: the proof
                     holds it to 2 mV (design review FC-13), well above the comparator's noise
  margin_min_mv_S    the smallest input magnitude among the decisions of S halved
and writes numerics.md in $SIGNOFF_DIR: the table of these figures and, for each setting, every
decision that differs between S and S halved or goes against its own input in either run (by any
amount; those above 0.5 mV are the ones counted), with both runs' inputs. Any failed simulation, missing figure or missing input exits 1.
Settings come from $NUMERICS_SETS (names below, default gear1bq14, the long decks' own), the window
from $NUMERICS_SAMPLES (default 84 samples after reset: 42 clock cycles), the runs side by side
from $NUMERICS_JOBS (default 2).
"""
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
HALF_PERIOD = 50e-9
FIRST_INSTANT = 47e-9
READ_AFTER = 20e-9

# name: (.options line, .tran step ceiling in ns). Each is run as given and halved.
SETTINGS = {
    "trap3": (".options klu reltol=3e-3", 1.0),
    "gear2": (".options klu method=gear reltol=2e-3", 1.0),
    "gear1": (".options klu method=gear reltol=1e-3", 1.0),
    "gear1b": (".options klu method=gear reltol=1e-3 bypass=1", 1.0),
    "gear2b": (".options klu method=gear reltol=2e-3 bypass=1", 1.0),
    "gear1b2": (".options klu method=gear reltol=1e-3 bypass=1", 2.0),
    "gear1bc": (".options klu method=gear reltol=1e-3 bypass=1 chgtol=1e-13", 1.0),
    # chgtol written out, so that the halved run halves it too (ngspice's default is 1e-14 C,
    # 0.1 V on a 100 fF floating top plate)
    "gear1q14": (".options klu method=gear reltol=1e-3 chgtol=1e-14", 1.0),
    "gear1q16": (".options klu method=gear reltol=1e-3 chgtol=1e-16", 1.0),
    "gear1bq16": (".options klu method=gear reltol=1e-3 bypass=1 chgtol=1e-16", 1.0),
    "gear1bq15": (".options klu method=gear reltol=1e-3 bypass=1 chgtol=1e-15", 1.0),
    "gear1bq14": (".options klu method=gear reltol=1e-3 bypass=1 chgtol=1e-14", 1.0),
    # the truncation-error factor (ngspice's default trtol is 7) and the step ceiling loosened:
    # a quarter fewer Newton iterations a cycle in a 20-sample dc window (doc/numerics.md)
    "gear1bt14c5": (".options klu method=gear reltol=1e-3 bypass=1 chgtol=1e-14 trtol=14", 5.0),
    "gear1bc5": (".options klu method=gear reltol=1e-3 bypass=1 chgtol=1e-14", 5.0),
}


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (run through signoff)")
    return value


def halve(options, step):
    """Every tolerance the options set (reltol, chgtol, abstol, vntol, trtol) halved, and the step."""
    def half(m):
        return f"{m.group(1)}={float(m.group(2)) / 2:g}"
    halved = re.sub(r"\b(reltol|chgtol|abstol|vntol|trtol)=([0-9.eE+-]+)", half, options)
    if "reltol=" not in options:
        raise BenchError(f"no reltol to halve in {options!r}")
    return halved, step / 2


def window_deck(samples, options, step_ns):
    """benches/sine.sp with its record shortened, its settings replaced and its includes absolute."""
    text = (ROOT / "benches" / "sine.sp").read_text()
    # the deck's tone and start stay as they are; the run stops after `samples` recorded samples,
    # and the power measures over the whole record (which would reach past the stop) are dropped
    n0 = int(re.search(r"\bn0=(\d+)", text).group(1))
    stop_ns = 47 + 50 * (n0 + samples) + 30
    text = re.sub(r"(?m)^\.meas .*$\n?", "", text)
    n_opt = len(re.findall(r"(?m)^\.options .*$", text))
    if n_opt != 1:
        raise BenchError(f"benches/sine.sp has {n_opt} .options lines; expected one")
    text = re.sub(r"(?m)^\.options .*$", options, text)
    tran = re.findall(r"(?m)^\.tran (\S+) (.*)$", text)
    if len(tran) != 1:
        raise BenchError("benches/sine.sp has no single .tran line")
    text = re.sub(r"(?m)^\.tran .*$", f".tran {step_ns}n {stop_ns}n 0 {step_ns}n", text)
    text = re.sub(r"(?m)^\.include (\w+\.inc)$", rf".include {ROOT}/benches/\1", text)
    # the comparators' inputs and LATCH, for each decision's margin
    probes = " ".join(f"v(xamb.xq.cp{k}) v(xamb.xq.cn{k})" for k in range(7)) + " v(xamb.latb)"
    text = re.sub(r"(?m)^(wrdata bits\.txt .*)$",
                  rf"\1\nwrdata inputs.txt {probes}", text)
    text = re.sub(r"(?m)^\.save (.*)$", rf".save \1 {probes}", text)
    return text


def header_lines():
    pdk = env("PDK_ROOT")
    return [
        "* numerics window (benches/numerics.py)",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
    ]


def run(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    body = deck_text.split("\n", 1)[1]           # the deck's title line gives way to the header
    (folder / "run.sp").write_text("\n".join(header_lines()) + "\n" + body)
    with open(folder / "run.log", "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    log = (folder / "run.log").read_text(errors="replace")
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
    if status != 0 or bad or not (folder / "bits.txt").is_file():
        raise BenchError(f"ngspice failed in {folder}: " + ("; ".join(bad[:3]) or log[-500:]))
    return usage.ru_utime + usage.ru_stime


def decisions(folder, n0, samples, vdd):
    bits = np.loadtxt(folder / "bits.txt")
    inputs = np.loadtxt(folder / "inputs.txt")
    n = n0 + np.arange(samples)
    read = FIRST_INSTANT + HALF_PERIOD * n + READ_AFTER
    if read[-1] > bits[-1, 0]:
        raise BenchError(f"{folder}: the run ends before the last sample")
    high = np.array([np.interp(read, bits[:, 0], bits[:, 1 + k]) > vdd / 2 for k in range(7)])
    # each comparator's input as LATB starts to fall (0.9 VDD), just before the comparators' tails
    # turn on: once they evaluate, their kickback moves the plates and a later reading says more
    # about the instant read than about the input decided on
    t = inputs[:, 0]
    latb = inputs[:, -1]
    margin = np.full((7, samples), np.nan)
    for j, tn in enumerate(FIRST_INSTANT + HALF_PERIOD * n):
        idx = np.where((t > tn) & (t < tn + 6e-9) & (latb < 0.9 * vdd))[0]
        if len(idx) == 0 or idx[0] == 0:
            raise BenchError(f"{folder}: LATB did not fall after the instant at {tn * 1e9:.1f} ns")
        i = idx[0]
        f = (0.9 * vdd - latb[i - 1]) / (latb[i] - latb[i - 1])
        for k in range(7):
            cp = inputs[i - 1, 1 + 2 * k] + f * (inputs[i, 1 + 2 * k] - inputs[i - 1, 1 + 2 * k])
            cn = inputs[i - 1, 2 + 2 * k] + f * (inputs[i, 2 + 2 * k] - inputs[i - 1, 2 + 2 * k])
            margin[k, j] = cn - cp
    return high, margin


def against(high, margin):
    """Where a decision goes against its own input: high on a negative input, low on a positive."""
    return (high & (margin < 0)) | (~high & (margin > 0))


def listing(hs, ms, hh, mh, limit=0.5e-3):
    """Every decision that differs between S (hs, ms) and S halved (hh, mh), or goes against its own
    input by more than `limit` in either run: rows (sample index, comparator, bit and input at S,
    bit and input at S halved), by sample, then comparator; and the largest input against which any
    decision of either run went (0 if none). Bits are (7, samples) booleans, inputs volts."""
    arrays = [np.asarray(a) for a in (hs, ms, hh, mh)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].ndim != 2:
        raise BenchError(f"decisions and inputs of different shapes: {[a.shape for a in arrays]}")
    hs, ms, hh, mh = arrays
    if hs.dtype != bool or hh.dtype != bool:
        raise BenchError("decisions are not bits")
    if not (np.all(np.isfinite(ms)) and np.all(np.isfinite(mh))):
        raise BenchError("a comparator input is missing (nan)")
    go_s, go_h = against(hs, ms), against(hh, mh)
    listed = (hs != hh) | (go_s & (np.abs(ms) > limit)) | (go_h & (np.abs(mh) > limit))
    rows = [(int(j), int(k), bool(hs[k, j]), float(ms[k, j]), bool(hh[k, j]), float(mh[k, j]))
            for j, k in zip(*np.nonzero(listed.T))]
    worst = max([0.0] + list(np.abs(ms[go_s])) + list(np.abs(mh[go_h])))
    return rows, float(worst)


def main():
    out = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    samples = int(os.environ.get("NUMERICS_SAMPLES", "84"))
    names = os.environ.get("NUMERICS_SETS", "gear1bq14").split()
    jobs = int(os.environ.get("NUMERICS_JOBS", "2"))
    unknown = [s for s in names if s not in SETTINGS]
    if unknown:
        raise BenchError(f"unknown settings {unknown}; known: {sorted(SETTINGS)}")
    sine = (ROOT / "benches" / "sine.sp").read_text()
    n0 = int(re.search(r"\bn0=(\d+)", sine).group(1))
    cycles = (n0 + samples) / 2 + 1
    runs = {}
    for name in names:
        opt, step = SETTINGS[name]
        runs[name] = (opt, step)
        runs[name + "_half"] = halve(opt, step)
    cpu = {}

    def one(key):
        opt, step = runs[key]
        folder = out / key
        seconds = run(folder, window_deck(samples, opt, step))
        (folder / "cpu_s.txt").write_text(f"{seconds:.1f}\n")
        return key, seconds

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for key, seconds in pool.map(one, list(runs)):
            cpu[key] = seconds
    corner = env("SIGNOFF_CORNER")
    lines = ["# Step-halving runs of the sine deck's window (benches/numerics.py)", "",
             f"Window: samples {n0}..{n0 + samples - 1} of benches/sine.sp at {corner}, "
             f"both half periods, 7 comparators each.", "",
             "| setting | options | step ceiling | changed decisions vs halved | first change: sample, "
             "larger input of the two (mV) | inputs apart before it (mV) | against >0.5 mV (S / S/2) "
             "| smallest input (mV) | CPU s a cycle (S / S/2) |", "|---|---|---|---|---|---|---|---|---|"]
    listings = []
    for name in names:
        hs, ms = decisions(out / name, n0, samples, vdd)
        hh, mh = decisions(out / (name + "_half"), n0, samples, vdd)
        changed = int(np.sum(hs != hh))
        differ = np.nonzero(np.any(hs != hh, axis=0))[0]
        first = int(differ[0]) if len(differ) else samples
        # before the first changed decision both runs share their loop states: how far apart their
        # comparator inputs are there is the integration error itself
        agree = float(np.max(np.abs(ms[:, :first] - mh[:, :first]))) * 1e3 if first else 0.0
        for k, j in zip(*np.nonzero(hs != hh)):
            print(f"note: {name}: comparator {k} at sample {n0 + j} decided {int(hs[k, j])} on "
                  f"{ms[k, j] * 1e3:+.3f} mV, and {int(hh[k, j])} on {mh[k, j] * 1e3:+.3f} mV halved")
        if len(differ):
            k = int(np.nonzero(hs[:, first] != hh[:, first])[0][0])
            worst_first = max(abs(ms[k, first]), abs(mh[k, first])) * 1e3
            print(f"first_change_sample_{name} = {n0 + first}")
            print(f"first_change_input_mv_{name} = {worst_first:.3f}")
        print(f"input_diff_mv_{name} = {agree:.3f}")
        against_s = int(np.sum(against(hs, ms) & (np.abs(ms) > 0.5e-3)))
        against_h = int(np.sum(against(hh, mh) & (np.abs(mh) > 0.5e-3)))
        small = float(np.nanmin(np.abs(mh))) * 1e3
        c_s, c_h = cpu[name] / cycles, cpu[name + "_half"] / cycles
        print(f"changed_{name} = {changed}")
        print(f"against_{name} = {against_s}")
        print(f"against_{name}_half = {against_h}")
        print(f"margin_min_mv_{name} = {small:.3f}")
        # every decision against its input is listed, however small the input: those above 0.5 mV
        # are counted in against_S, and the largest judges the setting
        rows, worst = listing(hs, ms, hh, mh, limit=0.0)
        print(f"against_max_mv_{name} = {worst * 1e3:.3f}")
        listings += ["", f"## {name}: every decision that differs from S halved or goes against its "
                     f"own input in either run (largest input against a decision: "
                     f"{worst * 1e3:.2f} mV)", "",
                     "| sample | comparator | S: bit, input (mV) | S halved: bit, input (mV) | what |",
                     "|---|---|---|---|---|"]
        for j, k, bs, vs, bh, vh in rows:
            what = ["differs"] if bs != bh else []
            what += [f"against in {who}" for who, b, v in (("S", bs, vs), ("S halved", bh, vh))
                     if against(np.array(b), np.array(v))]
            listings.append(f"| {n0 + j} | {k} | {int(bs)}, {vs * 1e3:+.3f} | {int(bh)}, "
                            f"{vh * 1e3:+.3f} | {', '.join(what)} |")
        if not rows:
            listings.append("| none | | | | |")
        print(f"cpu_cycle_s_{name} = {c_s:.2f}")
        print(f"cpu_cycle_s_{name}_half = {c_h:.2f}")
        opt, step = runs[name]
        where = (f"{n0 + first}, {worst_first:.2f}" if len(differ) else "none")
        lines.append(f"| {name} | `{opt}` | {step} ns | {changed} of {hs.size} | {where} | {agree:.2f} | "
                     f"{against_s} / {against_h} | {small:.2f} | {c_s:.1f} / {c_h:.1f} |")
    lines += listings
    (out / "numerics.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"numerics: {e}", file=sys.stderr)
        sys.exit(1)
