"""Tests of the SNDR measurement (meas/sndr.py) and of the ideal loop it is checked against."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import loop, sndr  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("target_db", [30.0, 40.0, 50.0])
def test_synthetic_sine_of_known_sndr(target_db):
    """A sine plus white noise: in-band noise is sigma^2 / 8 (1.25 MHz of 10 MHz), so the SNDR is known.
    Within 0.5 dB: a factor of 2 in power (3 dB) or a noise bin counted as signal is caught."""
    n, tone_bin, amplitude = 16384, 359, 0.7
    sigma = np.sqrt((amplitude ** 2 / 2) / 10 ** (target_db / 10) * 8)
    rng = np.random.default_rng(7)
    x = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(n) / n) + rng.normal(0, sigma, n)
    assert sndr.sndr_of_levels(x, tone_bin) == pytest.approx(target_db, abs=0.5)


def test_out_of_band_noise_is_not_counted():
    """Noise above the band edge must not lower the figure (the band is 1.25 MHz, not fs/2)."""
    n, tone_bin = 4096, 41
    k = np.arange(n)
    clean = 0.5 * np.sin(2 * np.pi * tone_bin * k / n)
    loud = clean + 0.3 * np.sin(2 * np.pi * 1500 * k / n)          # 7.3 MHz, far out of band
    near = clean + 0.001 * np.sin(2 * np.pi * 200 * k / n)         # bin 200 = 0.98 MHz, in band
    assert sndr.sndr_of_levels(loud, tone_bin) > 200
    assert sndr.sndr_of_levels(near, tone_bin) == pytest.approx(20 * np.log10(0.5 / 0.001), abs=0.01)


def test_ideal_loop_meets_its_analysis():
    """The plan's ideal SQNR at -3 dBFS and OSR 8 is about 42 dB (2^14 samples)."""
    codes = loop.run(loop.sine(2 ** 14, 359, -3.0))
    assert sndr.sndr_db(codes, 359) == pytest.approx(42.0, abs=0.5)
    assert not sndr.overload(codes)[0]


def test_working_record_reads_right():
    codes, header = sndr.read_record(CASES / "loop_ok.txt")
    assert header["samples"] == 1024 and header["tone_bin"] == 23
    assert sndr.sndr_db(codes, 23) > 38
    assert sndr.overload(codes) == (False, 1)


def test_swapped_dac_sign_is_far_below_and_overloaded():
    codes, header = sndr.read_record(CASES / "swapped_dac.txt")
    assert sndr.sndr_db(codes, header["tone_bin"]) < 10
    assert sndr.overload(codes)[0]


@pytest.mark.parametrize("name, words", [("truncated.txt", "cut short"), ("garbled.txt", "not an output code"),
                                         ("no_such_record.txt", "cannot read")])
def test_bad_records_fail_with_a_reason(name, words):
    with pytest.raises(sndr.RecordError, match=words):
        sndr.read_record(CASES / name)


def test_command_line_fails_on_a_bad_record(capsys):
    assert sndr.main([str(CASES / "truncated.txt")]) == 2
    assert "cut short" in capsys.readouterr().err
    assert sndr.main([str(CASES / "loop_ok.txt")]) == 0
    assert "sndr_db = " in capsys.readouterr().out


def test_overload_picks_the_longest_extreme_run_in_either_order():
    assert sndr.overload([7] * 9 + [3] * 5 + [0] * 2) == (True, 9)
    assert sndr.overload([0] * 2 + [3] * 5 + [7] * 9) == (True, 9)
    assert sndr.overload([0, 7, 0, 7] * 5) == (False, 1)


def _noisy_sine(n, tone_bin, amplitude, target_db, seed):
    sigma = np.sqrt((amplitude ** 2 / 2) / 10 ** (target_db / 10) * 8)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(n) / n + 0.3 * seed) + rng.normal(0, sigma, n)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pooled_sndr_sums_noise_of_unequal_records_in_either_order(order):
    """Two records of one amplitude at 30 and 40 dB: pooled, the noise powers add (10 + 1 parts of
    the 40 dB record's), so 10 log10(2 / 1.1) + 30 = 32.6 dB, not the mean of the dB (35) nor the
    better one; the order of the records does not matter."""
    n, tone_bin, amplitude = 16384, 359, 0.7
    recs = [(_noisy_sine(n, tone_bin, amplitude, 30.0, 3), tone_bin),
            (_noisy_sine(n, tone_bin, amplitude, 40.0, 4), tone_bin)]
    pooled = sndr.pooled_sndr_of_levels([recs[i] for i in order])
    assert pooled == pytest.approx(30 + 10 * np.log10(2 / 1.1), abs=0.3)


def test_pooled_sndr_of_one_record_is_its_own():
    codes = loop.run(loop.sine(512, 7, -3.0, 0.392699))
    assert sndr.pooled_sndr_db([(codes, 7)]) == pytest.approx(sndr.sndr_db(codes, 7), abs=1e-9)


def test_pooled_sndr_of_no_record_fails():
    with pytest.raises(sndr.RecordError):
        sndr.pooled_sndr_db([])
