"""Locked frequency at both supply ends, in degrees of the bridge's temperature slope at the corner.

Each end first finds the open-loop detector's zero. With SUPPLY_LOOP=1 (make supply-loop) each end
then runs the whole sensor closed loop, started from that zero: VC2 at the level that gives the ring
that frequency, VC1 at the level that the amplifier held it at. The locked frequency is the final
value of the settling, printed beside the open-loop zero. Without it only the open-loop figures are
printed, and the supply row has no figure, because an open-loop zero is no locked frequency."""

import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import detector_bench  # noqa: E402
import measure  # noqa: E402
import nearlock  # noqa: E402
import openloop  # noqa: E402
import spicerun  # noqa: E402

OFFSET = detector_bench.OFFSET
CLOSED_MINUTES = 120


def open_loop_zero(env, folder, vdd, label):
    """Ratio to the end's own 4 f0 at which the detector's current into VC1 crosses zero, from runs
    1 % either side, and the VC1 level the amplifier holds."""
    f0 = bridgeac.centres(env, folder, vdd, (env["temp"],), name=f"centre_{label}")[0]
    target = 4 * f0
    fast = openloop.detector(env, folder, vdd, target * (1 + OFFSET), f"det_{label}_fast")
    slow = openloop.detector(env, folder, vdd, target * (1 - OFFSET), f"det_{label}_slow")
    ratio = detector_bench.zero_ratio(fast["current"], slow["current"])
    vc1 = nearlock.replica_level(env, folder, vdd) + 0.5 * (fast["vc1_rep"] + slow["vc1_rep"])
    return {"f0": f0, "ratio": ratio, "vc1": vc1, "bias": fast["bias"]}


def locked_end(env, folder, vdd, label):
    """Open-loop zero, the ring's VC2 for it, and the closed loop's settled frequency from there."""
    found = open_loop_zero(env, folder, vdd, label)
    if os.environ.get("SUPPLY_LOOP") != "1":
        return found
    target = found["ratio"] * 4 * found["f0"]
    level, _ = nearlock.ring_level(env, folder, vdd, target, f"ring_{label}")
    name = f"closed_{label}"
    spicerun.run(folder, name, nearlock.closed_loop_deck(env, vdd, found["vc1"], level, name),
                 minutes=CLOSED_MINUTES)
    final, tau, rms, drift = nearlock.closed_loop_frequency(folder, name, vdd)
    return dict(found, level=level, final=final, tau=tau, rms=rms, drift=drift)


def main():
    env = spicerun.environment()
    _, slope, found = nearlock.supply_ends(env, locked_end)
    opened = {label: result["ratio"] * 4 * result["f0"] for label, result in found.items()}
    open_change = opened["high"] / opened["low"] - 1
    for label, result in found.items():
        print(f"openloop_ratio_{label} = {result['ratio']:.6f}")
    print(f"slope_ppm_per_k = {slope * 1e6:.1f}")
    print(f"openloop_delta_ppm = {open_change * 1e6:.1f}")
    print(f"openloop_delta_c = {open_change / slope:.4f}")
    if os.environ.get("SUPPLY_LOOP") != "1":
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
        print("note: the closed loop runs only under make supply-loop, so no locked frequency is printed")
        return
    for label, result in found.items():
        print(f"ratio_{label} = {result['final'] / (4 * result['f0']):.6f}")
        print(f"vc2_{label} = {result['level']:.4f}")
        print(f"tau_{label}_us = {result['tau'] * 1e6:.2f}")
        print(f"residual_{label}_ppm = {result['rms'] * 1e6:.1f}")
        print(f"drift_{label}_ppm = {result['drift'] * 1e6:.1f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    unsettled = [label for label, result in found.items()
                 if result["rms"] > nearlock.SETTLE_LIMIT or abs(result["drift"]) > nearlock.SETTLE_LIMIT]
    if unsettled:
        raise measure.MeasureError(f"the closed loop has not settled to {nearlock.SETTLE_LIMIT * 1e6:.0f} ppm "
                                   f"at the {' and '.join(unsettled)} supply end")

    locked = {label: result["final"] for label, result in found.items()}
    change = locked["high"] / locked["low"] - 1
    print(f"delta_ppm = {change * 1e6:.1f}")
    print(f"delta_c = {change / slope:.4f}")


if __name__ == "__main__":
    spicerun.guarded(main, "supply bench")
