#!/usr/bin/env python3
"""trim bench: one comparator's offset before trim, its calibration search, and its residual.

One comparator (comp_sa with trim4) and its adder at the largest threshold, m = +3, where the
threshold caps carry the most charge and the comparator's inputs sit lowest (about 0.27 V),
with the quantizer's shared bottom-plate switches (spice/adder_sw.spice) loaded by the other
six adders, and the quantizer's phases (TOP, TRK, TRKB, SHARE, LATCH) with clkgen's timing at tt,
through 200 ohm with 200 ps edges, x through 100 ohm a side, the references through 10 ohm; u1 and u2
rest at VCMO (both integrators are reset during calibration). TRIM3..0, HALF and CAL change
3 ns after each sampling instant, as the logic's flip-flops would, through 200 ohm; OUTP and
OUTN drive one kit inverter each (the logic's input).

Every half period (50 ns) is one decision; one ngspice run carries a list of them, each with
its own x, code, HALF and CAL, so that several bisections advance side by side
(meas/offset.bisect_many: one decision per target and run).

Per run (one mismatch sample when SIGNOFF_SEED is set):
  1. trip points in x at HALF=0, CAL=0 through the adder's tracking and sharing, for code 8
     (offset before trim) and codes 0 and 15 (step and range). Each decision's top-plate
     difference CMP_N - CMP_P, sampled as LATCH rises, gives the attenuation (adder_atten) and
     the line that refers x to the comparator's input;
  2. decision time (decision_ns: LATCH to the outputs, 1 mV either side of the trip point, the
     slower) and the integration window and bias for the noise estimate;
  3. the calibration search as the logic does it (architecture section 5, DR-4): CAL=1,
     HALF=1, MSB first; each trial code runs in transistors with CAL=1, one decision to settle
     the code and three votes, kept or cleared by majority. Transients carry no noise, so
     where the trial code's trip point can lie within 6 sigma plus 2 mV of zero it is
     measured (HALF=1, CAL=0: the same common mode as CAL) and the votes become the trip
     point plus seeded Gaussian noise of sigma noise_mv (an estimate from .noise; see
     noise_sigma). cal_disagree counts codes where the CAL-mode decision and that trip point
     disagree in sign by more than 0.3 mV;
  4. residual: the final code, HALF=0, CAL=0, trip point as in 1.
Prints offset_before_mv, residual_mv, offset_ok, offset_ok_stretch (limits from
$SIGNOFF_OFFSET_LIMIT_MV and $SIGNOFF_OFFSET_STRETCH_MV), code, step_mv ((trip(0) - trip(15))
/ 15), range_pos_mv, range_neg_mv, noise_mv, adder_atten, decision_ns, cal_disagree,
cal_short_mv (the largest top-plate difference left by CAL's short as LATCH rises),
disorder (decisions out of order), cpu_s. Any failed simulation or missing figure exits 1.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.offset import (OffsetError, bisect_many, majority, noisy_votes, read_table,  # noqa: E402
                         sample_at, sar_search, slowest)

VREFP, VREFN, VCM, VCMO, VCMI = 1.2, 0.6, 0.9, 0.6, 0.4
DELTA = 2 * (VREFP - VREFN) / 7          # LSB, differential
M = 3                                    # the threshold of the comparator under test
HALF_PERIOD = 50e-9
SETTLE = 3e-9                            # logic outputs change this long after the sampling instant
STDCELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# threshold wiring of the seven adders (K1B_P K1B_N K2B_P K2B_N), architecture section 3
THRESH = {3: "rl rh rl rh", 2: "vcmo vcmo rl rh", 1: "rl rh vcmo vcmo", 0: "vcmo vcmo vcmo vcmo",
          -1: "rh rl vcmo vcmo", -2: "vcmo vcmo rh rl", -3: "rh rl rh rl"}


def env(name, required=True):
    v = os.environ.get(name)
    if required and not v:
        raise OffsetError("%s is not set: run this bench through signoff" % name)
    return v


class Bench:
    def __init__(self):
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.dir = env("SIGNOFF_DIR")
        self.vdd = float(env("SIGNOFF_VDD"))
        for f in (self.header, self.netlist):
            if not os.path.isfile(f):
                raise OffsetError("missing %s" % f)
        self.runs = 0
        self.halves = 0
        self.stdcells = self.cell_subset()

    def cell_subset(self):
        """The kit's standard cells that clkgen and the bench use, copied out of the kit's
        library into this run's folder: parsing the whole library costs 3 s a run."""
        lib = os.path.expandvars(STDCELLS)
        if not os.path.isfile(lib):
            raise OffsetError("missing the kit's standard cells %s" % lib)
        text = open(lib).read()
        used = set(re.findall(r"sky130_fd_sc_hd__\w+", open(os.path.join(ROOT, "spice", "clkgen.spice")).read()))
        used.add("sky130_fd_sc_hd__inv_1")
        out = []
        for m in re.finditer(r"^\.subckt (sky130_fd_sc_hd__\w+) .*?^\.ends", text, re.S | re.M | re.I):
            if m.group(1) in used:
                out.append(m.group(0))
                used.discard(m.group(1))
        if used:
            raise OffsetError("standard cells not in the kit's library: %s" % " ".join(sorted(used)))
        path = os.path.join(self.dir, "stdcells.spice")
        with open(path, "w") as f:
            f.write("* from %s\n" % lib + "\n".join(out) + "\n")
        return path

    def circuit(self):
        lines = [
            ".include %s" % self.header,
            ".include %s" % self.netlist,
            ".include %s" % os.path.join(ROOT, "spice", "adder_sw.spice"),
            ".include %s" % self.stdcells,
            "Vdd vdd 0 {vdd}",
            "Vrp vrefp_s 0 %g" % VREFP, "Rrp vrefp_s vrefp 10",
            "Vrn vrefn_s 0 %g" % VREFN, "Rrn vrefn_s vrefn 10",
            "Vcmo vcmo_s 0 %g" % VCMO, "Rcmo vcmo_s vcmo 10",
            "Vcmi vcmi_s 0 %g" % VCMI, "Rcmi vcmi_s vcmi 10",
            # The quantizer's phases as spice/clkgen.spice makes them from P1 P1D P2 P2D (its
            # timing at tt in a development check of clkgen (signoff sim of a scratch deck): TOP falls with P1 and rises with P1D, TRK
            # falls 0.6 ns after P1D, SHARE rises 0.4 ns later, LATCH 1.0 ns after SHARE, both fall
            # about 0.6 ns after P2D rises), driven through 200 ohm with 200 ps edges, every 50 ns.
            # clkgen's own standard cells are simulated in the whole-modulator benches; here they
            # cost three quarters of each decision's CPU, and this bench runs 100 samples of about
            # 35 runs each.
            "Vtop tops 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 44.6n 50n)", "Rtop tops top 200",
            "Vtrk trks 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 45.5n 50n)", "Rtrk trks trk 200",
            "Vtrkb trkbs 0 pulse({vdd} 0 1.9n 0.2n 0.2n 45.5n 50n)", "Rtrkb trkbs trkb 200",
            "Vshr shares 0 pulse({vdd} 0 1.6n 0.2n 0.2n 46.2n 50n)", "Rshr shares share 200",
            "Vlat latchs 0 pulse({vdd} 0 1.6n 0.2n 0.2n 47.2n 50n)", "Rlat latchs latch 200",
            # integrators at rest: u1 = u2 = 0 at VCMO, from the OTAs' outputs (100 ohm)
            "Ru1p vcmo_s u1p 100", "Ru1n vcmo_s u1n 100", "Ru2p vcmo_s u2p 100", "Ru2n vcmo_s u2n 100",
            "Rxp xps xp 100", "Rxn xns xn 100",
            "xsw xp xn u1p u1n u2p u2n vrefp vrefn vcmo trk trkb share xbp xbn u1bp u1bn u2bp u2bn rh rl vdd 0 adder_sw",
            "xa xbp xbn u1bp u1bn u2bp u2bn %s top cal vcmi cmpp cmpn vdd 0 adder" % THRESH[M],
        ]
        # the other six adders load the shared nets as in the quantizer
        for m in THRESH:
            if m != M:
                k = "m%d" % (m + 3)
                lines.append("xa%s xbp xbn u1bp u1bn u2bp u2bn %s top cal vcmi cp%s cn%s vdd 0 adder" % (k, THRESH[m], k, k))
        lines += [
            # v = x + u1 + u2 above m*Delta drives CMP_N above CMP_P: INP = CMP_N, INN = CMP_P
            "Vddc vddc 0 {vdd}",
            "xc cmpn cmpp latch t3 t2 t1 t0 half outp outn vddc 0 comp_sa",
            # the logic's input flip-flops as the load of OUTP and OUTN
            "xlp outp 0 0 vdd vdd outp_l sky130_fd_sc_hd__inv_1",
            "xln outn 0 0 vdd vdd outn_l sky130_fd_sc_hd__inv_1",
            "Rt3 t3s t3 200", "Rt2 t2s t2 200", "Rt1 t1s t1 200", "Rt0 t0s t0 200",
            "Rh halfs half 200", "Rc cals cal 200",
        ]
        return lines

    def pwl(self, values):
        """Each value from SETTLE after the sampling instant before its decision; 200 ps edges."""
        pts = ["0 %.6g" % values[0]]
        for k in range(1, len(values)):
            t = k * HALF_PERIOD + SETTLE
            pts.append("%.6g %.6g %.6g %.6g" % (t, values[k - 1], t + 0.2e-9, values[k]))
        return "pwl(" + " ".join(pts) + ")"

    def run(self, steps, tag, probe=False):
        """steps: list of dicts x (V, differential), code, half, cal; one decision each.

        The first decision is a proper one: at the operating point SHARE and LATCH are high and
        the comparator sits at its balance point; TRK rises at 1 ns and resets it, and x is
        tracked for 46 ns before the first sampling instant.
        Returns decisions (OUTP high), top-plate differences CMP_N - CMP_P as LATCH rises,
        decision times (s; nan where the output did not change), and with probe=True the
        table with the comparator's internal nodes."""
        n = len(steps)
        vdd = self.vdd
        L = ["* trim bench run %s" % tag] + self.circuit()
        L.append("Vxp xps 0 " + self.pwl([VCM + s["x"] / 2 for s in steps]))
        L.append("Vxn xns 0 " + self.pwl([VCM - s["x"] / 2 for s in steps]))
        for b in range(4):
            L.append("Vt%d t%ds 0 %s" % (b, b, self.pwl([vdd * ((s["code"] >> b) & 1) for s in steps])))
        L.append("Vh halfs 0 " + self.pwl([vdd * s["half"] for s in steps]))
        L.append("Vc cals 0 " + self.pwl([vdd * s["cal"] for s in steps]))
        tstop = (n - 1) * HALF_PERIOD + 47e-9 + 15e-9
        out = os.path.join(self.dir, "%s.txt" % tag)
        if os.path.exists(out):
            os.remove(out)
        vecs = "v(latch) v(outp) v(outn) v(cmpn) v(cmpp)"
        if probe:
            vecs += " v(xc.cs) v(xc.xp) v(xc.xn) v(xc.sp) v(xc.sn) i(vddc)"
        # reltol 1e-4: the top plates float while the comparator decides on tens of microvolts
        L += [".option reltol=1e-4 vntol=1e-5 abstol=1e-10",
              ".save %s" % vecs,
              ".tran 0.5n %.6g" % tstop,
              ".control", "set num_threads=1", "run",
              "wrdata %s %s" % (out, vecs),
              # quit: in batch mode ngspice would otherwise run the .tran a second time (F-14)
              "quit",
              ".endc", ".end"]
        deck = os.path.join(self.dir, "%s.sp" % tag)
        with open(deck, "w") as f:
            f.write("\n".join(L) + "\n")
        log = os.path.join(self.dir, "%s.log" % tag)
        with open(log, "w") as f:
            r = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=self.dir)
        self.runs += 1
        self.halves += n
        if r.returncode != 0:
            raise OffsetError("ngspice failed on %s (exit %d); see %s" % (deck, r.returncode, log))
        with open(log) as f:
            text = f.read()
        for bad in ("Error", "error:", "singular", "Timestep too small", "doAnalyses"):
            if bad in text:
                raise OffsetError("ngspice reported '%s' in %s" % (bad, log))
        d = read_table(out, 22 if probe else 10)
        dec, dcmp, tdec = self.decode(d, n)
        return (dec, dcmp, tdec, d) if probe else (dec, dcmp, tdec)

    def decode(self, d, n):
        vdd = self.vdd
        t = d[:, 0]
        lat, outp, outn, cn, cp = d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
        dec, dcmp, tdec = [], [], []
        for k in range(n):
            w = (t > k * HALF_PERIOD + 30e-9) & (t < k * HALF_PERIOD + 62e-9)
            if not np.any(w):
                raise OffsetError("no record around decision %d" % k)
            tw, lw = t[w], lat[w]
            up = np.nonzero((lw[:-1] < 0.5 * vdd) & (lw[1:] >= 0.5 * vdd))[0]
            if len(up) != 1:
                raise OffsetError("decision %d: %d LATCH rising edges, one wanted" % (k, len(up)))
            i = up[0]
            tl = tw[i] + (0.5 * vdd - lw[i]) / (lw[i + 1] - lw[i]) * (tw[i + 1] - tw[i])
            # top plates just before the comparator fires: LATCH at 10%
            lo = np.nonzero((lw[:-1] < 0.1 * vdd) & (lw[1:] >= 0.1 * vdd))[0]
            t10 = tw[lo[0]] if len(lo) else tl - 0.1e-9
            dcmp.append(float(sample_at(d, [t10], 7)[0] - sample_at(d, [t10], 9)[0]))
            ts = tl + 12e-9
            op, on = sample_at(d, [ts], 3)[0], sample_at(d, [ts], 5)[0]
            if not ((op > 0.8 * vdd and on < 0.2 * vdd) or (on > 0.8 * vdd and op < 0.2 * vdd)):
                raise OffsetError("decision %d: OUTP %.3f OUTN %.3f are not complementary" % (k, op, on))
            dec.append(bool(op > on))
            # decision time where the output changed: LATCH 50% to OUTP-OUTN through 0
            ww = (t > tl) & (t < tl + 12e-9)
            diff = outp[ww] - outn[ww]
            ch = np.nonzero(np.sign(diff) != np.sign(diff[0]))[0]
            tdec.append(float(t[ww][ch[0]] - tl) if len(ch) and k > 0 else math.nan)
        return dec, dcmp, tdec


