import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad, solve_ivp

from rectifier import model
from rectifier.model import ModelError, Parameters

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
C_P = 20e-9
LOSSLESS = 1e15

IDEAL = Parameters(r_upper_ohm=0, r_lower_ohm=0, r_switch_ohm=0, v_on_mv=0, v_off_mv=0, offset_mv=0, t_on_us=0,
                   t_off_us=0, noise_uv=0, q_burst_pc=0, i_vdd_open_na=0, i_vdd_closed_na=0, i_vout_na=0)
SLOW = Parameters(r_upper_ohm=20, r_lower_ohm=13, r_switch_ohm=35, v_on_mv=28, v_off_mv=13, offset_mv=0, t_on_us=23,
                  t_off_us=20, noise_uv=0, q_burst_pc=8, i_vdd_open_na=57, i_vdd_closed_na=57, i_vout_na=16)
FAST = replace(SLOW, v_on_mv=20.5, v_off_mv=2.45, t_on_us=3.58, t_off_us=3.56, q_burst_pc=6.9, i_vdd_open_na=216,
               i_vdd_closed_na=532, i_vout_na=359)


def figures_of(parameters):
    return {name: getattr(parameters, name) for name in vars(parameters)}


# known answers

@pytest.mark.parametrize("frequency", [100.0, 1000.0])
def test_ideal_bridge_gives_the_textbook_power(frequency):
    v_p, v_s = 3.0, 2.0
    figures = model.efficiency(IDEAL, frequency, v_p, v_s, r_p=LOSSLESS)
    textbook = 4 * C_P * v_s * frequency * (v_p - v_s)
    assert 1e-6 * figures["output_uw"] == pytest.approx(textbook, rel=0.01)
    assert figures["efficiency_pct"] == pytest.approx(100, abs=1e-6)
    assert figures["reverse_charge_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["bursts_per_s"] == pytest.approx(2 * frequency)


def test_ideal_bridge_takes_an_infinite_r_p():
    finite = model.efficiency(IDEAL, 100.0, 3.0, 2.0, r_p=LOSSLESS)
    infinite = model.efficiency(IDEAL, 100.0, 3.0, 2.0, r_p=math.inf)
    assert infinite["output_uw"] == pytest.approx(finite["output_uw"], rel=1e-6)


def conduction_loss_ratio(resistance, frequency, v_p, v_s):
    """R mean(i^2) / (V_S mean(i)) with the switch carrying the source current while it conducts."""
    source = 2 * math.pi * frequency * C_P * v_p
    start = math.acos(1 - 2 * v_s / v_p)
    mean_current = source * (1 + math.cos(start)) / math.pi
    mean_square = source ** 2 * ((math.pi - start) / 2 + math.sin(2 * start) / 4) / math.pi
    return resistance * mean_square / (v_s * mean_current)


def test_switch_resistance_known_loss():
    """Zero thresholds and delays make the switch a diode: it conducts from the moment |v| reaches
    V_S until the current reverses. The open swing from -V_S to V_S puts the start of conduction at
    cos(phi_1) = 1 - 2 V_S / V_P. While R C_P is much shorter than the period, C_P stays near V_S
    and the switch carries the source current I_P sin(phi) from phi_1 to pi, so

        mean(i)   = I_P (1 + cos(phi_1)) / pi
        mean(i^2) = I_P^2 ((pi - phi_1)/2 + sin(2 phi_1)/4) / pi

    P_out = V_S mean(i) and P_in - P_out = R mean(i^2), so the efficiency is 1 / (1 + L) with
    L = R mean(i^2) / (V_S mean(i)). R is chosen for L = 1/9, that is 90 %, and twice R must give
    1 / (1 + 2/9) = 81.82 %. At 1 kHz, V_P = 3 V and V_S = 0.1 V this R is 36.7 ohm, so w R C_P is
    under 0.01 and the current's rise at the start of each conduction moves the figure by less than
    the 0.05 points allowed.
    """
    frequency, v_p, v_s = 1000.0, 3.0, 0.1
    resistance = (1 / 9) / conduction_loss_ratio(1.0, frequency, v_p, v_s)
    assert resistance == pytest.approx(36.65, abs=0.01)
    for scale, expected in ((1, 90.0), (2, 100 / (1 + 2 / 9))):
        parameters = replace(IDEAL, r_switch_ohm=scale * resistance)
        figures = model.efficiency(parameters, frequency, v_p, v_s, r_p=LOSSLESS)
        assert figures["efficiency_pct"] == pytest.approx(expected, abs=0.05)


def test_bridge_and_switch_resistances_add():
    whole = model.efficiency(replace(IDEAL, r_switch_ohm=60), 1000.0, 3.0, 0.1, r_p=LOSSLESS)
    split = model.efficiency(replace(IDEAL, r_upper_ohm=20, r_lower_ohm=10, r_switch_ohm=30), 1000.0, 3.0, 0.1,
                             r_p=LOSSLESS)
    assert split["efficiency_pct"] == pytest.approx(whole["efficiency_pct"], rel=1e-9)


def test_burst_rate_and_charge_known_answer():
    """With a 1 ohm switch (R C_P = 20 ns) and zero delays, every closure dumps C_P from
    V_S + V_on to V_S + V_off, so a burst carries C_P (V_on - V_off) = 400 pC, plus the source
    current over the few tens of ns it stays closed. The drop across the switch at the source's
    peak current is 38 uV, well under V_off = 10 mV, so the switch never stays closed.

    A half-wave of the source moves 2 C_P V_P. Of that, C_P (2 V_S + x + x') swings C_P from the
    level x above storage where the previous half-wave ended to the level x' where this one ends,
    both between V_off and V_on, so (V_on + V_off)/2 on average. At 100 Hz, V_P = 3 V and
    V_S = 2 V storage takes 2 C_P (1 V - 20 mV) a half-wave, which is 98 bursts, or 19,600 a second.
    """
    parameters = replace(IDEAL, r_switch_ohm=1, v_on_mv=30, v_off_mv=10)
    frequency, v_p, v_s = 100.0, 3.0, 2.0
    figures = model.efficiency(parameters, frequency, v_p, v_s, r_p=LOSSLESS)
    per_burst = 1e-6 * figures["output_uw"] / v_s / figures["bursts_per_s"]
    assert per_burst == pytest.approx(C_P * 20e-3, rel=0.01)
    half_wave = 2 * C_P * (v_p - v_s - 20e-3)
    assert figures["bursts_per_s"] == pytest.approx(2 * frequency * half_wave / (C_P * 20e-3), rel=0.02)


def test_turn_on_delay_raises_the_charge_per_burst():
    """During t_on the source keeps charging C_P, so the closure comes at V_on + i_P t_on / C_P."""
    short = model.efficiency(replace(IDEAL, r_switch_ohm=1, v_on_mv=30, v_off_mv=10), 100.0, 3.0, 2.0, r_p=LOSSLESS)
    late = model.efficiency(replace(IDEAL, r_switch_ohm=1, v_on_mv=30, v_off_mv=10, t_on_us=20), 100.0, 3.0, 2.0,
                            r_p=LOSSLESS)
    assert late["bursts_per_s"] < short["bursts_per_s"]
    assert late["output_uw"] / late["bursts_per_s"] > 1.2 * short["output_uw"] / short["bursts_per_s"]


def test_reverse_charge_known_answer():
    """The switch opens t_off after the current reverses at phi = pi. With phase d = w t_off, storage
    gives back C_P V_P (1 - cos d) while the switch stays closed. The open swing then starts from
    V_S at pi + d, so the next conduction starts at cos(phi_c) = 2 V_S / V_P - cos(d) and delivers
    C_P V_P (1 - cos(phi_c)) = C_P (V_P (1 + cos d) - 2 V_S). The reverse charge is the ratio,
    7.92 % for 50 us at 1 kHz, V_P = 3 V and V_S = 2 V, and zero for t_off = 0.
    """
    frequency, v_p, v_s, t_off = 1000.0, 3.0, 2.0, 50e-6
    phase = 2 * math.pi * frequency * t_off
    expected = 100 * (1 - math.cos(phase)) / (1 + math.cos(phase) - 2 * v_s / v_p)
    late = model.efficiency(replace(IDEAL, r_switch_ohm=1, t_off_us=1e6 * t_off), frequency, v_p, v_s, r_p=LOSSLESS)
    assert late["reverse_charge_pct"] == pytest.approx(expected, rel=0.01)
    prompt = model.efficiency(replace(IDEAL, r_switch_ohm=1), frequency, v_p, v_s, r_p=LOSSLESS)
    assert prompt["reverse_charge_pct"] == 0


def test_vout_draw_sets_the_reverse_charge_floor():
    """With no reverse current, the comparator's vout leg alone returns i_vout T over the window.

    The draw is netted against the switch current while the switch is closed, as the transistor
    benches net it at the storage node, so the case keeps the switch closed for a negligible time:
    bursts of a 1 ohm switch last tens of nanoseconds."""
    prompt = replace(IDEAL, r_switch_ohm=1, v_on_mv=30, v_off_mv=10, i_vout_na=16)
    figures = model.efficiency(prompt, 100.0, 3.0, 2.0, r_p=LOSSLESS)
    delivered = 1e-6 * figures["output_uw"] / 2.0 + 16e-9
    assert figures["reverse_charge_pct"] == pytest.approx(100 * 16e-9 / delivered, rel=1e-3)


def test_supply_draws_known_answer():
    """P_out falls by V_S (i_vdd + i_vout + q_burst bursts/s) when the switch is closed for a
    negligible time, which a 1 ohm switch with zero delays gives."""
    base = replace(IDEAL, r_switch_ohm=1, v_on_mv=30, v_off_mv=10)
    drawn = replace(base, q_burst_pc=8, i_vdd_open_na=57, i_vdd_closed_na=57, i_vout_na=16)
    plain = model.efficiency(base, 100.0, 3.0, 2.0, r_p=LOSSLESS)
    loaded = model.efficiency(drawn, 100.0, 3.0, 2.0, r_p=LOSSLESS)
    draw = 2.0 * (57e-9 + 16e-9 + 8e-12 * plain["bursts_per_s"])
    assert loaded["bursts_per_s"] == plain["bursts_per_s"]
    assert 1e-6 * (plain["output_uw"] - loaded["output_uw"]) == pytest.approx(draw, rel=1e-6)


def test_storage_above_the_transducer_fails():
    with pytest.raises(ModelError, match="delivers nothing"):
        model.efficiency(SLOW, 100.0, 1.9, 2.0)


# against scipy's ODE solver

def test_terminal_voltage_matches_the_ode_solver():
    omega, source, t0, v0 = 2 * math.pi * 100, 2 * math.pi * 100 * C_P * 3.0, 3.21e-3, 1.7
    for conductance, injection in ((1e-7, 0.0), (1e-7 + 1 / 68, 2.0 / 68), (0.0, 0.0)):
        wave = model.terminal_voltage(omega, source, C_P, conductance, injection, t0, v0)
        solution = solve_ivp(lambda t, v: (source * np.sin(omega * t) - conductance * v + injection) / C_P,
                             (t0, t0 + 2e-3), [v0], method="DOP853", rtol=1e-12, atol=1e-14, dense_output=True)
        times = t0 + np.array([0.1e-6, 1e-6, 5e-6, 50e-6, 0.7e-3, 2e-3])
        assert wave(times) == pytest.approx(solution.sol(times)[0], abs=1e-9)


def test_waveform_integrals_match_quadrature():
    wave = model.Waveform(2 * math.pi * 1000, 2.0, 0.3, -1.1, k=0.05, rate=1 / 1.36e-6, t0=1.000e-3)
    for start, stop in ((1.000e-3, 1.004e-3), (1.002e-3, 1.9e-3)):
        points = [wave.t0 + 1.36e-6 * n for n in range(1, 6) if start < wave.t0 + 1.36e-6 * n < stop]
        plain, _ = quad(wave.at, start, stop, epsabs=1e-16, epsrel=1e-12, points=points or None, limit=200)
        square, _ = quad(lambda t: wave.at(t) ** 2, start, stop, epsabs=1e-16, epsrel=1e-12,
                         points=points or None, limit=200)
        assert wave.integral(start, stop) == pytest.approx(plain, rel=1e-9)
        assert wave.square_integral(start, stop) == pytest.approx(square, rel=1e-9)


def reference(parameters, frequency, v_p, v_s, c_p=C_P, r_p=10e6):
    """The same circuit and comparator, stepped by solve_ivp from one event to the next, with the
    input power and the charge through the switch integrated alongside v. It needs R > 0, no noise
    and no supply draw."""
    omega = 2 * math.pi * frequency
    source = omega * c_p * v_p
    resistance = parameters.r_upper_ohm + parameters.r_lower_ohm + parameters.r_switch_ohm
    v_on = 1e-3 * (parameters.v_on_mv + parameters.offset_mv)
    v_off = 1e-3 * (parameters.v_off_mv + parameters.offset_mv)
    start, end = 5 / frequency, 15 / frequency

    def rates(t, y, closed, polarity, inside):
        current = (polarity * y[0] - v_s) / resistance if closed else 0.0
        return [(source * math.sin(omega * t) - y[0] / r_p - polarity * current) / c_p,
                inside * abs(y[0]) * current, inside * max(current, 0.0), inside * max(-current, 0.0)]

    t, y = 0.0, np.zeros(4)
    closed, polarity, due, closures, forward = False, 1.0, None, 0, True
    while t < end:
        stop = end if due is None else min(due, end)
        if t < start < stop:
            stop = start
        if closed:
            def sensed(time, state, *_):
                return parameters.r_switch_ohm * (polarity * state[0] - v_s) / resistance - v_off
        else:
            def sensed(time, state, *_):
                return abs(state[0]) - v_s - v_on
        # before a decision the sensed voltage leaves its state's side of the threshold, after it comes back
        rising = closed == (due is not None)

        def event(time, state, *_):
            return sensed(time, state) if rising else -sensed(time, state)

        # a reversal of the current ends a step too, so that no step holds the kink of the charge back
        def reverses(time, state, *_):
            return polarity * state[0] - v_s if closed else 1.0

        event.terminal, event.direction = True, 1
        reverses.terminal, reverses.direction = True, -1 if forward else 1
        solution = solve_ivp(rates, (t, stop), y, method="DOP853", rtol=1e-11, atol=1e-14,
                             max_step=1 / (200 * frequency), events=[event, reverses],
                             args=(closed, polarity, float(t >= start)))
        if solution.status == 1:
            found = 0 if solution.t_events[0].size else 1
            t, y = solution.t_events[found][0], solution.y_events[found][0]
            if found == 1:
                forward = not forward
                continue
            if due is None:
                due = t + 1e-6 * (parameters.t_off_us if closed else parameters.t_on_us)
                polarity = polarity if closed else math.copysign(1.0, y[0])
            else:
                due = None
            continue
        t, y = stop, solution.y[:, -1]
        if due is not None and t >= due:
            closed, due = not closed, None
            closures += closed and start <= t < end
            forward = polarity * y[0] > v_s
    span = end - start
    return {"input_uw": 1e6 * y[1] / span, "output_uw": 1e6 * v_s * (y[2] - y[3]) / span,
            "reverse_charge_pct": 100 * y[3] / y[2], "bursts_per_s": closures / span}


@pytest.mark.parametrize("frequency, parameters", [
    (1000.0, replace(FAST, t_off_us=30)),
    (1000.0, replace(FAST, t_off_us=60)),
    (100.0, SLOW),
])
def test_model_matches_the_ode_solver(frequency, parameters):
    quiet = replace(parameters, q_burst_pc=0, i_vdd_open_na=0, i_vdd_closed_na=0, i_vout_na=0)
    figures = model.efficiency(quiet, frequency, 3.0, 2.0)
    expected = reference(quiet, frequency, 3.0, 2.0)
    assert figures["bursts_per_s"] == expected["bursts_per_s"]
    for name in ("input_uw", "output_uw"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-6)
    # the two split the charge between forward and back within about 1e-5 points in each case
    # run (70 fC of 0.8 uC), which is under 1e-7 of the charge delivered
    assert figures["reverse_charge_pct"] == pytest.approx(expected["reverse_charge_pct"], rel=1e-4, abs=1e-4)


def test_slow_mode_bursts_through_most_of_the_conduction():
    """At 100 Hz and V_P = 3 V the source's peak current, 37.7 uA, puts 1.3 mV across the 35 ohm
    switch, a tenth of V_off, so every closure ends after t_off: a burst. Each carries about
    C_P (V_on + I_P t_on / C_P) + I_P t_off, under 2 nC, of the 40 nC that a half-wave moves,
    so there are more than 20 bursts a half-wave."""
    figures = model.efficiency(SLOW, 100.0, 3.0, 2.0)
    assert figures["bursts_per_s"] > 20 * 200
    assert 90 < figures["efficiency_pct"] < 100


# order of thresholds, delays and lines

def test_thresholds_in_either_order():
    model.efficiency(SLOW, 100.0, 3.0, 2.0)
    with pytest.raises(ModelError, match=r"v_off_mv \(28\) is above v_on_mv \(13\)"):
        replace(SLOW, v_on_mv=13, v_off_mv=28)


def test_worst_of_two_legs_in_either_order():
    """The bench measures the bridge with each terminal high; the model picks the leg that costs more."""
    left = replace(SLOW, r_upper_ohm=22, r_lower_ohm=12)
    right = replace(SLOW, r_upper_ohm=19, r_lower_ohm=18)
    chosen, figures = model.worst([left, right], 100.0, 3.0, 2.0)
    assert model.worst([right, left], 100.0, 3.0, 2.0) == (chosen, figures)
    assert chosen == right
    assert figures == model.efficiency(right, 100.0, 3.0, 2.0)
    assert figures["efficiency_pct"] < model.efficiency(left, 100.0, 3.0, 2.0)["efficiency_pct"]
    with pytest.raises(ModelError, match="one or more parameter sets"):
        model.worst([], 100.0, 3.0, 2.0)


def test_longer_turn_off_delay_can_raise_the_efficiency():
    """In bursts the switch carries the source current for t_off after each dump, so a longer delay
    means fewer bursts, and a worst cannot be taken parameter by parameter."""
    short = model.efficiency(replace(SLOW, t_off_us=18), 100.0, 3.0, 2.0)
    long = model.efficiency(replace(SLOW, t_off_us=21), 100.0, 3.0, 2.0)
    assert long["bursts_per_s"] < short["bursts_per_s"]
    assert long["efficiency_pct"] > short["efficiency_pct"]


def test_equal_thresholds_are_allowed():
    figures = model.efficiency(replace(SLOW, v_on_mv=13, v_off_mv=13), 100.0, 3.0, 2.0)
    assert figures["bursts_per_s"] > 0


def test_offset_adds_to_both_thresholds():
    shifted = model.efficiency(replace(SLOW, v_on_mv=23, v_off_mv=8, offset_mv=5), 100.0, 3.0, 2.0)
    assert shifted == model.efficiency(SLOW, 100.0, 3.0, 2.0)
    negative = model.efficiency(replace(SLOW, v_on_mv=33, v_off_mv=18, offset_mv=-5), 100.0, 3.0, 2.0)
    assert negative == shifted


@pytest.mark.parametrize("name", ["t_on_us", "t_off_us"])
def test_negative_delays_fail(name):
    with pytest.raises(ModelError, match=rf"negative: {name} \(-1\)"):
        replace(SLOW, **{name: -1})


def test_repeated_figure_in_either_order(tmp_path):
    for first, second in (("1.5", "2.5"), ("2.5", "1.5")):
        path = tmp_path / "repeated.log"
        path.write_text(f"v_on_mv = {first}\nv_off_mv = 1\nv_on_mv = {second}\n")
        with pytest.raises(ModelError, match=r"repeated.log:3: v_on_mv"):
            model.read_figures(path)
    for first, second in (("2.800000e+01", "2.8000000000e+01"), ("2.8000000000e+01", "2.800000e+01")):
        path.write_text(f"v_on_mv = {first}\nv_on_mv = {second}\n")
        assert model.read_figures(path) == {"v_on_mv": 28.0}


# parameters and figure files

def test_figures_file_gives_every_parameter():
    figures = model.read_figures(CASES / "model_figures.log")
    parameters = Parameters.from_figures(figures)
    assert parameters == replace(SLOW, noise_uv=120)
    assert figures["slow_idle_closed"] == pytest.approx(5.7e-8)


def test_missing_and_non_finite_parameters_are_named():
    figures = figures_of(SLOW)
    del figures["t_on_us"], figures["q_burst_pc"]
    figures["noise_uv"] = math.nan
    figures["i_vout_na"] = math.inf
    figures["r_lower_ohm"] = -2.0
    with pytest.raises(ModelError) as raised:
        Parameters.from_figures(figures)
    message = str(raised.value)
    for name in ("missing t_on_us, q_burst_pc", "noise_uv (nan)", "i_vout_na (inf)", "negative: r_lower_ohm (-2)"):
        assert name in message


def test_incomplete_figures_file_names_what_is_missing():
    with pytest.raises(ModelError, match=r"missing noise_uv, q_burst_pc; not finite: i_vout_na \(nan\)"):
        Parameters.from_figures(model.read_figures(CASES / "model_incomplete.log"))


def test_text_parameter_is_named():
    figures = figures_of(SLOW)
    figures["v_on_mv"] = "high"
    with pytest.raises(ModelError, match=r"not a number: v_on_mv \('high'\)"):
        Parameters.from_figures(figures)


def test_unparsable_figure_line_fails():
    with pytest.raises(ModelError, match=r"model_garbled.log:29: figure t_off_us does not parse"):
        model.read_figures(CASES / "model_garbled.log")


@pytest.mark.parametrize("line", ["v_on_mv = 28 mV", "v_on_mv =", "v_on_mv = 2.8e+01 from= x"])
def test_figure_line_with_extra_words_fails(tmp_path, line):
    path = tmp_path / "figures.log"
    path.write_text(line + "\n")
    with pytest.raises(ModelError, match="does not parse"):
        model.read_figures(path)


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(ModelError, match="absent.log"):
        model.read_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("name, value", [("frequency", 0.0), ("v_p", math.nan), ("v_store", -2.0), ("c_p", 0.0),
                                         ("r_p", 0.0)])
def test_bad_conditions_fail(name, value):
    conditions = {"frequency": 100.0, "v_p": 3.0, "v_store": 2.0, "c_p": C_P, "r_p": 10e6, name: value}
    with pytest.raises(ModelError, match=name):
        model.efficiency(SLOW, **conditions)


# noise

def test_noise_with_a_fixed_seed_repeats():
    noisy = replace(SLOW, noise_uv=300)
    first = model.efficiency(noisy, 100.0, 3.0, 2.0, seed=7)
    assert model.efficiency(noisy, 100.0, 3.0, 2.0, seed=7) == first
    assert model.efficiency(noisy, 100.0, 3.0, 2.0, seed=8) != first


def test_zero_noise_equals_no_noise_term():
    quiet = model.efficiency(SLOW, 1000.0, 3.0, 2.0, seed=1)
    assert model.efficiency(SLOW, 1000.0, 3.0, 2.0, seed=2) == quiet
    faint = model.efficiency(replace(SLOW, noise_uv=1e-9), 1000.0, 3.0, 2.0, seed=1)
    for name, value in quiet.items():
        assert faint[name] == pytest.approx(value, rel=1e-9, abs=1e-12)


def test_noise_without_switch_resistance_fails():
    """With no switch resistance and V_off = 0 the sensed drop is zero throughout the closure, so
    its noise has no slew to turn into timing error."""
    with pytest.raises(ModelError, match="no slew"):
        model.efficiency(replace(SLOW, r_switch_ohm=0, v_off_mv=0, noise_uv=100), 1000.0, 3.0, 2.0)


# command line

def test_command_prints_the_figures(capsys):
    arguments = ["efficiency", "--figures", str(CASES / "model_figures.log"), "--frequency", "100", "--vp", "3.0",
                 "--storage", "2.0"]
    assert model.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(model.FIGURES)
    expected = model.efficiency(replace(SLOW, noise_uv=120), 100.0, 3.0, 2.0)
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(expected[name], rel=1e-5)


def test_command_fails_on_a_garbled_file():
    done = subprocess.run([sys.executable, "-m", "rectifier.model", "efficiency", "--figures",
                           str(CASES / "model_garbled.log"), "--frequency", "100", "--vp", "3", "--storage", "2"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "model error:" in done.stderr and "t_off_us" in done.stderr
