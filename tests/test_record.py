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
    (folder / "run.sp").write_text(f"* test\n.param vdd=1.8\n.param record={len(codes)} n_start={n0 - 2} n0={n0}\n"
                                   f"{deck_params}\n")
    (folder / "run.log").write_text(POWER_LOG)


# mean power each source delivers: VDD 1 mW, VREFP 0.2 mW, VREFN takes 0.05 mW back, the rest small
POWER_LOG = ("p_vdd_w = 1.0e-3\np_vrp_w = 2.0e-4\np_vrn_w = -5.0e-5\np_vco_w = 1.0e-5\n"
             "p_vci_w = -2.0e-6\np_ib_w = 6.0e-6\n")


def run_post_with_model(folder, monkeypatch, capsys, model_mean):
    """record.py in this process, its model side (benches/model.py's block runs and model, which
    need the kit and the cells) replaced by a known mean level: the transistor side and the
    agreement's arithmetic are what is tested here."""
    sys.path.insert(0, str(ROOT / "benches"))
    import record
    seen = {}

    def model_side(folder, dc_fraction, corner, samples, lead, path_b_first):
        seen.update(dc_fraction=dc_fraction, corner=corner, samples=samples, lead=lead, path_b_first=path_b_first)
        return model_mean, ["a stand-in for the model"]
    monkeypatch.setattr(record, "model_side", model_side)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    record.main()
    return capsys.readouterr().out, seen


def test_dc_mean_level_and_error(tmp_path, monkeypatch, capsys):
    codes = [5, 6] * 20                        # levels 3/7 and 5/7: mean 4/7
    write_run(tmp_path, codes, ".param dc_fraction=0.5")
    out, seen = run_post_with_model(tmp_path, monkeypatch, capsys, 0.55)
    assert "mean_level = 0.57143" in out
    assert f"conversion_error_pct = {100 * abs(4 / 7 - 0.5):.4f}" in out
    assert "bubbles = 0" in out
    # row 7: the model over the same 40 samples, 2 instants after its start from zero states
    assert seen == {"dc_fraction": 0.5, "corner": "tt", "samples": 40, "lead": 2, "path_b_first": False}
    assert "model_mean_level = 0.55000" in out
    assert f"agreement_pct = {100 * abs(4 / 7 - 0.55):.4f}" in out


def test_dc_agreement_is_a_magnitude_either_way(tmp_path, monkeypatch, capsys):
    """The model above or below the transistors gives the same agreement figure, never a negative one."""
    write_run(tmp_path, [5, 6] * 20, ".param dc_fraction=0.5")
    above, _ = run_post_with_model(tmp_path, monkeypatch, capsys, 4 / 7 + 0.003)
    below, _ = run_post_with_model(tmp_path, monkeypatch, capsys, 4 / 7 - 0.003)
    assert figure(above, "agreement_pct") == pytest.approx(0.3, abs=1e-4)
    assert figure(below, "agreement_pct") == pytest.approx(0.3, abs=1e-4)


def test_dc_negative_input_is_not_read_as_positive(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, [1, 2] * 20, ".param dc_fraction=-0.5")   # levels -5/7, -3/7: mean -4/7
    out, seen = run_post_with_model(tmp_path, monkeypatch, capsys, -0.5)
    assert "mean_level = -0.57143" in out
    assert seen["dc_fraction"] == -0.5


def test_dc_model_side_without_corner_fails(tmp_path):
    write_run(tmp_path, [4] * 10, ".param dc_fraction=0")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "SIGNOFF_CORNER" in done.stderr


def test_dc_model_side_that_cannot_run_fails(tmp_path):
    """A dc run folder with no cells.spice (the deck's cells): the model's block runs can't run, and
    the post script fails saying so, after printing the transistors' figures."""
    write_run(tmp_path, [4] * 10, ".param dc_fraction=0")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "record.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "model's side of row 7 failed" in done.stderr
    assert "mean_level = 0.14286" in done.stdout and "agreement_pct" not in done.stdout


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
    (tmp_path / "run.sp").write_text("* test\n.param vdd=1.8\n.param record=20 n_start=8 n0=10\n.param dc_fraction=0\n")
    done = run_post(tmp_path)
    assert done.returncode != 0 and "before the last sample" in done.stderr


SINE = ".param amplitude_dbfs=-3\n.param tone_bin=7 tone_phase=0.392699"


def sine_codes(lead=2):
    from meas import loop
    return list(loop.replay(512, 7, -3.0, 0.392699, lead))


def figure(stdout, name):
    for line in stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed:\n{stdout}")


def test_sine_ideal_replays_the_deck_start(tmp_path):
    """A record made by the ideal loop from the deck's start reads as the ideal figure; the ideal
    loop run from the record's first sample instead (the first cut's reference) differs."""
    from meas import loop, sndr
    write_run(tmp_path, sine_codes(), SINE)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "sndr_db") == pytest.approx(figure(done.stdout, "ideal_db"), abs=1e-3)
    wrong = sndr.sndr_db(loop.run(loop.sine(512, 7, -3.0, 0.392699)), 7)
    assert abs(figure(done.stdout, "ideal_db") - wrong) > 1.0


def test_sine_power_is_the_signed_sum_plus_the_logic_estimate(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import record
    write_run(tmp_path, sine_codes(), SINE)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    ip = 1.0 + 0.2 - 0.05 + 0.01 - 0.002 + 0.006
    assert figure(done.stdout, "power_ip_mw") == pytest.approx(ip, abs=1e-4)
    assert figure(done.stdout, "power_mw") == pytest.approx(ip + record.LOGIC_MW, abs=1e-4)


def test_sine_power_with_vdd_sign_swapped_fails(tmp_path):
    write_run(tmp_path, sine_codes(), SINE)
    (tmp_path / "run.log").write_text(POWER_LOG.replace("p_vdd_w = 1.0e-3", "p_vdd_w = -1.0e-3"))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "sign slip" in done.stderr
    assert "power_mw" not in done.stdout


def test_sine_power_with_a_source_missing_fails(tmp_path):
    write_run(tmp_path, sine_codes(), SINE)
    (tmp_path / "run.log").write_text(POWER_LOG.replace("p_vrn_w = -5.0e-5\n", ""))
    done = run_post(tmp_path)
    assert done.returncode != 0 and "no p_vrn_w" in done.stderr
