"""Post of the start benches: time from enable or from the supply reaching 95% until every bias current
and the ring's preset frequency stay within 10% of their reference values.

The start bench holds the short cases and prints their worst as short_settle_us. The 1 ms ramp runs
its ring for about 300 us from the rail trip, so it has a bench of its own (start_ramp, make
start-ramp) whose post is called with 'ramp' and prints ramp1000_us. Neither prints the row's
settle_us, which needs both."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

BAND = 0.10
CASES = {"short": ("start_step", "start_zero", "start_ramp10"), "ramp": ("start_ramp1000",)}
ZERO_RUN = "start_zero"
RAIL_RUN = "start_rail103"
RAIL_VOLTS = 1.03
# every output of the bias cell, by its ammeter; rep's keep-alive sink is off while en is high
CURRENTS = {"i(vmcb)": "ibcb", "i(vmrg)": "ibring", "i(vmrep)": "irep", "i(vmint)": "ibint"}
OFF_WHILE_RUNNING = ("i(vmrep)",)
CONDUCTING = 50e-9
# an off output leaks about 5 nA at ff_hot, against 0.33 uA of ibint, and carries 0.9 uA when on
OFF_LIMIT = 0.05
STAGES = 9
SINGLE_EDGE_TOLERANCE = 0.15
REFERENCE_SPAN = 5e-6
# a settled quantity must be seen in its band this long before the run ends
HOLD = 2e-6
# in the zero-current start every running output must lie below the band, under a tenth of its reference,
# at one instant within ZERO_WINDOW of the supply reaching 95%; at ff_hot the start-up pulls the core up
# within 0.1 us of the step, so the quietest instant there is near 7 %
ZERO_SHARE = 0.10
ZERO_WINDOW = 1e-6


def edges_per_period(time, tap0, tap1, level):
    """Ring period over the mean delay from an edge of tap 0 to the opposite edge of tap 1.

    Taking both edges cancels the stages' rise and fall asymmetry. One circulating edge
    gives 2 * STAGES; three edges give a third of that.
    """
    rises = measure.crossings(time, tap0, level, rising=True)
    falls0 = measure.crossings(time, tap0, level, rising=False)
    falls1 = measure.crossings(time, tap1, level, rising=False)
    rises1 = measure.crossings(time, tap1, level, rising=True)
    if rises.size < 3:
        raise measure.MeasureError("the ring did not run long enough to count its edges")
    last = rises[-2]
    fall0 = falls0[falls0 > last]
    fall1 = falls1[falls1 > last]
    if fall0.size == 0 or fall1.size == 0:
        raise measure.MeasureError("no falling edge of tap 0 or tap 1 after the last rise of tap 0")
    rise1 = rises1[rises1 > fall0[0]]
    if rise1.size == 0:
        raise measure.MeasureError("no rising edge of tap 1 after the last fall of tap 0")
    delay = 0.5 * ((fall1[0] - last) + (rise1[0] - fall0[0]))
    return (rises[-1] - rises[-2]) / delay


def check_single_edge(run, waves, vdd):
    ratio = edges_per_period(waves["time"], waves["v(t0)"], waves["v(t1)"], vdd / 2)
    if abs(ratio / (2 * STAGES) - 1) > SINGLE_EDGE_TOLERANCE:
        raise measure.MeasureError(f"{run}: {2 * STAGES / ratio:.2f} edges in the ring, not one")


def references(waves, vdd):
    """Bias currents and ring frequency over the last REFERENCE_SPAN of the reference run."""
    time = waves["time"]
    stop = time[-1]
    inside = time >= stop - REFERENCE_SPAN
    if waves["v(ready)"][-1] < 0.9 * vdd:
        raise measure.MeasureError("reference run: ready is low at its end")
    currents = {name: float(np.mean(waves[name][inside])) for name in CURRENTS}
    for name, current in currents.items():
        if name not in OFF_WHILE_RUNNING and not abs(current) > CONDUCTING:
            raise measure.MeasureError(f"reference run: {name} is {current:.3g} A, the bias is not conducting")
    smallest = min(abs(current) for name, current in currents.items() if name not in OFF_WHILE_RUNNING)
    for name in OFF_WHILE_RUNNING:
        if not abs(currents[name]) < OFF_LIMIT * smallest:
            raise measure.MeasureError(f"reference run: {name} is {currents[name]:.3g} A, not off while running")
    frequency = measure.mean_frequency(time, waves["v(t0)"], vdd / 2, stop - REFERENCE_SPAN, stop)
    return currents, frequency


def half_widths(currents):
    """Half the band of each current: BAND of its reference, or of the smallest running output if it is off."""
    smallest = min(abs(current) for name, current in currents.items() if name not in OFF_WHILE_RUNNING)
    return {name: BAND * (smallest if name in OFF_WHILE_RUNNING else abs(current))
            for name, current in currents.items()}


def first_above(time, value, level):
    """First instant at or above level: the start of the run if it begins there, else the first rising crossing."""
    if value[0] >= level:
        return time[0]
    rises = measure.crossings(time, value, level, rising=True)
    return rises[0] if rises.size else None


def start_instant(time, supply, enable, final):
    """The later of the supply reaching 95% of its final value and enable rising through half of it."""
    supply_up = first_above(time, supply, 0.95 * final)
    enable_up = first_above(time, enable, 0.5 * final)
    if supply_up is None or enable_up is None:
        raise measure.MeasureError("the supply never reached 95% or enable never rose")
    return max(supply_up, enable_up)


def settled_for(run, label, times, values, target, half_width, start):
    """Seconds from start to the last exit from target +- half_width, which must hold for HOLD to the last sample."""
    # a value of the wrong sign lies far outside the band
    seconds, settled = measure.settle_time(times, 1.0 + (values - target) / half_width, 1.0, 1.0, start)
    if not settled:
        raise measure.MeasureError(f"{run}: {label} is outside the band at the end of the run")
    if times[-1] - (start + seconds) < HOLD:
        raise measure.MeasureError(f"{run}: {label} is in its band for less than {HOLD * 1e6:g} us before the end")
    return seconds


def settle(run, waves, vdd, currents, frequency):
    """Seconds from the start instant to the last exit from the band of any current or the ring frequency."""
    time = waves["time"]
    start = start_instant(time, waves["v(vdd)"], waves["v(en)"], vdd)
    if waves["v(ready)"][-1] < 0.9 * vdd:
        raise measure.MeasureError(f"{run}: ready is low at the end of the run")
    widths = half_widths(currents)
    worst = 0.0
    for name, reference in currents.items():
        worst = max(worst, settled_for(run, name, time, waves[name], reference, widths[name], start))

    # only periods that begin after the start count; before its first one the ring is outside the band
    edges = measure.crossings(time, waves["v(t0)"], vdd / 2, rising=True)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise measure.MeasureError(f"{run}: the ring has fewer than two rising edges after the start")
    mid = np.concatenate(([start], 0.5 * (edges[1:] + edges[:-1])))
    ring = np.concatenate(([0.0], 1.0 / np.diff(edges)))
    seconds = settled_for(run, "the ring", mid, ring, frequency, BAND * frequency, start)
    return max(worst, seconds)


def zero_start(waves, vdd, currents):
    """Least, over ZERO_WINDOW from the start instant, of the largest share of its reference that any running
    output carries."""
    time = waves["time"]
    start = start_instant(time, waves["v(vdd)"], waves["v(en)"], vdd)
    inside = (time >= start) & (time <= start + ZERO_WINDOW)
    if not np.any(inside):
        raise measure.MeasureError(f"{ZERO_RUN}: no sample within {ZERO_WINDOW * 1e6:g} us of the start")
    shares = np.max([np.abs(waves[name][inside]) / abs(reference)
                     for name, reference in currents.items() if name not in OFF_WHILE_RUNNING], axis=0)
    share = float(np.min(shares))
    if not share < ZERO_SHARE:
        raise measure.MeasureError(f"{ZERO_RUN}: an output carries {share:.0%} of its reference at the start, "
                                   "so the case did not start from zero current")
    return share


def rail_ready(waves):
    """Seconds from the supply reaching 95% of RAIL_VOLTS to ready rising; the run fails without it."""
    time = waves["time"]
    start = start_instant(time, waves["v(vdd)"], waves["v(en)"], RAIL_VOLTS)
    rises = measure.crossings(time, waves["v(ready)"], 0.5 * RAIL_VOLTS, rising=True)
    if rises.size == 0 or waves["v(ready)"][-1] < 0.9 * RAIL_VOLTS:
        raise measure.MeasureError(f"{RAIL_RUN}: ready does not rise on a {RAIL_VOLTS} V rail")
    return max(0.0, rises[-1] - start)


def ring_end(waves, vdd, frequency):
    """Relative error of the ring's last period against the reference frequency."""
    edges = measure.crossings(waves["time"], waves["v(t0)"], vdd / 2, rising=True)
    if edges.size < 2:
        raise measure.MeasureError("the ring has fewer than two rising edges")
    return 1.0 / (edges[-1] - edges[-2]) / frequency - 1.0


