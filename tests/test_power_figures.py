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

# Ring P edge 0 of each run; the core's comes after its reset release.
CORE_START = power_figures.RESET_RELEASE + 3e-6
CONTROLLER_START = 30e-6

# 16 ring P periods of 100 us hold 1600/57 = 28.0702 ring N periods.
REFERENCE = 16 * PERIOD_P / PERIOD_N


# Edges are linear ramps, so that interpolated crossings give exact times.
RAMP = 0.4e-6


def ramps(cycles, period):
    x = (cycles % 1) * period
    inside = np.where(x < period / 2, np.minimum(x, period / 2 - x), -np.minimum(x - period / 2, period - x))
    return VDD * np.clip(0.5 + inside / RAMP, 0.0, 1.0)


def clock(time, period, phase):
    return ramps((time - phase) / period, period)


def edge(first, number):
    return first + number * PERIOD_P


def run(first, current_name, current, period_p=PERIOD_P, period_n=PERIOD_N, code=None):
    """One conversion whose window runs from ring P edge 4 to edge 20."""
    time = np.arange(0.0, edge(first, 23), STEP)
    wave = {
        "time": time,
        "clk_p": clock(time, period_p, first),
        "clk_n": clock(time, period_n, first - 2e-6),
        "swap": np.where((time > edge(first, 12) + 0.5e-6) & (time < edge(first, 20) + 0.5e-6), VDD, 0.0),
        "done": np.where((time > edge(first, 22) + 0.5e-6), VDD, 0.0),
        current_name: np.full(time.size, current),
    }
    if code is not None:
        for bit in range(16):
            wave[f"code{bit}"] = np.full(time.size, VDD if code >> bit & 1 else 0.0)
    return wave


def core_run(current=200e-9):
    return run(CORE_START, "core_current", current)


def controller_run(current=10e-9, code=28, period_p=PERIOD_P, period_n=PERIOD_N):
    return run(CONTROLLER_START, "ctrl_current", current, period_p, period_n, code)


def write_table(path, wave, names):
    rows = np.column_stack([wave[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def write_runs(folder, core=None, controller=None):
    write_table(folder / "power_core.txt", core or core_run(), power_figures.CORE_COLUMNS)
    write_table(folder / "power_ctrl.txt", controller or controller_run(), power_figures.CONTROLLER_COLUMNS)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT), "16"], env=environment,
                          capture_output=True, text=True)


def figures(core=None, controller=None):
    return power_figures.figures(core or core_run(), controller or controller_run(), VDD, 16)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_of_each_run_and_their_sum():
    results = figures()
    assert results["core_uw"] == pytest.approx(0.360, abs=1e-4)
    assert results["controller_uw"] == pytest.approx(0.018, abs=1e-5)
    assert results["average_uw"] == pytest.approx(0.378, abs=1e-4)


def test_twice_the_controller_current_is_twice_its_power():
    results = figures(controller=controller_run(current=20e-9))
    assert results["controller_uw"] == pytest.approx(0.036, abs=1e-5)
    assert results["core_uw"] == pytest.approx(0.360, abs=1e-4)
    assert results["average_uw"] == pytest.approx(0.396, abs=1e-4)


def test_power_is_averaged_over_each_window_only():
    core = core_run()
    outside = (core["time"] < edge(CORE_START, 4)) | (core["time"] > edge(CORE_START, 20))
    core["core_current"][outside] = 10e-6
    controller = controller_run()
    outside = (controller["time"] < edge(CONTROLLER_START, 4)) | (controller["time"] > edge(CONTROLLER_START, 20))
    controller["ctrl_current"][outside] = 10e-6
    results = figures(core, controller)
    assert results["core_uw"] == pytest.approx(0.360, rel=2e-3)
    assert results["controller_uw"] == pytest.approx(0.018, rel=0.05)


def test_window_and_periods_of_the_core_run():
    results = figures()
    assert results["window_start_us"] == pytest.approx(edge(CORE_START, 4) * 1e6, abs=0.1)
    assert results["t_p_us"] == pytest.approx(100, abs=0.01)
    assert results["t_n_us"] == pytest.approx(57, abs=0.01)
    assert results["ratio"] == pytest.approx(PERIOD_P / PERIOD_N, rel=1e-3)


# ----------------------------------------------------------------------------
# Code against the ideal clocks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", [28, 30, 26])
def test_count_error_keeps_its_sign_and_size(code):
    results = figures(controller=controller_run(code=code))
    assert results["code"] == code
    assert results["count_error_signed"] == pytest.approx(code - REFERENCE, abs=2e-3)
    assert results["count_error_lsb"] == pytest.approx(abs(code - REFERENCE), abs=2e-3)


def test_a_code_off_by_two_breaks_the_one_lsb_row():
    assert figures(controller=controller_run(code=28))["count_error_lsb"] < 0.1
    assert figures(controller=controller_run(code=30))["count_error_lsb"] > 1.9


def swapped(wave):
    wave["clk_p"], wave["clk_n"] = wave["clk_n"], wave["clk_p"]
    return wave


def test_clocks_swapped_in_one_run_fail():
    with pytest.raises(MeasureError, match="off the core"):
        figures(core=swapped(core_run()))
    with pytest.raises(MeasureError, match="off the core"):
        figures(controller=swapped(controller_run()))


def test_clocks_swapped_in_both_runs_give_a_large_count_error():
    results = figures(swapped(core_run()), swapped(controller_run()))
    assert results["count_error_signed"] == pytest.approx(28 - 16 * PERIOD_N / PERIOD_P, abs=2e-3)


