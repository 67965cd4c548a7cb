#!/usr/bin/env python3
"""trim bench: one comparator's offset before trim, its calibration search, and its residual.

A command bench (signoff runs it once a corner, and at slow_cold once for each of 100 mismatch
samples, $SIGNOFF_SEED). The circuit is the quantizer itself, spice/quant.spice, driven as at
the top level: spice/clkgen.spice makes every phase from the bench's P1 P1D P2 P2D (through
200 ohm, 200 ps edges, 10 MHz), quant's own adder_sw drives the seven adders' bottom-plate
nets, x comes through 100 ohm a side, u1 and u2 rest at VCMO through 100 ohm (both integrators
are reset during calibration), the references through 10 ohm. Of quant's seven comparators
only the one under test is simulated: comparator 6, threshold +3 Delta, where the threshold
caps carry the most charge and the comparator's inputs sit lowest. The six others are taken
out of a copy of quant written to the run folder, and so are their six adders: with no comparator
on their top plates, those only load the nets they share, and each shared net (x, u1, u2, RH, RL,
RT, H2, the references) gets one kit MIM capacitor of the load the six adders put on it, sized
from the adders' own capacitors as the netlist reads (each net's caps to a floating top plate in
series with the rest of that plate: Circuit.loading_caps), with an estimate of their switches'
gate load on TOP, CALS, SHT and the trim bits. A current-controlled source draws six times the
tested comparator's clock-pin current from its clock net, for the six clock inputs taken out.
The kit's standard cells (clkgen's, the inverter) are simulated with their parallel fingers
merged into one instance each (meas.offset.merge_parallel; the same circuit at nominal). The
other six trim codes are held at 8. The tested comparator's OUTP drives one kit inverter (the logic's input flip-flop).

Seeded noise: a source in series with the comparator's INN pin (between the adder's top plate
and the pin) holds one Gaussian value a decision, sigma times a seeded normal draw, changed
while TOP holds the plates. Sigma (noise_mv) is an estimate: ngspice has no periodic noise
analysis and its devices are silent in transient, so the comparator's input device (kit model
and size read from the netlist) is taken along its bias path over the integration window of the
first decision (gate, source and drain at eight instants): at each, .op gives its gm and .noise
its gate-referred white density S (median, 100 MHz to 2 GHz); the two devices' noise charge on
their drains against the signal's charge gives sigma^2 = sum S gm^2 dt / (sum gm dt)^2, which is
S / t_int, two devices over the bandwidth 1 / (2 t_int), at a constant bias (noise_sigma).

One ngspice run a sample (meas.offset.Session): the bench's sources (x, the four trim bits,
HALF, CAL, the noise) follow the decisions as they are made, one decision a half period (in
calibration one a period, at P1D's fall, as clkgen makes them there; the half period between is
idle), each input changed 29.4 ns after the sampling instant before its decision, as the logic's outputs
change 1.4 ns after CLK, which rises 75 ns into the period. In that run:
  1. the calibration search as the logic does it (architecture section 5, DR-4): CAL and HALF
     high, code 8 from the start, MSB first; each trial code makes one decision unsampled and
     then three votes (the logic samples the decisions at edges t+1..t+3 after setting the
     bit at t, one period each), kept or cleared by majority (meas.offset.sar_search);
     the bench makes the decisions that can change the outcome: no settling decision after a
     code change (proven: the decision after a change agrees with the next to microvolts on
     the plates), and no third vote when the first two agree;
     the transistors' own calibration-mode decisions, with the noise, are the votes;
  2. the residual: the final code, HALF and CAL low, the trip point in x found by bisection
     through the adder's normal tracking and sharing (meas.offset.trip_search), referred to
     the comparator's input by the adder's attenuation: residual = a (x_trip - 3 Delta). The
     attenuation a is fitted to every CAL-low decision (x against the top-plate difference
     as the comparator fires, an intercept for each code). The decisions at the offset
     limits (+-$SIGNOFF_OFFSET_LIMIT_MV, +-$SIGNOFF_OFFSET_STRETCH_MV) are made when the
     bracket straddles one, so offset_ok and offset_ok_stretch come from decisions;
     The residual's bracket is 1 mV wide at the comparator's input, split where a limit lies in
     it;
  3. the offset before trim: the trip point at code 8, HALF and CAL low, likewise, to 0.5 mV
     (a spread figure; its bracket starts from the residual and the code);
  4. nominal runs only (no $SIGNOFF_SEED): two decisions 1 mV either side of the code-8 trip
     point for the decision time, then the trip points at codes 0 and 15 (1 mV brackets).
Prints offset_before_mv, residual_mv, offset_ok, offset_ok_stretch (limits from
$SIGNOFF_OFFSET_LIMIT_MV and $SIGNOFF_OFFSET_STRETCH_MV), code, noise_mv, adder_atten,
cal_short_mv (the largest top-plate difference as the calibration short opens), decisions,
cpu_s; nominal runs also step_mv ((trip(0) - trip(15)) / 15), range_pos_mv (trip(0) -
trip(8)), range_neg_mv (trip(15) - trip(8)) and decision_ns (the clock's 50% to the outputs
crossing, the slower of 1 mV either side). Any failed simulation or missing figure exits 1.
"""
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.offset import (OffsetError, Session, decode_decision, fit_attenuation,  # noqa: E402
                         instance_line, instance_nets, merge_parallel, read_table, sar_search, subckt_body, tokens,
                         subckt_ports, trip_search, within)

