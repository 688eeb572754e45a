#!/usr/bin/env python3
# ============================================================================
# swap_figures.py  normal-to-swapped ratio against x squared
# ============================================================================

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

# Reading starts once the bias has settled, and a state is read only from
# this long after its change, so the turnaround has taken over.
FIRST_READ = 1100e-6
GUARD = 150e-6


def main():
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        figures = waves.read_figures(run_folder() / "run.log")
        if "x_dc" not in figures or "x_dc_early" not in figures:
            fail("the deck printed no x_dc or x_dc_early")
        x = figures["x_dc"]

        wave = waves.read_wrdata(run_folder() / "swap.txt", ["time", "swap", "chop"])
        swap_rise = measure.crossings(wave["time"], wave["swap"], level, "rise")
        chop_rise = measure.crossings(wave["time"], wave["chop"], level, "rise")
        if swap_rise.size != 1 or chop_rise.size != 1 or chop_rise[0] <= swap_rise[0]:
            fail("SWAP and CHOP did not each rise once, SWAP first")

        rings = Rings(run_folder() / "swap.txt", level)
        windows = [(FIRST_READ, swap_rise[0]),
                   (swap_rise[0] + GUARD, chop_rise[0]),
                   (chop_rise[0] + GUARD, rings.end)]
        normal, swapped_low, swapped_high = [rings.ratio(*window) for window in windows]
        drifts = [rings.drift(*window) for window in windows]
        faults = rings.edge_faults(FIRST_READ)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    # A/B is the normal ratio over the swapped one, with CHOP averaged.
    a_over_b = normal / math.sqrt(swapped_low * swapped_high)
    emit("ratio_normal", normal)
    emit("ratio_swapped_chop_low", swapped_low)
    emit("ratio_swapped_chop_high", swapped_high)
    emit("a_over_b", a_over_b)
    emit("x_squared", x * x)
    emit("swap_error_pct", 100 * (a_over_b / (x * x) - 1))
    emit("chop_split_pct", 100 * (swapped_low / swapped_high - 1))
    emit("x_settle_pct", 100 * (figures["x_dc_early"] / x - 1))
    emit("drift_pct", max(abs(value) for pair in drifts for value in pair))
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
