"""The ideal discrete-time loop of ambrez (plan section 1), one sample every half period.

    u1[n+1] = u1[n] + x[n] - y[n]          double-sampled integrator, I(z) = z^-1 / (1 - z^-1)
    u2[n+1] = u2[n-1] + u1[n]              double-sampled resonator, R(z) = z^-1 / (1 - z^-2)
    v[n]    = x[n] + u1[n] + u2[n]         passive adder, unity feedforward
    y[n]    = Q(v[n])                      7 comparators, levels (2k - 7)/7 in units of VR

so NTF = (1 - z^-1)^2 (1 + z^-1) and STF = 1. Signals are in units of VR (full scale +-1).
It serves to choose the sine bench's tone (design review DR-6) and to make test records; the
real-number model of the IP is model/, not this.
"""

import numpy as np

LEVELS = 8
THRESHOLDS = np.arange(-3, 4) * 2.0 / 7.0          # 0, +-Delta, +-2 Delta, +-3 Delta, Delta = 2/7 VR


def quantize(v):
    """Code k = number of thresholds below v (comparators high)."""
    return int(np.sum(v > THRESHOLDS))


def level(code):
    return (2.0 * code - 7.0) / 7.0


def run(x, dac_sign=1.0, offsets=None):
    """Codes 0..7 for the input samples x (units of VR). dac_sign = -1 inverts the feedback (a wiring
    slip), offsets adds a threshold offset to each comparator (units of VR at the adder)."""
    thresholds = THRESHOLDS + (np.zeros(7) if offsets is None else np.asarray(offsets))
    u1, u2_prev, u2 = 0.0, 0.0, 0.0
    codes = np.empty(len(x), dtype=int)
    for n, xn in enumerate(x):
        v = xn + u1 + u2
        k = int(np.sum(v > thresholds))
        codes[n] = k
        y = dac_sign * level(k)
        u1_next = u1 + xn - y
        u2_next = u2_prev + u1
        u2_prev, u2 = u2, u2_next
        u1 = u1_next
    return codes


def sine(samples, tone_bin, amplitude_dbfs=-3.0, phase=0.0, lead=0):
    """A coherent sine of tone_bin cycles in the record, at amplitude_dbfs of full scale (VR), with
    phase at the record's first sample; lead > 0 prepends that many samples of the same sine."""
    n = np.arange(-lead, samples)
    return 10 ** (amplitude_dbfs / 20.0) * np.sin(2 * np.pi * tone_bin * n / samples + phase)


def replay(samples, tone_bin, amplitude_dbfs=-3.0, phase=0.0, lead=0):
    """The record of a run that starts from zero states lead samples before its first recorded
    sample (the sine deck's start from reset, design review FC-2): codes of the last samples."""
    return run(sine(samples, tone_bin, amplitude_dbfs, phase, lead))[lead:]
