"""Wiring capacitance of the macro's nets against the same nets in its blocks' own extractions.

The capacitance of a net is the sum of every capacitor line (C...) that touches it, to ground or to
another net. Designed capacitors are subcircuit instances and are not counted. A net of the macro's
top level is the sum of the block ports that it joins; a net inside one block (xswitch_gate) is that
block's own net.
"""

import re
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# macro net: the (block, net) pairs that make it up
NETS = {
    "vrect": [("bridge", "vrect"), ("series_switch", "vrect"), ("comparator", "vrect")],
    "vout": [("series_switch", "vout"), ("comparator", "vout")],
    "cmp": [("series_switch", "cmp"), ("comparator", "cmp")],
    "ibias": [("comparator", "ibias"), ("bias", "ibias")],
    "xswitch_gate": [("series_switch", "gate")],
}


class WiringError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not match:
        raise WiringError(f"unparsed capacitance {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitance(path):
    """Total capacitance on each net of one extracted netlist, in F."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no netlist")
    totals = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"{path}: unparsed capacitor line {line}")
        farads = value(words[3])
        for net in set(words[1:3]):
            totals[net] = totals.get(net, 0.0) + farads
    if not totals:
        raise WiringError(f"{path}: no capacitor")
    return totals


def added(macro, blocks):
    """Rows of (net, blocks' fF, macro's fF, added fF) from the macro's netlist and a folder of block netlists."""
    macro_totals = capacitance(macro)
    block_totals = {name: capacitance(Path(blocks) / f"{name}.spice") for name in {b for pairs in NETS.values() for b, _ in pairs}}
    rows = []
    for net, pairs in NETS.items():
        if net not in macro_totals:
            raise WiringError(f"{macro}: no capacitor on {net}")
        missing = [f"{block} {name}" for block, name in pairs if name not in block_totals[block]]
        if missing:
            raise WiringError(f"no capacitor on {', '.join(missing)}")
        own = sum(block_totals[block][name] for block, name in pairs) * 1e15
        rows.append((net, own, macro_totals[net] * 1e15, macro_totals[net] * 1e15 - own))
    return rows
