"""Post script of the sine and dc decks: turns the seven output bits that the deck wrote
(bits.txt, ngspice wrdata with one time column) into a record of output codes, one a sample,
read 20 ns after each sampling instant (47 ns + 50 ns n; DOUT is valid from 5 ns after the instant
until the next), and measures it with meas/sndr.py. The deck's parameters come from the deck as
run (run.sp, the last .param of a name wins, as in ngspice), its power figures from its log.
Prints for a sine: sndr_db, ideal_db (the ideal loop at the same bin, phase and amplitude),
overload, bubbles, power_mw; for a dc input: mean_level, conversion_error_pct, bubbles.
Exits non-zero, saying why, when a file or a figure is missing or garbled.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import loop, sndr  # noqa: E402

FS = 20e6
FIRST_INSTANT = 47e-9
READ_AFTER = 20e-9


def fail(text):
    print(f"error: record.py: {text}", file=sys.stderr)
    sys.exit(2)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def params(deck):
    """The deck's plain numeric .param values by lower-case name (expressions in braces are skipped)."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck):
        for name, number, prefix in re.findall(r"(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)[a-zA-Z]*(?=\s|$)", line):
            found[name.lower()] = float(number) * SCALE.get(prefix.lower(), 1.0)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = folder / "run.sp"
    bits = folder / "bits.txt"
    log = folder / "run.log"
    for path in (deck, bits, log):
        if not path.is_file():
            fail(f"{path} is missing: the deck did not run to its end")
    p = params(deck.read_text())
    for name in ("record", "n0", "vdd"):
        if name not in p:
            fail(f"the deck sets no plain .param {name}")
    try:
        data = np.loadtxt(bits)
    except ValueError as error:
        fail(f"{bits} is garbled ({error})")
    if data.ndim != 2 or data.shape[1] != 8:
        fail(f"{bits} has {data.shape} values: expected a time column and seven bits")
    time = data[:, 0]
    n = int(p["n0"]) + np.arange(int(p["record"]))
    when = FIRST_INSTANT + 50e-9 * n + READ_AFTER
    if when[-1] > time[-1]:
        fail(f"the run ends at {time[-1]:.4g} s, before the last sample at {when[-1]:.4g} s")
    high = np.array([np.interp(when, time, data[:, 1 + k]) > p["vdd"] / 2 for k in range(7)])
    codes = high.sum(axis=0)
    # a thermometer code has no 0 above a 1 (bit k is comparator k, k = 0 the lowest threshold)
    bubbles = int(np.sum(np.any(high[1:] & ~high[:-1], axis=0)))
    print(f"bubbles = {bubbles}")
    print(f"samples = {len(codes)}")
    if "tone_bin" in p:
        tone_bin = int(p["tone_bin"])
        record = folder / "record.txt"
        record.write_text("# ambrez output record, written by benches/record.py from the sine deck's run\n"
                          f"# fs_hz {FS:.0f}\n# samples {len(codes)}\n# tone_bin {tone_bin}\n"
                          + "\n".join(str(int(c)) for c in codes) + "\n")
        codes_read, header = sndr.read_record(record)
        value = sndr.sndr_db(codes_read, header["tone_bin"])
        over, longest = sndr.overload(codes_read)
        ideal = loop.run(loop.sine(len(codes), tone_bin, p.get("amplitude_dbfs", -3.0), p.get("tone_phase", 0.0)))
        print(f"sndr_db = {value:.3f}")
        print(f"ideal_db = {sndr.sndr_db(ideal, tone_bin):.3f}")
        print(f"overload = {int(over)}")
        print(f"longest_extreme_run = {longest}")
        text = log.read_text(errors="replace")
        watts = {}
        for name in ("p_vdd_w", "p_vrp_w", "p_vrn_w", "p_vco_w", "p_vci_w", "p_ib_w"):
            found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
            if not found:
                fail(f"{log} has no {name}: its measure failed")
            watts[name] = float(found[-1])
        # a source that absorbs power is not counted as saving any
        print(f"power_mw = {1e3 * sum(max(0.0, w) for w in watts.values()):.4f}")
    elif "dc_fraction" in p:
        levels = (2.0 * codes - 7.0) / 7.0
        mean = float(np.mean(levels))
        print(f"mean_level = {mean:.5f}")
        print(f"conversion_error_pct = {100 * abs(mean - p['dc_fraction']):.4f}")
    else:
        fail("the deck sets neither tone_bin nor dc_fraction")


if __name__ == "__main__":
    main()
