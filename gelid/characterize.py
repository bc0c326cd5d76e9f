import argparse
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

from gelid import measure, model
from gelid.measure import MeasurementError
from gelid.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

SLOPES = {"slope30": 30e3, "slope70": 70e3, "slope160": 160e3}

# ignore output edges while the enable settles
SETTLE = 15e-6

# share of the trip ramp's span at either end in which a trip is taken as the ramp stopping short of it
RAMP_END = 0.1

# each comparator's output edge for a pin moving in each direction
OUTPUT_EDGE = {
    "lower": {"rising": "rising", "falling": "falling"},
    "upper": {"rising": "falling", "falling": "rising"},
}
OUTPUT_NODE = {"lower": "v(lo)", "upper": "v(hi)"}

# the specification's two line cases and its ground edge limit
CASE_110 = (110.0, 60.0, 470e3)
CASE_220 = (220.0, 50.0, 940e3)
EDGE_LIMIT = 2.5e-6

# package and board capacitance at PIN beyond the pad
ADDED_CAPACITANCES = (0.5e-12, 0.7e-12, 1.0e-12)

# mismatch samples of the lower comparator's trip points at every code, one fixed seed each
SEEDS = tuple(range(1, 31))

# ngspice runs at a time, one thread each
WORKERS = 3


def printed(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE)
    if len(values) != 1:
        raise ModelError(f"{name} is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError as error:
        raise ModelError(f"{name} = {values[0]} is not a number") from error
    if not math.isfinite(value):
        raise ModelError(f"{name} = {values[0]} is not finite")
    return value


def capacitance_table(log):
    rows = re.findall(r"^pin_capacitance\s+(\S+)\s+(\S+)\s*$", log, flags=re.MULTILINE)
    if len(rows) < 2:
        raise ModelError(f"{len(rows)} pin capacitance lines, fewer than two")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ModelError("a pin capacitance line holds no number") from error
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise ModelError("a pin capacitance is not a positive number")
    return table[:, 0], table[:, 1]


def current_table(path):
    waveforms = measure.read_waveforms(path, ("v-sweep", "pin_current"))
    voltages, currents = waveforms["v-sweep"], waveforms["pin_current"]
    if np.any(np.diff(voltages) <= 0):
        raise ModelError(f"{path}: the pin sweep does not rise")
    return voltages, currents


def trip_points(waveforms, comparator):
    time, pin, vdd = waveforms["time"], waveforms["v(pin)"], waveforms["v(vdd)"]
    trip = {}
    for direction in model.DIRECTIONS:
        edges = measure.logic_edges(time, waveforms[OUTPUT_NODE[comparator]], vdd, OUTPUT_EDGE[comparator][direction])
        edges = edges[edges >= SETTLE]
        if len(edges) != 1:
            raise ModelError(f"{comparator} comparator: {len(edges)} output edges for a {direction} input, not one")
        trip[direction] = float(np.interp(edges[0], time, pin))
    if trip["rising"] <= trip["falling"]:
        raise ModelError(f"{comparator} comparator: the trip points show no hysteresis")

    # ramp ends
    ramp = pin[time >= SETTLE]
    low, high = float(np.min(ramp)), float(np.max(ramp))
    for direction, value in trip.items():
        room = RAMP_END * (high - low)
        if not low + room < value < high - room:
            raise ModelError(f"{comparator} comparator: the {direction} trip at {value * 1e3:.2f} mV lies within "
                             f"{RAMP_END:.0%} of an end of the ramp from {low * 1e3:.2f} to {high * 1e3:.2f} mV")
    return trip


def delays(waveforms, comparator, trip):
    time, pin, vdd, out = waveforms["time"], waveforms["v(pin)"], waveforms["v(vdd)"], waveforms["v(out)"]
    comparator_delay, gate_delay = {}, {}
    for direction in model.DIRECTIONS:
        passes = measure.crossings(time, pin, trip[direction], direction)
        passes = passes[passes >= SETTLE]
        edges = measure.logic_edges(time, waveforms[OUTPUT_NODE[comparator]], vdd, OUTPUT_EDGE[comparator][direction])
        edges = edges[edges >= SETTLE]
        outputs = measure.logic_edges(time, out, vdd, OUTPUT_EDGE[comparator][direction])
        outputs = outputs[outputs >= SETTLE]
        if not len(passes) == len(edges) == len(outputs) == 1:
            raise ModelError(f"{comparator} comparator: a {direction} ramp gives {len(passes)} trip passes, "
                             f"{len(edges)} comparator edges and {len(outputs)} output edges, not one each")
        comparator_delay[direction] = float(edges[0] - passes[0])
        gate_delay[direction] = float(outputs[0] - edges[0])
    return comparator_delay, gate_delay


def comparator_parameters(folder, comparator, log, code):
    columns = ("time", "v(pin)", OUTPUT_NODE[comparator], "v(out)", "v(vdd)")
    stem = folder / f"{comparator}_code{code}"
    try:
        trip = trip_points(measure.read_waveforms(f"{stem}_trips.txt", columns), comparator)

        slopes = {direction: [] for direction in model.DIRECTIONS}
        comparator_delays = {direction: [] for direction in model.DIRECTIONS}
        gate_delays = {direction: [] for direction in model.DIRECTIONS}
        for name, slope in SLOPES.items():
            comparator_delay, gate_delay = delays(measure.read_waveforms(f"{stem}_{name}.txt", columns), comparator, trip)
            for direction in model.DIRECTIONS:
                slopes[direction].append(slope)
                comparator_delays[direction].append(comparator_delay[direction])
                gate_delays[direction].append(gate_delay[direction])
        noise = printed(log, f"input_noise_code{code}")
    except (ModelError, MeasurementError) as error:
        raise ModelError(f"hysteresis code {code}: {error}") from error

    # the gate sees sharp edges from the comparator, so its delay is one figure a direction
    gate = {direction: float(np.mean(gate_delays[direction])) for direction in model.DIRECTIONS}
    return model.Comparator(trip, slopes, comparator_delays, gate, noise)


def assemble(deck, folder, top):
    # point a bench's includes at the corner's models and netlist, as signoff does for a deck
    lines = deck.read_text(encoding="utf-8").splitlines()
    body = [lines[0], ".include header.spice", ".include cells.spice"]
    for line in lines[1:]:
        if line.lower().startswith(".include ../cells/"):
            body.append(top)
        elif line.lower().startswith(".param vdd="):
            continue
        else:
            body.append(line)
    (folder / deck.name).write_text("\n".join(body) + "\n", encoding="utf-8")


def simulate(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with open(log, "w", encoding="utf-8") as stream:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice {deck} ended with code {result.returncode}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, flags=re.IGNORECASE)]
    if errors:
        raise ModelError(f"ngspice {deck}: {errors[0].strip()}")

    # an aborted analysis inside a control loop leaves the exit code at 0
    aborted = [line for line in text.splitlines() if re.search(r"simulation\(s\) aborted", line, flags=re.IGNORECASE)]
    if aborted:
        raise ModelError(f"ngspice {deck}: {aborted[0].strip()}")
    return text


def transistor_widths(folder):
    widths = {}
    for direction, name in (("falling", "falling.txt"), ("rising", "rising.txt")):
        figures = measure.measure_crossing(measure.read_waveforms(folder / name, measure.CROSSING_COLUMNS))
        pulses = [value for key, value in figures if key == "pulses"]
        width = [value for key, value in figures if key == "width_us"]
        if pulses != [1] or len(width) != 1 or not math.isfinite(width[0]):
            raise ModelError(f"the transistors give no single pulse at the {direction} 110 V crossing")
        widths[direction] = width[0] * 1e-6
    return widths


def mismatch_header(text, seed):
    # the corner's header must be the nominal one, whose switch turns the kit's mismatch on and whose seed draws the sample
    lines = text.splitlines()
    switch = r"\s*\.param\s+MC_MM_SWITCH\s*="
    switches = [index for index, line in enumerate(lines) if re.match(switch, line, re.IGNORECASE)]
    if len(switches) != 1 or not re.fullmatch(switch + r"\s*0\s*", lines[switches[0]], re.IGNORECASE):
        raise ModelError("the corner's header does not set .param MC_MM_SWITCH=0 once")
    seeds = [index for index, line in enumerate(lines) if re.match(r"\s*\.option\s+seed\s*=", line, re.IGNORECASE)]
    if len(seeds) != 1:
        raise ModelError(f"the corner's header sets the seed {len(seeds)} times, not once")
    lines[switches[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = re.sub(r"seed\s*=\s*\S+", f"seed={seed}", lines[seeds[0]], count=1, flags=re.IGNORECASE)
    return "\n".join(lines) + "\n"


def sample_folder(folder, seed):
    return folder / "samples" / f"seed{seed:02d}"


def write_samples(folder, header, netlist):
    text = Path(header).read_text(encoding="utf-8")
    for seed in SEEDS:
        sample = sample_folder(folder, seed)
        sample.mkdir(parents=True, exist_ok=True)
        (sample / "header.spice").write_text(mismatch_header(text, seed), encoding="utf-8")
        shutil.copy(netlist, sample / "cells.spice")
        shutil.copy(DECKS / "trips.sp", sample / "trips.sp")


def simulate_sample(folder, seed):
    try:
        return simulate(sample_folder(folder, seed), "trips.sp")
    except ModelError as error:
        raise ModelError(f"mismatch sample {seed}: {error}") from error


def top_netlist():
    lines = (ROOT / "cells" / "gelid_window.sp").read_text(encoding="utf-8").splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def characterize(folder, temperature, vdd, header, netlist, others=()):
    (folder / "top.spice").write_text(top_netlist(), encoding="utf-8")
    shutil.copy(ROOT / "benches" / "pad.sp", folder / "pad.sp")
    decks = ["upper.sp", "pin.sp", "lower.sp"]
    for deck in decks:
        shutil.copy(DECKS / deck, folder / deck)
    write_samples(folder, header, netlist)

    # the runs are independent, so each runs in an ngspice of its own, the longest first
    runs = [(simulate, folder, deck) for deck in decks + list(others)]
    runs += [(simulate_sample, folder, seed) for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = [pool.submit(*run) for run in runs]
        for result in results:
            result.result()
    return read_codes(folder, temperature, vdd), read_samples(folder)


def read_samples(folder):
    columns = ("time", "v(pin)", OUTPUT_NODE["lower"], "v(vdd)")
    samples = {}
    for code in model.HYSTERESIS_CODES:
        rising, falling = [], []
        for seed in SEEDS:
            path = sample_folder(folder, seed) / f"trips_code{code}.txt"
            try:
                trip = trip_points(measure.read_waveforms(path, columns), "lower")
            except (ModelError, MeasurementError) as error:
                raise ModelError(f"mismatch sample {seed}, hysteresis code {code}: {error}") from error
            rising.append(trip["rising"])
            falling.append(trip["falling"])
        samples[code] = model.Trips(rising, falling)
    return samples


def read_parameters(folder, temperature, vdd):
    return read_codes(folder, temperature, vdd)[model.SPECIFIED_CODE]


def read_codes(folder, temperature, vdd):
    logs = {}
    for name in ("pin", "lower", "upper"):
        try:
            logs[name] = (folder / f"{name}.log").read_text(encoding="utf-8", errors="replace")
        except OSError as error:
            raise ModelError(f"{folder / name}.log: {error.strerror}") from error

    # pin
    reference = printed(logs["pin"], "reference_v")
    if abs(reference * 9 / vdd - 1) > 0.05:
        raise ModelError(f"REF is {reference:.4f} V, not near VDD/9")
    voltages, currents = current_table(folder / "current.txt")
    pin = model.Pin(voltages, currents, *capacitance_table(logs["pin"]))

    # comparators at each code
    reference_resistance = printed(logs["upper"], "reference_resistance")
    reference_capacitance = printed(logs["upper"], "reference_capacitance")
    reference_noise = printed(logs["upper"], "reference_noise_v")
    codes = {}
    for code in model.HYSTERESIS_CODES:
        lower = comparator_parameters(folder, "lower", logs["lower"], code)
        upper = comparator_parameters(folder, "upper", logs["upper"], code)
        codes[code] = model.Parameters(temperature, reference, reference_resistance, reference_capacitance,
                                       reference_noise, pin, lower, upper)
    return codes


def worst_width_error(model_widths, transistor_widths):
    return max(model.width_error_percent(model_widths[direction], transistor_widths[direction])
               for direction in model.DIRECTIONS)


def worst_edge(edges):
    return max(abs(edge.ground_edge) for edge in edges)


def lowest_noise_margin(parameters, rext, line_noise=model.LINE_NOISE):
    return min(model.noise_margin(parameters, rext, name, line_noise) for name in ("lower", "upper"))


def highest_second_pulse_chance(parameters, case, line_noise=model.LINE_NOISE):
    return max(model.second_pulse_chance(parameters, *case, name, line_noise) for name in ("lower", "upper"))


def report(parameters, transistor, trips):
    figures = []

    # parameters
    figures.append(("reference_v", parameters.reference))
    figures.append(("pin_capacitance_pf", parameters.pin.capacitance(0.0) * 1e12))
    figures.append(("pin_leakage_at_reference_na", parameters.pin.current(parameters.reference) * 1e9))
    for name in ("lower", "upper"):
        comparator = getattr(parameters, name)
        figures.append((f"{name}_trip_rising_mv", comparator.trip["rising"] * 1e3))
        figures.append((f"{name}_trip_falling_mv", comparator.trip["falling"] * 1e3))
        figures.append((f"{name}_hysteresis_mv", comparator.hysteresis * 1e3))
        for direction in model.DIRECTIONS:
            for slope, delay in zip(comparator.slopes[direction], comparator.delays[direction]):
                figures.append((f"{name}_delay_{direction}_{slope / 1e3:.0f}_us", delay * 1e6))
            figures.append((f"{name}_gate_delay_{direction}_us", comparator.gate_delays[direction] * 1e6))
        figures.append((f"{name}_input_noise_uv", comparator.noise * 1e6))
    figures.append(("reference_noise_simulated_uv", parameters.reference_noise * 1e6))

    # pulse width at 110 V against the transistors
    widths = {direction: model.crossing(parameters, *CASE_110, direction).width for direction in model.DIRECTIONS}
    for direction in model.DIRECTIONS:
        figures.append((f"width_{direction}_us", widths[direction] * 1e6))
        figures.append((f"width_{direction}_transistors_us", transistor[direction] * 1e6))
    figures.append(("width_error_pct", worst_width_error(widths, transistor)))

    # edge error at 220 V
    edges = [model.crossing(parameters, *CASE_220, direction) for direction in model.DIRECTIONS]
    figures.append(("lag_us", model.rc_lag(CASE_220[2], parameters.pin.capacitance(0.0)) * 1e6))
    for edge in edges:
        figures.append((f"lag_{edge.direction}_us", edge.lag * 1e6))
        figures.append((f"edge_{edge.direction}_us", edge.ground_edge * 1e6))
        figures.append((f"lower_delay_{edge.direction}_220_us", parameters.lower.delay(edge.direction, edge.slope) * 1e6))
    figures.append(("edge_error_us", worst_edge(edges) * 1e6))

    # capacitance at PIN beyond the pad
    for added in ADDED_CAPACITANCES:
        loaded = [model.crossing(parameters, *CASE_220, direction, added) for direction in model.DIRECTIONS]
        figures.append((f"edge_error_{added * 1e12:.1f}pf_us".replace(".", "p"), worst_edge(loaded) * 1e6))

    # 3 sigma trip points of the lower comparator's mismatch samples
    figures.append(("mismatch_samples", len(trips.rising)))
    for direction, label in (("rising", "rise"), ("falling", "fall")):
        figures.append((f"trip_{label}_mean_mv", trips.mean(direction) * 1e3))
        figures.append((f"trip_{label}_sigma_mv", trips.sigma(direction) * 1e3))
        figures.append((f"trip_{label}_3sigma_mv", trips.extreme(direction) * 1e3))

    # allowance at PIN with each direction's 3 sigma trip point
    extreme = model.with_lower_trips(parameters, trips.extremes())
    extreme_edges = [model.crossing(extreme, *CASE_220, direction) for direction in model.DIRECTIONS]
    allowances = model.capacitance_allowance(extreme, extreme_edges, CASE_220[2], EDGE_LIMIT)
    for edge in extreme_edges:
        figures.append((f"edge_3sigma_{edge.direction}_us", edge.ground_edge * 1e6))
        figures.append((f"capacitance_allowance_{edge.direction}_pf", allowances[edge.direction] * 1e12))
    figures.append(("capacitance_allowance_pf", min(allowances.values()) * 1e12))

    # noise at both line cases
    for label, case in (("110", CASE_110), ("220", CASE_220)):
        rext = case[2]
        for name in ("lower", "upper"):
            figures.append((f"noise_{name}_{label}_uv", model.decision_noise(parameters, rext, name) * 1e6))
        figures.append((f"noise_margin_{label}", lowest_noise_margin(parameters, rext)))
        figures.append((f"second_pulse_chance_{label}", highest_second_pulse_chance(parameters, case)))
    return figures


def code_report(code, parameters, trips):
    prefix = f"code{code}_"
    rated = model.RATED_LINE_NOISE[code]
    figures = []

    # trip points
    for name in ("lower", "upper"):
        comparator = getattr(parameters, name)
        figures.append((f"{name}_trip_rising_mv", comparator.trip["rising"] * 1e3))
        figures.append((f"{name}_trip_falling_mv", comparator.trip["falling"] * 1e3))
        figures.append((f"{name}_hysteresis_mv", comparator.hysteresis * 1e3))
        figures.append((f"{name}_midpoint_mv", comparator.midpoint * 1e3))
        figures.append((f"{name}_input_noise_uv", comparator.noise * 1e6))

    # noise at the specification's line noise and at the code's rating
    figures.append(("rated_noise_mv", rated * 1e3))
    for label, case in (("110", CASE_110), ("220", CASE_220)):
        figures.append((f"noise_margin_{label}", lowest_noise_margin(parameters, case[2])))
        figures.append((f"second_pulse_chance_{label}", highest_second_pulse_chance(parameters, case)))
        figures.append((f"rated_noise_margin_{label}", lowest_noise_margin(parameters, case[2], rated)))
        figures.append((f"rated_second_pulse_chance_{label}", highest_second_pulse_chance(parameters, case, rated)))

    # lower comparator's noise margins at the 3 sigma low hysteresis of its mismatch samples
    low = trips.low_hysteresis()
    figures.append(("lower_hysteresis_mean_mv", trips.hysteresis_mean() * 1e3))
    figures.append(("lower_hysteresis_sigma_mv", trips.hysteresis_sigma() * 1e3))
    figures.append(("lower_hysteresis_3sigma_mv", low * 1e3))
    for label, case in (("110", CASE_110), ("220", CASE_220)):
        for kind, noise in (("", model.LINE_NOISE), ("rated_", rated)):
            sigma = model.decision_noise(parameters, case[2], "lower", noise)
            figures.append((f"lower_{kind}noise_margin_3sigma_{label}", low / 2 / sigma))

    # ground edge at 220 V
    edges = [model.crossing(parameters, *CASE_220, direction) for direction in model.DIRECTIONS]
    for edge in edges:
        figures.append((f"edge_{edge.direction}_us", edge.ground_edge * 1e6))
        figures.append((f"lower_delay_{edge.direction}_220_us", parameters.lower.delay(edge.direction, edge.slope) * 1e6))
    figures.append(("edge_error_us", worst_edge(edges) * 1e6))
    return [(prefix + name, value) for name, value in figures]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelid.characterize")
    parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])

        # the whole circuit on transistors, one crossing each way, beside the block runs
        assemble(ROOT / "benches" / "crossing110.sp", folder, top_netlist())
        codes, samples = characterize(folder, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                                      os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ["crossing110.sp"])
        figures = report(codes[model.SPECIFIED_CODE], transistor_widths(folder), samples[model.SPECIFIED_CODE])
        for code, parameters in codes.items():
            figures += code_report(code, parameters, samples[code])
    except (ModelError, MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(measure.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
