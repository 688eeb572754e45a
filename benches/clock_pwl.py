#!/usr/bin/env python3
# ============================================================================
# clock_pwl.py  ideal clock as a PWL source with edge corners
# ============================================================================

import argparse
import math
import re
import sys

# Corners of one rise and one fall on each line of the source
CORNERS_PER_LINE = 4


class ClockError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corners(start, period, stop, edge):
    """(time, high) corners of a 50% clock that rises at start.

    Every period that begins before stop is given whole. Each edge has a
    corner at both ends, so that ngspice puts a time point on each.
    """
    for name, value in (("start", start), ("period", period), ("stop", stop), ("edge", edge)):
        if not math.isfinite(value):
            raise ClockError(f"{name} is not a finite number")
    if start < 0:
        raise ClockError(f"start {start:g} s is before 0")
    if edge <= 0:
        raise ClockError(f"edge {edge:g} s is not positive")
    if period <= 2 * edge:
        raise ClockError(f"period {period:g} s leaves no level between two {edge:g} s edges")
    if stop <= start:
        raise ClockError(f"stop {stop:g} s is not after start {start:g} s")

    points = [(0.0, False)] if start > 0 else []
    # A period that begins at stop in all but rounding is left out.
    number = 0
    while (rise := start + number * period) < stop - 1e-9 * period:
        fall = rise + period / 2
        points += [(rise, False), (rise + edge, True), (fall, True), (fall + edge, False)]
        number += 1
    return points


def source(name, node, points, high):
    """Voltage source from node to ground that follows the corners."""
    levels = {False: "0", True: f"{{{high}}}"}
    pairs = [f"{time:.15g} {levels[level]}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), CORNERS_PER_LINE):
        lines.append("+ " + "  ".join(pairs[first:first + CORNERS_PER_LINE]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def seconds(text):
    """A time in seconds, as a plain number."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time in seconds") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite time")
    return value


def spice_name(text):
    if not re.fullmatch(r"[A-Za-z_][\w.]*", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a SPICE name")
    return text


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def main():
    parser = Parser(description="Print an ideal clock as a PWL voltage source.")
    parser.add_argument("name", type=spice_name, help="source name, starting with v")
    parser.add_argument("node", type=spice_name, help="node that the source drives")
    parser.add_argument("start", type=seconds, help="first rising edge, in s")
    parser.add_argument("period", type=seconds, help="clock period, in s")
    parser.add_argument("stop", type=seconds, help="no period begins at or after this time, in s")
    parser.add_argument("--edge", type=seconds, default=0.3e-9, help="rise and fall time, in s")
    parser.add_argument("--high", type=spice_name, default="vdd", help="parameter that sets the high level")
    arguments = parser.parse_args()

    if not arguments.name.lower().startswith("v"):
        parser.error(f"source name {arguments.name} does not start with v")
    try:
        points = corners(arguments.start, arguments.period, arguments.stop, arguments.edge)
    except ClockError as error:
        parser.error(str(error))
    sys.stdout.write(source(arguments.name, arguments.node, points, arguments.high))


if __name__ == "__main__":
    main()
