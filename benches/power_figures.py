#!/usr/bin/env python3
# ============================================================================
# power_figures.py  average supply power over the count window
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import emit, fail, run_folder  # noqa: E402

BITS = [f"code{bit}" for bit in range(15, -1, -1)]


def main():
    if len(sys.argv) != 2:
        fail("usage: power_figures.py PERIODS")
    periods = int(sys.argv[1])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        wave = waves.read_wrdata(run_folder() / "power.txt", ["time", "clk_p", "swap", "core_current", "ctrl_current"] + BITS)
        time = wave["time"]
        slow = measure.crossings(time, wave["clk_p"], vdd / 2, "rise")
        swap_fall = measure.crossings(time, wave["swap"], vdd / 2, "fall")
        if swap_fall.size == 0:
            fail("no complete conversion: swap never fell")
        start, end = measure.count_window(slow, swap_fall[0], periods)
        core = measure.average_power(time, wave["core_current"], vdd, start, end)
        ctrl = measure.average_power(time, wave["ctrl_current"], vdd, start, end)
        code = measure.read_code(time, [wave[bit] for bit in BITS], time[-1], vdd / 2)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    emit("average_uw", (core + ctrl) * 1e6)
    emit("core_uw", core * 1e6)
    emit("controller_uw", ctrl * 1e6)
    emit("code", code)


if __name__ == "__main__":
    main()
