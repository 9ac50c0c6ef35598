"""Open-loop detector at the bridge centre, at both supply ends: the change of its DC output between
1.08 and 1.32 V, referred to degrees through the detector gain and the bridge's temperature slope."""

import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

STEP_K = 5.0
SETTLE_PERIODS = 4
AVERAGE_PERIODS = 2


def open_loop(env, folder, vdd, ring, name):
    period = 4.0 / ring
    stop = (SETTLE_PERIODS + AVERAGE_PERIODS + 1) * period
    body = "\n".join([
        name, f".include {env['header']}", f".include {env['netlist']}",
        f"vsup vdd 0 {vdd}",
        spicerun.tap_sources(ring, vdd, taps=(0, 1, 8)),
        "xdiv vdd 0 tap0 tap1 tap8 q0 q1 chop legm leg0 legp divider",
        "xdrv vdd 0 chop legm leg0 legp dp0 dp1 dp2 dn0 dn1 dn2 ch chb chq chqb drivers",
        "xbr dp0 dp1 dp2 dn0 dn1 dn2 bp bn 0 bridge",
        "iib vdd ib 0.5u",
        "xcb vdd 0 bp bn ch chb chq chqb ib out cb",
        "vout out vc1 0",
        f"vvc1 vc1 0 {bridgeac.VC1}",
        # newton iterates diverge at divider edges at a looser truncation tolerance
        ".option trtol=1",
        ".control", "set num_threads=1",
        f"tran 1n {stop:.6e} 0 20n",
        f"write {name}.raw i(vout) v(ch)",
        ".endc", ".end"]) + "\n"
    spicerun.run(folder, name, body)
    waves = rawfile.vectors(folder / f"{name}.raw")
    time, current = waves["time"], waves["i(vout)"]
    # average over whole drive periods between chopper edges
    edges = measure.crossings(time, waves["v(ch)"], vdd / 2)
    edges = edges[edges > SETTLE_PERIODS * period * 0.9]
    if edges.size < AVERAGE_PERIODS + 1:
        raise measure.MeasureError(f"{name}: too few chopper periods to average")
    start, stop = edges[0], edges[AVERAGE_PERIODS]
    inside = (time >= start) & (time <= stop)
    return np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def main():
    env = spicerun.environment()
    folder, temp, vdd = env["folder"], env["temp"], env["vdd"]
    low = float(os.environ["SIGNOFF_VLOW"])
    high = float(os.environ["SIGNOFF_VHIGH"])

    f0, f_hot, f_cold = bridgeac.centres(env, folder, vdd, (temp, temp + STEP_K, temp - STEP_K))
    slope = (math.log(f_hot) - math.log(f_cold)) / (2 * STEP_K)
    ring = 4 * f0

    # detector gain per unit frequency ratio, from the output 1% either side of the centre
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {
            "low": pool.submit(open_loop, env, folder, low, ring, "det_low"),
            "high": pool.submit(open_loop, env, folder, high, ring, "det_high"),
            "fast": pool.submit(open_loop, env, folder, vdd, ring * 1.01, "det_fast"),
            "slow": pool.submit(open_loop, env, folder, vdd, ring * 0.99, "det_slow"),
        }
        results = {key: job.result() for key, job in jobs.items()}
    gain = (results["fast"] - results["slow"]) / 0.02
    if gain == 0:
        raise measure.MeasureError("the detector shows no gain")
    error_ratio = (results["high"] - results["low"]) / gain

    print(f"f0_khz = {f0 * 1e-3:.4f}")
    print(f"slope_ppm_per_k = {slope * 1e6:.1f}")
    print(f"gain_ua = {gain * 1e6:.4f}")
    print(f"offset_low_na = {results['low'] * 1e9:.4f}")
    print(f"offset_high_na = {results['high'] * 1e9:.4f}")
    print(f"supply_ppm = {error_ratio * 1e6:.1f}")
    print(f"supply_c = {error_ratio / slope:.4f}")


if __name__ == "__main__":
    spicerun.guarded(main, "detector bench")
