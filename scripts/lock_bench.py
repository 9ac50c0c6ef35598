"""Whole sensor from enable with the counter under d_cosim: lock time, locked ratio against four
times the bridge's own centre at the corner (into a virtual ground), the counter's code over the last full window, the legs'
phases after CH1 and the supply power.

In CI the run ends one full window after lock, with the window set at each corner to hold at least
230 clk9 counts. With LOCK_RUN=full (make lock) it runs the specification's 300 us, and with LOCK_RUN=crossing (make
crossings-lock) 120 us at any corner. LOCK_MAXSTEP (seconds) tightens the transient's 20 ns step limit
for a run by hand."""

import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bridgeac  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "counter_cosim.vvp"
SAVED = ("v(xdut.tap0) v(ref) v(done) v(en) i(vsup) v(xdut.vc1) v(xdut.vc2) v(xdut.ch) "
         "v(xdut.dp0) v(xdut.dp1) v(xdut.dp2)")
LOCK_BAND = 0.01
LEG_DEGREES = (50.0, 90.0, 130.0)
LEG_TOLERANCE = 10.0
LEG_PERIODS = 4
# a last entry into the band counts as lock only when the run goes on this long after it
MIN_STAY_S = 16e-6


@dataclass(frozen=True)
class Run:
    enable_s: float
    ref_period_s: float
    tconv: int
    stop_s: float
    minutes: int


# windows of 16 to 64 us end within 135 us of enable and hold 230 clk9 counts or more
CI_RUNS = {
    "ss_cold": Run(2.05e-6, 1e-6, 4, 68e-6, 97),
    "tt": Run(2.05e-6, 1e-6, 5, 100e-6, 97),
    "ff_hot": Run(2.05e-6, 2e-6, 5, 133e-6, 97),
}
FULL_RUN = Run(4.05e-6, 4e-6, 4, 300e-6, 600)
# make crossings-lock: 32 us windows to 120 us, for a lock within about 85 us of enable
CROSSING_RUN = Run(2.05e-6, 1e-6, 5, 120e-6, 240)
MAX_STEP_S = 20e-9


def max_step(text):
    """The transient's step limit: 20 ns, or a tighter one from LOCK_MAXSTEP."""
    if not text:
        return MAX_STEP_S
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"LOCK_MAXSTEP={text!r}: not a number of seconds") from None
    if not 0 < value <= MAX_STEP_S:
        raise measure.MeasureError(f"LOCK_MAXSTEP={text!r}: only a step above zero and up to 20 ns")
    return value


def lock_held(settled, lock_s, enable_s, end_s):
    """True when the ring ends the run in the band and has stayed there MIN_STAY_S or more."""
    return settled and end_s - (enable_s + lock_s) >= MIN_STAY_S


def chosen_run(corner, mode):
    if mode == "full":
        return FULL_RUN
    if mode == "crossing":
        return CROSSING_RUN
    if mode:
        raise measure.MeasureError(f"LOCK_RUN={mode!r}: only 'full', 'crossing' or unset")
    if corner not in CI_RUNS:
        raise measure.MeasureError(f"no window is set for corner {corner!r}")
    return CI_RUNS[corner]