def pair_device(netlist):
    """Model and size of comp_sa's input device M1, read from the netlist that is simulated."""
    text = open(netlist).read()
    a = text.lower().find(".subckt comp_sa ")
    if a < 0:
        raise OffsetError("no comp_sa in %s" % netlist)
    body = text[a:text.find(".ends", a)].replace("\n+", " ")
    for line in body.splitlines():
        f = line.split()
        if f and f[0].upper() == "XM1":
            kv = dict(x.split("=", 1) for x in f[5:] if "=" in x)
            kv = {k.lower(): v for k, v in kv.items()}
            try:
                return f[5], float(kv["w"]), float(kv["l"]), int(float(kv["nf"]))
            except (KeyError, ValueError):
                raise OffsetError("cannot read W, L, nf of comp_sa's M1: %s" % line[:80])
    raise OffsetError("no XM1 in comp_sa")


def noise_sigma(bench, bias, tint):
    """Input-referred noise of the comparator, an estimate from .noise.

    ngspice has no periodic noise analysis and its devices are silent in transient, and a
    StrongARM has no DC state like its integration phase. So .noise runs on the comparator's
    input device (the kit model and size read from the netlist) at the bias it has while
    integrating, taken from the transient: gate at the input CM, source at CS, drain at XP,
    all averaged over the integration window. Its gate-referred white density (median from
    100 MHz to 2 GHz), for two devices, over the equivalent bandwidth 1/(2 t_int) of an
    integration that lasts t_int. The latch's noise, divided by the integration's gain, is left
    out; the reset switches are off while integrating.
    """
    model, w, l, nf = pair_device(bench.netlist)
    cm, cs, xd = bias
    out = os.path.join(bench.dir, "noise.txt")
    if os.path.exists(out):
        os.remove(out)
    L = ["* trim bench: input device .noise at its integration bias (estimate)",
         ".include %s" % bench.header,
         "Vs s 0 %.6g" % cs, "Vg g 0 dc %.6g ac 1" % cm, "Vd dd 0 %.6g" % xd,
         "Rd d dd 1k noisy=0",
         "Xm d g s s %s W=%g L=%g nf=%d ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
         " pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W'"
         " nrs='0.29 / W' sa=0 sb=0 sd=0" % (model, w, l, nf),
         ".noise v(d) Vg dec 10 10meg 10g",
         ".control", "set num_threads=1", "run", "setplot noise1",
         "wrdata %s inoise_spectrum" % out, "quit", ".endc", ".end"]
    deck = os.path.join(bench.dir, "noise.sp")
    with open(deck, "w") as f:
        f.write("\n".join(L) + "\n")
    log = os.path.join(bench.dir, "noise.log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT, cwd=bench.dir)
    if r.returncode != 0 or "Error" in open(log).read():
        raise OffsetError("ngspice .noise failed; see %s" % log)
    d = read_table(out, 2)
    f, sv = d[:, 0], d[:, 1]
    band = (f >= 100e6) & (f <= 2e9)
    if not np.any(band):
        raise OffsetError(".noise spectrum misses 100 MHz to 2 GHz")
    white = float(np.median(sv[band]))
    if not (white > 0 and math.isfinite(white)):
        raise OffsetError(".noise gave no input-referred density")
    return white * math.sqrt(2.0 / (2.0 * tint))


def main():
    limit = float(env("SIGNOFF_OFFSET_LIMIT_MV"))
    stretch = float(env("SIGNOFF_OFFSET_STRETCH_MV"))
    seed = os.environ.get("SIGNOFF_SEED")
    rng = np.random.default_rng(int(seed) if seed else 12345)
    t_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = Bench()
    vdd = bench.vdd
    xnom = M * DELTA                      # ideal x trip point
    state = {"disorder": 0, "cal_disagree": 0, "pts": [], "round": 0}
    conv = lambda c, h: {"code": c, "half": h, "cal": 0}

    def decider(targets, tag):
        """decide_many for bisect_many: targets[q] is the code/HALF/CAL of target q."""
        def decide(items):
            steps = [dict(targets[q], x=x) for q, x in items]
            state["round"] += 1
            dec, dcmp, tdec = bench.run(steps, "%s%02d" % (tag, state["round"]))
            state["pts"] += [(st["x"], dc) for st, dc in zip(steps, dcmp) if st["cal"] == 0]
            return dec
        return decide

    # 1. trip points at HALF=0: code 8 (the offset before trim), 0 and 15 (step and range), side
    # by side. x brackets: code 8 holds offsets to +-50 mV at the comparator; codes 0 and 15
    # hold steps of 3 to 15 mV with those offsets (attenuation about 0.24).
    trips = bisect_many(decider([conv(8, 0), conv(0, 0), conv(15, 0)], "trip"),
                        [(xnom - 0.21, xnom + 0.21), (xnom - 0.08, xnom + 0.75), (xnom - 0.75, xnom + 0.08)],
                        [10, 8, 8])
    pts = np.array(state["pts"])
    atten, b0 = np.polyfit(pts[:, 0], pts[:, 1], 1)
    if not 0.1 < atten < 0.5:
        raise OffsetError("adder attenuation %.3f is not credible" % atten)
    resid_fit = pts[:, 1] - (atten * pts[:, 0] + b0)
    if np.max(np.abs(resid_fit)) > 0.5e-3:
        raise OffsetError("top-plate difference is not a straight line in x (%.2f mV off)" % (1e3 * np.max(np.abs(resid_fit))))
    ref = lambda x: atten * x + b0      # the comparator's input difference at x, at the instant it fires
    before = ref(trips[0])
    step = (ref(trips[1]) - ref(trips[2])) / 15
    range_pos = ref(trips[1]) - before   # how far code 0 moves the trip point up
    range_neg = ref(trips[2]) - before

    # 2. decision time, 1 mV either side of the trip point alternately, and the integration bias
    dx = 1e-3 / atten
    dec, dcmp, tdec, d = bench.run([dict(conv(8, 0), x=trips[0] + sg * dx) for sg in (1, -1, 1, -1)], "tdec", probe=True)
    if dec != [True, False, True, False]:
        state["disorder"] += 1
    decision = slowest(tdec)
    t = d[:, 0]
    lat, cs, xp, xn, sp, sn = d[:, 1], d[:, 11], d[:, 13], d[:, 15], d[:, 17], d[:, 19]
    tints, bias = [], []
    for k in range(4):
        w = (t > k * HALF_PERIOD + 30e-9) & (t < k * HALF_PERIOD + 62e-9)
        tw = t[w]
        tl = tw[np.argmax(lat[w] > 0.5 * vdd)]
        te = tw[np.argmax((tw > tl) & (np.maximum(sp[w], sn[w]) > 0.1 * vdd))]
        if not te > tl:
            raise OffsetError("no integration window in decision %d" % k)
        ww = (t >= tl) & (t <= te)
        tints.append(te - tl)
        bias.append((np.mean(cs[ww]), np.mean(0.5 * (xp[ww] + xn[ww]))))
    tint = float(np.mean(tints))
    cm_in = VCMI - 0.557 * atten           # comparator input CM at the m = +3 trip point
    sigma = noise_sigma(bench, (cm_in, float(np.mean([b[0] for b in bias])), float(np.mean([b[1] for b in bias]))), tint)

    # 3. the calibration search: CAL=1, HALF=1, code by code as the logic does it
    guard = 6 * sigma + 2e-3

    def votes(code, n):
        # the code is set at edge t; the first decision settles it, the next n are the votes
        cal = {"code": code, "half": 1, "cal": 1, "x": 0.0}
        dec, dcmp, tdec = bench.run([cal] * (n + 1), "sar%02d" % code)
        state["cal_short"] = max([state.get("cal_short", 0.0)] + [abs(v) for v in dcmp])
        v0 = dec[1:]
        if not (all(v0) or not any(v0)):
            state["disorder"] += 1
        pred = before - (code - 8 - 0.5) * step
        if abs(pred) > guard:
            return v0
        # near zero: the trip point at this code (HALF=1), so that noise can flip the votes
        lo, hi = (pred - 4e-3 - b0) / atten, (pred + 4e-3 - b0) / atten
        tr = bisect_many(decider([conv(code, 1)], "m%02d_" % code), [(lo, hi)], 7)[0]
        margin = ref(tr)
        if abs(margin) > 0.3e-3 and majority(v0) != (margin < 0):
            state["cal_disagree"] += 1
        return noisy_votes(margin, sigma, rng, n)

    code, trace = sar_search(votes, bits=4, votes=3)

    # 4. residual: final code, HALF=0, CAL=0, through the adder's normal sharing
    pred = before - (code - 8) * step
    lo, hi = (pred - 5e-3 - b0) / atten, (pred + 5e-3 - b0) / atten
    residual = ref(bisect_many(decider([conv(code, 0)], "resid"), [(lo, hi)], 8)[0])

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime - t_start.ru_utime) + (used.ru_stime - t_start.ru_stime)
    mv = 1e3
    print("# trim bench, corner %s, seed %s, schematic: %d ngspice runs, %d decisions, %.0f s CPU"
          % (os.environ.get("SIGNOFF_CORNER"), seed, bench.runs, bench.halves, cpu))
    print("# noise_mv is an estimate from .noise of the input device at its integration bias"
          " (t_int %.2f ns); ngspice has no periodic noise analysis" % (tint * 1e9))
    print("# search (trial code: votes): " + " ".join("%d:%s" % (c, "".join("1" if x else "0" for x in v)) for c, v in trace))
    figs = {
        "offset_before_mv": before * mv,
        "residual_mv": residual * mv,
        "offset_ok": 1 if abs(residual * mv) <= limit else 0,
        "offset_ok_stretch": 1 if abs(residual * mv) <= stretch else 0,
        "code": code,
        "step_mv": step * mv,
        "range_pos_mv": range_pos * mv,
        "range_neg_mv": range_neg * mv,
        "noise_mv": sigma * mv,
        "adder_atten": atten,
        "decision_ns": decision * 1e9,
        "cal_disagree": state["cal_disagree"],
        "cal_short_mv": state["cal_short"] * mv,
        "disorder": state["disorder"],
        "cpu_s": cpu,
    }
    for k, v in figs.items():
        if isinstance(v, float) and not math.isfinite(v):
            raise OffsetError("figure %s is not finite" % k)
        print("%s = %s" % (k, ("%.4g" % v) if isinstance(v, float) else v))


if __name__ == "__main__":
    try:
        main()
    except OffsetError as e:
        print("trim bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
