"""Tests of meas/offset.py: the searches, the fit, the decision's reading, the netlist helpers and
the ngspice session that the trim and cal benches run in."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.offset import (OffsetError, Session, decode_decision, fit_attenuation,  # noqa: E402
                         instance_line, instance_nets, majority, merge_parallel, read_table, sar_search, slowest,
                         subckt_body, subckt_ports, trip_search, within)

CASES = os.path.join(ROOT, "tests", "cases")
SYN = json.load(open(os.path.join(CASES, "offset_synthetic.json")))["cases"]
IDS = lambda c: "vos%+g_s%g" % (c["vos_mv"], c["step_mv"])


def trip(vos, step, code, half):
    """The logic's convention (rtl/ambrez_cal.sv): trip point = Vos - (code - 8 - HALF/2) s."""
    return vos - (code - 8 - half / 2) * step


# --- the calibration rule ---------------------------------------------------------------------

@pytest.mark.parametrize("case", SYN, ids=IDS)
def test_sar_search_reaches_code_and_centred_residual(case):
    vos, s = case["vos_mv"] * 1e-3, case["step_mv"] * 1e-3
    votes = lambda code, n: [0 > trip(vos, s, code, 1)] * n     # OUTP high at shorted inputs
    code, trace = sar_search(votes, bits=4, votes=3)
    assert code == case["expected_code"]
    assert [t for t, v in trace][0] == 8                        # MSB first, from zero
    resid = trip(vos, s, code, 0)
    if 0 < code < 15:
        assert abs(resid) <= s / 2 + 1e-12                     # HALF centres the residual


def test_sar_search_keeps_the_majority_in_every_order():
    vos, s = 0.0, 5e-3          # every trial's true answer: code 8 -> trip +s/2 > 0: OUTP low
    for order in ([True, False, False], [False, True, False], [False, False, True]):
        got = sar_search(lambda code, n: list(order) if code == 8 else [0 > trip(vos, s, code, 1)] * n)
        assert got[0] >= 8                                      # one vote high: bit 3 kept
    for order in ([True, True, False], [False, True, True], [True, False, True]):
        got = sar_search(lambda code, n: list(order) if code == 8 else [0 > trip(vos, s, code, 1)] * n)
        assert got[0] < 8                                       # two votes high: bit 3 cleared


def test_sar_search_refuses_a_wrong_vote_count():
    with pytest.raises(OffsetError):
        sar_search(lambda code, n: [True, False])              # no majority yet
    with pytest.raises(OffsetError):
        sar_search(lambda code, n: [True] * (n + 1))
    with pytest.raises(OffsetError):
        sar_search(lambda code, n: [])


def test_sar_search_takes_two_alike_votes_as_the_majority():
    code, trace = sar_search(lambda code, n: [code > 5] * 2)
    assert code == 5 and all(len(v) == 2 for _, v in trace)


def test_majority_in_every_order():
    assert majority([True, True, False]) and majority([False, True, True]) and majority([True, False, True])
    assert not majority([True, False, False]) and not majority([False, False, True])
    with pytest.raises(OffsetError):
        majority([])


# --- trip-point search --------------------------------------------------------------------------

@pytest.mark.parametrize("case", SYN, ids=IDS)
def test_trip_search_finds_known_trip(case):
    t0 = case["vos_mv"] * 1e-3
    seen = []
    lo, hi = trip_search(lambda v: seen.append(v) or v > t0, t0 - 3e-3, t0 + 5e-3, 0.1e-3)
    assert lo <= t0 <= hi and hi - lo <= 0.1e-3 + 1e-15          # a sign or factor-2 slip is mV away
    assert len(seen) <= 8


@pytest.mark.parametrize("t0", [-0.025, 0.031])
def test_trip_search_grows_the_bracket_both_ways(t0):
    lo, hi = trip_search(lambda v: v > t0, -0.004, 0.004, 0.1e-3)
    assert lo <= t0 <= hi and hi - lo <= 0.1e-3 + 1e-15


