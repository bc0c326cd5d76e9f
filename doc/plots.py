import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import MaxNLocator
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from gelid import characterize, model  # noqa: E402
from gelid.measure import MeasurementError, measure_crossing, read_waveforms, true_crossings  # noqa: E402

DOC = ROOT / "doc"

# the run folders that `make plots` leaves
WAVEFORMS = ROOT / "build" / "signoff" / "gelid_window.sim.crossing220" / "spec" / "crossing220" / "tt"
HYSTERESIS = ROOT / "build" / "signoff" / "gelid_window.sim.hysteresis" / "spec"
MODEL = ROOT / "build" / "signoff" / "gelid_window.sim.model" / "spec" / "model"
CONFIGURATION = ROOT / "signoff" / "gelid_window.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")

# one style for every figure: small, 100 dpi, small type
SIZE = (6.0, 3.0)
DPI = 100
plt.rcParams.update({
    "font.size": 8,
    "axes.labelsize": 8,
    "xtick.labelsize": 7,
    "ytick.labelsize": 7,
    "legend.fontsize": 7,
    "axes.titlesize": 8,
    "lines.linewidth": 1.0,
})
PIN_COLOUR = "#2f6fc8"
LOGIC = [("v(xdut.lo)", "lo", "#2e8b3a"), ("v(xdut.hi)", "hi", "#e0902a"), ("v(out)", "OUT", "#c8322d")]
LOGIC_SWING = 0.6
LIMIT_COLOUR = "#c8322d"
CORNER_COLOURS = {"tt": "#2f6fc8", "slow_cold": "#1a9e8f", "fast_hot": "#e0902a"}

# the window around each line crossing, and the lower hysteresis midpoint row's limit
SPAN_US = 6.0
MIDPOINT_LIMIT_MV = 15.0

# line range of the model's curves, up to the largest peak pin current
LOWEST_LINE = 85.0
LARGEST_PIN_CURRENT = 400e-6
FREQUENCIES = {45.0: "#2f6fc8", 50.0: "#1a9e8f", 60.0: "#e0902a", 65.0: "#7a4fb0"}

# capacitance added at PIN beyond the pad
ADDED_CAPACITANCES = np.linspace(0.0, 1.5e-12, 16)


class PlotError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise PlotError(f"no file {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}; "
                        "`make plots` runs the benches that write it")
    return path


def waveforms(path, columns):
    try:
        return read_waveforms(need(path), columns)
    except MeasurementError as error:
        raise PlotError(f"{path}: {error}") from error


def crossing(folder):
    columns = ["time", "v(mains)", "v(pin)", "v(vdd)"] + [column for column, _, _ in LOGIC]
    figure, axes = plt.subplots(2, 2, figsize=SIZE, dpi=DPI, sharex="col", sharey="row",
                                gridspec_kw={"height_ratios": [1.2, 1.0], "hspace": 0.08, "wspace": 0.08})
    for index, run in enumerate(("falling", "rising")):
        data = waveforms(folder / f"{run}.txt", columns)
        crossing_times, directions = true_crossings(data)
        if list(directions) != [run]:
            raise PlotError(f"{folder / f'{run}.txt'}: the line crosses {len(crossing_times)} times, "
                            f"not once {run}")
        time = (data["time"] - crossing_times[0]) * 1e6
        shown = (time >= -SPAN_US - 0.5) & (time <= SPAN_US + 0.5)
        time, vdd = time[shown], data["v(vdd)"][shown]

        # the pin, with ground and REF = VDD/9
        top = axes[0, index]
        top.plot(time, data["v(pin)"][shown] * 1e3, color=PIN_COLOUR)
        top.axhline(0.0, color="0.4", linewidth=0.6, linestyle=":")
        top.axhline(float(np.mean(vdd)) / 9 * 1e3, color="0.4", linewidth=0.6, linestyle="--")
        top.set_title(f"{run} line", pad=3)
        top.grid(color="0.9", linewidth=0.5)

        # logic signals stacked, each scaled to its supply
        bottom = axes[1, index]
        for level, (column, name, colour) in enumerate(reversed(LOGIC)):
            bottom.plot(time, data[column][shown] / vdd * LOGIC_SWING + level, color=colour)
        bottom.set_yticks([level + LOGIC_SWING / 2 for level in range(len(LOGIC))])
        bottom.set_yticklabels([name for _, name, _ in reversed(LOGIC)])
        bottom.tick_params(axis="y", length=0)
        bottom.set_ylim(-0.2, len(LOGIC) - 1 + LOGIC_SWING + 0.2)
        bottom.set_xlim(-SPAN_US, SPAN_US)
        bottom.set_xlabel("time from the line crossing (us)")
        bottom.grid(axis="x", color="0.9", linewidth=0.5)
        for row in axes[:, index]:
            row.axvline(0.0, color="0.5", linewidth=0.6)

    axes[0, 0].set_ylabel("PIN (mV)")
    axes[1, 0].set_ylabel("logic, 0 to VDD")
    axes[0, 1].text(SPAN_US - 0.2, float(np.mean(vdd)) / 9 * 1e3, "REF", ha="right", va="bottom", fontsize=7,
                    color="0.3")
    axes[0, 1].text(SPAN_US - 0.2, 0.0, "ground", ha="right", va="bottom", fontsize=7, color="0.3")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.14)
    return figure


