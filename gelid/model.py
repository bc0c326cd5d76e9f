import dataclasses
import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# line noise of the specification's one-pulse rows
LINE_NOISE = 2e-3
LINE_BANDWIDTH = 1e6

# hysteresis codes HYS[1:0], and the one that the specification's rows hold
HYSTERESIS_CODES = (0, 1, 2, 3)
SPECIFIED_CODE = 1

# rms line noise in LINE_BANDWIDTH that each code is rated for, held by the noisy-crossing bench's rows
RATED_LINE_NOISE = {0: 20e-3, 1: 20e-3, 2: 100e-3, 3: 100e-3}

DIRECTIONS = ("falling", "rising")


class ModelError(Exception):
    pass


@dataclass
class Pin:
    voltages: np.ndarray
    currents: np.ndarray
    capacitance_voltages: np.ndarray
    capacitances: np.ndarray

    def current(self, voltage):
        return float(np.interp(voltage, self.voltages, self.currents))

    def conductance(self, voltage):
        return float(np.interp(voltage, self.voltages, np.gradient(self.currents, self.voltages)))

    def capacitance(self, voltage):
        return float(np.interp(voltage, self.capacitance_voltages, self.capacitances))


@dataclass
class Comparator:
    trip: dict
    slopes: dict
    delays: dict
    gate_delays: dict
    noise: float

    @property
    def hysteresis(self):
        return self.trip["rising"] - self.trip["falling"]

    @property
    def midpoint(self):
        return (self.trip["rising"] + self.trip["falling"]) / 2

    def delay(self, direction, slope):
        # delay against slope is taken as straight in log slope between the ramps, and flat beyond them
        slopes, delays = np.asarray(self.slopes[direction]), np.asarray(self.delays[direction])
        return float(np.interp(math.log(slope), np.log(slopes), delays))


@dataclass
class Trips:
    rising: list
    falling: list

    def __post_init__(self):
        if len(self.rising) != len(self.falling):
            raise ModelError(f"{len(self.rising)} rising and {len(self.falling)} falling trip points")
        if len(self.rising) < 2:
            raise ModelError(f"{len(self.rising)} mismatch samples, fewer than two")
        if not np.all(np.isfinite(self.rising)) or not np.all(np.isfinite(self.falling)):
            raise ModelError("a trip point is not finite")

    def mean(self, direction):
        return float(np.mean(getattr(self, direction)))

    def sigma(self, direction):
        return float(np.std(getattr(self, direction), ddof=1))

    def extreme(self, direction):
        # the trip point 3 sigma later in the line's direction, below ground for a falling line and above it for a rising one
        sign = 1 if direction == "rising" else -1
        return self.mean(direction) + sign * 3 * self.sigma(direction)

    def extremes(self):
        return {direction: self.extreme(direction) for direction in DIRECTIONS}

    def hysteresis(self):
        return np.asarray(self.rising) - np.asarray(self.falling)

    def hysteresis_mean(self):
        return float(np.mean(self.hysteresis()))

    def hysteresis_sigma(self):
        return float(np.std(self.hysteresis(), ddof=1))

    def low_hysteresis(self):
        return self.hysteresis_mean() - 3 * self.hysteresis_sigma()


@dataclass
class Parameters:
    temperature: float
    reference: float
    reference_resistance: float
    reference_capacitance: float
    reference_noise: float
    pin: Pin
    lower: Comparator
    upper: Comparator


@dataclass
class Crossing:
    direction: str
    slope: float
    lag: float
    ground_edge: float
    upper_edge: float
    width: float

    @property
    def response(self):
        # the ground comparator's trip point over the slope, its delay and the gate's
        return self.ground_edge - self.lag


def line_slope(rms, frequency):
    return 2 * math.pi * frequency * math.sqrt(2) * rms


def rc_lag(rext, capacitance):
    return rext * capacitance


def pin_waveform(pin, rext, line, start, stop, step=5e-9, added_capacitance=0.0):
    # (C(V) + Cadded) dV/dt = (Vline - V)/Rext - I(V), backward Euler with one Newton step a sample
    times = np.arange(start, stop, step)
    voltage = settled_pin(pin, rext, line(start))
    voltages = np.empty_like(times)
    for index, time in enumerate(times):
        capacitance = pin.capacitance(voltage) + added_capacitance
        residual = (line(time) - voltage) / rext - pin.current(voltage)
        admittance = capacitance / step + 1 / rext + pin.conductance(voltage)
        voltage += residual / admittance
        voltages[index] = voltage
    return times, voltages


