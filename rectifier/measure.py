"""Efficiency, reverse charge and diode drop of the rectifier from the waveforms a bench writes."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SETTLE_CYCLES = 5
WINDOW_CYCLES = 10


class MeasureError(Exception):
    """A waveform that cannot give a trustworthy figure."""


def read_waves(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite sample")

    columns = {name: table[:, header.index(name)] for name in header}
    time = columns[header[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    columns["time"] = time
    return columns


def window(time, frequency, settle=SETTLE_CYCLES, cycles=WINDOW_CYCLES):
    """Start and end of the window of cycles after the settling ones (ten after five by default)."""
    start = settle / frequency
    end = (settle + cycles) / frequency
    if time[0] > start or time[-1] < end * (1 - 1e-9):
        raise MeasureError(
            f"waveform covers {time[0]:.6g} s to {time[-1]:.6g} s, the window needs {start:.6g} s to {end:.6g} s")
    return start, end


def clip(time, values, start, end):
    """Samples inside [start, end], with the ends interpolated."""
    inside = (time > start) & (time < end)
    clipped_time = np.concatenate(([start], time[inside], [end]))
    clipped = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return clipped_time, clipped


def integral(time, values, start, end):
    clipped_time, clipped = clip(time, values, start, end)
    return float(np.sum(0.5 * (clipped[1:] + clipped[:-1]) * np.diff(clipped_time)))


def mean(time, values, start, end):
    return integral(time, values, start, end) / (end - start)


def positive_integral(time, values, start, end):
    """Integral of max(values, 0), with zero crossings placed by interpolation."""
    clipped_time, clipped = clip(time, values, start, end)
    total = 0.0
    for left, right, t_left, t_right in zip(clipped[:-1], clipped[1:], clipped_time[:-1], clipped_time[1:]):
        step = t_right - t_left
        if left >= 0 and right >= 0:
            total += 0.5 * (left + right) * step
        elif left > 0 or right > 0:
            high = max(left, right)
            total += 0.5 * high * step * high / (abs(left) + abs(right))
    return total


def crossings(time, values, level, start, end, rising=True):
    """Times at which values pass through level, upward or downward, inside the window."""
    above = values >= level
    index = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for i in index:
        fraction = (level - values[i]) / (values[i + 1] - values[i])
        crossing = time[i] + fraction * (time[i + 1] - time[i])
        if start <= crossing < end:
            edges.append(crossing)
    return np.array(edges)


def delays(edges, opposite, drop_crossings):
    """Time from the last threshold crossing to each edge, searched back to the previous opposite edge.

    Returns the delays and the number of edges that had no crossing in that stretch.
    """
    found, missing = [], 0
    for edge in edges:
        before = opposite[opposite < edge]
        since = before[-1] if len(before) else -np.inf
        candidates = drop_crossings[(drop_crossings > since) & (drop_crossings <= edge)]
        if len(candidates):
            found.append(edge - candidates[-1])
        else:
            missing += 1
    return np.array(found), missing


def idle_current(time, current, is_idle):
    """Mean of current over the stretches where is_idle holds at both ends of a step."""
    both = is_idle[:-1] & is_idle[1:]
    steps = np.diff(time)[both]
    if not np.sum(steps) > 0:
        raise MeasureError("no idle stretch in the window, so the vdd charge per burst has no baseline")
    return float(np.sum(0.5 * (current[:-1] + current[1:])[both] * steps) / np.sum(steps)), float(np.sum(steps))


def threshold_at(designed_mv, temperature):
    """A current-ratio threshold scales with absolute temperature."""
    return 1e-3 * designed_mv * (temperature + 273.15) / 300.15


def efficiency(waves, frequency, settle=SETTLE_CYCLES, cycles=WINDOW_CYCLES):
    """Power conversion efficiency and reverse charge over the window.

    P_in  = mean(v_inp i_inp + v_inn i_inn)
    P_out = mean(v_store (i_vout - i_vdd))
    """
    time = waves["time"]
    start, end = window(time, frequency, settle, cycles)

    power_in = mean(time, waves["inp"] * waves["i_inp"] + waves["inn"] * waves["i_inn"], start, end)
    if not power_in > 0:
        raise MeasureError(f"mean input power is {power_in:.4g} W: the terminal currents flow the wrong way")
    power_out = mean(time, waves["store"] * (waves["i_vout"] - waves["i_vdd"]), start, end)

    charge_in = positive_integral(time, waves["i_vout"], start, end)
    charge_back = positive_integral(time, -waves["i_vout"], start, end)
    if not charge_in > charge_back:
        raise MeasureError(
            f"charge into storage {charge_in:.4g} C is not above the charge returned {charge_back:.4g} C: "
            "the output current flows the wrong way")

    return {
        "efficiency_pct": 100 * power_out / power_in,
        "reverse_charge_pct": 100 * charge_back / charge_in,
        "input_uw": 1e6 * power_in,
        "output_uw": 1e6 * power_out,
    }


def zero_delays(openings, closings, zeros):
    """Time from the drop's fall through zero to each opening of the switch.

    The drop vrect - store falls through zero where the switch current would reverse. An opening
    after such a fall since the previous closing is late by the time since the last of them
    (positive); an opening before any fall is early by the time to the first fall before the
    next closing (negative). An opening with neither reclosed while the current still flowed
    forward, which is a burst, not a turn-off. Returns the delays, the timed openings and the
    number of burst openings.
    """
    found, timed, bursts = [], [], 0
    for edge in openings:
        before = closings[closings < edge]
        since = before[-1] if len(before) else -np.inf
        after = closings[closings > edge]
        until = after[0] if len(after) else np.inf
        late = zeros[(zeros > since) & (zeros <= edge)]
        early = zeros[(zeros > edge) & (zeros < until)]
        if len(late):
            found.append(edge - late[-1])
        elif len(early):
            found.append(edge - early[0])
        else:
            bursts += 1
            continue
        timed.append(edge)
    return np.array(found), np.array(timed), bursts


def switching(waves, frequency, vdd, turn_on, turn_off, turn_off_from="threshold", designed_off=None,
              settle=50e-6, idle_drop=-0.05):
    """Bursts, delays, vdd charge per burst and the peaks that bound device stress.

    A burst begins where the switch's gate falls through half of vdd. The turn-on delay runs
    from the last rise of vrect - store through turn_on before that edge. The turn-off delay runs
    to the gate's rise through half of vdd: with turn_off_from "threshold" from the last fall of
    vrect - store through turn_off before it (slow mode, whose switch opens while the current
    still flows), with "zero" from the drop's fall through zero, where the switch current would
    reverse (fast mode; see zero_delays). A timed delay with no edge to time fails the
    measurement. The drop at each opening, less the designed turn-off threshold (designed_off,
    the threshold scaled with absolute temperature), tells how far the comparator's trip sits from
    the design.

    The charge per burst is the vdd charge of the window less the steady draw of each state. The
    open state's draw is taken while the switch is open, vrect is below storage by more than
    -idle_drop and no gate edge came in the previous settle seconds, the closed state's while the
    switch has been closed for settle seconds and stays closed for settle seconds more, so that
    neither edge's draw counts as steady. Where no closure lasts that long the closed time is
    charged at the open state's draw, so all of the extra draw counts towards the bursts. The
    closed state's draw varies with the drop, so with few bursts the figure is only good to about
    a pC either way.
    """
    if turn_off_from not in ("threshold", "zero"):
        raise MeasureError(f"turn-off timed from {turn_off_from!r}: it is 'threshold' or 'zero'")
    designed_off = turn_off if designed_off is None else designed_off
    time = waves["time"]
    start, end = window(time, frequency)
    gate = waves["gate"]
    drop = waves["vrect"] - waves["store"]
    closing = crossings(time, gate, vdd / 2, start, end, rising=False)
    opening = crossings(time, gate, vdd / 2, start, end, rising=True)
    inside = (time >= start) & (time <= end)
    higher = np.maximum(waves["vrect"], waves["store"])
    figures = {
        "bursts_per_s": len(closing) / (end - start),
        "peak_terminal_v": float(np.max(np.abs(waves["inp"] - waves["inn"])[inside])),
        "peak_vrect_v": float(np.max(waves["vrect"][inside])),
        "peak_switch_ma": 1e3 * float(np.max(waves["i_vout"][inside])),
        "well_above_mv": 1e3 * float(np.max((waves["well"] - higher)[inside])),
        "well_below_mv": 1e3 * float(np.max((higher - waves["well"])[inside])),
    }
    if not len(closing) or not len(opening):
        raise MeasureError(f"the switch closed {len(closing)} and opened {len(opening)} times in the window, "
                           "so the delays and the charge per burst have no edge to time")

    all_edges = np.sort(np.concatenate((crossings(time, gate, vdd / 2, 0, end, rising=False),
                                        crossings(time, gate, vdd / 2, 0, end, rising=True))))
    last_edge = all_edges[np.clip(np.searchsorted(all_edges, time, side="right") - 1, 0, None)]
    last_edge = np.where(np.searchsorted(all_edges, time, side="right") > 0, last_edge, -np.inf)
    since_edge = time - last_edge
    after = np.searchsorted(all_edges, time, side="right")
    next_edge = np.where(after < len(all_edges), all_edges[np.clip(after, 0, len(all_edges) - 1)], np.inf)
    until_edge = next_edge - time
    open_idle, _ = idle_current(time, waves["i_vdd"],
                                inside & (gate > vdd / 2) & (drop < idle_drop) & (since_edge > settle))
    is_closed = gate <= vdd / 2
    closed_time = integral(time, is_closed.astype(float), start, end)
    is_settled_closed = inside & is_closed & (since_edge > settle) & (until_edge > settle)
    closed_idle = open_idle
    if np.any(is_settled_closed[:-1] & is_settled_closed[1:]):
        closed_idle, _ = idle_current(time, waves["i_vdd"], is_settled_closed)
        figures["closed_vdd_na"] = 1e9 * closed_idle
    charge = (integral(time, waves["i_vdd"], start, end)
              - open_idle * (end - start - closed_time) - closed_idle * closed_time)

    rises = crossings(time, drop, turn_on, 0, end, rising=True)
    falls = crossings(time, drop, turn_off, 0, end, rising=False)
    gate_falls = crossings(time, gate, vdd / 2, 0, end, rising=False)
    gate_rises = crossings(time, gate, vdd / 2, 0, end, rising=True)
    on_delays, on_missing = delays(closing, gate_rises, rises)
    threshold_off, threshold_missing = delays(opening, gate_falls, falls)

    figures.update({
        "vdd_charge_per_burst_pc": 1e12 * charge / len(closing),
        "open_vdd_na": 1e9 * open_idle,
        "closure_drop_mv": 1e3 * float(np.max(np.interp(closing, time, drop))),
        "closures_before_turn_on": float(on_missing),
    })
    if turn_off_from == "zero":
        zeros = crossings(time, drop, 0.0, 0, end, rising=False)
        off_delays, timed, bursts = zero_delays(opening, gate_falls, zeros)
        figures["openings_before_reversal"] = float(bursts)
        # the delay from the designed threshold, as the benches timed it before, printed beside the new one
        if len(threshold_off):
            figures["turn_off_threshold_delay_us"] = 1e6 * float(np.median(threshold_off))
        figures["openings_before_turn_off"] = float(threshold_missing)
    else:
        off_delays, timed = threshold_off, opening
        figures["openings_before_turn_off"] = float(threshold_missing)
    for name, found in (("turn_on", on_delays), ("turn_off", off_delays)):
        if not len(found):
            edge = "vrect - store crossing the designed turn-on threshold" if name == "turn_on" else (
                "a fall of vrect - store through zero" if turn_off_from == "zero"
                else "vrect - store crossing the designed turn-off threshold")
            raise MeasureError(f"no {name.replace('_', '-')} delay: no gate edge in the window follows or precedes {edge}")
        figures[f"{name}_delay_us"] = 1e6 * float(np.median(found))
        figures[f"{name}_delay_max_us"] = 1e6 * float(np.max(found))
    trip = 1e3 * np.interp(timed, time, drop)
    figures["turn_off_trip_mv"] = float(np.median(trip))
    figures["turn_off_trip_from_designed_mv"] = float(np.median(trip)) - 1e3 * designed_off
    return figures


def pulses(time, signal, level, start, end):
    """Rising and falling edges of each pulse of signal above level that rises inside the window."""
    rises = crossings(time, signal, level, 0, time[-1], rising=True)
    falls = crossings(time, signal, level, 0, time[-1], rising=False)
    pairs = []
    for rise in rises[(rises >= start) & (rises < end)]:
        after = falls[falls > rise]
        if not len(after):
            raise MeasureError(f"the short that rises at {1e6 * rise:.6g} us never ends")
        pairs.append((rise, after[0]))
    return pairs


def switch_only(waves, frequency, vdd, amplitude_ratio, capacitance, detector, settle, cycles):
    """Output power against the ideal full bridge, and the shorts that earn it.

    ratio = P_out / (4 C_P f V_S (V_P - V_S)), with V_S the mean storage over the window and
    V_P = amplitude_ratio vdd. Each short is timed on `short` through vdd / 2; its current is the
    larger terminal current while it is high and for a microsecond after, when the legs' gate is still
    falling. The detector's delay runs from vrect - store falling through -detector (the designed
    threshold at the corner's temperature) to the short's rise.
    """
    figures = efficiency(waves, frequency, settle, cycles)
    time = waves["time"]
    start, end = window(time, frequency, settle, cycles)
    storage = mean(time, waves["store"], start, end)
    amplitude = amplitude_ratio * vdd
    ideal = 4 * capacitance * frequency * storage * (amplitude - storage)
    if not ideal > 0:
        raise MeasureError(f"V_P {amplitude:.4g} V is not above the storage {storage:.4g} V")
    figures["power_ratio"] = 1e-6 * figures["output_uw"] / ideal
    figures["ideal_bridge_uw"] = 1e6 * ideal

    gate = waves["gate"]
    closings = crossings(time, gate, vdd / 2, start, end, rising=False)
    shorts = pulses(time, waves["short"], vdd / 2, start, end)
    figures["bursts_per_s"] = len(closings) / (end - start)
    figures["shorts_per_s"] = len(shorts) / (end - start)
    if not shorts:
        # The power figures stand without a short (a run that never shorts is a plain bridge, ratio near 1);
        # the short's own figures do not exist, so their rows get no value and fail.
        return figures
    terminal = np.abs(waves["inp"] - waves["inn"])
    current = np.maximum(np.abs(waves["i_inp"]), np.abs(waves["i_inn"]))
    falls = crossings(time, waves["vrect"] - waves["store"], -detector, 0, end, rising=False)
    lengths, residuals, peaks, levels, lows, detector_delays = [], [], [], [], [], []
    overlap = 0.0
    for rise, fall in shorts:
        lengths.append(fall - rise)
        residuals.append(float(np.interp(fall, time, terminal)) / float(np.interp(fall, time, waves["store"])))
        during = (time >= rise) & (time <= fall + 1e-6)
        peaks.append(float(np.max(current[during])))
        levels.append(float(np.max(waves["level"][during])))
        lows.append(float(np.min(np.minimum(waves["inp"], waves["inn"])[during])))
        overlap += integral(time, (gate < vdd / 2).astype(float), rise, fall)
        before = falls[falls <= rise]
        if len(before):
            detector_delays.append(rise - before[-1])
    if not detector_delays:
        raise MeasureError("no short follows a fall of vrect below storage by the detector's threshold")
    figures.update({
        "t_short_us": 1e6 * float(np.median(lengths)),
        "t_short_max_us": 1e6 * float(np.max(lengths)),
        "residual_pct": 100 * float(np.max(residuals)),
        "peak_short_ma": 1e3 * float(np.max(peaks)),
        "leg_gate_source_v": float(np.max(levels)),
        "far_terminal_min_v": float(np.min(lows)),
        "detector_delay_us": 1e6 * float(np.median(detector_delays)),
        "detector_delay_max_us": 1e6 * float(np.max(detector_delays)),
        "overlap_us": 1e6 * overlap,
    })
    return figures


def diode_drop(voltage, current, at):
    """Drop of a diode at current `at`, read off its conducting samples."""
    conducting = current > 0
    if not np.any(conducting):
        raise MeasureError("the diode never conducts")
    order = np.argsort(current[conducting])
    sorted_current = current[conducting][order]
    sorted_voltage = voltage[conducting][order]
    if not sorted_current[0] <= at <= sorted_current[-1]:
        raise MeasureError(f"{at:.4g} A lies outside the conducted range {sorted_current[0]:.4g} to {sorted_current[-1]:.4g} A")
    return float(np.interp(at, sorted_current, sorted_voltage))


def passive_bridge(waves, frequency, amplitude, capacitance):
    """Passive bridge power against P = 4 C_P V_RECT f (V_P - V_RECT - 2 V_d).

    2 V_d is one lower and one upper diode, each at its mean current over the window,
    which is half the bridge's mean output current.
    """
    time = waves["time"]
    start, end = window(time, frequency)
    inside = (time >= start) & (time <= end)

    v_rect = mean(time, waves["store"], start, end)
    output_current = mean(time, waves["i_vout"], start, end)
    if not output_current > 0:
        raise MeasureError(f"mean output current is {output_current:.4g} A: the bridge delivers nothing")
    power = mean(time, waves["store"] * waves["i_vout"], start, end)
    diode_current = output_current / 2

    # inp half-wave: the upper inp diode and the lower inn diode carry i_inp
    current = waves["i_inp"][inside]
    lower = diode_drop(-waves["inn"][inside], current, diode_current)
    upper = diode_drop((waves["inp"] - waves["vrect"])[inside], current, diode_current)

    formula = 4 * capacitance * v_rect * frequency * (amplitude - v_rect - lower - upper)
    if not formula > 0:
        raise MeasureError(f"formula power {formula:.4g} W is not positive")
    return {
        "error_pct": 100 * abs(power - formula) / formula,
        "power_uw": 1e6 * power,
        "formula_uw": 1e6 * formula,
        "lower_drop_mv": 1e3 * lower,
        "upper_drop_mv": 1e3 * upper,
        "diode_current_ua": 1e6 * diode_current,
    }


def settle_time(time, current, ready, reference, ramp_end, vdd, band=0.1):
    """Time from the end of a supply ramp until the current stays within band of the
    conducting reference and ready is high; zero when both already hold at the ramp's end."""
    if not reference > 0:
        raise MeasureError(f"reference current {reference:.4g} A is not a conducting loop's")
    if time[-1] <= ramp_end:
        raise MeasureError(f"waveform ends at {time[-1]:.6g} s, before the ramp ends at {ramp_end:.6g} s")
    after = time >= ramp_end
    outside = np.abs(current / reference - 1) > band
    low = ready < vdd / 2
    if outside[-1]:
        raise MeasureError(
            f"current ends at {current[-1]:.4g} A, outside {100 * band:g}% of the conducting {reference:.4g} A")
    if low[-1]:
        raise MeasureError("ready is low at the end of the run")
    late = np.nonzero((outside | low) & after)[0]
    if len(late) == 0:
        return 0.0
    return float(time[late[-1] + 1] - ramp_end)


