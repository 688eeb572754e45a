#!/usr/bin/env python3
# ============================================================================
# linearity_figures.py  ratio against temperature and its bow
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import SETTLED, emit, fail, ring_ratio  # noqa: E402


def main():
    temps = [float(arg) for arg in sys.argv[1:]]
    if len(temps) < 3:
        fail("usage: linearity_figures.py TEMP TEMP TEMP ...")
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        ratios = [ring_ratio(f"linearity_{temp:g}.txt", level, SETTLED)[2] for temp in temps]
        slope, intercept = measure.line_fit(temps, ratios)
        bow = measure.nonlinearity_c(temps, ratios)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for temp, ratio in zip(temps, ratios):
        emit(f"ratio_{temp:g}c", ratio)
    emit("nonlinearity_c", bow)
    emit("slope_per_k", slope)
    emit("sensitivity_pct_per_k", 100 * slope / (slope * 35 + intercept))


if __name__ == "__main__":
    main()
