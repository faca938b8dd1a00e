"""Parameters of the behavioural model from block simulations at one corner, and the model's efficiency.

Run by signoff as the command bench `model`. Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so the blocks are the ones the corner signs off (extracted where drawn). At the typical corner the
slow-mode transistor efficiency deck is run as well, because benches share no results, and the
model's error against it is printed for the model_agreement row.
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from rectifier import measure, model

ROOT = Path(__file__).resolve().parents[1]
# the efficiency benches' frequencies: slow mode at 100 Hz, fast mode at 1 kHz
MODES = {"slow": 100.0, "fast": 1000.0}

SWITCH = """switch drop against current, switch commanded on
xdut vrect vout cmp vdd 0 series_switch
vvout vout 0 {vdd}
vvdd vdd 0 {vdd}
vcmp cmp 0 {vdd}
iload 0 vrect 0
.save v(vrect) v(vout) i(vvout)
.control
dc iload 0.1m 1.5m 0.1m
let ron = (v(vrect) - v(vout))/i(vvout)
meas dc r_switch_ohm find ron at=1m
meas dc r_switch_low_ohm find ron at=0.2m
.endc
"""

# the bridge's pins are swapped in the second run, so that each leg pair takes its turn high
BRIDGE = """bridge drops against current, vrect held at storage
xbridge {pins} vrect 0 bridge
vrect vrect 0 {vdd}
vdiff inp inn pwl(0 0 400u {vdd+1})
.save v(inp) v(inn) v(vrect) i(vrect)
.control
tran 1u 400u 0 1u
let upper = v(inp) - v(vrect)
let lower = -v(inn)
meas tran upper_at find upper when i(vrect)=1m
meas tran lower_at find lower when i(vrect)=1m
let r_upper_ohm = upper_at/1m
let r_lower_ohm = lower_at/1m
print r_upper_ohm r_lower_ohm
.endc
"""

NOISE = """comparator input noise at the turn-off trip, slow mode
xbias ibias ibias_short 0 ready vdd 0 bias
xcomp vrect store cmp 0 ibias ready 0 vdd 0 comparator
xswitch store store cmp vdd 0 series_switch
vvdd store vdd 0
vstore store 0 {vdd}
vsense vrect store dc 40m ac 1
.control
* a .save line would leave the noise analysis nothing to write, so each analysis names its own vectors
save v(xcomp.sense) v(cmp)
dc vsense 40m -5m -0.05m
let gain = abs(deriv(v(xcomp.sense)))
meas dc peak max gain
let level = 0.5*peak
meas dc trip when gain=level cross=1
let trip_mv = 1e3*trip
print trip_mv
alter vsense dc = $&trip
op
let cmp_v = v(cmp)
save onoise_spectrum inoise_spectrum onoise_total inoise_total
noise v(xcomp.sense) vsense dec 20 10 1meg
setplot noise2
let noise_uv = 1e6*inoise_total
print noise_uv
.endc
"""


# fast mode's closed state as conduction holds it: vrect comes down from above the turn-on
# threshold, which closes the switch, to the switch's drop at the mode's mean current, inside the
# hysteresis band, and the vdd draw is read once the comparator has settled there
CLOSED = """fast-mode closed-state vdd draw at the conduction drop
xbias ibias ibias_short 0 ready vdd 0 bias
xcomp vrect store cmp mode ibias ready 0 vdd 0 comparator
xswitch store store cmp vdd 0 series_switch
vvdd store vdd 0
cstore store 0 1u
rstore store supply 10
vsupply supply 0 {vdd}
vramp ramp store pwl(0 -20m 1m -20m 1.0085m 150m 1.1m 150m 1.11m {drop}m 1.6m {drop}m)
rramp ramp vrect 1k
vmode mode 0 {vdd}
.save v(xswitch.gate) i(vvdd)
.control
tran 0.1u 1.6m 0 0.5u
meas tran closed_vdd avg i(vvdd) from=1.4m to=1.6m
meas tran overdriven_vdd avg i(vvdd) from=1.05m to=1.1m
meas tran gate_highest max v(xswitch.gate) from=1.11m to=1.6m
let closed_vdd_na = 1e9*closed_vdd
let overdriven_vdd_na = 1e9*overdriven_vdd
let gate_highest_v = gate_highest
print closed_vdd_na overdriven_vdd_na gate_highest_v
.endc
"""


class BenchError(Exception):
    """A block simulation that gave no trustworthy parameter."""


def deck_body(path):
    """A committed bench deck without its title line and its include of the top-level wiring."""
    lines = (ROOT / path).read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include") and line.strip() != ".end")


def simulate(name, title_and_body, folder, extra="", usage=None):
    """Run one deck through the corner's header and netlist and return every figure it printed.

    With a dict as usage, it receives the run's CPU seconds and peak resident memory in MB.
    """
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    title, _, body = title_and_body.partition("\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n.include {ROOT / 'cells' / 'rectifier.spice'}\n"
                    f"{extra}{body}\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this run's own resources, where getrusage would give the most of every child so far
        _, status, resources = os.wait4(process.pid, 0)
        returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage["cpu_s"] = resources.ru_utime + resources.ru_stime
        usage["peak_mb"] = resources.ru_maxrss / 1024
    text = log.read_text(errors="replace")
    # ngspice's errors start their line; its warnings (a failed gmin step before the transient's own
    # start, say) do not void a run, and a measurement that failed leaves its figure missing for need()
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)
              or re.search(r"timestep too small", line, re.I)]
    if returncode or errors:
        raise BenchError(f"{deck}: ngspice {'; '.join(errors[:3]) or f'exit {returncode}'}")
    return model.read_figures(log)


def need(figures, *names):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def block_figures(folder, vdd):
    """Every block deck's figures, run once for both modes."""
    blocks = {
        "switch": simulate("switch", SWITCH, folder),
        "legs": [simulate(f"bridge_{name}", BRIDGE.replace("{pins}", pins), folder)
                 for name, pins in (("inp_high", "inp inn"), ("inn_high", "inn inp"))],
        "timing": simulate("comparator_timing", "comparator timing\n" + deck_body("benches/comparator_timing.sp"),
                           folder),
        "quiet": simulate("quiescent", "quiescent\n" + deck_body("benches/quiescent.sp"), folder),
        "noise": simulate("noise", NOISE, folder),
    }
    blocks["closed"] = closed_state(blocks, folder, vdd)
    return blocks


