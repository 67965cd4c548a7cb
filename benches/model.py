#!/usr/bin/env python3
"""model bench: block runs at this corner -> the real-number model's parameters -> the model over
2^14 samples (specification rows 4 and 5 and the 40 dB stretch; architecture, section 7).

A command bench (signoff runs it once for each corner and combination of its rows' conditions, in
$SIGNOFF_DIR). Its figures are the model's, measured on the model's own records, with parameters
that this run measures on the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it shares no
result with another bench and writes no cache. Prints

    sndr_db            the model's SNDR, -3 dBFS ($SIGNOFF_AMPLITUDE_DBFS) sine, bin 359 of 2^14,
                       1.25 MHz band (meas/sndr.py), matched paths: the mean over RECORDS records,
                       each with its own tone phase and noise seeds (fixed)
    mismatch_loss_db   the mean over the same records of that SNDR less the SNDR with path B's
                       sampling units $SIGNOFF_PATH_MISMATCH (1% when unset) larger than path A's,
                       same draws, phase and seeds otherwise. One record's SNDR moves by about
                       0.25 dB with its phase and seeds alone (a model run at tt: 0.27 dB standard
                       deviation of the difference over 8 pairs), as much as the loss being judged:
                       hence the mean, and its standard error beside it
    sndr_min_db, sndr_mismatch_db, mismatch_loss_se_db, model_overload, cpu_s

and '#' lines naming every parameter that the model used. Any failed simulation, missing figure or
model error exits 1.

Block runs (two ngspice runs at the corner, one thread each):

 1. Capacitors (the kit's models at this corner, the netlist's geometry), each driven by 1 V AC at
    10 MHz: C = |I| / (2 pi f): int1's DAC unit and Ci, res2's Cr and Ci, the adder's unit. The adder
    (quant's wiring) with its comparator on its plates (in reset, LATB high), its bottom-plate nets
    at VCMO and its plates held at VCMI by 1 Gohm, by .ac at 10 MHz: the plates' differential
    response to each branch (x, u1, u2, threshold caps K1 and K2) is that branch's charge share a_b
    (attenuation times weight), and the response to the trim's fixed units RT gives the trim step
    s = a_RT (units of the LSB / units of RT) (VREFP - VCMI): a trim unit's bottom plate moves by
    VREFP - VCMI (architecture, section 3, trim).
 2. The OTAs of int1 and res2 (ota_fc with cmfb_sc and bias_casc, as the netlist has them) in their
    integrating-phase feedback: int1 and res2 themselves, copied with the loop break of the
    stability bench (benches/stability.py, probe_copy: the OTA's output pins brought out and joined
    again by 0 V sources), every phase frozen in the P1 state (PH1, PH1D high; PH2, PH2D, LATCH,
    RST low): int1's path B and res2's path B transfer. The operating point is held by a battery in
    series with 1 Gohm across each integrating capacitor (VCMO - VCMI: u1 = u2 = 0) and across each
    CMFB sense capacitor (the switched-capacitor CMFB's equilibrium, out - cmfb = VCMO - VBREF).
    Loads: res2 on int1 and the seven adders' u1 and u2 branches as the stability bench estimates
    them (a W=2 tracking switch into 7 x 20 fF of kit MIM and 10 fF of wire a side).
      .ac, double injection (Middlebrook) at the break: the loop gain T; the OTA's own gain
        A = (y side) / (summing nodes) at 1 kHz is its DC gain; the loop's unity-gain frequency f_u
        gives the closed-loop time constant tau = 1 / (2 pi f_u); the feedback factor beta, the
        summing nodes against the outputs in the voltage-injection run at 100 kHz (where Ci's
        impedance is 4.5 Mohm, the 1 Gohm invisible), gives the summing node's parasitic
        Cp = Ci / beta - Ci - Cs.
      one transient (int1): the code D steps 0 -> 1 -> 4 -> 0 -> 7 -> 0, 30 ns apart, each a
        transfer through int1's own DAC units, unit switches and rails: path B's units toggle
        between VREFP and VREFN (1.2 V differential a unit). The small step (1 unit) checks tau; the
        slew rate is the 20%-50% slope of the 3- and 4-unit steps (the larger: the step is slewing
        where that slope is below the linear 0.64 V/tau); the 7-unit step (1.2 V from rest) drives the
        output into its limit, which is the swing (its end value, when it falls short of the step).
    res2's swing and slew rate are not measured in this first cut: the model takes int1's (the same
    cell and bias; res2's load is lighter, so its slew is at least int1's).

Parameters that are not simulated here, each stated on a '#' line:
  - mismatch: every unit capacitor (int1's 2 paths x 7 units, res2's four, each adder's units)
    draws a relative error sigma = sw_mm_cmim / sqrt((W + 0.15)(L + 0.15)) (um), as the kit's MIM
    model draws it, with the kit's figure sw_mm_cmim read from the files that the header includes; a path's unit is the mean of its
    P and N sides (differential). One fixed seed (MISMATCH_SEED); the same draws at every corner.
  - residual comparator offsets after calibration: uniform within +-s/2 (the calibration's HALF
    centres them, architecture section 5), s the trim step of block run 1; fixed seed.
  - thermal noise, an estimate from kT/C of the netlist's capacitors at the corner's temperature
    (ngspice has no periodic noise analysis): int1, 4 kT / Cs at its input a sample (each side
    samples kT/Cs, and its transfer, switch and OTA, adds about as much again); res2, 4 kT / Cr at
    its output; each comparator, 2 kT / C_plate at its input (the adder's two plates). The
    comparators' own noise is not modelled. Seeded normal draws ($dist_normal, fixed seeds).
  - the settling time: 40 ns a half period (architecture, section 4: the transfer from 5 to 45 ns
    after the sampling instant).

Also used by benches/record.py for row 7 (model agreement): model_mean_level() runs the same block
runs at a dc run's corner and the model at its DC input over its record.
"""
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from meas import sndr  # noqa: E402
from meas.offset import OffsetError, subckt_body, subckt_ports, tokens  # noqa: E402
import run_model  # noqa: E402

