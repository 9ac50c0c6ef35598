import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import rawfile  # noqa: E402
import start_post  # noqa: E402

VDD = 1.2
STEP = 1e-9
REFERENCE = {"i(vmcb)": 0.5e-6, "i(vmrg)": 0.5e-6}
FREQUENCY = 1e6


def square(time, frequency, start, vdd=VDD, delay=0.0):
    """A square wave from start on, low before; rising edges at start + delay + k / frequency."""
    phase = (time - start - delay) * frequency
    wave = np.where((phase % 1.0) < 0.5, vdd, 0.0)
    return np.where(time >= start + delay, wave, 0.0)


def waves(stop=40e-6, enable_at=10e-6, current_at=14e-6, ring_at=16e-6, ring_frequency=FREQUENCY,
          current_sign=1.0):
    time = np.arange(0.0, stop, STEP)
    supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * VDD
    enable = np.where(time >= enable_at, VDD, 0.0)
    current = np.where(time >= current_at, 0.5e-6, 0.05e-6) * current_sign
    tap0 = square(time, ring_frequency, ring_at)
    # one circulating edge: tap 1 falls 1/18 of a period after tap 0 rises
    tap1 = VDD - square(time, ring_frequency, ring_at, delay=1 / (18 * ring_frequency))
    return {"time": time, "v(vdd)": supply, "v(en)": enable, "v(ready)": np.where(time > 12e-6, VDD, 0.0),
            "i(vmcb)": current, "i(vmrg)": current.copy(), "v(t0)": tap0, "v(t1)": tap1}


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


# settling

def test_settle_known_answer():
    seconds = start_post.settle("case", waves(), VDD, REFERENCE, FREQUENCY)
    # the ring's first period ends at 17 us, so its first in-band sample is at 16.5 us, 6.5 us after enable
    assert seconds == pytest.approx(6.5e-6, abs=2 * STEP)


def test_settle_takes_the_later_of_current_and_ring():
    current_late = start_post.settle("case", waves(current_at=25e-6), VDD, REFERENCE, FREQUENCY)
    ring_late = start_post.settle("case", waves(current_at=12e-6, ring_at=20e-6), VDD, REFERENCE, FREQUENCY)
    assert current_late == pytest.approx(15e-6, abs=2 * STEP)
    assert ring_late == pytest.approx(10.5e-6, abs=2 * STEP)


def test_ring_at_twice_the_reference_fails():
    with pytest.raises(measure.MeasureError, match="ring"):
        start_post.settle("case", waves(ring_frequency=2 * FREQUENCY), VDD, REFERENCE, FREQUENCY)


def test_current_of_wrong_sign_fails():
    with pytest.raises(measure.MeasureError, match="outside the band"):
        start_post.settle("case", waves(current_sign=-1.0), VDD, REFERENCE, FREQUENCY)


def test_half_the_reference_current_fails():
    half = {name: 2 * value for name, value in REFERENCE.items()}
    with pytest.raises(measure.MeasureError, match="outside the band"):
        start_post.settle("case", waves(), VDD, half, FREQUENCY)


def test_start_instant_is_the_later_event():
    wave = waves(enable_at=10e-6)
    assert start_post.start_instant(wave["time"], wave["v(vdd)"], wave["v(en)"], VDD) == pytest.approx(10e-6, abs=STEP)
    wave = waves(enable_at=1.2e-6)
    # supply reaches 95% at 1.95 us, after enable
    assert start_post.start_instant(wave["time"], wave["v(vdd)"], wave["v(en)"], VDD) == pytest.approx(1.95e-6,
                                                                                                       abs=STEP)


# ring edges and references

def test_single_edge_passes_and_three_edges_fail():
    wave = waves()
    start_post.check_single_edge("case", wave, VDD)
    wave["v(t1)"] = VDD - square(wave["time"], FREQUENCY, 16e-6, delay=1 / (6 * FREQUENCY))
    with pytest.raises(measure.MeasureError, match="edges in the ring"):
        start_post.check_single_edge("case", wave, VDD)


def test_references_known_answer():
    currents, frequency = start_post.references(waves(), VDD)
    assert currents["i(vmcb)"] == pytest.approx(0.5e-6)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)


def test_reference_without_current_fails():
    wave = waves()
    wave["i(vmrg)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="not conducting"):
        start_post.references(wave, VDD)


# the 1.03 V rail

def rail_waves(ready_at):
    time = np.arange(0.0, 30e-6, 10e-9)
    supply = np.clip((time - 1e-6) / 10e-6, 0, 1) * 1.03
    ready = np.where(time >= ready_at, 1.03, 0.0) if ready_at else np.zeros_like(time)
    return {"time": time, "v(vdd)": supply, "v(en)": supply.copy(), "v(ready)": ready}


def test_rail_ready_known_answer():
    # 95% of the ramp is reached at 10.5 us
    assert start_post.rail_ready(rail_waves(20e-6)) == pytest.approx(9.5e-6, abs=20e-9)


def test_rail_without_ready_fails():
    with pytest.raises(measure.MeasureError, match="ready does not rise"):
        start_post.rail_ready(rail_waves(None))


# files

def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        start_post.main(tmp_path)


def test_garbled_raw_fails(tmp_path):
    wave = waves(stop=20e-6)
    write_ascii_raw(tmp_path / "start_ref.raw", {key: value[::10] for key, value in wave.items()})
    text = (tmp_path / "start_ref.raw").read_text().replace("\t1.2", "\tx.2", 1)
    (tmp_path / "start_ref.raw").write_text(text)
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        start_post.main(tmp_path)


def test_truncated_raw_fails(tmp_path):
    wave = waves(stop=20e-6)
    write_ascii_raw(tmp_path / "start_ref.raw", {key: value[::10] for key, value in wave.items()})
    text = (tmp_path / "start_ref.raw").read_text()
    (tmp_path / "start_ref.raw").write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        start_post.main(tmp_path)


def test_ring_edge_before_the_start_is_ignored():
    wave = waves()
    # one edge during power-up, long before enable, must not count as a period
    wave["v(t0)"] = np.where((wave["time"] > 1.5e-6) & (wave["time"] < 1.6e-6), VDD, wave["v(t0)"])
    seconds = start_post.settle("case", wave, VDD, REFERENCE, FREQUENCY)
    assert seconds == pytest.approx(6.5e-6, abs=2 * STEP)
