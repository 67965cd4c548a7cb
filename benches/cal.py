#!/usr/bin/env python3
"""cal: the calibration logic in co-simulation with the quantizer's transistor comparators.

A command bench (signoff runs it once a corner, from the project's root). It writes its ngspice
decks in $SIGNOFF_DIR from $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the leaf cells
comp_sa, trim4, adder, sw_n, sw_p, sw_boot), runs them on one thread, and prints:

  code0 .. code6        each comparator's final trim code, read on the transistor side
  residual0_mv ..       each comparator's trip point after calibration (final code, HALF and
  residual6_mv          CAL low), referred to its adder's output, with its test offset in
  residual_max_mv       the largest of their magnitudes
  codes_ok              1 if every residual is within $SIGNOFF_OFFSET_LIMIT_MV, else 0
  cycles                CLK rising edges from RST_N's release to CAL_DONE, printed ONLY when
                        codes_ok is 1, so that the calibration_cycles row fails otherwise

The calibration deck: ambrez_cal (rtl/ambrez_cal.sv, compiled by `make logic` to
build/cal/ambrez_cal.vvp) runs in Icarus through ngspice's d_cosim, between adc_bridges and
dac_bridges; kit standard cells (sky130_fd_sc_hd, transistor level, powered from vdd) buffer
every bridge output into the transistor world and every comparator output into its bridge.
The quantizer is wired as at the top level: spice/clkgen.spice makes the phases, one
spice/adder_sw.spice drives the bottom-plate busses of the seven adders, and comparator k
(threshold m = k - 3, in units of Delta = 2 VR / 7) takes INP = CMP_N and INN = CMP_P. Its
adder's threshold caps go: for m > 0, _P ones to RL and _N ones to RH (K1 for m = 1, K2 for
m = 2, both for m = 3), unused ones to VCMO; mirrored for m < 0. The loop filter is not in
this bench: u1 and u2 sit at VCMO, and x at VCM (differential zero), each through 100 ohm.
Each comparator gets a known test offset: a bench source in series with its INN, so that its
trip point seen from the adder moves by that much (TEST_OFFSETS_MV). RST_N is released at
2 us; the phases, CLK and RST_N come through 200 ohm with 200 ps edges.

The residual: each comparator's trip point with its final code, found by bisection
(meas.offset.bisect) on the differential input x through its adder's normal tracking and
sharing (HALF = 0, CAL = 0, the codes driven as DC levels through 200 ohm). One short deck
(170 ns) evaluates all seven comparators, each in a slice of its own (its own clkgen,
adder_sw, adder and comparator, at its own x), so the seven bisections advance together, one
deck a step. A slice's adder_sw drives one adder where the quantizer's drives seven: lighter
busses, which settle sooner and leave the trip point as it is. At the bisected trip point, the
residual is the differential CMP_N - CMP_P that the comparator sees (its adder's output,
with the test offset), read as LATCH starts to rise, interpolated between the two
evaluations that bracket it.
"""
import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.offset import OffsetError, bisect  # noqa: E402  (the comp block's measurement code)

# Levels of the IP (architecture, section 2).
VREFP, VREFN = 1.2, 0.6
VCM, VCMO, VCMI = 0.9, 0.6, 0.4
DELTA = 2.0 * (VREFP - VREFN) / 7.0            # one LSB of the quantizer, differential

# The test's known offsets of the seven comparators, both signs (mV, as seen from the adder).
TEST_OFFSETS_MV = [18.0, -12.0, 6.0, -18.0, 12.0, -6.0, 3.0]
NCMP = 7

PERIOD = 100e-9                # the phases' period; CLK rises 75 ns into it
T_RELEASE = 0.5e-6             # RST_N rises here (the quantizer has no bias or CM loop to settle)
CYCLES_FIRST = 32              # the calibration deck runs this many cycles past the release,
CYCLES_LONG = 135              # and again this many if CAL_DONE has not risen by then
BISECT_SPAN = 0.08             # bisection bracket on x: m Delta +- this (V, differential),
                               # about +-20 mV at the comparator through the adder