VREFP, VREFN, VCM, VCMO, VCMI = 1.2, 0.6, 0.9, 0.6, 0.4   # architecture, section 2
VR = VREFP - VREFN
T_SETTLE = 40e-9                  # architecture, section 4: transfer from 5 to 45 ns
SAMPLES = 2 ** 14
RECORDS = 6                       # pairs of records (matched, mismatched) the figures average over
TONE_BIN = 359                    # the project's 2^14-sample reference tone (meas/tone.py)
MISMATCH_SEED = 130               # the unit and offset draws: one fixed seed
NOISE_SEEDS = (11, 12, 13)        # seed1 (int1), seed2 (res2), seedc (comparators)
K_BOLTZMANN = 1.380649e-23
F_AC = 10e6                       # capacitance measurements
CODES = [0, 1, 4, 0, 7, 0]        # the transient's code steps (block run 2)
T_STEP = 30e-9                    # each code step's window (12 loop time constants at the slowest corner)
T_FIRST = 10e-9
T_PRINT = "0.2n"                  # the transient's print step, its step ceiling too


class BenchError(RuntimeError):
    """A block run failed or a figure is missing: the bench exits 1."""


def cpu_seconds():
    a = resource.getrusage(resource.RUSAGE_SELF)
    b = resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError("%s is not set: run this bench through signoff" % name)
    return v


# ---------------------------------------------------------------------------------------------
# The netlist: the cells' capacitor geometries and the kit's mismatch figure

def cap_instance(body, name):
    """(W, L, m) of a kit MIM capacitor instance in a cell body."""
    for ln in body:
        f = tokens(ln)
        if f[0].lower() == name.lower():
            kv = {k.lower(): v for k, v in (x.split("=", 1) for x in f if "=" in x)}
            if "cap_mim_m3_1" not in ln or "w" not in kv or "l" not in kv:
                raise BenchError("%s is not a kit MIM capacitor with W and L: %s" % (name, ln[:80]))
            # m is the instance's multiplicity; the kit's own `mult` only scales its mismatch draw
            return float(kv["w"]), float(kv["l"]), float(kv.get("m", "1"))
    raise BenchError("no capacitor %s in the cell" % name)


def count_instances(body, pattern):
    return len([ln for ln in body if re.match(pattern, tokens(ln)[0], re.I)])


class Netlist:
    """The cells as signoff gives them ($SIGNOFF_NETLIST) and res2 (spice/res2.spice)."""

    def __init__(self, netlist):
        self.path = netlist
        self.text = Path(netlist).read_text()
        self.res2_text = (ROOT / "spice" / "res2.spice").read_text()
        try:
            self.int1 = subckt_body(self.text, "int1")
            self.unit = subckt_body(self.text, "dac_unit")
            self.adder = subckt_body(self.text, "adder")
            self.trim4 = subckt_body(self.text, "trim4")
            self.res2 = subckt_body(self.res2_text, "res2")
            self.adder_ports = subckt_ports(self.text, "adder")
            self.comp_ports = subckt_ports(self.text, "comp_sa")
        except OffsetError as e:
            raise BenchError(str(e)) from None
        # int1: each path and side has its units (dac_unit instances xu<path><side><k>)
        for path in "ab":
            for side in "pn":
                n = count_instances(self.int1, r"xu%s%s\d$" % (path, side))
                if n != 7:
                    raise BenchError("int1 has %d units on path %s side %s, 7 wanted" % (n, path, side))
        self.geom = {
            "unit1": cap_instance(self.unit, "XCU"),      # int1's DAC unit = sampling unit
            "ci1": cap_instance(self.int1, "XCIP"),       # int1's Ci
            "cr": cap_instance(self.res2, "xcrap"),       # res2's Cr (paths A and B alike)
            "ci2": cap_instance(self.res2, "xciap"),      # res2's Ci_a (Ci_b alike)
            "unita": cap_instance(self.adder, "XCXBP_0"),  # the adder's unit
        }
        for a, b in (("xcrap", "xcrbp"), ("xciap", "xcibp")):
            if cap_instance(self.res2, a) != cap_instance(self.res2, b):
                raise BenchError("res2: %s and %s differ; the model takes them alike" % (a, b))
        # the adder's branches: units of each on CMP_P
        self.branch_units = {}
        for br, net in (("x", "XB_P"), ("u1", "U1B_P"), ("u2", "U2B_P"), ("k1", "K1B_P"), ("k2", "K2B_P")):
            units = 0
            for ln in self.adder:
                f = [t for t in tokens(ln) if "=" not in t]
                if "cap_mim_m3_1" in ln and {f[1].upper(), f[2].upper()} == {"CMP_P", net}:
                    if cap_instance(self.adder, f[0])[:2] != self.geom["unita"][:2]:
                        raise BenchError("adder: %s is not the adder's unit" % f[0])
                    units += cap_instance(self.adder, f[0])[2]
            if not units:
                raise BenchError("adder: no unit capacitors between CMP_P and %s" % net)
            self.branch_units[br] = units
        # the trim: RT's fixed units against the LSB unit (trim4: XCF8 on RT, XCU0 the LSB)
        self.trim_ratio = self.vpp_units("XCU0") / self.vpp_units("XCF8")

    def vpp_units(self, name):
        for ln in self.trim4:
            f = tokens(ln)
            if f[0].lower() == name.lower():
                kv = {k.lower(): v for k, v in (x.split("=", 1) for x in f if "=" in x)}
                return float(kv.get("m", "1"))
        raise BenchError("trim4 has no %s" % name)

    def instance_params(self, key):
        w, l, m = self.geom[key]
        return "W=%g L=%g MF=%g m=%g" % (w, l, m, m)


def mim_sigma(header_text, w, l):
    """The kit's MIM unit mismatch (relative sigma) for a W x L um capacitor, as the kit's model
    sky130_fd_pr__cap_mim_m3_1 draws it: sw_mm_cmim / sqrt(wc lc), wc = W + 0.15 um of edge (its
    nominal sw_cap_mim_dw). sw_mm_cmim is read from the kit's files that the header includes."""
    files = re.findall(r"(?im)^\.include\s+\"?([^\"\s]+)\"?", header_text)
    for name in files:
        path = Path(os.path.expandvars(name))
        if path.is_file():
            m = re.search(r"(?m)^\+?\s*sw_mm_cmim\s*=\s*([0-9.eE+-]+)", path.read_text(errors="replace"))
            if m:
                mm = float(m.group(1))
                return mm / math.sqrt((w + 0.15) * (l + 0.15)), mm
    raise BenchError("no file that the header includes defines sw_mm_cmim: the kit's MIM mismatch figure is unknown")


