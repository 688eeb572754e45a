# ============================================================================
# test_controller.py  known-answer tests of the controller model
# ============================================================================

import json
import math
import pathlib
import time

import pytest

from livetherm import controller
from livetherm.controller import ControllerError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"

PERIOD_P = 100e-6
STEP = 0.00232
K = 1.73


def x_of(crossing, trim, step=STEP):
    """x = IREFP/IREFN at trim, with x = 1 at crossing for the nominal step."""
    return (1.0 + step * (trim - 16)) / (1.0 + STEP * (crossing - 16.0))


def principle(crossing, step=STEP, k=K, mismatch=0.0, period_p=PERIOD_P):
    """Ring periods from the principle equations, A = B at crossing.

    The chopped turnaround moves the swapped current by -mismatch and
    +mismatch in its two orientations.
    """

    def periods(trim, swap, chop):
        x = x_of(crossing, trim, step)
        if swap:
            return period_p / (x * (1.0 + (mismatch if chop else -mismatch))), period_p / k
        return period_p, period_p / (k * x)

    return periods


def counts(table, window=2048):
    """Ring periods that give exactly the counts A and B of table[trim]."""

    def periods(trim, swap, chop):
        a, b = table[trim]
        return PERIOD_P, PERIOD_P * window / (b if swap else a)

    return periods


def ramp(crossing_a, slope=16):
    """A rising and B falling through the trim codes, A = B near crossing_a."""
    return {trim: (3500 + slope * (trim - crossing_a), 3500 - slope * (trim - crossing_a))
            for trim in range(32)}


# Stage lengths

def test_stage_lengths_follow_length():
    assert controller.wait_periods(4) == 4
    assert controller.wait_periods(8) == 32
    assert controller.calibration_periods(4) == 2
    assert controller.calibration_periods(7) == 16
    assert controller.calibration_periods(8) == 2048
    assert controller.calibration_periods(14) == 2048
    assert controller.conversion_periods(12) == 4096
    assert controller.warmup_periods(4) == 4 + 6 * 6
    assert controller.warmup_periods(14) == 32 + 6 * 4098


def test_length_is_clamped():
    assert controller.clamp_length(0) == 4
    assert controller.clamp_length(3) == 4
    assert controller.clamp_length(9) == 9
    assert controller.clamp_length(15) == 14
    low = controller.run(principle(12.4), 2, 1, 0.3, 0.6)
    assert low == controller.run(principle(12.4), 4, 1, 0.3, 0.6)
    high = controller.run(principle(12.4), 15, 1, 0.3, 0.6)
    assert high.codes == controller.run(principle(12.4), 14, 1, 0.3, 0.6).codes


# Search

@pytest.mark.parametrize("crossing, expected", [(21.2, 21), (9.7, 10), (2.3, 2), (29.6, 30)])
def test_search_finds_the_crossing(crossing, expected):
    result = controller.run(principle(crossing), 14, 0, 0.4, 0.7)
    assert result.trim_code == expected
    assert result.decisions[0].trim == 16
    assert len(result.decisions) == 6


def test_search_misses_the_crossing_with_a_doubled_step():
    result = controller.run(principle(21.2, step=2 * STEP), 14, 0, 0.4, 0.7)
    assert result.trim_code != 21


def test_search_holds_at_the_ends_of_the_range():
    assert controller.run(principle(-4.0), 14, 0, 0.4, 0.7).trim_code == 0
    top = controller.run(principle(36.0), 14, 0, 0.4, 0.7)
    assert top.trim_code == 31
    assert top.decisions[-1].trim == 31


def test_decisions_follow_the_comparison():
    result = controller.run(counts(ramp(20.25)), 8, 0, 0.4, 0.7)
    trims = [decision.trim for decision in result.decisions]
    assert trims == [16, 24, 20, 22, 21, 20]
    first = result.decisions[0]
    assert (first.a, first.b) == (3500 + 16 * (16 - 20.25), 3500 - 16 * (16 - 20.25))


def test_equal_counts_keep_the_bit():
    table = ramp(20.0)
    result = controller.run(counts(table), 8, 0, 0.4, 0.7)
    assert [decision.trim for decision in result.decisions] == [16, 24, 20, 22, 21, 20]
    assert result.decisions[2].a == result.decisions[2].b
    assert result.trim_code == 20


# Neighbour choice, each order of unequal |A - B|