BISECT_STEPS = 7               # bracket 1.25 mV on x, about 0.3 mV at the comparator, where
                               # the residual is then read by interpolation

STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


CPU_SECONDS = {}               # CPU time of each ngspice run, reported (DR-9)


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"${name} is not set: run under signoff")
    return value


def threshold_wiring(m):
    """Bottom-plate nets of (K1B_P, K1B_N, K2B_P, K2B_N) for threshold m * Delta."""
    if m == 0:
        return ("vcmo", "vcmo", "vcmo", "vcmo")
    p, n = ("rl", "rh") if m > 0 else ("rh", "rl")
    k1 = (p, n) if abs(m) in (1, 3) else ("vcmo", "vcmo")
    k2 = (p, n) if abs(m) in (2, 3) else ("vcmo", "vcmo")
    return (k1[0], k1[1], k2[0], k2[1])


def pulse(t_rise, t_fall, vdd):
    """A phase of the 100 ns period: edges of 200 ps starting at t_rise and t_fall (ns)."""
    return (f"pulse(0 {vdd} {t_rise}n 200p 200p {t_fall - t_rise - 0.2:.1f}n 100n)")


def supply_lines(vdd, header, netlist):
    """Models, cells, supply, references and the four phases, each through its impedance."""
    pdk = env("PDK_ROOT")
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {pdk}/{STDCELLS}",
        f".include {ROOT}/spice/clkgen.spice",
        f".include {ROOT}/spice/adder_sw.spice",
        "* KLU: about twice as fast as ngspice's default solver on this netlist (doc/failures.md, F-5)",
        ".options klu",
        "* supply and references, through their source impedances (architecture, section 2)",
        "vdd vdd 0 {vdd}",
        f"vrefp vrefp_s 0 {VREFP}",
        "rrefp vrefp_s vrefp 10",
        f"vrefn vrefn_s 0 {VREFN}",
        "rrefn vrefn_s vrefn 10",
        f"vcmo vcmo_s 0 {VCMO}",
        "rcmo vcmo_s vcmo 10",
        f"vcmi vcmi_s 0 {VCMI}",
        "rcmi vcmi_s vcmi 10",
        "* the loop filter's outputs are held at their common mode (through 100 ohm each)",
        f"vucm ucm 0 {VCMO}",
        "* phases, 10 MHz, through 200 ohm (P1 0/46, P1D 1/47, P2 50/96, P2D 51/97 ns)",
        f"vp1 p1_s 0 {pulse(0, 46, vdd)}",
        "rp1 p1_s p1 200",
        f"vp1d p1d_s 0 {pulse(1, 47, vdd)}",
        "rp1d p1d_s p1d 200",
        f"vp2 p2_s 0 {pulse(50, 96, vdd)}",
        "rp2 p2_s p2 200",
        f"vp2d p2d_s 0 {pulse(51, 97, vdd)}",
        "rp2d p2d_s p2d 200",
    ]


def front_lines(sfx):
    """clkgen and adder_sw, with u1 and u2 at VCMO through 100 ohm and x from x_p<sfx>_s and
    x_n<sfx>_s through 100 ohm. Nets take the suffix sfx."""
    return [
        f"ru1p{sfx} ucm u1p{sfx} 100",
        f"ru1n{sfx} ucm u1n{sfx} 100",
        f"ru2p{sfx} ucm u2p{sfx} 100",
        f"ru2n{sfx} ucm u2n{sfx} 100",
        f"rxp{sfx} x_p{sfx}_s xp{sfx} 100",
        f"rxn{sfx} x_n{sfx}_s xn{sfx} 100",
        f"xclk{sfx} p1 p1d p2 p2d top{sfx} trk{sfx} trkb{sfx} share{sfx} latch{sfx}"
        f" p1b{sfx} p1db{sfx} p2b{sfx} p2db{sfx} vdd 0 clkgen",
        f"xsw{sfx} xp{sfx} xn{sfx} u1p{sfx} u1n{sfx} u2p{sfx} u2n{sfx} vrefp vrefn vcmo"
        f" trk{sfx} trkb{sfx} share{sfx} xb_p{sfx} xb_n{sfx} u1b_p{sfx} u1b_n{sfx} u2b_p{sfx}"
        f" u2b_n{sfx} rh{sfx} rl{sfx} vdd 0 adder_sw",
    ]