# ---------------------------------------------------------------------------------------------
# Block run 1: capacitors and the adder

def caps_deck(net, header, netlist):
    ports = net.adder_ports
    nets = {"XB_P": "xbp", "XB_N": "xbn", "U1B_P": "u1bp", "U1B_N": "u1bn", "U2B_P": "u2bp", "U2B_N": "u2bn",
            "K1B_P": "k1p", "K1B_N": "k1n", "K2B_P": "k2p", "K2B_N": "k2n", "TOP": "0", "CALS": "0",
            "TRIM3": "vdd", "TRIM2": "0", "TRIM1": "0", "TRIM0": "0", "SHT": "0", "RT": "rt", "H2": "h2",
            "VREFP": "vrefp", "VCMI": "vcmi", "CMP_P": "cmpp", "CMP_N": "cmpn", "VDD": "vdd", "VSS": "0"}
    missing = [p for p in ports if p.upper() not in nets]
    if missing:
        raise BenchError("adder has ports the bench does not know: %s" % " ".join(missing))
    cnets = {"INP": "cmpn", "INN": "cmpp", "LATB": "vdd", "OUTP": "outp", "VDD": "vdd", "VSS": "0"}
    if [p for p in net.comp_ports if p.upper() not in cnets]:
        raise BenchError("comp_sa has ports the bench does not know: %s" % " ".join(net.comp_ports))
    L = ["* model bench, block run 1: the kit's capacitors as the netlist draws them, and the adder",
         ".include %s" % header, ".include %s" % netlist,
         "vdd vdd 0 {vdd}", "vrefp vrefp 0 %g" % VREFP, "vcmi vcmi 0 %g" % VCMI,
         "* capacitors, each from 1 V AC: C = |I| / (2 pi f)"]
    for key in ("unit1", "ci1", "cr", "ci2", "unita"):
        L += ["vc_%s c_%s 0 dc 0 ac 1" % (key, key),
              "xc_%s c_%s 0 sky130_fd_pr__cap_mim_m3_1 %s" % (key, key, net.instance_params(key))]
    L += ["* the adder after sharing: bottom plates at VCMO (AC on one branch at a time), TOP, CALS, SHT low,",
          "* trim code 8, RT at VREFP, H2 at VCMI; its plates held at VCMI through 1 Gohm; its comparator",
          "* (INP on CMP_N, as in quant) in reset"]
    for n in ("xbp", "xbn", "u1bp", "u1bn", "u2bp", "u2bn", "k1p", "k1n", "k2p", "k2n"):
        L.append("v_%s %s 0 dc %g ac 0" % (n, n, VCMO))
    L += ["v_rt rt 0 dc %g ac 0" % VREFP, "v_h2 h2 0 dc %g" % VCMI,
          "rhp cmpp vcmi 1g", "rhn cmpn vcmi 1g",
          "xadd %s adder" % " ".join(nets[p.upper()] for p in ports),
          "xcmp %s comp_sa" % " ".join(cnets[p.upper()] for p in net.comp_ports),
          ".control", "set wr_singlescale", "set wr_vecnames"]
    runs = [("caps", [])] + [(b, ["v_%sp" % b, "v_%sn" % b]) for b in ("xb", "u1b", "u2b", "k1", "k2")] + [("rt", ["v_rt"])]
    vec = {"xb": ("xbp", "xbn"), "u1b": ("u1bp", "u1bn"), "u2b": ("u2bp", "u2bn"), "k1": ("k1p", "k1n"), "k2": ("k2p", "k2n")}
    for name, sources in runs:
        L.append("reset")
        if name in vec:
            p, n = vec[name]
            L += ["alter @v_%s[acmag] = 0.5" % p, "alter @v_%s[acmag] = 0.5" % n, "alter @v_%s[acphase] = 180" % n]
        elif name == "rt":
            L.append("alter @v_rt[acmag] = 1")
        L.append("ac lin 1 %g %g" % (F_AC, F_AC))
        if name == "caps":
            out = " ".join("abs(i(vc_%s))" % k for k in ("unit1", "ci1", "cr", "ci2", "unita"))
            L.append("wrdata caps.txt %s" % out)
        else:
            L.append("wrdata adder_%s.txt abs(v(cmpp) - v(cmpn)) abs(v(cmpn))" % name)
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_row(path, n):
    """The one row of a single-frequency wrdata table: the frequency and n real values."""
    try:
        rows = [ln.split() for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.lstrip()[0].isalpha()]
    except OSError:
        raise BenchError("%s is missing: its simulation did not end" % path) from None
    if len(rows) != 1 or len(rows[0]) != n + 1:
        raise BenchError("%s does not hold one row of a frequency and %d values" % (path, n))
    try:
        vals = [float(x) for x in rows[0]]
    except ValueError:
        raise BenchError("%s is garbled" % path) from None
    if not all(math.isfinite(x) for x in vals):
        raise BenchError("%s holds a value that is not finite" % path)
    return vals


def run_ngspice(deck_text, run_dir, name):
    # signoff's start-up file sets the kit's reading (ngbehavior=hsa) and one thread; without it the
    # kit's models read otherwise (the OTA's loop gain moved by 7%)
    init = os.environ.get("SPICE_USERINIT_DIR")
    if not init or not (Path(init) / ".spiceinit").is_file():
        raise BenchError("SPICE_USERINIT_DIR names no folder with signoff's .spiceinit: run this through signoff")
    deck = Path(run_dir) / ("%s.sp" % name)
    log = Path(run_dir) / ("%s.log" % name)
    deck.write_text(deck_text)
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", str(deck)], stdout=f, stderr=subprocess.STDOUT, cwd=run_dir)
    text = log.read_text(errors="replace")
    bad = re.search(r"(?im)^\s*(error|fatal)\b(?!\s*=).*|simulation\(s\) aborted|timestep too small", text)
    if r.returncode != 0 or bad:
        raise BenchError("ngspice failed in %s (%s); see %s" % (name, (bad.group(0).strip() if bad else "exit %d" % r.returncode), log))
    return text


