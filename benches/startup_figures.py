#!/usr/bin/env python3
# ============================================================================
# startup_figures.py  bias settling and first ring edges
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, run_folder  # noqa: E402

# A generator below this at the end of the run has not started.
LEAST_CURRENT = 1e-9


def main():
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        wave = waves.read_wrdata(run_folder() / "startup.txt", ["time", "clk_p", "clk_n", "ibias"])
        time = wave["time"]
        end = time[-1]

        bias = measure.start_time(time, wave["ibias"], 0.05, LEAST_CURRENT)
        second = [measure.nth_edge(measure.crossings(time, wave[clock], level, "rise"), 2, end)
                  for clock in ("clk_p", "clk_n")]
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    # Start-up periods shrink as the bias comes up, so only runts and split
    # periods after both second edges count. A ring that never started
    # leaves too few edges, and the run fails after its figures.
    try:
        faults = Rings(run_folder() / "startup.txt", level).edge_faults(max(second))
    except measure.MeasureError as error:
        faults, reason = None, str(error)

    # A figure at the run's end means the event never came.
    emit("bias_us", bias * 1e6)
    emit("rings_us", max(second) * 1e6)
    emit("ring_p_us", second[0] * 1e6)
    emit("ring_n_us", second[1] * 1e6)
    emit("copy_branch_na", wave["ibias"][-1] * 1e9)
    if faults is None:
        fail(f"no edge faults: {reason}")
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
