import argparse
import math
import sys

import numpy as np


class MeasurementError(Exception):
    pass


CROSSING_COLUMNS = ("time", "v(mains)", "v(out)", "v(vdd)")
LINE_COLUMNS = ("time", "v(mains)", "v(pin)", "v(out)", "v(vdd)", "i(vdd)", "i(v.xpad.vesd)")
ENABLE_COLUMNS = ("time", "v(mains)", "v(en)", "v(out)", "v(vdd)")
HYSTERESIS_COLUMNS = ("time", "v(pin)", "v(lo)", "v(vdd)")
POL_COLUMNS = ("v(pol)",)
CODES_COLUMNS = ("time", "v(pin)", "v(out)", "v(pol)", "v(vdd)", "v(xdut.ref)")
NOISY_COLUMNS = ("time", "v(mains)", "v(out)", "v(pol)", "v(vdd)")

# the specification's pulse width and edge error
PULSE_WIDTH = (2e-6, 8e-6)
EDGE_ERROR = 2.5e-6

# the span around a true crossing in which OUT may be high
ALLOWED = {"falling": (-PULSE_WIDTH[1], EDGE_ERROR), "rising": (0.0, EDGE_ERROR + PULSE_WIDTH[1])}

# OUT is valid for a crossing that comes at least this long after EN rises
STARTUP = 20e-6

# the run enabled this long before its crossing gives the settled ground edge
SETTLED_LEAD = 50e-6

# a pulse after the start-up time keeps its ground edge this close to the settled one
SETTLED_SHIFT = 0.1e-6

# POL follows EN low within a few ns through its nand2 and inverter
POL_ENABLE_DELAY = 50e-9


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def is_finite_number(token):
    return is_number(token) and math.isfinite(float(token))


def read_waveforms(path, columns=("time",)):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise MeasurementError(error.strerror or str(error)) from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"not a text file ({error.reason} at byte {error.start})") from error

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    numbered = [(number, tokens) for number, tokens in numbered if tokens]
    if not numbered:
        raise MeasurementError("empty file")

    # header
    _, names = numbered[0]
    if any(is_number(name) for name in names):
        raise MeasurementError("no header line naming the columns")
    names = [name.lower() for name in names]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasurementError(f"column {duplicates[0]} is named twice")

    # samples
    rows = numbered[1:]
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise MeasurementError(f"line {number} has {len(tokens)} values for {len(names)} columns")
    if len(rows) < 2:
        raise MeasurementError("fewer than two samples")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
        readable = np.all(np.isfinite(data), axis=1)
    except ValueError:
        readable = [all(is_finite_number(token) for token in tokens) for _, tokens in rows]
    if not np.all(readable):
        raise MeasurementError(f"line {rows[int(np.argmin(readable))][0]} holds a value that is not a finite number")
    waveforms = {name: data[:, index] for index, name in enumerate(names)}

    # required columns
    for column in columns:
        if column.lower() not in waveforms:
            raise MeasurementError(f"no column {column} (the header names {' '.join(names)})")

    # time axis
    # ngspice prints time to ten digits, so steps near a breakpoint can share a stamp; the last such sample is kept
    if "time" in waveforms:
        steps = np.diff(waveforms["time"])
        if np.any(steps < 0):
            index = int(np.flatnonzero(steps < 0)[0])
            raise MeasurementError(f"time does not increase at line {rows[index + 1][0]}")
        kept = np.append(steps > 0, True)
        waveforms = {name: values[kept] for name, values in waveforms.items()}
        if len(waveforms["time"]) < 2:
            raise MeasurementError("fewer than two distinct times")

    return waveforms


def crossings(time, value, level, direction):
    # a sample exactly at the level counts as above it, so rising and falling crossings alternate
    above = value >= level
    if direction == "rising":
        starts = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "falling":
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    elif direction == "both":
        starts = np.flatnonzero(above[:-1] != above[1:])
    else:
        raise ValueError(f"unknown direction {direction}")

    time_before, time_after = time[starts], time[starts + 1]
    value_before, value_after = value[starts], value[starts + 1]
    return time_before + (level - value_before) * (time_after - time_before) / (value_after - value_before)