def block_caps(net, header, netlist, run_dir):
    run_ngspice(caps_deck(net, header, netlist), run_dir, "caps")
    w = 2 * math.pi * F_AC
    # wrdata (one scale): frequency, then one column for each real vector (abs of the .ac's phasors)
    v = read_row(Path(run_dir) / "caps.txt", 5)
    caps = dict(zip(("unit1", "ci1", "cr", "ci2", "unita"), [x / w for x in v[1:]]))
    shares = {}
    for b in ("xb", "u1b", "u2b", "k1", "k2", "rt"):
        v = read_row(Path(run_dir) / ("adder_%s.txt" % b), 2)
        shares[b] = (v[1], v[2])          # differential, CMP_N alone
    for k, c in caps.items():
        if not (c > 0 and math.isfinite(c)):
            raise BenchError("capacitor %s measured %r" % (k, c))
    return caps, shares


# ---------------------------------------------------------------------------------------------
# Block run 2: the OTAs in their integrating-phase feedback

OTA_DECK = r"""* model bench, block run 2: int1's and res2's OTAs in their integrating-phase feedback (frozen P1)
.include {header}
.include {netlist}
.include {std}
.include {probes}
vdd vdd 0 {{vdd}}
vcmi vcmi0 0 {vcmi}
rcmi vcmi0 vcmi 10
vcmo vcmo0 0 {vcmo}
rcmo vcmo0 vcmo 10
vrefp vrefp0 0 {vrefp}
rrefp vrefp0 vrefp 10
vrefn vrefn0 0 {vrefn}
rrefn vrefn0 vrefn 10
ib vdd ibias 10u
xb ibias vb1 vb2 vb3 vb4 vbref vdd 0 bias_casc
* input x = 0 at VCM through 100 ohm a side (path A samples it; not in the loops measured)
vx xs 0 {vcm}
rxp xs inp 100
rxn xs inn 100
* phases frozen in the P1 state, through 200 ohm into kit buffers as clkgen drives them
vp1 p1s 0 {{vdd}}
vp1d p1ds 0 {{vdd}}
vp2 p2s 0 0
vp2d p2ds 0 0
vlat lats 0 0
rp1 p1s p1r 200
rp1d p1ds p1dr 200
rp2 p2s p2r 200
rp2d p2ds p2dr 200
rlat lats latr 200
xbp1 p1r 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_4
xbp1d p1dr 0 0 vdd vdd ph1d sky130_fd_sc_hd__buf_4
xbp2 p2r 0 0 vdd vdd ph2 sky130_fd_sc_hd__buf_4
xbp2d p2dr 0 0 vdd vdd ph2d sky130_fd_sc_hd__buf_4
xip1d p1dr 0 0 vdd vdd ph1db sky130_fd_sc_hd__inv_2
xip2d p2dr 0 0 vdd vdd ph2db sky130_fd_sc_hd__inv_2
xblat latr 0 0 vdd vdd latch sky130_fd_sc_hd__buf_4
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
* the code D (thermometer, bit k = unit k) from the bench through 200 ohm into kit buffers, as the
* comparators' latches drive it: {codes}
{dsources}
* ================================================================ first integrator (int1 as built)
xi1 inp inn vrefp vrefn vcmi vcmo d6 d5 d4 d3 d2 d1 d0 ph1 ph1d ph2 ph2d ph1db ph2db latch lo
+ vb1 vb2 vb3 vb4 vbref vdd 0 u1p u1n yp1 yn1 sump1 sumn1 cmfb1 int1_lg
vxp1 u1p yp1 dc 0 ac 0
vxn1 u1n yn1 dc 0 ac 0
iip1 0 yp1 dc 0 ac 0
iin1 0 yn1 dc 0 ac 0
* operating point: batteries (1 Gohm) across Ci (u1 = 0) and the CMFB sense caps (out - cmfb = VCMO - VBREF)
vbatip1 u1p hip1 dc {vci}
rbatip1 hip1 sumn1 1g
vbatin1 u1n hin1 dc {vci}
rbatin1 hin1 sump1 1g
bbcp1 hcp1 0 v=v(u1p)-v(vcmo)+v(vbref)
rbatcp1 hcp1 cmfb1 1g
bbcn1 hcn1 0 v=v(u1n)-v(vcmo)+v(vbref)
rbatcn1 hcn1 cmfb1 1g
* ================================================================ resonator (res2 as built)
xr2 u1p u1n vcmi vcmo ph1 ph1d ph2 ph2d lo vb1 vb2 vb3 vb4 vbref u2p u2n vdd 0 yp2 yn2 sump2 sumn2 cmfb2 res2_lg
vxp2 u2p yp2 dc 0 ac 0
vxn2 u2n yn2 dc 0 ac 0
iip2 0 yp2 dc 0 ac 0
iin2 0 yn2 dc 0 ac 0
vbatip2 u2p hip2 dc {vci}
rbatip2 hip2 sumn2 1g
vbatin2 u2n hin2 dc {vci}
rbatin2 hin2 sump2 1g
bbcp2 hcp2 0 v=v(u2p)-v(vcmo)+v(vbref)
rbatcp2 hcp2 cmfb2 1g
bbcn2 hcn2 0 v=v(u2n)-v(vcmo)+v(vbref)
rbatcn2 hcn2 cmfb2 1g
* ================================================================ the adders' u1 and u2 branches (estimate, as the stability bench)
.include {uload}
.options klu
* path A's bootstrapped switches are on in the P1 state and their boosted nodes have no DC path:
* initial guesses (about the input plus 0.85 VDD), released once the operating point is found
.nodeset v(xi1.xsap.ct)=2.4 v(xi1.xsan.ct)=2.4 v(xi1.gap)=2.4 v(xi1.gan)=2.4 v(xi1.wap)=0.9 v(xi1.wan)=0.9
+ v(xi1.xsap.np)=0.9 v(xi1.xsan.np)=0.9
.control
set wr_singlescale
* ---- .ac, double injection at each loop's break: DM voltage, DM current (int1, then res2)
{acruns}
* int1: plots ac1 (voltage), ac2 (current); res2: ac3, ac4
setplot ac4
let tv1 = -(ac1.v(yp1) - ac1.v(yn1)) / (ac1.v(u1p) - ac1.v(u1n))
let il1 = -(ac2.i(vxp1) - ac2.i(vxn1))
let ti1 = -(il1 - 2) / il1
let t1 = (tv1*ti1 - 1) / (tv1 + ti1 + 2)
let a1 = (ac1.v(yp1) - ac1.v(yn1)) / (ac1.v(sump1) - ac1.v(sumn1))
let tv2 = -(ac3.v(yp2) - ac3.v(yn2)) / (ac3.v(u2p) - ac3.v(u2n))
let il2 = -(ac4.i(vxp2) - ac4.i(vxn2))
let ti2 = -(il2 - 2) / il2
let t2 = (tv2*ti2 - 1) / (tv2 + ti2 + 2)
let a2 = (ac3.v(yp2) - ac3.v(yn2)) / (ac3.v(sump2) - ac3.v(sumn2))
* the feedback factors: the summing nodes against the outputs (Ci from SUMN to OUTP), voltage runs
let b1 = (ac1.v(sumn1) - ac1.v(sump1)) / (ac1.v(u1p) - ac1.v(u1n))
let b2 = (ac3.v(sumn2) - ac3.v(sump2)) / (ac3.v(u2p) - ac3.v(u2n))
wrdata loops.txt t1 a1 b1 t2 a2 b2
* ---- transient: the code steps through int1's DAC (the operating point as above)
reset
save u1p u1n u2p u2n
tran {tprint} {tstop}
wrdata steps.txt v(u1p) v(u1n)
quit
.endc
.end
"""