VREFP, VREFN, VCM, VCMO, VCMI = 1.2, 0.6, 0.9, 0.6, 0.4
DELTA = 2 * (VREFP - VREFN) / 7          # LSB, differential
TESTED = 6                               # comparator 6: threshold +3 Delta
M = TESTED - 3
HALF_PERIOD = 50e-9
T_SAMPLE0 = 47e-9                        # first sampling instant: P1D falls
T_READ = 20e-9                           # a decision is read this long after its sampling instant
T_SET = 29.4e-9                          # and the next inputs change this long after it
EDGE = 0.2e-9
S_PRIOR = 5.0e-3                         # the trim step aimed at (the trim's review)
A_PRIOR = 1 / 6.2                        # the adder's attenuation aimed at (the same)
RESOLUTION = 1e-3                        # residual's bracket at the comparator's input (V); the
                                         # limits inside it are decided (trip's levels)
RESOLUTION_BEFORE = 0.5e-3               # the offset before trim's (a spread figure)
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# Simulator settings (design review FC-1; the TRIM_* variables exist for the step-halving proof).
# ngspice's default chgtol, 1e-14 C, is the charge of a 10 fF node at 1 V: with it (reltol 1e-3)
# the calibration-mode top-plate difference scattered by +-1 mV and sat 2.7 mV off its converged
# value (slow_cold, nominal), and the trip point moved. chgtol 1e-15 left 0.13 mV on the plates
# and 0.08 mV on the trip point; 1e-16 agrees with 1e-17 and with reltol, chgtol and the step
# ceiling all halved (a staircase of 0.08 mV steps through the code-8 trip point: no decision
# changed, top plates within 2 uV) at 1.15 times the CPU of 1e-15; reltol 3e-3 does not hold.
# bypass=1 (a device's evaluation skipped while its terminal voltages move less than the
# tolerances), taken for CI's time: 10% less CPU a sample; against the same samples without it
# (slow_cold, seeds 1 and 2, scratch runs of 2026-12-21) every decision the same where both runs
# made it, the plates as each comparator fired within 0.05 mV, the residuals equal (-2.531 and
# +0.515 mV), the offsets before trim within 0.13 mV (their bracket is 0.5 mV).
# TRIM_BYPASS (1 or 0) and TRIM_KLU (1 or 0, the KLU solver) choose the rest. Against all three
# tolerances halved (design review CR-5, doc/numerics_trim.md), reltol 1e-3 put the tt code-8 trip
# point 0.19 mV off and two slow_cold trips before trim 0.11 mV apart; so the defaults are reltol
# 5e-4 with KLU (bypass kept), which passes against its own halving (runs of 2026-12-22): the same
# codes and votes in 100 of 100 slow_cold samples; every residual and offset before trim within
# 0.1 mV but for ties on a bracket's edge; trip points to 1/32 mV within 0.1 mV on 18 seeds and both
# nominal runs (tt's code-8 within 0.001 mV); bypass moves them 0.07 mV at most. It costs 1.11 to
# 1.27 times reltol 1e-3's CPU side by side; with meas.offset.Session keeping ngspice's callback
# thread's Python state (about a quarter of a sample's CPU had gone to making and destroying it) a
# sample took 21 to 23 CPU-seconds with six runs on 8 cores, within the plan's 30.
RELTOL = os.environ.get("TRIM_RELTOL", "5e-4")
CHGTOL = os.environ.get("TRIM_CHGTOL", "1e-16")
TMAX = os.environ.get("TRIM_TMAX", "1n")
BYPASS = os.environ.get("TRIM_BYPASS", "1")
KLU = os.environ.get("TRIM_KLU", "1")


def env(name, required=True):
    v = os.environ.get(name)
    if required and not v:
        raise OffsetError("%s is not set: run this bench through signoff" % name)
    return v


def cpu_seconds():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