def logic_edges(time, voltage, supply, direction):
    return crossings(time, voltage - supply / 2, 0.0, direction)


def line_crossings(time, line):
    falling = crossings(time, line, 0.0, "falling")
    rising = crossings(time, line, 0.0, "rising")
    times = np.concatenate((falling, rising))
    directions = np.array(["falling"] * len(falling) + ["rising"] * len(rising))
    order = np.argsort(times, kind="stable")
    return times[order], directions[order]


def crossing_windows(crossing_times):
    midpoints = (crossing_times[1:] + crossing_times[:-1]) / 2
    lower = np.concatenate(([-np.inf], midpoints))
    upper = np.concatenate((midpoints, [np.inf]))
    return list(zip(lower, upper))


def inside(times, window):
    lower, upper = window
    return times[(times >= lower) & (times < upper)]


def level_at(time, out, vdd, moment):
    moment = min(max(moment, time[0]), time[-1])
    return float(np.interp(moment, time, out)) > float(np.interp(moment, time, vdd)) / 2


def pulses(time, out, vdd, rising_edges, window):
    # a pulse counts only once it has risen and fallen inside the window, so OUT high at either end gives -1
    if level_at(time, out, vdd, window[0]) or level_at(time, out, vdd, window[1]):
        return -1
    return len(inside(rising_edges, window))


def high_spans(time, out, vdd):
    # OUT high from each rising edge to the next falling edge, with the run's ends where OUT starts or ends high
    edges = logic_edges(time, out, vdd, "both")
    starts = list(edges[1::2]) if level_at(time, out, vdd, time[0]) else list(edges[0::2])
    ends = list(edges[0::2]) if level_at(time, out, vdd, time[0]) else list(edges[1::2])
    if level_at(time, out, vdd, time[0]):
        starts.insert(0, time[0])
    if len(ends) < len(starts):
        ends.append(time[-1])
    return list(zip(starts, ends))


def ground_edge(crossing_time, direction, rising_edges, falling_edges, window):
    candidates = inside(falling_edges if direction == "falling" else rising_edges, window)
    if len(candidates) == 0:
        return math.nan
    return float(candidates[np.argmin(np.abs(candidates - crossing_time))])


def edge_error(edge_time, crossing_time):
    return abs(edge_time - crossing_time)


def pulse_width(edge_time, direction, rising_edges, falling_edges):
    if math.isnan(edge_time):
        return math.nan

    # a falling line ends its pulse on the ground edge, a rising line starts it there
    if direction == "falling":
        starts = rising_edges[rising_edges <= edge_time]
        return edge_time - starts[-1] if len(starts) else math.nan
    ends = falling_edges[falling_edges >= edge_time]
    return ends[0] - edge_time if len(ends) else math.nan


def time_average(time, value):
    area = np.sum((value[1:] + value[:-1]) / 2 * np.diff(time))
    return area / (time[-1] - time[0])


def true_crossings(waveforms):
    times, directions = line_crossings(waveforms["time"], waveforms["v(mains)"])
    if len(times) == 0:
        raise MeasurementError("v(mains) never crosses zero")
    return times, directions


def measure_crossing(waveforms):
    time, out, vdd = waveforms["time"], waveforms["v(out)"], waveforms["v(vdd)"]
    rising_edges = logic_edges(time, out, vdd, "rising")
    falling_edges = logic_edges(time, out, vdd, "falling")
    crossing_times, directions = true_crossings(waveforms)

    figures = []
    for crossing_time, direction, window in zip(crossing_times, directions, crossing_windows(crossing_times)):
        edge_time = ground_edge(crossing_time, direction, rising_edges, falling_edges, window)
        width = pulse_width(edge_time, direction, rising_edges, falling_edges)
        figures.append(("pulses", pulses(time, out, vdd, rising_edges, window)))
        figures.append(("edge_error_us", edge_error(edge_time, crossing_time) * 1e6))
        figures.append(("width_us", width * 1e6))
    return figures


