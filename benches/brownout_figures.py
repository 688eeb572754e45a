#!/usr/bin/env python3
# ============================================================================
# brownout_figures.py  ring restart time after a supply dip
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, emit, fail, ring_start, run_folder, withhold  # noqa: E402


def main():
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        second, faults, reason = ring_start(Rings(run_folder() / "brownout.txt", level))
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    # A figure at the run's end means the event never came.
    emit("rings_us", max(second) * 1e6)
    emit("ring_p_us", second[0] * 1e6)
    emit("ring_n_us", second[1] * 1e6)
    # Rings that never started leave the edge row unmeasured, while the
    # times above still fail their own rows.
    if faults is None:
        withhold("edge_faults", reason)
    else:
        emit("edge_faults", faults)


if __name__ == "__main__":
    main()