def closed_state(blocks, folder, vdd):
    """The fast-mode closed-state vdd draw with vrect held at the switch's drop at the mean current
    that the model gives the switch while it is closed (1 kHz, V_P 1.5 times storage).

    The mean current comes from the model with the closed draw taken fully overdriven, which
    moves the current by far less than the draw's own change.
    """
    _, first = model.worst(parameters(blocks, "fast", overdriven=True), MODES["fast"], 1.5 * vdd, vdd)
    drop_mv = 1e-3 * first["closed_current_ua"] * need(blocks["switch"], "r_switch_ohm")[0]
    if not drop_mv > 0:
        raise BenchError(f"the model's switch carries {first['closed_current_ua']:.4g} uA while closed")
    figures = simulate("closed_state", CLOSED.replace("{drop}", f"{drop_mv:.6g}"), folder)
    closed_na, overdriven_na, gate_v = need(figures, "closed_vdd_na", "overdriven_vdd_na", "gate_highest_v")
    if not gate_v < vdd / 2:
        raise BenchError(f"the switch opened with vrect held {drop_mv:.3g} mV above storage (gate {gate_v:.3g} V), "
                         "so there is no closed state at the conduction drop")
    return {"drop_mv": drop_mv, "current_ua": first["closed_current_ua"], "closed_vdd_na": closed_na,
            "overdriven_vdd_na": overdriven_na}


