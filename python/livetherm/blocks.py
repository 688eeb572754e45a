# ============================================================================
# blocks.py  block runs of the error model and their readers
# ============================================================================

import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np

from livetherm import measure, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"

# Temperatures of the block runs, in the order the decks run them
TEMPERATURES = (0.0, 35.0, 70.0)
SUPPLIES = (1.62, 1.8, 1.98)

# Ring charge and delay that time the first run's current step, near their
# tt values at 0 C. A run that comes out slower is run again on its own
# measured period.
SCHEDULE_CHARGE = {"ring_p": 2.2e-12, "ring_n": 1.2e-12}
SCHEDULE_DELAY = {"ring_p": 11e-6, "ring_n": 7.5e-6}

# The rise that starts each ring's first settled period, counted from 1,
# and the time in periods from the start at which that period ends. Ring N
# gives a short pulse as it starts, so its count runs one further.
SETTLED_RISE = {"ring_p": 3, "ring_n": 4}
SETTLED_POSITION = {"ring_p": 3.6, "ring_n": 4.3}

# Bench currents reach this far beyond the mirror's at each temperature
CURRENT_SPAN = 0.01

# Length of the ring runs' current and supply ramps, as in their decks
RAMP = 5e-6

TOKEN = re.compile(r"@[A-Z_]+@")


class ModelError(ValueError):
    pass


class BlockError(ModelError):
    """A block run that failed, or whose output cannot be read."""


# ----------------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------------

def environment(environ=None):
    """Corner, sample and file settings of a command bench."""
    environ = os.environ if environ is None else environ
    try:
        return {
            "header": pathlib.Path(environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(environ["SIGNOFF_NETLIST"]),
            "vdd": float(environ["SIGNOFF_VDD"]),
            "temp": float(environ["SIGNOFF_TEMP"]),
            "seed": int(environ.get("SIGNOFF_SEED") or 0),
            "corner": environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as error:
        raise BlockError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BlockError(f"bad corner setting: {error}") from None


def other_supplies(vdd):
    """The two supplies of SUPPLIES that the corner does not run at."""
    others = [supply for supply in SUPPLIES if abs(supply - vdd) > 1e-6]
    if len(others) != 2:
        raise BlockError(f"corner supply {vdd} V is not one of {SUPPLIES}")
    return others


def render(template, folder, settings, tokens, name=None):
    """Write a run copy of a block deck, named name or as the template, with its tokens filled in."""
    text = (BENCHES / template).read_text()
    fill = {"HEADER": settings["header"], "NETLIST": settings["netlist"], "ROOT": ROOT, **tokens}
    for token, value in fill.items():
        text = text.replace(f"@{token}@", str(value))
    left = TOKEN.findall(text)
    if left:
        raise BlockError(f"{template}: token {left[0]} was left unfilled")
    deck = pathlib.Path(folder) / (name or template)
    deck.write_text(text)
    return deck


def start(deck):
    """Start ngspice on a deck in its own folder; its log is the deck's name with .log."""
    log = deck.with_suffix(".log")
    handle = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                               stdout=handle, stderr=subprocess.STDOUT)
    return process, handle, log


def finish(process, handle, log):
    """Wait for a run and fail on a non-zero exit or an ngspice error line."""
    code = process.wait()
    handle.close()
    for line in log.read_text(errors="replace").splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower:
            raise BlockError(f"{log.name}: {line.strip()}")
    if code != 0:
        raise BlockError(f"ngspice exited with {code} on {log.name}")
    return log


def run(deck):
    """Run one deck to its end."""
    return finish(*start(deck))


def finish_all(started):
    """Wait for every started run, then fail with all of their errors at once."""
    failures = []
    for process in started:
        try:
            finish(*process)
        except BlockError as error:
            failures.append(str(error))
    if failures:
        raise BlockError("; ".join(failures))


def log_lines(path):
    """Lines of a run's log or printout."""
    try:
        return pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error}") from None


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class MirrorRuns:
    """Ring currents from the mirror block run, in A.

    `start`, `states` and `codes` map their keys to (ISINK_P, ISRC_N):
    start is the normal state at code 16 after the start-up, keyed by
    temperature; states adds the swapped states, keyed by (temperature,
    supply, swap, chop) at code 16; codes holds the normal state at 35 C
    and the corner supply, keyed by trim code. `settling` holds the change
    of IREFP/IREFN over the last 200 us of the start-up, of the first
    swapped state and of the normal state before the codes, keyed by
    (state, temperature).
    """
    start: dict
    states: dict
    codes: dict
    settling: dict


MIRROR_TAGS = ("start0", "start1", "early", "state", "return", "code", "supply")


