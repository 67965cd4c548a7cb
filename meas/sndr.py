"""SNDR of an ambrez output record: a coherent sine, bins up to the band edge, DC excluded.

A record is a text file of one output code (0..7, comparators high) a line, after a header that
states what the record should hold, so that a record cut short is caught:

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


def read_record(path):
    """(codes, header dict). Raises RecordError with the reason."""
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
    for key in ("fs_hz", "samples", "tone_bin"):
        if key not in header:
            raise RecordError(f"{path}: the header has no '{key}'")
    try:
        samples, tone_bin, fs_hz = int(header["samples"]), int(header["tone_bin"]), float(header["fs_hz"])
    except ValueError:
        raise RecordError(f"{path}: the header's samples, tone_bin or fs_hz is not a number") from None
    if len(codes) != samples:
        raise RecordError(f"{path}: {len(codes)} codes where the header says {samples}: the record is cut short or padded")
    if not 0 < tone_bin < samples // 2:
        raise RecordError(f"{path}: tone_bin {tone_bin} is outside the record's spectrum")
    return np.array(codes), {"samples": samples, "tone_bin": tone_bin, "fs_hz": fs_hz}


def sndr_db(codes, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR of a record of output codes (0..7): see sndr_of_levels."""
    return sndr_of_levels((2.0 * np.asarray(codes, dtype=float) - 7.0) / 7.0, tone_bin, fs_hz, band_hz)


def sndr_of_levels(levels, tone_bin, fs_hz=FS_HZ, band_hz=BAND_HZ):
    """SNDR over the bins 1..band (DC excluded), the tone's bin as signal, a coherent record
    (no window: the tone falls on one bin)."""
    levels = np.asarray(levels, dtype=float)
    n = len(levels)
    spectrum = np.abs(np.fft.rfft(levels)) ** 2
    edge = int(np.floor(band_hz / fs_hz * n))
    if not 0 < tone_bin <= edge:
        raise RecordError(f"tone bin {tone_bin} is not in the band (bins 1..{edge})")
    band = spectrum[1:edge + 1]
    signal = spectrum[tone_bin]
    noise = band.sum() - signal
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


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
