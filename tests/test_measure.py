import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gelid.measure import (CROSSING_COLUMNS, ENABLE_COLUMNS, HYSTERESIS_COLUMNS, LINE_COLUMNS, NOISY_COLUMNS,
                           MeasurementError, crossings, format_figure, measure_crossing,
                           measure_enable, measure_hysteresis, measure_line, measure_noisy, read_waveforms)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

MODES = {
    "crossing": (CROSSING_COLUMNS, measure_crossing),
    "line": (LINE_COLUMNS, measure_line),
    "hysteresis": (HYSTERESIS_COLUMNS, measure_hysteresis),
    "enable": (ENABLE_COLUMNS, measure_enable),
    "noisy": (NOISY_COLUMNS, measure_noisy),
}


def measure(mode, name, **options):
    columns, function = MODES[mode]
    return function(read_waveforms(CASES / name, columns), **options)


def run_measure(*arguments):
    return subprocess.run([sys.executable, "-m", "gelid.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def parse_figures(stdout):
    figures = []
    for line in stdout.splitlines():
        name, equals, value = line.split()
        assert equals == "="
        figures.append((name, float(value)))
    return figures


def assert_figures(actual, expected):
    assert [name for name, _ in actual] == [name for name, _ in expected]
    for (name, value), (_, wanted) in zip(actual, expected):
        if math.isnan(wanted):
            assert math.isnan(value), name
        else:
            assert value == pytest.approx(wanted, rel=1e-9, abs=1e-12), name


# crossings

def test_crossings_interpolate_linearly_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, -2.0, 2.0])

    assert crossings(time, value, 1.0, "rising") == pytest.approx([0.5, 2.75])
    assert crossings(time, value, 1.0, "falling") == pytest.approx([1.25])
    assert crossings(time, value, 1.0, "both") == pytest.approx([0.5, 1.25, 2.75])


def test_sample_on_the_level_gives_one_crossing():
    time = np.array([0.0, 1.0, 2.0])

    assert crossings(time, np.array([-1.0, 0.0, 1.0]), 0.0, "rising") == pytest.approx([1.0])
    assert crossings(time, np.array([1.0, 0.0, -1.0]), 0.0, "falling") == pytest.approx([1.0])
    assert crossings(time, np.array([1.0, 0.0, 1.0]), 0.0, "both").size == 0


def test_unknown_direction_is_refused():
    with pytest.raises(ValueError):
        crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


# crossing mode

def test_crossing_pair_through_the_command_line():
    result = run_measure("crossing", CASES / "crossing_pair.txt")

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    # a swapped edge would give 4.0 and 3.8 us
    assert_figures(parse_figures(result.stdout), [
        ("pulses", 1), ("edge_error_us", 1.5), ("width_us", 5.5),
        ("pulses", 1), ("edge_error_us", 0.8), ("width_us", 3.0),
    ])


@pytest.mark.parametrize("name, expected", [
    ("crossing_nearest_first.txt", [
        ("pulses", 2), ("edge_error_us", 1.0), ("width_us", 9.0),
        ("pulses", 2), ("edge_error_us", 0.5), ("width_us", 3.0),
    ]),
    ("crossing_nearest_last.txt", [
        ("pulses", 2), ("edge_error_us", 2.0), ("width_us", 3.0),
        ("pulses", 2), ("edge_error_us", 1.5), ("width_us", 4.0),
    ]),
])
def test_nearest_ground_edge_is_taken_in_either_order(name, expected):
    assert_figures(measure("crossing", name), expected)


def test_window_without_a_pulse_gives_nan():
    assert_figures(measure("crossing", "crossing_no_pulse.txt"), [
        ("pulses", 1), ("edge_error_us", 1.0), ("width_us", 3.0),
        ("pulses", 0), ("edge_error_us", math.nan), ("width_us", math.nan),
    ])


# line mode

