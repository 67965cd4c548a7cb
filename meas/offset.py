"""Trip-point searches, the calibration's successive-approximation rule, and the ngspice session
in which the trim and cal benches make them, for benches/trim.py and benches/cal.py.

A decision is True when the comparator says "above": OUTP high. Every search here looks for the
input where the decisions go from False (below) to True (above).

The searches need each decision before they choose the next input, and an ngspice run costs
seconds to start. So one run carries a whole measurement: `Session` runs a deck in ngspice's
shared library (libngspice, the same ngspice 45), and the bench's own sources (marked
`external` in the deck) take their values from the bench's program, which reads each decision
as it is made and sets the next inputs from it. The program is plain sequential code that calls
`decide(...)` once per half period; it runs in a thread of its own, in lockstep with the
transient.
"""
import ctypes
import ctypes.util
import math
import re
import threading
import time

import numpy as np


class OffsetError(RuntimeError):
    """A search or a simulation output that cannot give a figure."""


# ---------------------------------------------------------------------------------------------
# Searches and rules, on decisions however they are made.

def majority(votes):
    """True when more than half of the votes are True (three votes: two or three)."""
    if not len(votes):
        raise OffsetError("majority of no votes")
    return 2 * sum(1 for v in votes if v) > len(votes)


def sar_search(decide_votes, bits=4, votes=3):
    """The calibration logic's search, MSB first (architecture, section 5; DR-4).

    For each bit from the MSB: the bit is set on top of the bits already kept, and
    decide_votes(code, votes) returns the decisions made with that code (the logic samples
    them at edges t+1..t+3 after setting the bit at t); it may stop early once the votes given
    hold a majority of `votes` (two of three alike: the third cannot change the outcome). OUTP
    high by majority means the trip point is below zero, so the code is too high: the bit is
    cleared. Else it is kept. Returns the final code and the list of (trial code, votes).
    """
    code = 0
    trace = []
    for b in reversed(range(bits)):
        trial = code | (1 << b)
        v = list(decide_votes(trial, votes))
        ups = sum(1 for x in v if x)
        if len(v) > votes or (len(v) < votes and 2 * max(ups, len(v) - ups) <= votes):
            raise OffsetError("sar_search: %d votes for code %d, %d wanted" % (len(v), trial, votes))
        trace.append((trial, v))
        if not majority(v):
            code = trial
    return code, trace


def trip_search(decide, lo, hi, resolution, levels=(), grow=4):
    """Trip point of decide() (False below, True above) near [lo, hi], by bisection.

    The ends are not decided first: the bisection starts in the middle, and only an end that
    no decision has confirmed is decided at the end. If the trip point lies outside, the
    bracket grows outward (by its width, doubling, at most `grow` times) and the bisection
    goes on. Then every value in `levels` that still lies inside the bracket is decided, so
    that the side of each level is known from a decision, not from the bracket's middle.
    Returns (lo, hi): decide(lo) False and decide(hi) True, both from decisions, hi - lo at
    most `resolution` (or split by a level).
    """
    if not (lo < hi and resolution > 0):
        raise OffsetError("trip_search: bracket [%g, %g], resolution %g" % (lo, hi, resolution))
    known_lo = known_hi = False
    width = hi - lo
    # a bracket a power of two times the resolution wide halves down to the resolution itself, up
    # to rounding: the small margin keeps rounding from deciding whether one more decision is made
    stop = resolution * (1 + 1e-9)
    for _ in range(grow + 1):
        while hi - lo > stop:
            mid = 0.5 * (lo + hi)
            if decide(mid):
                hi, known_hi = mid, True
            else:
                lo, known_lo = mid, True
        if not known_lo:
            if decide(lo):                     # the trip point is below the bracket
                hi, known_hi = lo, True
                lo = lo - width
                width *= 2
                continue
            known_lo = True
        if not known_hi:
            if not decide(hi):                 # the trip point is above the bracket
                lo, known_lo = hi, True
                hi = hi + width
                width *= 2
                continue
            known_hi = True
        break
    if not (known_lo and known_hi):
        raise OffsetError("trip_search: no trip point within %d widenings of the bracket" % grow)
    for v in sorted(levels):
        if lo < v < hi:
            if decide(v):
                hi = v
            else:
                lo = v
    return lo, hi


