#!/usr/bin/env python3
# ============================================================================
# trim_transfer.py  datasheet plot of IREFP/IREFN against trim code
# ============================================================================

# Writes doc/plots/trim_transfer.png (committed) from the mirror bench's run
# folders of a sign-off run, for example
# `python3 doc/plots/trim_transfer.py build/signoff/livetherm/spec/mirror`.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "python"))

from livetherm import measure, waves  # noqa: E402


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: trim_transfer.py MIRROR_RUN_FOLDER")
    runs = sorted(pathlib.Path(sys.argv[1]).glob("tt_sample_*/run.log"))
    if not runs:
        sys.exit(f"no tt samples under {sys.argv[1]}")

    figure, axes = plt.subplots(figsize=(5, 3.2))
    for run in runs:
        printed = waves.read_figures(run)
        codes = sorted(code for code in measure.TRIM_CODES if f"x_code{code}" in printed)
        axes.plot(codes, [100 * (printed[f"x_code{code}"] - 1) for code in codes],
                  "-", color="tab:blue", alpha=0.35, linewidth=1)
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("IREFP/IREFN − 1 (%)")
    axes.set_title(f"mirror bench, tt, {len(runs)} mismatch samples", fontsize=9)
    axes.grid(True, alpha=0.3)

    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_suffix(".png"), dpi=90)


if __name__ == "__main__":
    main()