def ota_acruns():
    out = []
    for k in (1, 2):
        for src in ("vx", "ii"):
            out += ["reset", "alter @%sp%d[acmag] = 1" % (src, k), "alter @%sn%d[acmag] = 1" % (src, k),
                    "alter @%sn%d[acphase] = 180" % (src, k), "ac dec 10 1k 3g"]
    return "\n".join(out)


def d_sources(codes, vdd_expr="{vdd}"):
    """PWL sources for D0..D6: code c sets bits 0..c-1, changing at T_FIRST + i T_STEP (0.2 ns edges)."""
    L = []
    for k in range(7):
        pts = ["0 %s" % ("{vdd}" if codes[0] > k else "0")]
        for i in range(1, len(codes)):
            t = T_FIRST + (i - 1) * T_STEP
            before = "{vdd}" if codes[i - 1] > k else "0"
            after = "{vdd}" if codes[i] > k else "0"
            pts += ["%.4gn %s" % (t * 1e9, before), "%.4gn %s" % (t * 1e9 + 0.2, after)]
        L += ["vd%d ds%d 0 pwl(%s)" % (k, k, " ".join(pts)), "rd%d ds%d dsr%d 200" % (k, k, k),
              "xdb%d dsr%d 0 0 vdd vdd d%d sky130_fd_sc_hd__buf_2" % (k, k, k)]
    return "\n".join(L)


def block_otas(net, header, netlist, run_dir):
    import stability                     # the loop break's copy of int1 and res2 (code, not results)
    int1_lg = stability.probe_copy(stability.subckt(net.text, "int1"), "int1", "int1_lg")
    res2_lg = stability.probe_copy(stability.subckt(net.res2_text, "res2"), "res2", "res2_lg")
    probes = Path(run_dir) / "probe_cells.spice"
    probes.write_text("* int1 and res2 with their OTAs' outputs brought out (benches/stability.py, probe_copy)\n"
                      + int1_lg + res2_lg)
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", OTA_DECK + d_sources(CODES) + net.res2_text))
    std = stability.stdcells(net.text, used, str(run_dir))
    tstop = T_FIRST + (len(CODES) - 1) * T_STEP
    deck = OTA_DECK.format(uload=os.path.join(str(ROOT), 'benches', 'u_loads.inc'), header=header, netlist=netlist, std=std, probes=probes, vcmi=VCMI, vcmo=VCMO,
                           vrefp=VREFP, vrefn=VREFN, vcm=VCM, vci=VCMO - VCMI, codes=" -> ".join(map(str, CODES)),
                           dsources=d_sources(CODES), acruns=ota_acruns(), tstop="%.4gn" % (tstop * 1e9),
                           tprint=T_PRINT)
    run_ngspice(deck, run_dir, "otas")
    # the loops: freq, then re im of t1 a1 t2 a2
    try:
        d = np.loadtxt(Path(run_dir) / "loops.txt")
        s = np.loadtxt(Path(run_dir) / "steps.txt")
    except (OSError, ValueError) as e:
        raise BenchError("the OTA run wrote no loops.txt or steps.txt (%s)" % e) from None
    f = d[:, 0]
    if d.ndim != 2 or d.shape[1] != 13:
        raise BenchError("loops.txt holds %s values, not a frequency and six complex vectors" % (d.shape,))
    t1, a1, b1, t2, a2, b2 = (d[:, 1 + 2 * i] + 1j * d[:, 2 + 2 * i] for i in range(6))
    out = {}
    for name, t, a, b in (("1", t1, a1, b1), ("2", t2, a2, b2)):
        out["a" + name] = float(abs(a[0]))
        if not f[0] <= 1.001e3:
            raise BenchError("the .ac starts at %g Hz, not 1 kHz" % f[0])
        mag = np.abs(t)
        below = np.nonzero(mag < 1)[0]
        if not len(below) or below[0] == 0:
            raise BenchError("loop %s: the loop gain never crosses 1" % name)
        i = below[0]
        lf = np.interp(0.0, [-np.log10(mag[i - 1]), -np.log10(mag[i])], [np.log10(f[i - 1]), np.log10(f[i])])
        fu = 10 ** lf
        out["fu" + name] = fu
        out["tau" + name] = 1 / (2 * math.pi * fu)
        ph = np.degrees(np.unwrap(np.angle(t)))
        ph_u = float(np.interp(lf, np.log10(f), ph))
        ph_0 = float(np.interp(5.0, np.log10(f), ph))      # 100 kHz: inside the loop's band
        out["pm" + name] = 180 + ph_u - 360 * math.floor((ph_0 + 180) / 360)
        j = int(np.argmin(abs(f - 100e3)))
        out["beta" + name] = float(abs(b[j]))
    # the transient: u1 = v(u1p) - v(u1n)
    if s.ndim != 2 or s.shape[1] != 3:
        raise BenchError("steps.txt holds %s values, not time, v(u1p), v(u1n)" % (s.shape,))
    tt, u = s[:, 0], s[:, 1] - s[:, 2]
    out.update(step_figures(tt, u))
    return out