@pytest.mark.parametrize("name, idd_ua, pad_na", [
    ("line_extremes_first.txt", 1.4785, 0.357994625),
    ("line_extremes_last.txt", 1.4775, 0.357244375),
])
def test_line_extremes_in_either_order(name, idd_ua, pad_na):
    # the higher raw pin peak sits where vdd is also higher, so it is not the worst one
    assert_figures(measure("line", name), [
        ("pulses", 1), ("pulses", 1),
        ("pin_above_vdd_v", 0.1), ("pin_min_v", -0.7), ("idd_ua", idd_ua),
        ("pin_to_vdd_average_na", pad_na), ("pin_to_vdd_peak_na", 3.0),
    ])


@pytest.mark.parametrize("name, counts", [
    ("line_stuck_high.txt", [-1, -1]),
    ("line_two_pulses.txt", [2, 1]),
    ("line_no_pulse.txt", [0, 1]),
], ids=["stuck high", "two pulses", "none"])
def test_line_pulses_count_only_finished_pulses(name, counts):
    assert [value for figure, value in measure("line", name) if figure == "pulses"] == counts


def test_output_high_at_the_start_voids_the_count():
    assert_figures(measure("crossing", "crossing_high_at_start.txt"), [
        ("pulses", -1), ("edge_error_us", 2.0), ("width_us", 3.0),
    ])


# enable mode

@pytest.mark.parametrize("name, expected", [
    ("enable_correct.txt", [("false_pulses", 0), ("correct_pulses", 1), ("started_pulses", 1),
                            ("enable_to_pulse_us", 93.0)]),
    ("enable_glitch.txt", [("false_pulses", 1), ("correct_pulses", 1), ("started_pulses", 1),
                           ("enable_to_pulse_us", 93.0)]),
    ("enable_cut_short.txt", [("false_pulses", 0), ("correct_pulses", 1), ("started_pulses", 1)]),
    ("enable_early_start.txt", [("false_pulses", 1), ("correct_pulses", 0), ("started_pulses", 0)]),
    ("enable_rising.txt", [("false_pulses", 1), ("correct_pulses", 1), ("started_pulses", 1),
                           ("enable_to_pulse_us", 96.8)]),
    ("enable_late.txt", [("false_pulses", 0), ("correct_pulses", 0)]),
], ids=["correct", "glitch 90 us early", "cut short by en", "starts 9 us early", "rising", "enabled 5 us before"])
def test_enable_pulses(name, expected):
    assert_figures(measure("enable", name), expected)


def test_enable_refuses_two_crossings():
    with pytest.raises(MeasurementError, match="2 times"):
        measure_enable(read_waveforms(CASES / "crossing_pair.txt", CROSSING_COLUMNS)
                       | {"v(en)": np.zeros(12)})


# hysteresis mode

@pytest.mark.parametrize("name, settle, expected", [
    ("hysteresis_clean.txt", 10e-6, [12.0, -8.0, 2.0, 20.0, 2]),
    ("hysteresis_clean.txt", 0.0, [math.nan] * 4 + [3]),
    ("hysteresis_chatter.txt", 0.0, [math.nan] * 4 + [4]),
    ("hysteresis_chatter.txt", 63.5e-6, [14.0, -8.0, 3.0, 22.0, 2]),
    ("hysteresis_stuck.txt", 0.0, [math.nan] * 4 + [0]),
], ids=["settled", "power-up edge", "chatter", "chatter settled", "stuck"])
def test_hysteresis(name, settle, expected):
    names = ["trip_rise_mv", "trip_fall_mv", "midpoint_mv", "hysteresis_mv", "output_edges"]
    assert_figures(measure("hysteresis", name, settle=settle), list(zip(names, expected)))


def test_hysteresis_settle_option_through_the_command_line():
    result = run_measure("hysteresis", CASES / "hysteresis_clean.txt", "--settle", "1e-5")

    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "trip_rise_mv = 12", "trip_fall_mv = -8", "midpoint_mv = 2", "hysteresis_mv = 20",
        "output_edges = 2",
    ]


# noisy mode

def window_figures(counts):
    return [figure for pulses, edges in counts for figure in (("pulses", pulses), ("pol_edges", edges))]


