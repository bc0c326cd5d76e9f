import argparse
import sys

import numpy as np

from gelid import measure
from gelid.measure import MeasurementError

COLUMNS = measure.CROSSING_COLUMNS + measure.POL_COLUMNS


def edge_steps(time, voltage, supply):
    above = voltage >= supply / 2
    starts = np.flatnonzero(above[:-1] != above[1:])
    return time[starts], time[starts + 1] - time[starts]


def widest_edge_step(waveforms):
    time, vdd = waveforms["time"], waveforms["v(vdd)"]
    crossing_times, _ = measure.true_crossings(waveforms)

    _, out_steps = edge_steps(time, waveforms["v(out)"], vdd)

    # POL first rises as the lower comparator starts after EN, far from the crossing, so it is judged from the crossing on
    pol_times, pol_steps = edge_steps(time, waveforms["v(pol)"], vdd)
    pol_steps = pol_steps[pol_times >= crossing_times[0]]

    steps = np.concatenate((out_steps, pol_steps))
    return float(np.max(steps)) if len(steps) else None


def later_edge_error(waveforms):
    errors = [value for name, value in measure.measure_crossing(waveforms) if name == "edge_error_us"]
    return float(np.max(errors)) if errors else np.nan


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelid.edges")
    parser.add_argument("files", nargs="+", metavar="file", help="one crossing run each")
    arguments = parser.parse_args(argv)

    steps, errors = [], []
    for file in arguments.files:
        try:
            waveforms = measure.read_waveforms(file, COLUMNS)
            step = widest_edge_step(waveforms)
            errors.append(later_edge_error(waveforms))
        except MeasurementError as error:
            print(f"edges {file}: {error}", file=sys.stderr)
            return 1
        if step is not None:
            steps.append(step)

    # a run without an edge prints no step, and the rows that hold the step then fail as unmeasured
    if steps:
        print(measure.format_figure("edge_step_ns", max(steps) * 1e9))
    print(measure.format_figure("edge_error_max_us", np.max(errors)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
