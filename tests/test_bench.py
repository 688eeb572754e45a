# ============================================================================
# test_bench.py  known-answer tests of the ring-reading plumbing
# ============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from livetherm.bench import Rings, conversion, ring_start
from livetherm.measure import MeasureError


def write_rings(path, slow_period, fast_period, start=0.0, duration=1e-3, step=0.05e-6):
    time = np.arange(0.0, duration, step)
    running = time >= start
    slow = np.where(running & (((time - start) % slow_period) < slow_period / 2), 1.8, 0.0)
    fast = np.where(running & (((time - start) % fast_period) < fast_period / 2), 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write("time clk_p clk_n\n")
        for row in zip(time, slow, fast):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_ratio_and_start_of_two_clean_rings(tmp_path):
    write_rings(tmp_path / "rings.txt", 100e-6, 40e-6, start=105e-6)
    rings = Rings(tmp_path / "rings.txt", 0.9)
    assert rings.ratio(300e-6, 900e-6) == pytest.approx(2.5, rel=1e-3)
    second, faults, reason = ring_start(rings)
    assert second[0] == pytest.approx(205e-6, abs=0.2e-6)
    assert second[1] == pytest.approx(105e-6 + 40e-6, abs=0.2e-6)
    assert faults == 0 and reason == ""


def test_a_ring_that_never_starts_gives_the_run_end(tmp_path):
    write_rings(tmp_path / "rings.txt", 100e-6, 40e-6, start=2e-3)
    second, faults, reason = ring_start(Rings(tmp_path / "rings.txt", 0.9))
    assert second == [pytest.approx(1e-3, abs=0.1e-6)] * 2
    assert faults is None and reason


def test_rings_need_their_columns(tmp_path):
    (tmp_path / "rings.txt").write_text("time clk_p\n0 0\n1e-6 1.8\n2e-6 0\n")
    with pytest.raises(ValueError):
        Rings(tmp_path / "rings.txt", 0.9)
    with pytest.raises(MeasureError):
        write_rings(tmp_path / "short.txt", 100e-6, 40e-6, duration=150e-6)
        Rings(tmp_path / "short.txt", 0.9).ratio(0, 150e-6)


# ----------------------------------------------------------------------------
# Start-up script
# ----------------------------------------------------------------------------

STARTUP = pathlib.Path(__file__).resolve().parent.parent / "benches" / "startup_figures.py"


def write_startup(path, start, current):
    write_rings(path / "rings.txt", 100e-6, 40e-6, start=start, duration=1.5e-3, step=0.5e-6)
    rows = (path / "rings.txt").read_text().splitlines()
    lines = ["time clk_p clk_n ibias"]
    for row in rows[1:]:
        time = float(row.split()[0])
        lines.append(f"{row} {current * min(1.0, time / 300e-6):.6e}")
    (path / "startup.txt").write_text("\n".join(lines) + "\n")


def run_startup(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(STARTUP)], env=env, capture_output=True, text=True)


def test_startup_script_prints_every_figure(tmp_path):
    write_startup(tmp_path, 105e-6, 2e-9)
    result = run_startup(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "ring_p_us = 205" in result.stdout
    assert "edge_faults = 0" in result.stdout


def test_rings_that_never_start_leave_only_the_edge_row_unmeasured(tmp_path):
    write_startup(tmp_path, 2e-3, 0.0)
    result = run_startup(tmp_path)
    assert result.returncode == 0, result.stderr
    # The run ends at the last sample, 1499.5 us.
    assert "rings_us = 1499.5" in result.stdout
    assert "bias_us = 1499.5" in result.stdout
    assert "edge_faults" not in result.stdout
    assert "edge_faults not measured" in result.stderr


def test_startup_script_fails_on_a_missing_file(tmp_path):
    result = run_startup(tmp_path)
    assert result.returncode != 0
    assert "bias_us" not in result.stdout


# ----------------------------------------------------------------------------
# Conversion window
# ----------------------------------------------------------------------------

def step_wave(time, rises, falls):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value[(time >= rise) & (time < fall)] = 1.8
    return value


def test_conversion_window_closes_before_done_and_after_the_search():
    time = np.arange(0.0, 1800e-6, 0.05e-6)
    wave = {
        "time":  time,
        "clk_p": np.where((time % 100e-6) < 50e-6, 1.8, 0.0),
        "clk_n": np.where((time % 40e-6) < 20e-6, 1.8, 0.0),
        "swap":  step_wave(time, [200.5e-6, 1000.5e-6], [400.5e-6, 1400.5e-6]),
        "done":  step_wave(time, [1600.5e-6], [1700.5e-6]),
    }
    slow, fast, start, end = conversion(wave, 0.9, 8, "test")
    assert (start, end) == (pytest.approx(600e-6, abs=0.1e-6), pytest.approx(1400e-6, abs=0.1e-6))

    wave["done"] = step_wave(time, [300.5e-6], [350.5e-6])
    with pytest.raises(MeasureError):
        conversion(wave, 0.9, 8, "test")
