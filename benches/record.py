"""Post script of the sine and dc decks: turns the seven output bits that the deck wrote
(bits.txt, ngspice wrdata with one time column) into a record of output codes, one a sample,
read 20 ns after each sampling instant (47 ns + 50 ns n; DOUT is valid from 5 ns after the instant
until the next), and measures it with meas/sndr.py. The deck's parameters come from the deck as
run (run.sp, the last .param of a name wins, as in ngspice), its power figures from its log.
Prints for a sine: sndr_db, ideal_db (the ideal loop at the same bin, phase and amplitude,
replaying the deck's exact start: zero states from sample n_start, the first whose transfer follows
the integrators' reset, design review FC-2), overload, bubbles, power_mw; for a dc input:
mean_level, conversion_error_pct, bubbles, and for specification row 7 model_mean_level and
agreement_pct = 100 |model_mean_level - mean_level| (% of full scale): the real-number model at the
same DC input over the same samples (zero states from n_start, as the ideal loop's replay), with
parameters from its own block runs at the dc run's corner (benches/model.py, model_mean_level).

power_mw (design review FC-7) is the signed sum of the mean power that each source delivers into
the IP over the record (VDD, VREFP, VREFN, VCMO, VCMI, IBIAS: a source that takes power back counts
negative), plus an estimate of the calibration logic's power, which the deck does not simulate (its
outputs are bench sources there): LOGIC_MW below. The run fails if VDD's power is not positive
(a sign slip in the deck's measurement) or a source's figure is missing.
Exits non-zero, saying why, when a file or a figure is missing or garbled.
"""

import importlib.util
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
# The calibration logic after CAL_DONE, an estimate (not simulated in the sine deck): 65 flip-flops
# (rtl/ambrez_cal.sv: 2 + 14 + 8 + 14 + 28 of them, clock not gated) clocked at 10 MHz, each
# 0.041 pJ of internal energy a clock cycle (sky130_fd_sc_hd__dfrtp_1, CLK pin, tt Liberty: 0.016
# rising + 0.025 falling) plus its 1.8 fF clock pin at 1.8 V (5.8 fJ): 30 uW; the same again for the
# clock tree and the idle gates, so 0.06 mW.
LOGIC_MW = 0.06
SOURCES = ("p_vdd_w", "p_vrp_w", "p_vrn_w", "p_vco_w", "p_vci_w", "p_ib_w")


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


def model_side(folder, dc_fraction, corner, samples, lead, path_b_first):
    """Row 7's model side: benches/model.py's model_mean_level (its own block runs at this corner)."""
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    try:
        return bench.model_mean_level(folder, dc_fraction, corner, samples, lead, path_b_first)
    except Exception as error:          # every failure of the model's side fails the row, with its reason
        fail(f"the model's side of row 7 failed: {error}")


def read_run(folder, header=""):
    """(parameters, codes, bubbles) of a finished run of the sine or dc deck in folder: the deck as
    run (run.sp, after the header's text where the deck includes its header), its output bits
    (bits.txt) read 20 ns after each recorded sampling instant."""
    deck, bits, log = folder / "run.sp", folder / "bits.txt", folder / "run.log"
    for path in (deck, bits, log):
        if not path.is_file():
            fail(f"{path} is missing: the deck did not run to its end")
    p = params(header + "\n" + deck.read_text())
    for name in ("record", "n0", "vdd", "n_start"):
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
    return p, codes, bubbles


def lead_of(p):
    """Samples from the deck's start (zero states, n_start) to its first recorded sample (n0)."""
    lead = int(p["n0"]) - int(p["n_start"])
    if lead < 0:
        fail(f"the first recorded sample n0 = {int(p['n0'])} comes before the start n_start = {int(p['n_start'])}")
    return lead


def source_watts(log):
    """{measure: watts} of the power that each source delivers into the IP, from the run's log;
    fails when one is missing or VDD's is not positive (a sign slip, design review FC-7)."""
    text = log.read_text(errors="replace")
    watts = {}
    for name in SOURCES:
        found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            fail(f"{log} has no {name}: its measure failed")
        watts[name] = float(found[-1])
    if watts["p_vdd_w"] <= 0:
        fail(f"VDD delivers {watts['p_vdd_w']:.4g} W: a supply that takes power is a sign slip")
    return watts


def write_record(path, codes, tone_bin, source):
    path.write_text(f"# ambrez output record, written by benches/record.py from {source}\n"
                    f"# fs_hz {FS:.0f}\n# samples {len(codes)}\n# tone_bin {tone_bin}\n"
                    + "\n".join(str(int(c)) for c in codes) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    p, codes, bubbles = read_run(folder)
    print(f"bubbles = {bubbles}")
    print(f"samples = {len(codes)}")
    if "tone_bin" in p:
        tone_bin = int(p["tone_bin"])
        record = folder / "record.txt"
        write_record(record, codes, tone_bin, "the sine deck's run")
        codes_read, header = sndr.read_record(record)
        value = sndr.sndr_db(codes_read, header["tone_bin"])
        over, longest = sndr.overload(codes_read)
        ideal = loop.replay(len(codes), tone_bin, p.get("amplitude_dbfs", -3.0), p.get("tone_phase", 0.0), lead_of(p))
        print(f"sndr_db = {value:.3f}")
        print(f"ideal_db = {sndr.sndr_db(ideal, tone_bin):.3f}")
        print(f"overload = {int(over)}")
        print(f"longest_extreme_run = {longest}")
        watts = source_watts(folder / "run.log")
        analog = 1e3 * sum(watts.values())
        for name in SOURCES:
            print(f"note: {name[2:-2]} delivers {1e3 * watts[name]:+.4f} mW")
        print(f"power_ip_mw = {analog:.4f}")
        print(f"note: power_mw adds {LOGIC_MW} mW, an estimate of the calibration logic (not simulated here)")
        print(f"power_mw = {analog + LOGIC_MW:.4f}")
    elif "dc_fraction" in p:
        levels = (2.0 * codes - 7.0) / 7.0
        mean = float(np.mean(levels))
        print(f"mean_level = {mean:.5f}")
        print(f"conversion_error_pct = {100 * abs(mean - p['dc_fraction']):.4f}")
        lead = lead_of(p)
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            fail("SIGNOFF_CORNER is not set: the model's side of row 7 needs the run's corner")
        model_mean, notes = model_side(folder, p["dc_fraction"], corner, len(codes), lead, int(p["n_start"]) % 2 == 1)
        for line in notes:
            print("# model: " + line)
        print(f"model_mean_level = {model_mean:.5f}")
        print(f"agreement_pct = {100 * abs(model_mean - mean):.4f}")
    else:
        fail("the deck sets neither tone_bin nor dc_fraction")


if __name__ == "__main__":
    main()
