import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import detector_bench  # noqa: E402
import measure  # noqa: E402
import openloop  # noqa: E402

RING_HEAD = """* cells
.subckt ring vdd vss en ready vc2 ib rep vmid tap0 tap1 tap8
xmib ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoff ib enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcib ib vss cap_cmim w=10u l=10u
xmref vbp ib nref vss sg13_lv_nmos w=2.2u l=2u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
"""
# the tap buffers of taps 0, 1 and 8: a long-channel inverter, then the output inverter
TAP_BUFFERS = "".join(
    f"xbp{k} b{k} n{k} vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1\n"
    f"xbn{k} b{k} n{k} vss vss sg13_lv_nmos w=0.15u l=2u ng=1\n"
    f"xop{k} tap{k} b{k} vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1\n"
    f"xon{k} tap{k} b{k} vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1\n" for k in (0, 1, 8))
RING = RING_HEAD + TAP_BUFFERS + """.ends ring
.subckt bias vdd vss en ready ibcb ibring irep ibint
.ends bias
"""


# secant search

def test_secant_finds_the_zero_of_a_line_in_three_runs():
    calls = []

    def line(x):
        calls.append(x)
        return 1.2e3 * (x - 1.00314)

    zero, history = openloop.secant(line, 0.995, 1.005, 1e-6, 5)
    assert zero == pytest.approx(1.00314, abs=1e-9)
    assert len(calls) == len(history) == 3
    assert [x for x, _ in history] == calls


def test_secant_on_a_curve_converges_within_its_tolerance():
    def curve(x):
        return math.exp(3 * (x - 0.5)) - 2

    zero, history = openloop.secant(curve, 0.4, 0.6, 1e-9, 8)
    assert zero == pytest.approx(0.5 + math.log(2) / 3, abs=1e-8)
    assert len(history) <= 8


def test_secant_runs_no_value_it_is_given():
    calls = []

    def line(x):
        calls.append(x)
        return 2.0 - x

    zero, _ = openloop.secant(line, 0.0, 1.0, 1e-9, 2, y0=2.0, y1=1.0)
    assert zero == pytest.approx(2.0)
    assert calls == [2.0]


def test_secant_that_does_not_converge_fails_within_its_runs():
    calls = []

    def no_zero(x):
        calls.append(x)
        return 1.0 + (x - 0.3) ** 2

    with pytest.raises(measure.MeasureError, match="did not converge within 6 runs"):
        openloop.secant(no_zero, 0.0, 1.0, 1e-6, 6)
    assert len(calls) == 6


def test_secant_fails_on_a_flat_pair():
    with pytest.raises(measure.MeasureError, match="flat"):
        openloop.secant(lambda x: 3.0, 0.0, 1.0, 1e-6, 5)


def test_secant_fails_on_a_step_out_of_bounds():
    with pytest.raises(measure.MeasureError, match="leaves"):
        openloop.secant(lambda x: x - 5.0, 0.99, 1.01, 1e-6, 5, bounds=(0.9, 1.1))


def test_secant_fails_on_a_value_that_is_not_finite():
    with pytest.raises(measure.MeasureError, match="not finite"):
        openloop.secant(lambda x: float("nan"), 0.0, 1.0, 1e-6, 5)


# averages over chopper periods

def test_period_means_of_a_known_signal():
    time = np.linspace(0, 4e-6, 4001)
    current = 2e-9 + 1e-6 * np.sin(2 * np.pi * time / 1e-6) + np.where(time < 2e-6, 5e-9, 0.0)
    means = openloop.period_means(time, current, np.array([0.25e-6, 1.25e-6, 2.25e-6, 3.25e-6]))
    assert means[1] == pytest.approx(2e-9 + 3.75e-9, abs=5e-12)
    assert means[2] == pytest.approx(2e-9, abs=5e-12)
    assert means[0] == pytest.approx(7e-9, abs=5e-12)


def test_period_means_refuse_edges_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        openloop.period_means(time, np.zeros_like(time), np.array([0.5e-6, 2e-6]))
    with pytest.raises(measure.MeasureError):
        openloop.period_means(time, np.zeros_like(time), np.array([0.5e-6]))
    with pytest.raises(measure.MeasureError):
        openloop.period_means(time, np.zeros(5), np.array([0.1e-6, 0.5e-6]))


