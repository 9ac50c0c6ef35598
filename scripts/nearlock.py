"""Closed-loop runs started near lock: an open-loop search of the ring sets VC1 and VC2 by .ic at
the level that gives four times the bridge centre, and the whole sensor then runs closed-loop."""

from pathlib import Path

import numpy as np

import measure
import rawfile
import spicerun

ROOT = Path(__file__).resolve().parents[1]
SEARCH_LEVELS = (0.42, 0.52, 0.62, 0.72)
SEARCH_S = 14e-6
SEARCH_TAIL_S = 5e-6
CLOSED_S = 120e-6
DRIFT_WINDOW_S = 10e-6
DRIFT_LIMIT = 60e-6
STAGES = 9


def ring_search(env, folder, vdd, target, name):
    """VC2 at which the ring alone, biased and enabled, runs at target."""
    control = []
    for index, level in enumerate(SEARCH_LEVELS):
        control += [f"alter vvc2 dc = {level}", f"tran 2n {SEARCH_S:.3e} 0 20n uic",
                    f"write {name}_{index}.raw v(t0)"]
    body = "\n".join([
        name, f".include {env['header']}", f".include {env['netlist']}",
        f"vsup vdd 0 {vdd}",
        "xbias vdd 0 vdd ready ibcb ibring bias",
        "xlcb ibcb ibcb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        "vvc2 vc2x 0 0.55",
        "rvc2 vc2x vc2 10k",
        "xring vdd 0 vdd ready vc2 ibring vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring",
        *(f"cl{k} t{k} 0 4f" for k in range(STAGES)),
        ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n"
    spicerun.run(folder, name, body)
    frequencies = []
    for index in range(len(SEARCH_LEVELS)):
        waves = rawfile.vectors(folder / f"{name}_{index}.raw")
        frequencies.append(measure.mean_frequency(waves["time"], waves["v(t0)"], vdd / 2,
                                                  SEARCH_S - SEARCH_TAIL_S, SEARCH_S))
    return level_for(SEARCH_LEVELS, frequencies, target), frequencies


def level_for(levels, frequencies, target):
    """Interpolate, or extrapolate from the nearest pair, the level that gives target."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) >= 0):
        raise measure.MeasureError(f"ring frequency does not fall with VC2: {frequencies}")
    order = np.argsort(frequencies)
    f, v = frequencies[order], levels[order]
    if target <= f[0]:
        k = 0
    elif target >= f[-1]:
        k = len(f) - 2
    else:
        k = int(np.searchsorted(f, target)) - 1
    return float(v[k] + (target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def top_cell():
    """The sensor's top subcircuit alone; its leaf cells come from the netlist that signoff hands over."""
    text = (ROOT / "spice" / "kitwienfll.spice").read_text()
    end = text.index(".ends kitwienfll")
    return text[: end + len(".ends kitwienfll")]


def closed_loop_deck(env, vdd, level, name, extra=""):
    # one edge in the ring: alternate levels, with the break between the last stage and the first
    ring_ic = " ".join(f"v(xdut.xring.n{k})={vdd if k % 2 else 0}" for k in range(STAGES))
    nodes = " ".join(f"v(xdut.{node})={level:.5f}" for node in ("vc1", "vc2", "xint.na", "xint.nb"))
    return "\n".join([
        name, f".include {env['header']}", f".include {env['netlist']}",
        top_cell(),
        extra,
        f"vsup vdd 0 {vdd}",
        "xdut vdd 0 vdd clk9 kitwienfll",
        "cclk9 clk9 0 5f",
        f".ic {nodes} {ring_ic}",
        ".control", "set num_threads=1",
        f"tran 2n {CLOSED_S:.3e} 0 20n",
        f"write {name}.raw v(xdut.tap0) v(xdut.vc1) v(xdut.vc2)",
        ".endc", ".end"]) + "\n"


def closed_loop_frequency(folder, name, vdd):
    """Mean ring frequency over the last drift window, and its drift from the window before."""
    waves = rawfile.vectors(folder / f"{name}.raw")
    time, tap = waves["time"], waves["v(xdut.tap0)"]
    stop = time[-1]
    last = measure.mean_frequency(time, tap, vdd / 2, stop - DRIFT_WINDOW_S, stop)
    before = measure.mean_frequency(time, tap, vdd / 2, stop - 2 * DRIFT_WINDOW_S, stop - DRIFT_WINDOW_S)
    return last, last / before - 1
