# ============================================================================
# measure.py  edge timing, count error, line fit and settling
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Edges and periods
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Interpolated times at which value crosses level on the given edge."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")

    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_period(edges):
    """Mean period from the first to the last of at least two edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in order")
    return (edges[-1] - edges[0]) / (edges.size - 1)


# ----------------------------------------------------------------------------
# Ratio count
# ----------------------------------------------------------------------------

def count_window(slow_edges, swap_fall, periods):
    """Start and end of the count window that closes at swap's falling edge.

    The window ends on the last slow-ring rising edge before swap falls and
    starts the given number of slow periods earlier.
    """
    slow_edges = np.asarray(slow_edges, dtype=float)
    before = np.nonzero(slow_edges <= swap_fall)[0]
    if before.size == 0:
        raise MeasureError("no slow-ring edge before swap falls")
    last = before[-1]
    first = last - periods
    if first < 0:
        raise MeasureError(f"fewer than {periods} slow periods before swap falls")
    return slow_edges[first], slow_edges[last]


def count_reference(fast_edges, start, end):
    """Fast-ring periods in the window, from the fast edges inside it."""
    if end <= start:
        raise MeasureError("window ends before it starts")
    fast_edges = np.asarray(fast_edges, dtype=float)
    inside = fast_edges[(fast_edges >= start) & (fast_edges <= end)]
    return (end - start) / mean_period(inside)


def part_ratios(slow_edges, fast_edges, start, end, parts):
    """Period ratio T_slow/T_fast in each of equal parts of a count window.

    The window runs from slow edge start to slow edge end, and each part
    spans the same number of slow periods.
    """
    slow_edges = np.asarray(slow_edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    first = np.nonzero(slow_edges == start)[0]
    last = np.nonzero(slow_edges == end)[0]
    if first.size != 1 or last.size != 1:
        raise MeasureError("the window must start and end on slow edges")
    periods = last[0] - first[0]
    if parts < 1 or periods < parts or periods % parts:
        raise MeasureError(f"{periods} slow periods do not split into {parts} parts")

    ratios = []
    step = periods // parts
    for part in range(parts):
        edges = slow_edges[first[0] + part * step:first[0] + (part + 1) * step + 1]
        inside = fast_edges[(fast_edges >= edges[0]) & (fast_edges <= edges[-1])]
        ratios.append(mean_period(edges) / mean_period(inside))
    return ratios


def span_period(edges, start, end):
    """Mean period over a span, with the fractions at both ends interpolated."""
    edges = np.asarray(edges, dtype=float)
    if end <= start:
        raise MeasureError("span ends before it starts")
    if edges.size < 2 or edges[0] > start or edges[-1] < end:
        raise MeasureError("the edges do not cover the span")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in order")
    phase = np.interp([start, end], edges, np.arange(edges.size))
    return float((end - start) / (phase[1] - phase[0]))


def window_ratio(slow_edges, fast_edges, start, end):
    """Period ratio T_slow/T_fast over the whole slow periods inside a window.

    Only slow edges that fast edges surround are used. The fast ring is
    timed over exactly the span of those slow periods, so a drift common to
    both rings cancels.
    """
    slow_edges = np.asarray(slow_edges, dtype=float)
    fast_edges = np.asarray(fast_edges, dtype=float)
    if fast_edges.size < 2:
        raise MeasureError("a window ratio needs two fast edges")
    slow = slow_edges[(slow_edges >= max(start, fast_edges[0])) & (slow_edges <= min(end, fast_edges[-1]))]
    if slow.size < 3:
        raise MeasureError(f"fewer than two slow periods between {start:g} and {end:g} s")
    return mean_period(slow) / span_period(fast_edges, slow[0], slow[-1])


def steering_figures(ratios):
    """Swapped-half step and the larger quarter-to-quarter change, in %.

    ratios holds the four quarter ratios of one window, normal state first.
    """
    if len(ratios) != 4 or min(ratios) <= 0:
        raise MeasureError("steering needs four positive quarter ratios")
    q1, q2, q3, q4 = ratios
    step = 100 * ((q3 + q4) / (q1 + q2) - 1)
    spread = 100 * max(abs(q2 / q1 - 1), abs(q4 / q3 - 1))
    return step, spread


def read_code(time, bits, at, level):
    """Word on the bit waveforms, most significant first, at one time."""
    if not bits:
        raise MeasureError("no bits to read")
    if not time[0] <= at <= time[-1]:
        raise MeasureError("the read time lies outside the waveform")
    word = 0
    for bit in bits:
        word = 2 * word + int(np.interp(at, time, bit) > level)
    return word


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

TRIM_CODES = (16, 15, 0, 1, 2, 4, 8, 31)


def trim_figures(ratios):
    """Trim figures in % from IREFP/IREFN at the codes of TRIM_CODES.

    Every code's ratio is built from code 0 and the five bit weights, each
    weight being its own code's rise over code 0 (bit 4 from code 16).
    The single steps come from that build, and the build is checked
    against the measured codes 15 and 31.
    """
    missing = [code for code in TRIM_CODES if code not in ratios]
    if missing:
        raise MeasureError(f"no ratio at codes {missing}")
    if min(ratios[code] for code in TRIM_CODES) <= 0:
        raise MeasureError("ratios must be positive")

    base = ratios[0]
    weights = [ratios[1 << bit] - base for bit in range(5)]
    built = np.array([base + sum(weights[bit] for bit in range(5) if code >> bit & 1)
                      for code in range(32)])
    steps = 100 * np.diff(built) / ratios[16]
    return {
        "untrimmed_pct": 100 * (ratios[16] - 1),
        "trim_step_pct": 100 * (ratios[31] - ratios[0]) / 31,
        "trim_low_pct": 100 * (ratios[0] / ratios[16] - 1),
        "trim_high_pct": 100 * (ratios[31] / ratios[16] - 1),
        "step_15_16_pct": 100 * (ratios[16] - ratios[15]) / ratios[16],
        "largest_step_pct": float(steps.max()),
        "smallest_step_pct": float(steps.min()),
        "monotonic": int(np.all(steps > 0)),
        "superposition_pct": 100 * max(abs(built[15] / ratios[15] - 1), abs(built[31] / ratios[31] - 1)),
    }


# ----------------------------------------------------------------------------
# Ratio against temperature and supply
# ----------------------------------------------------------------------------

def line_fit(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise MeasureError("a line fit needs three or more equal-length points")
    if np.ptp(x) == 0:
        raise MeasureError("all points share one abscissa")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept


def nonlinearity_c(temps, ratios):
    """Largest residual of the ratio about its best-fit line, in C of that line."""
    slope, intercept = line_fit(temps, ratios)
    span = abs(slope) * np.ptp(np.asarray(temps, dtype=float))
    if span <= 1e-9 * np.max(np.abs(ratios)):
        raise MeasureError("the ratio does not move with temperature")
    residual = np.asarray(ratios, dtype=float) - (slope * np.asarray(temps, dtype=float) + intercept)
    return float(np.max(np.abs(residual)) / abs(slope))


def supply_sensitivity_c_per_v(vdds, ratios, slope_per_k):
    """Ratio change over the supply span, in C through a line of the given slope."""
    vdds = np.asarray(vdds, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if vdds.shape != ratios.shape or vdds.size < 2:
        raise MeasureError("need two or more supply points")
    if slope_per_k == 0:
        raise MeasureError("the line has no slope")
    low, high = np.argmin(vdds), np.argmax(vdds)
    if vdds[high] == vdds[low]:
        raise MeasureError("all points share one supply")
    return float((ratios[high] - ratios[low]) / (vdds[high] - vdds[low]) / slope_per_k)


def settled_supply_sensitivity(vdds, last, before, slope_per_k):
    """Supply sensitivity from the last read windows, and its change from the windows before."""
    now = supply_sensitivity_c_per_v(vdds, last, slope_per_k)
    earlier = supply_sensitivity_c_per_v(vdds, before, slope_per_k)
    return now, now - earlier


def ratio_error_pct(predicted, simulated):
    """Signed error of the predicted ratio of largest magnitude, in % of the simulated one."""
    predicted = np.asarray(predicted, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or predicted.size == 0:
        raise MeasureError("need equal, non-empty lists of predicted and simulated ratios")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(simulated))) or np.any(simulated <= 0):
        raise MeasureError("a ratio is missing, not finite or not positive")
    errors = 100 * (predicted / simulated - 1)
    return float(errors[np.argmax(np.abs(errors))])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, value, tolerance):
    """First time after which value stays within a relative tolerance of its last value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    final = value[-1]
    if final == 0:
        raise MeasureError("the final value is zero")
    outside = np.nonzero(np.abs(value / final - 1) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] >= time.size - 2:
        raise MeasureError("the value never settles")
    return float(time[outside[-1] + 1])