@pytest.mark.parametrize("name, counts, spread, mean", [
    ("noisy_early_last.txt", [(1, 1), (1, 1), (2, 3), (1, 1)], 2.5, 1.0),
    ("noisy_early_first.txt", [(1, 1), (1, 1), (0, 1), (1, 1)], 2.5, 2.5 / 3),
], ids=["early edge last", "early edge first"])
def test_noisy_windows_and_edge_spread(name, counts, spread, mean):
    # the ground edges lie 1.5, 2.0 and -0.5 us, or -0.5, 1.0 and 2.0 us, from their crossings
    # unsigned errors would give a spread of 1.5 us
    # the windows with two pulses or none, and POL's start-up edge before the first window, count in no figure
    assert_figures(measure("noisy", name),
                   window_figures(counts) + [("edge_spread_us", spread), ("edge_error_mean_us", mean)])


def test_noisy_without_a_single_pulse_gives_nan():
    assert_figures(measure("noisy", "noisy_stuck_high.txt"),
                   window_figures([(-1, 1), (-1, 1)]) + [("edge_spread_us", math.nan), ("edge_error_mean_us", math.nan)])


def test_noisy_through_the_command_line():
    result = run_measure("noisy", CASES / "noisy_early_last.txt")

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert_figures(parse_figures(result.stdout),
                   window_figures([(1, 1), (1, 1), (2, 3), (1, 1)])
                   + [("edge_spread_us", 2.5), ("edge_error_mean_us", 1.0)])


# bad input

BAD_INPUTS = [
    ("crossing", "absent.txt", "no such file"),
    ("crossing", "empty.txt", "empty"),
    ("hysteresis", "header_only.txt", "fewer than two samples"),
    ("crossing", "headerless.txt", "no header"),
    ("crossing", "garbled.txt", "line 3"),
    ("crossing", "ragged.txt", "line 4"),
    ("crossing", "not_finite.txt", "line 3"),
    ("crossing", "time_backwards.txt", "time does not increase"),
    ("crossing", "crossing_no_line_crossing.txt", "never crosses"),
    ("line", "crossing_pair.txt", r"no column v\(pin\)"),
    ("hysteresis", "crossing_pair.txt", r"no column v\(pin\)"),
    ("noisy", "absent.txt", "no such file"),
    ("noisy", "garbled.txt", "line 3"),
    ("noisy", "crossing_pair.txt", r"no column v\(pol\)"),
    ("noisy", "noisy_one_crossing.txt", "only once"),
]


@pytest.mark.parametrize("mode, name, reason", BAD_INPUTS)
def test_bad_input_raises(mode, name, reason):
    with pytest.raises(MeasurementError, match=f"(?i){reason}"):
        measure(mode, name)


@pytest.mark.parametrize("mode, name, reason", BAD_INPUTS)
def test_bad_input_fails_the_command(mode, name, reason):
    result = run_measure(mode, CASES / name)

    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert re.search(f"(?i){reason}", result.stderr)


# output format

@pytest.mark.parametrize("value, text", [
    (1.23456789, "1.23457"), (2, "2"), (-0.0, "0"), (math.nan, "nan"), (3.3e-7, "3.3e-07"),
])
def test_figure_format(value, text):
    assert format_figure("figure", value) == f"figure = {text}"


def test_repeated_time_keeps_the_last_sample():
    figures = dict(measure("hysteresis", "time_repeated.txt"))
    assert figures["output_edges"] == 2
    assert figures["trip_rise_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trip_fall_mv"] == pytest.approx(0.0, abs=1e-9)



def test_crossing_runs_are_measured_in_the_order_given():
    first, second = CASES / "crossing_no_pulse.txt", CASES / "crossing_pair.txt"
    forward = run_measure("crossing", first, second)
    backward = run_measure("crossing", second, first)
    assert forward.returncode == backward.returncode == 0
    alone_first = parse_figures(run_measure("crossing", first).stdout)
    alone_second = parse_figures(run_measure("crossing", second).stdout)
    assert_figures(parse_figures(forward.stdout), alone_first + alone_second)
    assert_figures(parse_figures(backward.stdout), alone_second + alone_first)


def test_a_bad_second_run_fails_the_command():
    result = run_measure("crossing", CASES / "crossing_pair.txt", CASES / "garbled.txt")
    assert result.returncode != 0
    assert "garbled.txt" in result.stderr