def measure_line(waveforms):
    time, out, vdd = waveforms["time"], waveforms["v(out)"], waveforms["v(vdd)"]
    pin, supply_current = waveforms["v(pin)"], -waveforms["i(vdd)"]
    pad_current = waveforms["i(v.xpad.vesd)"]
    rising_edges = logic_edges(time, out, vdd, "rising")
    crossing_times, _ = true_crossings(waveforms)

    windows = crossing_windows(crossing_times)
    figures = [("pulses", pulses(time, out, vdd, rising_edges, window)) for window in windows]
    figures.append(("pin_above_vdd_v", float(np.max(pin - vdd))))
    figures.append(("pin_min_v", float(np.min(pin))))
    figures.append(("idd_ua", time_average(time, supply_current) * 1e6))
    figures.append(("pin_to_vdd_average_na", time_average(time, pad_current) * 1e9))
    figures.append(("pin_to_vdd_peak_na", float(np.max(pad_current)) * 1e9))
    return figures


def single_crossing(waveforms):
    crossing_times, directions = true_crossings(waveforms)
    if len(crossing_times) != 1:
        raise MeasurementError(f"v(mains) crosses zero {len(crossing_times)} times, not once")
    return crossing_times[0], directions[0]


def enable_pulses(waveforms):
    time, out, vdd = waveforms["time"], waveforms["v(out)"], waveforms["v(vdd)"]
    crossing_time, direction = single_crossing(waveforms)
    lower, upper = (crossing_time + offset for offset in ALLOWED[direction])

    # every high span outside the allowed interval is false, even one that overlaps it
    spans = high_spans(time, out, vdd)
    correct = [(start, end) for start, end in spans if start >= lower and end <= upper]
    return crossing_time, direction, spans, correct


def enabled_through(time, enable, vdd, moment):
    falls = logic_edges(time, enable, vdd, "falling")
    return level_at(time, enable, vdd, moment) and not np.any(falls < moment)


def settled_edge(waveforms):
    time, vdd, enable = waveforms["time"], waveforms["v(vdd)"], waveforms["v(en)"]
    crossing_time, direction, _, correct = enable_pulses(waveforms)
    if not enabled_before(time, enable, vdd, crossing_time - SETTLED_LEAD) \
            or not enabled_through(time, enable, vdd, crossing_time + ALLOWED[direction][1]):
        raise MeasurementError(f"the first run of a line case needs EN high from {SETTLED_LEAD * 1e6:g} us "
                               "before its crossing to the end of its pulse")
    if len(correct) != 1:
        return math.nan
    start, end = correct[0]
    return end if direction == "falling" else start


def measure_enable(waveforms, reference_edge, judge_width=True):
    time, vdd, enable = waveforms["time"], waveforms["v(vdd)"], waveforms["v(en)"]
    crossing_time, direction, spans, correct = enable_pulses(waveforms)
    figures = [("false_pulses", len(spans) - len(correct)), ("correct_pulses", len(correct))]

    # each pulse against the settled edge of its line case, while EN stays high to the end of the allowed span
    # a run whose EN falls inside the pulse has no whole pulse and is left to the false-pulse count
    if enabled_through(time, enable, vdd, crossing_time + ALLOWED[direction][1]):
        valid = 0
        for start, end in correct:
            edge = end if direction == "falling" else start
            width, shift = end - start, edge - reference_edge
            figures += [("ground_edge_us", (edge - crossing_time) * 1e6), ("width_us", width * 1e6),
                        ("edge_shift_us", shift * 1e6)]
            valid += abs(shift) <= SETTLED_SHIFT and (not judge_width or PULSE_WIDTH[0] <= width <= PULSE_WIDTH[1])

        # a run whose EN rose early enough must show the settled pulse
        if enabled_before(time, enable, vdd, crossing_time - STARTUP):
            figures.append(("started_pulses", valid))

    enable_rises = logic_edges(time, enable, vdd, "rising")
    if correct and len(enable_rises):
        figures.append(("enable_to_pulse_us", (correct[0][0] - enable_rises[0]) * 1e6))
    return figures