# bias cell and its load

def test_ring_bias_load_copies_the_diode_alone():
    load = openloop.ring_bias_load(RING)
    assert load.split("\n") == [
        "xmib_load ibring ibring 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"]


def test_ring_bias_load_fails_without_a_diode_or_a_ring():
    with pytest.raises(measure.MeasureError, match="no diode"):
        openloop.ring_bias_load(RING.replace("xmib ib ib", "xmib ib vbp"))
    with pytest.raises(measure.MeasureError, match="no subcircuit ring"):
        openloop.ring_bias_load(RING.replace(".subckt ring", ".subckt rung"))
    with pytest.raises(measure.MeasureError, match="does not sit on vss"):
        openloop.ring_bias_load(RING.replace("xmib ib ib vss vss", "xmib ib ib deg vss"))


def test_bias_lines_need_the_bias_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    lines = openloop.bias_lines(netlist).split("\n")
    assert lines[0] == "xbias vdd 0 vdd ready ibcb ibring rep ibint bias"
    assert lines[-1] == "vib ibcb ib 0"
    netlist.write_text(RING.replace(".subckt bias", ".subckt bios"))
    with pytest.raises(measure.MeasureError, match="no bias cell"):
        openloop.bias_lines(netlist)


# detector zero from a fast and a slow ring

def test_zero_ratio_from_a_fast_and_a_slow_run():
    assert detector_bench.zero_ratio(1.0e-9, -10.8e-9) == pytest.approx(0.99 + 0.02 * 10.8 / 11.8)
    assert detector_bench.zero_ratio(-10.8e-9, 1.0e-9) == pytest.approx(0.99 + 0.02 * 1.0 / 11.8)
    assert detector_bench.zero_ratio(6e-9, -6e-9) == pytest.approx(1.0)


def test_zero_ratio_fails_without_gain():
    with pytest.raises(measure.MeasureError):
        detector_bench.zero_ratio(2e-9, 2e-9)


def test_detector_deck_keeps_trtol_and_takes_the_bias_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    env = {"header": tmp_path / "header.spice", "netlist": netlist}
    deck = openloop.detector_deck(env, 1.08, 1.0e6, "det").split("\n")
    assert ".option trtol=1" in deck
    assert "xbias vdd 0 vdd ready ibcb ibring rep ibint bias" in deck
    assert not any(line.startswith("xlint") for line in deck)
    assert "xcb vdd 0 bp bn ch chb chq chqb ib out rep cb" in deck
    assert "xint vdd 0 vdd release ibint rep vmid vc1 vc2 q0 q1 integrator" in deck
    assert not any(line.startswith("vvc1") for line in deck)
    assert not any(line.startswith("iib") for line in deck)
    assert "xop0_copy tap0 buf0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1" in deck
    assert not any(line.startswith("vtap") for line in deck)


# taps through the ring's own buffers

def test_tap_buffers_copy_each_buffer_and_drive_its_stage_node():
    lines = openloop.tap_buffers(RING, 1.0e6, 1.2, (0, 8)).split("\n")
    assert "xbn8_copy buf8 node8 0 0 sg13_lv_nmos w=0.15u l=2u ng=1" in lines
    sources = [line for line in lines if line.startswith("vnode")]
    assert len(sources) == 2 and len(lines) == 10
    # stage 8 crosses mid-rail 8/18 of a period after stage 0, each slewing over a stage delay
    fields = sources[1].replace("pulse(", "").replace(")", "").split()
    start, slew = float(fields[5]), float(fields[6])
    assert slew == pytest.approx(1e-6 / 18)
    assert start + slew / 2 == pytest.approx(8 / 18 * 1e-6)


def test_tap_buffers_fail_without_a_buffer():
    with pytest.raises(measure.MeasureError, match="no two-stage buffer"):
        openloop.tap_buffers(RING, 1.0e6, 1.2, (2,))