def read_mirror(path, vdd, supplies):
    """Currents printed by the mirror deck, one `mirror` line a reading."""
    names = {"vdd": vdd, "supply_0": supplies[0], "supply_1": supplies[1]}
    early, start, states, codes = {}, {}, {}, {}
    for line in log_lines(path):
        fields = line.split()
        if not fields or fields[0] != "mirror":
            continue
        if len(fields) != 9 or fields[1] not in MIRROR_TAGS or fields[3] not in names:
            raise BlockError(f"{path}: garbled line {line.strip()!r}")
        try:
            temp = float(fields[2])
            code, swap, chop = (int(field) for field in fields[4:7])
            currents = (float(fields[7]), float(fields[8]))
        except ValueError:
            raise BlockError(f"{path}: garbled line {line.strip()!r}") from None
        if not all(np.isfinite(currents)) or min(currents) <= 0:
            raise BlockError(f"{path}: a current is not positive in {line.strip()!r}")

        tag, supply = fields[1], names[fields[3]]
        if tag in ("start0", "early", "return"):
            early[(tag, temp)] = currents
        elif tag == "start1":
            start[temp] = currents
            states[(temp, supply, 0, 0)] = currents
        elif tag == "code":
            codes[code] = currents
        else:
            states[(temp, supply, swap, chop)] = currents

    settling = {}
    for temp in TEMPERATURES:
        for swap, chop in ((1, 0), (1, 1)):
            if (temp, vdd, swap, chop) not in states:
                raise BlockError(f"{path}: no currents at {temp:g} C, SWAP {swap}, CHOP {chop}")
        if temp not in start or ("start0", temp) not in early or ("early", temp) not in early:
            raise BlockError(f"{path}: no start-up reading at {temp:g} C")
        settling[("start", temp)] = abs(ratio(start[temp]) / ratio(early[("start0", temp)]) - 1)
        settling[("swapped", temp)] = abs(ratio(states[(temp, vdd, 1, 0)]) / ratio(early[("early", temp)]) - 1)
    if ("return", 35.0) not in early or 16 not in codes:
        raise BlockError(f"{path}: no reading of the normal state before the trim codes")
    settling[("return", 35.0)] = abs(ratio(codes[16]) / ratio(early[("return", 35.0)]) - 1)
    missing = [code for code in range(32) if code not in codes]
    if missing:
        raise BlockError(f"{path}: no currents at codes {missing}")
    for supply in supplies:
        for swap, chop in ((0, 0), (1, 0), (1, 1)):
            if (35.0, supply, swap, chop) not in states:
                raise BlockError(f"{path}: no currents at {supply} V, SWAP {swap}, CHOP {chop}")
    return MirrorRuns(start, states, codes, settling)


def read_noise(path):
    """Frequency and output noise density of the noise deck's wrdata table."""
    try:
        table = waves.read_wrdata(path, ["frequency", "onoise_spectrum"])
    except waves.WaveError as error:
        raise BlockError(str(error)) from None
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BlockError(f"{path}: frequencies are not positive and rising")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BlockError(f"{path}: a noise density is not positive")
    return frequency, density


def ratio(currents):
    """Source over sink current of one reading."""
    sink, source = currents
    return source / sink


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class RingPoint:
    """One settled ring period and the steady current through it."""
    temp: float
    vdd: float
    current: float
    period: float


def read_schedule(log):
    """Step, stop and supply-hold times of each ring run, as its deck printed them."""
    found = {}
    for line in log_lines(log):
        fields = line.split()
        if fields[:1] != ["schedule"]:
            continue
        try:
            if len(fields) != 5:
                raise ValueError
            found[int(fields[1])] = tuple(float(field) for field in fields[2:])
        except ValueError:
            raise BlockError(f"{log}: garbled line {line.strip()!r}") from None
    if sorted(found) != list(range(len(TEMPERATURES))):
        raise BlockError(f"{log}: schedules for runs {sorted(found)}, not one for each temperature")
    return [found[index] for index in range(len(TEMPERATURES))]


def steady_current(time, current, start, end):
    """Time-weighted median of a current between two times.

    A ring draws its source's steady current through each timing ramp and
    short spikes at each stage start, as the port's capacitance recharges.
    The median over a whole period is the steady value, which is what the
    mirror run's DC reading gives; the mean would count the spikes too.
    """
    if not end > start:
        raise BlockError("a current window must end after it starts")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]))
    # Each interval between time points holds the mean of its two ends
    values = 0.5 * (i[1:] + i[:-1])
    weights = np.diff(t)
    order = np.argsort(values)
    cumulative = np.cumsum(weights[order])
    return float(values[order][np.searchsorted(cumulative, 0.5 * cumulative[-1])])


def whole_period(time, current, rises, after, skip, what):
    """A whole period after a time, skipping `skip` whole periods, with its steady current."""
    later = rises[rises > after]
    if later.size < skip + 2:
        raise BlockError(f"only {later.size} rises {what}")
    start, end = later[skip], later[skip + 1]
    return end - start, steady_current(time, current, start, end)


def read_ring(path, ring, temp, vdd, step, stop, hold, supplies=()):
    """Settled periods of one ring run: low current, high current, then each supply.

    The low-current period is the last whole one before the current step,
    and it must end on the settled rise or later. The high-current period is
    the first whole one that starts after the current ramp has ended, which
    is within 2e-5 of the settled one, and a supply step needs one period
    more.
    """
    try:
        wave = waves.read_wrdata(path, ["time", "out", "i(vmeas)"])
    except waves.WaveError as error:
        raise BlockError(str(error)) from None
    time, out, current = wave["time"], wave["out"], wave["i(vmeas)"]
    end = stop + len(supplies) * hold
    if time[-1] < end * (1 - 1e-4):
        raise BlockError(f"{path}: the run ends at {time[-1] * 1e6:.1f} us, before {end * 1e6:.1f} us")
    try:
        rises = measure.crossings(time, out, 0.5 * vdd, "rise")
    except measure.MeasureError as error:
        raise BlockError(f"{path}: {error}") from None

    before = rises[rises < step]
    if before.size < SETTLED_RISE[ring] + 1:
        raise BlockError(f"{path}: only {before.size} rises before the current step")
    low_start, low_end = before[-2], before[-1]
    points = [RingPoint(temp, vdd, steady_current(time, current, low_start, low_end), low_end - low_start)]

    period, steady = whole_period(time, current, rises[rises < stop], step + RAMP, 0, f"in {path} after the current step")
    points.append(RingPoint(temp, vdd, steady, period))
    for k, supply in enumerate(supplies):
        window = rises[rises < stop + (k + 1) * hold]
        period, steady = whole_period(time, current, window, stop + k * hold, 1, f"in {path} after the step to {supply} V")
        points.append(RingPoint(temp, supply, steady, period))
    for point in points:
        if not (point.current > 0 and point.period > 0):
            raise BlockError(f"{path}: a period or current is not positive at {point.temp:g} C")
    return points


# ----------------------------------------------------------------------------
# Rings on the mirror's output paths
# ----------------------------------------------------------------------------

# Whole periods the path reading spans, ending on the ring's last rise, and
# how far the first of them may lie from the second. Ring P alone on the
# mirror settles within 1e-5 a period at tt; the check catches a run that
# stops well short of settling (3e-4 between the fourth and fifth periods).
PATH_PERIODS = 2
PATH_SETTLED = 2e-4

# Length of each path run in the ring's own periods as its law estimates them
PATH_LENGTH = {"ring_p": 7, "ring_n": 9}


def read_bias(path, temp):
    """NBIAS and the PMOS gate-source voltage VDD - PBIAS at one temperature of the mirror run."""
    found = None
    for line in log_lines(path):
        fields = line.split()
        if fields[:1] != ["bias"]:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            here, nbias, gate_source = (float(field) for field in fields[1:])
        except ValueError:
            raise BlockError(f"{path}: garbled line {line.strip()!r}") from None
        if here == temp:
            found = (nbias, gate_source)
    if found is None:
        raise BlockError(f"{path}: no bias voltages at {temp:g} C")
    if not all(0 < value < 1.98 for value in found):
        raise BlockError(f"{path}: bias voltages {found} lie outside 0 to 1.98 V")
    return found


def read_path(path, ring, temp, vdd):
    """Settled period and steady current of one ring in one run of its path deck."""
    try:
        wave = waves.read_wrdata(path, ["time", "out", "i(vmeas)"])
    except waves.WaveError as error:
        raise BlockError(str(error)) from None
    time = wave["time"]
    try:
        rises = measure.crossings(time, wave["out"], 0.5 * vdd, "rise")
    except measure.MeasureError as error:
        raise BlockError(f"{path}: {error}") from None
    if rises.size < PATH_PERIODS + 2:
        raise BlockError(f"{path}: {ring} made only {rises.size} rises")
    periods = np.diff(rises[-PATH_PERIODS - 1:])
    if abs(periods[-1] / periods[0] - 1) > PATH_SETTLED:
        raise BlockError(f"{path}: {ring} periods {periods[0] * 1e6:.4f} and {periods[-1] * 1e6:.4f} us have not settled")
    start, end = rises[-PATH_PERIODS - 1], rises[-1]
    steady = steady_current(time, wave["i(vmeas)"], start, end)
    if not steady > 0:
        raise BlockError(f"{path}: {ring} current is not positive")
    return RingPoint(temp, vdd, steady, (end - start) / PATH_PERIODS)
