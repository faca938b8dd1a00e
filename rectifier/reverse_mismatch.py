"""Fast mode under mismatch at one corner: each seed's reverse charge, efficiency and turn-off
against the threshold of that seed's own comparator.

Run by signoff as the command bench `reverse_mismatch` of characterisation/reverse_mismatch.toml,
once a mismatch sample. Each sample runs three decks through the same header, so the same seed:
the offset deck with the cells instantiated in the rectifier's order (the kit draws each device's
mismatch in netlist order, so the committed offset deck, which instantiates the reference first,
gives the same seed another comparator), the committed fast-mode efficiency deck at 1 kHz, and
the same deck moved to 2 kHz. `python3 -m rectifier.reverse_mismatch --report FOLDER` prints
the samples of a finished run as a table, one seed a line.
"""
import argparse
import os
import re
import sys
from pathlib import Path

from rectifier import measure, model
from rectifier.model_bench import BenchError, deck_body, need, simulate
from rectifier.sweep_check import point_deck

# the offset bench's cells, replaced by the rectifier's cells in the rectifier's order
OFFSET_CELLS = re.compile(r"^xbias .*\nxcomp .*\n(\*.*\n)?xswitch .*\n", re.M)
IN_ORDER = """* the cells in the rectifier's order (bridge, switch, comparator, reference, short control, short
* switch), so that a seed draws the devices it draws in the efficiency decks; the bridge and the short's
* blocks sit unused with shorting low and every other pin grounded
xbridge 0 0 0 0 bridge
xswitch store store cmp vdd 0 series_switch
xcomp vrect store cmp mode ibias ready short vdd 0 comparator
xbias ibias ibias_short 0 ready vdd 0 bias
xcontrol vrect store cmp 0 mode ibias_short ready 0 short vdd 0 short_control
xshort 0 0 short 0 short_switch
"""
FREQUENCIES = {"fast_1khz": 1000.0, "fast_2khz": 2000.0}
# the fast-mode bench's designed thresholds at 27 C
TURN_ON_MV, TURN_OFF_MV = 20.0, 5.0
WAVES = ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn", "vrect", "gate", "well"]
COLUMNS = ["threshold_mv", "fast_1khz_reverse_charge_pct", "fast_1khz_efficiency_pct", "fast_1khz_turn_off_delay_us",
           "fast_1khz_turn_off_delay_max_us", "fast_2khz_reverse_charge_pct", "fast_2khz_efficiency_pct",
           "fast_2khz_turn_off_delay_us", "fast_2khz_turn_off_delay_max_us"]


def threshold_deck():
    """The committed offset deck with its cells in the rectifier's order."""
    body, found = OFFSET_CELLS.subn(IN_ORDER, deck_body("benches/offset.sp"))
    if found != 1:
        raise BenchError(f"benches/offset.sp: {found} blocks of cell instances where one was expected")
    return "comparator trip points, cells in the rectifier's order\n" + body


def efficiency_deck(name):
    if name == "fast_1khz":
        return "efficiency fast mode at 1 kHz\n" + deck_body("benches/efficiency_fast.sp")
    return point_deck("fast", FREQUENCIES[name], 1.5)


def run_sample(folder, vdd, temperature):
    """Every figure of one sample, as name and value."""
    figures = {}
    offset = simulate("threshold", threshold_deck(), folder)
    figures["threshold_mv"], figures["turn_on_mv"] = need(offset, "threshold_mv", "turn_on_mv")
    yield from [("threshold_mv", figures["threshold_mv"]), ("turn_on_mv", figures["turn_on_mv"])]
    for name, frequency in FREQUENCIES.items():
        simulate(name, efficiency_deck(name), folder)
        waves = measure.read_waves(folder / "waves.txt", WAVES)
        (folder / "waves.txt").rename(folder / f"{name}_waves.txt")
        for key, value in measure.efficiency(waves, frequency).items():
            yield f"{name}_{key}", value
        timing = measure.switching(waves, frequency, vdd, measure.threshold_at(TURN_ON_MV, temperature),
                                   measure.threshold_at(TURN_OFF_MV, temperature), turn_off_from="zero")
        for key in ("turn_off_delay_us", "turn_off_delay_max_us", "turn_off_trip_mv", "openings_before_reversal",
                    "bursts_per_s", "turn_on_delay_us"):
            yield f"{name}_{key}", timing[key]


def samples(folder):
    """Each finished sample's figures by seed, from a `make reverse-mismatch` folder."""
    found = {}
    for log in sorted((Path(folder) / "spec" / "reverse_mismatch").glob("*_sample_*/command.log")):
        seed = int(log.parent.name.rsplit("_", 1)[1])
        found[seed] = model.read_figures(log)
    if not found:
        raise BenchError(f"{folder}: no sample of the reverse_mismatch bench")
    return dict(sorted(found.items()))


def report(folder, out=sys.stdout):
    """One line a seed, missing figures as 'none'; returns the number of incomplete samples."""
    rows = samples(folder)
    incomplete = 0
    out.write("seed " + " ".join(COLUMNS) + "\n")
    for seed, figures in rows.items():
        missing = [name for name in COLUMNS if name not in figures]
        incomplete += bool(missing)
        out.write(f"{seed} " + " ".join(f"{figures[name]:.4g}" if name in figures else "none" for name in COLUMNS)
                  + "\n")
    for name in ("fast_1khz_reverse_charge_pct", "fast_2khz_reverse_charge_pct"):
        values = [figures[name] for figures in rows.values() if name in figures]
        if values:
            out.write(f"{name}: worst {max(values):.4g}, mean {sum(values) / len(values):.4g} "
                      f"over {len(values)} of {len(rows)} samples\n")
    if incomplete:
        out.write(f"{incomplete} of {len(rows)} samples are incomplete\n")
    return incomplete


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rectifier.reverse_mismatch", description=__doc__.splitlines()[0])
    parser.add_argument("--report", type=Path, help="print the samples of a finished run instead of running one")
    arguments = parser.parse_args(argv)
    try:
        if arguments.report:
            return 1 if report(arguments.report) else 0
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd, temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        for name, value in run_sample(folder, vdd, temperature):
            print(f"{name} = {value:.6g}", flush=True)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"reverse mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