class Circuit:
    """The netlists, read once: ports of every cell, quant's instances, the tested comparator."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.texts = [open(netlist).read()]
        for f in ("quant.spice", "adder_sw.spice", "clkgen.spice"):
            p = os.path.join(ROOT, "spice", f)
            if not os.path.isfile(p):
                raise OffsetError("missing %s" % p)
            self.texts.append(open(p).read())
        self.all = "\n".join(self.texts)
        self.quant_ports = subckt_ports(self.texts[1], "quant")
        self.quant_body = subckt_body(self.texts[1], "quant")
        self.comp_ports = subckt_ports(self.all, "comp_sa")
        self.comp_body = subckt_body(self.all, "comp_sa")
        self.clkgen_ports = subckt_ports(self.texts[3], "clkgen")
        # quant's comparators: comparator k drives D<k>
        self.comps = {}
        for ln in self.quant_body:
            if ln[0] in "xX" and [x for x in tokens(ln) if "=" not in x][-1].lower() == "comp_sa":
                name, cell, nets = instance_nets(ln, self.ports)
                d = nets.get("OUTP", "")
                m = re.match(r"d(\d)$", d, re.I)
                if not m:
                    raise OffsetError("quant: comparator %s's OUTP is on %s, not a D<k> port" % (name, d))
                self.comps[int(m.group(1))] = (name, nets, ln)
        if sorted(self.comps) != list(range(7)):
            raise OffsetError("quant holds comparators %s, not 0..6" % sorted(self.comps))
        # the six other adders: their top plates drive no comparator here, so they are only the
        # load of the shared nets (replaced by capacitors, loading_caps)
        tested_plates = {n.lower() for n in (self.comps[TESTED][1]["INP"], self.comps[TESTED][1]["INN"])}
        self.loading = []
        for ln in self.quant_body:
            if ln[0] in "xX" and [x for x in tokens(ln) if "=" not in x][-1].lower() == "adder":
                _, _, an = instance_nets(ln, self.ports)
                if {an["CMP_P"].lower(), an["CMP_N"].lower()} != tested_plates:
                    self.loading.append(ln)
        if len(self.loading) != 6:
            raise OffsetError("quant: %d adders besides the tested one, 6 wanted" % len(self.loading))
        self.clock_port = next((p for p in ("LATB", "LATCH", "CLK") if p in [q.upper() for q in self.comp_ports]), None)
        if self.clock_port is None:
            raise OffsetError("comp_sa has no clock port (LATCH or LATB): %s" % " ".join(self.comp_ports))
        self.fires_rising = self.clock_port != "LATB"

    def ports(self, cell):
        return subckt_ports(self.all, cell)

    def quant_copy(self):
        """quant with only the tested comparator, its INN pin on a port of its own (for the
        noise source), its clock pin through a sensing source, and a source drawing six times
        that current for the six comparators taken out. Ports: quant's, then NZ_C (the pin's
        side) and NZ_A (the top plate's side)."""
        name, nets, _ = self.comps[TESTED]
        inn, clk = nets["INN"], nets[self.clock_port]
        if inn.upper() in [p.upper() for p in self.quant_ports]:
            raise OffsetError("quant: the tested comparator's INN is on a port (%s), not an inner net" % inn)
        out = [".subckt quant_trim %s NZ_C NZ_A" % " ".join(self.quant_ports)]
        for ln in self.quant_body:
            if any(ln is self.comps[k][2] for k in self.comps if k != TESTED):
                continue
            if ln is self.comps[TESTED][2]:
                pins = dict(nets)
                pins["INN"] = "NZ_C"
                pins[self.clock_port] = "clk_pin"
                out.append(instance_line(name, "comp_sa", self.comp_ports, pins))
                out.append("* the other six comparators' clock pins: six times this one's current")
                out.append("vclksense %s clk_pin dc 0" % clk)
                out.append("fclkload %s 0 vclksense 6" % clk)
                out.extend(self.loading_caps())
                continue
            if ln in self.loading:
                continue
            # the top plate on the tested comparator's INN becomes the port NZ_A
            f = ln.split()
            out.append(" ".join("NZ_A" if (t.lower() == inn.lower() and k > 0) else t for k, t in enumerate(f)))
        out.append(".ends quant_trim")
        return out, name, nets

    def adder_elements(self):
        """The adder flattened one level (its trim4 included): capacitors as (node, node, C) and
        gates as (gate node, C), nodes by the adder's port names ('xt.' before trim4's inner ones).
        Capacitances as the kit's models give them at nominal: sky130_fd_pr__cap_mim_m3_1,
        2 fF/um2 over (w + 0.15) (l + 0.15) (sw_cap_mim_ca, sw_cap_mim_dw);
        sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield, 0.7833 fF a unit (its ctot_a). Gates:
        an estimate, W L Cox (8.3 fF/um2, the 1.8 V devices' 4.15 nm oxide) and 0.3 fF/um of
        overlap a side."""
        caps, gates = [], []
        aports = [p.upper() for p in subckt_ports(self.all, "adder")]

        def walk(body, rename):
            for ln in body:
                kv = {k.lower(): v for k, v in (x.split("=", 1) for x in tokens(ln) if "=" in x)}
                f = [x for x in tokens(ln) if "=" not in x]
                m = float(kv.get("m", "1"))
                cell = f[-1].lower()
                if ln[0] in "cC":
                    v = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", f[3])
                    mult = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "": 1.0}.get(v.group(2).lower()[:1], None)
                    if mult is None:
                        raise OffsetError("adder: cannot read the capacitor %s" % ln[:60])
                    caps.append((rename(f[1]), rename(f[2]), float(v.group(1)) * mult * m))
                elif ln[0] in "xX" and "cap_mim" in cell:
                    w, l = float(kv["w"]), float(kv["l"])
                    caps.append((rename(f[1]), rename(f[2]), 2e-15 * (w + 0.15) * (l + 0.15) * m))
                elif ln[0] in "xX" and "cap_vpp_01p8x01p8_m1m2_noshield" in cell:
                    caps.append((rename(f[1]), rename(f[2]), 0.7833e-15 * m))
                elif ln[0] in "xX" and "fet" in cell:
                    w, l = float(kv["w"]), float(kv["l"])
                    gates.append((rename(f[2]), (w * l * 8.3e-15 + 2 * w * 0.3e-15) * m))
                elif ln[0] in "xX" and cell == "trim4":
                    _, _, tn = instance_nets(ln, self.ports)
                    walk(subckt_body(self.all, "trim4"),
                         lambda n, tn=tn: rename(tn[n.upper()]) if n.upper() in tn else "xt." + n.lower())
                elif ln[0] in "xXmM":
                    raise OffsetError("adder: an element the loading model does not know: %s" % ln[:60])

        walk(subckt_body(self.all, "adder"), lambda n: n.upper() if n.upper() in aports else "in." + n.lower())
        return caps, gates

    def loading_caps(self):
        """Each loading adder as the capacitors its ports see. Its top plates float (no comparator
        here; TOP is high only while the plates are reset), so a bottom-plate net sees the
        adder's caps to a plate in series with the rest of that plate: Cn (Ctot - Cn) / Ctot,
        summed over the six adders net by net, one kit MIM capacitor a net of that value. The
        gates on its switch lines (TOP, CALS, SHT, the trim bits) are an estimate (adder_elements)."""
        caps, gates = self.adder_elements()
        plates = ("CMP_P", "CMP_N")
        total = {p: sum(c for a, b, c in caps if p in (a, b)) for p in plates}
        per_port = {}
        for p in plates:
            to = {}
            for a, b, c in caps:
                if p in (a, b) and (a if b == p else b) not in plates:
                    o = a if b == p else b
                    to[o] = to.get(o, 0.0) + c
            for o, cn in to.items():
                per_port[o] = per_port.get(o, 0.0) + cn * (total[p] - cn) / total[p]
        for g, c in gates:
            per_port[g] = per_port.get(g, 0.0) + c
        load = {}
        for ln in self.loading:
            _, _, an = instance_nets(ln, self.ports)
            for port, c in per_port.items():
                if port.startswith("xt.") or port.startswith("in."):
                    continue                  # inner nodes: driven by the removed adder itself
                net = an[port]
                if net.upper() in ("VSS", "0"):
                    continue
                load[net] = load.get(net, 0.0) + c
        out = ["* the six other adders, as the load of the nets they share (benches/trim.py, loading_caps):",
               "* each adder's plates %s fF in all" % " / ".join("%.1f" % (total[p] * 1e15) for p in plates)]
        for k, (net, c) in enumerate(sorted(load.items())):
            side = math.sqrt(c / 2e-15) - 0.15
            out.append("* %s: %.2f fF" % (net, c * 1e15))
            out.append("xcload%d %s VSS sky130_fd_pr__cap_mim_m3_1 w=%.4f l=%.4f m=1" % (k, net, side, side))
        return out

    def input_devices(self):
        """The comparator's input pair: (model, W, L, nf, drain nets, source net, is_pmos)."""
        devs = []
        for ln in self.comp_body:
            f = [x for x in tokens(ln) if "=" not in x]
            if ln[0] not in "xXmM" or "fet" not in f[-1].lower() or len(f) < 6:
                continue
            d, g, s = f[1], f[2], f[3]
            if g.upper() in ("INP", "INN"):
                kv = {k.lower(): v for k, v in (x.split("=", 1) for x in tokens(ln) if "=" in x)}
                try:
                    devs.append((f[-1], float(kv["w"]), float(kv["l"]), int(float(kv.get("nf", "1"))), d, s))
                except (KeyError, ValueError):
                    raise OffsetError("cannot read W, L, nf of comp_sa's input device: %s" % ln[:80])
        if len(devs) != 2 or devs[0][5] != devs[1][5]:
            raise OffsetError("comp_sa: %d input devices found on INP/INN, a pair on one tail wanted" % len(devs))
        m = devs[0]
        return m[0], m[1], m[2], m[3], (devs[0][4], devs[1][4]), m[5], "pfet" in m[0].lower()