def within(lo, hi, limit, tol=10e-6):
    """True when a trip point bracketed by decisions at lo and hi lies within +-limit.

    The bracket's ends are decisions, and a limit inside the bracket has been decided by the
    search (trip_search's levels), so the answer never rests on the bracket's middle. tol
    allows for a limit decided at an end that a later fit moved by a few microvolts."""
    if not lo <= hi:
        raise OffsetError("within: bracket %g .. %g is reversed" % (lo, hi))
    for v in (-limit, limit):
        if lo + tol < v < hi - tol:
            raise OffsetError("within: the limit %g lies inside the bracket %g .. %g, undecided" % (v, lo, hi))
    return lo >= -limit - tol and hi <= limit + tol


def fit_attenuation(points, tolerance):
    """The adder's transfer from the input x to the comparator's input, from decisions.

    points: (x, vin, group) for each decision, vin being the top-plate difference that the
    comparator saw as it fired and group the trim state (code, HALF) under which it was made.
    Fits vin = a x + b[group], one slope and an intercept per group, by least squares.
    Returns (a, {group: b}, worst misfit). A misfit above tolerance (V) means the transfer is
    not the straight line that the trip points rely on, and fails.
    """
    groups = sorted({g for _, _, g in points})
    if len(points) < len(groups) + 2:
        raise OffsetError("fit_attenuation: %d points for %d groups" % (len(points), len(groups)))
    A = np.zeros((len(points), 1 + len(groups)))
    y = np.zeros(len(points))
    for i, (x, v, g) in enumerate(points):
        A[i, 0] = x
        A[i, 1 + groups.index(g)] = 1.0
        y[i] = v
    span = max(x for x, _, _ in points) - min(x for x, _, _ in points)
    if not span > 0:
        raise OffsetError("fit_attenuation: every decision at one input")
    sol, *_ = np.linalg.lstsq(A, y, rcond=None)
    misfit = float(np.max(np.abs(A @ sol - y)))
    if misfit > tolerance:
        raise OffsetError("the comparator's input is not a straight line in x (%.3f mV off)" % (misfit * 1e3))
    return float(sol[0]), {g: float(sol[1 + k]) for k, g in enumerate(groups)}, misfit


def slowest(times):
    """The longest of several decision times, ignoring those not measured (nan); none fails."""
    ok = [t for t in times if math.isfinite(t)]
    if not ok:
        raise OffsetError("no decision time measured")
    return max(ok)


# ---------------------------------------------------------------------------------------------
# Reading what a simulation wrote.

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


