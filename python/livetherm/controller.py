# ============================================================================
# controller.py  exact model of the controller's search and count
# ============================================================================

import math
import numbers
from dataclasses import dataclass

# ----------------------------------------------------------------------------
# Sequence constants
# ----------------------------------------------------------------------------

TRIM_BITS = 5
TRIM_RESET = 16
TRIM_TOP = (1 << TRIM_BITS) - 1
PAIRS = TRIM_BITS + 1
TURNAROUND_PERIODS = 2
SAMPLE_BITS = 14
CODE_BITS = 16


class ControllerError(ValueError):
    pass


@dataclass
class Decision:
    trim: int
    a: int
    b: int


@dataclass
class Result:
    trim_code: int
    decisions: list
    codes: list
    margin: float = math.inf
    calibration_end: float = 0.0


# ----------------------------------------------------------------------------
# Stage lengths in ring P periods
# ----------------------------------------------------------------------------

def clamp_length(length):
    """LENGTH held to 4 <= LENGTH <= 14."""
    if isinstance(length, bool) or not isinstance(length, numbers.Integral):
        raise ControllerError(f"LENGTH must be an integer, not {length!r}")
    return min(max(int(length), 4), 14)


def wait_periods(length):
    """Settling wait after reset: 4 for LENGTH < 8, else 32."""
    return 4 if clamp_length(length) < 8 else 32


def calibration_periods(length):
    """One A or B window: 2^(LENGTH-3) for LENGTH < 8, else 2048."""
    clamped = clamp_length(length)
    return 1 << (clamped - 3) if clamped < 8 else 2048


def warmup_periods(length):
    """Reset to the first conversion window: wait + 6 (2 W + 2), W the window."""
    return wait_periods(length) + PAIRS * (2 * calibration_periods(length) + TURNAROUND_PERIODS)


def conversion_periods(length):
    """One conversion window: M = 2^LENGTH."""
    return 1 << clamp_length(length)


# ----------------------------------------------------------------------------
# Ring timeline
# ----------------------------------------------------------------------------

# Every state change falls on a ring P rising edge. Ring P starts a new
# period there at the new rate. Ring N keeps its phase (the fraction of its
# period already run) and runs on at the new rate from that edge.
#
# The synchroniser moves both ends of a window to the first ring N rise
# after the window's edge, so a count is the number of ring N rises after
# the opening edge up to and including the closing edge. A rise at exactly
# a closing edge belongs to the closing window, as the first synchroniser
# stage samples the old phase there. The count is held on the falling edge
# that follows and read two ring P edges after the close, which needs ring
# N to be the faster ring in every state.
class Rings:

    def __init__(self, periods, phase_p, phase_n):
        for name, phase in (("phase_p", phase_p), ("phase_n", phase_n)):
            if not (isinstance(phase, numbers.Real) and 0.0 <= phase < 1.0):
                raise ControllerError(f"{name} must lie in [0, 1), not {phase!r}")
        self.periods = periods
        self.cache = {}
        self.time = 0.0
        self.cycles_n = float(phase_n)
        self.margin = math.inf
        self.previous_n = math.inf
        self.lead = 1.0 - float(phase_p)

    def pair(self, state):
        if state not in self.cache:
            try:
                values = self.periods(*state)
                period_p, period_n = (float(value) for value in values)
            except (TypeError, ValueError) as error:
                raise ControllerError(f"periods{state} gave no pair of numbers: {error}") from None
            for name, value in (("ring P", period_p), ("ring N", period_n)):
                if not (math.isfinite(value) and value > 0.0):
                    raise ControllerError(f"{name} period {value!r} for state {state}")
            if period_n >= period_p:
                raise ControllerError(
                    f"ring N period {period_n:.6g} s is not shorter than ring P "
                    f"period {period_p:.6g} s in state {state}, so the held counts "
                    "would not settle before the search reads them")
            self.cache[state] = (period_p, period_n)
        return self.cache[state]

    def run(self, state, rises):
        """Run state over the next rises ring P rising edges and stop on the last."""
        period_p, period_n = self.pair(state)
        if self.previous_n < math.inf:
            self.edge_margin(self.previous_n, period_n)
        span = (rises - 1 + self.lead) * period_p
        self.lead = 1.0
        self.time += span
        self.cycles_n += span / period_n
        self.edge_margin(period_n, period_n)
        self.previous_n = period_n

    def edge_margin(self, before, after):
        fraction = self.cycles_n - math.floor(self.cycles_n)
        self.margin = min(self.margin, fraction * before, (1.0 - fraction) * after)

    def edges_n(self):
        return math.floor(self.cycles_n)