def comparator_lines(k, sfx):
    """Comparator k with its adder (threshold m = k - 3) and its test offset, on the front of
    suffix sfx. Its OUTP drives one kit buffer (outp<k>_b), the logic's input cell."""
    m = k - 3
    k1p, k1n, k2p, k2n = (n if n == "vcmo" else n + sfx for n in threshold_wiring(m))
    t = [f"trim{4 * k + b}" for b in (3, 2, 1, 0)]
    return [
        f"* comparator {k}: threshold {m:+d} Delta; test offset {TEST_OFFSETS_MV[k]:+.1f} mV",
        f"xadd{k} xb_p{sfx} xb_n{sfx} u1b_p{sfx} u1b_n{sfx} u2b_p{sfx} u2b_n{sfx}"
        f" {k1p} {k1n} {k2p} {k2n} top{sfx} cal vcmi cmpp{k} cmpn{k} vdd 0 adder",
        f"vtoff{k} inn{k} cmpp{k} dc {TEST_OFFSETS_MV[k] * 1e-3:.6f}",
        f"xcmp{k} cmpn{k} inn{k} latch{sfx} {' '.join(t)} half outp{k} outn{k} vdd 0 comp_sa",
        f"xbop{k} outp{k} 0 0 vdd vdd outp{k}_b sky130_fd_sc_hd__buf_2",
    ]


def spiceinit(run_dir):
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_ngspice(run_dir, name, text):
    deck = run_dir / f"{name}.sp"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as f:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=f,
                              stderr=subprocess.STDOUT)
    CPU_SECONDS[name] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu0
    out = log.read_text(errors="replace")
    bad = [ln for ln in out.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "failed!" in ln]
    if proc.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or "\n".join(out.splitlines()[-10:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {proc.returncode}):\n{tail}")
    return out


def read_values(out, names, where):
    """The 'name = value' lines of a run for each of names; a missing one is an error."""
    values = {}
    for ln in out.splitlines():
        mt = re.match(r"\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", ln)
        if mt and mt.group(1) in names:
            values[mt.group(1)] = float(mt.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"{where}: no value of {', '.join(missing[:6])}")
    return values


def logic_level(v, vdd, what):
    if v < 0.1 * vdd:
        return 0
    if v > 0.9 * vdd:
        return 1
    raise BenchError(f"{what} is at {v:.3f} V, not a logic level")


def rising_crossings(t, v, level):
    return [t[i - 1] + (level - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1])
            for i in range(1, len(t)) if v[i - 1] < level <= v[i]]


# ---------------------------------------------------------------------------------------------
# Calibration deck: the logic in d_cosim with the quantizer.

OUTS = ["cal", "half", "rst_int"] + [f"trim{i}" for i in range(27, -1, -1)] + ["cal_done"]


