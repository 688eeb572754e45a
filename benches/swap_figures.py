#!/usr/bin/env python3
# ============================================================================
# swap_figures.py  normal-to-swapped count ratio against x squared
# ============================================================================

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import SETTLED, emit, fail, ring_ratio, run_folder  # noqa: E402


def main():
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        x = waves.read_figures(run_folder() / "run.log").get("x_dc")
        if x is None:
            fail("the deck printed no x_dc")
        normal = ring_ratio("swap_0.txt", level, SETTLED)[2]
        swapped_low = ring_ratio("swap_1.txt", level, SETTLED)[2]
        swapped_high = ring_ratio("swap_2.txt", level, SETTLED)[2]
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    # A/B is the normal ratio over the swapped one, with CHOP averaged.
    a_over_b = normal / math.sqrt(swapped_low * swapped_high)
    emit("a_over_b", a_over_b)
    emit("x_squared", x * x)
    emit("swap_error_pct", 100 * (a_over_b / (x * x) - 1))
    emit("chop_split_pct", 100 * (swapped_low / swapped_high - 1))


if __name__ == "__main__":
    main()