def deck(env, vdd, run, step_s=MAX_STEP_S):
    """The whole sensor powered up from zero, enable, reference clock and counter pins."""
    tconv = " ".join("hi" if run.tconv >> bit & 1 else "lo" for bit in range(4))
    return "\n".join([
        "whole sensor locking from enable",
        f".include {env['header']}", f".include {env['netlist']}",
        spicerun.top_cell(),
        # an ideal supply at its level from the first step, every node starting from zero; a source
        # resistance or a ramp stops the power-up on 'timestep too small'
        f"vsup vdd 0 {vdd}",
        f"ven enx 0 pwl(0 0 {run.enable_s:.4e} 0 {run.enable_s + 1e-9:.4e} {vdd})",
        "ren enx en 1k",
        "xdut vdd 0 en clk9 kitwienfll",
        "cclk9 clk9 0 5f",
        f"vref refx 0 pulse(0 {vdd} 0 1n 1n {run.ref_period_s / 2 - 1e-9:.4e} {run.ref_period_s:.4e})",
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
        # ngspice sets trtol 1 with xspice devices in the circuit; it is written out because at 3 or 7
        # newton diverges at divider edges and the run stops on a nan iterate
        ".option trtol=1",
        ".control", "set num_threads=1",
        # the operating point does not converge with the co-simulated counter, so the run powers up from zero
        f"tran 2n {run.stop_s:.4e} 0 {step_s:.4e} uic",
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


def leg_phases(chopper_edges, leg_edges, drive_period):
    """Mean delay of each leg's rising edge after the rising edge of CH1 before it, in degrees of the
    drive period, over the last LEG_PERIODS chopper periods."""
    if chopper_edges.size < LEG_PERIODS + 1:
        raise measure.MeasureError("too few CH1 edges to take the legs' phases")
    phases = []
    for edges in leg_edges:
        delays = []
        for start in chopper_edges[-LEG_PERIODS - 1:-1]:
            after = edges[edges > start]
            if after.size == 0:
                raise measure.MeasureError("a leg has no edge after CH1")
            delays.append((after[0] - start) / drive_period * 360.0)
        phases.append(float(np.mean(delays)))
    return phases


def check_legs(phases):
    for found, wanted in zip(phases, LEG_DEGREES):
        if abs(found - wanted) > LEG_TOLERANCE:
            raise measure.MeasureError(
                f"legs at {', '.join(f'{p:.1f}' for p in phases)} degrees after CH1, not 50, 90 and 130")


def main():
    env = spicerun.environment()
    folder, vdd = env["folder"], env["vdd"]
    run = chosen_run(env["corner"], os.environ.get("LOCK_RUN", ""))
    step_s = max_step(os.environ.get("LOCK_MAXSTEP", ""))
    f0 = bridgeac.alone(env, folder, env["temp"])
    if not COSIM.is_file():
        raise measure.MeasureError(f"{COSIM} is not built; run make cosim")
    link = folder / "counter.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.run(folder, "lock", deck(env, vdd, run, step_s), minutes=run.minutes)
    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    analyse(folder, vdd, f0, run)
    print(f"cpu_s = {cpu_s:.0f}")
    print(f"cpu_s_per_us = {cpu_s / (run.stop_s * 1e6):.1f}")


def analyse(folder, vdd, f0, run):
    waves = rawfile.vectors(folder / "lock.raw")
    time = waves["time"]
    half = vdd / 2
    target = 4 * f0

    # last full window, checked against the reference edges
    ref_edges = measure.crossings(time, waves["v(ref)"], half)
    done_edges = measure.crossings(time, waves["v(done)"], half)
    if done_edges.size < 2:
        raise measure.MeasureError("fewer than two windows ended")
    window_start, window_stop = done_edges[-2], done_edges[-1]
    periods, window_s = measure.window_periods(ref_edges, window_start, window_stop)
    if periods != 1 << run.tconv:
        raise measure.MeasureError(f"the last window spans {periods} reference periods, not {1 << run.tconv}")
    counts = read_counts(folder / "counts.txt")
    after = [row for row in counts if row[0] > window_stop]
    if not after:
        raise measure.MeasureError("no count logged after the last window ended")
    code, overflow = after[0][1], after[0][2]

    # ring frequency against four times the centre
    mid, ring = measure.frequency(time, waves["v(xdut.tap0)"], half)
    lock_s, settled = measure.settle_time(mid, ring, target, LOCK_BAND, run.enable_s)
    locked = lock_held(settled, lock_s, run.enable_s, time[-1])
    locked_frequency = measure.mean_frequency(time, waves["v(xdut.tap0)"], half, window_start, window_stop)

    # legs against CH1 at the end of the run
    drive_period = 4 / locked_frequency
    chopper = measure.crossings(time, waves["v(xdut.ch)"], half)
    legs = [measure.crossings(time, waves[f"v(xdut.{leg})"], half) for leg in ("dp0", "dp1", "dp2")]
    phases = leg_phases(chopper[:-1], legs, drive_period)

    tail = time >= window_start
    supply_a = -np.trapezoid(waves["i(vsup)"][tail], time[tail]) / (time[tail][-1] - time[tail][0])

    print(f"f0_khz = {f0 * 1e-3:.4f}")
    # an unlocked run prints no lock time, so that the row cannot pass on the run's length
    if locked:
        print(f"lock_us = {lock_s * 1e6:.2f}")
    elif settled:
        print(f"note: the ring entered the 1% band for the last time {lock_s * 1e6:.2f} us after EN, less than "
              f"{MIN_STAY_S * 1e6:.0f} us before the run ended, so no lock time is printed")
    else:
        print("note: the ring is still outside the 1% band at the end of the run, so no lock time is printed")
    print(f"ratio = {locked_frequency / target:.5f}")
    print(f"code = {code}")
    print(f"ovf = {overflow}")
    print(f"code_ratio = {code / (36 * f0 * window_s):.5f}")
    print(f"window_start_us = {window_start * 1e6:.3f}")
    print(f"window_us = {window_s * 1e6:.3f}")
    for leg, degrees in zip(("m40", "0", "p40"), phases):
        print(f"leg_{leg}_deg = {degrees:.2f}")
    print(f"vc1_v = {np.mean(waves['v(xdut.vc1)'][tail]):.4f}")
    print(f"supply_uw = {supply_a * vdd * 1e6:.3f}")
    check_legs(phases)
    if window_start < run.enable_s + lock_s and locked:
        print("note: the judged window started before the ring entered the 1% band for the last time")


if __name__ == "__main__":
    spicerun.guarded(main, "lock bench")