def test_trip_search_decides_each_level_inside_the_bracket():
    t0 = 2.95e-3
    seen = []
    lo, hi = trip_search(lambda v: seen.append(v) or v > t0, -4e-3, 4e-3, 0.5e-3, levels=(-3e-3, 3e-3, -2e-3, 2e-3))
    assert lo <= t0 <= hi
    assert 3e-3 in seen or not (lo < 3e-3 < hi)
    assert not (lo < 3e-3 < hi) and not (lo < 2e-3 < hi)
    assert within(lo, hi, 3e-3) and not within(lo, hi, 2e-3)


def test_trip_search_refuses_a_swapped_sense_and_a_bad_bracket():
    with pytest.raises(OffsetError):
        trip_search(lambda v: v < 0.001, -0.004, 0.004, 0.1e-3)     # True below: no trip point
    with pytest.raises(OffsetError):
        trip_search(lambda v: v > 0, 0.004, -0.004, 0.1e-3)


def test_within_in_both_orders_and_undecided():
    assert within(-2.9e-3, -2.7e-3, 3e-3) and within(2.7e-3, 2.9e-3, 3e-3)
    assert not within(3.1e-3, 3.3e-3, 3e-3) and not within(-3.3e-3, -3.1e-3, 3e-3)
    with pytest.raises(OffsetError):
        within(2.8e-3, 3.2e-3, 3e-3)                           # the limit is not decided
    with pytest.raises(OffsetError):
        within(1e-3, -1e-3, 3e-3)


# --- the adder's attenuation ----------------------------------------------------------------------

def test_fit_attenuation_recovers_slope_and_intercepts():
    a, b = 0.1613, {8: -0.0827, 5: -0.0674}
    pts = [(x, a * x + b[g], g) for g in b for x in (0.50, 0.52, 0.55, 0.49)]
    got, inter, misfit = fit_attenuation(pts, 1e-6)
    assert abs(got - a) < 1e-9 and abs(inter[8] - b[8]) < 1e-9 and abs(inter[5] - b[5]) < 1e-9
    assert misfit < 1e-9


def test_fit_attenuation_refuses_a_bent_line_and_too_few_points():
    pts = [(x, 0.16 * x + (0.002 if x > 0.53 else 0.0), 8) for x in (0.50, 0.52, 0.54, 0.56)]
    with pytest.raises(OffsetError):
        fit_attenuation(pts, 0.5e-3)
    with pytest.raises(OffsetError):
        fit_attenuation([(0.5, 0.08, 8), (0.5, 0.08, 8)], 0.5e-3)


# --- one decision from its window ---------------------------------------------------------------

def window(up, fires_rising=True, vin=1.5e-3, vdd=1.8, twice=False, outp=None):
    """A synthetic half period: the clock fires at 2 ns (100 ps edge), the outputs swap at 3.2 ns
    (from the previous decision, the opposite), the plates differ by vin."""
    t = np.linspace(-8e-9, 20e-9, 2801)
    clk = np.clip((t - 1.95e-9) / 0.1e-9, 0, 1) * vdd
    if twice:
        clk = np.where(t > 9e-9, 0.0, clk) + np.clip((t - 12e-9) / 0.1e-9, 0, 1) * vdd
    if not fires_rising:
        clk = vdd - clk
    sw = np.clip((t - 3.2e-9) / 0.1e-9, 0, 1)
    p = (sw if up else 1 - sw) * vdd
    return {"time": t, "clk": clk, "op": p if outp is None else outp, "on": vdd - p,
            "a": 0.30 + vin + 0 * t, "b": 0.30 + 0 * t}


@pytest.mark.parametrize("up", [True, False])
@pytest.mark.parametrize("rising", [True, False])
def test_decode_decision_reads_sign_input_and_time(up, rising):
    w = window(up, rising)
    got, vin, t_fire, tdec = decode_decision(w, "clk", rising, "op", "on", "a", "b", 1.8, 19e-9)
    assert got == up
    assert abs(vin - 1.5e-3) < 1e-9                              # plus - minus, not swapped
    assert abs(t_fire - 2e-9) < 0.02e-9
    assert abs(tdec - 1.25e-9) < 0.05e-9                         # clock 50% to the outputs' crossing