def stdcell_subset(run_dir, texts):
    """The kit's standard cells that clkgen and the bench use, copied out of the kit's library
    into this run's folder: parsing the whole library costs 3 s a run."""
    lib = os.path.expandvars(STDCELLS)
    if not os.path.isfile(lib):
        raise OffsetError("missing the kit's standard cells %s" % lib)
    text = open(lib).read()
    used = set(c.lower() for c in re.findall(r"sky130_fd_sc_hd__\w+", "\n".join(texts)))
    used.add("sky130_fd_sc_hd__inv_1")
    out = []
    for m in re.finditer(r"^\.subckt (sky130_fd_sc_hd__\w+) .*?^\.ends", text, re.S | re.M | re.I):
        if m.group(1).lower() in used:
            out.append(m.group(0))
            used.discard(m.group(1).lower())
    if used:
        raise OffsetError("standard cells not in the kit's library: %s" % " ".join(sorted(used)))
    text, before, after = merge_parallel("\n".join(out))
    path = os.path.join(run_dir, "stdcells.spice")
    with open(path, "w") as f:
        f.write("* from %s, parallel fingers merged (meas.offset.merge_parallel: %d transistors as %d)\n"
                % (lib, before, after) + text + "\n")
    return path


def deck(c, run_dir, header, vdd, tstop):
    """The deck, its external sources with their first values, and the vectors read."""
    qcopy, cname, cnets = c.quant_copy()
    with open(os.path.join(run_dir, "quant_trim.spice"), "w") as f:
        f.write("* quant (spice/quant.spice) with comparator %d alone; written by benches/trim.py\n" % TESTED)
        f.write("\n".join(qcopy) + "\n")
    std = stdcell_subset(run_dir, c.texts)
    nets = {p: ("0" if p.upper() == "VSS" else p.lower()) for p in c.quant_ports + c.clkgen_ports}
    tb = ["trim%d" % (4 * TESTED + b) for b in range(4)]
    L = ["* trim bench: comparator %d (threshold %+d Delta) of the quantizer, corner %s"
         % (TESTED, M, os.environ.get("SIGNOFF_CORNER")),
         ".include %s" % header,
         ".include %s" % c.netlist,
         ".include %s" % os.path.join(ROOT, "spice", "adder_sw.spice"),
         ".include %s" % os.path.join(ROOT, "spice", "clkgen.spice"),
         ".include %s" % std,
         ".include %s" % os.path.join(run_dir, "quant_trim.spice"),
         ".options method=gear reltol=%s chgtol=%s" % (RELTOL, CHGTOL)
         + (" bypass=1" if BYPASS == "1" else "") + (" klu" if KLU == "1" else ""),
         "vdd vdd 0 {vdd}",
         "vrp vrefp_s 0 %g" % VREFP, "rrp vrefp_s vrefp 10",
         "vrn vrefn_s 0 %g" % VREFN, "rrn vrefn_s vrefn 10",
         "vcmo vcmo_s 0 %g" % VCMO, "rcmo vcmo_s vcmo 10",
         "vcmi vcmi_s 0 %g" % VCMI, "rcmi vcmi_s vcmi 10",
         "vcm vcm_s 0 %g" % VCM, "rcm vcm_s vcm 10",
         "* phases, 10 MHz, through 200 ohm with 200 ps edges (P1 0/46, P1D 1/47, P2 50/96, P2D 51/97 ns)"]
    for p, (r, f) in {"p1": (0, 46), "p1d": (1, 47), "p2": (50, 96), "p2d": (51, 97)}.items():
        L += ["v%s %s_s 0 pulse(0 {vdd} %gn 0.2n 0.2n %.1fn 100n)" % (p, p, r, f - r - 0.2), "r%s %s_s %s 200" % (p, p, p)]
    L += ["* integrators at rest: u1 = u2 = 0 at VCMO, through 100 ohm (the OTAs' outputs)",
          "ru1p vcmo_s u1p 100", "ru1n vcmo_s u1n 100", "ru2p vcmo_s u2p 100", "ru2n vcmo_s u2n 100",
          "* x, and the logic's outputs, from the bench's program (external sources)",
          "vxp xp_s 0 dc 0 external", "rxp xp_s xp 100",
          "vxn xn_s 0 dc 0 external", "rxn xn_s xn 100"]
    sources = {"vxp": VCM, "vxn": VCM}
    for b in range(4):
        L += ["vtb%d tb%d_s 0 dc 0 external" % (b, b), "rtb%d tb%d_s %s 200" % (b, b, tb[b])]
        sources["vtb%d" % b] = 0.0
    L += ["vhalf half_s 0 dc 0 external", "rhalf half_s half 200",
          "vcal cal_s 0 dc 0 external", "rcal cal_s cal 200",
          "* the other comparators' codes at 8",
          "v8 vdd8 0 {vdd}"]
    sources.update(vhalf=0.0, vcal=0.0)
    for k in range(7):
        if k == TESTED:
            continue
        for b in range(4):
            L.append("rt%d_%d %s trim%d 200" % (k, b, "vdd8" if b == 3 else "0", 4 * k + b))
    L += ["* the seeded noise, in series with the comparator's INN pin",
          "vnoise nz_c nz_a dc 0 external"]
    sources["vnoise"] = 0.0
    qn = dict(nets)
    qn["NZ_C"], qn["NZ_A"] = "nz_c", "nz_a"
    L.append(instance_line("xq", "quant_trim", c.quant_ports + ["NZ_C", "NZ_A"], qn))
    L.append(instance_line("xclk", "clkgen", c.clkgen_ports, nets))
    quant_nets = [p.lower() for p in c.quant_ports]
    inner = lambda n: n.lower() if n.lower() in quant_nets else "xq.%s" % n.lower()
    d = cnets["OUTP"].lower()
    outn_net = inner(cnets["OUTN"]) if "OUTN" in cnets else None
    L += ["* the logic's input: one kit inverter on OUTP (the logic's input flip-flop)",
          "xlp %s 0 0 vdd vdd outp_l sky130_fd_sc_hd__inv_1" % d]
    clk_v = inner(cnets[c.clock_port])
    # the adder's outputs on the comparator's INP and INN (the plates): INN's is nz_a
    inp_v = inner(cnets["INP"])
    model, w, l, nf, drains, tail, pmos = c.input_devices()
    comp = "xq.%s" % cname.lower()
    vec = {"clk": clk_v, "outp": d, "plus": inp_v, "minus": "nz_a",
           "d1": "%s.%s" % (comp, drains[0].lower()), "d2": "%s.%s" % (comp, drains[1].lower()),
           "tail": "%s.%s" % (comp, tail.lower())}
    if outn_net:
        vec["outn"] = outn_net
    cals = next((p.lower() for p in c.clkgen_ports if p.upper() in ("CALS", "CALSW")), None)
    if cals:
        vec["cals"] = cals
    # TRIM_PROBE: more nets to save (a debugging aid; the windows go to windows.npz)
    probes = os.environ.get("TRIM_PROBE", "").split()
    save = " ".join("v(%s)" % v for v in list(vec.values()) + probes)
    L += [".save %s" % save,
          ".tran 0.1n %.6g 0 %s" % (tstop, TMAX),
          ".end"]
    path = os.path.join(run_dir, "trim.sp")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")
    return path, sources, vec, (model, w, l, nf, pmos)


