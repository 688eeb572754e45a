#!/usr/bin/env python3
# ============================================================================
# mirror_figures.py  trim figures from the ratio at eight codes
# ============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import measure, waves  # noqa: E402
from livetherm.bench import emit, fail, run_folder  # noqa: E402


def main():
    try:
        printed = waves.read_figures(run_folder() / "run.log")
        ratios = {code: printed[f"x_code{code}"] for code in measure.TRIM_CODES
                  if f"x_code{code}" in printed}
        figures = measure.trim_figures(ratios)
    except (measure.MeasureError, waves.WaveError) as error:
        fail(str(error))

    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
