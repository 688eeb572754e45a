# ============================================================================
# test_bench.py  known-answer tests of the ring-reading plumbing
# ============================================================================

import numpy as np
import pytest

from livetherm.bench import Rings, ring_start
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
