"""Sweep the behavioural model over V_P, frequency and storage at each corner, in both modes.

    python3 -m rectifier.sweep [--parameters doc/data/model_parameters.csv] [--out doc/data/sweep.csv]
                               [--plots doc]

The parameters are the `model` bench's printed figures at each corner, as rectifier/record.py
copies them from a signoff run. They are measured at that corner's storage voltage, so the
storage sweep holds them while storage moves: a figure away from the corner's storage is the
model's estimate with those parameters, not a re-measurement.

Each sweep moves one condition from the mode's own point (V_P 1.5 times storage, 100 Hz in slow
mode and 1 kHz in fast mode, the corner's storage). A point at which the model gives no figure
is written with its reason, and its plot leaves it out.
"""

import argparse
import csv
import sys
from pathlib import Path

from rectifier import model

MODES = {"slow": 100.0, "fast": 1000.0}
# each mode's band and one band beyond: slow 20 to 200 Hz, fast 200 Hz to 2 kHz
FREQUENCIES = [20, 35, 50, 100, 200, 350, 500, 1000, 2000]
VP_RATIOS = [1.1, 1.25, 1.5, 2.0, 2.5, 3.0]
STORAGES = [1.2, 1.6, 2.0, 2.5, 3.0, 3.3]
NAMES = [field for field in model.Parameters.__dataclass_fields__]
COLUMNS = ["corner", "mode", "sweep", "frequency_hz", "v_p_v", "storage_v", "efficiency_pct", "reverse_charge_pct",
           "bursts_per_s", "output_uw", "status"]


def read_parameters(path):
    """{(corner, mode): (storage, Parameters)} from the recorded CSV."""
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            try:
                storage = float(row["storage_v"])
                parameters = model.Parameters.from_figures({name: row.get(name) for name in NAMES if name in row})
            except (KeyError, ValueError) as error:
                raise model.ModelError(f"{path}: row {row}: {error}") from None
            found[(row["corner"], row["mode"])] = (storage, parameters)
    if not found:
        raise model.ModelError(f"{path}: no parameter rows")
    return found


def points(storage, mode):
    """(sweep, frequency, V_P, storage) of every point in one mode at one corner."""
    frequency = MODES[mode]
    for ratio in VP_RATIOS:
        yield "v_p", frequency, ratio * storage, storage
    for swept in FREQUENCIES:
        yield "frequency", float(swept), 1.5 * storage, storage
    for swept in STORAGES:
        yield "storage", frequency, 1.5 * swept, swept


def sweep(parameter_sets):
    rows = []
    for (corner, mode), (storage, parameters) in parameter_sets.items():
        for name, frequency, v_p, v_store in points(storage, mode):
            row = {"corner": corner, "mode": mode, "sweep": name, "frequency_hz": f"{frequency:g}",
                   "v_p_v": f"{v_p:.4g}", "storage_v": f"{v_store:.4g}"}
            try:
                figures = model.efficiency(parameters, frequency, v_p, v_store)
                row.update({key: f"{figures[key]:.5g}" for key in
                            ("efficiency_pct", "reverse_charge_pct", "bursts_per_s", "output_uw")})
                row["status"] = "ok"
            except model.ModelError as error:
                row.update({key: "" for key in ("efficiency_pct", "reverse_charge_pct", "bursts_per_s", "output_uw")})
                row["status"] = f"model error: {error}"
            rows.append(row)
            print(f"{corner} {mode} {name} f={frequency:g} V_P={v_p:.3g} storage={v_store:.3g}: "
                  f"{row['efficiency_pct'] or row['status']}", flush=True)
    return rows


def plot(rows, folder, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    axes_of = {"v_p": ("v_p_v", "V_P (V)", False), "frequency": ("frequency_hz", "frequency (Hz)", True),
               "storage": ("storage_v", "storage (V)", False)}
    written = []
    for name, (column, label, logarithmic) in axes_of.items():
        figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.8), sharey=True)
        for axis, mode in zip(axes, MODES):
            for corner in sorted({row["corner"] for row in rows}):
                chosen = [row for row in rows if row["sweep"] == name and row["mode"] == mode
                          and row["corner"] == corner and row["status"] == "ok"]
                axis.plot([float(row[column]) for row in chosen], [float(row["efficiency_pct"]) for row in chosen],
                          marker="o", markersize=3, label=corner)
            axis.set_title(f"{mode} mode", fontsize=9)
            axis.set_xlabel(label, fontsize=8)
            axis.grid(True, alpha=0.3)
            axis.tick_params(labelsize=7)
            if logarithmic:
                axis.set_xscale("log")
        axes[0].set_ylabel("efficiency (%)", fontsize=8)
        axes[0].legend(fontsize=7)
        figure.suptitle(f"model, {source}", fontsize=8)
        figure.tight_layout()
        path = Path(folder) / f"efficiency_{name}.png"
        figure.savefig(path, dpi=90, metadata={"Description": f"generated by rectifier/sweep.py; model, {source}"})
        plt.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rectifier.sweep", description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", default="doc/data/model_parameters.csv")
    parser.add_argument("--out", default="doc/data/sweep.csv")
    parser.add_argument("--plots", default="doc")
    arguments = parser.parse_args(argv)
    try:
        parameter_sets = read_parameters(arguments.parameters)
        with open(arguments.parameters) as handle:
            source = next((line[1:].strip() for line in handle if line.startswith("# run:")), "run not named")
    except (OSError, model.ModelError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    rows = sweep(parameter_sets)
    with open(arguments.out, "w", newline="") as handle:
        handle.write(f"# generated by rectifier/sweep.py from {arguments.parameters}; model, {source}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, arguments.plots, source)
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows) - len(failed)} of {len(rows)} points ran; {len(failed)} gave no figure (listed in {arguments.out})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
