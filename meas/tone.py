"""Choose the sine bench's tone (design review DR-6): a 512-sample coherent record leaves 32
in-band bins, and the ideal loop's SNDR then moves by several dB with the tone's bin and phase.
This picks, from the ideal loop (meas/loop.py), the bin and phase whose 512-sample SNDR lies within
0.3 dB of the loop's 2^14-sample figure, so that the transistor record judges the circuit and not
the tone. Run: python3 -m meas.tone  (prints the choice; benches/sine.sp holds it).
"""

import numpy as np

from meas import loop, sndr

LONG = 2 ** 14


def reference_db(amplitude_dbfs=-3.0):
    return sndr.sndr_db(loop.run(loop.sine(LONG, 359, amplitude_dbfs)), 359)


def choose(samples=512, amplitude_dbfs=-3.0, bins=range(7, 16, 2), phases=16, tolerance_db=0.3):
    """(bin, phase, sndr_db, reference_db): the first odd bin, and phase in steps of 2 pi / phases, within
    tolerance of the long record's figure."""
    ref = reference_db(amplitude_dbfs)
    for tone_bin in bins:
        for step in range(phases):
            phase = 2 * np.pi * step / phases
            value = sndr.sndr_db(loop.run(loop.sine(samples, tone_bin, amplitude_dbfs, phase)), tone_bin)
            if abs(value - ref) <= tolerance_db:
                return tone_bin, phase, value, ref
    raise RuntimeError("no bin and phase within tolerance")


if __name__ == "__main__":
    tone_bin, phase, value, ref = choose()
    print(f"tone_bin = {tone_bin}")
    print(f"phase_rad = {phase:.6f}")
    print(f"ideal_512_db = {value:.3f}")
    print(f"ideal_16384_db = {ref:.3f}")
