# ============================================================================
# test_model.py  known-answer tests of the error model
# ============================================================================

import dataclasses
import pathlib

import numpy as np
import pytest

from livetherm import blocks, controller, line, model
from livetherm.blocks import BlockError, ModelError, RingPoint

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
SUPPLIES = (1.62, 1.98)


# ----------------------------------------------------------------------------
# Synthetic sensor
# ----------------------------------------------------------------------------

def mirror_runs(x16=1.0, step=0.0025, current=20e-9):
    """Equal legs but for x16 at code 16 and a linear trim, the same at every temperature and supply."""
    states = {}
    for temp in blocks.TEMPERATURES:
        states[(temp, 1.8, 0, 0)] = (current, current * x16)
        states[(temp, 1.8, 1, 0)] = (current * x16, current)
        states[(temp, 1.8, 1, 1)] = (current * x16, current)
    for supply in SUPPLIES:
        for key in ((0, 0), (1, 0), (1, 1)):
            states[(35.0, supply, *key)] = states[(35.0, 1.8, *key)]
    codes = {code: (current, current * x16 * (1 + (code - 16) * step)) for code in range(32)}
    start = {temp: states[(temp, 1.8, 0, 0)] for temp in blocks.TEMPERATURES}
    return blocks.MirrorRuns(start, states, codes, {})


def nominal_fit(x16=1.0, supply_factor=(1.0, 1.0, 1.0)):
    """Rings whose T_P/T_N follows the nominal line exactly at equal currents."""
    temps = blocks.TEMPERATURES
    charge_p = tuple(1e-12 * (line.RATIO_AT_35C + line.SLOPE_PER_K * (temp - 35)) for temp in temps)
    ring_p = model.RingLaw(temps, charge_p, (0.0,) * 3, (1.62, 1.8, 1.98), supply_factor)
    ring_n = model.RingLaw(temps, (1e-12,) * 3, (0.0,) * 3, (1.62, 1.8, 1.98), (1.0, 1.0, 1.0))
    return model.Fit(ring_p, ring_n, model.Mirror(mirror_runs(x16), 1.8), {"vdd": 1.8})


# ----------------------------------------------------------------------------
# Period law
# ----------------------------------------------------------------------------

def test_period_law_gives_back_charge_and_delay():
    charge, delay = 2e-12, 8e-6
    low = RingPoint(35.0, 1.8, 18e-9, charge / 18e-9 + delay)
    high = RingPoint(35.0, 1.8, 20e-9, charge / 20e-9 + delay)
    assert model.period_law(low, high) == pytest.approx((charge, delay), rel=1e-9)
    assert model.period_law(high, low) == pytest.approx((charge, delay), rel=1e-9)
    assert model.ring_period(charge, delay, 10e-9) == pytest.approx(208e-6, rel=1e-12)


def test_period_law_refuses_a_period_that_rises_with_current():
    with pytest.raises(ModelError):
        model.period_law(RingPoint(0.0, 1.8, 18e-9, 100e-6), RingPoint(0.0, 1.8, 20e-9, 110e-6))


def test_ring_law_is_quadratic_through_its_temperatures_and_scales_with_supply():
    law = model.RingLaw((0.0, 35.0, 70.0), (1.0e-12, 1.1e-12, 1.3e-12), (0.0, 0.0, 0.0),
                        (1.62, 1.8, 1.98), (0.99, 1.0, 1.02))
    # Lagrange weights at 17.5 C
    expected = (0.375 * 1.0 + 0.75 * 1.1 - 0.125 * 1.3) * 1e-12 / 1e-9
    assert law.period(17.5, 1.8, 1e-9) == pytest.approx(expected, rel=1e-9)
    assert law.period(35.0, 1.98, 1e-9) == pytest.approx(1.1e-3 * 1.02, rel=1e-9)
    assert law.period(35.0, 1.71, 1e-9) == pytest.approx(1.1e-3 * 0.995, rel=1e-9)
    with pytest.raises(ModelError):
        law.period(35.0, 2.1, 1e-9)


