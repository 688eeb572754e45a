# ============================================================================
# bench.py  shared plumbing of the bench post scripts
# ============================================================================

import os
import pathlib
import sys

# Ring periods are taken after the bias and both rings have settled.
SETTLED = 0.6e-3


def run_folder():
    """The folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    """Stop a post script with a message and a non-zero exit."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def ring_ratio(name, level, after):
    """Steady periods of both rings and their ratio T_P/T_N from one wrdata table."""
    from livetherm import measure, waves

    wave = waves.read_wrdata(run_folder() / name, ["time", "clk_p", "clk_n"])
    slow = measure.crossings(wave["time"], wave["clk_p"], level, "rise")
    fast = measure.crossings(wave["time"], wave["clk_n"], level, "rise")
    period_p = measure.steady_period(slow, after)
    period_n = measure.steady_period(fast, after)
    return period_p, period_n, period_p / period_n