def settled_pin(pin, rext, line_voltage):
    # (Vline - V)/Rext = I(V) by bisection over the swept range
    low, high = pin.voltages[0], pin.voltages[-1]
    for _ in range(60):
        middle = (low + high) / 2
        if (line_voltage - middle) / rext - pin.current(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def passing_time(times, voltages, level, direction):
    sign = 1 if direction == "rising" else -1
    above = sign * (voltages - level) >= 0
    starts = np.flatnonzero(~above[:-1] & above[1:])
    if len(starts) == 0:
        raise ModelError(f"the pin never passes {level * 1e3:.1f} mV {direction}")
    index = starts[0]
    fraction = (level - voltages[index]) / (voltages[index + 1] - voltages[index])
    time = times[index] + fraction * (times[index + 1] - times[index])
    slope = abs(voltages[index + 1] - voltages[index]) / (times[index + 1] - times[index])
    return time, slope


def crossing(parameters, rms, frequency, rext, direction, added_capacitance=0.0):
    if direction not in DIRECTIONS:
        raise ModelError(f"unknown direction {direction}")
    if not added_capacitance >= 0:
        raise ModelError(f"added capacitance {added_capacitance} F is not zero or positive")
    sign = 1 if direction == "rising" else -1
    slope = line_slope(rms, frequency)
    amplitude = math.sqrt(2) * rms

    def line(time):
        return sign * amplitude * math.sin(2 * math.pi * frequency * time)

    # from the line at 1 V beyond ground to well past REF
    start = -math.asin(min(1.0 / amplitude, 1.0)) / (2 * math.pi * frequency)
    capacitance = parameters.pin.capacitance(parameters.lower.trip[direction]) + added_capacitance
    stop = (parameters.reference + 0.3) / slope + 3 * rc_lag(rext, capacitance)
    times, voltages = pin_waveform(parameters.pin, rext, line, start, stop, added_capacitance=added_capacitance)

    edges = {}
    for name in ("lower", "upper"):
        comparator = getattr(parameters, name)
        time, pin_slope = passing_time(times, voltages, comparator.trip[direction], direction)
        edges[name] = time + comparator.delay(direction, pin_slope) + comparator.gate_delays[direction]

    # a falling line opens the pulse at REF and closes it at ground, a rising line the reverse
    width = edges["lower"] - edges["upper"] if direction == "falling" else edges["upper"] - edges["lower"]
    if width <= 0:
        raise ModelError(f"the {direction} crossing's edges come in the wrong order")

    return Crossing(direction, slope, rc_lag(rext, capacitance), edges["lower"], edges["upper"], width)


def with_lower_trips(parameters, trips):
    lower = dataclasses.replace(parameters.lower, trip=dict(trips))
    return dataclasses.replace(parameters, lower=lower)


def capacitance_allowance(parameters, crossings, rext, limit):
    # Rext (Cpin + Cadded) + response = limit, solved for Cadded at each crossing
    allowances = {}
    for edge in crossings:
        pin = parameters.pin.capacitance(parameters.lower.trip[edge.direction])
        allowances[edge.direction] = (limit - edge.response) / rext - pin
    if not allowances:
        raise ModelError("no crossing to take an allowance from")
    return allowances


def width_error_percent(model_width, transistor_width):
    if not transistor_width > 0 or not model_width > 0:
        raise ModelError("a pulse width is not positive")
    return abs(model_width - transistor_width) / transistor_width * 100


def filtered_noise(density, corner, bandwidth):
    # white noise through one pole, counted up to the bandwidth
    return math.sqrt(density * corner * math.atan(bandwidth / corner))


def noise_rate(corner, bandwidth):
    # mean rate of level crossings of that noise
    ratio = bandwidth / corner
    return corner * math.sqrt((ratio - math.atan(ratio)) / math.atan(ratio))


def decision_noise(parameters, rext, comparator, line_noise=LINE_NOISE):
    if not line_noise >= 0:
        raise ModelError(f"line noise {line_noise} V is not zero or positive")
    temperature = parameters.temperature + CELSIUS
    capacitance = parameters.pin.capacitance(0.0)
    corner = 1 / (2 * math.pi * rc_lag(rext, capacitance))

    line = filtered_noise(line_noise**2 / LINE_BANDWIDTH, corner, LINE_BANDWIDTH)
    resistor = math.sqrt(BOLTZMANN * temperature / capacitance)
    terms = [line, resistor, getattr(parameters, comparator).noise]

    # ngspice makes the body of res_xhigh_po a behavioural source, which is silent, so the divider's thermal noise is added here
    if comparator == "upper":
        reference_corner = 1 / (2 * math.pi * parameters.reference_resistance * parameters.reference_capacitance)
        thermal = filtered_noise(4 * BOLTZMANN * temperature * parameters.reference_resistance,
                                 reference_corner, LINE_BANDWIDTH)
        terms.append(max(thermal, parameters.reference_noise))
    return math.sqrt(sum(term**2 for term in terms))


def noise_margin(parameters, rext, comparator, line_noise=LINE_NOISE):
    return getattr(parameters, comparator).hysteresis / 2 / decision_noise(parameters, rext, comparator, line_noise)


def second_pulse_chance(parameters, rms, frequency, rext, comparator, line_noise=LINE_NOISE):
    # Rice's rate of the noise reaching half the hysteresis past the pin, integrated while the pin moves away
    # the integral counts the expected undoings, which bound the chance from above, so it is capped at 1
    sigma = decision_noise(parameters, rext, comparator, line_noise)
    corner = 1 / (2 * math.pi * rc_lag(rext, parameters.pin.capacitance(0.0)))
    margin = noise_margin(parameters, rext, comparator, line_noise)
    expected = (noise_rate(corner, LINE_BANDWIDTH) * sigma / line_slope(rms, frequency)
                * math.sqrt(math.pi / 2) * math.erfc(margin / math.sqrt(2)))
    return min(expected, 1.0)
