"""The fast-mode turn-off threshold at one corner with its reference as drawn and forced.

Run by signoff as the command bench `threshold_causes` of characterisation/threshold_causes.toml.
It runs the committed offset deck three times through the corner's header: with the bias block,
through a zero-volt source that reads the reference current it gives the comparator, and with that
block replaced by an ideal current of 10 nA and of 37 nA (ready held high), the reference's span
between ss_cold and ff_hot. `make threshold-causes` runs it at tt and with one of temperature,
process and supply moved at a time (signoff sim --at), so that the threshold's fall from tt to
ss_cold splits into its causes.
"""
import os
import re
import sys
from pathlib import Path

from rectifier.model_bench import BenchError, deck_body, need, simulate

BIAS_LINE = re.compile(r"^xbias ibias ibias_short 0 ready vdd 0 bias$", re.M)
MEASURED = """xbias ibias_out ibias_short 0 ready vdd 0 bias
* reads the reference current the comparator takes
vreference ibias_out ibias 0
"""
FORCED = """* the reference replaced by an ideal current, ready held high
ireference vdd ibias {current}n
vready ready 0 {{vdd}}
"""
FORCED_NA = (10, 37)


def offset_deck(cells):
    body, found = BIAS_LINE.subn(cells, deck_body("benches/offset.sp"))
    if found != 1:
        raise BenchError(f"benches/offset.sp: {found} bias instances where one was expected")
    return "comparator trip points, fast mode\n" + body


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        measured = offset_deck(MEASURED)
        for line, added in ((".save v(store) v(vrect) v(cmp)", " i(vreference)"),
                            ("let threshold_mv = 1e3*turn_off", "\nmeas tran reference avg i(vreference) from=2m to=3m"
                                                                "\nlet reference_na = 1e9*reference\nprint reference_na")):
            if measured.count(line) != 1:
                raise BenchError(f"benches/offset.sp: no single line '{line}'")
            measured = measured.replace(line, line + added)
        figures = simulate("measured", measured, folder)
        reference, threshold, hysteresis = need(figures, "reference_na", "threshold_mv", "hysteresis_mv")
        print(f"reference_na = {reference:.6g}")
        print(f"threshold_mv = {threshold:.6g}")
        print(f"hysteresis_mv = {hysteresis:.6g}")
        for current in FORCED_NA:
            figures = simulate(f"forced_{current}na", offset_deck(FORCED.format(current=current)), folder)
            print(f"threshold_{current}na_mv = {need(figures, 'threshold_mv')[0]:.6g}")
    except BenchError as error:
        print(f"threshold causes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