def noise_sigma(run_dir, header, device, path, tint):
    """Input-referred noise of the comparator, an estimate from .noise (see the docstring).

    path: the input device's bias (gate, source, drain) at N instants evenly spread over the
    integration window of length tint. At each, one .op gives the device's gm and one .noise its
    gate-referred density S (the median over 100 MHz to 2 GHz). The two devices' drain-noise
    charges, integrated on the drain nodes over the window, against the signal's charge:
        sigma^2 = sum_k S_k gm_k^2 dt / (sum_k gm_k dt)^2,   dt = tint / N,
    which is S / tint at a constant bias. (The first estimate took S at the bias averaged over
    the window, where the tail is still turning on: gm there is a fraction of its mean over the
    window, and sigma came out near 2 mV, doc/failures.md F-30.)"""
    model, w, l, nf, pmos = device
    inst = "@m.xm.m%s[gm]" % model.lower()
    L = ["* trim bench: the input device's .op and .noise along its integration bias path (estimate)",
         ".include %s" % header,
         "Vs s 0 %.6g" % path[0][1], "Vg g 0 dc %.6g ac 1" % path[0][0], "Vd dd 0 %.6g" % path[0][2],
         "Rd d dd 100 noisy=0",
         "Xm d g s s %s W=%g L=%g nf=%d ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
         " pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W'"
         " nrs='0.29 / W' sa=0 sb=0 sd=0" % (model, w, l, nf),
         ".control", "set num_threads=1"]
    outs = []
    for k, (g, src, dr) in enumerate(path):
        out = os.path.join(run_dir, "noise%d.txt" % k)
        if os.path.exists(out):
            os.remove(out)
        outs.append(out)
        # each .noise makes two plots (spectra, integrated): run k's spectra are noise(2k+1)
        L += ["alter vg dc=%.6g" % g, "alter vs dc=%.6g" % src, "alter vd dc=%.6g" % dr,
              "op", "echo \"gm%d = $&%s\"" % (k, inst),
              "noise v(d) vg dec 10 10meg 10g",
              "wrdata %s noise%d.inoise_spectrum" % (out, 2 * k + 1)]
    L += ["quit", ".endc", ".end"]
    deck_path = os.path.join(run_dir, "noise.sp")
    with open(deck_path, "w") as f:
        f.write("\n".join(L) + "\n")
    log = os.path.join(run_dir, "noise.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck_path], stdout=f, stderr=subprocess.STDOUT, cwd=run_dir)
    text = open(log).read()
    if r.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        raise OffsetError("ngspice .noise failed; see %s" % log)
    gms, dens = [], []
    for k, out in enumerate(outs):
        m = re.search(r"^gm%d = (\S+)" % k, text, re.M)
        if not m:
            raise OffsetError("no gm for bias point %d in %s" % (k, log))
        gm = abs(float(m.group(1)))
        d = read_table(out, 2)
        f, sv = d[:, 0], d[:, 1]
        band = (f >= 100e6) & (f <= 2e9)
        if not np.any(band):
            raise OffsetError(".noise spectrum misses 100 MHz to 2 GHz")
        white = float(np.median(sv[band]))
        if not (white > 0 and math.isfinite(white) and math.isfinite(gm)):
            raise OffsetError(".noise gave no input-referred density at bias point %d" % k)
        gms.append(gm)
        dens.append(white ** 2)
    gms, dens = np.array(gms), np.array(dens)
    dt = tint / len(path)
    if not gms.sum() > 0:
        raise OffsetError("the input device has no gm over its integration window")
    return float(math.sqrt(np.sum(dens * gms ** 2) * dt) / (np.sum(gms) * dt)), float(np.mean(gms))


def integration(win, vec, vdd, pmos, t_fire, n=8):
    """Integration window of a decision and the input device's bias along it: the window runs
    from the clock's 50% until the input pair's drains' common mode has moved 30% of the
    supply from where it was reset (about where the cross-coupled pair takes over). Returns its
    length and the bias (gate: the plates' mean; source: the tail; drain: the drains' mean) at
    the middles of n equal parts of it."""
    t = win["time"]
    cm = 0.5 * (win[vec["d1"]] + win[vec["d2"]])
    c0 = float(np.interp(t_fire, t, cm))
    level = c0 + (0.3 * vdd if pmos else -0.3 * vdd)
    sel = t > t_fire
    hit = np.nonzero(((cm[sel] >= level) if pmos else (cm[sel] <= level)))[0]
    if not len(hit):
        raise OffsetError("no end of the integration window")
    t_end = float(t[sel][hit[0]])
    ww = (t >= t_fire) & (t <= t_end)
    if np.count_nonzero(ww) < 2 or not t_end > t_fire:
        raise OffsetError("integration window too short to read")
    gate = 0.5 * (win[vec["plus"]] + win[vec["minus"]])
    path = []
    for k in range(n):
        tk = t_fire + (k + 0.5) * (t_end - t_fire) / n
        path.append(tuple(float(np.interp(tk, t, y)) for y in (gate, win[vec["tail"]], cm)))
    return t_end - t_fire, path


def main():
    limit = float(env("SIGNOFF_OFFSET_LIMIT_MV")) * 1e-3
    stretch = float(env("SIGNOFF_OFFSET_STRETCH_MV")) * 1e-3
    header, netlist, run_dir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise OffsetError("missing %s" % f)
    seed = os.environ.get("SIGNOFF_SEED")
    nominal = not seed
    rng = np.random.default_rng(int(seed) if seed else 12345)
    cpu0 = cpu_seconds()
    c = Circuit(netlist)
    n_max = 2 * 16 + 3 * 14 + (2 * 14 + 2 if nominal else 0)   # the search's decisions a period each
    tstop = T_SAMPLE0 + (n_max + 1) * HALF_PERIOD
    path, sources, vec, device = deck(c, run_dir, header, vdd, tstop)
    xnom = M * DELTA
    st = {"sigma": 0.0, "points": [], "tdec": {}, "cal_short": 0.0, "n": 0, "trace": None, "log": []}

    def program(ctl):
        def decide(x, code, half, cal, noisy):
            vals = {"vxp": VCM + x / 2, "vxn": VCM - x / 2, "vhalf": vdd * half, "vcal": vdd * cal,
                    "vnoise": st["sigma"] * rng.standard_normal() if noisy else 0.0}
            for b in range(4):
                vals["vtb%d" % b] = vdd * ((code >> b) & 1)
            # in calibration the comparators decide once a period, at P1D's fall (even k; clkgen
            # keeps their window open until P1 rises): a decision that would fall at P2D's is
            # preceded by one idle half period with the same inputs, which the logic never samples
            nxt = 0 if ctl.first else ctl.decision + 1
            if cal and nxt % 2 == 1:
                ctl.decide(vals)
                st["idle"] = st.get("idle", 0) + 1
            win = ctl.decide(vals)
            st["n"] += 1
            if os.environ.get("TRIM_PROBE"):
                st.setdefault("dump", []).append(win)
            up, vin, t_fire, tdec = decode_decision(win, vec["clk"], c.fires_rising, vec["outp"], vec.get("outn"),
                                                    vec["plus"], vec["minus"], vdd, win["time"][-1])
            st["log"].append("%3d %12.6f %2d %d %d %9.4f %d %10.5f" % (st["n"] - 1, x * 1e3, code, half, cal,
                                                                    vals["vnoise"] * 1e3, up, vin * 1e3))
            if not cal:
                st["points"].append((x, vin, (code, half)))
            elif "cals" in vec:
                tc = crossing_fall(win["time"], win[vec["cals"]], 0.5 * vdd)
                if math.isfinite(tc):
                    dv = float(np.interp(tc, win["time"], win[vec["plus"]]) - np.interp(tc, win["time"], win[vec["minus"]]))
                    st["cal_short"] = max(st["cal_short"], abs(dv))
            return up, win, t_fire, tdec

        # 1. the search; its first decision (code 8 from the start, unsampled as the logic's
        # first) also gives the noise's bias. The logic lets each new code settle for one
        # decision and takes three votes; the bench skips the settling decision (the first
        # decision after a code change agrees with the next to a few microvolts on the plates,
        # slow_cold, mismatch) and the third vote when the first two agree (it cannot change the
        # majority), and so skips those half periods
        def votes(code, n):
            if st["n"] == 0:
                _, win, t_fire, _ = decide(0.0, code, 1, 1, False)
                tint, path = integration(win, vec, vdd, device[4], t_fire)
                st["sigma"], st["gm_mean"] = noise_sigma(run_dir, header, device, path, tint)
                st["tint"] = tint
            v = []
            while len(v) < n and 2 * max(sum(v), len(v) - sum(v)) <= n:
                v.append(decide(0.0, code, 1, 1, True)[0])
            return v

        code, st["trace"] = sar_search(votes, bits=4, votes=3)
        st["code"] = code

        # trip points in x at HALF = CAL = 0, noiseless; a from the running fit
        def atten():
            try:
                return fit_attenuation(st["points"], 1e-3)[0]
            except OffsetError:
                return A_PRIOR

        def trip(code, centre_v, half_width_v, levels_v=(), resolution=RESOLUTION):
            a = atten()
            lo, hi = xnom + (centre_v - half_width_v) / a, xnom + (centre_v + half_width_v) / a
            res = resolution / a
            seen = []

            def dec(x):
                seen.append(x)
                return decide(x, code, 0, 0, False)[0]
            lo, hi = trip_search(dec, lo, hi, res)
            # the decisions at the limits, where the bracket straddles one (with the fitted a); a is
            # kept, so that the limits are judged on the scale on which they were decided
            a = atten()
            for v in levels_v:
                xv = xnom + v / a
                if lo < xv < hi:
                    if dec(xv):
                        hi = xv
                    else:
                        lo = xv
            if levels_v:
                st["a_levels"] = a
            return lo, hi

        # 2. residual, 3. offset before trim
        st["res"] = trip(code, 0.0, 4e-3, (-limit, limit, -stretch, stretch))
        x_res = 0.5 * sum(st["res"])
        st["before"] = trip(8, atten() * (x_res - xnom) + (code - 8) * S_PRIOR, 2e-3 + 0.2 * abs(code - 8) * S_PRIOR,
                            resolution=RESOLUTION_BEFORE)
        if nominal:
            # the decision time at code 8, 1 mV either side of its trip point (code 8 still held)
            a = atten()
            for sg in (1, -1):
                up, _, _, tdec = decide(0.5 * sum(st["before"]) + sg * 1e-3 / a, 8, 0, 0, False)
                if up != (sg > 0):
                    raise OffsetError("the decision 1 mV %s the trip point went the other way" % ("above" if sg > 0 else "below"))
                st["tdec"][sg] = tdec
            b8 = atten() * (0.5 * sum(st["before"]) - xnom)
            st["c0"] = trip(0, b8 + 8 * S_PRIOR, 8e-3)
            st["c15"] = trip(15, b8 - 7 * S_PRIOR, 8e-3)
        return True

    sess = Session(path, sources, list(vec.values()) + os.environ.get("TRIM_PROBE", "").split(), lambda k: T_SAMPLE0 + k * HALF_PERIOD,
                   T_READ, T_SET, EDGE, os.path.join(run_dir, "trim.log"))
    os.chdir(run_dir)
    try:
        sess.run(program, tstop)
    finally:
        # every decision, for the record and for the step-halving proof: index, x (mV), code,
        # HALF, CAL, noise (mV), OUTP high, top-plate difference as the comparator fired (mV)
        with open(os.path.join(run_dir, "decisions.txt"), "w") as f:
            f.write("\n".join(st["log"]) + "\n")
        if st.get("dump"):
            np.savez(os.path.join(run_dir, "windows.npz"), *[np.array([w[k] for k in w]) for w in st["dump"]],
                     names=np.array(list(st["dump"][0].keys())))

    a, groups, misfit = fit_attenuation(st["points"], 1e-3)
    ref = lambda br: a * (0.5 * (br[0] + br[1]) - xnom)     # trip point at the comparator's input
    res_lo, res_hi = a * (st["res"][0] - xnom), a * (st["res"][1] - xnom)
    # the limits are judged on the attenuation with which their decisions were placed: the final fit
    # (with every later decision in it) moves a by a fraction of a percent, which could carry a limit
    # decided at a bracket's end some microvolts inside it (two samples of CI's run of commit 9e7cdd6
    # stopped so, 11.5 uV inside a 2 mV limit); the residual printed uses the final fit
    a_j = st["a_levels"]
    jud_lo, jud_hi = a_j * (st["res"][0] - xnom), a_j * (st["res"][1] - xnom)
    residual = ref(st["res"])
    # a limit is met when the decisions put the trip point inside it: the bracket's ends are
    # decisions, and a limit inside the bracket has been decided (trip above or below it)
    ok = 1 if within(jud_lo, jud_hi, limit) else 0
    ok_s = 1 if within(jud_lo, jud_hi, stretch) else 0
    before = ref(st["before"])
    cpu = cpu_seconds() - cpu0
    mv = 1e3
    print("# trim bench, corner %s, seed %s, schematic: one ngspice run, %d decisions, %.0f s CPU"
          % (os.environ.get("SIGNOFF_CORNER"), seed, st["n"], cpu))
    print("# noise_mv is an estimate from .op and .noise of the input device along its integration bias"
          " (t_int %.2f ns, mean gm %.3g S); ngspice has no periodic noise analysis" % (st["tint"] * 1e9, st["gm_mean"]))
    print("# settings: reltol %s, chgtol %s, step ceiling %s, bypass %s, klu %s; load average %.2f at the end"
          % (RELTOL, CHGTOL, TMAX, BYPASS, KLU, os.getloadavg()[0]))
    print("# search (trial code: votes): " + " ".join("%d:%s" % (cd, "".join("1" if x else "0" for x in v)) for cd, v in st["trace"]))
    print("# residual bracket %.3f .. %.3f mV; attenuation fit misfit %.3f mV" % (res_lo * mv, res_hi * mv, misfit * mv))
    figs = {
        "offset_before_mv": before * mv,
        "residual_mv": residual * mv,
        "offset_ok": ok,
        "offset_ok_stretch": ok_s,
        "code": st["code"],
        "noise_mv": st["sigma"] * mv,
        "adder_atten": a,
    }
    if "cals" in vec:
        figs["cal_short_mv"] = st["cal_short"] * mv
    if nominal:
        t0, t15 = ref(st["c0"]), ref(st["c15"])
        figs.update(step_mv=(t0 - t15) / 15 * mv, range_pos_mv=(t0 - before) * mv, range_neg_mv=(t15 - before) * mv,
                    decision_ns=max(v for v in st["tdec"].values() if math.isfinite(v)) * 1e9
                    if any(math.isfinite(v) for v in st["tdec"].values()) else math.nan)
    figs["decisions"] = st["n"]
    figs["cpu_s"] = cpu
    for k, v in figs.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise OffsetError("figure %s is not finite" % k)
        print("%s = %s" % (k, ("%.4g" % v) if isinstance(v, float) else v))


def crossing_fall(t, v, level):
    idx = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    if not len(idx):
        return math.nan
    i = idx[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


if __name__ == "__main__":
    try:
        main()
    except OffsetError as e:
        print("trim bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
