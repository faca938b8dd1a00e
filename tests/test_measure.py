import math
from pathlib import Path

import numpy as np
import pytest

from rectifier import measure
from rectifier.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NAMES = ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn", "vrect", "gate", "well"]
FREQUENCY = 100.0


def sine_into_resistor(cycles=15, points=4000, amplitude=1e-3, resistance=3183.0, storage=2.0, draw=1e-6):
    """A sine current through a known resistor, its full-wave rectified copy into a known source."""
    time = np.linspace(0, cycles / FREQUENCY, cycles * points + 1)
    current = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    return {
        "time": time,
        "inp": resistance * current / 2,
        "inn": -resistance * current / 2,
        "i_inp": current,
        "i_inn": -current,
        "store": np.full_like(time, storage),
        "i_vout": np.abs(current),
        "i_vdd": np.full_like(time, draw),
        "vrect": np.full_like(time, storage),
        "gate": np.full_like(time, storage),
        "well": np.full_like(time, storage),
    }


def write(path, waves):
    columns = ["time"] + NAMES
    table = np.column_stack([waves[name] for name in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in table) + "\n")


def test_sine_into_resistor_and_source():
    amplitude, resistance, storage, draw = 1e-3, 3183.0, 2.0, 1e-6
    figures = measure.efficiency(sine_into_resistor(), FREQUENCY)
    power_in = amplitude**2 * resistance / 2
    power_out = storage * (2 * amplitude / math.pi - draw)
    assert figures["efficiency_pct"] == pytest.approx(100 * power_out / power_in, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(79.92, abs=0.05)
    assert figures["reverse_charge_pct"] == pytest.approx(0, abs=1e-9)


def test_efficiency_scales_with_resistor():
    low = measure.efficiency(sine_into_resistor(resistance=3183.0), FREQUENCY)["efficiency_pct"]
    high = measure.efficiency(sine_into_resistor(resistance=6366.0), FREQUENCY)["efficiency_pct"]
    assert low / high == pytest.approx(2, rel=1e-3)


def test_reverse_charge_known_answer():
    waves = sine_into_resistor()
    phase = 2 * np.pi * FREQUENCY * waves["time"]
    waves["i_vout"] = 1e-3 * (0.5 + np.sin(phase))
    figures = measure.efficiency(waves, FREQUENCY)
    expected = (math.sqrt(3) - math.pi / 3) / (2 * math.pi / 3 + math.sqrt(3))
    assert figures["reverse_charge_pct"] == pytest.approx(100 * expected, rel=1e-3)


def test_swapped_input_current_fails():
    waves = sine_into_resistor()
    waves["i_inp"], waves["i_inn"] = -waves["i_inp"], -waves["i_inn"]
    with pytest.raises(MeasureError, match="wrong way"):
        measure.efficiency(waves, FREQUENCY)


def test_swapped_output_current_fails():
    waves = sine_into_resistor()
    waves["i_vout"] = -waves["i_vout"]
    with pytest.raises(MeasureError, match="wrong way"):
        measure.efficiency(waves, FREQUENCY)


def test_truncated_waveform_fails():
    with pytest.raises(MeasureError, match="window"):
        measure.efficiency(sine_into_resistor(cycles=14), FREQUENCY)


def test_window_takes_cycles_five_to_fifteen_in_both_orders():
    base = measure.efficiency(sine_into_resistor(), FREQUENCY)["efficiency_pct"]
    early = sine_into_resistor()
    late = sine_into_resistor()
    settling = early["time"] < 5 / FREQUENCY
    early["i_vout"][settling] *= 0.5
    late["i_vout"][~settling] *= 0.5
    assert measure.efficiency(early, FREQUENCY)["efficiency_pct"] == pytest.approx(base, rel=1e-3)
    halved = measure.efficiency(late, FREQUENCY)["efficiency_pct"]
    assert halved == pytest.approx(100 * 2.0 * (1e-3 / math.pi - 1e-6) / (1e-6 * 3183.0 / 2), rel=1e-3)


TURN_ON, TURN_OFF = 0.028, 0.013


def bursts(on_delays, off_delays, period=1e-3, low=-0.2, high=0.1, idle=1e-7, packet=5e-12, width=40e-6, closed=0.0,
           tail=0.0):
    """vrect - store as a triangle of the given period, the gate closing and opening after the given
    delays (cycled), and vdd drawing an idle current, an extra current while closed, one
    rectangular packet at each closing and one of charge tail just before each opening."""
    waves = sine_into_resistor(points=10000)
    time = waves["time"]
    index = np.floor(time / period + 1e-9).astype(int)
    phase = time / period - index
    slope = 2 * (high - low) / period
    waves["vrect"] = waves["store"] + np.where(phase < 0.5, low + slope * period * phase,
                                               high - slope * period * (phase - 0.5))
    closing = index * period + (TURN_ON - low) / slope + np.array(on_delays)[index % len(on_delays)]
    opening = index * period + period / 2 + (high - TURN_OFF) / slope + np.array(off_delays)[index % len(off_delays)]
    is_closed = (time >= closing - 1e-9) & (time < opening - 1e-9)
    waves["gate"] = np.where(is_closed, 0.0, 2.0)
    pulse = (time >= closing - 1e-9) & (time < closing + width - 1e-9)
    before = (time >= opening - width - 1e-9) & (time < opening - 1e-9)
    waves["i_vdd"] = (idle + np.where(pulse, packet / width, 0.0) + np.where(before, tail / width, 0.0)
                      + np.where(is_closed, closed, 0.0))
    return waves


def test_delays_and_bursts_known_answer():
    figures = measure.switching(bursts([10e-6], [30e-6]), FREQUENCY, 2.0, TURN_ON, TURN_OFF)
    assert figures["bursts_per_s"] == pytest.approx(1000)
    assert figures["turn_on_delay_us"] == pytest.approx(10, abs=1)
    assert figures["turn_off_delay_us"] == pytest.approx(30, abs=1)
    assert figures["closure_drop_mv"] == pytest.approx(28 + 0.6 * 10, abs=1)
    assert figures["closures_before_turn_on"] == 0
    assert figures["openings_before_turn_off"] == 0


def test_delays_take_the_worst_in_both_orders():
    for order in ((10e-6, 20e-6), (20e-6, 10e-6)):
        figures = measure.switching(bursts(order, order[::-1]), FREQUENCY, 2.0, TURN_ON, TURN_OFF)
        assert figures["turn_on_delay_max_us"] == pytest.approx(20, abs=1)
        assert figures["turn_off_delay_max_us"] == pytest.approx(20, abs=1)
        assert figures["turn_on_delay_us"] == pytest.approx(15, abs=1)
        assert figures["closure_drop_mv"] == pytest.approx(28 + 0.6 * 20, abs=1)


def test_charge_per_burst_leaves_out_the_idle_draw():
    figures = measure.switching(bursts([10e-6], [30e-6], idle=100e-9, packet=5e-12), FREQUENCY, 2.0, TURN_ON, TURN_OFF)
    assert figures["open_vdd_na"] == pytest.approx(100, rel=1e-3)
    assert figures["vdd_charge_per_burst_pc"] == pytest.approx(5, rel=0.02)
    doubled = measure.switching(bursts([10e-6], [30e-6], idle=100e-9, packet=10e-12), FREQUENCY, 2.0, TURN_ON, TURN_OFF)
    assert doubled["vdd_charge_per_burst_pc"] == pytest.approx(10, rel=0.02)


def test_charge_per_burst_leaves_out_the_closed_draw():
    waves = bursts([10e-6], [30e-6], idle=100e-9, packet=5e-12, closed=200e-9)
    figures = measure.switching(waves, FREQUENCY, 2.0, TURN_ON, TURN_OFF)
    assert figures["closed_vdd_na"] == pytest.approx(300, rel=1e-3)
    assert figures["vdd_charge_per_burst_pc"] == pytest.approx(5, rel=0.02)


def test_closed_draw_leaves_out_the_draw_before_opening():
    waves = bursts([10e-6], [30e-6], idle=100e-9, packet=5e-12, closed=200e-9, tail=3e-12)
    figures = measure.switching(waves, FREQUENCY, 2.0, TURN_ON, TURN_OFF)
    assert figures["closed_vdd_na"] == pytest.approx(300, rel=1e-3)
    assert figures["vdd_charge_per_burst_pc"] == pytest.approx(8, rel=0.02)


def test_short_closures_charge_the_closed_draw_to_the_bursts():
    # closed from 390 us to 675 us of each period, so a 400 us settle leaves no closed stretch
    waves = bursts([10e-6], [30e-6], idle=100e-9, packet=5e-12, closed=200e-9)
    figures = measure.switching(waves, FREQUENCY, 2.0, TURN_ON, TURN_OFF, settle=400e-6)
    assert "closed_vdd_na" not in figures
    closed_time = (500e-6 + 145e-6 + 30e-6) - (380e-6 + 10e-6)
    assert figures["vdd_charge_per_burst_pc"] == pytest.approx(5 + 1e12 * 200e-9 * closed_time, rel=0.02)


def test_charge_per_burst_needs_an_idle_stretch():
    with pytest.raises(MeasureError, match="no idle stretch"):
        measure.switching(bursts([10e-6], [30e-6], low=-0.04), FREQUENCY, 2.0, TURN_ON, TURN_OFF)


def test_closure_before_the_threshold_is_counted():
    figures = measure.switching(bursts([10e-6, -20e-6], [30e-6]), FREQUENCY, 2.0, TURN_ON, TURN_OFF)
    assert figures["closures_before_turn_on"] == 50
    assert figures["turn_on_delay_max_us"] == pytest.approx(10, abs=1)


def test_openings_before_the_threshold_fail_the_turn_off_delay():
    with pytest.raises(MeasureError, match="no turn-off delay"):
        measure.switching(bursts([10e-6], [-30e-6]), FREQUENCY, 2.0, TURN_ON, TURN_OFF)


# the triangle falls 0.6 mV/us, so it passes through zero 21.7 us before it passes through 13 mV
SLOPE = 2 * 0.3 / 1e-3


def test_turn_off_from_the_zero_crossing_when_late():
    figures = measure.switching(bursts([10e-6], [30e-6]), FREQUENCY, 2.0, TURN_ON, TURN_OFF, turn_off_from="zero")
    assert figures["turn_off_delay_us"] == pytest.approx(30 - 1e6 * TURN_OFF / SLOPE, abs=1)
    assert figures["turn_off_threshold_delay_us"] == pytest.approx(30, abs=1)
    assert figures["turn_off_trip_mv"] == pytest.approx(1e3 * (TURN_OFF - SLOPE * 30e-6), abs=0.5)
    assert figures["turn_off_trip_from_designed_mv"] == pytest.approx(-1e3 * SLOPE * 30e-6, abs=0.5)
    assert figures["openings_before_reversal"] == 0


def test_turn_off_from_the_zero_crossing_when_early_is_negative():
    figures = measure.switching(bursts([10e-6], [-30e-6]), FREQUENCY, 2.0, TURN_ON, TURN_OFF, turn_off_from="zero")
    assert figures["turn_off_delay_us"] == pytest.approx(-30 - 1e6 * TURN_OFF / SLOPE, abs=1)
    assert figures["turn_off_trip_from_designed_mv"] == pytest.approx(1e3 * SLOPE * 30e-6, abs=0.5)
    assert figures["openings_before_turn_off"] == 100
    assert "turn_off_threshold_delay_us" not in figures


def test_turn_off_from_the_zero_crossing_takes_the_worst_in_both_orders():
    for order in ((10e-6, 20e-6), (20e-6, 10e-6)):
        figures = measure.switching(bursts([10e-6], order), FREQUENCY, 2.0, TURN_ON, TURN_OFF, turn_off_from="zero")
        assert figures["turn_off_delay_max_us"] == pytest.approx(20 - 1e6 * TURN_OFF / SLOPE, abs=1)


def test_burst_openings_are_not_turn_offs():
    waves = bursts([10e-6], [30e-6])
    time = waves["time"]
    phase = time / 1e-3 - np.floor(time / 1e-3 + 1e-9)
    # a 10 us opening in the middle of each conduction, while the drop is near its top
    waves["gate"] = np.where((phase >= 0.45) & (phase < 0.46), 2.0, waves["gate"])
    figures = measure.switching(waves, FREQUENCY, 2.0, TURN_ON, TURN_OFF, turn_off_from="zero")
    assert figures["openings_before_reversal"] == 100
    assert figures["turn_off_delay_us"] == pytest.approx(30 - 1e6 * TURN_OFF / SLOPE, abs=1)
    assert figures["bursts_per_s"] == pytest.approx(2000)


def test_turn_off_with_no_zero_crossing_fails():
    waves = bursts([10e-6], [30e-6])
    waves["vrect"] = waves["store"] + np.abs(waves["vrect"] - waves["store"]) + 0.001
    with pytest.raises(MeasureError):
        measure.switching(waves, FREQUENCY, 2.0, 0.15, 0.05, turn_off_from="zero")


def test_unknown_turn_off_reference_fails():
    with pytest.raises(MeasureError, match="turn-off timed from"):
        measure.switching(bursts([10e-6], [30e-6]), FREQUENCY, 2.0, TURN_ON, TURN_OFF, turn_off_from="gate")


def test_well_and_peaks_take_the_worst_in_both_orders():
    for first, second in ((0.24, -0.10), (-0.10, 0.24)):
        waves = bursts([10e-6], [30e-6])
        time = waves["time"]
        higher = np.maximum(waves["vrect"], waves["store"])
        waves["well"] = higher + np.where(time < 0.1, first, second)
        figures = measure.switching(waves, FREQUENCY, 2.0, TURN_ON, TURN_OFF)
        assert figures["well_above_mv"] == pytest.approx(240, abs=0.1)
        assert figures["well_below_mv"] == pytest.approx(100, abs=0.1)
        assert figures["peak_vrect_v"] == pytest.approx(2.1, abs=1e-3)


def test_switch_that_never_closes_fails_its_delays():
    with pytest.raises(MeasureError, match="no edge to time"):
        measure.switching(sine_into_resistor(), FREQUENCY, 2.0, TURN_ON, TURN_OFF)


def test_threshold_scales_with_absolute_temperature():
    assert measure.threshold_at(13, 27) == pytest.approx(0.013)
    assert measure.threshold_at(13, -40) == pytest.approx(0.013 * 233.15 / 300.15)
    assert measure.threshold_at(13, 85) == pytest.approx(0.013 * 358.15 / 300.15)


def test_diode_drop_on_exponential_diode():
    saturation, slope = 1e-12, 0.035
    time = np.linspace(0, 0.01, 20001)
    current = 50e-6 * np.abs(np.sin(2 * np.pi * 100 * time))
    voltage = slope * np.log(current / saturation + 1)
    for at in (2e-6, 10e-6, 40e-6):
        assert measure.diode_drop(voltage, current, at) == pytest.approx(slope * math.log(at / saturation + 1), abs=2e-4)
    with pytest.raises(MeasureError, match="outside"):
        measure.diode_drop(voltage, current, 80e-6)
    with pytest.raises(MeasureError, match="never conducts"):
        measure.diode_drop(voltage, -current, 10e-6)


def test_passive_bridge_formula_on_known_diodes():
    amplitude, storage, capacitance = 4.0, 2.0, 20e-9
    waves = sine_into_resistor(storage=storage)
    current = waves["i_inp"]
    lower = 0.030 * np.log(np.abs(current) / 1e-12 + 1)
    upper = 0.045 * np.log(np.abs(current) / 1e-12 + 1)
    waves["inn"] = np.where(current > 0, -lower, storage + upper)
    waves["inp"] = np.where(current > 0, storage + upper, -lower)
    waves["vrect"] = np.full_like(current, storage)
    figures = measure.passive_bridge(waves, FREQUENCY, amplitude, capacitance)
    mean_current = 2e-3 / math.pi / 2
    expected_lower = 0.030 * math.log(mean_current / 1e-12 + 1)
    expected_upper = 0.045 * math.log(mean_current / 1e-12 + 1)
    assert figures["lower_drop_mv"] == pytest.approx(1e3 * expected_lower, abs=0.5)
    assert figures["upper_drop_mv"] == pytest.approx(1e3 * expected_upper, abs=0.5)
    formula = 4 * capacitance * storage * FREQUENCY * (amplitude - storage - expected_lower - expected_upper)
    power = storage * 2e-3 / math.pi
    assert figures["error_pct"] == pytest.approx(100 * abs(power - formula) / formula, rel=2e-3)


def test_reads_written_file(tmp_path):
    path = tmp_path / "waves.txt"
    write(path, sine_into_resistor())
    waves = measure.read_waves(path, NAMES)
    assert measure.efficiency(waves, FREQUENCY)["efficiency_pct"] == pytest.approx(79.92, abs=0.05)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "could not convert"),
    ("nan.txt", "NaN"),
    ("missing_column.txt", "no column"),
    ("short_row.txt", "values where the header has"),
    ("absent.txt", "no such waveform file"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_waves(CASES / case, NAMES)


def test_command_prints_nothing_on_bad_file(capsys):
    assert measure.main(["efficiency", "--frequency", "100", "--temperature", "27", "--file", str(CASES / "nan.txt")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "NaN" in captured.err


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    waves = bursts([10e-6], [30e-6])
    write(path, waves)
    assert measure.main(["efficiency", "--frequency", "100", "--temperature", "27", "--turn-off-from", "zero",
                         "--file", str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = measure.efficiency(waves, FREQUENCY)["efficiency_pct"]
    assert float(lines["efficiency_pct"]) == pytest.approx(expected, rel=1e-5)
    assert float(lines["turn_off_delay_us"]) == pytest.approx(30 - 1e6 * TURN_OFF / SLOPE, abs=1)
    assert float(lines["turn_off_threshold_delay_us"]) == pytest.approx(30, abs=1)


def test_command_fails_where_the_switch_never_closes(tmp_path, capsys):
    path = tmp_path / "waves.txt"
    write(path, sine_into_resistor())
    assert measure.main(["efficiency", "--frequency", "100", "--temperature", "27", "--file", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no edge to time" in captured.err


def test_command_without_temperature_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    path = tmp_path / "waves.txt"
    write(path, sine_into_resistor())
    assert measure.main(["efficiency", "--frequency", "100", "--file", str(path)]) == 1
    assert "no corner temperature" in capsys.readouterr().err


def exponential_start(delay, tau=0.2e-3, reference=20e-9, end=20e-3, ramp_end=10e-3):
    time = np.linspace(0, end, 200001)
    started = time >= ramp_end + delay
    current = np.where(started, reference * (1 - np.exp(-(time - ramp_end - delay) / tau)), 1e-12)
    ready = np.where(current > reference / 2, 2.0, 0.0)
    return time, current, ready


def test_settle_time_known_answer():
    tau, delay = 0.2e-3, 0.3e-3
    time, current, ready = exponential_start(delay, tau)
    expected = delay + tau * math.log(10)
    assert measure.settle_time(time, current, ready, 20e-9, 10e-3, 2.0) == pytest.approx(expected, abs=2e-6)


def test_settle_time_zero_when_already_settled():
    time = np.linspace(0, 20e-3, 2001)
    current = np.full_like(time, 20e-9)
    ready = np.full_like(time, 2.0)
    assert measure.settle_time(time, current, ready, 20e-9, 10e-3, 2.0) == 0.0


def test_settle_time_takes_the_later_of_current_and_ready_in_both_orders():
    time = np.linspace(0, 20e-3, 20001)
    current = np.where(time > 11e-3, 20e-9, 0.0)
    late_ready = np.where(time > 12e-3, 2.0, 0.0)
    assert measure.settle_time(time, current, late_ready, 20e-9, 10e-3, 2.0) == pytest.approx(2e-3, abs=2e-6)
    current = np.where(time > 12e-3, 20e-9, 0.0)
    early_ready = np.where(time > 11e-3, 2.0, 0.0)
    assert measure.settle_time(time, current, early_ready, 20e-9, 10e-3, 2.0) == pytest.approx(2e-3, abs=2e-6)


def test_settle_fails_on_a_loop_that_stays_off():
    time = np.linspace(0, 20e-3, 2001)
    leakage = np.full_like(time, 1e-12)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(time, leakage, np.full_like(time, 2.0), 20e-9, 10e-3, 2.0)
    with pytest.raises(MeasureError, match="conducting"):
        measure.settle_time(time, leakage, np.zeros_like(time), 0.0, 10e-3, 2.0)


def test_settle_fails_with_ready_low():
    time, current, _ = exponential_start(0.3e-3)
    with pytest.raises(MeasureError, match="ready"):
        measure.settle_time(time, current, np.zeros_like(time), 20e-9, 10e-3, 2.0)


def bias_waves(slow_start):
    time = np.linspace(0, 1.005, 100501)
    reference = np.where(time > 1e-4, 20e-9, 0.0)
    fast = np.where(time > 10.2e-3, 20e-9, 0.0)
    slow = np.where(time > slow_start, 20e-9, 0.0)
    return {
        "time": time,
        "i_reference": reference,
        "i_fast": fast,
        "i_slow": slow,
        "ready_reference": np.where(reference > 0, 2.0, 0.0),
        "ready_fast": np.where(fast > 0, 2.0, 0.0),
        "ready_slow": np.where(slow > 0, 2.0, 0.0),
    }


def test_bias_start_reports_the_later_ramp_in_both_orders():
    figures = measure.bias_start(bias_waves(slow_start=1.0005), 2.0)
    assert figures["settle_ms"] == pytest.approx(0.5, abs=0.02)
    assert figures["settle_fast_ramp_ms"] == pytest.approx(0.2, abs=0.02)
    figures = measure.bias_start(bias_waves(slow_start=0.5), 2.0)
    assert figures["settle_ms"] == pytest.approx(0.2, abs=0.02)
    assert figures["settle_slow_ramp_ms"] == 0.0


def test_bias_start_fails_when_the_slow_ramp_never_starts():
    waves = bias_waves(slow_start=2.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.bias_start(waves, 2.0)


def test_bias_start_fails_without_a_conducting_reference():
    waves = bias_waves(slow_start=0.5)
    waves["ready_reference"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="reference"):
        measure.bias_start(waves, 2.0)


def with_shorts(waves, length=5e-6, lead=100e-6, peak=0.03, level=1.2):
    """Shorts of known length a half-period apart, each after vrect has fallen 0.2 V below storage."""
    time = waves["time"]
    half = 0.5 / FREQUENCY
    rises = np.arange(0.25 / FREQUENCY, time[-1] - 2 * length, half)
    waves["short"] = np.zeros_like(time)
    waves["level"] = np.zeros_like(time)
    for rise in rises:
        on = (time >= rise) & (time < rise + length)
        waves["short"][on] = waves["store"][on]
        waves["level"][on] = level
        waves["i_inp"][on] = peak
        waves["vrect"][(time >= rise - lead) & (time < rise)] = waves["store"][0] - 0.2
    return waves, rises


def test_switch_only_ratio_and_shorts_known_answer():
    waves, _ = with_shorts(sine_into_resistor(points=100000))
    figures = measure.switch_only(waves, FREQUENCY, 2.0, 1.5, 20e-9, 0.05, 5, 10)
    ideal = 4 * 20e-9 * FREQUENCY * 2.0 * (3.0 - 2.0)
    assert figures["power_ratio"] == pytest.approx(1e-6 * figures["output_uw"] / ideal, rel=1e-9)
    assert figures["t_short_us"] == pytest.approx(5, abs=0.01)
    assert figures["shorts_per_s"] == pytest.approx(2 * FREQUENCY)
    assert figures["peak_short_ma"] == pytest.approx(30)
    assert figures["leg_gate_source_v"] == pytest.approx(1.2)
    assert figures["detector_delay_us"] == pytest.approx(100, abs=0.1)
    assert figures["overlap_us"] == pytest.approx(0)


def test_switch_only_short_overlapping_a_closure_shows():
    waves, rises = with_shorts(sine_into_resistor(points=100000))
    for rise in rises:
        waves["gate"][(waves["time"] >= rise) & (waves["time"] < rise + 2e-6)] = 0.0
    figures = measure.switch_only(waves, FREQUENCY, 2.0, 1.5, 20e-9, 0.05, 5, 10)
    assert figures["overlap_us"] == pytest.approx(10 * 2 * 2, abs=0.5)


def test_switch_only_without_shorts_gives_the_power_and_no_short_figures():
    waves = sine_into_resistor(points=100000)
    waves["short"] = np.zeros_like(waves["time"])
    waves["level"] = np.zeros_like(waves["time"])
    figures = measure.switch_only(waves, FREQUENCY, 2.0, 1.5, 20e-9, 0.05, 5, 10)
    ideal = 4 * 20e-9 * FREQUENCY * 2.0 * (3.0 - 2.0)
    assert figures["power_ratio"] == pytest.approx(1e-6 * figures["output_uw"] / ideal, rel=1e-9)
    assert figures["shorts_per_s"] == 0
    for name in ("t_short_us", "residual_pct", "peak_short_ma", "detector_delay_us", "overlap_us"):
        assert name not in figures


def test_switch_only_short_that_never_ends_fails():
    waves, _ = with_shorts(sine_into_resistor(points=100000))
    waves["short"][waves["time"] > 0.14] = 2.0
    with pytest.raises(MeasureError, match="never ends"):
        measure.switch_only(waves, FREQUENCY, 2.0, 1.5, 20e-9, 0.05, 5, 10)


def test_switch_only_below_storage_fails():
    waves, _ = with_shorts(sine_into_resistor(points=100000))
    with pytest.raises(MeasureError, match="not above the storage"):
        measure.switch_only(waves, FREQUENCY, 2.0, 0.9, 20e-9, 0.05, 5, 10)
