#!/usr/bin/env python3
# ============================================================================
# sensor_figures.py  ratio count against the rings' edge times
# ============================================================================

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import Rings, conversion, emit, fail, run_folder  # noqa: E402

# Reset rises here in the deck, and edges are checked from then on.
RESET_RELEASE = 300e-6

BITS = [f"code{bit}" for bit in range(15, -1, -1)]


def main():
    if len(sys.argv) != 2:
        fail("usage: sensor_figures.py PERIODS")
    periods = int(sys.argv[1])
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    try:
        wave = waves.read_wrdata(run_folder() / "sensor.txt", ["time", "clk_p", "clk_n", "swap", "done"] + BITS)
        time = wave["time"]
        slow, fast, start, end = conversion(wave, level, periods, "sensor")
        reference = measure.count_reference(fast, start, end)
        code = measure.read_code(time, [wave[bit] for bit in BITS], time[-1], level)
        inside = fast[(fast >= start) & (fast <= end)]

        drift = measure.normal_half_drift_pct(slow, fast, start, periods)

        faults = Rings(run_folder() / "sensor.txt", level).edge_faults(RESET_RELEASE)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    emit("count_error_lsb", abs(code - reference))
    emit("count_error_signed", code - reference)
    emit("code", code)
    emit("ratio", reference / periods)
    emit("t_p_us", (end - start) / periods * 1e6)
    emit("t_n_us", measure.mean_period(inside) * 1e6)
    emit("drift_pct", drift)
    emit("edge_faults", faults)


if __name__ == "__main__":
    main()
