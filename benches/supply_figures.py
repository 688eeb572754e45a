#!/usr/bin/env python3
# ============================================================================
# supply_figures.py  ratio change with supply in C/V
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import line, measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

# Supply and read window of each step, as the deck's source steps them
STEPS = [(1.80, 900e-6, 1300e-6),
         (1.62, 1800e-6, 2200e-6),
         (1.98, 2700e-6, 3100e-6)]


def main():
    if len(sys.argv) != 1:
        fail("usage: supply_figures.py")
    level = 0.9

    try:
        wave = waves.read_wrdata(run_folder() / "supply.txt", ["time", "vdd"])
        rings = Rings(run_folder() / "supply.txt", level)
        ratios, drifts = [], []
        for supply, start, end in STEPS:
            inside = (wave["time"] >= start) & (wave["time"] <= end)
            if not inside.any() or np.max(np.abs(wave["vdd"][inside] - supply)) > 1e-3:
                fail(f"the supply is not {supply} V between {start:g} and {end:g} s")
            ratios.append(rings.ratio(start, end))
            drifts.append(max(abs(value) for value in rings.drift(start, end)))
        volts = [supply for supply, _, _ in STEPS]
        sensitivity = measure.supply_sensitivity_c_per_v(volts, ratios, line.SLOPE_PER_K)
        low_half = measure.supply_sensitivity_c_per_v(volts[:2], ratios[:2], line.SLOPE_PER_K)
        high_half = measure.supply_sensitivity_c_per_v([volts[0], volts[2]], [ratios[0], ratios[2]],
                                                       line.SLOPE_PER_K)
        faults = rings.edge_faults(STEPS[0][1])
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for (supply, _, _), ratio in zip(STEPS, ratios):
        emit(f"ratio_{supply:.2f}".replace(".", "v"), ratio)
    emit("sensitivity_c_per_v", sensitivity)
    emit("low_half_c_per_v", low_half)
    emit("high_half_c_per_v", high_half)
    emit("drift_pct", max(drifts))
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
