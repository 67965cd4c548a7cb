#!/usr/bin/env python3
"""cal: the calibration logic in co-simulation with the shared quantizer's transistor comparators.

A command bench (signoff runs it once a corner, from the project's root). It prints:

  code0 .. code6        each comparator's final trim code, read on the transistor side
  residual0_mv ..       each comparator's trip point after calibration (final code held, HALF
  residual6_mv          and CAL low), referred to its adder's output, with its test offset in
  residual_max_mv       the largest of their magnitudes
  codes_ok              1 if every residual is within $SIGNOFF_OFFSET_LIMIT_MV, else 0
  cycles                CLK rising edges from RST_N's release to CAL_DONE, printed ONLY when
                        codes_ok is 1, so that the calibration_cycles row fails otherwise

The circuit: spice/quant.spice, the quantizer itself (seven adders, their shared bottom-plate
switches and seven comparators), with spice/clkgen.spice making every phase from the bench's
P1 P1D P2 P2D (200 ohm, 200 ps edges, 10 MHz). x comes through 100 ohm a side, u1 and u2 rest at
VCMO through 100 ohm (the integrators are reset during calibration and held still here), the
references through 10 ohm. Mismatch: the kit's, on, with one fixed seed a corner (SEEDS below;
the run's header is signoff's with MC_MM_SWITCH=1 and that seed). Known test offsets of both
signs: a source in series with each comparator's INN pin (TEST_OFFSETS_MV, as seen from the
adder), in a copy of quant written to the run folder that differs from quant only by those
seven sources.

The logic: ambrez_cal (rtl/ambrez_cal.sv, compiled by `make logic` to build/cal/ambrez_cal.vvp)
in Icarus through ngspice's d_cosim. Its outputs (CAL, HALF, RST_INT, TRIM[27:0], CAL_DONE)
come through dac_bridges (100 ps edges) and 200 ohm, as the logic's output cells would drive
them; each comparator's OUTP is loaded by one kit inverter (the logic's input flip-flop) and
read by an adc_bridge. CLK rises 75 ns into each period; RST_N is released at 0.1 us.

The residuals, in the same run (meas.offset.Session: the bench's x follows the decisions):
once CAL_DONE is high, the logic holds the final codes and has let HALF and CAL fall, and x
moves as a staircase through the quantizer's normal tracking and sharing, u1 and u2 at rest:
for each comparator k in turn, a bisection of its trip point about its threshold (k - 3) Delta
(meas.offset.trip_search, one decision a half period, the decision of comparator k), referred
to its input by the adders' attenuation a (fitted to the top-plate differences that the
comparators saw as they fired, against x): residual = a (x_trip - (k - 3) Delta). Where the
bracket straddles +-$SIGNOFF_OFFSET_LIMIT_MV, the decision at the limit is made, so codes_ok
comes from decisions. The brackets are 1 mV wide at the comparator's input, on whole
millivolts: three decisions a comparator (a fourth only to confirm an end beyond +-SPAN, or to
decide a limit that the refitted attenuation has moved more than 10 uV inside a bracket). The
search's first input follows the read of the first decision made after CAL and HALF fell, with no
half period between. The kit's standard cells (clkgen's, the load inverters) are simulated with
their parallel fingers merged into one instance each (meas.offset.merge_parallel; the same circuit
at nominal).

Each half period the seven comparators decide at once, on one x: a decision informs only the
comparator whose threshold x probes (once calibrated, every other comparator's trip point is a
threshold or more away, 53 mV or more through the adders, and it decides as the thermometer code
says), so the seven searches take their decisions in turn. In calibration the comparators decide
once a period (clkgen keeps the window open through the other half period, doc/failures.md F-28);
that idle half period's events (the sharing at P2D's fall, the comparators' reset as P1 rises)
are the circuit's own and are simulated as they are.

Records: all seven decisions and inputs of every half period go to decisions.csv in the run's
folder, the accepted time points to timepoints.npy; `python3 benches/cal.py compare RUN_A RUN_B`
sets two runs' folders side by side (the settings' proof, doc/numerics_cal.md). The simulator
settings and their CAL_* variables are below (RELTOL ...).
"""
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, str(ROOT))
from meas.offset import (OffsetError, Session, decode_decision, fit_attenuation,  # noqa: E402
                         instance_line, instance_nets, merge_parallel, subckt_body, subckt_ports, tokens,
                         trip_search, within)

# Levels of the IP (architecture, section 2).
VREFP, VREFN = 1.2, 0.6
VCM, VCMO, VCMI = 0.9, 0.6, 0.4
DELTA = 2.0 * (VREFP - VREFN) / 7.0            # one LSB of the quantizer, differential