def sample_midpoints(folder):
    runs = folder / "hysteresis"
    if not runs.is_dir():
        raise PlotError(f"no folder {runs}; `make plots` runs the hysteresis bench that writes it")
    midpoints = {}
    for run in sorted(runs.iterdir()):
        match = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        if not match:
            continue
        text = need(run / "post.log").read_text(encoding="utf-8")
        found = re.search(r"^midpoint_mv = (\S+)$", text, re.MULTILINE)
        if not found or not math.isfinite(float(found.group(1))):
            raise PlotError(f"{run / 'post.log'} gives no midpoint_mv")
        midpoints.setdefault(match.group(1), []).append(float(found.group(1)))
    return {corner: np.array(values) for corner, values in midpoints.items()}


def judged_bounds(folder):
    bounds = {}
    with need(folder / "values.csv").open(encoding="utf-8", newline="") as stream:
        for row in csv.DictReader(stream):
            if row["row"] != "hysteresis_midpoint":
                continue
            corner = row["where"].split(",")[0].strip()
            bounds.setdefault(corner, []).append(float(row["value"]))
    if not bounds:
        raise PlotError(f"{folder / 'values.csv'} has no hysteresis_midpoint row")
    return {corner: (min(values), max(values)) for corner, values in bounds.items()}


def hysteresis(folder):
    midpoints, bounds = sample_midpoints(folder), judged_bounds(folder)
    for corner, (low, high) in bounds.items():
        values = midpoints.get(corner)
        if values is None or len(values) < 2:
            raise PlotError(f"{folder / 'hysteresis'} holds fewer than two samples at {corner}")
        mean, three_sigma = float(np.mean(values)), 3 * float(np.std(values, ddof=1))
        if not (math.isclose(mean - three_sigma, low, abs_tol=1e-3) and
                math.isclose(mean + three_sigma, high, abs_tol=1e-3)):
            raise PlotError(f"{folder}: the samples at {corner} give {mean - three_sigma:.3f} to "
                            f"{mean + three_sigma:.3f} mV, but values.csv has {low:.3f} to {high:.3f} mV")

    edges = np.arange(-MIDPOINT_LIMIT_MV - 2, MIDPOINT_LIMIT_MV + 2.001, 1.0)
    figure, axes = plt.subplots(1, len(bounds), figsize=SIZE, dpi=DPI, sharex=True, sharey=True, squeeze=False)
    for axis, (corner, (low, high)) in zip(axes[0], bounds.items()):
        values = midpoints[corner]
        axis.hist(values, bins=edges, color=CORNER_COLOURS.get(corner, "0.5"), alpha=0.8,
                  edgecolor="white", linewidth=0.5)
        for limit in (-MIDPOINT_LIMIT_MV, MIDPOINT_LIMIT_MV):
            axis.axvline(limit, color=LIMIT_COLOUR, linewidth=1.2)
        for bound in (low, high):
            axis.axvline(bound, color="0.2", linewidth=0.8, linestyle="--")
        axis.axvline((low + high) / 2, color="0.2", linewidth=0.8)
        axis.set_title(f"{corner}, {len(values)} samples", pad=3)
        axis.set_xlim(edges[0], edges[-1])
        axis.set_xticks([-15, -10, -5, 0, 5, 10, 15])
    axes[0, 0].set_ylabel("samples")
    axes[0, 0].yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.supxlabel("midpoint of the lower comparator's hysteresis (mV)", fontsize=8, y=0.02)
    handles = [Line2D([], [], color=LIMIT_COLOUR, linewidth=1.2),
               Line2D([], [], color="0.2", linewidth=0.8),
               Line2D([], [], color="0.2", linewidth=0.8, linestyle="--")]
    figure.legend(handles, ["limit, +-15 mV", "mean", "mean +- 3 sigma"], loc="upper center", ncol=3,
                  frameon=False, handlelength=2.0, borderaxespad=0.2)
    figure.subplots_adjust(left=0.08, right=0.98, top=0.84, bottom=0.15, wspace=0.08)
    return figure


def transistor_figures(folder, name):
    figures = []
    for run in ("falling", "rising"):
        data = waveforms(folder / f"{run}.txt", ("time", "v(mains)", "v(out)", "v(vdd)"))
        figures += [value for key, value in measure_crossing(data) if key == name]
    return figures


def corner_conditions(path):
    # the corners stand in the locked limits that the configuration includes
    try:
        configuration = tomllib.loads(need(path).read_text(encoding="utf-8"))
        included = configuration.get("include", [])
        corners = list(configuration.get("corner", []))
        for name in [included] if isinstance(included, str) else included:
            corners += tomllib.loads(need(ROOT / name).read_text(encoding="utf-8")).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from error
    return {corner["name"]: (float(corner["temp"]), float(corner["vdd"])) for corner in corners}


def corner_parameters(folder, corner, conditions):
    if corner not in conditions:
        raise PlotError(f"{CONFIGURATION.relative_to(ROOT)} has no corner {corner}")
    try:
        return characterize.read_parameters(folder / corner, *conditions[corner])
    except (model.ModelError, MeasurementError) as error:
        raise PlotError(f"{folder / corner}: {error}") from error


def printed_figure(folder, name):
    try:
        return characterize.printed(need(folder / "command.log").read_text(encoding="utf-8"), name)
    except model.ModelError as error:
        raise PlotError(f"{folder / 'command.log'}: {error}") from error


def line_voltages(rext):
    return np.linspace(LOWEST_LINE, LARGEST_PIN_CURRENT * rext / math.sqrt(2), 19)


def pin_current_axis(axis, rext):
    top = axis.secondary_xaxis("top", functions=(lambda voltage: voltage * math.sqrt(2) / rext * 1e6,
                                                 lambda current: current * 1e-6 * rext / math.sqrt(2)))
    top.set_xlabel("peak pin current (uA)")


