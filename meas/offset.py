"""Trip-point search and the calibration's successive-approximation rule, for the trim bench.

A decision is True when the comparator says "above": OUTP high. Every search here looks
for the input where the decisions go from False (below) to True (above).
"""
import math

import numpy as np


class OffsetError(RuntimeError):
    """A search or a simulation output that cannot give a figure."""


def bisect(decide, lo, hi, steps):
    """Trip point of decide() between lo and hi, by plain bisection.

    decide(v) -> bool must be False at lo and True at hi (checked). Returns the middle of the
    last bracket, so the error is at most (hi - lo) / 2**(steps + 1).
    """
    if not lo < hi:
        raise OffsetError("bisect: lo %g is not below hi %g" % (lo, hi))
    if decide(lo) or not decide(hi):
        raise OffsetError("bisect: trip point not inside [%g, %g]" % (lo, hi))
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def grid_points(lo, hi, points):
    """The points inside (lo, hi) at which one pass of grid_search decides."""
    return list(np.linspace(lo, hi, points + 2)[1:-1])


def grid_narrow(lo, hi, xs, ds):
    """One pass of a parallel bisection: decisions ds at the sorted inputs xs inside (lo, hi).

    Returns the new bracket (lo, hi) between the last False below the first True. Decisions
    that are not monotonic (noise, a marginal decision) are counted, not hidden: the second
    value returned is the number of True decisions below a False one.
    """
    if len(xs) != len(ds) or not len(xs):
        raise OffsetError("grid_narrow: %d inputs for %d decisions" % (len(xs), len(ds)))
    allx = [lo] + list(xs) + [hi]
    alld = [False] + [bool(d) for d in ds] + [True]
    first = alld.index(True)
    disorder = sum(1 for k in range(first, len(alld)) if not alld[k])
    return (allx[first - 1], allx[first]), disorder


def grid_search(decide_many, brackets, points, passes):
    """Trip points of several comparators (or codes) at once.

    decide_many(list of (target, value)) -> list of bools, one simulation for the whole list.
    brackets: [(lo, hi), ...], each must hold its trip point (checked at its ends in the first
    pass). Each pass divides every bracket by points + 1. Returns (trips, disorder).
    """
    br = [tuple(b) for b in brackets]
    ends = []
    for q, (lo, hi) in enumerate(br):
        ends += [(q, lo), (q, hi)]
    d = decide_many(ends)
    if len(d) != len(ends):
        raise OffsetError("grid_search: %d decisions for %d inputs" % (len(d), len(ends)))
    for q in range(len(br)):
        if d[2 * q] or not d[2 * q + 1]:
            raise OffsetError("grid_search: trip point of target %d not inside [%g, %g]" % (q, br[q][0], br[q][1]))
    disorder = 0
    for _ in range(passes):
        items = []
        for q, (lo, hi) in enumerate(br):
            items += [(q, x) for x in grid_points(lo, hi, points)]
        d = decide_many(items)
        if len(d) != len(items):
            raise OffsetError("grid_search: %d decisions for %d inputs" % (len(d), len(items)))
        for q, (lo, hi) in enumerate(br):
            sel = [k for k, it in enumerate(items) if it[0] == q]
            br[q], dis = grid_narrow(lo, hi, [items[k][1] for k in sel], [d[k] for k in sel])
            disorder += dis
    return [0.5 * (lo + hi) for lo, hi in br], disorder