# The test's known offsets of the seven comparators, both signs (mV, as seen from the adder).
TEST_OFFSETS_MV = [18.0, -12.0, 6.0, -18.0, 12.0, -6.0, 3.0]
NCMP = 7
# One fixed mismatch seed a corner.
SEEDS = {"tt": 1101, "slow_hot": 1102, "slow_cold": 1103, "fast_cold": 1104}

PERIOD = 100e-9                # the phases' period; CLK rises 75 ns into it
HALF_PERIOD = 50e-9
T_SAMPLE0 = 47e-9              # the first sampling instant (P1D falls)
T_READ = 20e-9                 # a decision is read this long after its sampling instant
T_SET = 29.4e-9                # and x changes this long after it
T_RELEASE = 0.1e-6             # RST_N rises here (the quantizer has no bias or CM loop to settle:
                               # one period of decisions before it starts every latch from a decision)
CYCLES_MAX = 40                # CAL_DONE must rise within this many cycles of the release
A_PRIOR = 1 / 6.2              # the adders' attenuation aimed at (the trim's review)
SPAN = 4e-3                    # first bisection bracket about the threshold, at the comparator
RESOLUTION = 1e-3              # trip-point bracket at the comparator's input: with SPAN, the
                               # bracket's ends fall on whole millivolts, so +-3 mV is decided
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# Simulator settings (design review FC-1, FC-14, CR-5; doc/numerics_cal.md holds their proof and CPU):
# gear, reltol 5e-4, chgtol 5e-17, a 0.5 ns step ceiling and trtol 3, which a deck with 'A' devices
# (the logic and its bridges) gets only through the option xtrtol (else ngspice lowers trtol to 1);
# KLU, a solver (no tolerance: the same decisions as SPARSE, inputs within 2 uV); no bypass. Proven on
# this bench's own figures against all four halved (reltol 2.5e-4, chgtol 2.5e-17, 0.25 ns, trtol 1)
# at tt and slow_cold: the same codes, cycles and decisions, trip points within 0.1 uV at tt. The trim
# bench's settings (reltol 1e-3, chgtol 1e-16, 1 ns, trtol 7, bypass) cost 2.4 times less here but
# put trip points up to 0.094 mV from the converged ones at tt, at the 0.1 mV bound of CR-5. The CAL_*
# variables exist for repeating the proof; CAL_FINE=n bisects every trip point n times more after
# the bench's own figures (31 uV at the comparator for n = 5), which the proof compares.
RELTOL = os.environ.get("CAL_RELTOL", "5e-4")
TMAX = os.environ.get("CAL_TMAX", "0.5n")
CHGTOL = os.environ.get("CAL_CHGTOL", "5e-17")
XTRTOL = os.environ.get("CAL_XTRTOL", "3")         # "" leaves ngspice's trtol 1 for decks with 'A' devices
BYPASS = os.environ.get("CAL_BYPASS", "0")
KLU = os.environ.get("CAL_KLU", "1")
FINE_STEPS = int(os.environ.get("CAL_FINE", "0"))
LOGIC_OUTS = ["cal", "half", "rst_int"] + [f"trim{i}" for i in range(27, -1, -1)] + ["cal_done"]



class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"${name} is not set: run under signoff")
    return value


