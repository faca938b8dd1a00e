"""Behavioural model of the active full-wave rectifier.

The transducer is a current I_P sin(w t), I_P = w C_P V_P, in parallel with C_P and R_P. Between two
events of the comparator the terminal voltage v obeys one linear first-order equation,

    C_P dv/dt = I_P sin(w t) - G v + J

with G = 1/R_P and J = 0 while the switch is open, and G = 1/R_P + 1/R and J = s V_S / R while it is
closed, where R = r_upper + r_lower + r_switch and s is the polarity of v. Each stretch is solved in
closed form and the events are found as level crossings of that solution, so bursts a few
microseconds long cost no more than a whole conduction.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

SETTLE_CYCLES = 5
WINDOW_CYCLES = 10
SAMPLES_PER_PERIOD = 500
FIRST_CHUNK = 8
MAX_EVENTS = 1_000_000
MAX_STALLED_EVENTS = 200
VOLTAGE_TOLERANCE = 1e-9
CURRENT_TOLERANCE = 1e-15
ROOT_TOLERANCE = 1e-14
DUPLICATE_TOLERANCE = 1e-6
SIGNED = ("v_on_mv", "v_off_mv", "offset_mv")
FIGURES = ("efficiency_pct", "reverse_charge_pct", "bursts_per_s", "input_uw", "output_uw")

FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^[-+]?(nan|inf|infinity)$", re.IGNORECASE)


class ModelError(Exception):
    """Parameters or conditions from which the model cannot give a trustworthy figure."""


@dataclass
class Parameters:
    r_upper_ohm: float
    r_lower_ohm: float
    r_switch_ohm: float
    v_on_mv: float
    v_off_mv: float
    offset_mv: float
    t_on_us: float
    t_off_us: float
    noise_uv: float
    q_burst_pc: float
    i_vdd_open_na: float
    i_vdd_closed_na: float
    i_vout_na: float

    def __post_init__(self):
        problems = parameter_problems(vars(self))
        if problems:
            raise ModelError(f"parameters: {'; '.join(problems)}")
        for name, value in vars(self).items():
            setattr(self, name, float(value))

    @classmethod
    def from_figures(cls, figures):
        """The parameters from a dict of figures, such as read_figures gives; other names are ignored."""
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in figures]
        present = {name: figures[name] for name in names if name in figures}
        problems = ([f"missing {', '.join(missing)}"] if missing else []) + parameter_problems(present)
        if problems:
            raise ModelError(f"parameters: {'; '.join(problems)}")
        return cls(**present)


def parameter_problems(values):
    """Every value that is not a finite number, is negative where it may not be, or is out of order."""
    numbers, not_numbers, not_finite, negative = {}, [], [], []
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            not_numbers.append(f"{name} ({value!r})")
            continue
        if not math.isfinite(number):
            not_finite.append(f"{name} ({number})")
        elif number < 0 and name not in SIGNED:
            negative.append(f"{name} ({number:g})")
        else:
            numbers[name] = number

    problems = []
    for label, names in (("not a number", not_numbers), ("not finite", not_finite), ("negative", negative)):
        if names:
            problems.append(f"{label}: {', '.join(names)}")
    # a turn-off threshold above the turn-on threshold is negative hysteresis, which oscillates
    if "v_on_mv" in numbers and "v_off_mv" in numbers and numbers["v_off_mv"] > numbers["v_on_mv"]:
        problems.append(f"v_off_mv ({numbers['v_off_mv']:g}) is above v_on_mv ({numbers['v_on_mv']:g})")
    return problems


class Waveform:
    """x(t) = c + a sin(w t) + b cos(w t) + k exp(-rate (t - t0)), with its integrals in closed form."""

    def __init__(self, omega, c, a, b, k=0.0, rate=0.0, t0=0.0):
        self.omega, self.c, self.a, self.b, self.k, self.rate, self.t0 = omega, c, a, b, k, rate, t0

    def __call__(self, t):
        phase = self.omega * t
        return self.c + self.a * np.sin(phase) + self.b * np.cos(phase) + self.k * np.exp(-self.rate * (t - self.t0))

    def slope(self, t):
        phase = self.omega * t
        return (self.omega * (self.a * np.cos(phase) - self.b * np.sin(phase))
                - self.rate * self.k * np.exp(-self.rate * (t - self.t0)))

    def at(self, t):
        phase = self.omega * t
        return self.c + self.a * math.sin(phase) + self.b * math.cos(phase) + self.k * math.exp(-self.rate * (t - self.t0))

    def slope_at(self, t):
        phase = self.omega * t
        return (self.omega * (self.a * math.cos(phase) - self.b * math.sin(phase))
                - self.rate * self.k * math.exp(-self.rate * (t - self.t0)))

    def decay_integral(self, start, stop, rate):
        """Integral of exp(-rate (t - t0)) from start to stop."""
        if rate == 0:
            return stop - start
        return -math.exp(-rate * (start - self.t0)) * math.expm1(-rate * (stop - start)) / rate

    def mixed_integral(self, start, stop):
        """Integral of (a sin(w t) + b cos(w t)) exp(-rate (t - t0)) from start to stop."""
        w, r = self.omega, self.rate

        def antiderivative(t):
            sine, cosine, decay = math.sin(w * t), math.cos(w * t), math.exp(-r * (t - self.t0))
            return decay * (self.a * (-r * sine - w * cosine) + self.b * (w * sine - r * cosine)) / (r * r + w * w)

        return antiderivative(stop) - antiderivative(start)

    def sine_integral(self, start, stop):
        """Integral of a sin(w t) + b cos(w t)."""
        w = self.omega
        return (self.a * (math.cos(w * start) - math.cos(w * stop))
                + self.b * (math.sin(w * stop) - math.sin(w * start))) / w

    def integral(self, start, stop):
        return (self.c * (stop - start) + self.sine_integral(start, stop)
                + self.k * self.decay_integral(start, stop, self.rate))

    def square_integral(self, start, stop):
        """Integral of x(t)^2, term by term."""
        w, a, b, c, k = self.omega, self.a, self.b, self.c, self.k
        span = stop - start
        sine_squared = (0.5 * (a * a + b * b) * span
                        + 0.25 * (b * b - a * a) * (math.sin(2 * w * stop) - math.sin(2 * w * start)) / w
                        + 0.5 * a * b * (math.cos(2 * w * start) - math.cos(2 * w * stop)) / w)
        return (c * c * span + 2 * c * self.sine_integral(start, stop) + sine_squared
                + 2 * c * k * self.decay_integral(start, stop, self.rate)
                + 2 * k * self.mixed_integral(start, stop)
                + k * k * self.decay_integral(start, stop, 2 * self.rate))


def terminal_voltage(omega, source, capacitance, conductance, injection, t0, v0):
    """Solution of C dv/dt = I sin(w t) - G v + J from v(t0) = v0.

    The steady part is J/G + a sin(w t) + b cos(w t) with a = I G / (G^2 + (w C)^2) and
    b = -I w C / (G^2 + (w C)^2); the rest decays at the rate G/C.
    """
    denominator = conductance ** 2 + (omega * capacitance) ** 2
    a = source * conductance / denominator
    b = -source * omega * capacitance / denominator
    c = injection / conductance if conductance > 0 else 0.0
    steady = c + a * math.sin(omega * t0) + b * math.cos(omega * t0)
    return Waveform(omega, c, a, b, v0 - steady, conductance / capacitance, t0)


def sample_times(wave, start, stop, step):
    """Grid points between start and stop, finer near t0 where a fast decay bends the waveform,
    with every turning point in between added so that no excursion between samples is missed."""
    first, last = math.floor(start / step) + 1, math.ceil(stop / step)
    points = [np.array([start, stop]), step * np.arange(first, last)]
    if wave.rate > 0 and wave.k != 0:
        decay = wave.t0 + np.ldexp(1.0 / wave.rate, np.arange(-4, 9))
        points.append(decay[(decay > start) & (decay < stop)])
    times = np.unique(np.concatenate(points))
    times = times[(times >= start) & (times <= stop)]

    slopes = np.sign(wave.slope(times))
    turns = np.nonzero(slopes[:-1] * slopes[1:] < 0)[0]
    if len(turns):
        extra = [brentq(wave.slope_at, times[i], times[i + 1], xtol=ROOT_TOLERANCE) for i in turns]
        times = np.sort(np.concatenate((times, extra)))
    return times


def first_rise(wave, sign, level, start, stop, step, magnitude=False):
    """First time after start at which sign x(t) - level, or |x(t)| - level, passes from below zero
    to zero or above.

    A stretch that is already at or above zero at start is passed over, so the caller decides
    whether a waveform that starts above the level is an event.
    """
    if level == math.inf or start >= stop:
        return None
    chunk = FIRST_CHUNK * step
    while start < stop:
        end = min(stop, start + chunk)
        times = sample_times(wave, start, end, step)
        samples = wave(times)
        values = (np.abs(samples) if magnitude else sign * samples) - level
        rises = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
        if len(rises):
            i = rises[0]
            side = math.copysign(1.0, samples[i + 1]) if magnitude else sign
            return brentq(lambda t: side * wave.at(t) - level, times[i], times[i + 1], xtol=ROOT_TOLERANCE)
        start, chunk = end, 2 * chunk
    return None


def sign_changes(wave, level, start, stop, step):
    """Every time between start and stop at which x(t) crosses level, either way."""
    times = sample_times(wave, start, stop, step)
    values = wave(times) - level
    changes = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0]
    return [brentq(lambda t: wave.at(t) - level, times[i], times[i + 1], xtol=ROOT_TOLERANCE) for i in changes]


class Rectifier:
    """The transducer, bridge, switch and comparator stepped from one event to the next.

    The comparator compares the sensed voltage vrect - vout with the threshold its own output
    selects: V_on + offset while the switch is open, when the sensed voltage is |v| - V_S, and
    V_off + offset while it is closed, when the sensed voltage is the switch drop r_switch i. The
    switch follows a change of the comparator's decision after t_on or t_off. A decision that is
    reversed before its delay has passed is dropped.

    Input noise is turned into timing error at each crossing that starts a delay, with
    sigma = noise / slew of the sensed voltage there. This is an estimate, because ngspice has no
    periodic noise analysis. It is linear in the slew, so it overstates the error where the
    sensed voltage turns near the threshold, and a delay that the error would make negative is
    taken as zero.
    """

    def __init__(self, parameters, frequency, v_p, v_store, c_p, r_p, seed):
        self.omega = 2 * math.pi * frequency
        self.capacitance = c_p
        self.source = self.omega * c_p * v_p
        self.leak = 0.0 if math.isinf(r_p) else 1.0 / r_p
        self.storage = v_store
        self.resistance = parameters.r_upper_ohm + parameters.r_lower_ohm + parameters.r_switch_ohm
        self.r_switch = parameters.r_switch_ohm
        self.v_on = 1e-3 * (parameters.v_on_mv + parameters.offset_mv)
        self.v_off = 1e-3 * (parameters.v_off_mv + parameters.offset_mv)
        self.t_on = 1e-6 * parameters.t_on_us
        self.t_off = 1e-6 * parameters.t_off_us
        self.noise = 1e-6 * parameters.noise_uv
        self.random = np.random.default_rng(seed)
        self.step = 1 / (frequency * SAMPLES_PER_PERIOD)
        self.start = SETTLE_CYCLES / frequency
        self.end = (SETTLE_CYCLES + WINDOW_CYCLES) / frequency

        # the drop r_switch i sits below v_off while i < off_current; with no switch resistance
        # the comparator is taken to see the sign of the current, so that zero thresholds give a diode
        self.off_current = self.current_threshold(self.v_off)

        self.time, self.voltage = 0.0, 0.0
        self.closed, self.polarity, self.due = False, 1.0, None
        self.closures = 0
        self.input_energy = 0.0
        self.charge_in = 0.0
        self.charge_back = 0.0
        self.closed_time = 0.0
        self.switch_charge = 0.0
        self.draw = 1e-9 * parameters.i_vout_na

    def current_threshold(self, drop):
        if self.r_switch > 0:
            return drop / self.r_switch
        return math.copysign(math.inf, drop) if drop != 0 else 0.0

    def run(self):
        events, stalled = 0, 0
        while self.time < self.end:
            before = self.time
            if self.closed:
                self.step_closed()
            else:
                self.step_open()
            events += 1
            stalled = stalled + 1 if self.time <= before else 0
            if stalled > MAX_STALLED_EVENTS:
                raise ModelError(f"the comparator toggles {stalled} times at {1e3 * self.time:.6g} ms without time "
                                 "passing: the thresholds and delays leave no stable state")
            if events > MAX_EVENTS:
                raise ModelError(f"more than {MAX_EVENTS} events by {1e3 * self.time:.6g} ms")

    def delay(self, nominal, slew):
        if self.noise == 0 or math.isinf(slew):
            return nominal
        if not slew > 0:
            raise ModelError("the sensed voltage has no slew at a crossing, so its noise cannot be turned into "
                             "timing error (noise_uv needs a non-zero r_switch_ohm)")
        return max(nominal + self.random.normal(0.0, self.noise / slew), 0.0)

    def overlap(self, start, stop):
        return max(start, self.start), min(stop, self.end)

    # open switch: C_P dv/dt = i_P - v/R_P and vrect = |v|

    def open_voltage(self):
        return terminal_voltage(self.omega, self.source, self.capacitance, self.leak, 0.0, self.time, self.voltage)

    def step_open(self):
        wave = self.open_voltage()
        threshold = self.storage + self.v_on
        if self.due is None:
            if abs(self.voltage) - threshold > VOLTAGE_TOLERANCE:
                crossing, slew = self.time, math.inf
            else:
                crossing = first_rise(wave, 1.0, threshold, self.time, self.end, self.step, magnitude=True)
                if crossing is None:
                    self.advance_open(wave, self.end)
                    return
                slew = abs(wave.slope_at(crossing))
            self.advance_open(wave, crossing)
            self.polarity = math.copysign(1.0, self.voltage)
            self.due = crossing + self.delay(self.t_on, slew)
            return

        stop = min(self.due, self.end)
        reverts = first_rise(wave, -self.polarity, -threshold, self.time, stop, self.step)
        if reverts is not None and reverts < stop:
            self.advance_open(wave, reverts)
            self.due = None
            return
        self.advance_open(wave, stop)
        if stop == self.due:
            self.close()

    def advance_open(self, wave, stop):
        start, end = self.overlap(self.time, stop)
        if end > start:
            self.charge_back += self.draw * (end - start)
        self.time, self.voltage = stop, wave.at(stop)

    def close(self):
        """Close the switch. With no resistance C_P dumps at once to V_S, which loses C_P (|v| - V_S)^2 / 2."""
        self.closed, self.due = True, None
        inside = self.start <= self.time < self.end
        if inside:
            self.closures += 1
        if self.resistance == 0:
            charge = self.capacitance * (self.polarity * self.voltage - self.storage)
            if inside:
                self.input_energy += 0.5 * self.capacitance * (self.voltage ** 2 - self.storage ** 2)
                if charge > 0:
                    self.charge_in += charge
                else:
                    self.charge_back -= charge
            self.voltage = self.polarity * self.storage

    # closed switch: C_P dv/dt = i_P - v/R_P - s i with i = (|v| - V_S)/R, or |v| = V_S when R = 0

    def closed_state(self):
        """The waveform that sets the switch drop, and the level below which the drop is under v_off.

        With R > 0 this is s v against V_S + R i_off. With R = 0 it is the current that the
        source delivers, i = s i_P - V_S/R_P, against i_off.
        """
        if self.resistance > 0:
            conductance = self.leak + 1 / self.resistance
            injection = self.polarity * self.storage / self.resistance
            wave = terminal_voltage(self.omega, self.source, self.capacitance, conductance, injection,
                                    self.time, self.voltage)
            return wave, self.polarity, self.storage + self.resistance * self.off_current, VOLTAGE_TOLERANCE
        wave = Waveform(self.omega, -self.leak * self.storage, self.polarity * self.source, 0.0)
        return wave, 1.0, self.off_current, CURRENT_TOLERANCE

    def drop_slew(self, wave, t):
        scale = self.r_switch / self.resistance if self.resistance > 0 else self.r_switch
        return scale * abs(wave.slope_at(t))

    def flip_before(self, wave, stop):
        """Time before stop at which v would pass through zero with the switch closed, when the
        bridge's polarity turns over."""
        if self.resistance == 0 or stop is None:
            return None
        return first_rise(wave, -self.polarity, 0.0, self.time, stop, self.step)

    def step_closed(self):
        wave, sign, level, tolerance = self.closed_state()
        if self.due is None:
            if level - sign * wave.at(self.time) > tolerance:
                crossing, slew = self.time, math.inf
            else:
                crossing = first_rise(wave, -sign, -level, self.time, self.end, self.step)
                slew = None if crossing is None else self.drop_slew(wave, crossing)
            flips = self.flip_before(wave, self.end if crossing is None else crossing)
            if flips is not None:
                self.advance_closed(wave, flips)
                self.polarity = -self.polarity
                return
            if crossing is None:
                self.advance_closed(wave, self.end)
                return
            self.advance_closed(wave, crossing)
            self.due = crossing + self.delay(self.t_off, slew)
            return

        stop = min(self.due, self.end)
        reverts = first_rise(wave, sign, level, self.time, stop, self.step)
        flips = self.flip_before(wave, stop if reverts is None else reverts)
        if flips is not None:
            self.advance_closed(wave, flips)
            self.polarity = -self.polarity
            return
        if reverts is not None and reverts < stop:
            self.advance_closed(wave, reverts)
            self.due = None
            return
        self.advance_closed(wave, stop)
        if stop == self.due:
            self.closed, self.due = False, None

    def advance_closed(self, wave, stop):
        start, end = self.overlap(self.time, stop)
        if end > start:
            if self.resistance > 0:
                self.account_resistive(wave, start, end)
            else:
                self.account_clamped(wave, start, end)
        self.time = stop
        if self.resistance > 0:
            self.voltage = wave.at(stop)

    def account_resistive(self, voltage, start, stop):
        """|v| i = (v^2 - s V_S v)/R into the bridge, i - i_vout split into charge in and charge back."""
        s, vs, r = self.polarity, self.storage, self.resistance
        self.input_energy += (voltage.square_integral(start, stop) - s * vs * voltage.integral(start, stop)) / r
        self.closed_time += stop - start
        self.switch_charge += (s * voltage.integral(start, stop) - vs * (stop - start)) / r
        # i = i_vout draw where s v = V_S + R i_vout
        edges = [start] + sign_changes(voltage, s * (vs + r * self.draw), start, stop, self.step) + [stop]
        for left, right in zip(edges[:-1], edges[1:]):
            net = (s * voltage.integral(left, right) - vs * (right - left)) / r - self.draw * (right - left)
            self.tally(net)

    def account_clamped(self, current, start, stop):
        """|v| = V_S, so the bridge takes V_S i."""
        self.input_energy += self.storage * current.integral(start, stop)
        self.closed_time += stop - start
        self.switch_charge += current.integral(start, stop)
        edges = [start] + sign_changes(current, self.draw, start, stop, self.step) + [stop]
        for left, right in zip(edges[:-1], edges[1:]):
            self.tally(current.integral(left, right) - self.draw * (right - left))

    def tally(self, net):
        if net > 0:
            self.charge_in += net
        else:
            self.charge_back -= net


