"""Post of the start bench: time from enable or from the supply reaching 95% until both bias currents
and the ring's preset frequency stay within 10% of their reference values."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

BAND = 0.10
JUDGED = ("start_step", "start_zero", "start_ramp10", "start_ramp1000")
RAIL_RUN = "start_rail103"
RAIL_VOLTS = 1.03
CURRENTS = ("i(vmcb)", "i(vmrg)")
STAGES = 9
SINGLE_EDGE_TOLERANCE = 0.15
REFERENCE_SPAN = 15e-6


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
    currents = {}
    for name in CURRENTS:
        current = float(np.mean(waves[name][inside]))
        if not abs(current) > 50e-9:
            raise measure.MeasureError(f"reference run: {name} is {current:.3g} A, the bias is not conducting")
        currents[name] = current
    frequency = measure.mean_frequency(time, waves["v(t0)"], vdd / 2, stop - REFERENCE_SPAN, stop)
    return currents, frequency


def start_instant(time, supply, enable, final):
    """The later of the supply reaching 95% of its final value and enable rising through half of it."""
    supply_up = measure.crossings(time, supply, 0.95 * final, rising=True)
    enable_up = measure.crossings(time, enable, 0.5 * final, rising=True)
    if supply_up.size == 0 or enable_up.size == 0:
        raise measure.MeasureError("the supply never reached 95% or enable never rose")
    return max(supply_up[0], enable_up[0])


def settle(run, waves, vdd, currents, frequency):
    """Seconds from the start instant to the last exit from the band of any current or the ring frequency."""
    time = waves["time"]
    start = start_instant(time, waves["v(vdd)"], waves["v(en)"], vdd)
    if waves["v(ready)"][-1] < 0.9 * vdd:
        raise measure.MeasureError(f"{run}: ready is low at the end of the run")
    worst = 0.0
    for name, reference in currents.items():
        # a current of the wrong sign counts as outside the band
        seconds, settled = measure.settle_time(time, waves[name] / reference, 1.0, BAND, start)
        if not settled:
            raise measure.MeasureError(f"{run}: {name} is outside the band at the end of the run")
        worst = max(worst, seconds)
    # only periods that begin after the start count; before its first one the ring is outside the band
    edges = measure.crossings(time, waves["v(t0)"], vdd / 2, rising=True)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise measure.MeasureError(f"{run}: the ring has fewer than two rising edges after the start")
    mid = np.concatenate(([start], 0.5 * (edges[1:] + edges[:-1])))
    ring = np.concatenate(([0.0], 1.0 / np.diff(edges)))
    seconds, settled = measure.settle_time(mid, ring, frequency, BAND, start)
    if not settled:
        raise measure.MeasureError(f"{run}: the ring is outside the band at the end of the run")
    return max(worst, seconds)


def rail_ready(waves):
    """Seconds from the supply reaching 95% of RAIL_VOLTS to ready rising; the run fails without it."""
    time = waves["time"]
    start = start_instant(time, waves["v(vdd)"], waves["v(en)"], RAIL_VOLTS)
    rises = measure.crossings(time, waves["v(ready)"], 0.5 * RAIL_VOLTS, rising=True)
    if rises.size == 0 or waves["v(ready)"][-1] < 0.9 * RAIL_VOLTS:
        raise measure.MeasureError(f"{RAIL_RUN}: ready does not rise on a {RAIL_VOLTS} V rail")
    return max(0.0, rises[-1] - start)


def main(folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    reference = rawfile.vectors(folder / "start_ref.raw")
    check_single_edge("start_ref", reference, vdd)
    currents, frequency = references(reference, vdd)

    times = {}
    for run in JUDGED:
        waves = rawfile.vectors(folder / f"{run}.raw")
        check_single_edge(run, waves, vdd)
        times[run] = settle(run, waves, vdd, currents, frequency)
        print(f"{run[6:]}_us = {times[run] * 1e6:.2f}")
    rail = rail_ready(rawfile.vectors(folder / f"{RAIL_RUN}.raw"))
    print(f"rail103_ready_us = {rail * 1e6:.2f}")
    print(f"ref_ibcb_ua = {abs(currents['i(vmcb)']) * 1e6:.4f}")
    print(f"ref_ibring_ua = {abs(currents['i(vmrg)']) * 1e6:.4f}")
    print(f"ref_ring_mhz = {frequency * 1e-6:.4f}")
    print(f"settle_us = {max(times.values()) * 1e6:.2f}")


if __name__ == "__main__":
    spicerun.guarded(main, "start post", os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