@pytest.mark.parametrize("crossing, last, neighbour, expected", [
    (20.3, 21, 20, 20),
    (20.7, 21, 20, 21),
    (21.3, 21, 22, 21),
    (21.7, 21, 22, 22),
])
def test_neighbour_with_the_smaller_distance_wins(crossing, last, neighbour, expected):
    result = controller.run(principle(crossing), 14, 0, 0.4, 0.7)
    assert result.decisions[-2].trim == last
    assert result.decisions[-1].trim == neighbour
    assert result.trim_code == expected


@pytest.mark.parametrize("crossing, expected", [(20.5, 20), (21.5, 21)])
def test_neighbour_tie_keeps_the_bit_decision(crossing, expected):
    result = controller.run(counts(ramp(crossing)), 8, 0, 0.4, 0.7)
    last, neighbour = result.decisions[-2:]
    assert abs(last.a - last.b) == abs(neighbour.a - neighbour.b)
    assert result.trim_code == expected


# Conversion

def test_conversion_counts_the_swap_average():
    result = controller.run(principle(-10.0), 14, 2, 0.2, 0.9)
    assert result.trim_code == 0
    x = x_of(-10.0, 0)
    assert x > 1.02
    for code in result.codes:
        assert abs(code - 16384 * K * (x + 1.0 / x) / 2.0) <= 1.0


def test_conversion_catches_a_factor_of_two_and_a_swapped_state():
    periods = counts({trim: (2800, 4000) for trim in range(32)})
    result = controller.run(periods, 14, 1, 0.5, 0.5)
    assert result.codes == [4 * 2800 + 4 * 4000]


def test_code_wraps_at_sixteen_bits():
    periods = counts({trim: (20000, 20000) for trim in range(32)})
    assert controller.run(periods, 14, 1, 0.5, 0.5).codes == [(8 * 20000) % 65536]


def test_search_and_convert_alone_agree_with_run():
    periods = principle(13.4, mismatch=0.0004)
    result = controller.run(periods, 14, 2, 0.3, 0.6)
    trim_code, decisions = controller.search(periods, 14, 0.3, 0.6)
    assert (trim_code, decisions) == (result.trim_code, result.decisions)
    codes = controller.convert(periods, trim_code, 14, 2, 0.25)
    x = x_of(13.4, trim_code)
    for code in codes:
        assert abs(code - 16384 * K * (x + 1.0 / x) / 2.0) <= 1.5
    assert abs(codes[0] - result.codes[0]) <= 1


def test_run_at_length_14_is_fast():
    periods = principle(13.4)
    start = time.perf_counter()
    for _ in range(20):
        controller.run(periods, 14, 1, 0.3, 0.6)
    assert (time.perf_counter() - start) / 20 < 0.05


# Results confirmed on the RTL and the gate netlist

def test_runs_confirmed_in_simulation():
    confirmed = json.loads((CASES / "confirmed_runs.json").read_text())
    for case in confirmed["cases"]:
        periods = principle(case["crossing"], confirmed["step"], case["k"],
                            confirmed["chop_mismatch"], confirmed["period_p"])
        result = controller.run(periods, case["length"], 1, case["phase_p"], case["phase_n"])
        assert result.trim_code == case["trim_code"]
        assert [[d.trim, d.a, d.b] for d in result.decisions] == case["decisions"]
        assert result.codes == case["codes"]


# Garbled input

@pytest.mark.parametrize("bad", [
    lambda trim, swap, chop: (-PERIOD_P, PERIOD_P / 2),
    lambda trim, swap, chop: (PERIOD_P, math.nan),
    lambda trim, swap, chop: (PERIOD_P, math.inf),
    lambda trim, swap, chop: (PERIOD_P, 0.0),
    lambda trim, swap, chop: (PERIOD_P,),
    lambda trim, swap, chop: PERIOD_P,
    lambda trim, swap, chop: (PERIOD_P, "fast"),
    lambda trim, swap, chop: (PERIOD_P, PERIOD_P * 1.2),
])
def test_garbled_periods_raise(bad):
    with pytest.raises(ControllerError):
        controller.run(bad, 8)


@pytest.mark.parametrize("phase", [-0.1, 1.0, math.nan, None])
def test_garbled_phase_raises(phase):
    with pytest.raises(ControllerError):
        controller.run(principle(16.0), 8, 1, phase, 0.5)


def test_garbled_length_raises():
    with pytest.raises(ControllerError):
        controller.run(principle(16.0), 8.0)


@pytest.mark.parametrize("trim_code, conversions", [(32, 1), (-1, 1), (16, -1), (16, 1.5)])
def test_garbled_conversion_request_raises(trim_code, conversions):
    with pytest.raises(ControllerError):
        controller.convert(principle(16.0), trim_code, 8, conversions)
