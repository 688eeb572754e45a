#!/usr/bin/env python3
# ============================================================================
# power_figures.py  supply power and count check over one conversion
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import emit, fail, run_folder  # noqa: E402

BITS = [f"code{bit}" for bit in range(15, -1, -1)]
COLUMNS = ["time", "clk_p", "clk_n", "swap", "done", "core_current", "ctrl_current"] + BITS


def figures(wave, vdd, periods):
    """Figures of one conversion from the columns of power.txt."""
    time = wave["time"]
    level = vdd / 2

    # Count window
    slow = measure.crossings(time, wave["clk_p"], level, "rise")
    fast = measure.crossings(time, wave["clk_n"], level, "rise")
    swap_fall = measure.crossings(time, wave["swap"], level, "fall")
    done_rise = measure.crossings(time, wave["done"], level, "rise")
    if swap_fall.size == 0 or done_rise.size == 0:
        raise measure.MeasureError("no complete conversion: swap never fell or done never rose")
    if done_rise[0] < swap_fall[0]:
        raise measure.MeasureError("done rose before the first window closed")
    start, end = measure.count_window(slow, swap_fall[0], periods)

    # Power
    core = measure.average_power(time, wave["core_current"], vdd, start, end)
    controller = measure.average_power(time, wave["ctrl_current"], vdd, start, end)

    # Code against the edge times
    code = measure.read_code(time, [wave[bit] for bit in BITS], time[-1], level)
    reference = measure.count_reference(fast, start, end)

    # False edges from the window on
    faults = 0
    for name in ("clk_p", "clk_n"):
        rises = measure.crossings(time, wave[name], level, "rise")
        falls = measure.crossings(time, wave[name], level, "fall")
        faults += measure.edge_faults(rises[rises >= start], falls[falls >= start])

    return {
        "average_uw": (core + controller) * 1e6,
        "core_uw": core * 1e6,
        "controller_uw": controller * 1e6,
        "count_error_lsb": abs(code - reference),
        "count_error_signed": code - reference,
        "code": code,
        "edge_faults": faults,
        "ratio": reference / periods,
        "drift_p_pct": measure.drift_pct(slow, start, end),
        "drift_n_pct": measure.drift_pct(fast, start, end),
        "window_start_us": start * 1e6,
    }


def main():
    if len(sys.argv) != 2:
        fail("usage: power_figures.py PERIODS")
    periods = int(sys.argv[1])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        wave = waves.read_wrdata(run_folder() / "power.txt", COLUMNS)
        results = figures(wave, vdd, periods)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for name, value in results.items():
        emit(name, value)


if __name__ == "__main__":
    main()
