# ============================================================================
# test_power_figures.py  known-answer tests of the power bench figures
# ============================================================================

import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from livetherm.measure import MeasureError

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "power_figures.py"
spec = importlib.util.spec_from_file_location("power_figures", SCRIPT)
power_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power_figures)

VDD = 1.8
STEP = 0.1e-6
PERIOD_P = 100e-6
PERIOD_N = 57e-6
PHASE_P = 3e-6
PHASE_N = 1e-6

# 16 ring P periods of 100 us hold 1600/57 = 28.0702 ring N periods.
REFERENCE = 16 * PERIOD_P / PERIOD_N


def clock(time, period, phase):
    return np.where(((time - phase) % period) < period / 2, VDD, 0.0)


def p_edge(number):
    return PHASE_P + number * PERIOD_P


def conversion(code=28, core=200e-9, controller=10e-9):
    """One conversion whose window runs from ring P edge 4 to edge 20."""
    time = np.arange(0.0, 2200e-6, STEP)
    wave = {
        "time": time,
        "clk_p": clock(time, PERIOD_P, PHASE_P),
        "clk_n": clock(time, PERIOD_N, PHASE_N),
        "swap": np.where((time > p_edge(12) + 0.5e-6) & (time < p_edge(20) + 0.5e-6), VDD, 0.0),
        "done": np.where((time > p_edge(21) + 0.5e-6) & (time < p_edge(22)), VDD, 0.0),
        "core_current": np.full(time.size, core),
        "ctrl_current": np.full(time.size, controller),
    }
    for bit in range(16):
        wave[f"code{bit}"] = np.full(time.size, VDD if code >> bit & 1 else 0.0)
    return wave


def write_table(path, wave, names=None):
    names = names or power_figures.COLUMNS
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT), "16"], env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_of_each_supply_and_their_sum():
    results = power_figures.figures(conversion(), VDD, 16)
    assert results["core_uw"] == pytest.approx(0.360, abs=1e-4)
    assert results["controller_uw"] == pytest.approx(0.018, abs=1e-5)
    assert results["average_uw"] == pytest.approx(0.378, abs=1e-4)


def test_power_is_averaged_over_the_window_only():
    wave = conversion()
    outside = (wave["time"] < p_edge(4)) | (wave["time"] > p_edge(20))
    wave["core_current"][outside] = 10e-6
    results = power_figures.figures(wave, VDD, 16)
    assert results["core_uw"] == pytest.approx(0.360, rel=2e-3)


def test_window_is_the_sixteen_periods_before_swap_falls():
    results = power_figures.figures(conversion(), VDD, 16)
    assert results["window_start_us"] == pytest.approx(p_edge(4) * 1e6, abs=0.1)
    assert results["ratio"] == pytest.approx(PERIOD_P / PERIOD_N, rel=1e-3)


# ----------------------------------------------------------------------------
# Code against the edge times
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [28, 30, 26])
def test_count_error_keeps_its_sign_and_size(code):
    results = power_figures.figures(conversion(code=code), VDD, 16)
    assert results["code"] == code
    assert results["count_error_signed"] == pytest.approx(code - REFERENCE, abs=2e-3)
    assert results["count_error_lsb"] == pytest.approx(abs(code - REFERENCE), abs=2e-3)


def test_a_code_off_by_two_breaks_the_one_lsb_row():
    assert power_figures.figures(conversion(code=28), VDD, 16)["count_error_lsb"] < 0.1
    assert power_figures.figures(conversion(code=30), VDD, 16)["count_error_lsb"] > 1.9


def test_swapped_clocks_give_a_large_count_error():
    wave = conversion()
    wave["clk_p"], wave["clk_n"] = wave["clk_n"], wave["clk_p"]
    results = power_figures.figures(wave, VDD, 16)
    assert results["count_error_signed"] == pytest.approx(28 - 16 * PERIOD_N / PERIOD_P, abs=2e-3)


# ----------------------------------------------------------------------------
# Edges and drift
# ----------------------------------------------------------------------------

def test_clean_clocks_have_no_edge_faults_and_no_drift():
    results = power_figures.figures(conversion(), VDD, 16)
    assert results["edge_faults"] == 0
    assert results["drift_p_pct"] == pytest.approx(0, abs=1e-3)
    assert results["drift_n_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("name", ["clk_p", "clk_n"])
def test_a_split_period_in_the_window_is_one_fault(name):
    wave = conversion()
    extra = (wave["time"] > 1000e-6) & (wave["time"] < 1000.3e-6)
    wave[name] = np.where(extra, VDD - wave[name], wave[name])
    assert power_figures.figures(wave, VDD, 16)["edge_faults"] == 1


def test_a_split_period_before_the_window_is_left_out():
    wave = conversion()
    extra = (wave["time"] > 200e-6) & (wave["time"] < 200.3e-6)
    wave["clk_p"] = np.where(extra, VDD - wave["clk_p"], wave["clk_p"])
    assert power_figures.figures(wave, VDD, 16)["edge_faults"] == 0


def test_ring_p_slowing_by_one_percent_is_plus_one_percent_drift():
    wave = conversion()
    time = wave["time"]
    cycles = np.where(time < p_edge(10), (time - PHASE_P) / PERIOD_P,
                      10 + (time - p_edge(10)) / (1.01 * PERIOD_P))
    wave["clk_p"] = np.where(cycles % 1 < 0.5, VDD, 0.0)
    results = power_figures.figures(wave, VDD, 16)
    assert results["drift_p_pct"] == pytest.approx(1.0, abs=0.01)
    assert results["edge_faults"] == 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_a_run_that_never_closes_a_window_fails():
    wave = conversion()
    wave["swap"] = np.zeros(wave["time"].size)
    with pytest.raises(MeasureError):
        power_figures.figures(wave, VDD, 16)


def test_done_before_the_window_closes_fails():
    wave = conversion()
    wave["done"] = np.where((wave["time"] > p_edge(10)) & (wave["time"] < p_edge(11)), VDD, 0.0)
    with pytest.raises(MeasureError):
        power_figures.figures(wave, VDD, 16)


def test_script_prints_every_figure(tmp_path):
    write_table(tmp_path / "power.txt", conversion())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["average_uw"]) == pytest.approx(0.378, abs=1e-4)
    assert float(printed["count_error_lsb"]) == pytest.approx(REFERENCE - 28, abs=2e-3)
    assert float(printed["edge_faults"]) == 0


def test_missing_table_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "power.txt" in result.stderr


@pytest.mark.parametrize("missing", ["ctrl_current", "clk_n", "code0"])
def test_missing_column_fails(tmp_path, missing):
    names = [name for name in power_figures.COLUMNS if name != missing]
    write_table(tmp_path / "power.txt", conversion(), names)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert f"no column {missing}" in result.stderr


def test_garbled_table_fails(tmp_path):
    write_table(tmp_path / "power.txt", conversion())
    lines = (tmp_path / "power.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "power.txt").write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr
