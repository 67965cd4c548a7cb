#!/usr/bin/env python3
"""powerup: the whole ambrez powered up as a user does it, with mismatch (the plan's power-up run,
architecture section 7; design review FC-14).

A command bench (signoff runs it at tt, once for each fixed mismatch sample). It writes one ngspice deck
in $SIGNOFF_DIR from $SIGNOFF_HEADER (models, corner, the sample's mismatch) and $SIGNOFF_NETLIST
(the leaf cells), with the whole modulator at transistor level (spice/ambrez.spice), the bench of
the sine and dc decks around it (benches/common_top.inc: supply, references through 10 ohm, IBIAS,
the four phases through 200 ohm with 200 ps edges, the loads on DOUT), a DC input of DC_FRACTION of
full scale through 100 ohm a side, and the calibration logic itself: ambrez_cal (rtl/ambrez_cal.sv,
compiled by `make logic`) in Icarus through ngspice's d_cosim, between adc_bridges and
dac_bridges, with kit buffers at its inputs and outputs, as in the cal bench. CLK is 10 MHz,
rising 75 ns into each period; RST_N is low from the start (the supply and bias already on: the
supply ramp and the bias start-up are the startup bench's) and rises at T_RELEASE. The logic
searches the seven comparators' trims with the integrators in reset, raises CAL_DONE, and the
modulator converts from its reset states.

Prints:
  cycles                 CLK rising edges from RST_N's release to CAL_DONE (0 if it never rose)
  code0 .. code6         each comparator's final trim code, read on the transistor side
  mean_level             the mean output level (units of full scale) over RECORD samples, from the
                         FIRST_AFTER-th sampling instant after CAL_DONE
  conversion_error_pct   100 |mean_level - DC_FRACTION|
  cpu_s                  the run's CPU time (one thread)
Exits non-zero when the simulation fails or a figure is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
DC_FRACTION = 0.25          # a DC input between the dc bench's three, so that it adds a point
T_RELEASE = 0.5e-6          # RST_N rises here
PERIOD = 100e-9
CAL_CYCLES_MAX = 40         # the logic takes 30; the run allows 40 before conversion
RECORD = 128                # samples converted after calibration (64 cycles)
FIRST_AFTER = 4             # samples skipped after CAL_DONE (the loop starts from reset)
FIRST_INSTANT = 47e-9       # sampling instants at 47 ns + 50 ns n
READ_AFTER = 20e-9          # DOUT read 20 ns after its instant
OUTS = ["cal", "half", "rst_int"] + [f"trim{i}" for i in range(27, -1, -1)] + ["cal_done"]
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set (run through signoff)")
    return value


def deck(vdd, t_stop):
    header, netlist, pdk = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("PDK_ROOT")
    x = 0.3 * DC_FRACTION                      # half the differential input, volts (VR = 0.6 V)
    douts = " ".join(f"{o}_d" for o in OUTS)
    aouts = " ".join(f"{o}_a" for o in OUTS)
    trims = " ".join(f"trim{i}" for i in range(28))
    lines = [
        f"* powerup: ambrez from RST_N's release through calibration into conversion, {env('SIGNOFF_CORNER')}",
        f".include {header}",
        f".include {netlist}",
        f".include {pdk}/{STDCELLS}",
        f".include {ROOT}/benches/common_top.inc",
        "* simulator settings: those of the sine and dc decks (benches/numerics.py, doc/numerics.md)",
        options_line(),
        f"* the DC input, {DC_FRACTION} of full scale, through 100 ohm a side",
        f"vip inp0 0 dc {0.9 + x:.6f}",
        f"vin inn0 0 dc {0.9 - x:.6f}",
        "rip inp0 inp 100",
        "rin inn0 inn 100",
        "* CLK rises 75 ns into each period; RST_N rises at T_RELEASE; both through 200 ohm",
        f"vclk clk_s 0 pulse(0 {vdd} 75n 200p 200p 49.8n 100n)",
        "rclk clk_s clk 200",
        f"vrstn rstn_s 0 pwl(0 0 {T_RELEASE * 1e9:.1f}n 0 {T_RELEASE * 1e9 + 0.2:.1f}n {vdd})",
        "rrstn rstn_s rst_n 200",
        "* the logic's input cells",
        "xbclk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2",
        "xbrst rst_n 0 0 vdd vdd rst_n_b sky130_fd_sc_hd__buf_2",
    ]
    lines += [f"xbc{k} d{k} 0 0 vdd vdd d{k}_b sky130_fd_sc_hd__buf_1" for k in range(7)]
    cmps = " ".join(f"d{k}_b" for k in range(6, -1, -1))
    dcmps = " ".join(f"cmp{k}_d" for k in range(6, -1, -1))
    lines += [
        "* bridges: one threshold at half the supply (an adc_bridge gives 'unknown' between two",
        "* thresholds, and the logic then counted some CLK edges twice); the logic's ports in the",
        "* module's order",
        "* (CLK RST_N CMP[6:0]; CAL HALF RST_INT TRIM[27:0] CAL_DONE), vectors MSB first",
        f"aadc [clk_b rst_n_b {cmps}] [clk_d rst_n_d {dcmps}] bridge_in",
        f".model bridge_in adc_bridge in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f}"
        " rise_delay=10p fall_delay=10p",
        "* delay: the logic's clock-to-output, about 1.4 ns at the flow's slow corner",
        f"acal [clk_d rst_n_d {dcmps}] [{douts}] ucal",
        '.model ucal d_cosim simulation="ivlng" sim_args=["ambrez_cal.vvp"] delay=1.4n',
        f"adac [{douts}] [{aouts}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.3f}"
        " t_rise=100p t_fall=100p",
        "* the logic's output cells",
    ]
    lines += [f"xbo_{o} {o}_a 0 0 vdd vdd {o} sky130_fd_sc_hd__buf_2" for o in OUTS]
    lines += [
        "* estimated wire loads: RST_INT runs to both integrators' reset switches",
        "cwrst rst_int 0 30f",
        "xamb vdd 0 inp inn vrefp vrefn vcmo vcmi ibias p1 p1d p2 p2d cal half rst_int",
        f"+ {trims}",
        "+ d0 d1 d2 d3 d4 d5 d6 ambrez",
        ".control",
        "set wr_singlescale",
        "save v(rst_n) v(clk) v(cal_done) " + " ".join(f"v(d{k})" for k in range(7))
        + " " + " ".join(f"v(trim{i})" for i in range(28)),
        f"tran 1n {t_stop * 1e9:.1f}n",
        "wrdata wave.txt v(rst_n) v(clk) v(cal_done) " + " ".join(f"v(d{k})" for k in range(7)),
    ]
    lines += [f"meas tran end_trim{i} find v(trim{i}) at={t_stop * 1e9 - 5:.1f}n" for i in range(28)]
    lines += [
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def options_line():
    """The sine deck's own .options line: the settings proven for the whole modulator."""
    found = re.findall(r"(?m)^\.options .*$", (ROOT / "benches" / "sine.sp").read_text())
    if len(found) != 1:
        raise BenchError("benches/sine.sp has no single .options line")
    return found[0]


def crossings(t, v, level):
    return [t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            for i in range(1, len(t)) if v[i - 1] < level <= v[i]]


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    vvp = ROOT / "build" / "cal" / "ambrez_cal.vvp"
    rtl = ROOT / "rtl" / "ambrez_cal.sv"
    if not vvp.exists() or vvp.stat().st_mtime < rtl.stat().st_mtime:
        raise BenchError(f"{vvp} is missing or older than {rtl}: run `make logic` first")
    # ngspice lower-cases the paths in sim_args: link the logic in under a lower-case name
    link = run_dir / "ambrez_cal.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    (run_dir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    t_stop = T_RELEASE + (CAL_CYCLES_MAX + RECORD // 2 + 3) * PERIOD
    (run_dir / "powerup.sp").write_text(deck(vdd, t_stop))
    with open(run_dir / "powerup.log", "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", "powerup.sp"], cwd=run_dir, stdout=log_file,
                                stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    log = (run_dir / "powerup.log").read_text(errors="replace")
    bad = [ln for ln in log.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
    if status != 0 or bad or not (run_dir / "wave.txt").is_file():
        raise BenchError("ngspice failed on powerup.sp: " + ("; ".join(bad[:3]) or log[-600:]))
    try:
        wave = np.loadtxt(run_dir / "wave.txt")
    except ValueError as error:
        raise BenchError(f"the run's waves are garbled ({error})") from None
    t, rst_n, clk, done = wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3]
    release = crossings(t, rst_n, vdd / 2)
    if not release:
        raise BenchError("RST_N never rose")
    finished = [c for c in crossings(t, done, vdd / 2) if c > release[0]]
    if not finished:
        print(f"note: CAL_DONE never rose within {CAL_CYCLES_MAX} cycles of the release")
        print("cycles = 0")
        return 1
    edges = [c for c in crossings(t, clk, vdd / 2) if release[0] < c <= finished[0] + 2e-9]
    print(f"cycles = {len(edges)}")
    final = {}
    for i in range(28):
        found = re.findall(rf"(?m)^end_trim{i}\s*=\s*([-+0-9.eE]+)", log)
        if not found:
            raise BenchError(f"the run printed no end_trim{i}: its measure failed")
        final[i] = float(found[-1])
    bits = [final[i] > vdd / 2 for i in range(28)]
    for k in range(7):
        code = int(sum(int(bits[4 * k + b]) << b for b in range(4)))
        print(f"code{k} = {code}")
    first = int(np.ceil((finished[0] - FIRST_INSTANT) / 50e-9)) + FIRST_AFTER
    n = first + np.arange(RECORD)
    when = FIRST_INSTANT + 50e-9 * n + READ_AFTER
    if when[-1] > t[-1]:
        raise BenchError(f"the run ends at {t[-1]:.4g} s, before the last sample at {when[-1]:.4g} s")
    high = np.array([np.interp(when, t, wave[:, 4 + k]) > vdd / 2 for k in range(7)])
    levels = (2.0 * high.sum(axis=0) - 7.0) / 7.0
    mean = float(np.mean(levels))
    print(f"note: DC input {DC_FRACTION} of full scale; {RECORD} samples from the {FIRST_AFTER}th "
          f"sampling instant after CAL_DONE ({finished[0] * 1e9:.1f} ns)")
    print(f"mean_level = {mean:.5f}")
    print(f"conversion_error_pct = {100 * abs(mean - DC_FRACTION):.4f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"powerup: {e}", file=sys.stderr)
        sys.exit(1)
