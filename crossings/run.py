#!/usr/bin/env python3
"""Run the shortest bench of each block at every crossing corner and tabulate the figures."""

import csv
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/rectifier.toml"
OUT = Path("build/crossings")
PARALLEL_RUNS = 3

# longest first, so the short benches fill in beside the efficiency runs
ORDER = ["efficiency_fast", "quiescent", "bias_start", "offset", "passive_bridge"]

FIGURE = re.compile(r"([A-Za-z_]\w*)=([-+.\w]+)")


def figures(text):
    printed = []
    for item in text.split(", "):
        match = FIGURE.fullmatch(item)
        if not match:
            return []
        try:
            float(match[2])
        except ValueError:
            return []
        printed.append((match[1], match[2]))
    return printed


def simulate(bench, corner):
    folder = OUT / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(folder)]
    started = time.monotonic()
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return [(bench, corner, "", "", "failed", f"signoff did not start: {error}")]
    minutes = (time.monotonic() - started) / 60
    (OUT / bench / f"{corner}.log").write_text(result.stdout)

    # signoff prints one line per run, "BENCH CORNER: name=value, ..." or "BENCH CORNER: reason"
    prefix = f"{bench} {corner}: "
    line = next((text for text in result.stdout.splitlines() if text.startswith(prefix)), None)
    if line is not None:
        printed = figures(line[len(prefix):])
        if printed:
            return [(bench, corner, name, value, "ran", f"{minutes:.1f} min") for name, value in printed]
        reason = line[len(prefix):]
    else:
        lines = [text for text in result.stdout.splitlines() if text.strip()]
        reason = lines[-1] if lines else f"signoff exited with {result.returncode} and printed nothing"
    return [(bench, corner, "", "", "failed", reason)]


def main():
    os.chdir(ROOT)
    os.environ["OMP_NUM_THREADS"] = "1"
    with open(CONFIG, "rb") as file:
        config = tomllib.load(file)
    # tomllib does not follow the include, so only the crossings are listed and the sign-off corners stay out
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    benches.sort(key=lambda name: ORDER.index(name) if name in ORDER else len(ORDER))

    shutil.rmtree(OUT, ignore_errors=True)
    for bench in benches:
        (OUT / bench).mkdir(parents=True)

    started = time.monotonic()
    runs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda run: simulate(*run), runs))
    minutes = (time.monotonic() - started) / 60

    rows = [row for result in results for row in result]
    with open(OUT / "results.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["bench", "corner", "figure", "value", "status", "note"])
        writer.writerows(rows)

    failed = [row for row in rows if row[4] == "failed"]
    for bench, corner, _, _, _, reason in failed:
        print(f"failed: {bench} at {corner}: {reason}")
    print(f"{len(runs) - len(failed)} of {len(runs)} runs gave figures in {minutes:.1f} minutes; table in {OUT / 'results.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