def efficiency(parameters, frequency, v_p, v_store, c_p=20e-9, r_p=10e6, seed=1):
    """Efficiency, reverse charge and bursts over ten cycles after five, as rectifier/measure.py takes them.

    P_in  = mean(v i), i the current into the rectifier's terminals
    P_out = V_S (mean(i_vout) - mean(i_vdd))
    i_vout = i_switch - i_vout_na, i_vdd = i_vdd_open_na or i_vdd_closed_na + q_burst_pc per closure

    closed_current_ua is the mean of i_switch over the time the switch is closed.
    """
    conditions = {"frequency": frequency, "v_p": v_p, "v_store": v_store, "c_p": c_p}
    bad = [f"{name} ({value})" for name, value in conditions.items() if not (math.isfinite(value) and value > 0)]
    if not r_p > 0:
        bad.append(f"r_p ({r_p})")
    if bad:
        raise ModelError(f"conditions must be positive and finite: {', '.join(bad)}")
    if not isinstance(parameters, Parameters):
        raise ModelError(f"parameters must be a Parameters, not {type(parameters).__name__}")

    model = Rectifier(parameters, frequency, v_p, v_store, c_p, r_p, seed)
    model.run()

    span = model.end - model.start
    power_in = model.input_energy / span
    if not power_in > 0:
        raise ModelError(f"mean input power is {power_in:.4g} W ({model.closures} closures in the window, "
                         f"V_P {v_p:g} V, storage {v_store:g} V): the switch delivers nothing")
    if not model.charge_in > model.charge_back:
        raise ModelError(f"charge into storage {model.charge_in:.4g} C is not above the charge returned "
                         f"{model.charge_back:.4g} C")
    vdd_charge = (1e-9 * parameters.i_vdd_open_na * (span - model.closed_time)
                  + 1e-9 * parameters.i_vdd_closed_na * model.closed_time
                  + 1e-12 * parameters.q_burst_pc * model.closures)
    power_out = v_store * (model.charge_in - model.charge_back - vdd_charge) / span
    return {
        "efficiency_pct": 100 * power_out / power_in,
        "reverse_charge_pct": 100 * model.charge_back / model.charge_in,
        "bursts_per_s": model.closures / span,
        "input_uw": 1e6 * power_in,
        "output_uw": 1e6 * power_out,
        # the switch's mean current while closed, which sets the drop the comparator sees in conduction
        "closed_current_ua": 1e6 * model.switch_charge / model.closed_time if model.closed_time > 0 else 0.0,
    }


def worst(candidates, frequency, v_p, v_store, **conditions):
    """Of several parameter sets measured on the same blocks (one for each leg of the bridge, say),
    the one with the lowest efficiency at the operating point, and its figures, whatever their order.

    A parameter's effect has no fixed sign: a longer turn-off delay keeps the switch closed through
    more of a burst's source current, which saves bursts, until the current reverses. So the worst
    is found by the model itself, not by taking each parameter's largest value.
    """
    candidates = list(candidates)
    if not candidates:
        raise ModelError("worst needs one or more parameter sets")
    results = [(efficiency(candidate, frequency, v_p, v_store, **conditions), candidate) for candidate in candidates]
    figures, chosen = min(results, key=lambda result: result[0]["efficiency_pct"])
    return chosen, figures


def figure_value(text):
    """The value of a figure line's right-hand side, which ngspice's meas may follow with pairs such
    as "from= 1e-3 to= 2e-3"; None when it does not parse."""
    words = text.split()
    if not words or not NUMBER.match(words[0]):
        return None
    trailer = words[1:]
    if len(trailer) % 2 or not all(key.endswith("=") and key[:-1].isidentifier() and NUMBER.match(value)
                                   for key, value in zip(trailer[::2], trailer[1::2])):
        return None
    return float(words[0])


