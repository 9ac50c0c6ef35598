"""Whole sensor from enable for 300 us with the counter under d_cosim: lock time, locked ratio
against four times the bridge centre at the corner, the counter's code, leg phases and supply power."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import measure  # noqa: E402
import nearlock  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "counter_cosim.vvp"
RUN_S = 300e-6
ENABLE_S = 4.05e-6
REF_PERIOD_S = 4e-6
TCONV = 4
RUN_MINUTES = 30
SAVED = ("v(xdut.tap0) v(ref) v(done) v(en) i(vsup) v(xdut.vc1) v(xdut.vc2) v(xdut.ch) "
         "v(xdut.dp0) v(xdut.dp1) v(xdut.dp2)")
REF_PERIODS = 16
LOCK_BAND = 0.01
TAIL_S = 40e-6


def deck(env, vdd):
    """The whole sensor powered up from zero, enable at ENABLE_S, reference clock and counter pins."""
    tconv = " ".join("hi" if TCONV >> bit & 1 else "lo" for bit in range(4))
    return "\n".join([
        "whole sensor locking from enable",
        f".include {env['header']}", f".include {env['netlist']}",
        nearlock.top_cell(),
        # an ideal supply at its level from the first step, every node starting from zero; a source
        # resistance or a ramp stops the power-up on 'timestep too small'
        f"vsup vdd 0 {vdd}",
        f"ven enx 0 pwl(0 0 {ENABLE_S:.4e} 0 {ENABLE_S + 1e-9:.4e} {vdd})",
        "ren enx en 1k",
        "xdut vdd 0 en clk9 kitwienfll",
        "cclk9 clk9 0 5f",
        f"vref refx 0 pulse(0 {vdd} 0 1n 1n {REF_PERIOD_S / 2 - 1e-9:.4e} {REF_PERIOD_S:.4e})",
        "rref refx ref 1k",
        f"vhi hi 0 {vdd}",
        "vlo lo 0 0",
        # in_low equal to in_high: an unknown state between them reaches Verilog as x and doubles every edge
        f".model tohdl adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)",
        f"abridge [clk9 ref en {tconv}] [dclk9 dref den dt0 dt1 dt2 dt3] tohdl",
        '.model counter d_cosim simulation="ivlng" sim_args=["./counter.vvp"]',
        "acount [dclk9 dref den dt0 dt1 dt2 dt3] [" + " ".join(f"c{bit}" for bit in range(20)) + " ddone dovf] counter",
        f".model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n)",
        "adone [ddone] [done] toanalog",
        "rdone done 0 1meg",
        ".save " + SAVED,
        # xspice devices cut trtol to 1 and triple the run; the counter only counts edges, so the
        # analog timestep keeps its usual tolerance. chgtol=1e-12 cuts the time points of the
        # bias and ring by three, which the sub-fF charge tolerance spent on weak-inversion nodes
        ".option xtrtol=7 chgtol=1e-12",
        ".control", "set num_threads=1",
        # the operating point does not converge with the co-simulated counter, so the run powers up from zero
        f"tran 2n {RUN_S:.4e} 0 20n uic",
        "write lock.raw " + SAVED,
        ".endc", ".end"]) + "\n"


def read_counts(path):
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    for line in lines:
        fields = line.split()
        if len(fields) != 3:
            raise measure.MeasureError(f"{path}: garbled line {line!r}")
        try:
            rows.append((float(fields[0]) * 1e-9, int(fields[1]), int(fields[2])))
        except ValueError:
            raise measure.MeasureError(f"{path}: garbled line {line!r}") from None
    return rows


def main():
    env = spicerun.environment()
    folder, vdd = env["folder"], env["vdd"]
    f0 = bridgeac.centres(env, folder, vdd, (env["temp"],))[0]
    if not COSIM.is_file():
        raise measure.MeasureError(f"{COSIM} is not built; run make cosim")
    link = folder / "counter.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    spicerun.run(folder, "lock", deck(env, vdd), minutes=RUN_MINUTES)
    return analyse(folder, vdd, f0)


def analyse(folder, vdd, f0):
    waves = rawfile.vectors(folder / "lock.raw")
    time = waves["time"]
    half = vdd / 2

    # ring frequency against four times the centre
    target = 4 * f0
    mid, ring = measure.frequency(time, waves["v(xdut.tap0)"], half)
    lock_s, locked = measure.settle_time(mid, ring, target, LOCK_BAND, ENABLE_S)
    stop = time[-1]
    locked_frequency = measure.mean_frequency(time, waves["v(xdut.tap0)"], half, stop - TAIL_S, stop)

    # last full window, checked against the reference edges
    ref_edges = measure.crossings(time, waves["v(ref)"], half)
    done_edges = measure.crossings(time, waves["v(done)"], half)
    if done_edges.size < 2:
        raise measure.MeasureError("fewer than two windows ended")
    periods, window_s = measure.window_periods(ref_edges, done_edges[-2], done_edges[-1])
    if periods != REF_PERIODS:
        raise measure.MeasureError(f"the last window spans {periods} reference periods, not {REF_PERIODS}")
    counts = read_counts(folder / "counts.txt")
    after = [row for row in counts if row[0] > done_edges[-1]]
    if not after:
        raise measure.MeasureError("no count logged after the last window ended")
    code, overflow = after[0][1], after[0][2]

    # leg edges against the chopper, in drive periods
    chop_edges = measure.crossings(time, waves["v(xdut.ch)"], half)
    drive_period = 4 / locked_frequency
    delays = []
    for leg in ("dp0", "dp1", "dp2"):
        leg_edges = measure.crossings(time, waves[f"v(xdut.{leg})"], half)
        leg_edges = leg_edges[leg_edges > chop_edges[-3]]
        delays.append((leg_edges[0] - chop_edges[-3]) / drive_period * 360.0)

    tail = time >= stop - TAIL_S
    supply_a = -np.trapezoid(waves["i(vsup)"][tail], time[tail]) / (time[tail][-1] - time[tail][0])

    print(f"f0_khz = {f0 * 1e-3:.4f}")
    print(f"lock_us = {lock_s * 1e6:.2f}")
    if not locked:
        print("note: the ring is still outside the 1% band at the end of the run")
    print(f"ratio = {locked_frequency / target:.5f}")
    print(f"code = {code}")
    print(f"ovf = {overflow}")
    print(f"code_ratio = {code / (36 * f0 * window_s):.5f}")
    print(f"window_us = {window_s * 1e6:.3f}")
    for leg, degrees in zip(("m40", "0", "p40"), delays):
        print(f"leg_{leg}_deg = {degrees:.2f}")
    print(f"supply_uw = {supply_a * vdd * 1e6:.3f}")


if __name__ == "__main__":
    spicerun.guarded(main, "lock bench")
