# ============================================================================
# test_measure.py  known-answer tests of the bench measurements
# ============================================================================

import numpy as np
import pytest

from livetherm import measure
from livetherm.measure import MeasureError


def square(period, duration, phase=0.0, step=None, high=1.8):
    step = step or period / 200
    time = np.arange(0.0, duration, step)
    value = np.where(((time - phase) % period) < period / 2, high, 0.0)
    return time, value


# Edges and periods

def test_rising_edges_of_a_square_wave():
    time, value = square(10e-6, 100e-6, phase=2e-6)
    edges = measure.crossings(time, value, 0.9, "rise")
    assert np.allclose(np.diff(edges), 10e-6, atol=0.06e-6)
    assert edges[0] == pytest.approx(2e-6, abs=0.1e-6)


def test_falling_edges_sit_half_a_period_after_rising_ones():
    time, value = square(10e-6, 100e-6, phase=2e-6)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert fall[0] - rise[0] == pytest.approx(5e-6, abs=0.1e-6)


def test_crossing_is_interpolated_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 2.0])
    assert measure.crossings(time, value, 0.5)[0] == pytest.approx(1.25)


def test_crossings_reject_unequal_arrays_and_bad_edges():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_mean_period_and_its_failures():
    assert measure.mean_period([1.0, 3.0, 5.0, 7.0]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.mean_period([1.0])
    with pytest.raises(MeasureError):
        measure.mean_period([1.0, 3.0, 2.0])


# Ratio count

def test_count_reference_gives_the_period_ratio():
    slow = np.arange(0.0, 400e-6, 100e-6 / 3)
    fast = np.arange(1e-6, 400e-6, 47e-6)
    start, end = slow[2], slow[2 + 8]
    reference = measure.count_reference(fast, start, end)
    assert reference == pytest.approx(8 * (100e-6 / 3) / 47e-6, rel=1e-9)


def test_window_closes_on_the_last_slow_edge_before_swap_falls():
    slow = np.arange(0.0, 30.0, 1.0)
    start, end = measure.count_window(slow, 20.3, 16)
    assert (start, end) == (4.0, 20.0)


def test_window_needs_enough_periods():
    with pytest.raises(MeasureError):
        measure.count_window(np.arange(0.0, 10.0), 9.5, 16)
    with pytest.raises(MeasureError):
        measure.count_window(np.arange(1.0, 10.0), 0.5, 4)


def test_reference_fails_on_an_empty_or_reversed_window():
    with pytest.raises(MeasureError):
        measure.count_reference([1.0, 2.0, 3.0], 5.0, 4.0)
    with pytest.raises(MeasureError):
        measure.count_reference([1.0, 9.0], 2.0, 8.0)


def test_code_is_read_most_significant_bit_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.8, 1.8]), np.array([0.0, 0.0])
    assert measure.read_code(time, [high, low, low], 0.5, 0.9) == 4
    assert measure.read_code(time, [low, low, high], 0.5, 0.9) == 1
    with pytest.raises(MeasureError):
        measure.read_code(time, [high], 2.0, 0.9)
    with pytest.raises(MeasureError):
        measure.read_code(time, [], 0.5, 0.9)


# Ratio against temperature and supply

def test_straight_line_has_no_nonlinearity():
    temps = np.linspace(0, 70, 8)
    assert measure.nonlinearity_c(temps, 2.0 + 0.002 * temps) == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_of_a_parabola_in_kelvin_of_the_line():
    temps = np.array([0.0, 35.0, 70.0])
    ratios = 2.0 + 0.002 * temps + np.array([0.0, 0.0003, 0.0])
    # Residuals are +2/3 and -1/3 of the bow; the slope stays 0.002 per kelvin.
    assert measure.nonlinearity_c(temps, ratios) == pytest.approx(0.0002 / 0.002, rel=1e-6)


def test_nonlinearity_is_independent_of_slope_sign():
    temps = np.linspace(0, 70, 8)
    bow = 1e-5 * (temps - 35) ** 2
    up = measure.nonlinearity_c(temps, 2.0 + 0.001 * temps + bow)
    down = measure.nonlinearity_c(temps, 2.0 - 0.001 * temps + bow)
    assert up == pytest.approx(down, rel=1e-9)
    assert up > 0


def test_nonlinearity_fails_on_flat_or_short_input():
    with pytest.raises(MeasureError):
        measure.nonlinearity_c([0.0, 35.0, 70.0], [2.0, 2.0, 2.0])
    with pytest.raises(MeasureError):
        measure.nonlinearity_c([0.0, 70.0], [2.0, 2.1])


def test_supply_sensitivity_sign_and_scale():
    vdds = [1.62, 1.8, 1.98]
    ratios = [2.0, 2.0009, 2.0018]
    # 0.0018 over 0.36 V at 0.002 per kelvin is 2.5 C/V.
    assert measure.supply_sensitivity_c_per_v(vdds, ratios, 0.002) == pytest.approx(2.5)
    assert measure.supply_sensitivity_c_per_v(vdds, ratios, -0.002) == pytest.approx(-2.5)
    assert measure.supply_sensitivity_c_per_v(vdds[::-1], ratios[::-1], 0.002) == pytest.approx(2.5)


def test_supply_sensitivity_fails_without_a_span():
    with pytest.raises(MeasureError):
        measure.supply_sensitivity_c_per_v([1.8, 1.8], [2.0, 2.1], 0.002)
    with pytest.raises(MeasureError):
        measure.supply_sensitivity_c_per_v([1.62, 1.98], [2.0, 2.1], 0.0)


def test_settled_supply_sensitivity_reads_the_last_windows_and_their_change():
    vdds = [1.62, 1.8, 1.98]
    last = [2.0, 2.0009, 2.0018]      # 2.5 C/V at 0.002 per kelvin
    before = [2.0, 2.0018, 2.0036]    # 5.0 C/V
    figure, change = measure.settled_supply_sensitivity(vdds, last, before, 0.002)
    assert figure == pytest.approx(2.5)
    assert change == pytest.approx(-2.5)
    figure, change = measure.settled_supply_sensitivity(vdds, before, last, 0.002)
    assert figure == pytest.approx(5.0)
    assert change == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.settled_supply_sensitivity(vdds, last, before[:2], 0.002)


# Settling

def test_ratio_error_is_signed_and_in_percent():
    assert measure.ratio_error_pct([1.002], [2.0 / 2]) == pytest.approx(0.2)
    assert measure.ratio_error_pct([0.5], [1.0]) == pytest.approx(-50)


def test_ratio_error_picks_the_largest_magnitude_in_either_order():
    predicted, simulated = [1.001, 0.997], [1.0, 1.0]
    assert measure.ratio_error_pct(predicted, simulated) == pytest.approx(-0.3)
    assert measure.ratio_error_pct(predicted[::-1], simulated) == pytest.approx(-0.3)
    assert measure.ratio_error_pct([0.999, 1.004], simulated) == pytest.approx(0.4)


def test_ratio_error_fails_on_missing_or_garbled_ratios():
    for predicted, simulated in (([], []), ([1.0], [1.0, 1.0]), ([float("nan")], [1.0]), ([1.0], [0.0])):
        with pytest.raises(MeasureError):
            measure.ratio_error_pct(predicted, simulated)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-3, 10001)
    current = 20e-9 * (1 - np.exp(-time / 50e-6))
    # Within 5% of the end value after ln(20) time constants.
    assert measure.settle_time(time, current, 0.05) == pytest.approx(50e-6 * np.log(20), rel=1e-2)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 1.0, 101)
    value = np.ones_like(time)
    value[60] = 1.2
    assert measure.settle_time(time, value, 0.05) == pytest.approx(0.61)


def test_settle_time_fails_when_never_settled_or_zero():
    with pytest.raises(MeasureError):
        measure.settle_time([0.0, 1.0], [1.0, 0.0], 0.05)
    with pytest.raises(MeasureError):
        measure.settle_time([0.0, 1.0, 2.0], [1.0, 1.0, 2.0], 0.05)


# Supply power

def test_average_power_of_a_pulse_train():
    time = np.linspace(0, 100e-6, 100001)
    current = np.where((time % 10e-6) < 1e-6, 1e-6, 0.0)
    # 1 uA for a tenth of the time at 1.8 V.
    assert measure.average_power(time, current, 1.8, 0.0, 100e-6) == pytest.approx(0.18e-6, rel=2e-3)


def test_average_power_uses_only_the_window():
    time = np.linspace(0, 2.0, 2001)
    current = np.where(time < 1.0, 1.0, 3.0)
    assert measure.average_power(time, current, 2.0, 1.2, 1.8) == pytest.approx(6.0)
    assert measure.average_power(time, current, 2.0, 0.2, 0.8) == pytest.approx(2.0)


def test_average_power_fails_outside_the_waveform():
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0], [1.0, 1.0], 1.8, 0.5, 2.0)
    with pytest.raises(MeasureError):
        measure.average_power([0.0, 1.0], [1.0, 1.0], 1.8, 0.8, 0.2)


# Free-running rings

def test_steady_period_drops_the_start_up_edges():
    edges = np.array([0.0, 5.0, 7.0, 10.0, 12.0, 14.0, 16.0])
    assert measure.steady_period(edges, 8.0) == pytest.approx(2.0)
    assert measure.steady_period(edges, -1.0, least=2) == pytest.approx(16.0 / 6)


def test_steady_period_needs_enough_periods():
    with pytest.raises(MeasureError, match="only 2 periods"):
        measure.steady_period([0.0, 1.0, 2.0, 3.0, 4.0], 1.5)


# Start-up

def test_start_time_of_a_rising_current():
    time = np.linspace(0, 1e-3, 10001)
    current = 20e-9 * (1 - np.exp(-np.maximum(time - 100e-6, 0) / 50e-6))
    assert measure.start_time(time, current, 0.05, 1e-9) == pytest.approx(100e-6 + 50e-6 * np.log(20), rel=1e-2)


def test_a_dead_generator_reads_as_the_run_end():
    time = np.linspace(0, 1e-3, 101)
    # A leakage-level current is steady, but it is no started generator.
    assert measure.start_time(time, np.full_like(time, 3e-12), 0.05, 1e-9) == pytest.approx(1e-3)


def test_a_generator_still_swinging_reads_as_the_run_end():
    time = np.linspace(0, 1e-3, 101)
    current = 20e-9 * (1 + 0.2 * (-1) ** np.arange(101))
    assert measure.start_time(time, current, 0.05, 1e-9) == pytest.approx(1e-3)


def test_nth_edge_or_the_run_end():
    assert measure.nth_edge([1.0, 2.0, 3.0], 2, 9.0) == 2.0
    assert measure.nth_edge([1.0], 2, 9.0) == 9.0
    with pytest.raises(MeasureError):
        measure.nth_edge([1.0], 0, 9.0)


# Nominal line

def test_nominal_line_reads_35_c_at_its_own_ratio():
    from livetherm import line

    assert line.temperature(line.RATIO_AT_35C) == pytest.approx(35.0)
    # The ratio falls with temperature, so a higher ratio reads colder.
    assert line.temperature(line.RATIO_AT_35C + 10 * abs(line.SLOPE_PER_K)) == pytest.approx(25.0)


def quarter_edges(slow_periods, fast_periods, per_part=4):
    """Slow and fast edges with a given period in each quarter."""
    slow = [0.0]
    fast = [0.0]
    for slow_period, fast_period in zip(slow_periods, fast_periods):
        part_end = slow[-1] + per_part * slow_period
        slow += [slow[-1] + slow_period * (k + 1) for k in range(per_part)]
        while fast[-1] + fast_period <= part_end + 1e-12:
            fast.append(fast[-1] + fast_period)
        fast[-1] = part_end
    return np.array(slow), np.array(fast)


def test_part_ratios_read_each_quarter():
    slow, fast = quarter_edges([100, 100, 100, 100], [50, 50, 25, 20])
    ratios = measure.part_ratios(slow, fast, slow[0], slow[-1], 4)
    assert ratios == pytest.approx([2.0, 2.0, 4.0, 5.0])


def test_part_ratios_fail_on_an_uneven_split_or_a_window_off_the_edges():
    slow, fast = quarter_edges([100, 100, 100, 100], [50, 50, 50, 50])
    with pytest.raises(measure.MeasureError):
        measure.part_ratios(slow, fast, slow[0], slow[-1], 3)
    with pytest.raises(measure.MeasureError):
        measure.part_ratios(slow, fast, slow[0] + 1, slow[-1], 4)


def test_steering_step_and_spread():
    step, spread = measure.steering_figures([1.0, 1.0, 1.08, 1.08])
    assert step == pytest.approx(8.0)
    assert spread == pytest.approx(0.0)


def test_steering_spread_takes_the_larger_change_in_either_half():
    _, spread = measure.steering_figures([1.0, 1.02, 1.08, 1.08])
    assert spread == pytest.approx(2.0)
    _, spread = measure.steering_figures([1.0, 1.0, 1.0, 1.08])
    assert spread == pytest.approx(8.0)
    step, _ = measure.steering_figures([1.08, 1.08, 1.0, 1.0])
    assert step < 0


def test_steering_fails_without_four_quarters():
    with pytest.raises(measure.MeasureError):
        measure.steering_figures([1.0, 1.0, 1.08])
    with pytest.raises(measure.MeasureError):
        measure.steering_figures([1.0, 0.0, 1.08, 1.08])


# Edge faults and drift

def test_clean_square_wave_has_no_edge_faults():
    time, value = square(10e-6, 100e-6, phase=2e-6)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert measure.edge_faults(rise, fall) == 0


def test_split_period_counts_as_an_edge_fault():
    rise = np.array([10, 20, 23, 30, 40, 50]) * 1e-6
    fall = rise + 2e-6
    assert measure.edge_faults(rise, fall) == 1


def test_a_settling_period_is_not_an_edge_fault():
    # Periods grow by 1.4 times an edge from 3 us to 48 us, as when the bias
    # current overshoots at start-up, then hold at 48 us.
    periods = np.concatenate((3e-6 * 1.4 ** np.arange(9), np.full(20, 48e-6)))
    rise = np.cumsum(np.concatenate(([10e-6], periods)))
    fall = rise + 1e-6
    assert measure.edge_faults(rise, fall) == 0
    # A ring that starts slowly doubles its period an edge.
    doubling = np.cumsum(np.concatenate(([10e-6], 8e-6 * 2.1 ** np.arange(4), np.full(20, 80e-6))))
    assert measure.edge_faults(doubling, doubling + 1e-6) == 0
    # The same ramp with one of its periods split in two still counts once.
    split = np.sort(np.append(rise, rise[6] + 2e-6))
    assert measure.edge_faults(split, split + 1e-6) == 1


def test_runt_pulse_counts_as_an_edge_fault():
    rise = np.array([10, 20, 30, 40]) * 1e-6
    fall = np.array([15, 25, 35, 45]) * 1e-6
    assert measure.edge_faults(rise, fall) == 0
    runt_rise = np.append(rise, 32e-6)
    runt_fall = np.append(fall, 32.05e-6)
    assert measure.edge_faults(runt_rise, runt_fall) >= 1
    assert measure.edge_faults(runt_rise, runt_fall, shortest_pulse=10e-9) == 1


def test_edge_faults_need_edges():
    with pytest.raises(MeasureError):
        measure.edge_faults([1e-6, 2e-6], [1.5e-6])


def half_edges(slow_period, fast_periods, count=20):
    slow = 100e-6 + slow_period * np.arange(count)
    fast = 100e-6 + np.concatenate(([0.0], np.cumsum(fast_periods)))
    return slow, fast


def test_normal_half_drift_reads_a_known_change():
    # Ring N slows by 1e-4 of its period every period
    fast = 60e-6 * (1 + 1e-4 * np.arange(60))
    slow, fast_edges = half_edges(100e-6, fast)
    drift = measure.normal_half_drift_pct(slow, fast_edges, slow[2], 16)
    # Mean periods over the spans [4, 7) and [1, 4), 3.5 slow periods apart,
    # or about 5.8 fast periods of 0.01% each
    assert 0.045 < drift < 0.07
    steady = measure.normal_half_drift_pct(*half_edges(100e-6, np.full(60, 60e-6)), 100e-6, 16)
    assert steady == pytest.approx(0, abs=1e-9)


def test_normal_half_drift_leaves_out_the_swap_step():
    # Ring N's period steps by 3% from the ring P edge where SWAP rises
    slow = 100e-6 + 100e-6 * np.arange(20)
    swap = slow[2 + 8]
    fast = [100e-6]
    while fast[-1] < slow[-1]:
        fast.append(fast[-1] + (60e-6 if fast[-1] < swap else 58.2e-6))
    drift = measure.normal_half_drift_pct(slow, np.array(fast), slow[2], 16)
    assert drift == pytest.approx(0, abs=1e-9)
    # The same step one ring P period earlier is drift inside the half
    early = [100e-6]
    while early[-1] < slow[-1]:
        early.append(early[-1] + (60e-6 if early[-1] < slow[2 + 6] else 58.2e-6))
    assert measure.normal_half_drift_pct(slow, np.array(early), slow[2], 16) > 0.5


def test_normal_half_drift_leaves_out_the_step_that_opens_the_window():
    # Ring N's first period of the window is 9% long, as after the chopped
    # quarter or the search's turnaround
    slow = 100e-6 + 100e-6 * np.arange(20)
    fast = [95e-6, 95e-6 + 65.4e-6]
    while fast[-1] < slow[-1]:
        fast.append(fast[-1] + 60e-6)
    drift = measure.normal_half_drift_pct(slow, np.array(fast), slow[0], 16)
    assert drift == pytest.approx(0, abs=1e-9)
    # The same long period inside the first quarter is drift
    late = [95e-6]
    while late[-1] < slow[-1]:
        late.append(late[-1] + (65.4e-6 if len(late) == 3 else 60e-6))
    assert measure.normal_half_drift_pct(slow, np.array(late), slow[0], 16) > 1


def test_normal_half_drift_needs_the_half():
    slow = 100e-6 * np.arange(1, 8)
    with pytest.raises(MeasureError):
        measure.normal_half_drift_pct(slow, slow, slow[0], 16)


def test_drift_has_the_sign_of_the_period_change():
    slowing = np.cumsum(np.concatenate(([0.0], np.linspace(10e-6, 10.2e-6, 11))))
    speeding = np.cumsum(np.concatenate(([0.0], np.linspace(10.2e-6, 10e-6, 11))))
    assert measure.drift_pct(slowing, 0, 1) == pytest.approx(2.0, rel=1e-3)
    assert measure.drift_pct(speeding, 0, 1) == pytest.approx(-1.961, rel=1e-3)


def test_drift_reads_only_inside_the_window():
    edges = np.array([0, 5, 15, 25, 35, 45]) * 1e-6
    assert measure.drift_pct(edges, 4e-6, 50e-6) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.drift_pct(edges, 40e-6, 50e-6)


# Window ratio

def test_window_ratio_of_two_square_waves():
    time, slow = square(10e-6, 200e-6, phase=1e-6)
    _, fast = square(4e-6, 200e-6, phase=0.3e-6, step=10e-6 / 200)
    slow_edges = measure.crossings(time, slow, 0.9)
    fast_edges = measure.crossings(time, fast, 0.9)
    assert measure.window_ratio(slow_edges, fast_edges, 50e-6, 150e-6) == pytest.approx(2.5, rel=2e-3)
    assert measure.window_ratio(fast_edges, slow_edges, 50e-6, 150e-6) == pytest.approx(0.4, rel=2e-3)


def test_window_ratio_keeps_to_the_window():
    slow_edges = np.array([0, 10, 20, 30, 50, 70, 90]) * 1e-6
    fast_edges = np.arange(0, 100e-6, 5e-6)
    assert measure.window_ratio(slow_edges, fast_edges, 25e-6, 95e-6) == pytest.approx(4.0)
    assert measure.window_ratio(slow_edges, fast_edges[5:], 0, 95e-6) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        measure.window_ratio(slow_edges, fast_edges[11:], 0, 95e-6)


def test_window_ratio_counts_fractions_of_fast_periods():
    slow_edges = np.array([0, 10, 20]) * 1e-6
    fast_edges = np.array([-1, 3, 7, 11, 15, 19, 23]) * 1e-6
    assert measure.window_ratio(slow_edges, fast_edges, 0, 20e-6) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.window_ratio(slow_edges, fast_edges, 60e-6, 95e-6)


def test_span_period_interpolates_both_ends():
    edges = np.array([0, 4, 8, 12, 16]) * 1e-6
    assert measure.span_period(edges, 1e-6, 11e-6) == pytest.approx(4e-6)
    with pytest.raises(MeasureError):
        measure.span_period(edges, 1e-6, 20e-6)
    with pytest.raises(MeasureError):
        measure.span_period(edges, 5e-6, 3e-6)


# Trim figures

def binary_ratios(base, lsb, msb_extra=0.0):
    """Ratios of an ideal binary trim, with bit 4 optionally off its weight."""
    def ratio(code):
        return base + lsb * (code & 15) + (16 * lsb + msb_extra) * (code >> 4)
    return {code: ratio(code) for code in measure.TRIM_CODES}


def test_ideal_binary_trim():
    figures = measure.trim_figures(binary_ratios(0.964, 0.0023))
    assert figures["trim_step_pct"] == pytest.approx(0.23 * 1.0, rel=1e-9)
    assert figures["untrimmed_pct"] == pytest.approx(100 * (0.964 + 16 * 0.0023 - 1))
    assert figures["trim_high_pct"] == pytest.approx(100 * 15 * 0.0023 / (0.964 + 16 * 0.0023))
    assert figures["trim_low_pct"] == pytest.approx(-100 * 16 * 0.0023 / (0.964 + 16 * 0.0023))
    assert figures["largest_step_pct"] == pytest.approx(figures["smallest_step_pct"])
    assert figures["superposition_pct"] == pytest.approx(0, abs=1e-12)
    assert figures["monotonic"] == 1


def test_heavy_msb_makes_the_largest_step():
    figures = measure.trim_figures(binary_ratios(0.964, 0.0023, msb_extra=0.0023))
    ratio16 = 0.964 + 17 * 0.0023
    assert figures["largest_step_pct"] == pytest.approx(100 * 2 * 0.0023 / ratio16)
    assert figures["step_15_16_pct"] == pytest.approx(100 * 2 * 0.0023 / ratio16)
    assert figures["smallest_step_pct"] == pytest.approx(100 * 0.0023 / ratio16)


def test_light_msb_makes_the_smallest_step_and_can_break_monotony():
    figures = measure.trim_figures(binary_ratios(0.964, 0.0023, msb_extra=-0.003))
    assert figures["smallest_step_pct"] < 0
    assert figures["monotonic"] == 0


def test_superposition_error_is_reported():
    ratios = binary_ratios(0.964, 0.0023)
    ratios[31] *= 1.001
    assert measure.trim_figures(ratios)["superposition_pct"] == pytest.approx(0.1, rel=1e-3)


def test_trim_figures_need_every_code():
    ratios = binary_ratios(0.964, 0.0023)
    del ratios[8]
    with pytest.raises(MeasureError):
        measure.trim_figures(ratios)
