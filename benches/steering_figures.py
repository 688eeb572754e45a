#!/usr/bin/env python3
# ============================================================================
# steering_figures.py  period ratio in each quarter of the window
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

# Reset rises here in the deck, and edges are checked from then on.
RESET_RELEASE = 1200e-6

COLUMNS = ["time", "v(xdut.clk_p)", "v(xdut.clk_n)", "v(xdut.swap)", "v(xdut.chop)", "v(done)"]


def main():
    if len(sys.argv) != 2:
        fail("usage: steering_figures.py PERIODS")
    periods = int(sys.argv[1])
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        wave = waves.read_wrdata(run_folder() / "steering.txt", COLUMNS)
        time = wave["time"]
        slow = measure.crossings(time, wave["v(xdut.clk_p)"], level, "rise")
        fast = measure.crossings(time, wave["v(xdut.clk_n)"], level, "rise")
        swap_fall = measure.crossings(time, wave["v(xdut.swap)"], level, "fall")
        if swap_fall.size == 0:
            fail("no complete conversion: swap never fell")
        start, end = measure.count_window(slow, swap_fall[0], periods)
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
