# ============================================================================
# test_clock_pwl.py  known-answer tests of the PWL clock sources
# ============================================================================

import importlib.util
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "clock_pwl.py"
spec = importlib.util.spec_from_file_location("clock_pwl", SCRIPT)
clock_pwl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_pwl)

# Two periods of 2 us from 1 us, with 0.3 ns edges
START  = 1e-6
PERIOD = 2e-6
STOP   = 4.5e-6
EDGE   = 0.3e-9

EXPECTED = [
    (0.0,            False),
    (1e-6,           False),
    (1e-6 + EDGE,    True),
    (2e-6,           True),
    (2e-6 + EDGE,    False),
    (3e-6,           False),
    (3e-6 + EDGE,    True),
    (4e-6,           True),
    (4e-6 + EDGE,    False),
]


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def pwl_points(text):
    """(time, level) pairs of the one PWL source in text."""
    inside = re.search(r"pwl\((.*)\)", text.replace("\n+", " "), re.S)
    assert inside, text
    words = inside[1].split()
    return [(float(time), level) for time, level in zip(words[0::2], words[1::2])]


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_two_periods_have_their_corners():
    points = clock_pwl.corners(START, PERIOD, STOP, EDGE)
    assert [level for _, level in points] == [level for _, level in EXPECTED]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in EXPECTED], abs=1e-15)


def test_mid_level_crossings_fall_half_a_period_after_each_rise():
    points = clock_pwl.corners(START, PERIOD, STOP, EDGE)
    pairs = list(zip(points, points[1:]))
    rises = [(low + high) / 2 for (low, before), (high, after) in pairs if not before and after]
    falls = [(high + low) / 2 for (high, before), (low, after) in pairs if before and not after]
    assert rises == pytest.approx([1e-6 + EDGE / 2, 3e-6 + EDGE / 2], abs=1e-15)
    assert falls == pytest.approx([2e-6 + EDGE / 2, 4e-6 + EDGE / 2], abs=1e-15)


def test_a_period_that_begins_at_stop_is_left_out():
    assert len(clock_pwl.corners(START, PERIOD, 5e-6, EDGE)) == 9
    assert len(clock_pwl.corners(START, PERIOD, 5.001e-6, EDGE)) == 13


def test_a_clock_from_zero_starts_with_its_rise():
    points = clock_pwl.corners(0.0, PERIOD, 3e-6, EDGE)
    assert points[:2] == [(0.0, False), (EDGE, True)]


def test_script_prints_the_source_with_the_supply_parameter():
    result = run_script("vclk_n", "clk_n", "1e-6", "2e-6", "4.5e-6")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("vclk_n clk_n 0 pwl(")
    points = pwl_points(result.stdout)
    assert [time for time, _ in points] == pytest.approx([time for time, _ in EXPECTED], abs=1e-15)
    assert [level for _, level in points] == ["{vdd}" if high else "0" for _, high in EXPECTED]


def test_script_keeps_long_run_edges_exact():
    result = run_script("vclk_p", "clk_p", "3e-05", "0.000108574", "0.00718588")
    assert result.returncode == 0, result.stderr
    points = pwl_points(result.stdout)
    assert len(points) == 1 + 4 * 66
    assert points[-2] == (pytest.approx(30e-6 + 65.5 * 108.574e-6, abs=1e-16), "{vdd}")
    assert points[-1] == (pytest.approx(30e-6 + 65.5 * 108.574e-6 + EDGE, abs=1e-16), "0")


# ----------------------------------------------------------------------------
# Time points in ngspice
# ----------------------------------------------------------------------------

def test_ngspice_puts_a_time_point_on_every_corner(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    source = run_script("vclk", "clk", "1e-6", "2e-6", "4.5e-6")
    assert source.returncode == 0, source.stderr
    (tmp_path / "clock.spice").write_text(source.stdout)
    (tmp_path / "clock.sp").write_text(
        "* clock corners\n.param vdd=1.8\n.include clock.spice\nrload clk 0 1k\n"
        ".control\nset wr_singlescale\ntran 1u 5u\nwrdata clock.txt v(clk)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "clock.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    table = (tmp_path / "clock.txt").read_text().split()
    times = [float(word) for word in table[0::2]]
    for corner, _ in EXPECTED:
        assert min(abs(time - corner) for time in times) < 1e-15, f"no time point at {corner:g} s"


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["vclk", "clk", "1u", "2e-6", "4.5e-6"], "'1u' is not a time in seconds"),
    (["vclk", "clk", "1e-6", "two", "4.5e-6"], "'two' is not a time in seconds"),
    (["vclk", "clk", "1e-6", "nan", "4.5e-6"], "not a finite time"),
    (["vclk", "clk", "1e-6", "2e-6"], "required: stop"),
    (["vclk", "clk", "1e-6", "0.5e-9", "4.5e-6"], "leaves no level"),
    (["vclk", "clk", "1e-6", "2e-6", "1e-6"], "is not after start"),
    (["vclk", "clk", "-0.000001", "2e-6", "4.5e-6"], "before 0"),
    (["vclk", "clk", "1e-6", "2e-6", "4.5e-6", "--edge", "0"], "is not positive"),
    (["iclk", "clk", "1e-6", "2e-6", "4.5e-6"], "does not start with v"),
    (["vclk", "clk p", "1e-6", "2e-6", "4.5e-6"], "is not a SPICE name"),
])
def test_bad_input_fails_with_a_message(arguments, message):
    result = run_script(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr
    assert message in result.stderr
