#!/usr/bin/env python3
# ============================================================================
# startup.py  datasheet plot of the start-up after a supply ramp
# ============================================================================

# Writes doc/plots/startup.png (committed) from the start-up bench's run
# folders of a sign-off run, for example
# `python3 doc/plots/startup.py build/signoff/livetherm/spec/startup`.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from livetherm import waves  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: startup.py STARTUP_RUN_FOLDER")
    folder = pathlib.Path(sys.argv[1])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True)
    for offset, corner in enumerate(CORNERS):
        wave = waves.read_wrdata(folder / corner / "startup.txt", ["time", "clk_p", "clk_n", "ibias"])
        time_us = 1e6 * wave["time"]
        upper.plot(time_us, 1e9 * wave["ibias"], label=corner)
        lower.plot(time_us, wave["clk_p"] + 2.2 * offset, color=f"C{offset}", linewidth=0.8)
    upper.set_ylabel("MCOPY drain current (nA)")
    upper.legend()
    upper.grid(True, alpha=0.3)

    lower.set_xlabel("time from the start of the supply ramp (µs)")
    lower.set_ylabel("CLK_P, offset per corner (V)")
    lower.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main()
