"""Resolution estimate: .noise of the bridge and buffer with the choppers static, folded at the
chopper's odd harmonics and divided by the detector's temperature gain from AC runs at T +- 5 K.
The buffer takes its bias from the bias cell."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import openloop  # noqa: E402
import spicerun  # noqa: E402

CONVERSION_S = 32e-3
HARMONICS = (1, 3, 5, 7)
STEP_K = 5.0


def fixture(vdd, netlist):
    amplitude = 2 / math.pi * vdd
    legs = []
    for index, degrees in enumerate((-40, 0, 40)):
        legs.append(f"vp{index} ap{index} 0 dc 0 ac {amplitude:.6f} {degrees}")
        legs.append(f"vn{index} an{index} 0 dc 0 ac {amplitude:.6f} {degrees + 180}")
        legs.append(f"rp{index} ap{index} lp{index} 150")
        legs.append(f"rn{index} an{index} ln{index} 150")
    return "\n".join(legs + [
        f"vsup vdd 0 {vdd}",
        "xbr lp0 lp1 lp2 ln0 ln1 ln2 bp bn 0 bridge",
        openloop.bias_lines(netlist),
        "xcb vdd 0 bp bn vdd 0 vdd 0 ib out rep cb",
        f".nodeset v(bp)={openloop.BRIDGE_LEVEL} v(bn)={openloop.BRIDGE_LEVEL}",
        "vout out vc1 0",
        # the loop locks vc1 near the replica of the mirror diode
        "evc1 vc1 0 rep 0 1",
        "hsense sense 0 vout 1meg",
    ])


def deck(env, control):
    return "\n".join([
        "bridge and buffer, choppers static",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".option sparse",
        fixture(env["vdd"], env["netlist"]),
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]) + "\n"


def ac_table(folder, name):
    table = np.loadtxt(Path(folder) / name)
    return table[:, 0], table[:, 1]


def main():
    env = spicerun.environment()
    folder, temp = env["folder"], env["temp"]

    # centre and temperature gain
    sweeps = ["op", "print i(vib)"]
    for label, kelvin in (("nom", temp), ("hot", temp + STEP_K), ("cold", temp - STEP_K)):
        sweeps += [f"option temp={kelvin}", "ac lin 801 50k 800k",
                   "let phase = cph(-v(sense))", "let mag = mag(v(sense))",
                   f"wrdata ac_{label}.txt phase mag"]
    log = spicerun.run(folder, "noise_ac", deck(env, "\n".join(sweeps)))
    bias = spicerun.printed(log, "i(vib)")
    frequency, phase = ac_table(folder, "ac_nom.txt")
    magnitude = np.loadtxt(folder / "ac_nom.txt")[:, 3]
    f0 = measure.phase_zero(frequency, phase)
    hot = np.interp(f0, *ac_table(folder, "ac_hot.txt"))
    cold = np.interp(f0, *ac_table(folder, "ac_cold.txt"))
    current = np.interp(f0, frequency, magnitude) / 1e6
    gain = 2 / math.pi * current * abs(hot - cold) / (2 * STEP_K)
    if gain <= 0:
        raise measure.MeasureError("the detector shows no temperature gain")

    # noise at the odd harmonics
    steps = [f"option temp={temp}"]
    for harmonic in HARMONICS:
        hertz = harmonic * f0
        steps += [f"noise v(sense) vp1 lin 1 {hertz:.1f} {hertz:.1f}", "setplot", "print onoise_spectrum",
                  "setplot const"]
    log = spicerun.run(folder, "noise_run", deck(env, "\n".join(steps)))
    values = [float(text) for text in
              re.findall(r"(?m)^onoise_spectrum\s*=\s*([-+0-9.eE]+)", log)]
    if len(values) != len(HARMONICS):
        raise measure.MeasureError(f"expected {len(HARMONICS)} noise densities, found {len(values)}")
    densities = {k: (v / 1e6) ** 2 for k, v in zip(HARMONICS, values)}
    baseband = measure.chopped_noise(densities)
    kelvin_rms = math.sqrt(baseband * measure.conversion_bandwidth(CONVERSION_S)) / gain

    print("note: an estimate from .noise with the choppers static; ngspice has no periodic noise analysis")
    print(f"f0_khz = {f0 * 1e-3:.4f}")
    print(f"ib_ua = {bias * 1e6:.4f}")
    print(f"gain_na_per_k = {gain * 1e9:.4f}")
    print(f"noise_pa_rthz = {math.sqrt(baseband) * 1e12:.4f}")
    print(f"res_mk = {kelvin_rms * 1e3:.4f}")


if __name__ == "__main__":
    spicerun.guarded(main, "noise bench")
