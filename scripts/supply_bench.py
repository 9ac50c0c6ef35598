"""Locked frequency at both supply ends, each run started near lock, in degrees of the bridge's
temperature slope at the corner."""

import concurrent.futures
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import measure  # noqa: E402
import nearlock  # noqa: E402
import spicerun  # noqa: E402

STEP_K = 5.0


def run_end(env, folder, vdd, label):
    f0 = bridgeac.centres(env, folder, vdd, (env["temp"],), name=f"centre_{label}")[0]
    level, _ = nearlock.ring_search(env, folder, vdd, 4 * f0, f"search_{label}")
    name = f"closed_{label}"
    spicerun.run(folder, name, nearlock.closed_loop_deck(env, vdd, level, name), minutes=28)
    frequency, drift = nearlock.closed_loop_frequency(folder, name, vdd)
    return f0, level, frequency, drift


def main():
    env = spicerun.environment()
    folder, temp, vdd = env["folder"], env["temp"], env["vdd"]
    low = float(os.environ["SIGNOFF_VLOW"])
    high = float(os.environ["SIGNOFF_VHIGH"])

    _, f_hot, f_cold = bridgeac.centres(env, folder, vdd, (temp, temp + STEP_K, temp - STEP_K))
    slope = (math.log(f_hot) - math.log(f_cold)) / (2 * STEP_K)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(run_end, env, folder, volts, label) for label, volts in (("low", low), ("high", high))}
        results = {label: job.result() for label, job in jobs.items()}

    for label, (f0, level, frequency, drift) in results.items():
        print(f"vc_start_{label} = {level:.4f}")
        print(f"ratio_{label} = {frequency / (4 * f0):.5f}")
        print(f"drift_{label}_ppm = {drift * 1e6:.1f}")
    unsettled = [label for label, result in results.items() if abs(result[3]) > nearlock.DRIFT_LIMIT]
    if unsettled:
        raise measure.MeasureError(f"still drifting over the last {nearlock.DRIFT_WINDOW_S * 1e6:.0f} us at {unsettled}")
    change = results["high"][2] / results["low"][2] - 1
    print(f"slope_ppm_per_k = {slope * 1e6:.1f}")
    print(f"delta_ppm = {change * 1e6:.1f}")
    print(f"delta_c = {change / slope:.4f}")


if __name__ == "__main__":
    spicerun.guarded(main, "supply bench")
