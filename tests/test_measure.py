import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gelid.measure import (CODES_COLUMNS, CROSSING_COLUMNS, ENABLE_COLUMNS, HYSTERESIS_COLUMNS, LINE_COLUMNS,
                           NOISY_COLUMNS, POL_COLUMNS, MeasurementError, crossings, format_figure, measure_code,
                           measure_crossing, measure_crossing_pol, measure_enable, measure_enable_pol,
                           measure_hysteresis, measure_line, measure_line_pol, measure_noisy, read_waveforms,
                           settled_edge)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

MODES = {
    "crossing": (CROSSING_COLUMNS, measure_crossing),
    "line": (LINE_COLUMNS, measure_line),
    "hysteresis": (HYSTERESIS_COLUMNS, measure_hysteresis),
    "noisy": (NOISY_COLUMNS, measure_noisy),
}

POL_MODES = {
    "crossing": (CROSSING_COLUMNS + POL_COLUMNS, measure_crossing_pol),
    "line": (LINE_COLUMNS + POL_COLUMNS, measure_line_pol),
    "enable": (ENABLE_COLUMNS + POL_COLUMNS, measure_enable_pol),
}


def measure(mode, name, **options):
    columns, function = MODES[mode]
    return function(read_waveforms(CASES / name, columns), **options)


def measure_pol(mode, name):
    columns, function = POL_MODES[mode]
    return function(read_waveforms(CASES / name, columns))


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
        ("pol_edges", 1), ("pol_edge_error_us", 1.5),
        ("pol_edges", 1), ("pol_edge_error_us", 0.8),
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

def measure_enable_run(reference, name, judge_width=True):
    # a run measured against the settled edge of the first run of its line case
    reference_edge = settled_edge(read_waveforms(CASES / reference, ENABLE_COLUMNS))
    return measure_enable(read_waveforms(CASES / name, ENABLE_COLUMNS), reference_edge, judge_width)


@pytest.mark.parametrize("reference, name, expected", [
    ("enable_correct.txt", "enable_correct.txt", [
        ("false_pulses", 0), ("correct_pulses", 1), ("ground_edge_us", 1.8), ("width_us", 3.8),
        ("edge_shift_us", 0.0), ("started_pulses", 1), ("enable_to_pulse_us", 93.0)]),
    ("enable_correct.txt", "enable_glitch.txt", [
        ("false_pulses", 1), ("correct_pulses", 1), ("ground_edge_us", 1.8), ("width_us", 3.8),
        ("edge_shift_us", 0.0), ("started_pulses", 1), ("enable_to_pulse_us", 93.0)]),
    ("enable_correct.txt", "enable_cut_short.txt", [("false_pulses", 0), ("correct_pulses", 1)]),
    ("enable_correct.txt", "enable_early_start.txt", [
        ("false_pulses", 1), ("correct_pulses", 0), ("started_pulses", 0)]),
    ("enable_rising.txt", "enable_rising.txt", [
        ("false_pulses", 1), ("correct_pulses", 1), ("ground_edge_us", 1.8), ("width_us", 3.2),
        ("edge_shift_us", 0.0), ("started_pulses", 1), ("enable_to_pulse_us", 96.8)]),
    ("enable_correct.txt", "enable_late.txt", [("false_pulses", 0), ("correct_pulses", 0)]),
], ids=["correct", "glitch 90 us early", "cut short by en", "starts 9 us early", "rising", "enabled 5 us before"])
def test_enable_pulses(reference, name, expected):
    assert_figures(measure_enable_run(reference, name), expected)


@pytest.mark.parametrize("name, expected", [
    ("enable_started_correct.txt", [1.85, 3.8, 0.05, 1]),
    ("enable_started_late.txt", [2.1, 3.8, 0.3, 0]),
    ("enable_started_short.txt", [1.8, 1.6, 0.0, 0]),
], ids=["correct", "0.3 us late", "1.6 us wide"])
def test_enable_started_pulse_against_the_settled_edge(name, expected):
    # EN rises 20 us before the crossing, and the settled run's pulse ends 1.8 us after it
    figures = measure_enable_run("enable_reference.txt", name)
    names = ["ground_edge_us", "width_us", "edge_shift_us", "started_pulses"]
    assert figures[:2] == [("false_pulses", 0), ("correct_pulses", 1)]
    assert_figures(figures[2:6], list(zip(names, expected)))


