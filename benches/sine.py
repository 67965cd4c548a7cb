#!/usr/bin/env python3
"""sine: the whole ambrez at transistor level converting a -3 dBFS coherent sine, two 512-sample
records from two start states, their in-band noise pooled into one SNDR (plan section 7, design
review CR-2).

A command bench (signoff runs it at tt; cell lists every leaf block). A transistor record leaves
the ideal loop's sequence after a few tens of samples, so each record's SNDR is a fresh draw: at
512 samples the ideal loop spreads 40.7 +- 2.0 dB over start states, at 1024 41.0 +- 1.4 dB. So
the row is judged on two records' worth without a 1024-sample critical path: the deck
benches/sine.sp (the whole modulator from reset, its bench in benches/common_top.inc) is run twice
side by side, as two one-thread ngspice processes, each in a folder of its own under
$SIGNOFF_DIR, from two start states fixed before this bench's first run and never re-chosen
after one (RECORDS below: the same tone bin and reset, two tone phases at the first recorded
sample). Each run's deck is sine.sp as it stands, with signoff's header ($SIGNOFF_HEADER: models,
corner, temperature, vdd), the leaf cells ($SIGNOFF_NETLIST), the kit's standard cells, the
record's tone phase and $SIGNOFF_AMPLITUDE_DBFS.

Each record is read as benches/record.py reads the sine deck's run (20 ns after each sampling
instant). Prints:
  sndr_db          the two records pooled: their tone powers and in-band noise powers summed
  ideal_db         the ideal loop pooled the same way, each record replayed from the deck's exact
                   start (zero states from sample n_start, design review FC-2)
  sndr_a_db, sndr_b_db, ideal_a_db, ideal_b_db   each record alone
  overload         1 if either record holds an extreme code for 8 samples or more
  bubbles          thermometer bubbles in both records
  power_mw         the mean of the two runs' signed power sums (record.py: VDD, VREFP, VREFN, VCMO,
                   VCMI, IBIAS, plus the calibration logic's estimate); each run fails when VDD's
                   power is not positive or a source's figure is missing (design review FC-7)
  cpu_s            the two runs' CPU seconds, added
Exits non-zero, saying why, when a run fails or a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import record  # noqa: E402
from meas import loop, sndr  # noqa: E402

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# The two start states: the tone's phase at the first recorded sample. Record a's bin and phase were
# chosen by the ideal loop (meas/tone.py, design review DR-6) before any transistor run; record b is
# the second start of the design review's measurement of the landed circuit (tone phase 1.963 rad,
# a quarter period later), fixed here before this bench's first run.
RECORDS = (("a", 0.392699), ("b", 1.963495))


def env(name):
    value = os.environ.get(name)
    if not value:
        record.fail(f"${name} is not set (run this bench through signoff)")
    return value


def deck_text(phase, amplitude_dbfs):
    """benches/sine.sp with the record's phase and the row's amplitude, its includes made absolute,
    after signoff's header, the leaf cells and the kit's standard cells."""
    text = (ROOT / "benches" / "sine.sp").read_text()
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body, n_phase = re.subn(r"(?m)^(\.param tone_bin=\d+ tone_phase=)[-0-9.eE+]+", rf"\g<1>{phase}", body)
    body, n_amp = re.subn(r"(?m)^\.param amplitude_dbfs=[-0-9.eE+]+", f".param amplitude_dbfs={amplitude_dbfs}", body)
    if n_phase != 1 or n_amp != 1:
        record.fail("benches/sine.sp has no single '.param tone_bin=.. tone_phase=..' or '.param amplitude_dbfs=' line")
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda m: f".include {ROOT / 'benches' / m.group(1)}", body)
    return "\n".join([title,
                      f".include {env('SIGNOFF_HEADER')}",
                      f".include {env('SIGNOFF_NETLIST')}",
                      f".include {Path(env('PDK_ROOT')) / STDCELLS}",
                      body]) + "\n"


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    amplitude = float(env("SIGNOFF_AMPLITUDE_DBFS"))
    runs = []
    for name, phase in RECORDS:
        folder = run_dir / f"record_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
        (folder / "run.sp").write_text(deck_text(phase, amplitude))
        log = open(folder / "run.log", "w")
        runs.append((name, phase, folder, log,
                     subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    cpu, failed = 0.0, []
    for name, phase, folder, log, proc in runs:
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = status
        log.close()
        cpu += usage.ru_utime + usage.ru_stime
        text = (folder / "run.log").read_text(errors="replace")
        bad = [ln for ln in text.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
        if status != 0 or bad:
            failed.append(f"record {name}: " + ("; ".join(bad[:3]) or text[-400:]))
    if failed:
        record.fail("ngspice failed: " + " | ".join(failed))
    measure(run_dir, amplitude)
    print(f"cpu_s = {cpu:.1f}")
    return 0


def measure(run_dir, amplitude):
    """The figures of the two finished runs in run_dir (record_a, record_b)."""
    header_text = Path(env("SIGNOFF_HEADER")).read_text(errors="replace")
    pooled, pooled_ideal, watts_mw, over_any, bubbles_all = [], [], [], False, 0
    for name, phase in RECORDS:
        folder = run_dir / f"record_{name}"
        p, codes, bubbles = record.read_run(folder, header_text)
        tone_bin = int(p["tone_bin"])
        record.write_record(folder / "record.txt", codes, tone_bin, f"the sine bench's record {name}")
        codes, _ = sndr.read_record(folder / "record.txt")
        ideal = loop.replay(len(codes), tone_bin, amplitude, phase, record.lead_of(p))
        over, longest = sndr.overload(codes)
        print(f"sndr_{name}_db = {sndr.sndr_db(codes, tone_bin):.3f}")
        print(f"ideal_{name}_db = {sndr.sndr_db(ideal, tone_bin):.3f}")
        print(f"note: record {name}: tone bin {tone_bin}, phase {phase} rad, {len(codes)} samples, "
              f"{bubbles} bubbles, longest extreme run {longest}")
        pooled.append((codes, tone_bin))
        pooled_ideal.append((ideal, tone_bin))
        over_any |= bool(over)
        bubbles_all += bubbles
        watts = record.source_watts(folder / "run.log")
        analog = 1e3 * sum(watts.values())
        print(f"note: record {name}: " + ", ".join(f"{k[2:-2]} {1e3 * v:+.4f} mW" for k, v in watts.items()))
        watts_mw.append(analog)
    print(f"sndr_db = {sndr.pooled_sndr_db(pooled):.3f}")
    print(f"ideal_db = {sndr.pooled_sndr_db(pooled_ideal):.3f}")
    print(f"overload = {int(over_any)}")
    print(f"bubbles = {bubbles_all}")
    analog = sum(watts_mw) / len(watts_mw)
    print(f"power_ip_mw = {analog:.4f}")
    print(f"note: power_mw adds {record.LOGIC_MW} mW, an estimate of the calibration logic (not simulated here)")
    print(f"power_mw = {analog + record.LOGIC_MW:.4f}")


if __name__ == "__main__":
    sys.exit(main())
