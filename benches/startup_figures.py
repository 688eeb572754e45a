#!/usr/bin/env python3
# ============================================================================
# startup_figures.py  bias settling and first ring edges
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, ring_start, run_folder, withhold  # noqa: E402

# A generator below this at the end of the run has not started.
LEAST_CURRENT = 1e-9


def main():
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        wave = waves.read_wrdata(run_folder() / "startup.txt", ["time", "clk_p", "clk_n", "ibias"])
        time = wave["time"]

        bias = measure.start_time(time, wave["ibias"], 0.05, LEAST_CURRENT)
        second, faults, reason = ring_start(Rings(run_folder() / "startup.txt", level))
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    # A figure at the run's end means the event never came.
    emit("bias_us", bias * 1e6)
    emit("rings_us", max(second) * 1e6)
    emit("ring_p_us", second[0] * 1e6)
    emit("ring_n_us", second[1] * 1e6)
    emit("copy_branch_na", wave["ibias"][-1] * 1e9)
    # Rings that never started leave the edge row unmeasured, while the
    # times above still fail their own rows.
    if faults is None:
        withhold("edge_faults", reason)
    else:
        emit("edge_faults", faults)


if __name__ == "__main__":
    main()
