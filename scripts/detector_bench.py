"""Open-loop detector at both supply ends, VC1 held at the level the ring alone needs for 4 f0 at
that end: its gain, which must be positive, and the change of its zero between the ends in degrees
of the bridge's temperature slope."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import measure  # noqa: E402
import nearlock  # noqa: E402
import openloop  # noqa: E402
import spicerun  # noqa: E402

OFFSET = 0.01


def supply_end(env, folder, vdd, label):
    f0 = bridgeac.centres(env, folder, vdd, (env["temp"],), name=f"centre_{label}")[0]
    target = 4 * f0
    level, _ = nearlock.ring_level(env, folder, vdd, target, f"ring_{label}")
    fast, bias = openloop.detector(env, folder, vdd, target * (1 + OFFSET), level, f"det_{label}_fast")
    slow, _ = openloop.detector(env, folder, vdd, target * (1 - OFFSET), level, f"det_{label}_slow")
    return {"f0": f0, "level": level, "fast": fast, "slow": slow, "bias": bias,
            "gain": (fast - slow) / (2 * OFFSET)}


def zero_ratio(fast, slow, offset=OFFSET):
    """Frequency ratio at which the line through the slow and fast runs crosses zero."""
    if fast == slow:
        raise measure.MeasureError("the detector gives equal currents for a fast and a slow ring")
    return 1 - offset + 2 * offset * slow / (slow - fast)


def main():
    _, slope, found = nearlock.supply_ends(spicerun.environment(), supply_end)
    for label, result in found.items():
        print(f"fast_{label}_na = {result['fast'] * 1e9:.4f}")
        print(f"slow_{label}_na = {result['slow'] * 1e9:.4f}")
        print(f"gain_{label}_ua = {result['gain'] * 1e6:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    wrong = [label for label, result in found.items() if not result["gain"] > 0]
    if wrong:
        raise measure.MeasureError(f"detector gain not positive at the {' and '.join(wrong)} supply end: "
                                   "a ring above 4 f0 must push current into VC1")

    locked = {label: zero_ratio(result["fast"], result["slow"]) * 4 * result["f0"]
              for label, result in found.items()}
    change = locked["high"] / locked["low"] - 1
    print(f"ratio_low = {locked['low'] / (4 * found['low']['f0']):.6f}")
    print(f"ratio_high = {locked['high'] / (4 * found['high']['f0']):.6f}")
    print(f"slope_ppm_per_k = {slope * 1e6:.1f}")
    print(f"supply_ppm = {change * 1e6:.1f}")
    print(f"supply_c = {change / slope:.4f}")


if __name__ == "__main__":
    spicerun.guarded(main, "detector bench")