def cpu_seconds():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def mismatch_header(header, run_dir, seed):
    """signoff's header with the kit's mismatch on and this corner's fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=", text, re.M | re.I):
        raise BenchError(f"{header} sets no MC_MM_SWITCH")
    text = re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", text, flags=re.M | re.I)
    if re.search(r"^\.options?\s+seed\s*=", text, re.M | re.I):
        text = re.sub(r"^(\.options?\s+seed\s*=\s*)\S+", rf"\g<1>{seed}", text, flags=re.M | re.I)
    else:
        text += f"\n.option seed={seed}\n"
    path = Path(run_dir) / "header_mismatch.spice"
    path.write_text(f"* {header}, with mismatch on and seed {seed} (benches/cal.py)\n" + text)
    return path


def stdcell_subset(run_dir, texts):
    """The kit's standard cells that the circuit uses, copied into this run's folder."""
    lib = Path(env("PDK_ROOT")) / STDCELLS
    if not lib.is_file():
        raise BenchError(f"missing the kit's standard cells {lib}")
    text = lib.read_text()
    used = set(c.lower() for c in re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(texts)))
    used.add("sky130_fd_sc_hd__inv_1")
    out = []
    for m in re.finditer(r"^\.subckt (sky130_fd_sc_hd__\w+) .*?^\.ends", text, re.S | re.M | re.I):
        if m.group(1).lower() in used:
            out.append(m.group(0))
            used.discard(m.group(1).lower())
    if used:
        raise BenchError("standard cells not in the kit's library: " + " ".join(sorted(used)))
    text, before, after = merge_parallel("\n".join(out))
    path = Path(run_dir) / "stdcells.spice"
    path.write_text(f"* from {lib}, parallel fingers merged (meas.offset.merge_parallel: {before} transistors"
                    f" as {after})\n" + text + "\n")
    return path


class Quant:
    """quant and clkgen read from the sources; comparator k is the one on D<k>."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.texts = [Path(netlist).read_text()]
        for f in ("quant.spice", "adder_sw.spice", "clkgen.spice"):
            p = ROOT / "spice" / f
            if not p.is_file():
                raise BenchError(f"missing {p}")
            self.texts.append(p.read_text())
        self.all = "\n".join(self.texts)
        self.ports = subckt_ports(self.texts[1], "quant")
        self.body = subckt_body(self.texts[1], "quant")
        self.clkgen_ports = subckt_ports(self.texts[3], "clkgen")
        self.comp_ports = subckt_ports(self.all, "comp_sa")
        self.comps = {}
        for ln in self.body:
            if ln[0] in "xX" and [x for x in tokens(ln) if "=" not in x][-1].lower() == "comp_sa":
                name, _, nets = instance_nets(ln, lambda c: subckt_ports(self.all, c))
                m = re.match(r"d(\d)$", nets.get("OUTP", ""), re.I)
                if not m:
                    raise BenchError(f"quant: comparator {name}'s OUTP is not on a D<k> port")
                self.comps[int(m.group(1))] = (name, nets, ln)
        if sorted(self.comps) != list(range(NCMP)):
            raise BenchError(f"quant holds comparators {sorted(self.comps)}, not 0..6")
        self.clock_port = next((p for p in ("LATB", "LATCH", "CLK") if p in [q.upper() for q in self.comp_ports]), None)
        if self.clock_port is None:
            raise BenchError("comp_sa has no clock port (LATCH or LATB)")
        self.fires_rising = self.clock_port != "LATB"

    def copy_with_offsets(self):
        """quant with a test-offset source in series with each comparator's INN pin."""
        out = [f".subckt quant_cal {' '.join(self.ports)}"]
        inns = {k: self.comps[k][1]["INN"] for k in self.comps}
        for k, n in inns.items():
            if n.upper() in [p.upper() for p in self.ports]:
                raise BenchError(f"quant: comparator {k}'s INN is on a port ({n})")
        for ln in self.body:
            hit = [k for k in self.comps if ln is self.comps[k][2]]
            if hit:
                k = hit[0]
                name, nets, _ = self.comps[k]
                pins = dict(nets)
                pins["INN"] = f"inn_t{k}"
                out.append(instance_line(name, "comp_sa", self.comp_ports, pins))
                out.append(f"* comparator {k}'s test offset: {TEST_OFFSETS_MV[k]:+.1f} mV as seen from the adder")
                out.append(f"vtoff{k} inn_t{k} {nets['INN']} dc {TEST_OFFSETS_MV[k] * 1e-3:.6f}")
                continue
            out.append(ln)
        out.append(".ends quant_cal")
        return out


