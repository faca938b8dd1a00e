"""Sweep points of the behavioural model held against transistor runs away from the corners' own points.

Run by signoff as the command bench `sweep_check` of characterisation/sweep_check.toml. At each
corner the model's parameters come from the same block decks as the `model` bench, and each point
runs the committed efficiency deck of its mode with the transducer's frequency and V_P changed.
"""
import os
import re
import sys
from pathlib import Path

from rectifier import measure, model
from rectifier.model_bench import BenchError, block_figures, deck_body, parameters, simulate

# name, mode, frequency, V_P over storage, corners (None: every corner)
POINTS = [
    ("fast_2khz", "fast", 2000.0, 1.5, None),
    ("fast_500hz", "fast", 500.0, 1.5, None),
    ("fast_vp_2p5", "fast", 1000.0, 2.5, None),
    ("slow_200hz", "slow", 200.0, 1.5, ("tt",)),
]
CYCLES = 15
WAVES = ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn"]

PARAM_LINE = re.compile(r"^\.param freq=\S+ (cp=\S+) vp=\{[0-9.]+\*vdd\} (ip=.*)$", re.M)
TRAN_LINE = re.compile(r"^tran 1u \S+ 0 1u$", re.M)


def point_deck(mode, frequency, ratio):
    """The mode's efficiency deck with the transducer moved to the point."""
    body = deck_body(f"benches/efficiency_{mode}.sp")
    body, params = PARAM_LINE.subn(rf".param freq={frequency:g} \1 vp={{{ratio:g}*vdd}} \2", body)
    body, trans = TRAN_LINE.subn(f"tran 1u {1e3 * CYCLES / frequency:g}m 0 1u", body)
    if params != 1 or trans != 1:
        raise BenchError(f"benches/efficiency_{mode}.sp: no single .param or tran line to move "
                         f"({params} and {trans} found)")
    return f"efficiency {mode} mode at {frequency:g} Hz, V_P {ratio:g} times storage\n{body}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    try:
        blocks = block_figures(folder, vdd)
        for name, mode, frequency, ratio, corners in POINTS:
            if corners is not None and corner not in corners:
                continue
            _, figures = model.worst(parameters(blocks, mode), frequency, ratio * vdd, vdd)
            simulate(name, point_deck(mode, frequency, ratio), folder)
            waves = measure.read_waves(folder / "waves.txt", WAVES)
            transistors = measure.efficiency(waves, frequency)
            (folder / "waves.txt").rename(folder / f"{name}_waves.txt")
            difference = figures["efficiency_pct"] - transistors["efficiency_pct"]
            print(f"{name}_model_pct = {figures['efficiency_pct']:.6g}")
            print(f"{name}_transistor_pct = {transistors['efficiency_pct']:.6g}")
            print(f"{name}_difference_pp = {difference:.6g}")
            print(f"{name}_model_reverse_pct = {figures['reverse_charge_pct']:.6g}")
            print(f"{name}_transistor_reverse_pct = {transistors['reverse_charge_pct']:.6g}")
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"sweep check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