def step_figures(t, u):
    """Slew rate, swing and the small step's time constant from the code steps (block run 2)."""
    ends, starts = [], []
    for i in range(1, len(CODES)):
        t0 = T_FIRST + (i - 1) * T_STEP
        starts.append(float(np.interp(t0 - 0.5e-9, t, u)))
        ends.append(float(np.interp(t0 + T_STEP - 0.5e-9, t, u)))
    unit = (ends[0] - starts[0]) / (CODES[1] - CODES[0])      # one unit's step, with its sign
    if not abs(unit) > 0.5 * 2 * VR / 7:
        raise BenchError("the one-unit step moved u1 by %.4g V, not about %.3g V" % (unit, 2 * VR / 7))
    fig = {"unit_step_v": unit}

    def window(i):
        t0 = T_FIRST + (i - 1) * T_STEP
        sel = (t >= t0) & (t <= t0 + T_STEP - 0.5e-9)
        return t[sel], u[sel], starts[i - 1], ends[i - 1]

    # the small step: its settling tail, fitted between 30% and 0.3% of the step left
    ts, us, u0, ue = window(1)
    err = np.abs(us - ue) / abs(ue - u0)
    tail = (err < 0.3) & (err > 0.003) & (ts > ts[np.argmax(err > 0.3)] if np.any(err > 0.3) else True)
    if np.count_nonzero(tail) < 5:
        raise BenchError("the small step's settling tail has too few points to fit")
    slope = np.polyfit(ts[tail], np.log(err[tail]), 1)[0]
    fig["tau_step_s"] = -1 / slope
    # slew: the 20% - 50% slope of the 3- and 4-unit steps (windows 2 and 3). A slewing step turns
    # into linear settling for its last sr tau (about 0.25 V here), so the slope above 50% would read
    # low; below 20%, the switching's feedthrough kick would read in
    rates = []
    for i in (2, 3):
        ts, us, u0, ue = window(i)
        frac = (us - u0) / (ue - u0)
        t20 = ts[np.argmax(frac >= 0.2)]
        t50 = ts[np.argmax(frac >= 0.5)]
        if not t50 > t20:
            raise BenchError("step %d: no 20%% - 50%% rise to read" % i)
        rates.append(0.3 * abs(ue - u0) / (t50 - t20))
        # the same slope of a linear response with the small step's time constant
        fig["linear_rate_%d" % i] = 0.3 * abs(ue - u0) / (fig["tau_step_s"] * math.log(8 / 5))
    fig["slew_v_per_s"] = max(rates)
    fig["slew_rates"] = rates
    # swing: the 7-unit step from rest (window 4); clipped when it falls 5% short of 7 units
    ts, us, u0, ue = window(4)
    want = 7 * unit
    fig["big_step_v"] = ue - u0
    fig["clipped"] = abs(ue - u0) < 0.95 * abs(want)
    fig["swing_v"] = abs(ue)
    return fig


# ---------------------------------------------------------------------------------------------
# From block figures to the model's parameters

def summing_parasitic(ci, cs, beta, name):
    """Cp = Ci / beta - Ci - Cs: the summing node's parasitic from the measured feedback factor.
    Below zero by more than 5% of Ci, beta and the capacitors disagree: a slip, not a figure."""
    cp = ci / beta - ci - cs
    if cp < -0.05 * ci:
        raise BenchError("%s: beta %.4g with Ci %.4g F and Cs %.4g F leaves a negative parasitic" % (name, beta, ci, cs))
    return max(0.0, cp)


def parameters(net, header_text, caps, shares, ota, temp_c, path_mismatch=0.0, seed=MISMATCH_SEED):
    """(the model's parameters by model/run_model.py's names, figures for describe()). The unit and
    offset draws come from one fixed seed, in one order, so that two calls that differ only in
    path_mismatch draw alike."""
    rng = np.random.default_rng(seed)
    kt = K_BOLTZMANN * (temp_c + 273.15)
    sig_u1, mm = mim_sigma(header_text, *net.geom["unit1"][:2])
    sig_r, _ = mim_sigma(header_text, *net.geom["cr"][:2])
    sig_a, _ = mim_sigma(header_text, *net.geom["unita"][:2])
    p = {"vr": VR, "t_settle": T_SETTLE}
    # int1: units (each the mean of its P and N sides' draws), Ci (7 units in one instance)
    cu = caps["unit1"]
    ci1 = caps["ci1"]
    draws = rng.normal(0, sig_u1, size=(2, 7, 2)).mean(axis=2)        # path, unit, side -> differential
    for k in range(7):
        p["cs_a_%d" % k] = cu * (1 + draws[0, k])
        p["cs_b_%d" % k] = cu * (1 + draws[1, k]) * (1 + path_mismatch)
    p["ci1"] = ci1 * (1 + rng.normal(0, sig_u1 / math.sqrt(net.geom["ci1"][2] * 2)))
    cs = 7 * cu
    p["cp1"] = summing_parasitic(ci1, cs, ota["beta1"], "int1")
    p["a1"], p["tau1"], p["sr1"], p["swing1"] = ota["a1"], ota["tau1"], ota["slew_v_per_s"], ota["swing_v"]
    p["noise1"] = math.sqrt(4 * kt / cs)
    # res2
    cr, ci2 = caps["cr"], caps["ci2"]
    rd = rng.normal(0, sig_r / math.sqrt(2), size=4)                     # Cr_a, Cr_b, Ci_a, Ci_b
    p["cr_a"], p["cr_b"], p["ci_a"], p["ci_b"] = cr * (1 + rd[0]), cr * (1 + rd[1]), ci2 * (1 + rd[2]), ci2 * (1 + rd[3])
    p["cp2"] = summing_parasitic(ci2, cr, ota["beta2"], "res2")
    p["a2"], p["tau2"] = ota["a2"], ota["tau2"]
    p["sr2"], p["swing2"] = ota["slew_v_per_s"], ota["swing_v"]
    p["noise2"] = math.sqrt(4 * kt / cr)
    # adders: charge shares of the x branch (attenuation), the others' weights against it
    ax = shares["xb"][0]
    wts = {b: shares[k][0] / ax for b, k in (("u1", "u1b"), ("u2", "u2b"), ("k1", "k1"), ("k2", "k2"))}
    step = shares["rt"][1] * net.trim_ratio * (VREFP - VCMI)
    c_plate = net.branch_units["x"] * caps["unita"] / ax
    for k in range(7):
        m = k - 3
        drawn = {b: rng.normal(0, sig_a / math.sqrt(2 * net.branch_units[b])) for b in net.branch_units}
        p["atten_%d" % k] = ax
        p["wx_%d" % k] = 1 + drawn["x"]
        p["wu1_%d" % k] = wts["u1"] * (1 + drawn["u1"])
        p["wu2_%d" % k] = wts["u2"] * (1 + drawn["u2"])
        th = 0.0
        if abs(m) in (1, 3):
            th += wts["k1"] * (1 + drawn["k1"])
        if abs(m) in (2, 3):
            th += wts["k2"] * (1 + drawn["k2"])
        p["wth_%d" % k] = math.copysign(th, m) if m else 0.0
        p["os_%d" % k] = rng.uniform(-step / 2, step / 2)
    p["ncmp"] = math.sqrt(2 * kt / c_plate)
    p["seed1"], p["seed2"], p["seedc"] = NOISE_SEEDS
    info = {"sigma_unit1": sig_u1, "sigma_cr": sig_r, "sigma_unita": sig_a, "sw_mm_cmim": mm, "trim_step_v": step,
            "c_plate": c_plate, "cs": cs, "weights": wts}
    return p, info


