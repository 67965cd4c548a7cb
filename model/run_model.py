"""The real-number model's driver: writes its parameter file, compiles ambrez_model.sv with its
testbench in Icarus (iverilog -g2012), runs it (vvp) over a sine or a DC input, and reads back the
record of output codes with meas/sndr.py's reader, the one that reads the transistor records.

    params = ideal_parameters()                 # meas/loop.py's loop: infinite gain, no noise, ...
    codes, record = run(params, folder, samples=2**14, tone_bin=359, amplitude_dbfs=-3.0)

The parameters are a dict of the names that ambrez_model.sv reads (indexed ones as cs_a_0 ...);
run() writes all of them and the model stops on any missing, unknown or repeated name. Any
failure (a tool missing, a compile or run error, a record cut short) raises ModelError.
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
from meas import sndr  # noqa: E402

SOURCES = [HERE / "ambrez_model.sv", HERE / "ambrez_model_tb.sv"]
SCALARS = ["vr", "t_settle", "ci1", "cp1", "a1", "tau1", "sr1", "swing1", "noise1",
           "cr_a", "cr_b", "ci_a", "ci_b", "cp2", "a2", "tau2", "sr2", "swing2", "noise2", "ncmp"]
INDEXED = ["cs_a", "cs_b", "atten", "wx", "wu1", "wu2", "wth", "os"]
SEEDS = ["seed1", "seed2", "seedc"]
NAMES = SCALARS + ["%s_%d" % (base, k) for base in INDEXED for k in range(7)] + SEEDS


class ModelError(RuntimeError):
    """The model could not be run or its record could not be read."""


def nominal_threshold(k):
    """Comparator k's threshold in units of VR: (k - 3) Delta, Delta = 2/7 (architecture, section 1)."""
    return (k - 3) * 2.0 / 7.0


def ideal_parameters(vr=0.6):
    """meas/loop.py's loop: matched unit capacitors, a gain and a bandwidth that leave no error a
    double can hold, no slew limit that a step reaches, no clipping, no offset, no noise."""
    p = {"vr": vr, "t_settle": 40e-9,
         "ci1": 7.0, "cp1": 0.0, "a1": 1e30, "tau1": 1e-15, "sr1": 1e30, "swing1": 1e30, "noise1": 0.0,
         "cr_a": 1.0, "cr_b": 1.0, "ci_a": 1.0, "ci_b": 1.0, "cp2": 0.0, "a2": 1e30, "tau2": 1e-15,
         "sr2": 1e30, "swing2": 1e30, "noise2": 0.0, "ncmp": 0.0, "seed1": 1, "seed2": 2, "seedc": 3}
    for k in range(7):
        p.update({"cs_a_%d" % k: 1.0, "cs_b_%d" % k: 1.0, "atten_%d" % k: 1.0, "wx_%d" % k: 1.0,
                  "wu1_%d" % k: 1.0, "wu2_%d" % k: 1.0, "wth_%d" % k: nominal_threshold(k), "os_%d" % k: 0.0})
    return p


def write_parameters(params, path, comments=()):
    missing = [n for n in NAMES if n not in params]
    extra = [n for n in params if n not in NAMES]
    if missing or extra:
        raise ModelError("parameters: missing %s, unknown %s" % (missing or "none", extra or "none"))
    for name in NAMES:
        value = params[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError("parameter %s = %r is not a finite number" % (name, value))
    lines = ["# ambrez_model parameters, written by model/run_model.py"] + ["# " + c for c in comments]
    for name in NAMES:
        base, _, index = name.rpartition("_")
        if name in SCALARS or name in SEEDS:
            base, index = name, "-1"
        lines.append("%s %s %.10g" % (base, index, params[name]))
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    """ambrez_model.vvp in folder, compiled from the sources (a second or less)."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        raise ModelError("Icarus Verilog (iverilog, vvp) is not on PATH")
    out = Path(folder) / "ambrez_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "ambrez_model_tb", "-o", str(out)]
                          + [str(s) for s in SOURCES], capture_output=True, text=True)
    if done.returncode != 0 or not out.is_file():
        raise ModelError("iverilog failed: %s" % (done.stderr.strip() or done.stdout.strip()))
    return out


def run(params, folder, samples, tone_bin=None, amplitude_dbfs=None, phase=0.0, dc=None, lead=0, name="model",
        comments=(), vvp=None, path_b_first=False):
    """Run the model from zero states, lead instants before the first of `samples` recorded ones
    (path A's transfer first, or path B's); returns (codes, record path,
    {'clipped_int1': n, 'clipped_res2': n})."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if (tone_bin is None) == (dc is None):
        raise ModelError("give a sine (tone_bin, amplitude_dbfs) or a DC input (dc), not both")
    par = folder / ("%s_params.txt" % name)
    rec = folder / ("%s_record.txt" % name)
    write_parameters(params, par, comments)
    vvp = vvp or compile_model(folder)
    args = ["vvp", "-n", str(vvp), "+params=%s" % par, "+record=%s" % rec, "+samples=%d" % samples,
            "+lead=%d" % lead] + ["+path_b_first"] * bool(path_b_first)
    if tone_bin is not None:
        args += ["+tone_bin=%d" % tone_bin, "+amplitude_dbfs=%.6f" % amplitude_dbfs, "+phase=%.9f" % phase]
    else:
        args += ["+dc=%.9f" % dc]
    if rec.exists():
        rec.unlink()
    done = subprocess.run(args, capture_output=True, text=True)
    (folder / ("%s_vvp.log" % name)).write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error|vvp error)\b|\berror:", text):
        raise ModelError("the model's run failed: %s" % text.strip()[-400:])
    counts = {}
    for key in ("clipped_int1", "clipped_res2"):
        found = [line.split()[1] for line in done.stdout.splitlines() if line.startswith(key + " ")]
        if len(found) != 1:
            raise ModelError("the model's run printed no %s" % key)
        counts[key] = int(found[0])
    codes, header = read_codes(rec)
    if len(codes) != samples:
        raise ModelError("%s holds %d codes, %d wanted" % (rec, len(codes), samples))
    return codes, rec, counts


def read_codes(path):
    """Codes and header of a record, sine or DC (meas/sndr.py's reader)."""
    try:
        return sndr.read_codes(path)
    except sndr.RecordError as error:
        raise ModelError(str(error)) from None


if __name__ == "__main__":
    # a quick look: the ideal model's SNDR at -3 dBFS over 2^14 samples, beside meas/loop.py's
    import numpy as np
    from meas import loop
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model")
    codes, rec, counts = run(ideal_parameters(), folder, 2 ** 14, tone_bin=359, amplitude_dbfs=-3.0, name="ideal")
    print("model_ideal_sndr_db = %.3f" % sndr.sndr_db(codes, 359))
    print("loop_sndr_db = %.3f" % sndr.sndr_db(loop.run(loop.sine(2 ** 14, 359, -3.0)), 359))
    print("codes_differ = %d" % int(np.sum(codes != loop.run(loop.sine(2 ** 14, 359, -3.0)))))
