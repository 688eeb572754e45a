#!/usr/bin/env python3
# ============================================================================
# supply_figures.py  ratio change with supply in C/V
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import line, measure, waves  # noqa: E402
from livetherm.bench import SETTLED, emit, fail, ring_ratio  # noqa: E402


def main():
    supplies = sys.argv[1:]
    if len(supplies) < 2:
        fail("usage: supply_figures.py VDD VDD ...")

    try:
        ratios = []
        for supply in supplies:
            ratios.append(ring_ratio(f"supply_{supply}.txt", float(supply) / 2, SETTLED)[2])
        volts = [float(supply) for supply in supplies]
        sensitivity = measure.supply_sensitivity_c_per_v(volts, ratios, line.SLOPE_PER_K)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for supply, ratio in zip(supplies, ratios):
        emit(f"ratio_{supply.replace('.', 'v')}", ratio)
    emit("sensitivity_c_per_v", sensitivity)


if __name__ == "__main__":
    main()
