#!/usr/bin/env python3
# ============================================================================
# ratio_vs_temperature.py  datasheet plot of T_P/T_N over temperature
# ============================================================================

# Writes doc/plots/ratio_vs_temperature.png (committed) from the figures of
# the linearity bench at tt in the CI run (`signoff run
# signoff/livetherm.toml`), with the extracted rings and mirror.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from livetherm import line  # noqa: E402

TEMPS = np.array([0, 10, 20, 30, 40, 50, 60, 70], dtype=float)
RATIOS = np.array([1.77373, 1.76113, 1.74820, 1.73520, 1.72242, 1.70987, 1.69747, 1.68566])


def main():
    nominal = line.RATIO_AT_35C + line.SLOPE_PER_K * (TEMPS - 35)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})

    upper.plot(TEMPS, RATIOS, "o", label="extracted rings and mirror, tt")
    upper.plot(TEMPS, nominal, "-", label="nominal line")
    upper.set_ylabel("T_P / T_N")
    upper.legend()
    upper.grid(True, alpha=0.3)

    lower.plot(TEMPS, (RATIOS - nominal) / abs(line.SLOPE_PER_K), "o-")
    lower.set_xlabel("temperature (C)")
    lower.set_ylabel("residual (C)")
    lower.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main()
