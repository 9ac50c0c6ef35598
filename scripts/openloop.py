"""Open-loop detector: bridge and buffer driven from ideal ring taps through the real divider and
drivers, biased by the bias cell, with VC1 held at a given level; and the secant search for its zero."""

import re
from pathlib import Path

import numpy as np

import measure
import rawfile
import spicerun

SETTLE_PERIODS = 4
AVERAGE_PERIODS = 1
RING_BIAS_PORT = 5
BRIDGE_LEVEL = 0.2
RELEASE_S = 0.5e-6


def subckt(text, name):
    """Port list and device lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends\b", joined)
    if not match:
        raise measure.MeasureError(f"no subcircuit {name} in the netlist")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line.strip() for line in match.group(2).splitlines()]
    return ports, [line for line in lines if line and line[0] not in "*."]


def ring_bias_load(text, node="ibring"):
    """The ring's bias-input diodes, taken from the ring cell, as a static load on the bias cell.

    The ring itself would add about a hundred devices to every transient while it stands still.
    """
    ports, lines = subckt(text, "ring")
    if len(ports) <= RING_BIAS_PORT:
        raise measure.MeasureError(f"the ring has {len(ports)} ports, too few for a bias input")
    ib, vss = ports[RING_BIAS_PORT], ports[1]
    copies = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or "mos" not in fields[5].lower():
            continue
        drain, gate, source, bulk = fields[1:5]
        if drain != ib or gate != ib:
            continue
        if source != vss or bulk != vss:
            raise measure.MeasureError(f"ring bias device {fields[0]} does not sit on vss")
        copies.append(" ".join([f"{fields[0]}_load", node, node, "0", "0", *fields[5:]]))
    if not copies:
        raise measure.MeasureError(f"no diode on the ring's bias input {ib}")
    return "\n".join(copies)


def tap_buffers(text, ring, vdd, taps):
    """Ring taps from the ring cell's own tap buffers, each driven at its stage node by an ideal source
    that slews over one stage delay, as a starved stage does.

    The divider clocked from ideal 1 ns edges through 200 ohm met NaN iterates at its tap 0 edges; the
    real buffers give it the edges and source impedance of the whole circuit.
    """
    ports, lines = subckt(text, "ring")
    vdd_port, vss_port = ports[0], ports[1]
    period = 1.0 / ring
    slew = period / 18
    transistors = [fields for fields in (line.split() for line in lines)
                   if fields[0].lower().startswith("x") and len(fields) > 5 and "mos" in fields[5].lower()]
    out = []
    for k in taps:
        stage, middle, tap = f"n{k}", f"b{k}", f"tap{k}"
        chosen = [fields for fields in transistors if fields[1] in (middle, tap) and fields[2] in (stage, middle)]
        if len(chosen) < 4:
            raise measure.MeasureError(f"no two-stage buffer from {stage} to {tap} in the ring cell")
        rename = {stage: f"node{k}", middle: f"buf{k}", tap: tap, vdd_port: "vdd", vss_port: "0"}
        for fields in chosen:
            nets = [rename.get(net, net) for net in fields[1:5]]
            unknown = [net for net in nets if net not in rename.values()]
            if unknown:
                raise measure.MeasureError(f"tap buffer device {fields[0]} reaches {unknown}")
            out.append(" ".join([f"{fields[0]}_copy", *nets, *fields[5:]]))
        # node k crosses mid-rail k/18 of a period after node 0, plus half a period for odd k
        centre = (k / 18 + (0.5 if k % 2 else 0.0)) % 1.0 * period
        start = (centre - slew / 2) % period
        out.append(f"vnode{k} node{k} 0 pulse(0 {vdd} {start:.6e} {slew:.6e} {slew:.6e} "
                   f"{period / 2 - slew:.6e} {period:.6e})")
    return "\n".join(out)


def bias_lines(netlist, cb_bias="ib", integrator=False):
    """The bias cell enabled, its ring output loaded as the ring loads it, its buffer output into
    cb_bias, and its integrator output into ibint, loaded by a diode when the deck has no integrator."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+bias\s", text):
        raise measure.MeasureError(f"{netlist}: no bias cell; the bench must list it among its cells")
    return "\n".join([
        "xbias vdd 0 vdd ready ibcb ibring rep ibint bias",
        *([] if integrator else
          ["xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"]),
        ring_bias_load(text),
        f"vib ibcb {cb_bias} 0",
    ])