def bisect_many(decide_many, brackets, steps):
    """Plain bisection of several trip points side by side, one decision each per round.

    decide_many(list of (target, value)) -> list of bools (one simulation a round). A target
    still open after its own number of steps (steps may be a list) keeps being decided no
    more. A trip point outside its bracket converges to an end, which is refused.
    Returns the middles of the last brackets.
    """
    steps = list(steps) if hasattr(steps, "__len__") else [steps] * len(brackets)
    br = [list(b) for b in brackets]
    for lo, hi in br:
        if not lo < hi:
            raise OffsetError("bisect_many: lo %g is not below hi %g" % (lo, hi))
    for r in range(max(steps)):
        items = [(q, 0.5 * (lo + hi)) for q, (lo, hi) in enumerate(br) if r < steps[q]]
        d = decide_many(items)
        if len(d) != len(items):
            raise OffsetError("bisect_many: %d decisions for %d inputs" % (len(d), len(items)))
        for (q, x), up in zip(items, d):
            if up:
                br[q][1] = x
            else:
                br[q][0] = x
    for q, (lo, hi) in enumerate(br):
        if lo == brackets[q][0] or hi == brackets[q][1]:
            raise OffsetError("bisect_many: trip point of target %d not inside [%g, %g]"
                              % (q, brackets[q][0], brackets[q][1]))
    return [0.5 * (lo + hi) for lo, hi in br]


def majority(votes):
    """True when more than half of the votes are True (three votes: two or three)."""
    if not len(votes):
        raise OffsetError("majority of no votes")
    return 2 * sum(1 for v in votes if v) > len(votes)


def sar_search(decide_votes, bits=4, votes=3):
    """The calibration logic's search, MSB first (architecture, section 5; DR-4).

    For each bit from the MSB: the bit is set on top of the bits already kept, and
    decide_votes(code, votes) returns the decisions made with that code (the logic samples
    them at edges t+1..t+3 after setting the bit at t). OUTP high by majority means the trip
    point is below zero, so the code is too high: the bit is cleared. Else it is kept.
    Returns the final code and the list of (trial code, votes).
    """
    code = 0
    trace = []
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        v = list(decide_votes(trial, votes))
        if len(v) != votes:
            raise OffsetError("sar_search: %d votes for code %d, %d wanted" % (len(v), trial, votes))
        trace.append((trial, v))
        if not majority(v):
            code = trial
    return code, trace


def noisy_votes(margin, sigma, rng, votes=3):
    """Decisions with input-referred noise: OUTP high when the noise exceeds the trip point.

    margin is the trip point (V) of the comparator at the code tried, at shorted inputs; the
    noise is Gaussian of sigma (V) from the seeded generator rng.
    """
    if not (math.isfinite(margin) and math.isfinite(sigma) and sigma >= 0):
        raise OffsetError("noisy_votes: margin %r, sigma %r" % (margin, sigma))
    return [bool(rng.normal(0.0, sigma) > margin) for _ in range(votes)]


def slowest(times):
    """The longest of several decision times, ignoring those not measured (nan); none fails."""
    ok = [t for t in times if math.isfinite(t)]
    if not ok:
        raise OffsetError("no decision time measured")
    return max(ok)


def read_table(path, columns):
    """Rows of a ngspice wrdata file with at least `columns` numeric columns.

    A missing, empty, short or non-numeric file raises OffsetError, never returns zeros.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise OffsetError("cannot read %s: %s" % (path, e))
    rows = []
    for n, line in enumerate(text.splitlines()):
        if not line.strip():
            continue
        try:
            vals = [float(v) for v in line.split()]
        except ValueError:
            raise OffsetError("%s line %d is not numeric: %r" % (path, n + 1, line[:60]))
        if len(vals) < columns or not all(math.isfinite(v) for v in vals):
            raise OffsetError("%s line %d: %d columns or a non-finite value, %d wanted" % (path, n + 1, len(vals), columns))
        rows.append(vals)
    if not rows:
        raise OffsetError("%s holds no data" % path)
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) < 0):
        raise OffsetError("%s: time is not increasing" % path)
    return a


def sample_at(table, times, column):
    """Values of one column at the given times (linear interpolation); times inside the record."""
    t = table[:, 0]
    times = np.asarray(times, dtype=float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise OffsetError("sample time outside the record (%g..%g s)" % (t[0], t[-1]))
    return np.interp(times, t, table[:, column])
