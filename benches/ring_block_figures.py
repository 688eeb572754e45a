#!/usr/bin/env python3
# ============================================================================
# ring_block_figures.py  period, stage skew and current law of one ring
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import emit, fail, run_folder  # noqa: E402

# Edges before this one belong to the start-up from 0 V.
FIRST_SETTLED_RISE = 2
LEAST_PERIODS = 3

# Periods after a current step are read from this rise on.
FIRST_STEPPED_RISE = 1


def stage_times(rises, falls):
    """Mean high and low times over the whole cycles that start on a rise."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    highs, lows = [], []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the cycle at {start:g} s")
        highs.append(inside[0] - start)
        lows.append(end - inside[0])
    if len(highs) < LEAST_PERIODS:
        raise measure.MeasureError(f"only {len(highs)} whole cycles")
    return float(np.mean(highs)), float(np.mean(lows))


def ring_figures(time, out, clock, level):
    """Period, high and low times, stage skew and false edges of one ring."""
    rises = measure.crossings(time, out, level, "rise")
    falls = measure.crossings(time, out, level, "fall")
    if rises.size < FIRST_SETTLED_RISE + LEAST_PERIODS + 1:
        raise measure.MeasureError(f"only {rises.size} rising edges")
    start = rises[FIRST_SETTLED_RISE]
    kept_rises = rises[rises >= start]
    kept_falls = falls[falls >= start]

    high, low = stage_times(kept_rises, kept_falls)
    faults = measure.edge_faults(kept_rises, kept_falls)
    clock_edges = [measure.crossings(time, clock, level, edge) for edge in ("rise", "fall")]
    faults += measure.edge_faults(*(edges[edges >= start] for edges in clock_edges))
    return {
        "period_us": measure.mean_period(kept_rises) * 1e6,
        "high_us": high * 1e6,
        "low_us": low * 1e6,
        "stage_skew_pct": 100 * (high - low) / (high + low),
        "drift_pct": measure.drift_pct(kept_rises, kept_rises[0], kept_rises[-1]),
        "edge_faults": faults,
    }


def current_law(time, out, level, step, currents):
    """Period at a second current, and T = Q/I + t0 fitted through both.

    The first period comes from the settled rises before the step. The
    exponent d(ln T)/d(ln I) is -1 for a ring whose period is a charge over
    its current, and t0 is the delay that does not scale with the current.
    """
    rises = measure.crossings(time, out, level, "rise")
    before = rises[rises < step][FIRST_SETTLED_RISE:]
    after = rises[rises > step][FIRST_STEPPED_RISE:]
    if before.size < 2 or after.size < 3:
        raise measure.MeasureError(f"{before.size} rises before and {after.size} after the current step")
    first, second = measure.mean_period(before), measure.mean_period(after)
    current_first, current_second = currents
    charge = (first - second) / (1 / current_first - 1 / current_second)
    return {
        "period_step_us": second * 1e6,
        "current_exponent": float(np.log(second / first) / np.log(current_second / current_first)),
        "charge_fc": charge * 1e15,
        "fixed_delay_us": (first - charge / current_first) * 1e6,
    }


def main():
    if len(sys.argv) != 5:
        fail("usage: ring_block_figures.py WAVEFILE STEP_TIME CURRENT CURRENT_AFTER_STEP")
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        step = float(sys.argv[2])
        currents = (float(sys.argv[3]), float(sys.argv[4]))
        wave = waves.read_wrdata(run_folder() / sys.argv[1], ["time", "out", "clk"])
        before = wave["time"] < step
        figures = ring_figures(wave["time"][before], wave["out"][before], wave["clk"][before], level)
        figures.update(current_law(wave["time"], wave["out"], level, step, currents))
    except ValueError as error:
        fail(f"bad argument: {error}")
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