def crossing(t, v, level, rising, after=-math.inf):
    """First time after `after` at which v crosses level in the given sense (interpolated), or nan."""
    t = np.asarray(t)
    v = np.asarray(v)
    a = v[:-1] - level
    b = v[1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    idx = np.nonzero(hit)[0]
    for i in idx:
        tc = float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
        if tc > after:
            return tc
    return math.nan


def decode_decision(win, clock, fires_rising, outp, outn, plus, minus, vdd, t_read):
    """One decision from the samples of its half period.

    win: {name: array} with 'time' and the named vectors, from before the comparator fires to
    t_read. clock: the comparator's clock (it fires on its rising edge if fires_rising, else on
    its falling edge). Returns (up, vin, t_fire, t_decide): up is OUTP high at t_read (OUTP
    and OUTN must be complementary logic levels; outn None for a comparator with OUTP alone,
    which must then be a logic level); vin = plus - minus (the comparator's input, top plates)
    as the clock passes 10% of its swing; t_decide from the clock's 50% to OUTP - OUTN
    crossing zero (OUTP crossing half the supply), nan where the output kept the previous
    decision.
    """
    t = win["time"]
    if len(t) < 4:
        raise OffsetError("too few time points in a decision's window")
    clk = win[clock]
    lv10 = 0.1 * vdd if fires_rising else 0.9 * vdd
    t10 = crossing(t, clk, lv10, fires_rising)
    t50 = crossing(t, clk, 0.5 * vdd, fires_rising)
    if not (math.isfinite(t10) and math.isfinite(t50)):
        raise OffsetError("the comparator's clock did not fire in this half period")
    if math.isfinite(crossing(t, clk, 0.5 * vdd, fires_rising, after=t50 + 0.05e-9)):
        raise OffsetError("the comparator's clock fired twice in one half period (at %.3f and %.3f ns)" % (t50 * 1e9, crossing(t, clk, 0.5 * vdd, fires_rising, after=t50 + 0.05e-9) * 1e9))
    vin = float(np.interp(t10, t, win[plus]) - np.interp(t10, t, win[minus]))
    op = float(np.interp(t_read, t, win[outp]))
    if outn is None:
        # a comparator with one output: OUTP must be a logic level
        if 0.2 * vdd <= op <= 0.8 * vdd:
            raise OffsetError("OUTP %.3f V is not a logic level" % op)
        up = op > 0.5 * vdd
        diff = win[outp] - 0.5 * vdd
    else:
        on = float(np.interp(t_read, t, win[outn]))
        if not ((op > 0.8 * vdd and on < 0.2 * vdd) or (on > 0.8 * vdd and op < 0.2 * vdd)):
            raise OffsetError("OUTP %.3f V and OUTN %.3f V are not complementary" % (op, on))
        up = op > on
        diff = win[outp] - win[outn]
    sel = t > t50
    tdec = math.nan
    if np.any(sel):
        d0 = float(np.interp(t50, t, diff))
        ch = crossing(t[sel], diff[sel] * (1 if up else -1), 0.0, True)
        if d0 * (1 if up else -1) < 0 and math.isfinite(ch):
            tdec = ch - t50
    return up, vin, t50, tdec


# ---------------------------------------------------------------------------------------------
# Netlists: subcircuit ports and instances, so that benches connect cells by port name.

def _lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckt_ports(text, name):
    """Port names of subcircuit `name` in a netlist text (xschem's '**.subckt' line counts)."""
    # xschem writes the cell's own header as a comment, continued by '*+' lines
    text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.M | re.I)
    text = re.sub(r"^\*\+", "+", text, flags=re.M)
    for ln in _lines(text):
        f = ln.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1].lower() == name.lower():
            return [p for p in f[2:] if "=" not in p]
    raise OffsetError("no subcircuit %s" % name)


def subckt_body(text, name):
    """Element lines of subcircuit `name` (continuations joined, comments dropped)."""
    text = re.sub(r"^\*\*\.(subckt|ends)", r".\1", text, flags=re.M | re.I)
    lines = _lines(re.sub(r"^\*\+", "+", text, flags=re.M))
    body, inside = [], False
    for ln in lines:
        if re.match(r"\.subckt\s+%s\s" % re.escape(name), ln, re.I):
            inside = True
            continue
        if inside and re.match(r"\.ends", ln, re.I):
            return body
        if inside:
            body.append(ln)
    raise OffsetError("no body of subcircuit %s" % name)


def tokens(line):
    """Whitespace tokens of a SPICE line, each quoted expression counted as one ('...' -> 0)."""
    return re.sub(r"'[^']*'", "0", line).split()


def merge_parallel(cell_text):
    """A standard-cell library's subcircuits with identical parallel transistors merged: the kit's
    cells draw a wide device as fingers, each an instance of its own (sky130_fd_sc_hd__nor2_4 has
    16); fingers with the same gate, bulk, model and size between the same two nets (in either
    order: the cells give no junction areas, so drain and source are alike) become one instance
    with m = their number, which is the same circuit at nominal and costs the simulator a quarter
    of the evaluations. Other lines pass unchanged. Returns (text, instances before, after)."""
    out, before, after = [], 0, 0
    groups, order = {}, []

    def flush():
        for key in order:
            ln, n = groups[key]
            out.append(ln if n == 1 else "%s m=%d" % (ln, n))
        groups.clear()
        order.clear()

    for ln in cell_text.splitlines():
        f = ln.split()
        if f and f[0][0] in "xX" and len(f) >= 6 and "fet" in f[5].lower() \
                and all("=" in x for x in f[6:]) and not any(x.lower().startswith(("m=", "mult=")) for x in f[6:]):
            before += 1
            key = (frozenset((f[1], f[3])), f[2], f[4], f[5].lower(), " ".join(sorted(f[6:])))
            if key in groups:
                groups[key] = (groups[key][0], groups[key][1] + 1)
            else:
                groups[key] = (ln, 1)
                order.append(key)
                after += 1
            continue
        flush()
        if f and f[0][0] in "xX" and len(f) >= 6 and "fet" in f[5].lower():
            before += 1
            after += 1
        out.append(ln)
    flush()
    return "\n".join(out), before, after


