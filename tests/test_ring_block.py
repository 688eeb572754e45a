# ============================================================================
# test_ring_block.py  known-answer tests of the ring block figures
# ============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from livetherm.measure import MeasureError

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "ring_block_figures.py"
spec = importlib.util.spec_from_file_location("ring_block_figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def ring(period, high, duration, step=20e-9, vdd=1.8):
    time = np.arange(0.0, duration, step)
    value = np.where((time % period) < high, vdd, 0.0)
    return time, value


def write_table(path, time, out, clock):
    rows = ["time out clk"] + [f"{t:.9e} {o:.6e} {c:.6e}" for t, o, c in zip(time, out, clock)]
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Period and skew
# ----------------------------------------------------------------------------

def test_period_and_skew_of_an_unequal_square_wave():
    time, value = ring(100e-6, 52e-6, 1e-3)
    result = figures.ring_figures(time, value, value, 0.9)
    assert result["period_us"] == pytest.approx(100, abs=0.01)
    assert result["high_us"] == pytest.approx(52, abs=0.05)
    assert result["low_us"] == pytest.approx(48, abs=0.05)
    assert result["stage_skew_pct"] == pytest.approx(4, abs=0.05)
    assert result["edge_faults"] == 0


def test_skew_changes_sign_with_the_longer_half():
    time, value = ring(100e-6, 48e-6, 1e-3)
    result = figures.ring_figures(time, value, value, 0.9)
    assert result["stage_skew_pct"] == pytest.approx(-4, abs=0.05)


def test_start_up_edges_are_left_out():
    time, value = ring(100e-6, 50e-6, 1e-3)
    early = time < 100e-6
    value[early] = np.where((time[early] % 40e-6) < 20e-6, 1.8, 0.0)
    result = figures.ring_figures(time, value, value, 0.9)
    assert result["period_us"] == pytest.approx(100, abs=0.01)
    assert result["edge_faults"] == 0


# ----------------------------------------------------------------------------
# False edges
# ----------------------------------------------------------------------------

def test_a_runt_on_the_clock_is_counted():
    time, value = ring(100e-6, 50e-6, 1e-3)
    clock = value.copy()
    clock[(time > 630e-6) & (time < 630.05e-6)] = 0.0
    result = figures.ring_figures(time, value, clock, 0.9)
    # The runt is both a short pulse and a rise close to the last one.
    assert result["edge_faults"] == 2


def test_a_split_high_phase_is_counted():
    time, value = ring(100e-6, 50e-6, 1e-3)
    value[(time > 520e-6) & (time < 522e-6)] = 0.0
    result = figures.ring_figures(time, value, value, 0.9)
    # One close rise at the ring output and the same at the clock
    assert result["edge_faults"] == 2


def test_unequal_edge_counts_fail():
    rises = np.arange(200e-6, 1e-3, 100e-6)
    with pytest.raises(MeasureError):
        figures.stage_times(rises, rises[:-3] + 50e-6)


def test_too_few_cycles_fail():
    time, value = ring(100e-6, 50e-6, 450e-6)
    with pytest.raises(MeasureError):
        figures.ring_figures(time, value, value, 0.9)


# ----------------------------------------------------------------------------
# Current law
# ----------------------------------------------------------------------------

def stepped_ring(first, second, step, duration, high=0.5, sample=20e-9):
    """Square wave of one period up to the step and another after it."""
    time = np.arange(0.0, duration, sample)
    phase = np.where(time < step, (time % first) / first, ((time - step) % second) / second)
    return time, np.where(phase < high, 1.8, 0.0)


def test_a_charge_over_current_ring_has_exponent_minus_one():
    time, value = stepped_ring(100e-6, 80e-6, 1.6e-3, 2.6e-3)
    law = figures.current_law(time, value, 0.9, 1.6e-3, (20e-9, 25e-9))
    assert law["period_step_us"] == pytest.approx(80, abs=0.01)
    assert law["current_exponent"] == pytest.approx(-1, abs=0.002)
    assert law["charge_fc"] == pytest.approx(2000, rel=1e-3)
    assert law["fixed_delay_us"] == pytest.approx(0, abs=0.05)


def test_a_fixed_delay_is_split_off():
    # T = 1.9 pC / I + 5 us gives 100 us at 20 nA and 81 us at 25 nA.
    time, value = stepped_ring(100e-6, 81e-6, 1.6e-3, 2.6e-3)
    law = figures.current_law(time, value, 0.9, 1.6e-3, (20e-9, 25e-9))
    assert law["charge_fc"] == pytest.approx(1900, rel=1e-3)
    assert law["fixed_delay_us"] == pytest.approx(5, abs=0.05)


def test_a_falling_current_keeps_the_sign_of_the_exponent():
    time, value = stepped_ring(80e-6, 100e-6, 1.6e-3, 2.8e-3)
    law = figures.current_law(time, value, 0.9, 1.6e-3, (25e-9, 20e-9))
    assert law["current_exponent"] == pytest.approx(-1, abs=0.002)
    # A period that halves for a 25% step is far from a charge-over-current ring.
    time, value = stepped_ring(100e-6, 50e-6, 1.6e-3, 2.6e-3)
    law = figures.current_law(time, value, 0.9, 1.6e-3, (20e-9, 25e-9))
    assert law["current_exponent"] < -3


def test_too_few_periods_after_the_step_fail():
    time, value = stepped_ring(100e-6, 80e-6, 1.6e-3, 1.75e-3)
    with pytest.raises(MeasureError):
        figures.current_law(time, value, 0.9, 1.6e-3, (20e-9, 25e-9))


# ----------------------------------------------------------------------------
# The script on files
# ----------------------------------------------------------------------------

def run_script(folder, name, *step):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    step = step or ("1.6e-3", "20e-9", "25e-9")
    return subprocess.run([sys.executable, str(SCRIPT), name, *step], env=env,
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    time, value = stepped_ring(100e-6, 80e-6, 1.6e-3, 2.6e-3, high=0.51)
    write_table(tmp_path / "ring.txt", time, value, value)
    result = run_script(tmp_path, "ring.txt")
    assert result.returncode == 0, result.stderr
    assert "period_us = 100" in result.stdout
    assert "stage_skew_pct = 2" in result.stdout
    assert "edge_faults = 0" in result.stdout
    assert "period_step_us = 79.99" in result.stdout
    assert "current_exponent = -1.000" in result.stdout


def test_script_fails_on_a_bad_step_argument(tmp_path):
    time, value = stepped_ring(100e-6, 80e-6, 1.6e-3, 2.6e-3)
    write_table(tmp_path / "ring.txt", time, value, value)
    result = run_script(tmp_path, "ring.txt", "1.6e-3", "twenty", "25e-9")
    assert result.returncode != 0
    assert "period_us" not in result.stdout


def test_script_fails_on_a_missing_file(tmp_path):
    result = run_script(tmp_path, "absent.txt")
    assert result.returncode != 0
    assert "period_us" not in result.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "ring.txt").write_text("time out clk\n0 0 0\n1e-6 garbled 0\n2e-6 1.8 1.8\n")
    result = run_script(tmp_path, "ring.txt")
    assert result.returncode != 0