def calibration_deck(vdd, header, netlist, t_stop):
    lines = [f"* cal: ambrez_cal (d_cosim, Icarus) with the quantizer, {env('SIGNOFF_CORNER')}"]
    lines += supply_lines(vdd, header, netlist)
    lines += ["* the quantizer: one clkgen and one adder_sw for the seven adders"]
    lines += front_lines("")
    for k in range(NCMP):
        lines += comparator_lines(k, "")
    lines += [
        "* x at VCM: differential zero",
        f"vxp x_p_s 0 {VCM}",
        f"vxn x_n_s 0 {VCM}",
        "* CLK rises 75 ns into each period; RST_N rises at 0.5 us; both through 200 ohm",
        f"vclk clk_s 0 {pulse(75, 125, vdd)}",
        "rclk clk_s clk 200",
        f"vrst rst_s 0 pwl(0 0 {T_RELEASE * 1e9:.1f}n 0 {T_RELEASE * 1e9 + 0.2:.1f}n {vdd})",
        "rrst rst_s rst_n 200",
        "* the logic's input cells",
        "xbclk clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2",
        "xbrst rst_n 0 0 vdd vdd rst_n_b sky130_fd_sc_hd__buf_2",
    ]
    cmps = " ".join(f"outp{k}_b" for k in range(NCMP - 1, -1, -1))
    dcmps = " ".join(f"cmp{k}_d" for k in range(NCMP - 1, -1, -1))
    douts = " ".join(f"{o}_d" for o in OUTS)
    aouts = " ".join(f"{o}_a" for o in OUTS)
    lines += [
        "* bridges: thresholds at 40% and 60% of vdd, 10 ps; the logic's ports in the module's",
        "* order (CLK RST_N CMP[6:0]; CAL HALF RST_INT TRIM[27:0] CAL_DONE), vectors MSB first",
        f"aadc [clk_b rst_n_b {cmps}] [clk_d rst_n_d {dcmps}] bridge_in",
        f".model bridge_in adc_bridge in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f}"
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
        "* estimated wire loads (ideal capacitors, estimates): RST_INT runs to both integrators'",
        "* reset switches, CAL_DONE to the output pin",
        "cwrst rst_int 0 30f",
        "cwdone cal_done 0 10f",
        ".control",
        "save v(rst_n) v(clk) v(cal_done) v(cal) v(half) "
        + " ".join(f"v(trim{i})" for i in range(28)),
        f"tran 1n {t_stop * 1e9:.1f}n",
        "wrdata cal_wave.txt v(rst_n) v(clk) v(cal_done)",
        f"meas tran end_cal find v(cal) at={t_stop * 1e9 - 5:.1f}n",
        f"meas tran end_half find v(half) at={t_stop * 1e9 - 5:.1f}n",
        f"meas tran end_done find v(cal_done) at={t_stop * 1e9 - 5:.1f}n",
    ]
    lines += [f"meas tran end_trim{i} find v(trim{i}) at={t_stop * 1e9 - 5:.1f}n"
              for i in range(28)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_calibration(run_dir, vdd, header, netlist):
    """Returns (codes, cycles); cycles is None if CAL_DONE never rose."""
    for n_cycles in (CYCLES_FIRST, CYCLES_LONG):
        t_stop = T_RELEASE + n_cycles * PERIOD
        out = run_ngspice(run_dir, "cal_run", calibration_deck(vdd, header, netlist, t_stop))
        CPU_SECONDS["cal_run_cycles"] = round(t_stop / PERIOD)
        names = ["end_cal", "end_half", "end_done"] + [f"end_trim{i}" for i in range(28)]
        v = read_values(out, names, "calibration deck")
        t, rst, clk, done = read_wave(run_dir / "cal_wave.txt", 3)
        rel = rising_crossings(t, rst, vdd / 2)
        fin = [x for x in rising_crossings(t, done, vdd / 2) if rel and x > rel[0]]
        if not rel:
            raise BenchError("RST_N never rose in the calibration deck")
        if not fin:
            print(f"note: CAL_DONE had not risen {n_cycles} cycles after the release")
            continue
        edges = [x for x in rising_crossings(t, clk, vdd / 2) if rel[0] < x <= fin[0]]
        if logic_level(v["end_done"], vdd, "CAL_DONE") != 1:
            raise BenchError("CAL_DONE fell again after rising")
        if logic_level(v["end_cal"], vdd, "CAL") or logic_level(v["end_half"], vdd, "HALF"):
            raise BenchError("CAL or HALF still high after CAL_DONE")
        bits = [logic_level(v[f"end_trim{i}"], vdd, f"TRIM[{i}]") for i in range(28)]
        codes = [sum(bits[4 * k + b] << b for b in range(4)) for k in range(NCMP)]
        return codes, len(edges)
    return None, None


def read_wave(path, n):
    """wrdata's columns: (time, value) for each vector."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for ln in path.read_text().splitlines():
        f = ln.split()
        if len(f) == 2 * n:
            rows.append([float(x) for x in f])
    if len(rows) < 10:
        raise BenchError(f"{path.name} holds too few points")
    cols = list(zip(*rows))
    return [list(cols[0])] + [list(cols[2 * i + 1]) for i in range(n)]


# ---------------------------------------------------------------------------------------------
# Bisection decks: the final codes as DC levels, HALF = 0, CAL = 0; a slice per comparator.

def bisection_deck(vdd, header, netlist, codes, xs):
    """Each comparator k in a slice of its own: its clkgen, adder_sw, adder and comparator, with
    its own input x = xs[k], held from the start. The slices share the supply, references and
    phases. The decision at the end of P1 (147 ns, after one whole period of tracking and
    sharing; P1's is the one the logic samples) is read at 170 ns, and the adder's output as
    LATCH passes 10% of vdd on its way up before it."""
    lines = [f"* cal bisection step, {env('SIGNOFF_CORNER')}: codes {codes}, HALF = CAL = 0"]
    lines += supply_lines(vdd, header, netlist)
    for k, x in enumerate(xs):
        sfx = f"_{k}"
        lines += [f"* slice {k}: x = {x * 1e3:+.3f} mV",
                  f"vxp{sfx} x_p{sfx}_s 0 {VCM + x / 2:.6f}",
                  f"vxn{sfx} x_n{sfx}_s 0 {VCM - x / 2:.6f}"]
        lines += front_lines(sfx)
        lines += comparator_lines(k, sfx)
    lines += ["* the codes, CAL and HALF as DC levels through 200 ohm"]
    levels = {"cal": 0, "half": 0}
    for k, c in enumerate(codes):
        for b in range(4):
            levels[f"trim{4 * k + b}"] = (c >> b) & 1
    for net, bit in levels.items():
        lines += [f"v_{net} {net}_s 0 {vdd if bit else 0}", f"r_{net} {net}_s {net} 200"]
    lines += [".control",
              "save " + " ".join(f"v(latch_{k}) v(outp{k}) v(cmpp{k}) v(cmpn{k})"
                                 for k in range(NCMP)),
              "tran 1n 170n"]
    for k in range(NCMP):
        when = f"when v(latch_{k})={0.1 * vdd:.4f} rise=1 td=140n"
        lines += [f"meas tran dec{k} find v(outp{k}) at=170n",
                  f"meas tran vn{k} find v(cmpn{k}) {when}",
                  f"meas tran vp{k} find v(cmpp{k}) {when}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class Lockstep:
    """Runs the seven bisections together: each thread's decide(k, x) waits until every
    thread still searching has asked, then one deck answers them all."""

    def __init__(self, evaluate, fill):
        self.evaluate = evaluate          # xs (list) -> [(decision, vin)]
        self.fill = fill                  # x for a comparator that asks nothing this round
        self.cv = threading.Condition()
        self.active = set(range(NCMP))
        self.pending = {}
        self.results = {}
        self.round = 0
        self.error = None

    def decide(self, k, x):
        with self.cv:
            self.pending[k] = x
            my_round = self.round
            self._run_if_ready()
            while self.round == my_round and self.error is None:
                self.cv.wait()
            if self.error is not None:
                raise BenchError("an earlier bisection deck failed")
            return self.results[k]

    def done(self, k):
        with self.cv:
            self.active.discard(k)
            self._run_if_ready()

    def _run_if_ready(self):
        if not self.active or set(self.pending) != self.active:
            return
        xs = [self.pending.get(k, self.fill[k]) for k in range(NCMP)]
        try:
            self.results = dict(enumerate(self.evaluate(xs)))
        except Exception as e:            # wakes every thread; main reports it
            self.error = e
        self.pending = {}
        self.round += 1
        self.cv.notify_all()


def residuals(run_dir, vdd, header, netlist, codes):
    """Trip point of each comparator with its final code: (x at the trip, residual in V)."""
    count = [0]

    def evaluate(xs):
        count[0] += 1
        out = run_ngspice(run_dir, f"bisect_{count[0]:02d}",
                          bisection_deck(vdd, header, netlist, codes, xs))
        names = [f"{q}{k}" for q in ("dec", "vn", "vp") for k in range(NCMP)]
        v = read_values(out, names, f"bisection deck {count[0]}")
        return [(logic_level(v[f"dec{k}"], vdd, f"OUTP of comparator {k}") == 1,
                 v[f"vn{k}"] - v[f"vp{k}"]) for k in range(NCMP)]

    centre = [(k - 3) * DELTA for k in range(NCMP)]
    lo = [c - BISECT_SPAN for c in centre]
    hi = [c + BISECT_SPAN for c in centre]
    seen = [dict() for _ in range(NCMP)]
    step = Lockstep(evaluate, centre)
    trips = [None] * NCMP
    errors = []

    def search(k):
        def decide(x):
            d = step.decide(k, x)
            seen[k][x] = d
            return d[0]
        try:
            trips[k] = bisect(decide, lo[k], hi[k], BISECT_STEPS)
        except OffsetError:
            pass                          # not inside the bracket: reported below
        except Exception as e:
            errors.append(e)
        finally:
            step.done(k)

    threads = [threading.Thread(target=search, args=(k,)) for k in range(NCMP)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if step.error is not None:
        raise step.error
    if errors:
        raise BenchError(f"bisection failed: {errors[0]}")

    result = []
    for k in range(NCMP):
        falses = [x for x, d in seen[k].items() if not d[0]]
        trues = [x for x, d in seen[k].items() if d[0]]
        if trips[k] is None:
            # bisect found the trip point outside the bracket (both ends decided alike).
            # Report the adder's output at that end as a bound; it fails the limit.
            x_end = lo[k] if seen[k][lo[k]][0] else hi[k]
            bound = seen[k][x_end][1]
            print(f"note: comparator {k}'s trip point lies outside x = {lo[k]:+.3f} .. "
                  f"{hi[k]:+.3f} V; its residual is beyond {bound * 1e3:+.1f} mV")
            result.append((None, bound))
            continue
        xa, xb = max(falses), min(trues)
        if not xa < xb:
            raise BenchError(f"comparator {k} is not monotonic in x: False at {xa}, True at {xb}")
        x = min(max(trips[k], xa), xb)
        va, vb = seen[k][xa][1], seen[k][xb][1]
        result.append((x, va + (x - xa) / (xb - xa) * (vb - va)))
    return result, count[0]


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    limit_mv = float(env("SIGNOFF_OFFSET_LIMIT_MV"))
    env("PDK_ROOT")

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
    spiceinit(run_dir)

    codes, cycles = run_calibration(run_dir, vdd, header, netlist)
    if codes is None:
        print("CAL_DONE never rose; no codes, no cycles")
        print("codes_ok = 0")
        return 0
    for k, c in enumerate(codes):
        print(f"code{k} = {c}")

    res, n_decks = residuals(run_dir, vdd, header, netlist, codes)
    worst = 0.0
    for k, (x, r) in enumerate(res):
        where = f"x trip {x * 1e3:+.2f} mV" if x is not None else "x trip outside the bracket"
        print(f"note: comparator {k} (threshold {k - 3:+d} Delta, test offset "
              f"{TEST_OFFSETS_MV[k]:+.1f} mV): code {codes[k]}, {where}")
        print(f"residual{k}_mv = {r * 1e3:.3f}")
        worst = max(worst, abs(r * 1e3))
    print(f"residual_max_mv = {worst:.3f}")
    print(f"note: residuals from {n_decks} bisection decks of {BISECT_STEPS} steps; "
          f"limit {limit_mv} mV from the corner")
    ok = all(x is not None for x, _ in res) and worst <= limit_mv
    cal_cpu = CPU_SECONDS.get("cal_run", 0.0)
    bis_cpu = sum(v for k, v in CPU_SECONDS.items() if k.startswith("bisect_"))
    print(f"note: CPU time, one thread: calibration deck {cal_cpu:.0f} s "
          f"({cal_cpu / CPU_SECONDS['cal_run_cycles']:.1f} s a clock cycle), "
          f"bisection decks {bis_cpu:.0f} s in all")
    print(f"codes_ok = {1 if ok else 0}")
    if ok:
        print(f"cycles = {cycles}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"cal: {e}", file=sys.stderr)
        sys.exit(1)