def parameters(blocks, mode, overdriven=False):
    """The model's parameter sets in one mode ("slow" or "fast"), one for each leg of the bridge.

    The noise comes from the slow-mode trip and stands for both modes: the fast mode's larger
    bias current only lowers it. The closed-state draw is the comparator-timing deck's, 150 mV
    (fast) or 300 mV (slow) above storage, except in fast mode once the closed-state deck has run
    (overdriven False): fast mode stays closed through the conduction, inside the hysteresis band.
    Slow mode is closed only within its bursts, whose charge counts the rest.
    """
    on_mv, off_mv, on_us, off_us, burst_pc, closed = need(
        blocks["timing"], f"{mode}_on_mv", f"{mode}_off_mv", f"{mode}_on_delay_us", f"{mode}_off_delay_us",
        f"{mode}_burst_pc", f"{mode}_idle_closed")
    if mode == "fast" and not overdriven:
        closed = 1e-9 * blocks["closed"]["closed_vdd_na"]
    vdd_na, vout_na = need(blocks["quiet"], f"vdd_pin_{mode}_na", f"vout_pin_{mode}_na")
    common = {
        "r_switch_ohm": need(blocks["switch"], "r_switch_ohm")[0],
        "v_on_mv": on_mv,
        "v_off_mv": off_mv,
        "offset_mv": 0.0,
        "t_on_us": on_us,
        "t_off_us": off_us,
        "noise_uv": need(blocks["noise"], "noise_uv")[0],
        "q_burst_pc": burst_pc,
        "i_vdd_open_na": vdd_na,
        "i_vdd_closed_na": 1e9 * closed,
        "i_vout_na": vout_na,
    }
    candidates = []
    for leg in blocks["legs"]:
        upper, lower = need(leg, "r_upper_ohm", "r_lower_ohm")
        candidates.append(model.Parameters.from_figures({**common, "r_upper_ohm": upper, "r_lower_ohm": lower}))
    return candidates


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    try:
        blocks = block_figures(folder, vdd)
        closed = blocks["closed"]
        print(f"fast_closed_drop_mv = {closed['drop_mv']:.6g}")
        print(f"fast_closed_current_ua = {closed['current_ua']:.6g}")
        print(f"fast_closed_overdriven_vdd_na = {closed['overdriven_vdd_na']:.6g}")
        results = {}
        for mode, frequency in MODES.items():
            candidates = parameters(blocks, mode)
            started = time.process_time()
            chosen, results[mode] = model.worst(candidates, frequency, 1.5 * vdd, vdd)
            # CPU seconds of one model point, for the comparison with the transistor deck below
            print(f"{mode}_model_point_s = {(time.process_time() - started) / len(candidates):.4g}")
            for name, value in vars(chosen).items():
                print(f"{mode}_{name} = {value:.6g}")
            print(f"{mode}_model_efficiency_pct = {results[mode]['efficiency_pct']:.6g}")
            print(f"{mode}_model_bursts_per_s = {results[mode]['bursts_per_s']:.6g}")
        if corner == "tt":
            started = time.monotonic()
            simulate("efficiency_slow", "efficiency slow\n" + deck_body("benches/efficiency_slow.sp"), folder)
            # wall seconds of one ngspice run on one thread: the transistor deck's CPU time
            print(f"transistor_point_s = {time.monotonic() - started:.4g}")
            waves = measure.read_waves(folder / "waves.txt", ["store", "i_vout", "i_vdd", "inp", "inn", "i_inp", "i_inn"])
            transistors = measure.efficiency(waves, MODES["slow"])["efficiency_pct"]
            difference = results["slow"]["efficiency_pct"] - transistors
            print(f"transistor_efficiency_pct = {transistors:.6g}")
            print(f"difference_pp = {difference:.6g}")
            print(f"error_pp = {abs(difference):.6g}")
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