# ----------------------------------------------------------------------------
# Supply power
# ----------------------------------------------------------------------------

def average_power(time, current, vdd, start, end):
    """Mean of vdd times the supply current between two times."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays of two or more points")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    return float(vdd * charge / (end - start))


# ----------------------------------------------------------------------------
# Free-running rings
# ----------------------------------------------------------------------------

def steady_period(edges, after, least=3):
    """Mean period of the edges after a start-up time."""
    edges = np.asarray(edges, dtype=float)
    kept = edges[edges > after]
    if kept.size < least + 1:
        raise MeasureError(f"only {max(kept.size - 1, 0)} periods after {after:g} s")
    return mean_period(kept)


def edge_faults(rises, falls, shortest_pulse=100e-9):
    """Count of false edges on one clock: close pairs and runt pulses.

    A false rising edge splits one period in two. Such a split counts once
    where a period is under half the local period and, joined to the period
    before or after it, gives the local period back within a quarter. A
    high or low pulse shorter than shortest_pulse counts once as well. A
    count over such an edge is wrong by one. The local period is the median
    of the five periods centred on the one judged, so a period that shrinks
    or grows while the bias settles, even twofold an edge, is not a fault.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    if rises.size < 3:
        raise MeasureError("edge faults need three rising edges")
    gaps = np.diff(rises)
    close = 0
    for k, gap in enumerate(gaps):
        local = np.median(gaps[max(0, k - 2):k + 3])
        joined = [gaps[j] + gap for j in (k - 1, k + 1) if 0 <= j < gaps.size]
        if gap < 0.5 * local and any(abs(total - local) < 0.25 * local for total in joined):
            close += 1

    edges = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    runts = int(np.count_nonzero((np.diff(edges) < shortest_pulse) & (kinds[1:] != kinds[:-1])))
    return close + runts


