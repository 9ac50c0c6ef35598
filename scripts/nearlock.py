"""The ring alone at fixed VC2 levels, the search for the level that gives a target frequency, and
the whole sensor run closed loop from that level."""

import math
import os
from pathlib import Path

import numpy as np

import bridgeac
import measure
import openloop
import rawfile
import spicerun

ROOT = Path(__file__).resolve().parents[1]
# VC2 about the V-to-I pair's balance at the replica level, inside the pair's steering range
SEARCH_OFFSETS = (-0.06, -0.02, 0.02, 0.06)
SEARCH_S = 6e-6
SEARCH_SETTLE_S = 1.5e-6
LEVEL_TOLERANCE = 0.3e-3
LEVEL_RUNS = 6
PAIR_SPAN = 2e-3
# where the ring's gain is low, run-to-run jitter of about 50 ppm hides a 0.3 mV step
FREQUENCY_TOLERANCE = 1e-4
# the bridge's own start from its operating point kicks VC2 by about 30 mV (+24 % of ring frequency
# at tt), so the fit starts after that kick has decayed and then spans about three loop time constants
CLOSED_S = 60e-6
CLOSED_SKIP_S = 20e-6
# final value of the settling accepted with a residual and a drift below 20 ppm
SETTLE_LIMIT = 20e-6
TIME_CONSTANTS = tuple(float(x) for x in np.geomspace(2e-6, 40e-6, 40))
DRIVE_CYCLES = 4
STAGES = 9
STEP_K = 5.0


_replica_levels = {}


def replica_level(env, folder, vdd):
    """The buffer's replica of its mirror diode (rep), which sets vmid, from an operating point of the
    bias cell and the buffer with its choppers static; one run for each folder and supply."""
    key = (str(folder), vdd)
    if key not in _replica_levels:
        name = f"replica_{vdd:.3f}".replace(".", "p")
        text = Path(env["netlist"]).read_text()
        body = "\n".join([
            name, f".include {env['header']}", f".include {env['netlist']}",
            f"vsup vdd 0 {vdd}",
            "xbias vdd 0 vdd ready ibcb ibring rep ibint bias",
            "xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            openloop.ring_bias_load(text),
            "xcb vdd 0 cbp cbn vdd 0 vdd 0 ibcb cbo rep cb",
            "ecbo cbo 0 rep 0 1",
            f".nodeset v(cbp)={openloop.BRIDGE_LEVEL} v(cbn)={openloop.BRIDGE_LEVEL}",
            ".control", "set num_threads=1", "op", "print v(rep)", ".endc", ".end"]) + "\n"
        _replica_levels[key] = spicerun.printed(spicerun.run(folder, name, body), "v(rep)")
    return _replica_levels[key]


def ring_frequencies(env, folder, vdd, levels, name):
    """Frequency of the ring alone, biased by the bias cell and enabled, at each VC2 level; None
    where the ring is too slow to give two rising edges in the run.

    rep is held at the buffer's replica level, because the ring's operating point with the buffer
    in the deck met NaN iterates (tt, 1.32 V) that no gmin or source stepping recovered. Each level
    is a run of its own: an operating point started from the end of the previous level's transient
    met the same NaN iterate (ss_cold, 1.32 V, VC2 at 0.62 V after 0.42 and 0.52 V).
    """
    replica = replica_level(env, folder, vdd)
    # the bias starts settled from its operating point, and the ring from one edge set by .ic
    ring_ic = " ".join(f"v(xring.n{k})={vdd if k % 2 else 0}" for k in range(STAGES))
    frequencies = []
    for index, level in enumerate(levels):
        run_name = f"{name}_{index}"
        body = "\n".join([
            run_name, f".include {env['header']}", f".include {env['netlist']}",
            f"vsup vdd 0 {vdd}",
            "xbias vdd 0 vdd ready ibcb ibring 0 ibint bias",
            "xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            "xlcb ibcb ibcb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            f"vrep rep 0 {replica:.6f}",
            f"vvc2 vc2x 0 {level:.6f}",
            "rvc2 vc2x vc2 10k",
            "xring vdd 0 vdd ready vc2 ibring rep vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring",
            *(f"cl{k} t{k} 0 4f" for k in range(STAGES)),
            f".ic {ring_ic}",
            ".control", "set num_threads=1", f"tran 2n {SEARCH_S:.3e} 0 20n",
            f"write {run_name}.raw v(t0)", ".endc", ".end"]) + "\n"
        spicerun.run(folder, run_name, body)
        waves = rawfile.vectors(folder / f"{run_name}.raw")
        edges = measure.crossings(waves["time"], waves["v(t0)"], vdd / 2)
        inside = edges[edges >= SEARCH_SETTLE_S]
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size >= 2 else None)
    return frequencies


