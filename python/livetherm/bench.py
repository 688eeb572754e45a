# ============================================================================
# bench.py  shared plumbing of the bench post scripts
# ============================================================================

import os
import pathlib
import sys


def run_folder():
    """The folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def withhold(name, reason):
    """Leave a figure out, so that its row reads as not measured, and say why."""
    print(f"{name} not measured: {reason}", file=sys.stderr)


def fail(message):
    """Stop a post script with a message and a non-zero exit."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


class Rings:
    """Edges of both ring clocks in one wrdata table, P ring first."""

    def __init__(self, path, level, columns=("clk_p", "clk_n")):
        from livetherm import measure, waves

        wave = waves.read_wrdata(path, ["time", *columns])
        time = wave["time"]
        self.end = float(time[-1])
        self.rise = [measure.crossings(time, wave[name], level, "rise") for name in columns]
        self.fall = [measure.crossings(time, wave[name], level, "fall") for name in columns]

    def ratio(self, start, end):
        """T_P/T_N over the ring P periods inside the window."""
        from livetherm import measure

        return measure.window_ratio(self.rise[0], self.rise[1], start, end)

    def drift(self, start, end):
        """Each ring's last period over its first inside the window, in %."""
        from livetherm import measure

        return [measure.drift_pct(edges, start, end) for edges in self.rise]

    def edge_faults(self, start):
        """False edges of both rings from start to the end of the run."""
        from livetherm import measure

        return sum(measure.edge_faults(rise[rise >= start], fall[fall >= start])
                   for rise, fall in zip(self.rise, self.fall))


def conversion(wave, level, periods, run):
    """Ring edges and the window of the first conversion of one run.

    The search toggles SWAP before the first conversion, so the window is
    the one that closes on the last SWAP fall before DONE first rises.
    """
    from livetherm import measure

    time = wave["time"]
    slow = measure.crossings(time, wave["clk_p"], level, "rise")
    fast = measure.crossings(time, wave["clk_n"], level, "rise")
    swap_fall = measure.crossings(time, wave["swap"], level, "fall")
    done_rise = measure.crossings(time, wave["done"], level, "rise")
    if swap_fall.size == 0 or done_rise.size == 0:
        raise measure.MeasureError(f"no complete conversion in the {run} run: swap never fell or done never rose")
    closing = swap_fall[swap_fall < done_rise[0]]
    if closing.size == 0:
        raise measure.MeasureError(f"done rose before the first window closed in the {run} run")
    start, end = measure.count_window(slow, closing[-1], periods)
    return slow, fast, start, end


def ring_start(rings):
    """Second rising edge of each ring, and the false edges after both.

    Start-up periods shrink as the bias comes up, so only runts and split
    periods after both second edges count. A ring that never started gives
    the run's end as its edge, and its edge faults come back as None with
    the reason, so a bench can print its times before it fails.
    """
    from livetherm import measure

    second = [measure.nth_edge(edges, 2, rings.end) for edges in rings.rise]
    try:
        return second, rings.edge_faults(max(second)), ""
    except measure.MeasureError as error:
        return second, None, str(error)