@pytest.mark.parametrize("up", [True, False])
def test_decode_decision_with_outp_alone(up):
    w = window(up, False)
    got, vin, _, tdec = decode_decision(w, "clk", False, "op", None, "a", "b", 1.8, 19e-9)
    assert got == up and abs(vin - 1.5e-3) < 1e-9 and abs(tdec - 1.25e-9) < 0.05e-9
    w["op"] = 0.9 + 0 * w["op"]                                  # OUTP not a logic level
    with pytest.raises(OffsetError):
        decode_decision(w, "clk", False, "op", None, "a", "b", 1.8, 19e-9)


def test_decode_decision_refuses_bad_windows():
    with pytest.raises(OffsetError):                             # the clock never fires
        w = window(True)
        w["clk"] = 0 * w["clk"]
        decode_decision(w, "clk", True, "op", "on", "a", "b", 1.8, 19e-9)
    with pytest.raises(OffsetError):                             # outputs not complementary
        w = window(True, outp=0.9 + 0 * np.linspace(0, 1, 2801))
        decode_decision(w, "clk", True, "op", "on", "a", "b", 1.8, 19e-9)
    with pytest.raises(OffsetError):                             # the clock fires twice
        decode_decision(window(True, twice=True), "clk", True, "op", "on", "a", "b", 1.8, 19e-9)


def test_slowest_picks_the_worse_in_both_orders():
    assert slowest([1.2e-9, 1.9e-9]) == 1.9e-9
    assert slowest([1.9e-9, 1.2e-9]) == 1.9e-9
    assert slowest([math.nan, 1.4e-9]) == 1.4e-9
    with pytest.raises(OffsetError):
        slowest([math.nan, math.nan])


def test_missing_truncated_and_garbled_output_fail():
    with pytest.raises(OffsetError):
        read_table(os.path.join(CASES, "offset_no_such_file.txt"), 10)
    with pytest.raises(OffsetError):
        read_table(os.path.join(CASES, "offset_truncated.txt"), 10)
    with pytest.raises(OffsetError):
        read_table(os.path.join(CASES, "offset_garbled.txt"), 10)


# --- netlists -------------------------------------------------------------------------------------

NET = open(os.path.join(CASES, "offset_netlist.spice")).read()


def test_ports_bodies_and_instances_by_name():
    assert subckt_ports(NET, "cell_a") == ["IN", "OUT", "EN", "VDD", "VSS"]      # xschem's header
    assert subckt_ports(NET, "top") == ["A", "B", "EN", "VDD", "VSS"]             # continued header
    body = subckt_body(NET, "top")
    assert len(body) == 2 and body[0].lower().startswith("x1")
    name, cell, nets = instance_nets(body[0], lambda c: subckt_ports(NET, c))
    assert (name, cell) == ("x1", "cell_a") and nets["OUT"] == "mid" and nets["IN"] == "A"
    line = instance_line("x9", "cell_a", subckt_ports(NET, "cell_a"),
                         {"in": "p", "OUT": "q", "En": "e", "vdd": "vdd", "VSS": "0"})
    assert line == "x9 p q e vdd 0 cell_a"


def test_netlist_helpers_refuse_missing_parts():
    with pytest.raises(OffsetError):
        subckt_ports(NET, "no_such_cell")
    with pytest.raises(OffsetError):
        instance_nets("x1 a b cell_a", lambda c: subckt_ports(NET, c))          # too few nets
    with pytest.raises(OffsetError):
        instance_line("x9", "cell_a", subckt_ports(NET, "cell_a"), {"in": "p"})


# --- the session ----------------------------------------------------------------------------------

RC = """* session test: x drives an RC; a pulse stands in for the comparator's clock
vx x 0 dc 0 external
rx x y 1k
cy y 0 1p
vc c 0 pulse(0 1 49n 0.1n 0.1n 2n 50n)
.save v(y) v(c)
.tran 0.1n 600n 0 1n
.end
"""