def build_deck(q, run_dir, header, vdd, tstop):
    lines_q = q.copy_with_offsets()
    (Path(run_dir) / "quant_cal.spice").write_text(
        "* quant (spice/quant.spice) with a test offset in series with each comparator's INN pin;"
        " written by benches/cal.py\n" + "\n".join(lines_q) + "\n")
    std = stdcell_subset(run_dir, q.texts)
    nets = {p: ("0" if p.upper() == "VSS" else p.lower()) for p in q.ports + q.clkgen_ports}
    L = [f"* cal: ambrez_cal (d_cosim, Icarus) with the quantizer, {env('SIGNOFF_CORNER')}",
         f".include {header}",
         f".include {q.netlist}",
         f".include {ROOT}/spice/adder_sw.spice",
         f".include {ROOT}/spice/clkgen.spice",
         f".include {std}",
         f".include {run_dir}/quant_cal.spice",
         f".options method=gear reltol={RELTOL} chgtol={CHGTOL}"
         + (" bypass=1" if BYPASS == "1" else "") + (" klu" if KLU == "1" else "")
         + (f" xtrtol={int(XTRTOL)}" if XTRTOL else ""),
         "vdd vdd 0 {vdd}",
         f"vrefp vrefp_s 0 {VREFP}", "rrefp vrefp_s vrefp 10",
         f"vrefn vrefn_s 0 {VREFN}", "rrefn vrefn_s vrefn 10",
         f"vcmo vcmo_s 0 {VCMO}", "rcmo vcmo_s vcmo 10",
         f"vcmi vcmi_s 0 {VCMI}", "rcmi vcmi_s vcmi 10",
         f"vcm vcm_s 0 {VCM}", "rcm vcm_s vcm 10",
         "* the loop filter's outputs held at their common mode (through 100 ohm each)",
         "ru1p vcmo_s u1p 100", "ru1n vcmo_s u1n 100", "ru2p vcmo_s u2p 100", "ru2n vcmo_s u2n 100",
         "* x from the bench's program (external sources), through 100 ohm a side",
         "vxp xp_s 0 dc 0 external", "rxp xp_s xp 100",
         "vxn xn_s 0 dc 0 external", "rxn xn_s xn 100",
         "* phases, 10 MHz, through 200 ohm with 200 ps edges (P1 0/46, P1D 1/47, P2 50/96, P2D 51/97 ns)"]
    for p, (r, f) in {"p1": (0, 46), "p1d": (1, 47), "p2": (50, 96), "p2d": (51, 97)}.items():
        L += [f"v{p} {p}_s 0 pulse(0 {{vdd}} {r}n 0.2n 0.2n {f - r - 0.2:.1f}n 100n)", f"r{p} {p}_s {p} 200"]
    L.append(instance_line("xq", "quant_cal", q.ports, nets))
    L.append(instance_line("xclk", "clkgen", q.clkgen_ports, nets))
    cmps = " ".join(f"d{k}" for k in range(NCMP - 1, -1, -1))
    dcmps = " ".join(f"cmp{k}_d" for k in range(NCMP - 1, -1, -1))
    douts = " ".join(f"{o}_d" for o in LOGIC_OUTS)
    aouts = " ".join(f"{o}_a" for o in LOGIC_OUTS)
    L += [
        "* CLK rises 75 ns into each period; RST_N rises at %.1f us; both through 200 ohm" % (T_RELEASE * 1e6),
        f"vclk clk_s 0 pulse(0 {{vdd}} 75n 0.2n 0.2n 49.8n 100n)", "rclk clk_s clk 200",
        f"vrst rst_s 0 pwl(0 0 {T_RELEASE * 1e9:.1f}n 0 {T_RELEASE * 1e9 + 0.2:.1f}n {{vdd}})",
        "rrst rst_s rst_n 200",
        "* the logic's input flip-flops as the comparators' loads",
    ]
    L += [f"xld{k} d{k} 0 0 vdd vdd dl{k} sky130_fd_sc_hd__inv_1" for k in range(NCMP)]
    L += [
        "* bridges: one threshold at half the supply, 10 ps: an adc_bridge whose in_low is below",
        "* in_high gives 'unknown' between them, and the logic took that step and the next as two",
        "* CLK edges (26 cycles counted where the RTL takes 30). The logic's ports in the module's",
        "* order (CLK RST_N CMP[6:0]; CAL HALF RST_INT TRIM[27:0] CAL_DONE), vectors MSB first",
        f"aadc [clk rst_n {cmps}] [clk_d rst_n_d {dcmps}] bridge_in",
        f".model bridge_in adc_bridge in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f}"
        " rise_delay=10p fall_delay=10p",
        "* delay: the logic's clock-to-output, about 1.4 ns at the flow's slow corner",
        f"acal [clk_d rst_n_d {dcmps}] [{douts}] ucal",
        '.model ucal d_cosim simulation="ivlng" sim_args=["ambrez_cal.vvp"] delay=1.4n',
        f"adac [{douts}] [{aouts}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2:.3f}"
        " t_rise=100p t_fall=100p",
        "* the logic's outputs through 200 ohm (its output cells)",
    ]
    L += [f"rlo_{o} {o}_a {o} 200" for o in LOGIC_OUTS]
    L += ["* estimated wire loads (estimates): RST_INT runs to both integrators' reset switches,",
          "* CAL_DONE to the output pin",
          "cwrst rst_int 0 30f", "cwdone cal_done 0 10f"]
    vec = {"clk": "clk", "rst_n": "rst_n", "cal_done": "cal_done", "cal": "cal", "half": "half"}
    for i in range(28):
        vec[f"trim{i}"] = f"trim{i}"
    for k in range(NCMP):
        name, nets_k, _ = q.comps[k]
        inner = lambda n: n.lower() if n.upper() in [p.upper() for p in q.ports] else f"xq.{n.lower()}"
        vec[f"outp{k}"] = inner(nets_k["OUTP"])
        if "OUTN" in nets_k:
            vec[f"outn{k}"] = inner(nets_k["OUTN"])
        vec[f"plus{k}"] = inner(nets_k["INP"])
        vec[f"minus{k}"] = inner(nets_k["INN"])
    vec["latch"] = nets.get(q.comps[0][1][q.clock_port], q.comps[0][1][q.clock_port]).lower()
    clk_net = q.comps[0][1][q.clock_port]
    vec["latch"] = clk_net.lower() if clk_net.upper() in [p.upper() for p in q.ports] else f"xq.{clk_net.lower()}"
    L += [".save " + " ".join(f"v({v})" for v in dict.fromkeys(vec.values())),
          f".tran 0.1n {tstop:.6g} 0 {TMAX}", ".end"]
    path = Path(run_dir) / "cal.sp"
    path.write_text("\n".join(L) + "\n")
    return path, vec


