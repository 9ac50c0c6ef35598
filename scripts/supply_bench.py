"""Locked frequency at both supply ends, in degrees of the bridge's temperature slope at the corner.

Each end is found open loop: the ring frequency at which the detector's DC output is zero, with VC1
at the level the ring alone needs for that frequency. With SUPPLY_LOOP=1 the whole sensor also runs
closed loop from each end's lock level, which costs hours."""

import concurrent.futures
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import measure  # noqa: E402
import nearlock  # noqa: E402
import openloop  # noqa: E402
import spicerun  # noqa: E402

RATIO_START = (0.995, 1.005)
RATIO_TOLERANCE = 20e-6
RATIO_BOUNDS = (0.9, 1.1)
DETECTOR_RUNS = 5
CLOSED_MINUTES = 300


def lock_search(env, folder, vdd, label):
    """Lock ratio against the end's own 4 f0, by a secant search of open-loop detector runs."""
    f0 = bridgeac.centres(env, folder, vdd, (env["temp"],), name=f"centre_{label}")[0]
    target = 4 * f0
    _, pair = nearlock.ring_level(env, folder, vdd, target, f"ring_{label}")
    levels, frequencies = zip(*pair)
    biases = []

    def current(ratio):
        ring = ratio * target
        vc1 = nearlock.level_for(levels, frequencies, ring)
        value, bias = openloop.detector(env, folder, vdd, ring, vc1, f"det_{label}_{len(biases)}")
        biases.append(bias)
        return value * 1e9

    ratio, history = openloop.secant(current, *RATIO_START, RATIO_TOLERANCE, DETECTOR_RUNS,
                                     bounds=RATIO_BOUNDS)
    level = nearlock.level_for(levels, frequencies, ratio * target)
    return {"f0": f0, "ratio": ratio, "level": level, "runs": history, "bias": biases[-1]}


def closed_loop(env, folder, vdd, level, label):
    name = f"closed_{label}"
    spicerun.run(folder, name, nearlock.closed_loop_deck(env, vdd, level, name), minutes=CLOSED_MINUTES)
    return nearlock.closed_loop_frequency(folder, name, vdd)


def main():
    env = spicerun.environment()
    folder = env["folder"]
    ends, slope, found = nearlock.supply_ends(env, lock_search)
    for label, result in found.items():
        print(f"runs_{label} = {len(result['runs'])}")
        for index, (ratio, nanoamps) in enumerate(result["runs"]):
            print(f"note: {label} run {index}: ratio {ratio:.6f}, {nanoamps:+.3f} nA into VC1")
        print(f"ratio_{label} = {result['ratio']:.6f}")
    locked = {label: result["ratio"] * 4 * result["f0"] for label, result in found.items()}
    change = locked["high"] / locked["low"] - 1
    print(f"slope_ppm_per_k = {slope * 1e6:.1f}")
    print(f"delta_ppm = {change * 1e6:.1f}")
    print(f"delta_c = {change / slope:.4f}")

    # outside CI, under make supply-loop: both ends side by side
    if os.environ.get("SUPPLY_LOOP") == "1":
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {label: pool.submit(closed_loop, env, folder, ends[label], found[label]["level"], label)
                    for label in ends}
            loops = {label: job.result() for label, job in jobs.items()}
        for label, (frequency, drift) in loops.items():
            print(f"loop_ratio_{label} = {frequency / (4 * found[label]['f0']):.6f}")
            print(f"loop_drift_{label}_ppm = {drift * 1e6:.1f}")
        unsettled = [label for label, (_, drift) in loops.items() if abs(drift) > nearlock.DRIFT_LIMIT]
        if unsettled:
            raise measure.MeasureError(f"closed loop still drifting over the last "
                                       f"{nearlock.DRIFT_WINDOW_S * 1e6:.0f} us at {unsettled}")
        loop_change = loops["high"][0] / loops["low"][0] - 1
        print(f"loop_delta_ppm = {loop_change * 1e6:.1f}")
        print(f"loop_delta_c = {loop_change / slope:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    spicerun.guarded(main, "supply bench")