def instance_nets(line, ports_of):
    """(name, cell, {port: net}) of a subcircuit instance line, given ports_of(cell) -> ports."""
    f = [x for x in tokens(line) if "=" not in x]
    name, cell, nets = f[0], f[-1], f[1:-1]
    ports = ports_of(cell)
    if len(ports) != len(nets):
        raise OffsetError("%s: %d nets for the %d ports of %s" % (name, len(nets), len(ports), cell))
    return name, cell, {p.upper(): n for p, n in zip(ports, nets)}


def instance_line(name, cell, ports, nets):
    """An instance of cell with nets[port] on each port (port names case-insensitive)."""
    up = {k.upper(): v for k, v in nets.items()}
    missing = [p for p in ports if p.upper() not in up]
    if missing:
        raise OffsetError("%s: no net for port(s) %s of %s" % (name, " ".join(missing), cell))
    return "%s %s %s" % (name, " ".join(up[p.upper()] for p in ports), cell)


# ---------------------------------------------------------------------------------------------
# The ngspice session: a transient whose bench sources follow the decisions.

class _VecValues(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("creal", ctypes.c_double), ("cimag", ctypes.c_double),
                ("is_scale", ctypes.c_bool), ("is_complex", ctypes.c_bool)]


class _VecValuesAll(ctypes.Structure):
    _fields_ = [("veccount", ctypes.c_int), ("vecindex", ctypes.c_int),
                ("vecsa", ctypes.POINTER(ctypes.POINTER(_VecValues)))]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(_VecValuesAll), ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BGRun = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_GetV = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                         ctypes.c_int, ctypes.c_void_p)


class _Source:
    """A bench source's value in time: steps with a linear edge, applied in increasing time."""

    def __init__(self, value, edge):
        self.t = [0.0]
        self.v = [float(value)]
        self.edge = edge

    def set(self, t, value):
        if t < self.t[-1]:
            raise OffsetError("a source was set back in time")
        self.t.append(t)
        self.v.append(float(value))

    def at(self, t):
        k = len(self.t) - 1
        while k > 0 and self.t[k] > t:
            k -= 1
        v = self.v[k]
        if k > 0 and t < self.t[k] + self.edge:
            v = self.v[k - 1] + (v - self.v[k - 1]) * (t - self.t[k]) / self.edge
        return v