def test_secant_stops_on_a_value_within_its_y_tolerance():
    calls = []

    def jittery(x):
        calls.append(x)
        return 0.01 * (x - 0.365) + (3e-5 if len(calls) % 2 else -3e-5)

    zero, history = openloop.secant(jittery, 0.32, 0.42, 0.3e-3, 6, y_tolerance=1e-4)
    assert abs(history[-1][1]) <= 1e-4
    assert zero == history[-1][0]
    assert len(calls) <= 6
    with pytest.raises(measure.MeasureError, match="did not converge"):
        openloop.secant(jittery, 0.32, 0.42, 1e-9, 6)


def test_crossover_of_the_one_integrator_loop():
    # 1.3 uA a unit ratio and 6 a volt into 80 pF: 1.3e-6 * 6 / (2 pi 80e-12) = 15.52 kHz
    assert detector_bench.crossover(1.3e-6, 6.0, 80e-12) == pytest.approx(15518, rel=1e-3)


def test_integrator_capacitance_needs_caps_from_vc1_to_vo(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator_core vdd vss vc1 vo vc2\nxcp vc1 vss cap_cmim w=58u l=58u\n"
                       "xch vc2 vmid cap_cmim w=5u l=5u\n.ends integrator_core\n")
    env = {"netlist": netlist, "header": tmp_path / "header.spice", "folder": tmp_path}
    with pytest.raises(measure.MeasureError, match="no cap_cmim from vc1 to vo"):
        detector_bench.integrator_capacitance(env)


# detector run on a synthetic record

def test_detector_known_answer(monkeypatch, tmp_path):
    ring = 1.0e6
    period = 4 / ring
    time = np.arange(0, openloop.RELEASE_S + (openloop.SETTLE_PERIODS + openloop.AVERAGE_PERIODS + 1) * period, 1e-9)
    phase = np.mod(time / period, 1.0)
    chopper = np.where(phase < 0.5, 1.2, 0.0)
    # a chopped current of 1 uA about a dc level of 12 nA, larger before the release settles
    current = 12e-9 + 1e-6 * np.sin(2 * np.pi * time / period) + np.where(time < 3 * period, 50e-9, 0.0)
    vc1 = 0.7 + 0.3e-3 + 4e-3 * np.sin(4 * np.pi * time / period)
    waves = {"time": time, "i(vout)": current, "i(vib)": np.full_like(time, 0.5e-6), "v(ch)": chopper,
             "v(vc1)": vc1, "v(rep)": np.full_like(time, 0.7)}
    monkeypatch.setattr(openloop.spicerun, "run", lambda folder, name, body, minutes=30: "")
    monkeypatch.setattr(openloop, "detector_deck", lambda env, vdd, ring, name: "")
    monkeypatch.setattr(openloop.rawfile, "vectors", lambda path: waves)
    result = openloop.detector({}, tmp_path, 1.2, ring, "det")
    assert result["current"] == pytest.approx(12e-9, abs=0.05e-9)
    assert result["bias"] == pytest.approx(0.5e-6)
    assert result["vc1_rep"] == pytest.approx(0.3e-3, abs=0.02e-3)
    assert result["vc1_peak"] == pytest.approx(4.3e-3, abs=0.02e-3)


def test_detector_of_a_truncated_record_fails(monkeypatch, tmp_path):
    time = np.arange(0, 3e-6, 1e-9)
    waves = {"time": time, "i(vout)": np.zeros_like(time), "i(vib)": np.zeros_like(time),
             "v(ch)": np.where(np.mod(time / 4e-6, 1) < 0.5, 1.2, 0.0), "v(vc1)": np.zeros_like(time),
             "v(rep)": np.zeros_like(time)}
    monkeypatch.setattr(openloop.spicerun, "run", lambda folder, name, body, minutes=30: "")
    monkeypatch.setattr(openloop, "detector_deck", lambda env, vdd, ring, name: "")
    monkeypatch.setattr(openloop.rawfile, "vectors", lambda path: waves)
    with pytest.raises(measure.MeasureError, match="too few chopper periods"):
        openloop.detector({}, tmp_path, 1.2, 1.0e6, "det")
