"""Tests of the real-number model (model/ambrez_model.sv, run by model/run_model.py in Icarus) and of
the model bench's reading of its block runs (benches/model.py, step_figures)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
from meas import loop, sndr  # noqa: E402
import run_model  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return run_model.compile_model(tmp_path_factory.mktemp("model"))


def test_ideal_model_is_the_ideal_loop(vvp, tmp_path):
    """Infinite gain, no noise, matched units, no offsets: meas/loop.py's SNDR on the same tone (2^14
    samples, bin 359, -3 dBFS) to 0.1 dB; and in fact its every code."""
    codes, record, clips = run_model.run(run_model.ideal_parameters(), tmp_path, 2 ** 14, tone_bin=359,
                                         amplitude_dbfs=-3.0, vvp=vvp)
    ideal = loop.run(loop.sine(2 ** 14, 359, -3.0))
    read, header = sndr.read_record(record)            # the reader of the transistor records
    assert sndr.sndr_db(read, header["tone_bin"]) == pytest.approx(sndr.sndr_db(ideal, 359), abs=0.1)
    assert np.array_equal(codes, ideal)
    assert clips == {"clipped_int1": 0, "clipped_res2": 0}


def test_ideal_model_at_dc_replays_the_loop_from_a_late_start(vvp, tmp_path):
    """A DC input, recorded from the third instant after reset (the dc deck's lead of 2)."""
    # A DC input makes a limit cycle whose sums come back to a threshold again and again (at 0.5 the
    # second sample's is exactly 4/7): the model's sum over seven units and the loop's one sum round
    # apart, a near tie goes the other way and the sequences part (here after about 200 samples).
    # Their means, which row 7 compares, stay within 0.2% of full scale.
    codes, _, _ = run_model.run(run_model.ideal_parameters(), tmp_path, 256, dc=0.4321, lead=2, vvp=vvp)
    ideal = loop.run(np.full(258, 0.4321))[2:]
    assert np.array_equal(codes[:150], ideal[:150])
    mean = lambda c: np.mean((2.0 * c - 7.0) / 7.0)
    assert mean(codes) == pytest.approx(mean(ideal), abs=0.002)
    assert mean(codes) == pytest.approx(0.4321, abs=0.01)


def test_path_b_first_swaps_the_paths(vvp, tmp_path):
    """With path B's units 5% larger, starting on path B is the same as starting on path A with the
    units swapped."""
    p = run_model.ideal_parameters()
    q = dict(p)
    for k in range(7):
        p["cs_b_%d" % k] = 1.05
        q["cs_a_%d" % k] = 1.05
    a, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, path_b_first=True, vvp=vvp, name="a")
    b, _, _ = run_model.run(q, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="b")
    c, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="c")
    assert np.array_equal(a, b) and not np.array_equal(a, c)


# Each non-ideality, set far past the design's, must move the record: a parameter that the model
# reads and then ignores is caught. 4096 samples, bin 89 (odd, in band); the ideal loop gives 41.4 dB.
# int1's errors reach the band directly and cost more than 1 dB each; res2's are shaped by int1's
# (1 - z^-1) and, even this gross, cost tenths of a dB to a few dB, so for those the record must
# change and the figure must not rise.
DEGRADED = {
    "a1": (3.0, 1.0),            # int1's gain: leaky integrator, the NTF's DC zero moves out
    "tau1": (25e-9, 1.0),        # int1's loop: 1.6 time constants in the 40 ns
    "sr1": (3e6, 1.0),           # int1's slew: 0.12 V in the 40 ns (steps are up to 0.5 V)
    "swing1": (0.05, 1.0),       # int1 clips at 50 mV
    "noise1": (0.03, 1.0),       # 30 mV rms at the input: about 29 dB SNR in band
    "cs_b_3": (0.5, 1.0),        # path B's unit 3 at half its value: a DAC error
    "a2": (0.3, 0.0),
    "tau2": (40e-9, 0.0),
    "sr2": (1e6, 0.0),
    "swing2": (0.002, 0.0),
    "noise2": (0.05, 0.0),
    "cr_a": (0.8, 0.0),
    "ci_b": (1.3, 0.0),
}


@pytest.mark.parametrize("name", sorted(DEGRADED))
def test_each_non_ideality_moves_the_record(vvp, tmp_path, name):
    value, least_db = DEGRADED[name]
    p = run_model.ideal_parameters()
    base, _, _ = run_model.run(p, tmp_path, 4096, tone_bin=89, amplitude_dbfs=-3.0, vvp=vvp, name="base")
    p[name] = value
    worse, _, clips = run_model.run(p, tmp_path, 4096, tone_bin=89, amplitude_dbfs=-3.0, vvp=vvp, name="worse")
    assert np.mean(worse != base) > 0.05
    assert sndr.sndr_db(base, 89) - sndr.sndr_db(worse, 89) > least_db
    if name.startswith("swing"):
        assert clips["clipped_int1" if name == "swing1" else "clipped_res2"] > 0


def test_comparator_offsets_and_noise_are_read(vvp, tmp_path):
    """A 0.3 VR offset on comparator 3 (the zero threshold) shifts the codes; comparator noise of
    0.1 VR changes them; both through atten and vr (0.18 V and 0.06 V at the comparator here)."""
    p = run_model.ideal_parameters()
    base, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="base")
    p["os_3"] = 0.18
    off, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="off")
    q = run_model.ideal_parameters()
    q["ncmp"] = 0.06
    noisy, _, _ = run_model.run(q, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="noisy")
    assert np.sum(off != base) > 50 and np.sum(noisy != base) > 50