def logic_level(v, vdd, what):
    if v < 0.1 * vdd:
        return 0
    if v > 0.9 * vdd:
        return 1
    raise BenchError(f"{what} is at {v:.3f} V, not a logic level")


def rising(t, v, level):
    return [t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            for i in range(1, len(t)) if v[i - 1] < level <= v[i]]


def write_log(path, rows):
    """Every half period's decisions: index, sampling instant, phase (cal, res, fine), x, and for each
    comparator its decision (1 above, 0 below, -1 unreadable) and input (top plates, V)."""
    head = ["n", "t_sample", "phase", "x"] + [f"{w}{k}" for k in range(NCMP) for w in ("up", "vin")]
    with open(path, "w") as f:
        f.write(",".join(head) + "\n")
        for r in rows:
            f.write(",".join([str(r[0]), f"{r[1]:.4e}", r[2], f"{r[3]:.7e}"]
                             + [f"{v:.7e}" if isinstance(v, float) else str(v) for v in r[4:]]) + "\n")


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    limit = float(env("SIGNOFF_OFFSET_LIMIT_MV")) * 1e-3
    corner = env("SIGNOFF_CORNER")
    env("PDK_ROOT")
    cpu0 = cpu_seconds()
    vvp = ROOT / "build" / "cal" / "ambrez_cal.vvp"
    rtl = ROOT / "rtl" / "ambrez_cal.sv"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing: run `make logic` first")
    if vvp.stat().st_mtime < rtl.stat().st_mtime:
        raise BenchError(f"{vvp} is older than {rtl}: run `make logic`")
    # ngspice lower-cases the paths in sim_args: link the logic in under a lower-case name.
    link = run_dir / "ambrez_cal.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    seed = SEEDS.get(corner, 1100)
    hdr = mismatch_header(header, run_dir, seed)
    q = Quant(netlist)
    n_cal = int((T_RELEASE + CYCLES_MAX * PERIOD) / HALF_PERIOD)
    n_max = n_cal + NCMP * 14
    tstop = T_SAMPLE0 + (n_max + 1) * HALF_PERIOD
    deck, vec = build_deck(q, run_dir, hdr, vdd, tstop)
    st = {"rec": {k: [] for k in ("time", "clk", "rst_n", "cal_done")}, "points": [], "n": 0, "log": [],
          "x": 0.0, "phase": "cal", "cpu": {}}

    def step(ctl, x):
        """One half period at input x (set after the previous decision): its window, and every
        comparator's decision and input recorded (decisions.csv)."""
        win = ctl.decide({"vxp": VCM + x / 2, "vxn": VCM - x / 2})
        st["n"] += 1
        t = win["time"]
        last = st["rec"]["time"][-1] if st["rec"]["time"] else -1.0
        sel = t > last
        st["rec"]["time"].extend(t[sel])
        for key in ("clk", "rst_n", "cal_done"):
            st["rec"][key].extend(win[vec[key]][sel])
        row = [st["n"] - 1, T_SAMPLE0 + (st["n"] - 1) * HALF_PERIOD, st["phase"], x]
        for k in range(NCMP):
            try:
                up, vin, _, _ = decode_decision(win, vec["latch"], q.fires_rising, vec[f"outp{k}"],
                                                vec.get(f"outn{k}"), vec[f"plus{k}"], vec[f"minus{k}"], vdd, t[-1])
                row += [int(up), vin]
            except OffsetError as e:
                row += [-1, float("nan")]
                st.setdefault("unread", {}).setdefault((st["phase"], str(e)[:60]), []).append(st["n"] - 1)
        st["log"].append(row)
        return win

    def program(ctl):

        # calibration: x at zero until CAL_DONE is high, then the codes
        win = step(ctl, 0.0)
        while True:
            done = win[vec["cal_done"]][-1]
            if win["time"][-1] > T_RELEASE and done > 0.9 * vdd:
                break
            if st["n"] > n_cal:
                raise BenchError(f"CAL_DONE had not risen {CYCLES_MAX} cycles after the release")
            win = step(ctl, 0.0)
        bits = [logic_level(win[vec[f"trim{i}"]][-1], vdd, f"TRIM[{i}]") for i in range(28)]
        if logic_level(win[vec["cal"]][-1], vdd, "CAL") or logic_level(win[vec["half"]][-1], vdd, "HALF"):
            raise BenchError("CAL or HALF still high after CAL_DONE")
        st["codes"] = [sum(bits[4 * k + b] << b for b in range(4)) for k in range(NCMP)]
        st["cpu"]["cal"] = (cpu_seconds() - cpu0, st["n"], len(st["rec"]["time"]))
        st["phase"] = "res"
        # CAL_DONE is seen at the read of the first decision after CAL and HALF fell (they fall with
        # CAL_DONE's rise, about 20 ns before that decision's sampling instant); the search's first
        # input is set after that read, 29.4 ns past the instant, so the first decision of the search
        # tracks and shares wholly in conversion mode, with the codes held, like every later one

        # residuals: comparator k's trip point about (k - 3) Delta, one decision a half period
        def atten():
            try:
                return fit_attenuation(st["points"], 1e-3)[0]
            except OffsetError:
                return A_PRIOR

        st["trips"] = {}
        for k in range(NCMP):
            xk = (k - 3) * DELTA

            def dec(x, k=k):
                w = step(ctl, x)
                up, vin, _, _ = decode_decision(w, vec["latch"], q.fires_rising, vec[f"outp{k}"], vec.get(f"outn{k}"),
                                                vec[f"plus{k}"], vec[f"minus{k}"], vdd, w["time"][-1])
                st["points"].append((x, vin, k))
                return up
            a = atten()
            # three halvings of 2 SPAN land on RESOLUTION (trip_search stops there whatever the rounding)
            lo, hi = trip_search(dec, xk - SPAN / a, xk + SPAN / a, RESOLUTION / a)
            a = atten()
            for v in (-limit, limit):
                xv = xk + v / a
                # a limit within meas.offset.within's 10 uV of a bracket's end is decided by that end
                # (the fit has moved since the end was placed, by a few microvolts)
                if lo + 10e-6 / a < xv < hi - 10e-6 / a:
                    if dec(xv):
                        hi = xv
                    else:
                        lo = xv
            st["trips"][k] = (lo, hi)
            st.setdefault("a_levels", {})[k] = a     # the scale on which the limits were decided
        st["cpu"]["res"] = (cpu_seconds() - cpu0, st["n"], len(st["rec"]["time"]))
        st["points_bench"] = list(st["points"])
        # CAL_FINE (the proof only): each trip point bisected FINE_STEPS times more, from its bracket's
        # two decisions, after every figure of the bench has been decided
        st["phase"] = "fine"
        st["fine"] = {}
        for k in range(NCMP):
            lo, hi = st["trips"][k]
            for _ in range(FINE_STEPS):
                mid = 0.5 * (lo + hi)
                w = step(ctl, mid)
                up, vin, _, _ = decode_decision(w, vec["latch"], q.fires_rising, vec[f"outp{k}"], vec.get(f"outn{k}"),
                                                vec[f"plus{k}"], vec[f"minus{k}"], vdd, w["time"][-1])
                st["points"].append((mid, vin, k))
                if up:
                    hi = mid
                else:
                    lo = mid
            st["fine"][k] = (lo, hi)
        return True

    os.chdir(run_dir)
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    sess = Session(str(deck), {"vxp": VCM, "vxn": VCM}, list(dict.fromkeys(vec.values())),
                   lambda k: T_SAMPLE0 + k * HALF_PERIOD, T_READ, T_SET, 0.2e-9,
                   str(run_dir / "cal.log"))
    try:
        sess.run(program, tstop)
    except OffsetError as e:
        raise BenchError(str(e))
    # ngspice's own counts of the whole run (proof's bisections included), for the CPU record
    n0 = len(sess.out)
    Session.library().ngSpice_Command(b"rusage traniter tranpoints tranaccepts tranrejects")
    stats = " ".join(" ".join(ln.split()) for ln in "".join(sess.out[n0:]).splitlines()
                     if re.search(r"iterations|points|accepted|rejected", ln, re.I))

    rec = {k: np.array(v) for k, v in st["rec"].items()}
    rel = rising(rec["time"], rec["rst_n"], vdd / 2)
    fin = [x for x in rising(rec["time"], rec["cal_done"], vdd / 2) if rel and x > rel[0]]
    if not rel or not fin:
        raise BenchError("no release of RST_N or no rise of CAL_DONE in the record")
    cycles = len([x for x in rising(rec["time"], rec["clk"], vdd / 2) if rel[0] < x <= fin[0]])
    print(f"note: RST_N released at {rel[0] * 1e9:.1f} ns, CAL_DONE rose at {fin[0] * 1e9:.1f} ns")
    a, _, misfit = fit_attenuation(st["points_bench"], 1e-3)
    worst, ok = 0.0, True
    for k in range(NCMP):
        print(f"code{k} = {st['codes'][k]}")
    for k in range(NCMP):
        lo, hi = st["trips"][k]
        xk = (k - 3) * DELTA
        r_lo, r_hi = a * (lo - xk), a * (hi - xk)
        r = 0.5 * (r_lo + r_hi)
        print(f"note: comparator {k} (threshold {k - 3:+d} Delta, test offset {TEST_OFFSETS_MV[k]:+.1f} mV): "
              f"code {st['codes'][k]}, trip point {r_lo * 1e3:+.3f} .. {r_hi * 1e3:+.3f} mV")
        print(f"residual{k}_mv = {r * 1e3:.3f}")
        worst = max(worst, abs(r))
        # judged on the attenuation with which the limits' decisions were placed (the final fit moves
        # it by a fraction of a percent, which could carry a limit decided at an end inside the
        # bracket by microvolts; benches/trim.py met that in two samples)
        a_k = st["a_levels"][k]
        ok = within(a_k * (lo - xk), a_k * (hi - xk), limit) and ok
    print(f"residual_max_mv = {worst * 1e3:.3f}")
    if FINE_STEPS:
        af, _, misf = fit_attenuation(st["points"], 1e-3)
        for k in range(NCMP):
            lo, hi = st["fine"][k]
            xk = (k - 3) * DELTA
            print(f"note: comparator {k}: trip point {af * (lo - xk) * 1e3:+.4f} .. {af * (hi - xk) * 1e3:+.4f} mV"
                  f" after {FINE_STEPS} more bisections (x {lo * 1e3:+.4f} .. {hi * 1e3:+.4f} mV)")
            print(f"trip{k}_fine_mv = {af * (0.5 * (lo + hi) - xk) * 1e3:.4f}")
        print(f"note: attenuation with the fine decisions {af:.5f} (misfit {misf * 1e3:.3f} mV)")
    cpu = st["cpu"]["res"][0]
    c_cal, n_cal_hp, p_cal = st["cpu"]["cal"]
    _, n_res_hp, p_res = st["cpu"]["res"]
    print(f"note: corner {corner}, mismatch seed {seed}, adder attenuation {a:.4f} (fit misfit "
          f"{misfit * 1e3:.3f} mV); {n_res_hp} half periods in one ngspice run, {cpu:.0f} s CPU: calibration "
          f"{n_cal_hp} half periods, {p_cal} time points, {c_cal:.0f} s; residuals {n_res_hp - n_cal_hp} half periods, "
          f"{p_res - p_cal} time points, {cpu - c_cal:.0f} s")
    print(f"note: settings reltol {RELTOL}, chgtol {CHGTOL}, step ceiling {TMAX}, xtrtol {XTRTOL or 'unset (trtol 1)'},"
          f" bypass {BYPASS}, klu {KLU}; {cpu_seconds() - cpu0:.0f} s CPU with the proof's bisections ({FINE_STEPS} a comparator)")
    print(f"note: ngspice: {stats or 'no counts printed'}")
    for (phase, msg), ns in st.get("unread", {}).items():
        hp = sorted(set(ns))
        what = ("in calibration (clkgen keeps the window open through every other half period there, F-28)"
                if phase == "cal" else f"in phase {phase}")
        print(f"note: comparator decisions not read {what}: {len(ns)} in {len(hp)} half periods"
              f" ({msg}...): {' '.join(str(n) for n in hp[:6])}{' ...' if len(hp) > 6 else ''}")
    write_log(run_dir / "decisions.csv", st["log"])
    np.save(run_dir / "timepoints.npy", rec["time"])       # the accepted time points, for the CPU record
    print(f"codes_ok = {1 if ok else 0}")
    print(f"cpu_s = {cpu:.1f}")
    if ok:
        print(f"cycles = {cycles}")
    return 0


