import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from gelid import characterize, measure, model
from gelid.measure import MeasurementError
from gelid.model import ModelError

CASES = "tests/cases"


def flat_pin(capacitance=1.2e-12):
    voltages = np.linspace(-400.0, 400.0, 801)
    return model.Pin(voltages, np.zeros_like(voltages), np.array([-1.0, 1.0]), np.array([capacitance, capacitance]))


def comparator(rising, falling, delay=0.5e-6):
    slopes = {direction: [30e3, 160e3] for direction in model.DIRECTIONS}
    delays = {direction: [delay, delay] for direction in model.DIRECTIONS}
    gates = {direction: 0.0 for direction in model.DIRECTIONS}
    return model.Comparator({"rising": rising, "falling": falling}, slopes, delays, gates, 0.0)


def parameters(lower_offset=0.0):
    return model.Parameters(27.0, 0.2, 0.9e6, 1.1e-12, 0.0, flat_pin(),
                            comparator(0.01 + lower_offset, -0.01 + lower_offset),
                            comparator(0.21, 0.19))


# pin lag

def test_ramp_through_rc_lags_by_tau_times_slope():
    slope, rext, capacitance = 1e5, 1e6, 1e-12
    times, voltages = model.pin_waveform(flat_pin(capacitance), rext, lambda time: slope * time, -30e-6, 10e-6)
    lag = slope * times[-1] - voltages[-1]
    assert lag == pytest.approx(rext * capacitance * slope, rel=1e-3)


def test_lag_doubles_with_rext():
    slope = 1e5
    lags = []
    for rext in (470e3, 940e3):
        times, voltages = model.pin_waveform(flat_pin(), rext, lambda time: slope * time, -30e-6, 10e-6)
        lags.append(slope * times[-1] - voltages[-1])
    assert lags[1] / lags[0] == pytest.approx(2.0, rel=1e-3)


def test_settled_pin_divides_against_a_leak():
    voltages = np.linspace(-1.0, 2.0, 301)
    pin = model.Pin(voltages, voltages / 1e6, np.array([0.0]), np.array([1e-12]))
    assert model.settled_pin(pin, 1e6, 1.0) == pytest.approx(0.5, abs=1e-6)


# edges

def test_threshold_offset_moves_the_edge_by_offset_over_slope():
    offset = 5e-3
    slope = model.line_slope(220, 50)
    for direction, sign in (("rising", 1), ("falling", -1)):
        base = model.crossing(parameters(), 220, 50, 940e3, direction).ground_edge
        moved = model.crossing(parameters(offset), 220, 50, 940e3, direction).ground_edge
        assert moved - base == pytest.approx(sign * offset / slope, rel=0.02)


def test_ground_edge_is_lag_plus_half_hysteresis_plus_delay():
    slope = model.line_slope(220, 50)
    edge = model.crossing(parameters(), 220, 50, 940e3, "rising").ground_edge
    assert edge == pytest.approx(940e3 * 1.2e-12 + 0.01 / slope + 0.5e-6, rel=0.01)


def test_width_is_threshold_span_over_slope():
    slope = model.line_slope(110, 60)
    rising = model.crossing(parameters(), 110, 60, 470e3, "rising").width
    falling = model.crossing(parameters(), 110, 60, 470e3, "falling").width
    assert rising == pytest.approx(0.2 / slope, rel=0.01)
    assert falling == pytest.approx(0.2 / slope, rel=0.01)


def test_swapped_thresholds_fail():
    swapped = parameters()
    swapped.lower, swapped.upper = swapped.upper, swapped.lower
    for direction in model.DIRECTIONS:
        with pytest.raises(ModelError, match="wrong order"):
            model.crossing(swapped, 110, 60, 470e3, direction)


def test_unknown_direction_fails():
    with pytest.raises(ModelError):
        model.crossing(parameters(), 110, 60, 470e3, "sideways")


def test_delay_is_straight_in_log_slope():
    unit = model.Comparator({"rising": 0.01, "falling": -0.01},
                            {"rising": [30e3, 120e3], "falling": [30e3, 120e3]},
                            {"rising": [1e-6, 0.5e-6], "falling": [1e-6, 0.5e-6]},
                            {"rising": 0.0, "falling": 0.0}, 0.0)
    assert unit.delay("rising", 60e3) == pytest.approx(0.75e-6)
    assert unit.delay("rising", 1e6) == pytest.approx(0.5e-6)


# capacitance added at PIN

@pytest.mark.parametrize("direction", model.DIRECTIONS)
def test_added_capacitance_lengthens_the_edge_by_rext_times_it(direction):
    base = model.crossing(parameters(), 220, 50, 940e3, direction)
    loaded = model.crossing(parameters(), 220, 50, 940e3, direction, 0.7e-12)
    assert loaded.ground_edge - base.ground_edge == pytest.approx(940e3 * 0.7e-12, rel=0.01)
    assert loaded.lag - base.lag == pytest.approx(940e3 * 0.7e-12)
    assert loaded.response == pytest.approx(base.response, abs=5e-9)


def test_negative_added_capacitance_fails():
    with pytest.raises(ModelError):
        model.crossing(parameters(), 220, 50, 940e3, "rising", -0.1e-12)


def test_allowance_brings_each_edge_to_the_limit():
    values = parameters()
    edges = [model.crossing(values, 220, 50, 940e3, direction) for direction in model.DIRECTIONS]
    allowances = model.capacitance_allowance(values, edges, 940e3, 2.5e-6)
    slope = model.line_slope(220, 50)
    expected = (2.5e-6 - 0.01 / slope - 0.5e-6) / 940e3 - 1.2e-12
    assert set(allowances) == set(model.DIRECTIONS)
    for direction in model.DIRECTIONS:
        assert allowances[direction] == pytest.approx(expected, rel=0.01)
        edge = model.crossing(values, 220, 50, 940e3, direction, allowances[direction]).ground_edge
        assert edge == pytest.approx(2.5e-6, rel=0.005)


@pytest.mark.parametrize("direction, sign", [("rising", 1), ("falling", -1)])
def test_allowance_falls_as_the_trip_moves_from_ground(direction, sign):
    slope = model.line_slope(220, 50)
    allowances = []
    for distance in (0.01, 0.015, 0.02):
        values = model.with_lower_trips(parameters(), {"rising": 0.01, "falling": -0.01, direction: sign * distance})
        edges = [model.crossing(values, 220, 50, 940e3, direction)]
        allowances.append(model.capacitance_allowance(values, edges, 940e3, 2.5e-6)[direction])
    assert allowances[0] > allowances[1] > allowances[2]
    assert allowances[0] - allowances[1] == pytest.approx(5e-3 / slope / 940e3, rel=0.02)


def test_allowance_is_the_same_from_loaded_crossings():
    values = parameters()
    base = [model.crossing(values, 220, 50, 940e3, direction) for direction in model.DIRECTIONS]
    loaded = [model.crossing(values, 220, 50, 940e3, direction, 1e-12) for direction in model.DIRECTIONS]
    from_loaded = model.capacitance_allowance(values, loaded, 940e3, 2.5e-6)
    from_base = model.capacitance_allowance(values, base, 940e3, 2.5e-6)
    for direction in model.DIRECTIONS:
        assert from_loaded[direction] == pytest.approx(from_base[direction], abs=0.01e-12)


@pytest.mark.parametrize("falling, rising", [(1.8e-6, 1.9e-6), (1.9e-6, 1.8e-6)])
def test_allowance_gives_each_direction_its_own(falling, rising):
    values = parameters()
    slope = model.line_slope(220, 50)
    edges = [model.Crossing("falling", slope, 1.128e-6, falling, 0.0, 2e-6),
             model.Crossing("rising", slope, 1.128e-6, rising, 0.0, 2e-6)]
    allowances = model.capacitance_allowance(values, edges, 940e3, 2.5e-6)
    assert allowances["falling"] == pytest.approx((2.5e-6 - falling) / 940e3)
    assert allowances["rising"] == pytest.approx((2.5e-6 - rising) / 940e3)


def test_allowance_needs_a_crossing():
    with pytest.raises(ModelError):
        model.capacitance_allowance(parameters(), [], 940e3, 2.5e-6)


def test_lower_trips_are_replaced_in_a_copy():
    values = parameters()
    moved = model.with_lower_trips(values, {"rising": 0.02, "falling": -0.03})
    assert moved.lower.trip == {"rising": 0.02, "falling": -0.03}
    assert values.lower.trip == {"rising": 0.01, "falling": -0.01}
    assert moved.upper is values.upper
    assert moved.lower.delays is values.lower.delays


# mismatch samples

def trips():
    return model.Trips([0.010, 0.012, 0.008, 0.014, 0.006], [-0.011, -0.009, -0.013, -0.007, -0.010])


def test_trips_take_the_sample_sigma():
    spread = trips()
    assert spread.mean("rising") == pytest.approx(0.010)
    assert spread.sigma("rising") == pytest.approx(math.sqrt(40e-6 / 4))
    assert spread.sigma("falling") == pytest.approx(np.std([-0.011, -0.009, -0.013, -0.007, -0.010], ddof=1))


def test_each_direction_takes_its_trip_away_from_ground():
    spread = trips()
    assert spread.extreme("rising") == pytest.approx(spread.mean("rising") + 3 * spread.sigma("rising"))
    assert spread.extreme("falling") == pytest.approx(spread.mean("falling") - 3 * spread.sigma("falling"))
    assert spread.extremes() == {direction: spread.extreme(direction) for direction in model.DIRECTIONS}


def test_low_hysteresis_takes_the_spread_of_each_samples_hysteresis():
    spread = trips()
    hysteresis = np.array([0.021, 0.021, 0.021, 0.021, 0.016])
    assert spread.hysteresis() == pytest.approx(hysteresis)
    assert spread.hysteresis_mean() == pytest.approx(np.mean(hysteresis))
    assert spread.hysteresis_sigma() == pytest.approx(np.std(hysteresis, ddof=1))
    assert spread.low_hysteresis() == pytest.approx(np.mean(hysteresis) - 3 * np.std(hysteresis, ddof=1))


@pytest.mark.parametrize("rising, falling", [([0.01], [-0.01]), ([0.01, 0.02], [-0.01]), ([0.01, math.nan], [-0.01, -0.02])])
def test_trips_refuse_too_few_or_unequal_or_missing_samples(rising, falling):
    with pytest.raises(ModelError):
        model.Trips(rising, falling)


# width error

@pytest.mark.parametrize("model_width, error", [(3.3e-6, 10.0), (2.7e-6, 10.0), (3.0e-6, 0.0)])
def test_width_error_is_absolute(model_width, error):
    assert model.width_error_percent(model_width, 3.0e-6) == pytest.approx(error)


@pytest.mark.parametrize("falling, rising", [(3.3e-6, 3.0e-6), (3.0e-6, 3.3e-6)])
def test_worst_width_error_takes_either_crossing(falling, rising):
    widths = {"falling": falling, "rising": rising}
    assert characterize.worst_width_error(widths, {"falling": 3.0e-6, "rising": 3.0e-6}) == pytest.approx(10.0)


def test_width_error_refuses_a_missing_width():
    with pytest.raises(ModelError):
        model.width_error_percent(3e-6, math.nan)


# noise

def test_filtered_noise_tends_to_the_pole_bandwidth():
    density, corner = 4e-12, 1e5
    assert model.filtered_noise(density, corner, 1e12) == pytest.approx(math.sqrt(density * corner * math.pi / 2), rel=1e-5)


def test_margin_halves_the_hysteresis():
    values = parameters()
    sigma = model.decision_noise(values, 940e3, "lower")
    assert model.noise_margin(values, 940e3, "lower") == pytest.approx(0.01 / sigma)


def test_second_pulse_is_likelier_with_less_hysteresis():
    wide, narrow = parameters(), parameters()
    narrow.lower = comparator(0.002, -0.002)
    assert model.second_pulse_chance(narrow, 110, 60, 470e3, "lower") > model.second_pulse_chance(wide, 110, 60, 470e3, "lower")


def test_divider_noise_is_thermal_when_simulated_silent():
    values = parameters()
    values.reference_noise = 0.0
    silent = model.decision_noise(values, 940e3, "upper")
    lower = model.decision_noise(values, 940e3, "lower")
    assert silent > lower


# bench output

@pytest.mark.parametrize("falling, rising", [(1.8e-6, 1.9e-6), (1.9e-6, 1.8e-6)])
def test_worst_edge_takes_either_crossing(falling, rising):
    edges = [model.Crossing("falling", 1e5, 1e-6, falling, 0.0, 2e-6), model.Crossing("rising", 1e5, 1e-6, rising, 0.0, 2e-6)]
    assert characterize.worst_edge(edges) == pytest.approx(1.9e-6)


def test_report_prints_each_edge():
    figures = dict(characterize.report(parameters(), {"falling": 2.9e-6, "rising": 2.9e-6}, trips()))
    for name in ("edge_falling_us", "edge_rising_us", "lag_falling_us", "lag_rising_us", "edge_error_0p5pf_us",
                 "edge_error_0p7pf_us", "edge_error_1p0pf_us"):
        assert math.isfinite(figures[name])
    assert figures["lag_rising_us"] == pytest.approx(940e3 * 1.2e-12 * 1e6)
    assert figures["edge_error_us"] == pytest.approx(max(figures["edge_falling_us"], figures["edge_rising_us"]))
    assert figures["edge_error_1p0pf_us"] - figures["edge_error_us"] == pytest.approx(0.94, rel=0.01)


def test_report_takes_the_allowance_from_each_directions_3_sigma_trip():
    spread = trips()
    figures = dict(characterize.report(parameters(), {"falling": 2.9e-6, "rising": 2.9e-6}, spread))
    assert figures["mismatch_samples"] == 5
    assert figures["trip_rise_mean_mv"] == pytest.approx(10.0)
    assert figures["trip_rise_3sigma_mv"] == pytest.approx(spread.extreme("rising") * 1e3)
    assert figures["trip_fall_3sigma_mv"] == pytest.approx(spread.extreme("falling") * 1e3)
    assert figures["trip_fall_sigma_mv"] == pytest.approx(spread.sigma("falling") * 1e3)

    slope = model.line_slope(220, 50)
    for direction in model.DIRECTIONS:
        trip = abs(spread.extreme(direction))
        assert figures[f"edge_3sigma_{direction}_us"] == pytest.approx((940e3 * 1.2e-12 + trip / slope + 0.5e-6) * 1e6,
                                                                        rel=0.01)
        expected = (2.5e-6 - trip / slope - 0.5e-6) / 940e3 - 1.2e-12
        assert figures[f"capacitance_allowance_{direction}_pf"] == pytest.approx(expected * 1e12, rel=0.01)
    assert figures["capacitance_allowance_pf"] == pytest.approx(
        min(figures["capacitance_allowance_falling_pf"], figures["capacitance_allowance_rising_pf"]))


def test_bench_refuses_an_argument():
    with pytest.raises(SystemExit):
        characterize.main(["--midpoint-mv", "12"])


def test_printed_reads_one_value():
    assert characterize.printed("x = 1\nreference_v = 2.0e-01\n", "reference_v") == pytest.approx(0.2)


@pytest.mark.parametrize("log", ["", "reference_v = nan\n", "reference_v = 0.2V0\n", "reference_v = 1\nreference_v = 2\n"])
def test_printed_fails_on_missing_or_garbled(log):
    with pytest.raises(ModelError):
        characterize.printed(log, "reference_v")


@pytest.mark.parametrize("log", ["", "pin_capacitance 0 1e-12\n", "pin_capacitance 0 1e-12\npin_capacitance 0.1 x\n",
                                 "pin_capacitance 0 1e-12\npin_capacitance 0.1 -1e-12\n"])
def test_capacitance_table_fails_on_missing_or_garbled(log):
    with pytest.raises(ModelError):
        characterize.capacitance_table(log)


def test_current_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        characterize.current_table(tmp_path / "current.txt")


def test_current_table_fails_on_a_garbled_file():
    with pytest.raises(MeasurementError):
        characterize.current_table(f"{CASES}/garbled.txt")


def test_trip_points_need_one_edge_each_way():
    time = np.linspace(0, 100e-6, 1001)
    waveforms = {"time": time, "v(pin)": np.zeros_like(time), "v(lo)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.8)}
    with pytest.raises(ModelError):
        characterize.trip_points(waveforms, "lower")


def test_trip_points_read_a_triangle():
    time = np.linspace(0, 240e-6, 24001)
    pin = np.interp(time, [0, 20e-6, 120e-6, 140e-6, 240e-6], [-0.025, -0.025, 0.025, 0.025, -0.025])
    lower = np.where((time > 70e-6) & (time < 210e-6), 1.8, 0.0)
    waveforms = {"time": time, "v(pin)": pin, "v(lo)": lower, "v(vdd)": np.full_like(time, 1.8)}
    trip = characterize.trip_points(waveforms, "lower")
    assert trip["rising"] == pytest.approx(0.0, abs=1e-4)
    assert trip["falling"] == pytest.approx(-0.01, abs=1e-4)


# hysteresis codes

def test_every_code_has_a_rated_line_noise():
    assert set(model.RATED_LINE_NOISE) == set(model.HYSTERESIS_CODES)
    assert model.SPECIFIED_CODE in model.HYSTERESIS_CODES
    assert all(noise > 0 for noise in model.RATED_LINE_NOISE.values())


def test_line_noise_adds_its_filtered_power():
    values = parameters()
    corner = 1 / (2 * math.pi * 470e3 * 1.2e-12)
    added = model.decision_noise(values, 470e3, "lower", 0.1)**2 - model.decision_noise(values, 470e3, "lower", 0.0)**2
    assert added == pytest.approx(0.1**2 * corner * math.atan(1e6 / corner) / 1e6, rel=1e-6)


def test_negative_line_noise_fails():
    with pytest.raises(ModelError):
        model.decision_noise(parameters(), 470e3, "lower", -1e-3)


def test_noise_rate_is_rices_rate_of_the_filtered_spectrum():
    corner, bandwidth = 1e5, 1e6
    frequencies = np.linspace(0.0, bandwidth, 200001)
    spectrum = 1 / (1 + (frequencies / corner)**2)
    rate = math.sqrt(np.trapezoid(frequencies**2 * spectrum, frequencies) / np.trapezoid(spectrum, frequencies))
    assert model.noise_rate(corner, bandwidth) == pytest.approx(rate, rel=1e-4)


@pytest.mark.parametrize("rms, frequency, rext, half", [(110, 60, 470e3, 2e-3), (220, 50, 940e3, 1.5e-3)])
def test_second_pulse_chance_integrates_rices_rate(rms, frequency, rext, half):
    values = parameters()
    values.lower = comparator(half, -half)
    sigma = model.decision_noise(values, rext, "lower")
    rate = model.noise_rate(1 / (2 * math.pi * rext * 1.2e-12), 1e6)
    slope = model.line_slope(rms, frequency)
    times = np.linspace(0.0, 20 * sigma / slope, 200001)
    expected = np.trapezoid(rate * np.exp(-(half + slope * times)**2 / (2 * sigma**2)), times)
    assert 1e-6 < expected < 0.1
    assert model.second_pulse_chance(values, rms, frequency, rext, "lower") == pytest.approx(expected, rel=1e-4)


def test_second_pulse_chance_is_capped_at_one():
    values = parameters()
    values.lower = comparator(0.1e-3, -0.1e-3)
    assert model.second_pulse_chance(values, 110, 60, 470e3, "lower", 0.5) == 1.0


def test_second_pulse_chance_grows_with_line_noise():
    values = parameters()
    chances = [model.second_pulse_chance(values, 110, 60, 470e3, "lower", noise) for noise in (2e-3, 5e-3, 20e-3)]
    assert chances[0] < chances[1] < chances[2]


@pytest.mark.parametrize("lower, upper", [(5e-3, 20e-3), (20e-3, 5e-3)])
def test_lowest_noise_margin_takes_either_comparator(lower, upper):
    values = parameters()
    values.lower = comparator(lower, -lower)
    values.upper = comparator(0.2 + upper, 0.2 - upper)
    narrow, wide = ("lower", "upper") if lower < upper else ("upper", "lower")
    lowest = characterize.lowest_noise_margin(values, 470e3, 5e-3)
    assert lowest == pytest.approx(model.noise_margin(values, 470e3, narrow, 5e-3))
    assert lowest < model.noise_margin(values, 470e3, wide, 5e-3)


@pytest.mark.parametrize("lower, upper", [(2e-3, 8e-3), (8e-3, 2e-3)])
def test_highest_second_pulse_chance_takes_either_comparator(lower, upper):
    values = parameters()
    values.lower = comparator(lower, -lower)
    values.upper = comparator(0.2 + upper, 0.2 - upper)
    narrow, wide = ("lower", "upper") if lower < upper else ("upper", "lower")
    highest = characterize.highest_second_pulse_chance(values, characterize.CASE_110, 2e-3)
    assert highest == pytest.approx(model.second_pulse_chance(values, *characterize.CASE_110, narrow, 2e-3))
    assert highest > model.second_pulse_chance(values, *characterize.CASE_110, wide, 2e-3)


def code_parameters():
    values = parameters()
    values.lower = comparator(0.03, -0.01, delay=0.4e-6)
    values.upper = comparator(0.26, 0.16, delay=0.4e-6)
    return values


def test_code_report_gives_each_comparators_hysteresis_and_midpoint():
    figures = dict(characterize.code_report(2, code_parameters(), trips()))
    assert figures["code2_lower_trip_rising_mv"] == pytest.approx(30.0)
    assert figures["code2_lower_trip_falling_mv"] == pytest.approx(-10.0)
    assert figures["code2_lower_hysteresis_mv"] == pytest.approx(40.0)
    assert figures["code2_lower_midpoint_mv"] == pytest.approx(10.0)
    assert figures["code2_upper_hysteresis_mv"] == pytest.approx(100.0)
    assert figures["code2_upper_midpoint_mv"] == pytest.approx(210.0)
    assert all(name.startswith("code2_") for name in figures)


def test_code_report_takes_the_codes_rated_noise():
    values = code_parameters()
    figures = dict(characterize.code_report(3, values, trips()))
    rated = model.RATED_LINE_NOISE[3]
    assert figures["code3_rated_noise_mv"] == pytest.approx(rated * 1e3)
    for label, (rms, frequency, rext) in (("110", characterize.CASE_110), ("220", characterize.CASE_220)):
        corner = 1 / (2 * math.pi * rext * 1.2e-12)
        sigma = math.sqrt(rated**2 * corner * math.atan(1e6 / corner) / 1e6
                          + model.BOLTZMANN * (27.0 + model.CELSIUS) / 1.2e-12)
        assert figures[f"code3_rated_noise_margin_{label}"] == pytest.approx(0.02 / sigma, rel=1e-6)
        assert figures[f"code3_noise_margin_{label}"] == pytest.approx(
            characterize.lowest_noise_margin(values, rext, model.LINE_NOISE))
        assert figures[f"code3_rated_second_pulse_chance_{label}"] > figures[f"code3_second_pulse_chance_{label}"]


def test_code_report_gives_each_ground_edge():
    figures = dict(characterize.code_report(0, code_parameters(), trips()))
    slope = model.line_slope(220, 50)
    lag = 940e3 * 1.2e-12
    assert figures["code0_edge_rising_us"] == pytest.approx((lag + 0.03 / slope + 0.4e-6) * 1e6, rel=0.01)
    assert figures["code0_edge_falling_us"] == pytest.approx((lag + 0.01 / slope + 0.4e-6) * 1e6, rel=0.01)
    assert figures["code0_edge_error_us"] == pytest.approx(figures["code0_edge_rising_us"])
    assert figures["code0_lower_delay_rising_220_us"] == pytest.approx(0.4)


def test_specified_code_figures_match_the_unnumbered_ones():
    values = code_parameters()
    unnumbered = dict(characterize.report(values, {"falling": 2.9e-6, "rising": 2.9e-6}, trips()))
    numbered = dict(characterize.code_report(model.SPECIFIED_CODE, values, trips()))
    prefix = f"code{model.SPECIFIED_CODE}_"
    shared = [name for name in unnumbered if prefix + name in numbered]
    assert {"noise_margin_110", "noise_margin_220", "second_pulse_chance_110", "second_pulse_chance_220",
            "edge_error_us", "lower_hysteresis_mv", "upper_hysteresis_mv"} <= set(shared)
    for name in shared:
        assert numbered[prefix + name] == pytest.approx(unnumbered[name])


def test_trip_points_fail_when_a_trip_lies_at_the_end_of_the_ramp():
    time = np.linspace(0, 240e-6, 24001)
    pin = np.interp(time, [0, 20e-6, 120e-6, 140e-6, 240e-6], [-0.025, -0.025, 0.025, 0.025, -0.025])
    lower = np.where((time > 125e-6) & (time < 210e-6), 1.8, 0.0)
    waveforms = {"time": time, "v(pin)": pin, "v(lo)": lower, "v(vdd)": np.full_like(time, 1.8)}
    with pytest.raises(ModelError, match="end of the ramp"):
        characterize.trip_points(waveforms, "lower")


def wide_ramp(rising, falling):
    time = np.linspace(0, 800e-6, 80001)
    pin = np.interp(time, [0, 20e-6, 380e-6, 400e-6, 760e-6, 800e-6], [-0.12, -0.12, 0.12, 0.12, -0.12, -0.12])
    rises = measure.crossings(time, pin, rising, "rising")[0]
    falls = measure.crossings(time, pin, falling, "falling")[0]
    lower = np.where((time > rises) & (time < falls), 1.8, 0.0)
    return {"time": time, "v(pin)": pin, "v(lo)": lower, "v(vdd)": np.full_like(time, 1.8)}


def test_trip_points_read_trips_near_the_end_of_the_wide_ramp():
    trip = characterize.trip_points(wide_ramp(0.084, -0.083), "lower")
    assert trip["rising"] == pytest.approx(0.084, abs=1e-4)
    assert trip["falling"] == pytest.approx(-0.083, abs=1e-4)


@pytest.mark.parametrize("rising, falling", [(0.1, -0.06), (0.06, -0.1)])
def test_trip_points_fail_within_a_tenth_of_either_end(rising, falling):
    with pytest.raises(ModelError, match="within 10% of an end of the ramp"):
        characterize.trip_points(wide_ramp(rising, falling), "lower")


# bench output for every code

VDD = 1.8
CODE_TRIPS = {"lower": {0: (3.7e-3, -3.4e-3), 1: (9.1e-3, -8.8e-3), 2: (27.0e-3, -25.0e-3), 3: (31.0e-3, -33.0e-3)},
              "upper": {0: (0.204, 0.196), 1: (0.209, 0.191), 2: (0.226, 0.174), 3: (0.233, 0.167)}}
CODE_DELAYS = {0: 0.48e-6, 1: 0.36e-6, 2: 0.42e-6, 3: 0.30e-6}
CODE_NOISE = {0: 170e-6, 1: 169e-6, 2: 164e-6, 3: 165e-6}


def output(time, pin, trip, delay, comparator):
    ups = measure.crossings(time, pin, trip[0], "rising") + delay
    downs = measure.crossings(time, pin, trip[1], "falling") + delay
    high = np.zeros_like(time, dtype=bool)
    for up in ups:
        down = min((value for value in downs if value > up), default=np.inf)
        high |= (time >= up) & (time < down)
    if comparator == "upper":
        high = ~high
    return np.where(high, VDD, 0.0)


def write_run(path, comparator, time, pin, trip, delay):
    node = characterize.OUTPUT_NODE[comparator]
    decision = output(time, pin, trip, delay, comparator)
    gated = output(time, pin, trip, delay + 5e-9, comparator)
    columns = np.column_stack((time, pin, decision, gated, np.full_like(time, VDD)))
    np.savetxt(path, columns, header=f"time v(pin) {node} v(out) v(vdd)", comments="")


def write_bench(folder):
    voltages = np.linspace(-1.0, 2.3, 661)
    np.savetxt(folder / "current.txt", np.column_stack((voltages, voltages * 1e-12)), header="v-sweep pin_current",
               comments="")
    (folder / "pin.log").write_text("reference_v = 2.0e-01\npin_capacitance -0.2 1.2e-12\npin_capacitance 0.4 1.2e-12\n")
    logs = {"lower": "", "upper": "reference_noise_v = 4e-06\nreference_resistance = 8.9e5\nreference_capacitance = 1.1e-12\n"}
    for comparator, centre in (("lower", 0.0), ("upper", 0.2)):
        for code in model.HYSTERESIS_CODES:
            trip, delay = CODE_TRIPS[comparator][code], CODE_DELAYS[code]
            time = np.linspace(0.0, 680e-6, 6801)
            pin = np.interp(time, [0, 20e-6, 340e-6, 360e-6, 680e-6], centre + np.array([-0.08, -0.08, 0.08, 0.08, -0.08]))
            write_run(folder / f"{comparator}_code{code}_trips.txt", comparator, time, pin, trip, 0.0)
            for name, slope in characterize.SLOPES.items():
                ramp = 1.4 / slope
                time = np.linspace(0.0, 40e-6 + 2 * ramp, 4001)
                pin = np.interp(time, [0, 20e-6, 20e-6 + ramp, 40e-6 + ramp, 40e-6 + 2 * ramp],
                                centre + np.array([-0.6, -0.6, 0.8, 0.8, -0.6]))
                write_run(folder / f"{comparator}_code{code}_{name}.txt", comparator, time, pin, trip, delay)
            logs[comparator] += f"input_noise_code{code} = {CODE_NOISE[code]}\n"
        (folder / f"{comparator}.log").write_text(logs[comparator])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    write_bench(folder)
    return folder


@pytest.fixture
def spoilt(bench, tmp_path):
    folder = tmp_path / "bench"
    shutil.copytree(bench, folder)
    return folder


def test_each_code_reads_its_own_runs(bench):
    codes = characterize.read_codes(bench, 27.0, 1.8)
    assert sorted(codes) == list(model.HYSTERESIS_CODES)
    for code, values in codes.items():
        for name in ("lower", "upper"):
            rising, falling = CODE_TRIPS[name][code]
            trip = getattr(values, name).trip
            assert trip["rising"] == pytest.approx(rising, abs=0.05e-3)
            assert trip["falling"] == pytest.approx(falling, abs=0.05e-3)
            for direction in model.DIRECTIONS:
                assert getattr(values, name).delays[direction] == pytest.approx([CODE_DELAYS[code]] * 3, abs=20e-9)
                assert getattr(values, name).gate_delays[direction] == pytest.approx(5e-9, abs=20e-9)
        assert values.lower.noise == pytest.approx(CODE_NOISE[code])
        assert values.upper.noise == pytest.approx(CODE_NOISE[code])


def test_read_parameters_gives_the_specified_code(bench):
    values = characterize.read_parameters(bench, 27.0, 1.8)
    assert values.lower.hysteresis == pytest.approx(sum(abs(trip) for trip in CODE_TRIPS["lower"][1]), abs=0.1e-3)
    assert values.lower.delays["rising"][0] == pytest.approx(CODE_DELAYS[1], abs=20e-9)


@pytest.mark.parametrize("name, code", [("lower_code2_trips.txt", 2), ("upper_code0_slope70.txt", 0),
                                        ("lower_code3_slope160.txt", 3)])
def test_a_missing_run_fails_and_names_its_code(spoilt, name, code):
    (spoilt / name).unlink()
    with pytest.raises(ModelError, match=f"hysteresis code {code}"):
        characterize.read_codes(spoilt, 27.0, 1.8)


def test_a_garbled_run_fails(spoilt):
    path = spoilt / "upper_code1_trips.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="hysteresis code 1"):
        characterize.read_codes(spoilt, 27.0, 1.8)


@pytest.mark.parametrize("code", model.HYSTERESIS_CODES)
def test_a_missing_noise_figure_fails(spoilt, code):
    log = spoilt / "lower.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith(f"input_noise_code{code} ")))
    with pytest.raises(ModelError, match=f"input_noise_code{code}"):
        characterize.read_codes(spoilt, 27.0, 1.8)


def test_a_trip_beyond_the_ramp_fails(spoilt):
    time = np.linspace(0.0, 680e-6, 6801)
    pin = np.interp(time, [0, 20e-6, 340e-6, 360e-6, 680e-6], [-0.08, -0.08, 0.08, 0.08, -0.08])
    write_run(spoilt / "lower_code3_trips.txt", "lower", time, pin, (0.09, -0.03), 0.0)
    with pytest.raises(ModelError, match="hysteresis code 3"):
        characterize.read_codes(spoilt, 27.0, 1.8)


def test_a_failed_sample_names_its_seed(tmp_path, monkeypatch):
    def failed(command, cwd, stdout, stderr):
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setattr(characterize.subprocess, "run", failed)
    characterize.sample_folder(tmp_path, 7).mkdir(parents=True)
    with pytest.raises(ModelError, match="mismatch sample 7"):
        characterize.simulate_sample(tmp_path, 7)


def test_an_aborted_analysis_fails(tmp_path, monkeypatch):
    def aborted(command, cwd, stdout, stderr):
        stdout.write("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(characterize.subprocess, "run", aborted)
    with pytest.raises(ModelError, match="aborted"):
        characterize.simulate(tmp_path, "lower.sp")


# mismatch samples of the bench

HEADER = ("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n"
          ".option seed=1 \n.temp 27\n.param vdd=1.8\n")


def test_mismatch_header_turns_the_kits_mismatch_on_at_the_seed():
    lines = characterize.mismatch_header(HEADER, 17).splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert ".option seed=17 " in lines
    assert len(lines) == len(HEADER.splitlines())
    assert [line for line in lines if "MC_MM_SWITCH" not in line and "seed" not in line] == \
        [line for line in HEADER.splitlines() if "MC_MM_SWITCH" not in line and "seed" not in line]


@pytest.mark.parametrize("header", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n",
                                    HEADER.replace(".option seed=1 \n", "")])
def test_mismatch_header_refuses_a_header_that_is_not_nominal(header):
    with pytest.raises(ModelError):
        characterize.mismatch_header(header, 1)


def test_each_sample_gets_its_own_seed(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* cells\n")
    characterize.write_samples(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    assert characterize.SEEDS == tuple(range(1, 31))
    for seed in characterize.SEEDS:
        sample = characterize.sample_folder(tmp_path, seed)
        assert f".option seed={seed} " in (sample / "header.spice").read_text().splitlines()
        assert (sample / "trips.sp").read_text() == (characterize.DECKS / "trips.sp").read_text()
        assert (sample / "cells.spice").read_text() == "* cells\n"


def sample_trips(seed, code):
    half = {0: 15e-3, 1: 9e-3, 2: 62e-3, 3: 60e-3}[code]
    return half + 0.5e-3 * (seed % 5), -half + 0.4e-3 * (seed % 3)


def write_samples_run(folder, seeds, codes=model.HYSTERESIS_CODES):
    for code in codes:
        span = 0.035 if code < 2 else 0.09
        stop = 40e-6 + 4 * span / 500
        time = np.linspace(0.0, stop, round(stop / 50e-9) + 1)
        pin = np.interp(time, [0, 20e-6, stop / 2, stop / 2 + 20e-6, stop], [-span, -span, span, span, -span])
        for seed in seeds:
            sample = characterize.sample_folder(folder, seed)
            sample.mkdir(parents=True, exist_ok=True)
            write_run(sample / f"trips_code{code}.txt", "lower", time, pin, sample_trips(seed, code), 0.0)


def test_samples_give_the_mean_and_sigma_of_each_codes_trips(tmp_path):
    write_samples_run(tmp_path, characterize.SEEDS)
    samples = characterize.read_samples(tmp_path)
    assert sorted(samples) == list(model.HYSTERESIS_CODES)
    for code, spread in samples.items():
        rising, falling = zip(*(sample_trips(seed, code) for seed in characterize.SEEDS))
        assert spread.mean("rising") == pytest.approx(np.mean(rising), abs=0.05e-3)
        assert spread.mean("falling") == pytest.approx(np.mean(falling), abs=0.05e-3)
        assert spread.sigma("rising") == pytest.approx(np.std(rising, ddof=1), rel=0.05)
        assert spread.sigma("falling") == pytest.approx(np.std(falling, ddof=1), rel=0.05)


def test_a_missing_sample_fails_and_names_its_seed(tmp_path):
    write_samples_run(tmp_path, [seed for seed in characterize.SEEDS if seed != 12])
    with pytest.raises(ModelError, match="mismatch sample 12"):
        characterize.read_samples(tmp_path)


@pytest.mark.parametrize("code", model.HYSTERESIS_CODES)
def test_a_missing_code_of_a_sample_fails_and_names_it(tmp_path, code):
    write_samples_run(tmp_path, characterize.SEEDS)
    (characterize.sample_folder(tmp_path, 7) / f"trips_code{code}.txt").unlink()
    with pytest.raises(ModelError, match=f"mismatch sample 7, hysteresis code {code}"):
        characterize.read_samples(tmp_path)


def test_sample_deck_writes_the_trips_of_every_code():
    deck = (characterize.DECKS / "trips.sp").read_text()
    loops = re.findall(r"^\s*foreach\s+code\s+(.+)$", deck, flags=re.MULTILINE)
    assert len(loops) == 1
    assert tuple(int(code) for code in loops[0].split()) == model.HYSTERESIS_CODES
    assert re.search(r"^\s*wrdata\s+trips_code\{\$code\}\.txt\s", deck, flags=re.MULTILINE)


@pytest.mark.parametrize("code", model.HYSTERESIS_CODES)
def test_code_report_gives_the_noise_margins_at_the_3_sigma_low_hysteresis(code):
    values, spread = code_parameters(), trips()
    figures = dict(characterize.code_report(code, values, spread))
    prefix = f"code{code}_lower_"
    assert figures[prefix + "hysteresis_mean_mv"] == pytest.approx(spread.hysteresis_mean() * 1e3)
    assert figures[prefix + "hysteresis_sigma_mv"] == pytest.approx(spread.hysteresis_sigma() * 1e3)
    assert figures[prefix + "hysteresis_3sigma_mv"] == pytest.approx(spread.low_hysteresis() * 1e3)
    for label, (rms, frequency, rext) in (("110", characterize.CASE_110), ("220", characterize.CASE_220)):
        for kind, noise in (("", model.LINE_NOISE), ("rated_", model.RATED_LINE_NOISE[code])):
            expected = spread.low_hysteresis() / 2 / model.decision_noise(values, rext, "lower", noise)
            assert figures[f"{prefix}{kind}noise_margin_3sigma_{label}"] == pytest.approx(expected)


def test_each_code_takes_its_own_samples():
    values = code_parameters()
    wide = model.Trips([0.062, 0.060, 0.064], [-0.061, -0.063, -0.059])
    narrow = dict(characterize.code_report(2, values, trips()))
    widened = dict(characterize.code_report(2, values, wide))
    assert widened["code2_lower_hysteresis_3sigma_mv"] == pytest.approx(wide.low_hysteresis() * 1e3)
    assert widened["code2_lower_noise_margin_3sigma_110"] > narrow["code2_lower_noise_margin_3sigma_110"]
    assert widened["code2_noise_margin_110"] == pytest.approx(narrow["code2_noise_margin_110"])