def bias_start(waves, vdd, fast_ramp=10e-3, slow_ramp=1.0, average=1e-3):
    """Settle times after the 10 ms and 1 s storage ramps, against the forced reference copy."""
    if not vdd > 0:
        raise MeasureError(f"storage voltage {vdd} is not a corner's")
    time = waves["time"]
    last = time >= time[-1] - average
    if not np.all(waves["ready_reference"][last] > vdd / 2):
        raise MeasureError("the forced reference copy ends with ready low")
    reference = float(np.mean(waves["i_reference"][last]))
    fast = settle_time(time, waves["i_fast"], waves["ready_fast"], reference, fast_ramp, vdd)
    slow = settle_time(time, waves["i_slow"], waves["ready_slow"], reference, slow_ramp, vdd)
    return {
        "settle_ms": 1e3 * max(fast, slow),
        "settle_fast_ramp_ms": 1e3 * fast,
        "settle_slow_ramp_ms": 1e3 * slow,
        "reference_na": 1e9 * reference,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["efficiency", "switch_only", "passive_bridge", "bias_start"])
    parser.add_argument("--frequency", type=float, help="transducer frequency, efficiency and passive bridge")
    parser.add_argument("--amplitude", type=float, help="V_P of the transducer, passive bridge only")
    parser.add_argument("--capacitance", type=float, default=20e-9, help="C_P of the transducer")
    parser.add_argument("--turn-on-mv", type=float, default=28.0, help="designed turn-on threshold at 27 C")
    parser.add_argument("--turn-off-mv", type=float, default=13.0, help="designed turn-off threshold at 27 C")
    parser.add_argument("--turn-off-from", choices=["threshold", "zero"], default="threshold",
                        help="time the turn-off from the designed threshold (slow mode) or from the drop's zero "
                             "crossing (fast mode)")
    parser.add_argument("--temperature", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")),
                        help="corner temperature in C, from SIGNOFF_TEMP by default")
    parser.add_argument("--amplitude-ratio", type=float, default=1.5, help="V_P over storage, switch-only mode")
    parser.add_argument("--detector-mv", type=float, default=46.0, help="designed detector threshold at 27 C")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES, help="cycles before the window")
    parser.add_argument("--window-cycles", type=int, default=WINDOW_CYCLES, help="cycles in the window")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt"))
    arguments = parser.parse_args(argv)

    try:
        if arguments.kind != "bias_start" and not (arguments.frequency or 0) > 0:
            raise MeasureError(f"{arguments.kind} needs a positive --frequency")
        if arguments.kind == "efficiency":
            if not math.isfinite(arguments.temperature):
                raise MeasureError("no corner temperature: set SIGNOFF_TEMP or pass --temperature")
            names = ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn", "vrect", "gate", "well"]
            waves = read_waves(arguments.file, names)
            vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(np.median(waves["store"]))
            figures = efficiency(waves, arguments.frequency)
            figures.update(switching(waves, arguments.frequency, vdd,
                                     threshold_at(arguments.turn_on_mv, arguments.temperature),
                                     threshold_at(arguments.turn_off_mv, arguments.temperature),
                                     turn_off_from=arguments.turn_off_from))
        elif arguments.kind == "switch_only":
            if not math.isfinite(arguments.temperature):
                raise MeasureError("no corner temperature: set SIGNOFF_TEMP or pass --temperature")
            if "SIGNOFF_VDD" not in os.environ:
                raise MeasureError("no corner storage voltage: SIGNOFF_VDD is not set")
            names = ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn", "vrect", "gate", "short", "level"]
            waves = read_waves(arguments.file, names)
            figures = switch_only(waves, arguments.frequency, float(os.environ["SIGNOFF_VDD"]),
                                  arguments.amplitude_ratio, arguments.capacitance,
                                  threshold_at(arguments.detector_mv, arguments.temperature),
                                  arguments.settle_cycles, arguments.window_cycles)
        elif arguments.kind == "bias_start":
            names = ["i_reference", "i_fast", "i_slow", "ready_reference", "ready_fast", "ready_slow"]
            figures = bias_start(read_waves(arguments.file, names), float(os.environ.get("SIGNOFF_VDD", "nan")))
        else:
            if arguments.amplitude is None:
                raise MeasureError("the passive bridge needs --amplitude")
            names = ["store", "i_vout", "inp", "inn", "i_inp", "vrect"]
            waves = read_waves(arguments.file, names)
            figures = passive_bridge(waves, arguments.frequency, arguments.amplitude, arguments.capacitance)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    if arguments.kind == "switch_only" and not figures["shorts_per_s"]:
        print("measure note: no short rose in the window, so only the power figures are printed", file=sys.stderr)

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure error: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