# ----------------------------------------------------------------------------
# Search and conversion
# ----------------------------------------------------------------------------

def _measure(rings, trim, window):
    """Counts A and B of one trial code, followed by the turnaround."""
    start = rings.edges_n()
    rings.run((trim, 0, 0), window)
    middle = rings.edges_n()
    rings.run((trim, 1, 0), window // 2)
    rings.run((trim, 1, 1), window // 2)
    end = rings.edges_n()
    rings.run((trim, 1, 1), TURNAROUND_PERIODS)
    mask = (1 << SAMPLE_BITS) - 1
    return Decision(trim, (middle - start) & mask, (end - middle) & mask)


def _search(rings, length):
    window = calibration_periods(length)
    rings.run((TRIM_RESET, 0, 0), wait_periods(length))

    decisions = []
    trim = TRIM_RESET
    for bit in range(TRIM_BITS - 1, -1, -1):
        decision = _measure(rings, trim, window)
        decisions.append(decision)
        if decision.a > decision.b:
            trim &= ~(1 << bit)
        if bit > 0:
            trim |= 1 << (bit - 1)

    last = decisions[-1]
    cleared = last.a > last.b
    best = abs(last.a - last.b)
    neighbour = last.trim - 1 if cleared else min(last.trim + 1, TRIM_TOP)
    decision = _measure(rings, neighbour, window)
    decisions.append(decision)
    distance = abs(decision.a - decision.b)
    take = distance <= best if cleared else distance < best
    return (neighbour if take else last.trim), decisions


def _convert(rings, trim_code, length, conversions):
    if isinstance(conversions, bool) or not isinstance(conversions, numbers.Integral) or conversions < 0:
        raise ControllerError(f"conversions must be a count, not {conversions!r}")
    quarter = conversion_periods(length) // 4
    codes = []
    for _ in range(conversions):
        start = rings.edges_n()
        rings.run((trim_code, 0, 0), 2 * quarter)
        rings.run((trim_code, 1, 0), quarter)
        rings.run((trim_code, 1, 1), quarter)
        codes.append((rings.edges_n() - start) & ((1 << CODE_BITS) - 1))
    return codes


def search(periods, length, phase_p=0.5, phase_n=0.5):
    """Start-up search from RST_N rising, returning trim_code and the decisions.

    Each trial code c is counted as A = M K x(c) in the normal state and
    B = M K / x(c) in the swapped state, a count being the ring N rising
    edges over the window. A > B clears the bit under trial and A <= B
    keeps it. The last trial code t is then paired with its neighbour u
    (t - 1 when bit 0 was cleared, else t + 1, held at 31), u is counted,
    and the code with the smaller |A - B| is kept. On a tie the code that
    the bit decisions returned is kept (u when bit 0 was cleared, else t).
    Each decision is (trim, A, B), the neighbour's last.
    """
    return _search(Rings(periods, phase_p, phase_n), clamp_length(length))


def convert(periods, trim_code, length, conversions=1, phase_n=0.5):
    """Codes of back-to-back conversions from the opening edge of the first.

    CODE is the ring N rising edge count over M = 2^LENGTH ring P periods,
    whose quarters run in (SWAP, CHOP) = (0, 0), (0, 0), (1, 0), (1, 1),
    so CODE is close to M K (x + 1/x) / 2 at the trim code's x. phase_n is
    the fraction of its period that ring N has run at the opening edge.
    """
    if not (isinstance(trim_code, numbers.Integral) and 0 <= trim_code <= TRIM_TOP):
        raise ControllerError(f"trim code must lie in 0 to {TRIM_TOP}, not {trim_code!r}")
    return _convert(Rings(periods, 0.0, phase_n), trim_code, clamp_length(length), conversions)


def run(periods, length, conversions=1, phase_p=0.5, phase_n=0.5):
    """Search then conversions from RST_N rising.

    periods(trim, swap, chop) returns (ring P period, ring N period) in
    seconds. phase_p and phase_n are the fractions of their periods that
    the rings have run when RST_N rises. The result holds trim_code, the
    decisions (trim, A, B), the codes, the time from RST_N rising to the
    first conversion window in seconds and margin, the closest approach in
    seconds of a ring N rising edge to a ring P edge at which the state or
    window changes.
    """
    length = clamp_length(length)
    rings = Rings(periods, phase_p, phase_n)
    trim_code, decisions = _search(rings, length)
    calibration_end = rings.time
    codes = _convert(rings, trim_code, length, conversions)
    return Result(trim_code, decisions, codes, rings.margin, calibration_end)
