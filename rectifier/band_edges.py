"""The efficiency at the edges of each mode's band, on transistors and in the model, at one corner.

Run by signoff as the command benches of characterisation/band_edges.toml, one bench a point, so
that the long points run side by side: `python3 -m rectifier.band_edges POINT`. The model's
parameters come from the same block decks as the `model` bench. The transistor run is the
committed efficiency deck of the mode with the transducer moved to the point (V_P 1.5 times
storage), measured as the efficiency benches measure it, with the CPU time and peak memory of
that one ngspice run.
"""
import os
import sys
from pathlib import Path

from rectifier import measure, model
from rectifier.model_bench import BenchError, block_figures, parameters, simulate
from rectifier.sweep_check import point_deck

# point: mode, frequency; the lower and upper edge of each mode's band
POINTS = {
    "slow_20hz": ("slow", 20.0),
    "slow_200hz": ("slow", 200.0),
    "fast_200hz": ("fast", 200.0),
    "fast_2khz": ("fast", 2000.0),
}
RATIO = 1.5
# the designed thresholds at 27 C and the turn-off's reference, as the efficiency benches' post lines give them
TIMING = {"slow": (28.0, 13.0, "threshold"), "fast": (20.0, 5.0, "zero")}
WAVES = ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn", "vrect", "gate", "well"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLUMNS = ["model_efficiency_pct", "transistor_efficiency_pct", "difference_pp", "model_reverse_charge_pct",
           "transistor_reverse_charge_pct", "model_bursts_per_s", "transistor_bursts_per_s",
           "transistor_turn_off_delay_us", "transistor_cpu_min", "transistor_peak_mb"]


def points(folder):
    """Each point's figures by corner, from a `make band-edges` folder; a point not run is left out."""
    found = {}
    for corner in CORNERS:
        for point in POINTS:
            log = Path(folder) / "spec" / point / corner / "command.log"
            if log.is_file():
                found[corner, point] = model.read_figures(log)
    if not found:
        raise BenchError(f"{folder}: no band-edge point")
    return found


def report(folder, out=sys.stdout):
    """One line a corner and point, missing figures as 'none'; returns the number of incomplete points."""
    found = points(folder)
    incomplete = 0
    out.write("corner point " + " ".join(COLUMNS) + "\n")
    for corner in CORNERS:
        for point in POINTS:
            figures = found.get((corner, point), {})
            incomplete += any(name not in figures for name in COLUMNS)
            out.write(f"{corner} {point} " + " ".join(f"{figures[name]:.5g}" if name in figures else "none"
                                                     for name in COLUMNS) + "\n")
    if incomplete:
        out.write(f"{incomplete} of {len(CORNERS) * len(POINTS)} points are incomplete\n")
    return incomplete


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--report":
        try:
            return 1 if report(argv[1]) else 0
        except BenchError as error:
            print(f"band edges: {error}", file=sys.stderr)
            return 1
    if len(argv) != 1 or argv[0] not in POINTS:
        print(f"band edges: give one point of {', '.join(POINTS)}, or --report FOLDER", file=sys.stderr)
        return 2
    point = argv[0]
    mode, frequency = POINTS[point]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    try:
        blocks = block_figures(folder, vdd)
        _, predicted = model.worst(parameters(blocks, mode), frequency, RATIO * vdd, vdd)
        for name in ("efficiency_pct", "reverse_charge_pct", "bursts_per_s", "output_uw"):
            print(f"model_{name} = {predicted[name]:.6g}")
        usage = {}
        simulate(point, point_deck(mode, frequency, RATIO), folder, usage=usage)
        print(f"transistor_cpu_min = {usage['cpu_s'] / 60:.4g}")
        print(f"transistor_peak_mb = {usage['peak_mb']:.5g}")
        waves = measure.read_waves(folder / "waves.txt", WAVES)
        transistors = measure.efficiency(waves, frequency)
        for name, value in transistors.items():
            print(f"transistor_{name} = {value:.6g}")
        print(f"difference_pp = {predicted['efficiency_pct'] - transistors['efficiency_pct']:.6g}")
        turn_on, turn_off, reference = TIMING[mode]
        timing = measure.switching(waves, frequency, vdd, measure.threshold_at(turn_on, temperature),
                                   measure.threshold_at(turn_off, temperature), turn_off_from=reference)
        for name, value in timing.items():
            print(f"transistor_{name} = {value:.6g}")
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"band edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