def session(tmp_path, text=RC, sources=None):
    deck = tmp_path / "s.sp"
    deck.write_text(text)
    return Session(str(deck), sources or {"vx": 0.0}, ["y", "c"], lambda k: 47e-9 + 50e-9 * k,
                   20e-9, 29.4e-9, 0.2e-9, str(tmp_path / "s.log"))


def test_session_feeds_each_decision_back(tmp_path):
    s = session(tmp_path)
    seen = []

    def program(ctl):
        w = ctl.decide({"vx": 0.5})
        for k in range(1, 6):
            # the node that decision k - 1 saw decides the next value: a feedback loop
            seen.append(round(float(w["y"][-1]), 3))
            w = ctl.decide({"vx": 0.1 * k if w["y"][-1] > 0.2 else 0.7})
        seen.append(round(float(w["y"][-1]), 3))
        return "done"
    assert s.run(program, 600e-9) == "done"
    assert seen == [0.5, 0.1, 0.7, 0.3, 0.4, 0.5]


def test_session_reports_a_program_error_and_an_unknown_source(tmp_path):
    def bad(ctl):
        ctl.decide({"vx": 0.1})
        raise OffsetError("the program's own error")
    with pytest.raises(OffsetError, match="program's own error"):
        session(tmp_path).run(bad, 600e-9)


def test_session_refuses_an_external_source_with_a_dc_value(tmp_path):
    with pytest.raises(OffsetError, match="dc 0"):
        session(tmp_path, RC.replace("dc 0 external", "dc 0.9 external")).run(lambda ctl: ctl.decide({"vx": 0.1}), 600e-9)


def test_session_fails_when_the_transient_ends_first(tmp_path):
    def long(ctl):
        while True:
            ctl.decide({"vx": 0.1})
    with pytest.raises(OffsetError, match="ended"):
        session(tmp_path, RC.replace("600n", "300n")).run(long, 300e-9)


def test_bench_exits_nonzero_without_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_OFFSET_LIMIT_MV="3", SIGNOFF_OFFSET_STRETCH_MV="2", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "missing.spice"), SIGNOFF_NETLIST=str(tmp_path / "missing2.spice"),
               SIGNOFF_VDD="1.8")
    for bench in ("trim.py", "cal.py"):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", bench)], env=env,
                           capture_output=True, text=True)
        assert r.returncode != 0
        assert "offset_ok" not in r.stdout and "cycles" not in r.stdout


def test_merge_parallel_joins_fingers_in_either_order_and_keeps_the_rest():
    text = "\n".join([
        ".subckt c A B VGND VNB VPB VPWR Y",
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        "X4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=2",
        "X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=2",
        ".ends"])
    out, before, after = merge_parallel(text)
    lines = out.splitlines()
    assert (before, after) == (6, 5)
    assert "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=2" in lines
    assert not any(ln.startswith("X1 ") for ln in lines)
    assert sum(ln.startswith(("X2 ", "X3 ", "X4 ", "X5 ")) for ln in lines) == 4   # other gate, size, or m given
    assert lines[0].startswith(".subckt") and lines[-1] == ".ends"


@pytest.mark.parametrize("lo", [0.004820000000000001, -0.00253, 0.0])
def test_trip_search_stops_at_the_resolution_whatever_the_rounding(lo):
    """A bracket four resolutions wide takes two halvings; at lo = 4.82 mV the floating-point
    width after them is a hair above 1 mV, which made a third decision (found in the trim bench's
    settings proof): the count must not depend on where the bracket lies."""
    calls = []

    def decide(x):
        calls.append(x)
        return x > lo + 3.5e-3           # a trip point in the top quarter: the low end moves up

    a, b = trip_search(decide, lo, lo + 4e-3, 1e-3)
    assert b - a == pytest.approx(1e-3)
    assert len(calls) == 2 + 1          # two halvings, then the one end no decision had confirmed