def ring_level(env, folder, vdd, target, name):
    """VC2 for target to within LEVEL_TOLERANCE: levels about the pair's balance, then a secant search
    on the ring's relative error from the pair of levels that brackets target.

    Returns the level and the two runs nearest target, [(level, frequency), ...], from which the
    level for a nearby frequency is interpolated.
    """
    balance = replica_level(env, folder, vdd)
    levels = tuple(balance + offset for offset in SEARCH_OFFSETS)
    frequencies = ring_frequencies(env, folder, vdd, levels, f"{name}_coarse")
    coarse = [(level, frequency) for level, frequency in zip(levels, frequencies) if frequency]
    if len(coarse) < 2:
        raise measure.MeasureError(f"the ring runs at fewer than two of the levels {levels}")
    # refuses a ring that does not speed up as vc2 rises
    level_for(*zip(*coarse), target)
    pairs = [(a, b) for a, b in zip(coarse[:-1], coarse[1:]) if (a[1] - target) * (b[1] - target) <= 0]
    if pairs:
        (x0, f0), (x1, f1) = pairs[0]
    else:
        (x0, f0), (x1, f1) = sorted(coarse, key=lambda point: abs(point[1] / target - 1))[:2]
    runs = []

    def error(level):
        frequency = ring_frequencies(env, folder, vdd, (level,), f"{name}_{len(runs)}")[0]
        if frequency is None:
            raise measure.MeasureError(f"the ring does not run at VC2 = {level:.4f} V")
        runs.append((level, frequency))
        return frequency / target - 1

    level, _ = openloop.secant(error, x0, x1, LEVEL_TOLERANCE, LEVEL_RUNS,
                               y0=f0 / target - 1, y1=f1 / target - 1,
                               bounds=(min(levels) - 0.2, max(levels) + 0.2),
                               y_tolerance=FREQUENCY_TOLERANCE)
    # the pair spans a few millivolts, so that run-to-run jitter cannot tilt its slope
    nearest = sorted(coarse + runs, key=lambda point: abs(point[1] / target - 1))
    partner = next(point for point in nearest[1:] if abs(point[0] - nearest[0][0]) >= PAIR_SPAN)
    return level, sorted([nearest[0], partner])


def level_for(levels, frequencies, target):
    """Interpolate, or extrapolate from the nearest pair, the level that gives target."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError(f"ring frequency does not rise with VC2: {frequencies}")
    order = np.argsort(frequencies)
    f, v = frequencies[order], levels[order]
    if target <= f[0]:
        k = 0
    elif target >= f[-1]:
        k = len(f) - 2
    else:
        k = int(np.searchsorted(f, target)) - 1
    return float(v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def closed_loop_deck(env, vdd, vc1, level, name, extra=""):
    """The whole sensor without its counter, started near lock: VC1 at vc1, the integrator's output,
    the notch and VC2 at level, the ring with one edge."""
    ring_ic = " ".join(f"v(xdut.xring.n{k})={vdd if k % 2 else 0}" for k in range(STAGES))
    nodes = " ".join(f"v(xdut.{node})={level:.5f}"
                     for node in ("vc2", "xint.vo", "xint.xcore.na", "xint.xcore.nb"))
    return "\n".join([
        name, f".include {env['header']}", f".include {env['netlist']}",
        spicerun.top_cell(),
        extra,
        f"vsup vdd 0 {vdd}",
        "xdut vdd 0 vdd clk9 kitwienfll",
        "cclk9 clk9 0 5f",
        # the preset's drive-period count starts full, so that the loop is closed from the first step
        f".ic v(xdut.vc1)={vc1:.5f} {nodes} {ring_ic} v(xdut.xint.xrel.armed)={vdd}",
        # the bridge's middle nodes reach dc only through rsil into the buffer's inputs
        f".nodeset v(xdut.outp)={openloop.BRIDGE_LEVEL} v(xdut.outn)={openloop.BRIDGE_LEVEL}",
        # newton iterates diverge at divider edges at a looser truncation tolerance
        ".option trtol=1",
        ".control", "set num_threads=1",
        f"tran 2n {CLOSED_S:.3e} 0 20n",
        f"write {name}.raw v(xdut.tap0) v(xdut.vc1) v(xdut.vc2)",
        ".endc", ".end"]) + "\n"


def closed_loop_frequency(folder, name, vdd):
    """Final value of the ring's frequency, taken over whole drive periods (four ring periods, so that
    the legs and chopper repeat in each) by a fit of the settling exponential after CLOSED_SKIP_S.
    Returns (final, tau, rms residual, drift), the last two relative."""
    waves = rawfile.vectors(folder / f"{name}.raw")
    edges = measure.crossings(waves["time"], waves["v(xdut.tap0)"], vdd / 2)
    middle, frequency = measure.block_frequency(edges[edges >= CLOSED_SKIP_S], DRIVE_CYCLES)
    return measure.settled_value(middle, frequency, TIME_CONSTANTS)


def supply_ends(env, search):
    """The bridge's temperature slope at the corner, and search(env, folder, vdd, label) at each supply
    end, whose result gives f0 and bias. The ends run one after the other, because signoff
    counts a command bench as one core."""
    folder, temp = env["folder"], env["temp"]
    ends = {"low": float(os.environ["SIGNOFF_VLOW"]), "high": float(os.environ["SIGNOFF_VHIGH"])}
    _, f_hot, f_cold = bridgeac.centres(env, folder, env["vdd"], (temp, temp + STEP_K, temp - STEP_K))
    slope = (math.log(f_hot) - math.log(f_cold)) / (2 * STEP_K)
    found = {label: search(env, folder, volts, label) for label, volts in ends.items()}
    for label, result in found.items():
        print(f"f0_{label}_khz = {result['f0'] * 1e-3:.4f}")
        print(f"ib_{label}_ua = {result['bias'] * 1e6:.4f}")
    return ends, slope, found
