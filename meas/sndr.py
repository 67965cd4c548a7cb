"""SNDR of an ambrez output record: a coherent sine, bins up to the band edge, DC excluded.

A record is a text file of one output code (0..7, comparators high) a line, after a header that
states what the record should hold, so that a record cut short is caught (a DC input's record, the
real-number model's at row 7, says dc_fraction F in place of tone_bin; read_codes reads both):

    # ambrez output record
    # fs_hz 20000000
    # samples 512
    # tone_bin 11
    3
    5
    ...

Usage: python3 -m meas.sndr RECORD [--band-hz 1.25e6]   prints sndr_db, overload and their parts.
"""

import argparse
import sys

import numpy as np

FS_HZ = 20e6
BAND_HZ = 1.25e6


class RecordError(ValueError):
    """The record can't be measured: missing, cut short, garbled or inconsistent."""


def read_codes(path):
    """(codes, header dict) of any record, a sine's or a DC input's: one code 0..7 a line, the header's
    fs_hz and samples, and its tone_bin (a sine) or dc_fraction (a DC input). Raises RecordError with
    the reason."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: cannot read the record ({error.strerror})") from None
    header, codes = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("#"):
            words = line[1:].split()
            if len(words) == 2:
                header[words[0]] = words[1]
            continue
        try:
            code = int(line)
        except ValueError:
            raise RecordError(f"{path}, line {number}: '{line[:40]}' is not an output code") from None
        if not 0 <= code <= 7:
            raise RecordError(f"{path}, line {number}: code {code} is outside 0..7")
        codes.append(code)
    for key in ("fs_hz", "samples"):
        if key not in header:
            raise RecordError(f"{path}: the header has no '{key}'")
    if ("tone_bin" in header) == ("dc_fraction" in header):
        raise RecordError(f"{path}: the header names neither or both of 'tone_bin' and 'dc_fraction'")
    try:
        out = {"samples": int(header["samples"]), "fs_hz": float(header["fs_hz"])}
        if "tone_bin" in header:
            out["tone_bin"] = int(header["tone_bin"])
        else:
            out["dc_fraction"] = float(header["dc_fraction"])
    except ValueError:
        raise RecordError(f"{path}: the header's samples, fs_hz, tone_bin or dc_fraction is not a number") from None
    if len(codes) != out["samples"]:
        raise RecordError(f"{path}: {len(codes)} codes where the header says {out['samples']}: the record is cut short or padded")
    return np.array(codes), out


def read_record(path):
    """(codes, header dict) of a sine's record. Raises RecordError with the reason."""
    codes, header = read_codes(path)
    if "tone_bin" not in header:
        raise RecordError(f"{path}: the header has no 'tone_bin'")
    samples, tone_bin = header["samples"], header["tone_bin"]
    if not 0 < tone_bin < samples // 2:
        raise RecordError(f"{path}: tone_bin {tone_bin} is outside the record's spectrum")
    return codes, header


def sndr_db(codes, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR of a record of output codes (0..7): see sndr_of_levels."""
    return sndr_of_levels((2.0 * np.asarray(codes, dtype=float) - 7.0) / 7.0, tone_bin, fs_hz, band_hz)


def band_powers(levels, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """(signal, noise) of a coherent record (no window: the tone falls on one bin): the tone's
    bin, and the rest of the bins 1..band (DC excluded), each as the mean square per sample."""
    levels = np.asarray(levels, dtype=float)
    n = len(levels)
    spectrum = np.abs(np.fft.rfft(levels)) ** 2
    edge = int(np.floor(band_hz / fs_hz * n))
    if not 0 < tone_bin <= edge:
        raise RecordError(f"tone bin {tone_bin} is not in the band (bins 1..{edge})")
    band = spectrum[1:edge + 1]
    signal = spectrum[tone_bin]
    return signal / n ** 2, (band.sum() - signal) / n ** 2


def sndr_of_levels(levels, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR over the bins 1..band (DC excluded), the tone's bin as signal, a coherent record."""
    signal, noise = band_powers(levels, tone_bin, fs_hz, band_hz)
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def pooled_sndr_of_levels(records, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR of several records of one tone's amplitude, their signal and in-band noise each summed
    over the records (design review CR-2: two 512-sample records from two start states give 1024
    samples' statistics). records: [(levels, tone_bin), ...]."""
    if not records:
        raise RecordError("no record to pool")
    signal = noise = 0.0
    for levels, tone_bin in records:
        s, n = band_powers(levels, tone_bin, fs_hz, band_hz)
        signal, noise = signal + s, noise + n
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def pooled_sndr_db(records, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """pooled_sndr_of_levels of records of output codes (0..7): [(codes, tone_bin), ...]."""
    return pooled_sndr_of_levels([((2.0 * np.asarray(c, dtype=float) - 7.0) / 7.0, b) for c, b in records],
                                 fs_hz, band_hz)


def overload(codes, run_length=8):
    """True when an extreme code (0 or 7) holds for run_length samples or more: the loop has lost
    control (at -3 dBFS the working loop leaves the extremes within a few samples)."""
    longest, current, last = 0, 0, None
    for code in codes:
        current = current + 1 if code == last and code in (0, 7) else (1 if code in (0, 7) else 0)
        last = code
        longest = max(longest, current)
    return longest >= run_length, longest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record")
    parser.add_argument("--band-hz", type=float, default=BAND_HZ)
    args = parser.parse_args(argv)
    try:
        codes, header = read_record(args.record)
        value = sndr_db(codes, header["tone_bin"], header["fs_hz"], args.band_hz)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    over, longest = overload(codes)
    print(f"sndr_db = {value:.3f}")
    print(f"overload = {int(over)}")
    print(f"longest_extreme_run = {longest}")
    print(f"samples = {len(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
