#!/usr/bin/env python3
# ============================================================================
# supply_figures.py  ratio change with supply in C/V, and its settling
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import line, measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

# The deck's supplies, one run each, and the file that each run writes
SUPPLIES = (1.62, 1.80, 1.98)

# Read windows of every run: the last one gives the figure, the one before
# it shows how far the generator still moved.
BEFORE = (1700e-6, 2450e-6)
LAST   = (2450e-6, 3200e-6)


def table(supply):
    return run_folder() / f"supply_{supply:g}.txt"


def main():
    if len(sys.argv) != 1:
        fail("usage: supply_figures.py")
    level = 0.9

    try:
        last, before, drifts, faults = [], [], [], 0
        for supply in SUPPLIES:
            wave = waves.read_wrdata(table(supply), ["time", "vdd"])
            inside = wave["time"] >= BEFORE[0]
            if wave["time"][-1] < LAST[1] * (1 - 1e-6):
                fail(f"the run at {supply:g} V ends at {wave['time'][-1]:g} s, before {LAST[1]:g} s")
            if np.max(np.abs(wave["vdd"][inside] - supply)) > 1e-3:
                fail(f"the supply of the run at {supply:g} V is not {supply:g} V in its read windows")
            rings = Rings(table(supply), level)
            last.append(rings.ratio(*LAST))
            before.append(rings.ratio(*BEFORE))
            drifts.append(max(abs(value) for value in rings.drift(*LAST)))
            faults += rings.edge_faults(BEFORE[0])
        sensitivity, change = measure.settled_supply_sensitivity(SUPPLIES, last, before, line.SLOPE_PER_K)
        low_half = measure.supply_sensitivity_c_per_v(SUPPLIES[:2], last[:2], line.SLOPE_PER_K)
        high_half = measure.supply_sensitivity_c_per_v(SUPPLIES[1:], last[1:], line.SLOPE_PER_K)
    except (measure.MeasureError, waves.WaveError, OSError, ValueError) as error:
        fail(str(error))

    for supply, ratio in zip(SUPPLIES, last):
        emit(f"ratio_{supply:.2f}".replace(".", "v"), ratio)
    emit("sensitivity_c_per_v", sensitivity)
    emit("settle_c_per_v", change)
    emit("low_half_c_per_v", low_half)
    emit("high_half_c_per_v", high_half)
    emit("drift_pct", max(drifts))
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