def model_curves(model_folder, waveform_folder, conditions):
    parameters = corner_parameters(model_folder, "tt", conditions)

    figure, (edge_axis, width_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    edge_voltages, width_voltages = line_voltages(940e3), line_voltages(470e3)
    for frequency, colour in FREQUENCIES.items():
        edges = [max(model.crossing(parameters, voltage, frequency, 940e3, direction).ground_edge
                     for direction in model.DIRECTIONS) * 1e6 for voltage in edge_voltages]
        widths = [min(model.crossing(parameters, voltage, frequency, 470e3, direction).width
                      for direction in model.DIRECTIONS) * 1e6 for voltage in width_voltages]
        edge_axis.plot(edge_voltages, edges, color=colour, label=f"{frequency:.0f} Hz")
        width_axis.plot(width_voltages, widths, color=colour, label=f"{frequency:.0f} Hz")

    # transistor points at the two specified cases
    edge_axis.plot([220] * 2, transistor_figures(waveform_folder, "edge_error_us"), "ko", markersize=3,
                   label="transistors")
    width_axis.plot([110] * 2, transistor_figures(model_folder / "tt", "width_us"), "ko", markersize=3,
                    label="transistors")
    edge_axis.axhline(2.5, color=LIMIT_COLOUR, linewidth=1.0)
    width_axis.axhline(2.0, color=LIMIT_COLOUR, linewidth=1.0)
    width_axis.axhline(8.0, color=LIMIT_COLOUR, linewidth=1.0)
    edge_axis.set_xlim(edge_voltages[0], edge_voltages[-1])
    width_axis.set_xlim(width_voltages[0], width_voltages[-1])
    edge_axis.set_ylim(0, 3)
    width_axis.set_ylim(0, 8.5)
    edge_axis.set_xlabel("line (V rms), 940 kOhm")
    width_axis.set_xlabel("line (V rms), 470 kOhm")
    edge_axis.set_ylabel("ground edge after crossing (us)")
    width_axis.set_ylabel("pulse width (us)")
    for axis, rext in ((edge_axis, 940e3), (width_axis, 470e3)):
        pin_current_axis(axis, rext)
        axis.grid(color="0.9", linewidth=0.5)
    width_axis.legend(frameon=False, loc="upper right")
    figure.subplots_adjust(left=0.09, right=0.98, top=0.85, bottom=0.15, wspace=0.3)
    return figure


def capacitance_curves(model_folder, conditions):
    rms, frequency, rext = characterize.CASE_220
    limit = characterize.EDGE_LIMIT * 1e6
    figure, axis = plt.subplots(figsize=(4.5, 2.8), dpi=DPI)
    for corner in CORNERS:
        parameters = corner_parameters(model_folder, corner, conditions)
        trips = {"rising": printed_figure(model_folder / corner, "trip_rise_3sigma_mv") * 1e-3,
                 "falling": printed_figure(model_folder / corner, "trip_fall_3sigma_mv") * 1e-3}
        extreme = model.with_lower_trips(parameters, trips)

        # the allowance is the bench's own figure, checked against the model here
        edges = [model.crossing(extreme, rms, frequency, rext, direction) for direction in model.DIRECTIONS]
        allowance = min(model.capacitance_allowance(extreme, edges, rext, characterize.EDGE_LIMIT).values()) * 1e12
        printed = printed_figure(model_folder / corner, "capacitance_allowance_pf")
        if not math.isclose(allowance, printed, abs_tol=1e-3):
            raise PlotError(f"{model_folder / corner}: the model gives an allowance of {allowance:.3f} pF, "
                            f"but the bench printed {printed:.3f} pF")

        colour = CORNER_COLOURS[corner]
        for values, style in ((parameters, ":"), (extreme, "-")):
            curve = [max(model.crossing(values, rms, frequency, rext, direction, added).ground_edge
                         for direction in model.DIRECTIONS) * 1e6 for added in ADDED_CAPACITANCES]
            label = f"{corner}, allowance {allowance:.2f} pF" if style == "-" else None
            axis.plot(ADDED_CAPACITANCES * 1e12, curve, color=colour, linestyle=style, label=label)
        axis.axvline(allowance, color=colour, linewidth=0.8, linestyle="--")

    axis.axhline(limit, color=LIMIT_COLOUR, linewidth=1.2, label="limit, 2.5 us")
    axis.plot([], [], color="0.3", linestyle=":", label="nominal trip points")
    axis.set_xlim(0, ADDED_CAPACITANCES[-1] * 1e12)
    axis.set_ylim(1.5, 3.5)
    axis.set_xlabel("capacitance added at PIN (pF)")
    axis.set_ylabel("ground edge, 220 V (us)")
    axis.grid(color="0.9", linewidth=0.5)
    axis.legend(frameon=False, loc="upper left")
    figure.subplots_adjust(left=0.13, right=0.97, top=0.97, bottom=0.16)
    return figure


def save(figure, name):
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"wrote doc/{name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py")
    parser.add_argument("--waveforms", type=Path, default=WAVEFORMS, metavar="DIR",
                        help=f"run folder of the crossing220 bench at tt (default {WAVEFORMS.relative_to(ROOT)})")
    parser.add_argument("--hysteresis", type=Path, default=HYSTERESIS, metavar="DIR",
                        help=f"spec folder of the hysteresis run at three corners "
                             f"(default {HYSTERESIS.relative_to(ROOT)})")
    parser.add_argument("--model", type=Path, default=MODEL, metavar="DIR",
                        help=f"folder of the model bench's runs at tt, slow_cold and fast_hot "
                             f"(default {MODEL.relative_to(ROOT)})")
    arguments = parser.parse_args(argv)

    try:
        conditions = corner_conditions(CONFIGURATION)
        save(crossing(arguments.waveforms.resolve()), "crossing.png")
        save(hysteresis(arguments.hysteresis.resolve()), "hysteresis.png")
        save(model_curves(arguments.model.resolve(), arguments.waveforms.resolve(), conditions), "model.png")
        save(capacitance_curves(arguments.model.resolve(), conditions), "added_capacitance.png")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