def pol_edges(time, pol, vdd, window, direction):
    # POL starts low with EN, and where the line starts positive it first rises as the lower comparator starts
    # that rise only brings POL to its level before the crossing, so the count begins once POL shows that level
    edges = inside(logic_edges(time, pol, vdd, "both"), window)
    if level_at(time, pol, vdd, window[0]) != (direction == "falling"):
        edges = edges[1:]
    return len(edges)


def enabled_before(time, enable, vdd, moment):
    rises = logic_edges(time, enable, vdd, "rising")
    return level_at(time, enable, vdd, time[0]) or bool(len(rises) and rises[0] <= moment)


def measure_crossing_pol(waveforms):
    time, pol, vdd = waveforms["time"], waveforms["v(pol)"], waveforms["v(vdd)"]
    rising_edges = logic_edges(time, pol, vdd, "rising")
    falling_edges = logic_edges(time, pol, vdd, "falling")
    crossing_times, directions = true_crossings(waveforms)

    figures = []
    for crossing_time, direction, window in zip(crossing_times, directions, crossing_windows(crossing_times)):
        edge_time = ground_edge(crossing_time, direction, rising_edges, falling_edges, window)
        figures.append(("pol_edges", pol_edges(time, pol, vdd, window, direction)))
        figures.append(("pol_edge_error_us", edge_error(edge_time, crossing_time) * 1e6))
    return figures


def measure_line_pol(waveforms):
    time, pol, vdd = waveforms["time"], waveforms["v(pol)"], waveforms["v(vdd)"]
    crossing_times, directions = true_crossings(waveforms)
    windows = crossing_windows(crossing_times)
    return [("pol_edges", pol_edges(time, pol, vdd, window, direction)) for window, direction in zip(windows, directions)]


def measure_enable_pol(waveforms):
    time, pol, vdd, enable = waveforms["time"], waveforms["v(pol)"], waveforms["v(vdd)"], waveforms["v(en)"]
    crossing_time, direction = single_crossing(waveforms)

    # a high span is false if EN is low during it, or if it reaches the wrong side of the crossing
    enabled = [(start, end + POL_ENABLE_DELAY) for start, end in high_spans(time, enable, vdd)]
    spans = high_spans(time, pol, vdd)
    if direction == "falling":
        sided = [(start, end) for start, end in spans if end <= crossing_time + EDGE_ERROR]
    else:
        sided = [(start, end) for start, end in spans if start >= crossing_time]
    correct = [(start, end) for start, end in sided if any(start >= on and end <= off for on, off in enabled)]

    # every span but one correct span is false
    figures = [("pol_false_edges", len(spans) - min(len(correct), 1))]

    # a run whose EN rose early enough must show POL's ground edge
    if enabled_before(time, enable, vdd, crossing_time - STARTUP):
        ground_edges = logic_edges(time, pol, vdd, direction)
        figures.append(("pol_started_edges", len(inside(ground_edges, (crossing_time, crossing_time + EDGE_ERROR)))))
    return figures


def measure_hysteresis(waveforms, settle=0.0):
    time, pin, vdd = waveforms["time"], waveforms["v(pin)"], waveforms["v(vdd)"]
    rising_edges = logic_edges(time, waveforms["v(lo)"], vdd, "rising")
    falling_edges = logic_edges(time, waveforms["v(lo)"], vdd, "falling")
    rising_edges = rising_edges[rising_edges >= settle]
    falling_edges = falling_edges[falling_edges >= settle]

    trip_rise = trip_fall = math.nan
    if len(rising_edges) == 1 and len(falling_edges) == 1:
        trip_rise = float(np.interp(rising_edges[0], time, pin)) * 1e3
        trip_fall = float(np.interp(falling_edges[0], time, pin)) * 1e3

    return [
        ("trip_rise_mv", trip_rise),
        ("trip_fall_mv", trip_fall),
        ("midpoint_mv", (trip_rise + trip_fall) / 2),
        ("hysteresis_mv", trip_rise - trip_fall),
        ("output_edges", len(rising_edges) + len(falling_edges)),
    ]


def measure_code(waveforms, code, settle):
    time, pin, vdd, reference = waveforms["time"], waveforms["v(pin)"], waveforms["v(vdd)"], waveforms["v(xdut.ref)"]
    after = time >= settle

    # the lower triangle round ground, read on POL
    pol_rises = logic_edges(time[after], waveforms["v(pol)"][after], vdd[after], "rising")
    pol_falls = logic_edges(time[after], waveforms["v(pol)"][after], vdd[after], "falling")
    if len(pol_falls) != 1 or len(pol_rises) not in (1, 2) or not pol_rises[0] < pol_falls[0]:
        raise MeasurementError(f"code {code}: POL gives {len(pol_rises)} rising and {len(pol_falls)} falling edges, "
                               "not a rise and then a fall on the lower triangle")
    lower = {"rise": float(np.interp(pol_rises[0], time, pin)), "fall": float(np.interp(pol_falls[0], time, pin))}
    trips = [("lower", lower)]

    # the upper triangle round REF, read on OUT while POL holds high
    # a run that skips it ends at the foot of the lower triangle, below ground
    if pin[-1] < 0:
        if len(pol_rises) != 1:
            raise MeasurementError(f"code {code}: POL rises again with PIN below the upper triangle")
        return code_figures(code, trips)
    if len(pol_rises) != 2:
        raise MeasurementError(f"code {code}: POL does not rise as PIN leaves the lower triangle")
    start = pol_rises[1] + 1e-6
    upper_part = time >= start
    out_falls = logic_edges(time[upper_part], waveforms["v(out)"][upper_part], vdd[upper_part], "falling")
    out_rises = logic_edges(time[upper_part], waveforms["v(out)"][upper_part], vdd[upper_part], "rising")
    if not level_at(time, waveforms["v(out)"], vdd, start) or len(out_falls) != 1 or len(out_rises) != 1 \
            or not out_falls[0] < out_rises[0]:
        raise MeasurementError(f"code {code}: OUT gives {len(out_falls)} falling and {len(out_rises)} rising edges "
                               "on the upper triangle, not one fall and then one rise from high")
    trips.append(("upper", {"rise": float(np.interp(out_falls[0], time, pin) - np.interp(out_falls[0], time, reference)),
                            "fall": float(np.interp(out_rises[0], time, pin) - np.interp(out_rises[0], time, reference))}))
    return code_figures(code, trips)


def code_figures(code, trips):
    figures = []
    for name, points in trips:
        figures.append((f"code{code}_{name}_trip_rise_mv", points["rise"] * 1e3))
        figures.append((f"code{code}_{name}_trip_fall_mv", points["fall"] * 1e3))
        figures.append((f"code{code}_{name}_hysteresis_mv", (points["rise"] - points["fall"]) * 1e3))
        figures.append((f"code{code}_{name}_midpoint_mv", (points["rise"] + points["fall"]) / 2 * 1e3))
    return figures


def bounded_windows(crossing_times):
    # each crossing keeps the line up to halfway to its neighbours, and the first and last as far on their open side
    if len(crossing_times) < 2:
        raise MeasurementError("v(mains) crosses zero only once, and its window needs a neighbour to bound it")
    midpoints = (crossing_times[1:] + crossing_times[:-1]) / 2
    first = crossing_times[0] - (midpoints[0] - crossing_times[0])
    last = crossing_times[-1] + (crossing_times[-1] - midpoints[-1])
    return list(zip(np.concatenate(([first], midpoints)), np.concatenate((midpoints, [last]))))


