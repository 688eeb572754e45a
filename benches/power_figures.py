#!/usr/bin/env python3
# ============================================================================
# power_figures.py  supply power and count check over one conversion
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import conversion, emit, fail, run_folder  # noqa: E402

# Reset rises here in the core run, and edges are checked from then on.
RESET_RELEASE = 300e-6

# The deck states the controller run's clock periods, and they must follow
# the core's ring periods this closely.
CLOCK_TOLERANCE_PCT = 0.2

# Larger spread of single periods marks a clock that is not an ideal source.
IDEAL_SPREAD = 1e-4

BITS = [f"code{bit}" for bit in range(15, -1, -1)]
CLOCKS = ["time", "clk_p", "clk_n", "swap", "done"]
CORE_COLUMNS = CLOCKS + ["core_current"]
CONTROLLER_COLUMNS = CLOCKS + ["ctrl_current"] + BITS



def window_periods(slow, fast, start, end, periods):
    """Mean ring P and ring N periods over a count window."""
    inside = fast[(fast >= start) & (fast <= end)]
    return (end - start) / periods, measure.mean_period(inside)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def core_figures(wave, vdd, periods):
    """Core power, ring periods, drift and false edges of the core run."""
    level = vdd / 2
    slow, fast, start, end = conversion(wave, level, periods, "core")
    time = wave["time"]

    faults = 0
    for name in ("clk_p", "clk_n"):
        rises = measure.crossings(time, wave[name], level, "rise")
        falls = measure.crossings(time, wave[name], level, "fall")
        faults += measure.edge_faults(rises[rises >= RESET_RELEASE], falls[falls >= RESET_RELEASE])

    period_p, period_n = window_periods(slow, fast, start, end, periods)
    return {
        "power": measure.average_power(time, wave["core_current"], vdd, start, end),
        "period_p": period_p,
        "period_n": period_n,
        "drift_pct": measure.normal_half_drift_pct(slow, fast, start, periods),
        "edge_faults": faults,
        "start": start,
    }


def controller_figures(wave, vdd, periods):
    """Controller power and CODE against its ideal clocks."""
    level = vdd / 2
    slow, fast, start, end = conversion(wave, level, periods, "controller")
    time = wave["time"]

    for name, edges in (("clk_p", slow), ("clk_n", fast)):
        single = np.diff(edges[(edges >= start) & (edges <= end)])
        if single.size < 2 or np.ptp(single) > IDEAL_SPREAD * np.mean(single):
            raise measure.MeasureError(f"{name} of the controller run is not an ideal clock")

    period_p, period_n = window_periods(slow, fast, start, end, periods)
    return {
        "power": measure.average_power(time, wave["ctrl_current"], vdd, start, end),
        "period_p": period_p,
        "period_n": period_n,
        "code": measure.read_code(time, [wave[bit] for bit in BITS], time[-1], level),
        "reference": measure.count_reference(fast, start, end),
    }


def figures(core_wave, controller_wave, vdd, periods):
    """Figures of the power bench from its two runs."""
    core = core_figures(core_wave, vdd, periods)
    controller = controller_figures(controller_wave, vdd, periods)

    clock_error = 100 * max(abs(controller["period_p"] / core["period_p"] - 1),
                            abs(controller["period_n"] / core["period_n"] - 1))
    if clock_error > CLOCK_TOLERANCE_PCT:
        raise measure.MeasureError(
            f"the controller run's clocks are {clock_error:.3g}% off the core's ring periods: "
            f"core {core['period_p'] * 1e6:.6g} and {core['period_n'] * 1e6:.6g} us, "
            f"controller {controller['period_p'] * 1e6:.6g} and {controller['period_n'] * 1e6:.6g} us")

    error = controller["code"] - controller["reference"]
    return {
        "average_uw": (core["power"] + controller["power"]) * 1e6,
        "core_uw": core["power"] * 1e6,
        "controller_uw": controller["power"] * 1e6,
        "count_error_lsb": abs(error),
        "count_error_signed": error,
        "code": controller["code"],
        "edge_faults": core["edge_faults"],
        "drift_pct": core["drift_pct"],
        "ratio": core["period_p"] / core["period_n"],
        "t_p_us": core["period_p"] * 1e6,
        "t_n_us": core["period_n"] * 1e6,
        "clock_error_pct": clock_error,
        "window_start_us": core["start"] * 1e6,
    }


def main():
    if len(sys.argv) != 2:
        fail("usage: power_figures.py PERIODS")
    periods = int(sys.argv[1])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        core = waves.read_wrdata(run_folder() / "power_core.txt", CORE_COLUMNS)
        controller = waves.read_wrdata(run_folder() / "power_ctrl.txt", CONTROLLER_COLUMNS)
        results = figures(core, controller, vdd, periods)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for name, value in results.items():
        emit(name, value)


if __name__ == "__main__":
    main()
