"""Tests of benches/cal.py's own parts that run without a simulator: the residual search's number of
decisions, the decision record and the side-by-side comparison of two runs (the proof of its settings,
design review CR-5)."""
import importlib.util
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.offset import trip_search, within  # noqa: E402

_spec = importlib.util.spec_from_file_location("cal_bench", os.path.join(ROOT, "benches", "cal.py"))
cal = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cal)


# --- the residual search: three decisions for a trip point within +-SPAN ----------------------

@pytest.mark.parametrize("k", range(7))
@pytest.mark.parametrize("a", [1 / 6.2, 0.1543, 0.1621])
@pytest.mark.parametrize("trip_mv", [-3.7, -2.5, -0.2, 0.0, 0.3, 1.75, 2.999, 3.6])
def test_search_takes_three_decisions_and_brackets_whole_millivolts(k, a, trip_mv):
    xk = (k - 3) * cal.DELTA
    x_trip = xk + trip_mv * 1e-3 / a
    calls = []

    def dec(x):
        calls.append(x)
        return x > x_trip

    lo, hi = trip_search(dec, xk - cal.SPAN / a, xk + cal.SPAN / a, cal.RESOLUTION / a)
    # 8 mV to 1 mV: no fourth halving from rounding; beyond +-3 mV the outer end is confirmed too
    assert len(calls) == (3 if abs(trip_mv) < 3 else 4)
    r_lo, r_hi = a * (lo - xk) * 1e3, a * (hi - xk) * 1e3
    assert r_lo <= trip_mv <= r_hi
    assert abs(r_hi - r_lo - 1.0) < 1e-6
    assert abs(r_lo - round(r_lo)) < 1e-6        # ends on whole millivolts: +-3 mV is an end
    ok = within(r_lo * 1e-3, r_hi * 1e-3, 3e-3)
    assert ok == (abs(trip_mv) <= 3.0)


# --- the decision record and the comparison of two runs ---------------------------------------

def _row(n, phase, x, ups, vins):
    return [n, cal.T_SAMPLE0 + n * cal.HALF_PERIOD, phase, x] + [v for k in range(7) for v in (ups[k], vins[k])]


def _run(folder, figs, rows):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "command.log"), "w") as f:
        f.write("note: a synthetic run\n")
        for k, v in figs.items():
            f.write(f"{k} = {v}\n")
    cal.write_log(os.path.join(folder, "decisions.csv"), rows)


FIGS = dict({f"code{k}": 8 for k in range(7)}, **{f"residual{k}_mv": 0.5 for k in range(7)},
            residual_max_mv=0.5, codes_ok=1, cpu_s=100.0, cycles=30,
            **{f"trip{k}_fine_mv": 0.4 for k in range(7)})


def _rows(vin_shift=0.0, flip_at=None):
    rows = []
    for n in range(10):
        ups = [0, 0, 0, 1, 1, 1, 1]
        if flip_at == n:
            ups[3] = 0
        rows.append(_row(n, "cal" if n < 6 else "res", 0.0 if n < 6 else 1e-3 * n,
                         ups, [1e-3 * k + vin_shift for k in range(7)]))
    return rows


def test_compare_alike_runs(tmp_path):
    _run(tmp_path / "a", FIGS, _rows())
    _run(tmp_path / "b", dict(FIGS, trip2_fine_mv=0.45, cpu_s=200.0), _rows(vin_shift=20e-6))
    lines, worst, first = cal.compare(tmp_path / "a", tmp_path / "b")
    assert first is None
    assert abs(worst - 0.05) < 1e-9
    text = "\n".join(lines)
    assert "10 of 10 / 10" in text and "0.00 uV" in text
    assert "cal 0.0200 mV" in text


def test_compare_finds_the_first_changed_decision(tmp_path):
    _run(tmp_path / "a", FIGS, _rows())
    _run(tmp_path / "b", FIGS, _rows(flip_at=7))
    _, _, first = cal.compare(tmp_path / "a", tmp_path / "b")
    assert first == 7


def test_compare_a_missing_figure_is_no_pass(tmp_path):
    _run(tmp_path / "a", FIGS, _rows())
    figs = dict(FIGS)
    figs.pop("trip4_fine_mv")
    _run(tmp_path / "b", figs, _rows())
    _, worst, _ = cal.compare(tmp_path / "a", tmp_path / "b")
    assert math.isinf(worst)


def test_read_run_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(cal.BenchError):
        cal.read_run(tmp_path / "nothing")
    _run(tmp_path / "a", FIGS, _rows())
    os.remove(tmp_path / "a" / "decisions.csv")
    with pytest.raises(cal.BenchError):
        cal.read_run(tmp_path / "a")
    _run(tmp_path / "b", FIGS, _rows())
    with open(tmp_path / "b" / "decisions.csv", "a") as f:
        f.write("11,1e-6,res,garbled\n")
    with pytest.raises(cal.BenchError):
        cal.read_run(tmp_path / "b")
    figs = dict(FIGS)
    figs.pop("code3")
    _run(tmp_path / "c", figs, _rows())
    with pytest.raises(cal.BenchError):
        cal.read_run(tmp_path / "c")


def test_compare_lets_the_proofs_bisections_part(tmp_path):
    """Past the bench's own decisions, two runs' fine bisections may part (their trip points on either
    side of an input): that is no changed decision of the bench, and the fine trip points judge it."""
    rows_a = _rows() + [_row(10, "fine", 2e-3, [0, 0, 0, 1, 1, 1, 1], [0.0] * 7)]
    rows_b = _rows() + [_row(10, "fine", 2e-3, [0, 0, 0, 0, 1, 1, 1], [0.0] * 7)]
    _run(tmp_path / "a", FIGS, rows_a)
    _run(tmp_path / "b", FIGS, rows_b)
    lines, worst, first = cal.compare(tmp_path / "a", tmp_path / "b")
    assert first is None
    assert "part at half period 10" in "\n".join(lines)
