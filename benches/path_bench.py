#!/usr/bin/env python3
# ============================================================================
# path_bench.py  ring path factors on the die without mismatch
# ============================================================================

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from livetherm import blocks, model  # noqa: E402
from livetherm.bench import fail, run_folder  # noqa: E402

MISMATCH_ON = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", re.MULTILINE | re.IGNORECASE)


def main():
    folder = run_folder()
    try:
        settings = blocks.environment()
        if MISMATCH_ON.search(settings["header"].read_text()):
            fail("the path factors are read on the die without mismatch, and this run draws mismatch")
        fit = model.fit_blocks(folder, path_runs=True)
    except (OSError, model.ModelError) as error:
        fail(str(error))

    for ring, law in (("p", fit.ring_p), ("n", fit.ring_n)):
        for temp, factor in zip(law.temps, law.path, strict=True):
            print(f"k_{ring}_{temp:g}c = {factor:.9f}")


if __name__ == "__main__":
    main()