def read_run(folder):
    """A finished run's printed figures ({name: value}) and its decisions.csv rows, from its folder
    (signoff's spec/cal/<corner>). A missing or unparsed file fails."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise BenchError(f"no {log}")
    figs = {}
    for ln in log.read_text().splitlines():
        m = re.match(r"^(\w+) = (\S+)$", ln.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
        m = re.match(r"^note: comparator (\d): trip point (\S+) \.\. (\S+) mV after", ln.strip())
        if m:
            figs[f"bracket{m.group(1)}"] = (float(m.group(2)), float(m.group(3)))
    need = [f"code{k}" for k in range(NCMP)] + [f"residual{k}_mv" for k in range(NCMP)] + ["codes_ok", "cpu_s"]
    missing = [n for n in need if n not in figs]
    if missing:
        raise BenchError(f"{log} lacks {' '.join(missing)}")
    path = folder / "decisions.csv"
    if not path.is_file():
        raise BenchError(f"no {path}")
    lines = path.read_text().splitlines()
    head = lines[0].split(",")
    if head[:4] != ["n", "t_sample", "phase", "x"] or len(head) != 4 + 2 * NCMP:
        raise BenchError(f"{path}: unexpected columns {head[:6]}")
    rows = []
    for i, ln in enumerate(lines[1:]):
        f = ln.split(",")
        if len(f) != len(head):
            raise BenchError(f"{path} line {i + 2}: {len(f)} fields, {len(head)} wanted")
        try:
            rows.append({"n": int(f[0]), "phase": f[2], "x": float(f[3]),
                         "up": [int(f[4 + 2 * k]) for k in range(NCMP)],
                         "vin": [float(f[5 + 2 * k]) for k in range(NCMP)]})
        except ValueError:
            raise BenchError(f"{path} line {i + 2} is not numeric")
    if not rows:
        raise BenchError(f"{path} holds no decisions")
    return figs, rows


def compare(folder_a, folder_b):
    """Two runs of the bench side by side (the proof, design review CR-5): their figures, and their
    decisions half period by half period. Returns (markdown lines, largest trip-point and residual
    difference in mV, the first half period whose decisions differ or None)."""
    fa, ra = read_run(folder_a)
    fb, rb = read_run(folder_b)
    out = ["| figure | run A | run B | B - A |", "|---|---|---|---|"]
    worst = 0.0
    for k in range(NCMP):
        out.append(f"| code{k} | {fa[f'code{k}']:.0f} | {fb[f'code{k}']:.0f} | {fb[f'code{k}'] - fa[f'code{k}']:+.0f} |")
    for name in ["cycles", "codes_ok"] + [f"residual{k}_mv" for k in range(NCMP)] + ["residual_max_mv"] \
            + [f"trip{k}_fine_mv" for k in range(NCMP)]:
        if name not in fa and name not in fb:
            continue
        va, vb = fa.get(name), fb.get(name)
        if va is None or vb is None:
            out.append(f"| {name} | {va} | {vb} | one run lacks it |")
            worst = math.inf
            continue
        out.append(f"| {name} | {va:.4f} | {vb:.4f} | {vb - va:+.4f} |")
        if name.endswith("_mv"):
            worst = max(worst, abs(vb - va))
    # a fine trip point is known to its bracket: the two runs' trip points lie apart by at least the gap
    # between their brackets and at most their span, which is what the proof judges
    for k in range(NCMP):
        ba, bb = fa.get(f"bracket{k}"), fb.get(f"bracket{k}")
        if ba is None and bb is None:
            continue
        if ba is None or bb is None:
            out.append(f"| trip{k} bracket | {ba} | {bb} | one run lacks it |")
            worst = math.inf
            continue
        lo = max(0.0, bb[0] - ba[1], ba[0] - bb[1])
        hi = max(bb[1] - ba[0], ba[1] - bb[0])
        out.append(f"| trip{k} bracket | {ba[0]:+.4f} .. {ba[1]:+.4f} | {bb[0]:+.4f} .. {bb[1]:+.4f} |"
                   f" {lo:.4f} to {hi:.4f} apart |")
        worst = max(worst, hi)
    out.append(f"| cpu_s | {fa['cpu_s']:.1f} | {fb['cpu_s']:.1f} | |")
    first = None
    dv = {"cal": 0.0, "res": 0.0, "fine": 0.0}
    n, dx = 0, 0.0
    for a, b in zip(ra, rb):
        # the inputs follow the decisions and the attenuation fitted to the inputs seen, so two runs'
        # x differ a little where every decision is alike (their largest difference is printed)
        if a["phase"] != b["phase"] or a["up"] != b["up"]:
            first = a["n"]
            break
        n += 1
        dx = max(dx, abs(a["x"] - b["x"]))
        d = [abs(va - vb) for va, vb in zip(a["vin"], b["vin"]) if math.isfinite(va) and math.isfinite(vb)]
        if d:
            dv[a["phase"]] = max(dv[a["phase"]], max(d))
    if first is None and len(ra) != len(rb):
        first = min(len(ra), len(rb))
    # past the bench's own decisions (the proof's bisections, phase 'fine'), decisions differ where two
    # runs' trip points fall on either side of one bisection's input: the fine trip points judge those
    if first is not None and first < len(ra) and ra[first]["phase"] == "fine":
        out.append("")
        out.append(f"The bench's own decisions (calibration and residuals) all alike; the proof's bisections part at"
                   f" half period {first}, where the trip points lie on either side of an input.")
        first_bench = None
    else:
        first_bench = first
    out.append("")
    out.append(f"Half periods alike (phase and all seven decisions): {n} of {len(ra)} / {len(rb)}"
               + ("" if first is None else f"; the first to differ: {first}") + ".")
    out.append("Largest difference of a comparator's input as it fired, over those half periods: "
               + ", ".join(f"{ph} {v * 1e3:.4f} mV" for ph, v in dv.items())
               + f"; of the inputs x, {dx * 1e6:.2f} uV.")
    return out, worst, first_bench


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        try:
            lines, worst, first = compare(sys.argv[2], sys.argv[3])
        except BenchError as e:
            print(f"cal: {e}", file=sys.stderr)
            sys.exit(1)
        print("\n".join(lines))
        print(f"\nlargest difference of a trip point or residual (a fine trip point's: the most its bracket allows):"
              f" {worst:.4f} mV;"
              f" the bench's decisions {'all alike' if first is None else 'first differ at half period %d' % first}")
        sys.exit(0 if worst <= 0.1 and first is None else 3)
    try:
        sys.exit(main())
    except (BenchError, OffsetError) as e:
        print(f"cal: {e}", file=sys.stderr)
        sys.exit(1)
