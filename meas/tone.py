"""Choose the sine bench's tone (design review DR-6, FC-2): a short coherent record leaves few
in-band bins, and the ideal loop's SNDR then moves by several dB with the tone's bin and phase and
the loop's start. This picks, from the ideal loop (meas/loop.py) replaying the bench's own start
(zero states `lead` samples before the first recorded one), the first odd bin and phase whose
SNDR lies within 0.3 dB of the loop's 2^14-sample figure, so that the transistor record judges the
circuit and not the tone. The choice is made before any transistor run of a record and never
again after one. Run: python3 -m meas.tone [SAMPLES [LEAD]]  (prints the choice; benches/sine.sp
holds it).
"""
import sys

import numpy as np

from meas import loop, sndr

LONG = 2 ** 14


def reference_db(amplitude_dbfs=-3.0):
    return sndr.sndr_db(loop.run(loop.sine(LONG, 359, amplitude_dbfs)), 359)


def choose(samples=512, amplitude_dbfs=-3.0, bins=range(7, 16, 2), phases=16, tolerance_db=0.3, lead=0):
    """(bin, phase, sndr_db, reference_db): the first odd bin, and phase in steps of 2 pi / phases, within
    tolerance of the long record's figure, for a run from zero states lead samples before the record."""
    ref = reference_db(amplitude_dbfs)
    for tone_bin in bins:
        for step in range(phases):
            phase = 2 * np.pi * step / phases
            value = sndr.sndr_db(loop.replay(samples, tone_bin, amplitude_dbfs, phase, lead), tone_bin)
            if abs(value - ref) <= tolerance_db:
                return tone_bin, phase, value, ref
    raise RuntimeError("no bin and phase within tolerance")


if __name__ == "__main__":
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 512
    lead = int(sys.argv[2]) if len(sys.argv) > 2 else 0
    tone_bin, phase, value, ref = choose(samples, lead=lead, bins=range(7, 2 * samples // 32, 2))
    print(f"tone_bin = {tone_bin}")
    print(f"phase_rad = {phase:.6f}")
    print(f"ideal_{samples}_lead{lead}_db = {value:.3f}")
    print(f"ideal_16384_db = {ref:.3f}")
