#!/usr/bin/env python3
# ============================================================================
# steering_figures.py  period ratio in each quarter of the window
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, conversion, emit, fail, run_folder  # noqa: E402

# Reset rises here in the deck, and edges are checked from then on.
RESET_RELEASE = 300e-6

COLUMNS = ["time", "v(xdut.clk_p)", "v(xdut.clk_n)", "v(xdut.swap)", "v(done)"]
NAMES   = ["time", "clk_p", "clk_n", "swap", "done"]


def main():
    if len(sys.argv) != 2:
        fail("usage: steering_figures.py PERIODS")
    periods = int(sys.argv[1])
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        wave = waves.read_wrdata(run_folder() / "steering.txt", COLUMNS)
        named = {name: wave[column] for name, column in zip(NAMES, COLUMNS)}
        slow, fast, start, end = conversion(named, level, periods, "steering")
        ratios = measure.part_ratios(slow, fast, start, end, 4)
        step, spread = measure.steering_figures(ratios)
        faults = Rings(run_folder() / "steering.txt", level, COLUMNS[1:3]).edge_faults(RESET_RELEASE)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for quarter, ratio in enumerate(ratios, 1):
        emit(f"ratio_q{quarter}", ratio)
    emit("swap_step_pct", step)
    emit("quarter_spread_pct", spread)
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
