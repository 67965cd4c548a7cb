"""Tests of benches/numerics.py's listing (design review FC-1, FC-13): the decisions that differ
between a run at a setting and at it halved, or go against their own comparator input, from two
runs' bits and inputs of known answer; inputs of another shape, a missing input and bits that are
not bits must fail."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("numerics", ROOT / "benches" / "numerics.py")
numerics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(numerics)


def two_runs():
    """7 comparators, 4 samples: every decision with its input (high on a positive input), except
    that comparator 2 decides 1 on -0.2 mV at S and 0 on -0.3 mV halved at sample 1 (a tie that
    differs), and comparator 5 decides 0 on +1.5 mV at S at sample 3 (against its input)."""
    ms = np.tile(np.array([3, 2, 1, -1, -2, -3, -4])[:, None] * 1e-3, (1, 4))
    mh = ms + 0.05e-3
    ms[2, 1], mh[2, 1] = -0.2e-3, -0.3e-3
    ms[5, 3] = 1.5e-3
    hs, hh = ms > 0, mh > 0
    hs[2, 1] = True
    hs[5, 3] = False
    return hs, ms, hh, mh


def test_known_listing():
    rows, worst = numerics.listing(*two_runs())
    assert [(j, k, bs, bh) for j, k, bs, _, bh, _ in rows] == [(1, 2, True, False), (3, 5, False, False)]
    assert rows[0][3] == pytest.approx(-0.2e-3) and rows[0][5] == pytest.approx(-0.3e-3)
    assert rows[1][3] == pytest.approx(1.5e-3) and rows[1][5] == pytest.approx(-2.95e-3)
    assert worst == pytest.approx(1.5e-3)


def test_limit_leaves_out_small_against_but_not_differences():
    rows, worst = numerics.listing(*two_runs(), limit=2e-3)
    assert [(j, k) for j, k, *_ in rows] == [(1, 2)]
    assert worst == pytest.approx(1.5e-3)


def test_no_decision_against():
    ms = np.linspace(-3e-3, 3e-3, 14).reshape(7, 2)
    rows, worst = numerics.listing(ms > 0, ms, ms > 0, ms)
    assert rows == [] and worst == 0.0


def test_missing_input_fails():
    hs, ms, hh, mh = two_runs()
    mh[4, 2] = np.nan
    with pytest.raises(numerics.BenchError, match="missing"):
        numerics.listing(hs, ms, hh, mh)


def test_shapes_apart_fail():
    hs, ms, hh, mh = two_runs()
    with pytest.raises(numerics.BenchError, match="shapes"):
        numerics.listing(hs, ms, hh[:, :3], mh[:, :3])


def test_bits_that_are_not_bits_fail():
    hs, ms, hh, mh = two_runs()
    with pytest.raises(numerics.BenchError, match="not bits"):
        numerics.listing(hs.astype(float) * 1.8, ms, hh, mh)