def judge(run, waves, vdd, currents, frequency):
    check_single_edge(run, waves, vdd)
    try:
        return settle(run, waves, vdd, currents, frequency)
    except measure.MeasureError as error:
        if str(error).startswith(run):
            raise
        raise measure.MeasureError(f"{run}: {error}") from None


def main(folder, cases="short"):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if cases not in CASES:
        raise measure.MeasureError(f"unknown cases {cases!r}: {' or '.join(CASES)}")

    reference = rawfile.vectors(folder / "start_ref.raw")
    check_single_edge("start_ref", reference, vdd)
    currents, frequency = references(reference, vdd)
    for name, label in CURRENTS.items():
        print(f"ref_{label}_ua = {abs(currents[name]) * 1e6:.4f}")
    print(f"ref_ring_mhz = {frequency * 1e-6:.4f}")

    # every case is judged and printed before a failure ends the post
    times = {}
    failures = []
    for run in CASES[cases]:
        try:
            waves = rawfile.vectors(folder / f"{run}.raw")
            if run == ZERO_RUN:
                print(f"zero_start_share = {zero_start(waves, vdd, currents):.4f}")
            print(f"{run[6:]}_ring_end_pct = {ring_end(waves, vdd, frequency) * 100:+.2f}")
            times[run] = judge(run, waves, vdd, currents, frequency)
        except (measure.MeasureError, rawfile.RawFileError, KeyError) as error:
            failures.append(str(error))
            continue
        print(f"{run[6:]}_us = {times[run] * 1e6:.2f}")
    if cases == "short":
        try:
            rail = rail_ready(rawfile.vectors(folder / f"{RAIL_RUN}.raw"))
            print(f"rail103_ready_us = {rail * 1e6:.2f}")
        except (measure.MeasureError, rawfile.RawFileError, KeyError) as error:
            failures.append(str(error))
    if failures:
        raise measure.MeasureError("; ".join(failures))
    if cases == "short":
        print(f"short_settle_us = {max(times.values()) * 1e6:.2f}")


if __name__ == "__main__":
    spicerun.guarded(main, "start post", os.environ.get("SIGNOFF_DIR", "."), *sys.argv[1:2])
