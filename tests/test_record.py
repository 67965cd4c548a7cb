"""Tests of benches/record.py, the sine and dc decks' post script: reading the output bits at each
sample, and failing on a missing or garbled file."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "record.py")], env=env, capture_output=True, text=True)


def write_run(folder, codes, deck_params, n0=10, edge_late=False):
    """bits.txt as ngspice's wrdata writes it: time, then bits 0..6; code c sets bits 0..c-1 high
    from 2 ns after each instant 47 + 50 n ns until the next."""
    times, rows = [], []
    for n, code in enumerate(codes, start=n0):
        for dt in (2e-9, 49e-9):
            t = 47e-9 + 50e-9 * n + dt
            times.append(t)
            rows.append([1.8 if bit < code else 0.0 for bit in range(7)])
    data = np.column_stack([times, rows])
    np.savetxt(folder / "bits.txt", data)
    (folder / "run.sp").write_text(f"* test\n.param vdd=1.8\n.param record={len(codes)} n0={n0}\n{deck_params}\n")
    (folder / "run.log").write_text("p_vdd_w = -1e-3\n")


def test_dc_mean_level_and_error(tmp_path):
    codes = [5, 6] * 20                        # levels 3/7 and 5/7: mean 4/7
    write_run(tmp_path, codes, ".param dc_fraction=0.5")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "mean_level = 0.57143" in done.stdout
    assert f"conversion_error_pct = {100 * abs(4 / 7 - 0.5):.4f}" in done.stdout
    assert "bubbles = 0" in done.stdout


def test_dc_negative_input_is_not_read_as_positive(tmp_path):
    write_run(tmp_path, [1, 2] * 20, ".param dc_fraction=-0.5")   # levels -5/7, -3/7: mean -4/7
    done = run_post(tmp_path)
    assert "mean_level = -0.57143" in done.stdout


def test_missing_bits_fail(tmp_path):
    write_run(tmp_path, [4] * 10, ".param dc_fraction=0")
    (tmp_path / "bits.txt").unlink()
    done = run_post(tmp_path)
    assert done.returncode != 0 and "bits.txt is missing" in done.stderr


def test_garbled_bits_fail(tmp_path):
    write_run(tmp_path, [4] * 10, ".param dc_fraction=0")
    text = (tmp_path / "bits.txt").read_text().split("\n")
    text[3] = "1.0e-07 0.0 x"
    (tmp_path / "bits.txt").write_text("\n".join(text))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "garbled" in done.stderr


def test_run_cut_short_fails(tmp_path):
    write_run(tmp_path, [4] * 10, ".param dc_fraction=0")
    (tmp_path / "run.sp").write_text("* test\n.param vdd=1.8\n.param record=20 n0=10\n.param dc_fraction=0\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "before the last sample" in done.stderr
