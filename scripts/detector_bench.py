"""Open-loop detector at both supply ends, with VC1 held at rep by the integrator's own amplifier:
its gain, which must be positive, and the change of its zero between the ends in degrees of the
bridge's temperature slope; VC1 against rep; and the loop's crossover at each end from the detector's
gain, the ring's gain about its balance and the integrator's capacitance."""

import math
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
CAP_PROBE_HZ = 1e6
# the ring's gain from steps either side of the lock level, small against 2 n U_T of the V-to-I pair
GAIN_STEP = 5e-3


def supply_end(env, folder, vdd, label):
    f0 = bridgeac.centres(env, folder, vdd, (env["temp"],), name=f"centre_{label}")[0]
    target = 4 * f0
    fast = openloop.detector(env, folder, vdd, target * (1 + OFFSET), f"det_{label}_fast")
    slow = openloop.detector(env, folder, vdd, target * (1 - OFFSET), f"det_{label}_slow")
    balance = nearlock.replica_level(env, folder, vdd)
    below, above = nearlock.ring_frequencies(env, folder, vdd, (balance - GAIN_STEP, balance + GAIN_STEP),
                                             f"ring_{label}_gain")
    if not below or not above:
        raise measure.MeasureError(f"the ring stops within {GAIN_STEP * 1e3:g} mV of its balance")
    return {"f0": f0, "level": fast["vc1_rep"] + balance, "fast": fast["current"], "slow": slow["current"],
            "bias": fast["bias"], "gain": (fast["current"] - slow["current"]) / (2 * OFFSET),
            "vc1_rep": max((fast["vc1_rep"], slow["vc1_rep"]), key=abs),
            "vc1_peak": max(fast["vc1_peak"], slow["vc1_peak"]),
            "ring_gain": math.log(above / below) / (2 * GAIN_STEP)}


def integrator_capacitance(env):
    """The integrator's cap_cmim devices from VC1 to the amplifier's output (vo) at the corner, from one
    AC point of a copy of them."""
    text = Path(env["netlist"]).read_text()
    _, lines = openloop.subckt(text, "integrator_core")
    caps = [line for line in lines
            if len(line.split()) > 3 and set(line.split()[1:3]) == {"vc1", "vo"} and line.split()[3] == "cap_cmim"]
    if not caps:
        raise measure.MeasureError("no cap_cmim from vc1 to vo in the integrator cell")
    body = "\n".join([
        "integrator_capacitance", f".include {env['header']}", "vsup vdd 0 0", "vprobe vc1 0 dc 0 ac 1",
        "vground vo 0 0", *caps, ".control", "set num_threads=1", f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}",
        f"let cint = abs(i(vprobe)) / (2 * pi * {CAP_PROBE_HZ:g})", "print cint", ".endc", ".end"]) + "\n"
    log = spicerun.run(env["folder"], "integrator_capacitance", body)
    return spicerun.printed(log, "cint")


def crossover(gain, ring_gain, capacitance):
    """Unity-gain frequency of the one-integrator loop: the detector's current per relative frequency
    error times the ring's relative frequency per volt, into the integrator's capacitance."""
    return gain * ring_gain / (2 * math.pi * capacitance)


def zero_ratio(fast, slow, offset=OFFSET):
    """Frequency ratio at which the line through the slow and fast runs crosses zero."""
    if fast == slow:
        raise measure.MeasureError("the detector gives equal currents for a fast and a slow ring")
    return 1 - offset + 2 * offset * slow / (slow - fast)


def main():
    env = spicerun.environment()
    capacitance = integrator_capacitance(env)
    print(f"integrator_pf = {capacitance * 1e12:.2f}")
    _, slope, found = nearlock.supply_ends(env, supply_end)
    for label, result in found.items():
        print(f"fast_{label}_na = {result['fast'] * 1e9:.4f}")
        print(f"slow_{label}_na = {result['slow'] * 1e9:.4f}")
        print(f"gain_{label}_ua = {result['gain'] * 1e6:.4f}")
        print(f"vc1_{label} = {result['level']:.4f}")
        print(f"vc1_rep_{label}_mv = {result['vc1_rep'] * 1e3:.3f}")
        print(f"vc1_peak_{label}_mv = {result['vc1_peak'] * 1e3:.3f}")
        print(f"ring_gain_{label}_per_v = {result['ring_gain']:.3f}")
        print(f"crossover_{label}_khz = {crossover(result['gain'], result['ring_gain'], capacitance) * 1e-3:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    wrong = [label for label, result in found.items() if not result["gain"] > 0]
    if wrong:
        raise measure.MeasureError(f"detector gain not positive at the {' and '.join(wrong)} supply end: "
                                   "a ring above 4 f0 must push current into VC1")
    # the integrator inverts, so the loop is negative only with a ring that speeds up as vc2 rises
    wrong = [label for label, result in found.items() if not result["ring_gain"] > 0]
    if wrong:
        raise measure.MeasureError(f"ring gain not positive at the {' and '.join(wrong)} supply end: "
                                   "the ring must speed up as VC2 rises")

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
