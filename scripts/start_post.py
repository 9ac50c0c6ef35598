"""Post of the start bench: time from enable or from the supply reaching 95% until the bias current
and the ring's preset frequency stay within 10% of their correct enabled values."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

BAND = 0.10
RUNS = ("start_step", "start_ramp10", "start_ramp1000")
STAGES = 9
SINGLE_EDGE_TOLERANCE = 0.15


def reference_current(folder):
    """Bias output current from the operating point of an enabled copy on a steady supply."""
    try:
        row = np.loadtxt(folder / "start_op.txt", ndmin=2)[0]
    except (OSError, ValueError, IndexError) as error:
        raise measure.MeasureError(f"start_op.txt: {error}") from None
    current, gate, supply = -row[1], row[3], row[5]
    if not (current > 50e-9 and gate < supply - 0.15):
        raise measure.MeasureError(f"the reference bias is not conducting ({current:.3g} A, gate at {gate:.3f} V)")
    return current


def edges_per_period(time, tap0, tap1, level):
    """Ring period over the delay from a rising edge of tap 0 to the next falling edge of tap 1.

    One circulating edge gives 2 * STAGES; three edges give a third of that.
    """
    rises = measure.crossings(time, tap0, level, rising=True)
    falls = measure.crossings(time, tap1, level, rising=False)
    if rises.size < 3 or falls.size < 1:
        raise measure.MeasureError("the ring did not run long enough to count its edges")
    last = rises[-2]
    after = falls[falls > last]
    if after.size == 0:
        raise measure.MeasureError("no falling edge of tap 1 after the last rise of tap 0")
    return (rises[-1] - rises[-2]) / (after[0] - last)


def start_instant(time, supply, enable, vdd):
    """The later of the supply reaching 95% and enable rising."""
    supply_up = measure.crossings(time, supply, 0.95 * vdd, rising=True)
    enable_up = measure.crossings(time, enable, 0.5 * vdd, rising=True)
    if supply_up.size == 0 or enable_up.size == 0:
        raise measure.MeasureError("the supply never reached 95% or enable never rose")
    return max(supply_up[0], enable_up[0])


def settle(folder, run, vdd, current_ref, frequency_ref):
    waves = rawfile.vectors(folder / f"{run}.raw")
    time = waves["time"]
    start = start_instant(time, waves["v(vdd)"], waves["v(en)"], vdd)
    if waves["v(ready)"][-1] < 0.9 * vdd:
        raise measure.MeasureError(f"{run}: ready is low at the end of the run")

    current = -waves["i(vmcb)"]
    current_s, current_ok = measure.settle_time(time, current, current_ref, BAND, start)
    mid, ring = measure.frequency(time, waves["v(t0)"], vdd / 2)
    # before its first period the ring counts as outside the band
    mid = np.concatenate(([start], mid))
    ring = np.concatenate(([0.0], ring))
    ring_s, ring_ok = measure.settle_time(mid, ring, frequency_ref, BAND, start)
    if not (current_ok and ring_ok):
        raise measure.MeasureError(f"{run}: not settled at the end of the run")
    return max(current_s, ring_s), ring[-1]


def main(folder):
    folder = Path(folder)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    current_ref = reference_current(folder)

    # the step run sets the reference frequency once it shows a single edge
    step = rawfile.vectors(folder / "start_step.raw")
    ratio = edges_per_period(step["time"], step["v(t0)"], step["v(t1)"], vdd / 2)
    if abs(ratio / (2 * STAGES) - 1) > SINGLE_EDGE_TOLERANCE:
        raise measure.MeasureError(f"the step run shows {2 * STAGES / ratio:.2f} edges in the ring, not one")
    frequency_ref = measure.mean_frequency(step["time"], step["v(t0)"], vdd / 2, step["time"][-1] - 20e-6,
                                           step["time"][-1])

    times = {}
    for run in RUNS:
        seconds, _ = settle(folder, run, vdd, current_ref, frequency_ref)
        waves = rawfile.vectors(folder / f"{run}.raw")
        ratio = edges_per_period(waves["time"], waves["v(t0)"], waves["v(t1)"], vdd / 2)
        if abs(ratio / (2 * STAGES) - 1) > SINGLE_EDGE_TOLERANCE:
            raise measure.MeasureError(f"{run}: {2 * STAGES / ratio:.2f} edges in the ring, not one")
        times[run] = seconds
        print(f"{run}_us = {seconds * 1e6:.2f}")
    print(f"ref_ib_ua = {current_ref * 1e6:.4f}")
    print(f"ref_ring_mhz = {frequency_ref * 1e-6:.4f}")
    print(f"settle_us = {max(times.values()) * 1e6:.2f}")


if __name__ == "__main__":
    spicerun.guarded(main, "start post", os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
