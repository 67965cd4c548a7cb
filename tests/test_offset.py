"""Tests of meas/offset.py and of the trim bench's handling of ngspice's output."""
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from meas.offset import (OffsetError, bisect, grid_search, majority, noisy_votes,  # noqa: E402
                         read_table, sar_search, slowest)

CASES = os.path.join(ROOT, "tests", "cases")
SYN = json.load(open(os.path.join(CASES, "offset_synthetic.json")))["cases"]


def trip(vos, step, code, half):
    return vos - (code - 8 - half / 2) * step


@pytest.mark.parametrize("case", SYN, ids=lambda c: "vos%+g_s%g" % (c["vos_mv"], c["step_mv"]))
def test_bisect_finds_known_offset(case):
    vos = case["vos_mv"] * 1e-3
    got = bisect(lambda v: v > vos, -0.1, 0.1, 20)
    assert abs(got - vos) < 1e-6          # a factor 2 or a sign error is 13 mV away


@pytest.mark.parametrize("case", SYN, ids=lambda c: "vos%+g_s%g" % (c["vos_mv"], c["step_mv"]))
def test_grid_search_finds_trip_and_step(case):
    vos, s = case["vos_mv"] * 1e-3, case["step_mv"] * 1e-3
    codes = [8, 0, 15]
    decide = lambda items: [x > trip(vos, s, codes[q], 0) for q, x in items]
    (t8, t0, t15), dis = grid_search(decide, [(-0.15, 0.15)] * 3, points=7, passes=4)
    assert dis == 0
    assert abs(t8 - vos) < 0.1e-3
    assert abs((t0 - t15) / 15 - s) < 0.02e-3   # step from trip(0) - trip(15): sign and scale


@pytest.mark.parametrize("case", SYN, ids=lambda c: "vos%+g_s%g" % (c["vos_mv"], c["step_mv"]))
def test_sar_search_reaches_code_and_centred_residual(case):
    vos, s = case["vos_mv"] * 1e-3, case["step_mv"] * 1e-3
    votes = lambda code, n: [0 > trip(vos, s, code, 1)] * n     # OUTP high at shorted inputs
    code, trace = sar_search(votes, bits=4, votes=3)
    assert code == case["expected_code"]
    assert [t for t, v in trace][0] == 8                        # MSB first, from zero
    resid = trip(vos, s, code, 0)
    if 0 < code < 15:
        assert abs(resid) <= s / 2 + 1e-12                     # HALF centres the residual


def test_sar_search_with_noise_is_seeded_and_mostly_right():
    vos, s, sigma = 2.0e-3, 5.0e-3, 0.5e-3
    out = []
    for seed in (1, 1, 2):
        rng = np.random.default_rng(seed)
        votes = lambda code, n: noisy_votes(trip(vos, s, code, 1), sigma, rng, n)
        out.append(sar_search(votes)[0])
    assert out[0] == out[1]                                     # fixed seed, same search
    assert all(c in (7, 8) for c in out)


def test_majority_in_every_order():
    assert majority([True, True, False]) and majority([False, True, True]) and majority([True, False, True])
    assert not majority([True, False, False]) and not majority([False, False, True])
    with pytest.raises(OffsetError):
        majority([])


def test_slowest_picks_the_worse_in_both_orders():
    assert slowest([1.2e-9, 1.9e-9]) == 1.9e-9
    assert slowest([1.9e-9, 1.2e-9]) == 1.9e-9
    assert slowest([math.nan, 1.4e-9]) == 1.4e-9
    with pytest.raises(OffsetError):
        slowest([math.nan, math.nan])


def test_bisect_refuses_an_unbracketed_trip():
    with pytest.raises(OffsetError):
        bisect(lambda v: v > 0.2, -0.1, 0.1, 10)
    with pytest.raises(OffsetError):
        bisect(lambda v: v < 0.0, -0.1, 0.1, 10)              # swapped sense


def test_missing_truncated_and_garbled_output_fail():
    with pytest.raises(OffsetError):
        read_table(os.path.join(CASES, "offset_no_such_file.txt"), 10)
    with pytest.raises(OffsetError):
        read_table(os.path.join(CASES, "offset_truncated.txt"), 10)
    with pytest.raises(OffsetError):
        read_table(os.path.join(CASES, "offset_garbled.txt"), 10)


def test_bench_fails_on_missing_ngspice_output(tmp_path, monkeypatch):
    import trim
    for k, v in {"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "c.spice"),
                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(k, v)
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "c.spice").write_text("* cells\n")
    bench = trim.Bench()
    # ngspice "succeeds" but writes no data: the run must fail, not decide
    monkeypatch.setattr(trim.subprocess, "run", lambda *a, **k: subprocess.CompletedProcess(a, 0))
    with pytest.raises(OffsetError, match="cannot read|no data"):
        bench.run([{"x": 0.0, "code": 8, "half": 0, "cal": 0}], "t")


def test_bench_exits_nonzero_without_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_OFFSET_LIMIT_MV="3", SIGNOFF_OFFSET_STRETCH_MV="2", SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_HEADER=str(tmp_path / "missing.spice"), SIGNOFF_NETLIST=str(tmp_path / "missing2.spice"),
               SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py")], env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "missing" in r.stderr
    assert "offset_ok" not in r.stdout


@pytest.mark.parametrize("case", SYN, ids=lambda c: "vos%+g_s%g" % (c["vos_mv"], c["step_mv"]))
def test_bisect_many_finds_trips_side_by_side(case):
    from meas.offset import bisect_many
    vos, s = case["vos_mv"] * 1e-3, case["step_mv"] * 1e-3
    codes = [8, 0, 15]
    calls = []
    def decide(items):
        calls.append(len(items))
        return [x > trip(vos, s, codes[q], 0) for q, x in items]
    t8, t0, t15 = bisect_many(decide, [(-0.05, 0.05), (-0.02, 0.2), (-0.2, 0.02)], [14, 10, 10])
    assert len(calls) == 14 and calls[0] == 3 and calls[-1] == 1
    assert abs(t8 - vos) < 0.01e-3
    assert abs((t0 - t15) / 15 - s) < 0.02e-3


def test_bisect_many_refuses_a_trip_outside():
    from meas.offset import bisect_many
    with pytest.raises(OffsetError):
        bisect_many(lambda items: [x > 0.3 for q, x in items], [(-0.1, 0.1)], 8)
