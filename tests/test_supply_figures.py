# ============================================================================
# test_supply_figures.py  known-answer tests of the supply bench figures
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from livetherm import line

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "supply_figures.py"

SUPPLIES = (1.62, 1.8, 1.98)
PERIOD_P = 100e-6
RATIO = 1.75
SWITCH = 2450e-6      # the ring N period changes here, between the two read windows
END = 3200e-6
STEP = 0.05e-6
RAMP = 0.2e-6         # linear edges, so that interpolated crossings are exact


def clock(time, periods):
    """Clock with linear edges whose period is periods[0] before SWITCH and periods[1] after."""
    before, after = periods
    phase = np.where(time < SWITCH, (time - 25e-6) / before,
                     (SWITCH - 25e-6) / before + (time - SWITCH) / after)
    cycle = phase % 1.0
    width = RAMP / np.where(time < SWITCH, before, after)
    # signed phase from the nearest edge, positive on the high side
    distance = np.where(cycle < 0.25, cycle, np.where(cycle < 0.75, 0.5 - cycle, cycle - 1.0))
    return 1.8 * np.clip(0.5 + distance / width, 0.0, 1.0)


def write_runs(folder, before_c_per_v, last_c_per_v, end=END, skip=None, supply_offset=0.0):
    time = np.arange(0.0, end + STEP / 2, STEP)
    for supply in SUPPLIES:
        if supply == skip:
            continue
        ratios = [RATIO + figure * line.SLOPE_PER_K * (supply - 1.8) for figure in (before_c_per_v, last_c_per_v)]
        table = np.column_stack([time, clock(time, (PERIOD_P, PERIOD_P)),
                                 clock(time, [PERIOD_P / ratio for ratio in ratios]),
                                 np.full(time.size, supply + supply_offset)])
        np.savetxt(folder / f"supply_{supply:g}.txt", table, fmt="%.12e", header="time clk_p clk_n vdd",
                   comments="")


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    figures = {}
    for row in result.stdout.splitlines():
        name, value = row.split(" = ")
        figures[name] = float(value)
    return result, figures


def test_the_figure_comes_from_the_last_window_and_the_change_from_the_one_before(tmp_path):
    write_runs(tmp_path, before_c_per_v=-0.5, last_c_per_v=1.5)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sensitivity_c_per_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["settle_c_per_v"] == pytest.approx(2.0, abs=1e-3)
    assert figures["low_half_c_per_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["high_half_c_per_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["ratio_1v80"] == pytest.approx(RATIO, rel=1e-6)
    assert figures["edge_faults"] == 0


def test_the_windows_are_not_swapped(tmp_path):
    write_runs(tmp_path, before_c_per_v=1.5, last_c_per_v=-0.5)
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sensitivity_c_per_v"] == pytest.approx(-0.5, abs=1e-3)
    assert figures["settle_c_per_v"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("fault", ["missing", "short", "supply"])
def test_a_missing_short_or_wrong_run_fails(tmp_path, fault):
    write_runs(tmp_path, 0.0, 1.0, skip=1.98 if fault == "missing" else None,
               end=3000e-6 if fault == "short" else END, supply_offset=0.01 if fault == "supply" else 0.0)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "sensitivity_c_per_v" not in figures and "error:" in result.stderr