def normal_half_drift_pct(slow_edges, fast_edges, start, periods):
    """Larger period change of the two rings over a window's normal half, in %.

    The mean period over the half's second quarter is held against the
    first quarter's. Each quarter leaves out one slow period at its end of
    the half: the first opens one slow period after the window, which the
    step back from the swapped state opens, and the second closes one slow
    period before SWAP rises, so that the fast edge interpolated at its end
    comes before the steering step.
    """
    slow_edges = np.asarray(slow_edges, dtype=float)
    first = int(np.searchsorted(slow_edges, start))
    if periods < 8 or first + periods // 2 >= slow_edges.size:
        raise MeasureError("the normal half needs eight slow periods inside the edges")
    opening = slow_edges[first + 1]
    quarter = slow_edges[first + periods // 4]
    close = slow_edges[first + periods // 2 - 1]
    return max(abs(100 * (span_period(edges, quarter, close) / span_period(edges, opening, quarter) - 1))
               for edges in (slow_edges, np.asarray(fast_edges, dtype=float)))


def drift_pct(edges, start, end):
    """Change of the period across a window, last period over first, in percent."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < 3:
        raise MeasureError("drift needs two periods inside the window")
    periods = np.diff(inside)
    return float(100 * (periods[-1] / periods[0] - 1))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def start_time(time, current, tolerance, least):
    """Settling time of a generator's current, or the run's end if it never got there.

    A final current under `least` counts as a generator that never started.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal arrays of two or more points")
    if abs(current[-1]) < least:
        return float(time[-1])
    try:
        return settle_time(time, current, tolerance)
    except MeasureError:
        return float(time[-1])


def nth_edge(edges, count, end):
    """Time of the count-th edge, or the run's end if there were fewer."""
    edges = np.asarray(edges, dtype=float)
    if count < 1:
        raise MeasureError("edges are counted from one")
    return float(edges[count - 1]) if edges.size >= count else float(end)
