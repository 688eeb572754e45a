#!/usr/bin/env python3
# ============================================================================
# linearity_figures.py  ratio against temperature and its bow
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

# Every temperature starts from 0 V, and its periods are read from here on.
FIRST_READ = 900e-6


def main():
    temps = [float(arg) for arg in sys.argv[1:]]
    if len(temps) < 3:
        fail("usage: linearity_figures.py TEMP TEMP TEMP ...")
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        ratios, drifts, faults = [], [], 0
        for temp in temps:
            rings = Rings(run_folder() / f"linearity_{temp:g}.txt", level)
            ratios.append(rings.ratio(FIRST_READ, rings.end))
            drifts.append(max(abs(value) for value in rings.drift(FIRST_READ, rings.end)))
            faults += rings.edge_faults(FIRST_READ)
        slope, intercept = measure.line_fit(temps, ratios)
        bow = measure.nonlinearity_c(temps, ratios)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for temp, ratio in zip(temps, ratios):
        emit(f"ratio_{temp:g}c", ratio)
    emit("nonlinearity_c", bow)
    emit("slope_per_k", slope)
    emit("sensitivity_pct_per_k", 100 * slope / (slope * 35 + intercept))
    emit("drift_pct", max(drifts))
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