def test_the_same_seeds_give_the_same_record(vvp, tmp_path):
    p = run_model.ideal_parameters()
    p["noise1"] = 0.01
    a, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="a")
    b, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="b")
    p["seed1"] = 99
    c, _, _ = run_model.run(p, tmp_path, 1024, tone_bin=23, amplitude_dbfs=-3.0, vvp=vvp, name="c")
    assert np.array_equal(a, b) and not np.array_equal(a, c)


@pytest.mark.parametrize("name, words", [("model_truncated.txt", "cut short"), ("model_garbled.txt", "not an output code")])
def test_bad_model_records_fail_with_a_reason(name, words):
    with pytest.raises(sndr.RecordError, match=words):
        sndr.read_record(CASES / name)
    with pytest.raises(run_model.ModelError, match=words):
        run_model.read_codes(CASES / name)


@pytest.mark.parametrize("name, words", [("model_params_missing.txt", "parameters in"),
                                         ("model_params_garbled.txt", "garbled parameter line")])
def test_bad_parameter_files_stop_the_model(vvp, tmp_path, name, words):
    """The model runs on no default: a missing or garbled parameter stops it."""
    import subprocess
    done = subprocess.run(["vvp", "-n", str(vvp), "+params=%s" % (CASES / name), "+record=%s" % (tmp_path / "r.txt"),
                           "+samples=64", "+tone_bin=3", "+amplitude_dbfs=-3"], capture_output=True, text=True)
    assert words in done.stdout + done.stderr
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert not (tmp_path / "r.txt").exists() or not (tmp_path / "r.txt").read_text().strip()


def test_run_refuses_a_missing_or_unknown_parameter(tmp_path):
    p = run_model.ideal_parameters()
    del p["tau2"]
    with pytest.raises(run_model.ModelError, match="missing"):
        run_model.run(p, tmp_path, 64, tone_bin=3, amplitude_dbfs=-3.0)
    p = run_model.ideal_parameters()
    p["tau3"] = 1e-9
    with pytest.raises(run_model.ModelError, match="unknown"):
        run_model.run(p, tmp_path, 64, tone_bin=3, amplitude_dbfs=-3.0)
    p = run_model.ideal_parameters()
    p["a1"] = float("nan")
    with pytest.raises(run_model.ModelError, match="not a finite"):
        run_model.run(p, tmp_path, 64, tone_bin=3, amplitude_dbfs=-3.0)


# ---------------------------------------------------------------------------------------------
# benches/model.py: the OTA's slew, time constant and swing read from its code-step transient

def synthetic_steps(tau, sr, swing, unit):
    """u1(t) for the bench's code steps, each step a slewing-then-settling response (the model's own
    law) of the ideal step, clipped at +-swing; unit is one unit's step (with its sign)."""
    import model as bench
    t = np.arange(0, bench.T_FIRST + (len(bench.CODES) - 1) * bench.T_STEP, 0.05e-9)
    u = np.zeros_like(t)
    level = 0.0
    for i in range(1, len(bench.CODES)):
        t0 = bench.T_FIRST + (i - 1) * bench.T_STEP
        target = level + (bench.CODES[i] - bench.CODES[i - 1]) * unit
        sel = t >= t0
        for j in np.nonzero(sel)[0]:
            dt = t[j] - t0
            step = target - level
            mag = abs(step)
            if mag <= sr * tau:
                v = target - step * math.exp(-dt / tau)
            else:
                t1 = mag / sr - tau
                v = level + math.copysign(sr * dt, step) if dt <= t1 else target - math.copysign(sr * tau, step) * math.exp(-(dt - t1) / tau)
            u[j] = max(-swing, min(swing, v))
        level = max(-swing, min(swing, target))
    return t, u


@pytest.mark.parametrize("sign", [1, -1])
def test_step_figures_read_a_known_slew_tau_and_swing(sign):
    import model as bench
    unit = sign * 2 * 0.6 / 7
    t, u = synthetic_steps(tau=2.5e-9, sr=100e6, swing=0.9, unit=unit)
    fig = bench.step_figures(t, u)
    assert fig["tau_step_s"] == pytest.approx(2.5e-9, rel=0.05)
    assert fig["slew_v_per_s"] == pytest.approx(100e6, rel=0.05)
    assert fig["clipped"] and fig["swing_v"] == pytest.approx(0.9, rel=1e-3)


def test_step_figures_say_when_the_big_step_did_not_clip():
    import model as bench
    t, u = synthetic_steps(tau=2.0e-9, sr=150e6, swing=5.0, unit=-2 * 0.6 / 7)
    fig = bench.step_figures(t, u)
    assert not fig["clipped"] and fig["swing_v"] == pytest.approx(1.2, rel=1e-3)


def test_step_figures_refuse_a_dead_integrator():
    import model as bench
    t = np.arange(0, 200e-9, 0.05e-9)
    with pytest.raises(bench.BenchError, match="one-unit step"):
        bench.step_figures(t, np.zeros_like(t))


def test_a_record_must_say_whether_it_is_a_sine_or_a_dc_input(tmp_path):
    head = "# fs_hz 20000000\n# samples 2\n"
    for extra in ("", "# tone_bin 1\n# dc_fraction 0.5\n"):
        (tmp_path / "r.txt").write_text(head + extra + "3\n4\n")
        with pytest.raises(sndr.RecordError, match="neither or both"):
            sndr.read_codes(tmp_path / "r.txt")
    (tmp_path / "r.txt").write_text(head + "# dc_fraction -0.5\n1\n2\n")
    codes, header = sndr.read_codes(tmp_path / "r.txt")
    assert list(codes) == [1, 2] and header["dc_fraction"] == -0.5
    with pytest.raises(sndr.RecordError, match="no 'tone_bin'"):
        sndr.read_record(tmp_path / "r.txt")