def test_clocks_a_tenth_of_a_percent_off_pass_and_one_percent_fails():
    results = figures(controller=controller_run(period_n=1.001 * PERIOD_N))
    assert results["clock_error_pct"] == pytest.approx(0.1, abs=0.005)
    with pytest.raises(MeasureError, match="off the core"):
        figures(controller=controller_run(period_p=1.01 * PERIOD_P))


def test_clocks_off_the_core_periods_fail_naming_both_periods():
    with pytest.raises(MeasureError, match=r"off the core's ring periods: core 100 and 57 us, controller 100 and 57.2 us"):
        figures(controller=controller_run(period_n=57.2e-6))


def test_a_controller_run_with_ring_clocks_fails():
    controller = controller_run()
    time = controller["time"]
    cycles = np.where(time < edge(CONTROLLER_START, 12), (time - CONTROLLER_START) / PERIOD_P,
                      12 + (time - edge(CONTROLLER_START, 12)) / (1.04 * PERIOD_P))
    controller["clk_p"] = np.where(cycles % 1 < 0.5, VDD, 0.0)
    with pytest.raises(MeasureError, match="not an ideal clock"):
        figures(controller=controller)


# ----------------------------------------------------------------------------
# Edges and drift of the core run
# ----------------------------------------------------------------------------

def test_clean_clocks_have_no_edge_faults_and_no_drift():
    results = figures()
    assert results["edge_faults"] == 0
    assert results["drift_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("name", ["clk_p", "clk_n"])
def test_a_split_period_after_reset_is_one_fault(name):
    core = core_run()
    split = edge(CORE_START, 21) + 20e-6
    extra = (core["time"] > split) & (core["time"] < split + 0.3e-6)
    core[name] = np.where(extra, VDD - core[name], core[name])
    assert figures(core)["edge_faults"] == 1


def test_a_split_period_before_reset_is_left_out():
    core = core_run()
    split = power_figures.RESET_RELEASE / 2
    extra = (core["time"] > split) & (core["time"] < split + 0.3e-6)
    core["clk_p"] = np.where(extra, VDD - core["clk_p"], core["clk_p"])
    assert figures(core)["edge_faults"] == 0


def test_ring_p_slowing_by_one_percent_in_the_normal_half_is_one_percent_drift():
    core = core_run()
    time = core["time"]
    slow = (time >= edge(CORE_START, 8)) & (time < edge(CORE_START, 11) + 0.03 * PERIOD_P)
    cycles = np.where(time < edge(CORE_START, 8), (time - CORE_START) / PERIOD_P,
                      np.where(slow, 8 + (time - edge(CORE_START, 8)) / (1.01 * PERIOD_P),
                               11 + (time - edge(CORE_START, 11) - 0.03 * PERIOD_P) / PERIOD_P))
    core["clk_p"] = ramps(cycles, PERIOD_P)
    core["swap"] = np.where((cycles > 12.005) & (cycles < 20.005), VDD, 0.0)
    core["done"] = np.where(cycles > 22.005, VDD, 0.0)
    results = figures(core, controller_run(period_p=(1 + 0.03 / 16) * PERIOD_P))
    assert results["drift_pct"] == pytest.approx(1.0, abs=0.01)
    assert results["edge_faults"] == 0


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("which", ["core", "controller"])
def test_a_run_that_never_closes_a_window_fails(which):
    runs = {"core": core_run(), "controller": controller_run()}
    runs[which]["swap"] = np.zeros(runs[which]["time"].size)
    with pytest.raises(MeasureError, match=which):
        figures(runs["core"], runs["controller"])


@pytest.mark.parametrize("which", ["core", "controller"])
def test_done_before_the_window_closes_fails(which):
    runs = {"core": core_run(), "controller": controller_run()}
    first = CORE_START if which == "core" else CONTROLLER_START
    time = runs[which]["time"]
    runs[which]["done"] = np.where((time > edge(first, 10)) & (time < edge(first, 11)), VDD, 0.0)
    with pytest.raises(MeasureError, match=which):
        figures(runs["core"], runs["controller"])


def test_script_prints_every_figure(tmp_path):
    write_runs(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["average_uw"]) == pytest.approx(0.378, abs=1e-4)
    assert float(printed["core_uw"]) == pytest.approx(0.360, abs=1e-4)
    assert float(printed["controller_uw"]) == pytest.approx(0.018, abs=1e-5)
    assert float(printed["count_error_lsb"]) == pytest.approx(REFERENCE - 28, abs=2e-3)
    assert float(printed["edge_faults"]) == 0
    assert "drift_pct" in printed


@pytest.mark.parametrize("table", ["power_core.txt", "power_ctrl.txt"])
def test_missing_table_fails(tmp_path, table):
    write_runs(tmp_path)
    (tmp_path / table).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert table in result.stderr


@pytest.mark.parametrize("table, columns, missing", [
    ("power_core.txt", "CORE_COLUMNS", "core_current"),
    ("power_core.txt", "CORE_COLUMNS", "clk_n"),
    ("power_ctrl.txt", "CONTROLLER_COLUMNS", "ctrl_current"),
    ("power_ctrl.txt", "CONTROLLER_COLUMNS", "code0"),
])
def test_missing_column_fails(tmp_path, table, columns, missing):
    write_runs(tmp_path)
    wave = core_run() if table == "power_core.txt" else controller_run()
    names = [name for name in getattr(power_figures, columns) if name != missing]
    write_table(tmp_path / table, wave, names)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert f"no column {missing}" in result.stderr


@pytest.mark.parametrize("table", ["power_core.txt", "power_ctrl.txt"])
def test_garbled_table_fails(tmp_path, table):
    write_runs(tmp_path)
    lines = (tmp_path / table).read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / table).write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr
