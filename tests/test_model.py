import math

import numpy as np
import pytest

from gelid import characterize, model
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


def test_allowance_brings_the_edge_to_the_limit():
    values = parameters()
    edges = [model.crossing(values, 220, 50, 940e3, direction) for direction in model.DIRECTIONS]
    allowance = model.capacitance_allowance(values, edges, 940e3, 10e-3, 2.5e-6)
    slope = model.line_slope(220, 50)
    expected = (2.5e-6 - 10e-3 / slope - 0.01 / slope - 0.5e-6) / 940e3 - 1.2e-12
    assert allowance == pytest.approx(expected, rel=0.01)
    for direction in model.DIRECTIONS:
        edge = model.crossing(values, 220, 50, 940e3, direction, allowance).ground_edge
        assert edge + 10e-3 / slope == pytest.approx(2.5e-6, rel=0.005)


def test_allowance_falls_as_the_midpoint_grows():
    values = parameters()
    edges = [model.crossing(values, 220, 50, 940e3, direction) for direction in model.DIRECTIONS]
    allowances = [model.capacitance_allowance(values, edges, 940e3, midpoint, 2.5e-6) for midpoint in (0.0, 5e-3, 10e-3)]
    assert allowances[0] > allowances[1] > allowances[2]
    step = 5e-3 / model.line_slope(220, 50) / 940e3
    assert allowances[0] - allowances[1] == pytest.approx(step)
    assert model.capacitance_allowance(values, edges, 940e3, -10e-3, 2.5e-6) == pytest.approx(allowances[2])


def test_allowance_is_the_same_from_loaded_crossings():
    values = parameters()
    base = [model.crossing(values, 220, 50, 940e3, direction) for direction in model.DIRECTIONS]
    loaded = [model.crossing(values, 220, 50, 940e3, direction, 1e-12) for direction in model.DIRECTIONS]
    assert model.capacitance_allowance(values, loaded, 940e3, 10e-3, 2.5e-6) == pytest.approx(
        model.capacitance_allowance(values, base, 940e3, 10e-3, 2.5e-6), abs=0.01e-12)


@pytest.mark.parametrize("falling, rising", [(1.8e-6, 1.9e-6), (1.9e-6, 1.8e-6)])
def test_allowance_takes_the_later_edge(falling, rising):
    values = parameters()
    slope = model.line_slope(220, 50)
    edges = [model.Crossing("falling", slope, 1.128e-6, falling, 0.0, 2e-6),
             model.Crossing("rising", slope, 1.128e-6, rising, 0.0, 2e-6)]
    assert model.capacitance_allowance(values, edges, 940e3, 0.0, 2.5e-6) == pytest.approx(0.6e-6 / 940e3)


def test_allowance_needs_a_crossing():
    with pytest.raises(ModelError):
        model.capacitance_allowance(parameters(), [], 940e3, 10e-3, 2.5e-6)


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


def test_report_prints_each_edge_and_the_midpoint_used():
    figures = dict(characterize.report(parameters(), {"falling": 2.9e-6, "rising": 2.9e-6}, midpoint=7e-3))
    for name in ("edge_falling_us", "edge_rising_us", "lag_falling_us", "lag_rising_us", "edge_error_0p5pf_us",
                 "edge_error_0p7pf_us", "edge_error_1p0pf_us", "capacitance_allowance_pf"):
        assert math.isfinite(figures[name])
    assert figures["midpoint_mv"] == pytest.approx(7.0)
    assert figures["lag_rising_us"] == pytest.approx(940e3 * 1.2e-12 * 1e6)
    assert figures["edge_error_us"] == pytest.approx(max(figures["edge_falling_us"], figures["edge_rising_us"]))
    assert figures["edge_error_1p0pf_us"] - figures["edge_error_us"] == pytest.approx(0.94, rel=0.01)


def test_bench_refuses_a_midpoint_that_is_not_a_number():
    with pytest.raises(SystemExit):
        characterize.main(["--midpoint-mv", "nan"])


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