@pytest.mark.parametrize("name, started", [
    ("enable_started_correct.txt", 1),
    ("enable_started_late.txt", 0),
    ("enable_started_short.txt", 1),
], ids=["correct", "0.3 us late", "1.6 us wide"])
def test_enable_started_pulse_without_its_width(name, started):
    assert dict(measure_enable_run("enable_reference.txt", name, judge_width=False))["started_pulses"] == started


def test_enable_without_a_settled_pulse_passes_no_run():
    # the first run of the case enables long before its crossing but its pulse starts too early
    assert dict(measure_enable_run("enable_early_start.txt", "enable_started_correct.txt"))["started_pulses"] == 0


@pytest.mark.parametrize("reference", ["enable_started_correct.txt", "enable_cut_short.txt", "enable_late.txt"],
                         ids=["enabled 20 us before", "en falling inside the pulse", "enabled 5 us before"])
def test_enable_refuses_a_first_run_not_settled(reference):
    with pytest.raises(MeasurementError, match="needs EN high from 50 us"):
        measure_enable_run(reference, "enable_started_correct.txt")


def test_enable_refuses_two_crossings():
    with pytest.raises(MeasurementError, match="2 times"):
        measure_enable(read_waveforms(CASES / "crossing_pair.txt", CROSSING_COLUMNS)
                       | {"v(en)": np.zeros(12)}, math.nan)


def test_enable_cases_through_the_command_line():
    # the late pulse fails against the first case's settled edge and passes against the second's
    # the short pulse passes where its width is not judged
    result = run_measure("enable",
                         "--case-with-width", CASES / "enable_reference.txt", CASES / "enable_started_late.txt",
                         CASES / "enable_started_short.txt",
                         "--case", CASES / "enable_reference_later.txt", CASES / "enable_started_late.txt",
                         "--case", CASES / "enable_reference.txt", CASES / "enable_started_short.txt")

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert [value for name, value in figures if name == "edge_shift_us"] == pytest.approx([0, 0.3, 0, 0, 0, 0, 0])
    assert [value for name, value in figures if name == "started_pulses"] == [1, 0, 0, 1, 1, 1, 1]
    assert [value for name, value in figures if name == "pol_started_edges"] == [1] * 7


def test_enable_needs_a_case():
    result = run_measure("enable")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "at least one --case" in result.stderr


def test_enable_first_run_not_settled_fails_the_command():
    result = run_measure("enable", "--case", CASES / "enable_started_correct.txt", CASES / "enable_reference.txt")

    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert "enable_started_correct.txt" in result.stderr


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


# pol

@pytest.mark.parametrize("name, expected", [
    ("crossing_pair.txt", [1, 1.5, 1, 0.8]),
    ("crossing_no_pulse.txt", [1, 1.0, 0, math.nan]),
    ("pol_crossing_startup.txt", [1, 1.6]),
    ("pol_crossing_startup_glitch.txt", [3, 1.6]),
    ("pol_crossing_glitch.txt", [3, 1.6]),
    ("pol_crossing_swapped.txt", [0, math.nan, 0, math.nan]),
    ("pol_crossing_nearest_first.txt", [3, 0.8, 3, 0.4]),
    ("pol_crossing_nearest_last.txt", [3, 0.6, 3, 0.9]),
], ids=["pair", "no edge at the second", "start-up rise at 25 us", "start-up glitch", "glitch at 30 us",
        "polarity swapped", "nearest edge first", "nearest edge last"])
def test_pol_crossing(name, expected):
    names = ["pol_edges", "pol_edge_error_us"] * (len(expected) // 2)
    assert_figures(measure_pol("crossing", name), list(zip(names, expected)))


@pytest.mark.parametrize("name, counts", [
    ("pol_line_chatter.txt", [1, 3]),
    ("pol_line_stuck.txt", [0, 0]),
], ids=["chatter at the second crossing", "stuck high after start-up"])
def test_pol_line_edges(name, counts):
    assert_figures(measure_pol("line", name), [("pol_edges", count) for count in counts])


@pytest.mark.parametrize("name, expected", [
    ("pol_enable_correct.txt", [0, 1]),
    ("pol_enable_high_while_disabled.txt", [1, 1]),
    ("pol_enable_late_edge.txt", [1, 0]),
    ("pol_enable_two_spans.txt", [1, 1]),
    ("pol_enable_cut_short.txt", [0, 1]),
    ("pol_enable_ignores_en.txt", [1, 1]),
    ("pol_enable_rising.txt", [0, 1]),
    ("pol_enable_rising_early.txt", [1, 0]),
    ("pol_enable_late.txt", [0]),
    ("pol_enable_stays_low.txt", [0]),
], ids=["correct", "high before en", "edge 3 us late", "two spans", "cut short by en", "stays high after en falls",
        "rising", "rising 1 us early", "enabled 5 us before", "enabled after the crossing"])
def test_pol_enable(name, expected):
    names = ["pol_false_edges", "pol_started_edges"][:len(expected)]
    assert_figures(measure_pol("enable", name), list(zip(names, expected)))


def test_pol_enable_refuses_two_crossings():
    waveforms = read_waveforms(CASES / "pol_crossing_nearest_first.txt", CROSSING_COLUMNS + POL_COLUMNS)
    with pytest.raises(MeasurementError, match="2 times"):
        measure_enable_pol(waveforms | {"v(en)": np.zeros(len(waveforms["time"]))})


def test_pol_figures_follow_each_run_through_the_command_line():
    result = run_measure("enable", "--case", CASES / "pol_enable_correct.txt", CASES / "pol_enable_late.txt")

    assert result.returncode == 0, result.stderr
    assert_figures(parse_figures(result.stdout), [
        ("false_pulses", 0), ("correct_pulses", 0), ("started_pulses", 0),
        ("pol_false_edges", 0), ("pol_started_edges", 1),
        ("false_pulses", 0), ("correct_pulses", 0), ("pol_false_edges", 0),
    ])


def test_pol_line_through_the_command_line():
    result = run_measure("line", CASES / "pol_line_chatter.txt")

    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert [name for name, _ in figures][-3:] == ["pin_to_vdd_peak_na", "pol_edges", "pol_edges"]
    assert_figures(figures[-2:], [("pol_edges", 1), ("pol_edges", 3)])


POL_BAD_INPUTS = [
    ("crossing", "crossing_nearest_first.txt", r"no column v\(pol\)"),
    ("line", "line_extremes_first.txt", r"no column v\(pol\)"),
    ("enable", "enable_correct.txt", r"no column v\(pol\)"),
    ("crossing", "pol_garbled.txt", "line 3"),
    ("crossing", "absent_pol.txt", "no such file"),
]


@pytest.mark.parametrize("mode, name, reason", POL_BAD_INPUTS)
def test_pol_bad_input_raises(mode, name, reason):
    with pytest.raises(MeasurementError, match=f"(?i){reason}"):
        measure_pol(mode, name)


@pytest.mark.parametrize("mode, name, reason", POL_BAD_INPUTS)
def test_pol_bad_input_fails_the_command(mode, name, reason):
    result = run_measure(mode, "--case", CASES / name) if mode == "enable" else run_measure(mode, CASES / name)

    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert re.search(f"(?i){reason}", result.stderr)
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
    ("noisy", "crossing_nearest_first.txt", r"no column v\(pol\)"),
    ("noisy", "noisy_one_crossing.txt", "only once"),
    ("noisy", "noisy_short_window.txt", "falling crossing at 100 us holds less than the span"),
    ("noisy", "noisy_cut_short.txt", "rising crossing at 200 us holds less than the span"),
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


# codes mode

REFERENCE = 0.2


def comparator(pin, rise, fall, state=False):
    # a comparator with hysteresis, high above rise, low below fall
    levels = []
    for value in pin:
        state = value >= rise if not state else value > fall
        levels.append(state)
    return np.array(levels)


def code_run(path, lower=(6e-3, -4e-3), upper=(7e-3, -5e-3), both=True, chatter=False, out_low=False):
    # a triangle round ground and one round REF through a window comparator, written as the code bench writes a run
    span, step = 40e-3, 0.01e-6
    corners = [(0, -span), (10e-6, -span), (50e-6, span), (90e-6, -span)]
    if both:
        corners += [(100e-6, REFERENCE - span), (140e-6, REFERENCE + span), (180e-6, REFERENCE - span)]
    time = np.arange(0, corners[-1][0] + step / 2, step)
    pin = np.interp(time, *zip(*corners))
    pol = comparator(pin, *lower)
    window = ~comparator(pin - REFERENCE, *upper, state=False)
    if chatter:
        pol |= (time > 75e-6) & (time < 75.5e-6)
    out = pol & window
    if out_low:
        out &= time < 100e-6
    vdd = np.full_like(time, 1.8)
    columns = [time, pin, 1.8 * out, 1.8 * pol, vdd, np.full_like(time, REFERENCE)]
    np.savetxt(path, np.column_stack(columns), header=" ".join(CODES_COLUMNS), comments="")
    return path


def test_code_known_trips(tmp_path):
    figures = dict(measure_code(read_waveforms(code_run(tmp_path / "run.txt"), CODES_COLUMNS), 2, 5e-6))
    assert figures["code2_lower_trip_rise_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["code2_lower_trip_fall_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["code2_lower_hysteresis_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["code2_lower_midpoint_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["code2_upper_trip_rise_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["code2_upper_trip_fall_mv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["code2_upper_hysteresis_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["code2_upper_midpoint_mv"] == pytest.approx(1.0, abs=0.05)


def test_code_offset_of_either_sign(tmp_path):
    run = code_run(tmp_path / "run.txt", lower=(2e-3, -8e-3), upper=(3e-3, -9e-3))
    figures = dict(measure_code(read_waveforms(run, CODES_COLUMNS), 0, 5e-6))
    assert figures["code0_lower_midpoint_mv"] == pytest.approx(-3.0, abs=0.05)
    assert figures["code0_upper_midpoint_mv"] == pytest.approx(-3.0, abs=0.05)
    assert figures["code0_lower_hysteresis_mv"] == pytest.approx(10.0, abs=0.1)


def test_code_lower_triangle_alone(tmp_path):
    figures = measure_code(read_waveforms(code_run(tmp_path / "run.txt", both=False), CODES_COLUMNS), 1, 5e-6)
    assert [name for name, _ in figures] == ["code1_lower_trip_rise_mv", "code1_lower_trip_fall_mv",
                                             "code1_lower_hysteresis_mv", "code1_lower_midpoint_mv"]


@pytest.mark.parametrize("options, message", [
    ({"chatter": True}, "POL gives 3 rising and 2 falling"),
    ({"chatter": True, "both": False}, "POL gives 2 rising and 2 falling"),
    ({"out_low": True}, "OUT gives 1 falling and 0 rising"),
])
def test_code_refuses_a_bad_run(tmp_path, options, message):
    with pytest.raises(MeasurementError, match=message):
        measure_code(read_waveforms(code_run(tmp_path / "run.txt", **options), CODES_COLUMNS), 3, 5e-6)


def test_code_command_numbers_the_files_and_fails_on_a_missing_column(tmp_path):
    first, second = code_run(tmp_path / "code0.txt"), code_run(tmp_path / "code1.txt", both=False)
    result = run_measure("codes", first, second, "--settle", "5e-6")
    assert result.returncode == 0, result.stderr
    names = [name for name, _ in parse_figures(result.stdout)]
    assert names[0] == "code0_lower_trip_rise_mv" and names[-1] == "code1_lower_midpoint_mv" and len(names) == 12

    text = (tmp_path / "code1.txt").read_text().replace("v(xdut.ref)", "v(ref)")
    (tmp_path / "code1.txt").write_text(text)
    result = run_measure("codes", first, second, "--settle", "5e-6")
    assert result.returncode != 0 and "no column v(xdut.ref)" in result.stderr