def detector_deck(env, vdd, ring, name):
    """Bridge, buffer and integrator open loop: taps from the ring's own buffers at the frequency ring,
    the real divider and drivers, the bias cell, and VC1 held at rep by the integrator's amplifier once
    the bench releases its preset."""
    period = 4.0 / ring
    stop = RELEASE_S + (SETTLE_PERIODS + AVERAGE_PERIODS + 1) * period
    text = Path(env["netlist"]).read_text()
    return "\n".join([
        name, f".include {env['header']}", f".include {env['netlist']}",
        f"vsup vdd 0 {vdd}",
        tap_buffers(text, ring, vdd, (0, 1, 8)),
        "xdiv vdd 0 tap0 tap1 tap8 q0 q1 chop legm leg0 legp divider",
        "xdrv vdd 0 chop legm leg0 legp dp0 dp1 dp2 dn0 dn1 dn2 ch chb chq chqb drivers",
        "xbr dp0 dp1 dp2 dn0 dn1 dn2 bp bn 0 bridge",
        bias_lines(env["netlist"], integrator=True),
        "xcb vdd 0 bp bn ch chb chq chqb ib out rep cb",
        "vout out vc1 0",
        # the ring is not in the deck; its follower's copy of rep stands in for vmid through 20 kohm
        "evmid vmidx 0 rep 0 1",
        "rvmid vmidx vmid 20k",
        # the preset holds the amplifier as a follower of rep until the release
        f"vrel relx 0 pwl(0 0 {RELEASE_S:.4e} 0 {RELEASE_S + 1e-9:.4e} {vdd})",
        "rrel relx release 1k",
        "xint vdd 0 vdd release ibint rep vmid vc1 vc2 q0 q1 integrator",
        # plain newton from zero can meet a singular pivot at the bridge's series node, which hangs on
        # the buffer input through 270 kohm of rsil; starting the bridge outputs near the input level avoids it
        # the series and middle nodes sit at that level too at dc: with only the outputs set, the operating
        # point of one mismatch sample at tt failed both gmin steppings and met a singular matrix at the
        # series node in source stepping (detector bench, tt sample 3, commit c7bae0e), and with all six set
        # dynamic gmin stepping converged there
        f".nodeset v(bp)={BRIDGE_LEVEL} v(bn)={BRIDGE_LEVEL} "
        + " ".join(f"v(xbr.{node})={BRIDGE_LEVEL}" for node in ("sp", "sn", "xp", "xn")),
        # newton iterates diverge at divider edges at a looser truncation tolerance
        ".option trtol=1",
        ".control", "set num_threads=1",
        # with 20 ns newton diverged at a tap-8 edge in the +40 degree leg's flop and the run stopped
        # (detector bench, tt sample 6, commit 8b7836a); 10 ns costs about 3 % more cpu at ff_hot
        f"tran 1n {stop:.6e} 0 10n",
        f"write {name}.raw i(vout) i(vib) v(ch) v(vc1) v(rep)",
        ".endc", ".end"]) + "\n"


def period_means(time, current, edges):
    """Mean of current over each interval between successive edges."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("time and current must be equal arrays of two points or more")
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("need two or more rising edges inside the run")
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        values = np.interp(grid, time, current)
        means.append(np.trapezoid(values, grid) / (stop - start))
    return np.array(means)


def detector(env, folder, vdd, ring, name):
    """DC current into VC1 over whole drive periods after settling, the bias cell's buffer current, and
    VC1 against rep over those periods: its mean and its largest excursion."""
    period = 4.0 / ring
    spicerun.run(folder, name, detector_deck(env, vdd, ring, name))
    waves = rawfile.vectors(folder / f"{name}.raw")
    time = waves["time"]
    edges = measure.crossings(time, waves["v(ch)"], vdd / 2)
    edges = edges[edges > RELEASE_S + SETTLE_PERIODS * period][: AVERAGE_PERIODS + 1]
    if edges.size < AVERAGE_PERIODS + 1:
        raise measure.MeasureError(f"{name}: too few chopper periods to average")
    current = float(np.mean(period_means(time, waves["i(vout)"], edges)))
    inside = (time >= edges[0]) & (time <= edges[-1])
    bias = float(np.mean(waves["i(vib)"][inside]))
    error = waves["v(vc1)"][inside] - waves["v(rep)"][inside]
    return {"current": current, "bias": bias, "vc1_rep": float(np.mean(error)),
            "vc1_peak": float(np.max(np.abs(error)))}


def secant(function, x0, x1, tolerance, runs, y0=None, y1=None, bounds=None, y_tolerance=0.0):
    """Zero of function by the secant method from x0 and x1.

    Stops once the next step is within tolerance and returns its point, which is the zero of the
    line through the last two runs, or once the last value is within y_tolerance of zero and returns
    that run's point. Values y0 and y1 already known are not run again. Every call of function counts
    against runs, and the search fails when it has not converged within them.
    Returns (zero, [(x, y), ...] in the order run).
    """
    if runs < 0 or tolerance <= 0:
        raise measure.MeasureError("runs must not be negative and tolerance must be positive")
    history = []
    calls = 0

    def call(x):
        nonlocal calls
        if calls >= runs:
            raise measure.MeasureError(f"secant search did not converge within {runs} runs: {history}")
        calls += 1
        y = float(function(x))
        if not np.isfinite(y):
            raise measure.MeasureError(f"function is not finite at {x}")
        history.append((x, y))
        return y

    if y0 is None:
        y0 = call(x0)
    if y1 is None:
        y1 = call(x1)
    while True:
        if abs(y1) <= y_tolerance:
            return x1, history
        if y1 == y0:
            raise measure.MeasureError(f"secant search is flat between {x0} and {x1}")
        x2 = x1 - y1 * (x1 - x0) / (y1 - y0)
        if bounds is not None and not bounds[0] <= x2 <= bounds[1]:
            raise measure.MeasureError(f"secant step to {x2} leaves {bounds}: {history}")
        if abs(x2 - x1) <= tolerance:
            return x2, history
        x0, y0 = x1, y1
        x1, y1 = x2, call(x2)