def measure_noisy(waveforms):
    time, out, pol, vdd = waveforms["time"], waveforms["v(out)"], waveforms["v(pol)"], waveforms["v(vdd)"]
    rising_edges = logic_edges(time, out, vdd, "rising")
    falling_edges = logic_edges(time, out, vdd, "falling")
    pol_edges = logic_edges(time, pol, vdd, "both")
    crossing_times, directions = true_crossings(waveforms)

    # each window, which must hold the whole span in which OUT may be high within the run
    figures, errors = [], []
    for crossing_time, direction, window in zip(crossing_times, directions, bounded_windows(crossing_times)):
        earliest, latest = (crossing_time + offset for offset in ALLOWED[direction])
        if max(window[0], time[0]) > earliest or min(window[1], time[-1]) < latest:
            raise MeasurementError(f"the window of the {direction} crossing at {crossing_time * 1e6:.6g} us holds "
                                   "less than the span in which OUT may be high")
        count = pulses(time, out, vdd, rising_edges, window)
        figures.append(("pulses", count))
        figures.append(("pol_edges", len(inside(pol_edges, window))))
        if count == 1:
            # signed, since noise can bring the edge ahead of the crossing
            errors.append(ground_edge(crossing_time, direction, rising_edges, falling_edges, window) - crossing_time)

    # over all windows
    spread = max(errors) - min(errors) if errors else math.nan
    mean = sum(errors) / len(errors) if errors else math.nan
    figures.append(("edge_spread_us", float(spread) * 1e6))
    figures.append(("edge_error_mean_us", float(mean) * 1e6))
    return figures


def format_figure(name, value):
    value = float(value)
    if value == 0:
        value = 0.0
    return f"{name} = {value:.6g}"


class LineCase(argparse.Action):
    # the cases keep the order given, each with whether its pulse widths are judged
    def __call__(self, parser, namespace, values, option_string=None):
        setattr(namespace, self.dest, (getattr(namespace, self.dest) or []) + [(values, self.const)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelid.measure")
    modes = parser.add_subparsers(dest="mode", required=True, metavar="MODE")
    for mode in ("crossing", "line", "hysteresis", "enable", "codes", "noisy"):
        command = modes.add_parser(mode)
        if mode in ("crossing", "codes"):
            command.add_argument("files", nargs="+", metavar="file", help="one run each, measured in this order")
        elif mode == "enable":
            command.add_argument("--case", dest="cases", action=LineCase, const=False, nargs="+", metavar="FILE",
                                 help="the runs of one line case, measured in this order, the first with EN high "
                                      f"from {SETTLED_LEAD * 1e6:g} us before its crossing to the end of its pulse")
            command.add_argument("--case-with-width", dest="cases", action=LineCase, const=True, nargs="+",
                                 metavar="FILE", help="the same, with each started pulse's width judged as well")
        else:
            command.add_argument("file")
        if mode in ("hysteresis", "codes"):
            command.add_argument("--settle", type=float, default=0.0, metavar="SECONDS",
                                 help="ignore output edges before this time")
    arguments = parser.parse_args(argv)
    if arguments.mode == "enable" and not arguments.cases:
        parser.error("enable needs at least one --case or --case-with-width")

    figures, file = [], None
    try:
        if arguments.mode == "crossing":
            for file in arguments.files:
                waveforms = read_waveforms(file, CROSSING_COLUMNS + POL_COLUMNS)
                figures += measure_crossing(waveforms) + measure_crossing_pol(waveforms)
        elif arguments.mode == "enable":
            for case, judge_width in arguments.cases:
                runs = []
                for file in case:
                    runs.append(read_waveforms(file, ENABLE_COLUMNS + POL_COLUMNS))
                file = case[0]
                reference_edge = settled_edge(runs[0])
                for file, waveforms in zip(case, runs):
                    figures += measure_enable(waveforms, reference_edge, judge_width) + measure_enable_pol(waveforms)
        elif arguments.mode == "codes":
            for code, file in enumerate(arguments.files):
                figures += measure_code(read_waveforms(file, CODES_COLUMNS), code, arguments.settle)
        elif arguments.mode == "line":
            file = arguments.file
            waveforms = read_waveforms(file, LINE_COLUMNS + POL_COLUMNS)
            figures = measure_line(waveforms) + measure_line_pol(waveforms)
        elif arguments.mode == "noisy":
            file = arguments.file
            figures = measure_noisy(read_waveforms(file, NOISY_COLUMNS))
        else:
            file = arguments.file
            figures = measure_hysteresis(read_waveforms(file, HYSTERESIS_COLUMNS), arguments.settle)
    except MeasurementError as error:
        print(f"measure {arguments.mode} {file}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