def test_path_factor_scales_the_law():
    law = model.RingLaw((0.0, 35.0, 70.0), (2e-12,) * 3, (8e-6,) * 3, (1.62, 1.8, 1.98), (1.0, 1.0, 1.0))
    on_law = law.period(35.0, 1.8, 20e-9)
    assert on_law == pytest.approx(108e-6, rel=1e-12)
    factor = model.path_factor(law, 35.0, 1.8, 20e-9, 0.997 * on_law)
    assert factor == pytest.approx(0.997, rel=1e-12)
    scaled = dataclasses.replace(law, path=(factor,) * 3)
    assert scaled.period(0.0, 1.8, 10e-9) == pytest.approx(0.997 * 208e-6, rel=1e-12)
    # The factor is quadratic through its temperatures like Q and t0
    bowed = dataclasses.replace(law, path=(0.996, 0.997, 0.999))
    assert bowed.period(17.5, 1.8, 20e-9) == pytest.approx((0.375 * 0.996 + 0.75 * 0.997 - 0.125 * 0.999) * 108e-6, rel=1e-12)
    # A law that already holds a factor gives the same one again
    assert model.path_factor(scaled, 35.0, 1.8, 20e-9, 0.997 * on_law) == pytest.approx(0.997, rel=1e-12)


TABLE_HEAD = "# generated\ncorner,ring,temp,factor\n"


def table_lines(corner="tt", p=(0.997, 0.998, 0.999), n=(1.001, 1.0005, 1.0)):
    rows = [f"{corner},ring_p,{temp:g},{value}" for temp, value in zip(blocks.TEMPERATURES, p)]
    rows += [f"{corner},ring_n,{temp:g},{value}" for temp, value in zip(blocks.TEMPERATURES, n)]
    return rows


def test_path_table_gives_each_ring_its_factors_in_temperature_order(tmp_path):
    table = tmp_path / "path_factors.csv"
    rows = table_lines() + table_lines("slow", (0.99,) * 3, (1.01,) * 3)
    table.write_text(TABLE_HEAD + "\n".join(reversed(rows)) + "\n")
    factors = model.read_path_table("tt", table)
    assert factors == {"ring_p": (0.997, 0.998, 0.999), "ring_n": (1.001, 1.0005, 1.0)}
    assert model.read_path_table("slow", table)["ring_n"] == (1.01,) * 3


@pytest.mark.parametrize("rows", [
    table_lines()[:-1],
    table_lines() + ["tt,ring_p,35,0.998"],
    table_lines()[:1] + ["tt,ring_p,35"] + table_lines()[2:],
    table_lines()[:1] + ["tt,ring_p,35,nan"] + table_lines()[2:],
    table_lines()[:1] + ["tt,ring_q,35,0.998"] + table_lines()[2:],
    table_lines()[:1] + ["tt,ring_p,35,0.5"] + table_lines()[2:],
])
def test_bad_path_table_fails(tmp_path, rows):
    table = tmp_path / "path_factors.csv"
    table.write_text(TABLE_HEAD + "\n".join(rows) + "\n")
    with pytest.raises(ModelError):
        model.read_path_table("tt", table)


def test_path_table_without_the_corner_or_the_file_fails(tmp_path):
    table = tmp_path / "path_factors.csv"
    table.write_text(TABLE_HEAD + "\n".join(table_lines()) + "\n")
    with pytest.raises(ModelError):
        model.read_path_table("fast", table)
    table.write_text("corner,ring,factor\n" + "\n".join(table_lines()) + "\n")
    with pytest.raises(ModelError):
        model.read_path_table("tt", table)
    with pytest.raises(ModelError):
        model.read_path_table("tt", tmp_path / "no_such.csv")


def test_committed_path_table_holds_the_signoff_corners():
    for corner in ("tt", "slow", "fast"):
        factors = model.read_path_table(corner)
        assert all(0.99 < value < 1.01 for values in factors.values() for value in values)


def test_path_factors_scale_each_ring_of_a_fit():
    fit = nominal_fit()
    scaled = model.with_path_factors(fit, {"ring_p": (0.997,) * 3, "ring_n": (1.002,) * 3})
    assert scaled.ring_p.period(35.0, 1.8, 20e-9) == pytest.approx(0.997 * fit.ring_p.period(35.0, 1.8, 20e-9), rel=1e-12)
    assert scaled.ring_n.period(35.0, 1.8, 20e-9) == pytest.approx(1.002 * fit.ring_n.period(35.0, 1.8, 20e-9), rel=1e-12)
    assert model.ratio(scaled, 35.0, 1.8) == pytest.approx(0.997 / 1.002 * model.ratio(fit, 35.0, 1.8), rel=1e-12)


def test_path_table_error_is_the_largest_in_both_orders():
    run = {"ring_p": (1.0, 1.0, 1.0), "ring_n": (1.0, 1.0, 1.0)}
    high = {"ring_p": (1.0, 1.00002, 1.0), "ring_n": (0.99999, 1.0, 1.0)}
    low = {"ring_p": (1.0, 0.99998, 1.0), "ring_n": (1.00001, 1.0, 1.0)}
    assert model.path_factor_error_pct(high, run) == pytest.approx(0.002, rel=1e-9)
    assert model.path_factor_error_pct(low, run) == pytest.approx(0.002, rel=1e-9)
    assert model.path_factor_error_pct(run, run) == 0
    with pytest.raises(ValueError):
        model.path_factor_error_pct({"ring_p": (1.0,), "ring_n": (1.0,)}, run)


# ----------------------------------------------------------------------------
# Mirror and ratio
# ----------------------------------------------------------------------------

def test_swapped_state_moves_the_trim_onto_ring_p():
    fit = nominal_fit(x16=1.01)
    normal = fit.mirror.currents(35.0, 1.8, 20, 0, 0)
    swapped = fit.mirror.currents(35.0, 1.8, 20, 1, 0)
    assert normal == pytest.approx((20e-9, 20e-9 * 1.01 * 1.01), rel=1e-9)
    assert swapped == pytest.approx((20e-9 * 1.01 * 1.01, 20e-9), rel=1e-9)
    assert model.ratio(fit, 35.0, 1.8, 20, 0) / model.ratio(fit, 35.0, 1.8, 20, 1) == pytest.approx(1.0201 ** 2)


def test_ideal_word_cancels_the_leg_ratio_to_first_order():
    fit = nominal_fit(x16=1.01)
    word = model.ideal_word(fit, 35.0, 1.8, 16)
    assert word == pytest.approx(line.RATIO_AT_35C * (1.01 + 1 / 1.01) / 2, rel=1e-12)
    assert word == pytest.approx(line.RATIO_AT_35C, rel=1e-4)


# ----------------------------------------------------------------------------
# Host conversion
# ----------------------------------------------------------------------------

def test_host_conversion_on_the_nominal_line():
    word_35 = model.word(28331)
    code_45 = 28331 + line.SLOPE_PER_K * 10 * 2 ** 14
    assert model.host_temperature(model.word(code_45), word_35) == pytest.approx(45.0, abs=1e-9)
    assert model.word(2 ** 14) == 1.0
    assert model.host_temperature(word_35 - 0.001265, word_35) == pytest.approx(36.0, abs=1e-6)


def test_ideal_sensor_reads_within_one_count_after_the_trim():
    found = model.errors(nominal_fit(), controller, seed=3)
    one_count = 1 / (2 ** model.LENGTH * abs(line.SLOPE_PER_K))
    assert found.production_trim == 16
    assert 0 <= found.high <= 2 * one_count
    assert -2 * one_count <= found.low <= 0
    assert len(found.readings) == 9 * len(model.READ_TEMPERATURES)


def test_search_trims_a_one_percent_leg_error():
    fit = nominal_fit(x16=1.01)
    found = model.errors(fit, controller, seed=5)
    assert set(found.trims.values()) == {12}
    assert found.cal_error == pytest.approx(100 * (1.01 * 0.99 - 1), abs=1e-9)


def test_supply_dependence_shows_as_a_reading_error():
    fit = nominal_fit(supply_factor=(1.0, 1.0, 1.001))
    found = model.errors(fit, controller, seed=3)
    shift = line.RATIO_AT_35C * 0.001 / abs(line.SLOPE_PER_K)
    assert found.low == pytest.approx(-shift, abs=0.1)
    assert max(error for (_, vdd, _), error in found.readings.items() if vdd == 1.8) < 0.1


# ----------------------------------------------------------------------------
# Worst cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, high, low, worst", [
    ((0.4, -1.1, 0.9), 0.9, -1.1, -1.1),
    ((-0.4, 1.1, -0.9), 1.1, -0.9, 1.1),
])
def test_worst_values_in_both_orders(values, high, low, worst):
    found = model.Errors(16, 1.7, {(0, 1.8, k): value for k, value in enumerate(values)}, {},
                         {(k, 1.8): value for k, value in enumerate(values)})
    assert found.high == high
    assert found.low == low
    assert found.cal_error == worst


def test_signed_worst_of_nothing_fails():
    with pytest.raises(ModelError):
        model.signed_worst([])


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

def test_budget_lines_add_up_and_quantisation_is_one_count():
    fit = nominal_fit(supply_factor=(1.0, 1.0, 1.001))
    found = model.errors(fit, controller, seed=3)
    budget = model.budget(fit, found, jitter=0.5)
    lines = budget["lines"]
    assert lines["total"] == pytest.approx(sum(value for name, value in lines.items() if name != "total"))
    assert lines["quantisation"] == pytest.approx(1 / (2 ** 14 * abs(line.SLOPE_PER_K)), rel=1e-6)
    assert lines["jitter"] == pytest.approx(lines["quantisation"] / 2, rel=1e-9)
    assert lines["slope"] == pytest.approx(0, abs=1e-6)
    assert lines["supply"] == pytest.approx(line.RATIO_AT_35C * 0.001 / abs(line.SLOPE_PER_K), rel=1e-3)
    assert budget["sensitivity_pct_per_k"] == pytest.approx(100 * line.SLOPE_PER_K / line.RATIO_AT_35C, rel=1e-6)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

WHITE_GRID = np.logspace(-4, 5, 9001)


def test_white_noise_averaged_over_a_window():
    density = np.full(WHITE_GRID.size, 1e-13)
    sigma = model.window_noise(WHITE_GRID, density, 1.0)
    assert sigma == pytest.approx(1e-13 / np.sqrt(2.0), rel=0.01)
    assert model.window_noise(WHITE_GRID, density, 4.0) == pytest.approx(sigma / 2, rel=0.01)


def test_jitter_count_of_white_current_noise():
    fit = nominal_fit()
    fit.noise = (WHITE_GRID, np.full(WHITE_GRID.size, 1e-13), 20e-9)
    fit.settings["temp"] = 35.0
    window = 2 ** 14 * 1e-12 * line.RATIO_AT_35C / 20e-9
    expected = 3 * 2 ** 14 * 1.7 * 1e-13 / np.sqrt(2 * window) / 20e-9
    assert model.jitter_count(fit, 1.7) == pytest.approx(expected, rel=0.01)


def test_ratio_noise_without_a_noise_run_fails():
    with pytest.raises(ModelError):
        model.ratio_noise(nominal_fit(), 1.0)


def test_noise_table_is_read_and_bad_ones_fail(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency onoise_spectrum\n0.01 3e-12\n0.1 1e-12\n1 4e-13\n")
    frequency, density = blocks.read_noise(good)
    assert list(frequency) == [0.01, 0.1, 1.0]
    assert density[1] == 1e-12
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency onoise_spectrum\n0.01 3e-12\n0.1 -1e-12\n1 4e-13\n")
    for path in (bad, tmp_path / "none.txt"):
        with pytest.raises(BlockError):
            blocks.read_noise(path)


# ----------------------------------------------------------------------------
# Block-run files
# ----------------------------------------------------------------------------

def test_mirror_log_is_read():
    runs = blocks.read_mirror(CASES / "mirror.log", 1.8, SUPPLIES)
    assert len(runs.codes) == 32
    assert blocks.ratio(runs.codes[12]) == pytest.approx(1.01 * 0.99, rel=1e-6)
    assert runs.states[(0.0, 1.8, 1, 0)] == pytest.approx((17e-9 * 1.01, 17e-9), rel=1e-6)
    assert runs.states[(35.0, 1.98, 0, 0)] == pytest.approx((20e-9, 20.2e-9), rel=1e-6)
    assert runs.settling[("start", 35.0)] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("name", ["mirror_garbled.log", "mirror_missing_code.log", "no_such.log"])
def test_bad_mirror_log_fails(name):
    with pytest.raises(BlockError):
        blocks.read_mirror(CASES / name, 1.8, SUPPLIES)


def test_ring_run_is_read():
    points = blocks.read_ring(CASES / "ring_p_run.txt", "ring_p", 35.0, 1.8, 380e-6, 640e-6, 0.0)
    assert [point.period for point in points] == pytest.approx([100e-6, 90e-6], rel=1e-6)
    assert [point.current for point in points] == pytest.approx([20e-9, 22e-9], rel=1e-6)


def test_ring_run_skips_a_period_that_starts_inside_the_current_ramp(tmp_path):
    # 100 us at 20 nA, the step to 22 nA ramps from 480 to 485 us, and the
    # first rise after it, at 482 us, starts a 91 us period partly at 20 nA
    rises = [82e-6, 182e-6, 282e-6, 382e-6, 482e-6, 573e-6, 663e-6, 753e-6]
    rows = []
    for rise in rises:
        for time, level in ((rise - 1e-9, 0.0), (rise + 1e-9, 1.8), (rise + 20e-6, 1.8), (rise + 20.002e-6, 0.0)):
            current = 20e-9 if time < 480e-6 else 22e-9 if time > 485e-6 else 20e-9 + 2e-9 * (time - 480e-6) / 5e-6
            rows.append((time, level, current))
    run = tmp_path / "ring_run.txt"
    run.write_text("time out i(vmeas)\n" + "".join(f"{t:.9e} {v:.6e} {i:.6e}\n" for t, v, i in sorted(rows)))
    points = blocks.read_ring(run, "ring_p", 35.0, 1.8, 480e-6, 740e-6, 0.0)
    assert [point.period for point in points] == pytest.approx([100e-6, 90e-6], rel=1e-6)
    assert points[1].current == pytest.approx(22e-9, rel=1e-6)


@pytest.mark.parametrize("name", ["ring_p_run_garbled.txt", "no_such.txt"])
def test_bad_ring_run_fails(name):
    with pytest.raises(BlockError):
        blocks.read_ring(CASES / name, "ring_p", 35.0, 1.8, 380e-6, 640e-6, 0.0)


def test_ring_run_that_ends_early_fails():
    with pytest.raises(BlockError):
        blocks.read_ring(CASES / "ring_p_run.txt", "ring_p", 35.0, 1.8, 380e-6, 900e-6, 0.0)


def test_garbled_schedule_fails(tmp_path):
    log = tmp_path / "model_ring_p.log"
    log.write_text("schedule 0 1e-4 2e-4 0\nschedule 1 1e-4 2e-4\nschedule 2 1e-4 2e-4 0\n")
    with pytest.raises(BlockError):
        blocks.read_schedule(log)
    log.write_text("schedule 0 1e-4 2e-4 0\nschedule 2 1e-4 2e-4 0\n")
    with pytest.raises(BlockError):
        blocks.read_schedule(log)


def test_unfilled_deck_token_fails(tmp_path):
    settings = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(BlockError):
        blocks.render("model_mirror.sp", tmp_path, settings, {"SUPPLY_A": 1.62})


def test_path_deck_keeps_only_its_ring(tmp_path):
    settings = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    common = {"TEMP": "35", "NBIAS": "0.3", "GATE_SOURCE": "0.8", "STOP": "7e-4"}
    for side, ring, other in ((0, "ring_p", "ring_n"), (1, "ring_n", "ring_p")):
        tokens = {"P": "*" * side, "N": "*" * (1 - side), "OUTPUT": f"out_{side}.txt", **common}
        deck = blocks.render("model_path.sp", tmp_path, settings, tokens, f"path_{side}.sp")
        assert deck.name == f"path_{side}.sp"
        lines = deck.read_text().splitlines()
        live = [line for line in lines if line.split()[-1:] == [ring] and line.startswith("x")]
        dead = [line for line in lines if line.split()[-1:] == [other] and line.startswith("*x")]
        assert len(live) == 1 and len(dead) == 1
        assert sum(line.startswith("vmeas") for line in lines) == 1
        assert f"wrdata out_{side}.txt out i(vmeas)" in lines
    with pytest.raises(BlockError):
        blocks.render("model_path.sp", tmp_path, settings, common, "path_bad.sp")


def test_missing_corner_setting_fails():
    with pytest.raises(BlockError):
        blocks.environment({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_TEMP": "27"})
    with pytest.raises(BlockError):
        blocks.other_supplies(1.7)


def test_failing_ngspice_run_raises(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nv1 a 0 1\nr1 a 0 nonsense\n.control\nop\n.endc\n.end\n")
    with pytest.raises(BlockError):
        blocks.run(deck)


# ----------------------------------------------------------------------------
# Steady current and the path run
# ----------------------------------------------------------------------------

def two_level_current(low_share, low=20e-9, high=30e-9, period=100e-6):
    """Time points of one period that holds `low` for low_share of it and `high` for the rest."""
    edge = low_share * period
    time = np.array([0.0, edge - 1e-9, edge + 1e-9, period])
    current = np.array([low, low, high, high])
    return time, current


def test_steady_current_is_the_level_held_longest_in_both_orders():
    time, current = two_level_current(0.7)
    assert blocks.steady_current(time, current, 0.0, 100e-6) == pytest.approx(20e-9, rel=1e-6)
    time, current = two_level_current(0.3)
    assert blocks.steady_current(time, current, 0.0, 100e-6) == pytest.approx(30e-9, rel=1e-6)


def test_steady_current_leaves_out_the_stage_spikes():
    # 20 nA with a 200 nA spike over 2% of the period: the mean is 23.6 nA
    time = np.array([0.0, 10e-6, 10.001e-6, 11.999e-6, 12e-6, 100e-6])
    current = np.array([20e-9, 20e-9, 200e-9, 200e-9, 20e-9, 20e-9])
    assert np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)) / 100e-6 == pytest.approx(23.6e-9, rel=1e-3)
    assert blocks.steady_current(time, current, 0.0, 100e-6) == pytest.approx(20e-9, rel=1e-6)


def test_steady_current_of_an_empty_window_fails():
    time, current = two_level_current(0.5)
    with pytest.raises(BlockError):
        blocks.steady_current(time, current, 50e-6, 50e-6)


def test_bias_line_is_read_and_bad_ones_fail(tmp_path):
    log = tmp_path / "model_mirror.log"
    log.write_text("bias 0 0.36 0.87\nbias 35 0.3265 0.8114\nbias 70 0.28 0.75\n")
    assert blocks.read_bias(log, 35.0) == pytest.approx((0.3265, 0.8114), rel=1e-9)
    assert blocks.read_bias(log, 70.0) == pytest.approx((0.28, 0.75), rel=1e-9)
    for text in ("bias 0 0.36 0.87\n", "bias 35 0.3265\n", "bias 35 0.3265 x\n", "bias 35 0.3265 2.5\n"):
        log.write_text(text)
        with pytest.raises(BlockError):
            blocks.read_bias(log, 35.0)
    with pytest.raises(BlockError):
        blocks.read_bias(tmp_path / "no_such.log", 35.0)


def write_path_run(path, period, end, last=None):
    """A square wave on out with a known period, and a ring current of 20 nA with a spike at each rise.

    last, where given, is the length of the last period.
    """
    rises = list(np.arange(5e-6, end, period))
    if last is not None:
        rises[-1] = rises[-2] + last
    time = np.unique(np.concatenate([np.linspace(0, end, 4001)] +
                                    [np.array(rises) + offset for offset in (-1e-9, 1e-9, 0.5e-6)]))
    out = np.zeros_like(time)
    current = np.full_like(time, 20e-9)
    for rise in rises:
        out[(time >= rise) & (time < rise + period / 2)] = 1.8
        current[(time > rise) & (time < rise + 0.6e-6)] = 200e-9
    lines = ["time out i(vmeas)"] + [f"{t:.9e} {o:.6e} {i:.6e}" for t, o, i in zip(time, out, current)]
    path.write_text("\n".join(lines) + "\n")


def test_path_run_is_read(tmp_path):
    run = tmp_path / "model_path_p_0.txt"
    write_path_run(run, 100e-6, 700e-6)
    point = blocks.read_path(run, "ring_p", 0.0, 1.8)
    assert point.period == pytest.approx(100e-6, rel=1e-5)
    assert point.current == pytest.approx(20e-9, rel=1e-6)
    assert point.temp == 0.0
    write_path_run(run, 60e-6, 700e-6)
    assert blocks.read_path(run, "ring_n", 0.0, 1.8).period == pytest.approx(60e-6, rel=1e-5)


def test_unsettled_or_short_path_run_fails(tmp_path):
    run = tmp_path / "model_path_p_1.txt"
    write_path_run(run, 100e-6, 700e-6, last=100.05e-6)
    with pytest.raises(BlockError):
        blocks.read_path(run, "ring_p", 35.0, 1.8)
    write_path_run(run, 100e-6, 250e-6)
    with pytest.raises(BlockError):
        blocks.read_path(run, "ring_p", 35.0, 1.8)
    with pytest.raises(BlockError):
        blocks.read_path(tmp_path / "no_such.txt", "ring_p", 35.0, 1.8)