def describe(p, info, caps, ota, corner):
    """The '#' lines: what the figures are and which parameters the model used."""
    f = lambda x, s=1.0: "%.4g" % (x * s)
    L = ["figures from the real-number model (model/ambrez_model.sv, Icarus), corner %s, parameters from this run's block runs" % corner,
         "int1 OTA (block run 2, schematic): DC gain %s dB, loop unity-gain %s MHz (tau %s ns; the 1-unit step's tail %s ns), phase margin %s deg, beta %s"
         % (f(20 * math.log10(ota["a1"])), f(ota["fu1"], 1e-6), f(ota["tau1"], 1e9), f(ota["tau_step_s"], 1e9), f(ota["pm1"]), f(ota["beta1"])),
         "int1 slew %s V/us (20-50%% slopes of the 3- and 4-unit steps %s; linear would be %s, %s), swing %s V differential (%s)"
         % (f(ota["slew_v_per_s"], 1e-6), "/".join(f(r, 1e-6) for r in ota["slew_rates"]), f(ota["linear_rate_2"], 1e-6),
            f(ota["linear_rate_3"], 1e-6), f(ota["swing_v"]),
            "the 7-unit step clipped" if ota["clipped"] else "NOT clipped: the swing is at least this; the model clips here"),
         "res2 OTA: DC gain %s dB, loop unity-gain %s MHz (tau %s ns), phase margin %s deg, beta %s; slew and swing taken from int1 (not measured on res2)"
         % (f(20 * math.log10(ota["a2"])), f(ota["fu2"], 1e-6), f(ota["tau2"], 1e9), f(ota["pm2"]), f(ota["beta2"])),
         "capacitors at this corner (block run 1): int1 unit %s fF, Ci %s fF, Cp %s fF (from beta); res2 Cr %s fF, Ci %s fF, Cp %s fF; adder unit %s fF, plate %s fF"
         % (f(caps["unit1"], 1e15), f(caps["ci1"], 1e15), f(p["cp1"], 1e15), f(caps["cr"], 1e15), f(caps["ci2"], 1e15),
            f(p["cp2"], 1e15), f(caps["unita"], 1e15), f(info["c_plate"], 1e15)),
         "adder (nominal, before the unit draws): attenuation %s, weights u1 %s u2 %s, threshold units K1 %s K2 %s of Delta; trim step %s mV at the comparator (residual offsets uniform within +-%s mV)"
         % (f(p["atten_0"]), f(info["weights"]["u1"]), f(info["weights"]["u2"]), f(info["weights"]["k1"] / (2 / 7)),
            f(info["weights"]["k2"] / (2 / 7)), f(info["trim_step_v"], 1e3), f(info["trim_step_v"] / 2, 1e3)),
         "mismatch: the kit's MIM figure sw_mm_cmim %s um: unit sigma %s%% (int1), %s%% (res2), %s%% (adder); seed %d"
         % (f(info["sw_mm_cmim"]), f(info["sigma_unit1"], 100), f(info["sigma_cr"], 100), f(info["sigma_unita"], 100), MISMATCH_SEED),
         "thermal noise (an estimate from kT/C, not simulated): int1 input %s mV rms a sample (4kT/Cs), res2 output %s mV (4kT/Cr), comparator input %s mV (2kT/C_plate); comparators' own noise not modelled; seeds %s"
         % (f(p["noise1"], 1e3), f(p["noise2"], 1e3), f(p["ncmp"], 1e3), "/".join(map(str, NOISE_SEEDS))),
         "settling time %s ns a half period (architecture, section 4)" % f(T_SETTLE, 1e9),
         "residual offsets (mV): " + " ".join(f(p["os_%d" % k], 1e3) for k in range(7)),
         "path A units (fF): " + " ".join(f(p["cs_a_%d" % k], 1e15) for k in range(7)),
         "path B units (fF): " + " ".join(f(p["cs_b_%d" % k], 1e15) for k in range(7))]
    return L


def measure(header, netlist, run_dir, temp_c):
    """The block runs: (net, header text, caps, adder shares, OTA figures)."""
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise BenchError("missing %s" % f)
    net = Netlist(netlist)
    header_text = Path(header).read_text()
    caps, shares = block_caps(net, header, netlist, run_dir)
    ota = block_otas(net, header, netlist, run_dir)
    for k in ("a1", "a2", "tau1", "tau2", "beta1", "beta2", "slew_v_per_s", "swing_v"):
        if not (ota[k] > 0 and math.isfinite(ota[k])):
            raise BenchError("block figure %s = %r" % (k, ota[k]))
    return net, header_text, caps, shares, ota