class Session:
    """One transient of `deck` in ngspice's shared library, with decisions fed back.

    sources: {name: initial value} of the deck's `external` voltage sources (lower case names,
    as ngspice reports them). vectors: the saved vectors the program reads (names as ngspice
    sends them, e.g. 'latch' or 'xq.cmpn'). instants(k): the time at which decision k is
    sampled (its sampling instant); the decision is read at instants(k) + t_read, and the
    sources take the next decision's values at instants(k) + t_set, through a linear edge of
    `edge` seconds. The window handed over for decision k holds every accepted time point from
    2 ns before decision k - 1 was read until decision k is read. log: a file that receives
    ngspice's output.

    run(program): program(ctl) runs in a thread of its own and calls ctl.decide(values), with
    values a dict {source: value} for the next decision (sources not named keep their values);
    decide returns the decision's window {vector: array, 'time': array}. When program returns,
    the transient stops. Any ngspice error, a program error, or a transient that ends before
    the program does, raises OffsetError.
    """

    _lib = None

    def __init__(self, deck, sources, vectors, instants, t_read, t_set, edge, log):
        self.deck = deck
        self.src = {k.lower(): _Source(v, edge) for k, v in sources.items()}
        self.vectors = [v.lower() for v in vectors]
        self.instants = instants
        self.t_read = t_read
        self.t_set = t_set
        self.logpath = log
        self.out = []
        self.rows = []
        self.names = None
        self.k = 0                      # the decision being made
        self.cv = threading.Condition()
        self.pending = None             # next values from the program
        self.window = None              # the window handed to the program
        self.finished = False
        self.error = None
        self.unknown = set()

    @classmethod
    def library(cls):
        if cls._lib is None:
            path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
            try:
                cls._lib = ctypes.CDLL(path)
            except OSError as e:
                raise OffsetError("ngspice's shared library is not installed (%s)" % e)
        return cls._lib

    # callbacks (ngspice's background thread)
    _held = set()

    def _hold(self):
        """Keep ngspice's background thread's Python thread state alive across callbacks: ctypes
        makes and destroys one a callback (an mmap and a munmap each, about a quarter of a trim
        sample's CPU in the kernel, doc/numerics_trim.md); one extra PyGILState_Ensure, never
        released, keeps the state that ctypes' own Ensure and Release then reuse. The decisions are
        the same with and without it."""
        i = threading.get_ident()
        if i not in Session._held:
            Session._held.add(i)
            ctypes.pythonapi.PyGILState_Ensure()

    def _char(self, s, ident, user):
        self._hold()
        self.out.append(s.decode(errors="replace"))
        return 0

    def _stat(self, s, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.error = self.error or OffsetError("ngspice exited (status %d)" % status)
        with self.cv:
            self.cv.notify_all()
        return 0

    def _init(self, p, ident, user):
        return 0

    def _bg(self, running, ident, user):
        return 0

    def _vsrc(self, value, t, name, ident, user):
        self._hold()
        s = self.src.get(name.decode().lower())
        if s is None:
            self.unknown.add(name.decode())
            value[0] = 0.0
        else:
            value[0] = s.at(t)
        return 0

    def _data(self, p, n, ident, user):
        self._hold()
        try:
            v = p.contents
            if self.names is None:
                self.names = [v.vecsa[k].contents.name.decode().lower() for k in range(v.veccount)]
                self.it = self.names.index("time")
            row = [v.vecsa[k].contents.creal for k in range(v.veccount)]
            t = row[self.it]
            if self.rows and t <= self.rows[-1][self.it]:
                return 0                  # a point sent twice (at a breakpoint)
            self.rows.append(row)
            if self.finished or self.error:
                return 0
            if t >= self.instants(self.k) + self.t_read:
                self._hand_over(t)
        except Exception as e:            # never let an exception cross into ngspice
            self.error = self.error or e
            with self.cv:
                self.cv.notify_all()
        return 0

    def _hand_over(self, t):
        """Decision k has been made: give its window to the program, wait for its next values."""
        # the window: every point since the previous decision was read (2 ns before it)
        arr = np.array(self.rows)
        sel = np.ones(len(arr), dtype=bool)
        win = {"time": arr[sel, self.it]}
        for name in self.vectors:
            if name not in self.names:
                raise OffsetError("vector %s is not saved (have %s)" % (name, " ".join(self.names[:12])))
            win[name] = arr[sel, self.names.index(name)]
        # keep only the rows that the next window can need
        self.rows = [r for r in self.rows if r[self.it] >= t - 2e-9]
        with self.cv:
            self.window = win
            self.pending = None
            self.cv.notify_all()
            while self.pending is None and not self.finished and self.error is None:
                self.cv.wait(1.0)
            if self.error is not None or self.finished:
                return
            values, self.pending = self.pending, None
        t_next = self.instants(self.k) + self.t_set
        for name, val in values.items():
            s = self.src.get(name.lower())
            if s is None:
                raise OffsetError("no external source %s" % name)
            if val != s.v[-1]:
                s.set(t_next, val)
        self.k += 1

    # the program's side
    class _Control:
        def __init__(self, session):
            self.s = session
            self.first = True

        def decide(self, values):
            s = self.s
            with s.cv:
                if self.first:
                    for name, val in values.items():
                        if name.lower() not in s.src:
                            raise OffsetError("no external source %s" % name)
                        s.src[name.lower()].v[0] = float(val)
                    self.first = False
                    s.window = None
                    s.pending = {}
                    s.cv.notify_all()
                else:
                    s.pending = dict(values)
                    s.window = None
                    s.cv.notify_all()
                while s.window is None and s.error is None and not s.finished:
                    s.cv.wait(1.0)
                if s.error is not None:
                    raise OffsetError("the simulation failed: %s" % s.error)
                if s.window is None:
                    raise OffsetError("the transient ended before the program")
                w, s.window = s.window, None
                return w

        @property
        def decision(self):
            return self.s.k

    def run(self, program, tstop):
        lib = self.library()
        keep = [_SendChar(self._char), _SendStat(self._stat), _Exit(self._exit), _SendData(self._data),
                _SendInit(self._init), _BGRun(self._bg), _GetV(self._vsrc)]
        self._keep = keep
        lib.ngSpice_Init(keep[0], keep[1], keep[2], keep[3], keep[4], keep[5], None)
        ident = ctypes.c_int(0)
        lib.ngSpice_Init_Sync(keep[6], None, None, ctypes.byref(ident), None)
        ctl = Session._Control(self)
        result = {}

        def body():
            try:
                result["value"] = program(ctl)
            except Exception as e:
                self.error = self.error or e
            finally:
                with self.cv:
                    self.finished = True
                    self.cv.notify_all()

        th = threading.Thread(target=body, daemon=True)
        th.start()
        # the program's first values are the sources' values from the start
        with self.cv:
            while self.pending is None and self.error is None and not self.finished:
                self.cv.wait(1.0)
        if self.error is not None:
            raise OffsetError(str(self.error))
        self.pending = None
        # ngspice adds a source's dc value to its external value: every external source has dc 0
        for ln in _lines(open(self.deck).read()):
            f = ln.lower().split()
            if f and f[0].startswith("v") and "external" in f:
                if not (len(f) >= 5 and f[3] == "dc" and float(f[4]) == 0.0):
                    raise OffsetError("external source without 'dc 0' (ngspice would add the two): %s" % ln)
        lib.ngSpice_Command(b"set num_threads=1")
        lib.ngSpice_Command(("source %s" % self.deck).encode())
        if any(re.match(r"\s*(stderr\s+|stdout\s+)?(error|fatal)", ln, re.I) for ln in self.out):
            self._write_log()
            raise OffsetError("ngspice could not load %s; see %s" % (self.deck, self.logpath))
        k = 0
        while self.instants(k) + self.t_set < tstop:
            lib.ngSpice_SetBkpt(ctypes.c_double(self.instants(k) + self.t_set))
            k += 1
        lib.ngSpice_Command(b"bg_run")
        # wait for the program to finish (then halt the transient), an error, or the transient's end
        started = time.time()
        while not lib.ngSpice_running() and time.time() - started < 30:
            time.sleep(0.01)
        with self.cv:
            while not self.finished and self.error is None and lib.ngSpice_running():
                self.cv.wait(0.05)
        if lib.ngSpice_running():
            lib.ngSpice_Command(b"bg_halt")
            while lib.ngSpice_running():
                time.sleep(0.01)
        with self.cv:
            if not self.finished:
                # the transient ended (or failed) with the program still waiting
                self.error = self.error or OffsetError("the transient ended before the program did")
                self.cv.notify_all()
        self._write_log()
        th.join(5.0)
        if self.error is not None:
            raise OffsetError(str(self.error))
        if self.unknown:
            raise OffsetError("the deck asks for sources the bench does not drive: %s" % " ".join(sorted(self.unknown)))
        bad = [ln for ln in "".join(self.out).splitlines()
               if re.search(r"\b(error|fatal)\b|timestep too small|singular matrix", ln, re.I)
               and "pause requested" not in ln and "interrupted" not in ln]
        if bad:
            raise OffsetError("ngspice: %s (see %s)" % (bad[0].strip()[:160], self.logpath))
        if not self.finished:
            raise OffsetError("the transient ended before the program did")
        return result.get("value")

    def _write_log(self):
        with open(self.logpath, "w") as f:
            f.write("\n".join(self.out) + "\n")