def read_figures(path):
    """Every "name = value" line of a log, as ngspice's meas and print and the project's scripts write them.

    A figure's name is lower case, as ngspice folds it, so its own reports ("Stack = 0 bytes.")
    are passed over. NaN and infinity are returned as they are. A name given twice must give the
    same value to within the printed digits.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    figures, lines = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = figure_value(rest)
        if value is None:
            raise ModelError(f"{path}:{number}: figure {name} does not parse: {line.strip()!r}")
        if name in figures and not (value == figures[name] or math.isclose(value, figures[name],
                                                                              rel_tol=DUPLICATE_TOLERANCE)):
            raise ModelError(f"{path}:{number}: {name} = {value:g} differs from {figures[name]:g} "
                             f"on line {lines[name]}")
        if name not in figures:
            figures[name], lines[name] = value, number
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rectifier.model",
                                     description="Figures of the rectifier's behavioural model.")
    commands = parser.add_subparsers(dest="command", required=True)
    point = commands.add_parser("efficiency", help="efficiency, reverse charge and bursts at one operating point")
    point.add_argument("--figures", required=True, help="log with the parameters as name = value lines")
    point.add_argument("--frequency", type=float, required=True, help="transducer frequency in Hz")
    point.add_argument("--vp", type=float, required=True, help="V_P of the transducer in V")
    point.add_argument("--storage", type=float, required=True, help="storage voltage in V")
    point.add_argument("--cp", type=float, default=20e-9, help="C_P of the transducer in F")
    point.add_argument("--rp", type=float, default=10e6, help="R_P of the transducer in ohm")
    point.add_argument("--seed", type=int, default=1, help="seed of the noise's timing error")
    arguments = parser.parse_args(argv)

    try:
        parameters = Parameters.from_figures(read_figures(arguments.figures))
        figures = efficiency(parameters, arguments.frequency, arguments.vp, arguments.storage,
                             arguments.cp, arguments.rp, arguments.seed)
    except ModelError as error:
        print(f"model error: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
