#!/usr/bin/env python3
# ============================================================================
# ratio_at_corners.py  datasheet plot of T_P/T_N over temperature
# ============================================================================

# Writes doc/plots/ratio_at_corners.png (committed) from the figures that
# the linearity bench printed in the CI run (`signoff run
# signoff/livetherm.toml`), extracted rings and mirror, TRIM = 16.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from livetherm import line  # noqa: E402

TEMPS = np.array([0, 10, 20, 30, 40, 50, 60, 70], dtype=float)

# Linearity bench, ratio_<T>c at each corner
RATIOS = {
    "tt":   [1.77373, 1.76113, 1.74820, 1.73520, 1.72242, 1.70987, 1.69747, 1.68566],
    "slow": [1.73284, 1.72196, 1.70970, 1.69698, 1.68388, 1.67077, 1.65782, 1.64516],
    "fast": [1.81119, 1.79852, 1.78632, 1.77410, 1.76180, 1.74951, 1.73777, 1.72612],
}


def main():
    nominal = line.RATIO_AT_35C + line.SLOPE_PER_K * (TEMPS - 35)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})

    upper.plot(TEMPS, nominal, "-", color="gray", label="nominal line")
    for corner, ratios in RATIOS.items():
        ratios = np.asarray(ratios)
        upper.plot(TEMPS, ratios, "o", label=corner)
        slope, intercept = np.polyfit(TEMPS, ratios, 1)
        lower.plot(TEMPS, (ratios - slope * TEMPS - intercept) / abs(slope), "o-", label=corner)
    upper.set_ylabel("T_P / T_N")
    upper.legend()
    upper.grid(True, alpha=0.3)

    lower.set_xlabel("temperature (C)")
    lower.set_ylabel("bow (C)")
    lower.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main()