def main():
    cpu0 = cpu_seconds()
    header, netlist, run_dir = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), env("SIGNOFF_DIR")
    corner, temp = env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP"))
    amplitude = float(os.environ.get("SIGNOFF_AMPLITUDE_DBFS") or -3.0)
    mismatch = os.environ.get("SIGNOFF_PATH_MISMATCH")
    path_mismatch = float(mismatch) if mismatch else 0.01
    net, header_text, caps, shares, ota = measure(header, netlist, run_dir, temp)
    cpu_blocks = cpu_seconds() - cpu0
    matched, info = parameters(net, header_text, caps, shares, ota, temp)
    skewed, _ = parameters(net, header_text, caps, shares, ota, temp, path_mismatch=path_mismatch)
    notes = describe(matched, info, caps, ota, corner)
    vvp = run_model.compile_model(run_dir)
    # RECORDS pairs of 2^14-sample records, matched and mismatched, each pair with its own tone phase
    # and noise seeds (the same within a pair): one record's SNDR scatters by about 0.25 dB with its
    # phase and seeds, as much as the loss being judged, so both figures are means over the pairs
    pairs, clips = [], []
    for r in range(RECORDS):
        seeds = {"seed%s" % s: NOISE_SEEDS[i] + 100 * r for i, s in enumerate(("1", "2", "c"))}
        phase = 2 * math.pi * r / RECORDS
        got = []
        for name, params in (("matched", matched), ("mismatched", skewed)):
            codes, rec, clip = run_model.run(dict(params, **seeds), run_dir, SAMPLES, tone_bin=TONE_BIN,
                                             amplitude_dbfs=amplitude, phase=phase, name="%s_%d" % (name, r),
                                             comments=notes, vvp=vvp)
            # read back as the transistor records are (meas/sndr.py)
            c, h = sndr.read_record(rec)
            got.append((sndr.sndr_db(c, h["tone_bin"]), sndr.overload(c)[1], clip))
        pairs.append(got)
    s_m = np.array([p[0][0] for p in pairs])
    s_s = np.array([p[1][0] for p in pairs])
    loss = s_m - s_s
    for line in notes:
        print("# " + line)
    print("# records: %d pairs of %d samples, bin %d, %.2f dBFS, tone phases 2 pi r / %d, noise seeds %s + 100 r; "
          "path mismatch %.4g (path B's units against path A's)%s"
          % (RECORDS, SAMPLES, TONE_BIN, amplitude, RECORDS, "/".join(map(str, NOISE_SEEDS)), path_mismatch,
             "" if mismatch else ", $SIGNOFF_PATH_MISMATCH unset: the 1% of row 5"))
    for r, ((a, ra, ca), (b, rb, cb)) in enumerate(pairs):
        print("# pair %d: matched %.3f dB, mismatched %.3f dB; longest extreme-code run %d/%d; OTA clipping int1 %d/%d, res2 %d/%d instants"
              % (r, a, b, ra, rb, ca["clipped_int1"], cb["clipped_int1"], ca["clipped_res2"], cb["clipped_res2"]))
    print("# sndr_db and mismatch_loss_db are means over the pairs (model); the loss's standard error %.3f dB"
          % (loss.std(ddof=1) / math.sqrt(RECORDS)))
    print("# CPU: block runs %.1f s, in all %.1f s" % (cpu_blocks, cpu_seconds() - cpu0))
    print("sndr_db = %.3f" % s_m.mean())
    print("sndr_min_db = %.3f" % s_m.min())
    print("sndr_mismatch_db = %.3f" % s_s.mean())
    print("mismatch_loss_db = %.3f" % loss.mean())
    print("mismatch_loss_se_db = %.3f" % (loss.std(ddof=1) / math.sqrt(RECORDS)))
    print("model_overload = %d" % int(max(max(p[0][1], p[1][1]) for p in pairs) >= 8))
    print("cpu_s = %.1f" % (cpu_seconds() - cpu0))


# ---------------------------------------------------------------------------------------------
# Row 7: the model at a dc run's DC input (benches/record.py)

def model_mean_level(folder, dc_fraction, corner, samples, lead, path_b_first=False):
    """The model's mean output level (units of full scale) at a DC input of dc_fraction, over the
    same samples as the dc deck's record: `lead` instants from zero states (path A's transfer first,
    or path B's when path_b_first), then `samples` recorded.
    Its parameters come from this function's own block runs at the dc run's corner: the models,
    temperature and supply of the dc run's deck (its run.sp, everything before `.include cells.spice`)
    and the cells it simulated (its cells.spice). Works in folder/model_dc. Returns (mean, notes)."""
    folder = Path(folder)
    deck = (folder / "run.sp").read_text()
    head, sep, _ = deck.partition(".include cells.spice")
    if not sep:
        raise BenchError("%s/run.sp does not include cells.spice: not a signoff deck run" % folder)
    temp = re.findall(r"(?im)^\.temp\s+(\S+)", head)
    if not temp:
        raise BenchError("%s/run.sp sets no .temp" % folder)
    work = folder / "model_dc"
    work.mkdir(exist_ok=True)
    header = work / "header.spice"
    header.write_text("* the models, temperature and parameters of %s/run.sp (corner %s)\n" % (folder, corner) + head)
    net, header_text, caps, shares, ota = measure(str(header), str(folder / "cells.spice"), work, float(temp[-1]))
    params, info = parameters(net, header_text, caps, shares, ota, float(temp[-1]))
    notes = describe(params, info, caps, ota, corner)
    codes, rec, clip = run_model.run(params, work, samples, dc=dc_fraction, lead=lead, name="dc", comments=notes,
                                     path_b_first=path_b_first)
    levels = (2.0 * codes - 7.0) / 7.0
    return float(np.mean(levels)), notes + ["model record %s: int1 clipped at %d instants, res2 at %d"
                                            % (rec, clip["clipped_int1"], clip["clipped_res2"])]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, run_model.ModelError, sndr.RecordError, OffsetError) as e:
        print("model bench error: %s" % e, file=sys.stderr)
        sys.exit(1)
