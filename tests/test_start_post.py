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
REFERENCE = {"i(vmcb)": 0.5e-6, "i(vmrg)": 0.5e-6, "i(vmrep)": 0.0, "i(vmint)": 0.2e-6}
FREQUENCY = 1e6


def square(time, frequency, start, vdd=VDD, delay=0.0):
    """A square wave from start on, low before; rising edges at start + delay + k / frequency."""
    phase = (time - start - delay) * frequency
    wave = np.where((phase % 1.0) < 0.5, vdd, 0.0)
    return np.where(time >= start + delay, wave, 0.0)


def waves(stop=40e-6, enable_at=10e-6, current_at=14e-6, ring_at=16e-6, ring_frequency=FREQUENCY,
          current_sign=1.0, keep_alive_off_at=11e-6, integrator_at=None):
    time = np.arange(0.0, stop, STEP)
    supply = np.clip((time - 1e-6) / 1e-6, 0, 1) * VDD
    enable = np.where(time >= enable_at, VDD, 0.0)
    current = np.where(time >= current_at, 0.5e-6, 0.05e-6) * current_sign
    integrator = np.where(time >= (integrator_at or current_at), 0.2e-6, 0.0)
    keep_alive = np.where(time >= keep_alive_off_at, 1e-12, 0.9e-6)
    tap0 = square(time, ring_frequency, ring_at)
    # one circulating edge: tap 1 falls 1/18 of a period after tap 0 rises
    tap1 = VDD - square(time, ring_frequency, ring_at, delay=1 / (18 * ring_frequency))
    return {"time": time, "v(vdd)": supply, "v(en)": enable, "v(ready)": np.where(time > 12e-6, VDD, 0.0),
            "i(vmcb)": current, "i(vmrg)": current.copy(), "i(vmrep)": keep_alive, "i(vmint)": integrator,
            "v(t0)": tap0, "v(t1)": tap1}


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


def test_ring_end_known_answer_and_sign():
    assert start_post.ring_end(waves(ring_frequency=1.25 * FREQUENCY), VDD, FREQUENCY) == pytest.approx(0.25, abs=1e-3)
    assert start_post.ring_end(waves(ring_frequency=0.8 * FREQUENCY), VDD, FREQUENCY) == pytest.approx(-0.2, abs=1e-3)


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


def test_start_instant_on_a_settled_supply_is_the_enable_edge():
    wave = waves(enable_at=10e-6)
    wave["v(vdd)"] = np.full_like(wave["time"], VDD)
    assert start_post.start_instant(wave["time"], wave["v(vdd)"], wave["v(en)"], VDD) == pytest.approx(10e-6, abs=STEP)
    assert start_post.settle("case", wave, VDD, REFERENCE, FREQUENCY) == pytest.approx(6.5e-6, abs=2 * STEP)


def test_start_instant_without_enable_fails():
    wave = waves(enable_at=50e-6)
    with pytest.raises(measure.MeasureError, match="enable never rose"):
        start_post.start_instant(wave["time"], wave["v(vdd)"], wave["v(en)"], VDD)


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


# every output of the bias cell

def test_settle_takes_the_latest_output_in_both_orders():
    integrator_late = start_post.settle("case", waves(current_at=11e-6, ring_at=11e-6, integrator_at=19e-6), VDD,
                                        REFERENCE, FREQUENCY)
    current_late = start_post.settle("case", waves(current_at=19e-6, ring_at=11e-6, integrator_at=12e-6), VDD,
                                     REFERENCE, FREQUENCY)
    assert integrator_late == pytest.approx(9e-6, abs=2 * STEP)
    assert current_late == pytest.approx(9e-6, abs=2 * STEP)
    keep_alive_late = start_post.settle("case", waves(current_at=11e-6, ring_at=11e-6, keep_alive_off_at=20e-6),
                                        VDD, REFERENCE, FREQUENCY)
    assert keep_alive_late == pytest.approx(10e-6, abs=2 * STEP)


def test_half_the_integrator_reference_fails():
    doubled = dict(REFERENCE, **{"i(vmint)": 0.4e-6})
    with pytest.raises(measure.MeasureError, match="vmint.*outside the band"):
        start_post.settle("case", waves(), VDD, doubled, FREQUENCY)


def test_keep_alive_left_on_fails():
    with pytest.raises(measure.MeasureError, match="vmrep.*outside the band"):
        start_post.settle("case", waves(keep_alive_off_at=50e-6), VDD, REFERENCE, FREQUENCY)


def test_keep_alive_band_is_a_tenth_of_the_smallest_output():
    # 0.2 uA is the smallest running output, so 19 nA of keep-alive passes and 21 nA does not
    wave = waves()
    wave["i(vmrep)"] = np.where(wave["time"] >= 11e-6, 19e-9, 0.9e-6)
    start_post.settle("case", wave, VDD, REFERENCE, FREQUENCY)
    wave["i(vmrep)"] = np.where(wave["time"] >= 11e-6, 21e-9, 0.9e-6)
    with pytest.raises(measure.MeasureError, match="vmrep"):
        start_post.settle("case", wave, VDD, REFERENCE, FREQUENCY)


def test_reference_with_the_keep_alive_on_fails():
    with pytest.raises(measure.MeasureError, match="not off while running"):
        start_post.references(waves(keep_alive_off_at=50e-6), VDD)


def test_references_of_every_output():
    currents, _ = start_post.references(waves(), VDD)
    assert currents["i(vmint)"] == pytest.approx(0.2e-6)
    assert currents["i(vmrg)"] == pytest.approx(0.5e-6)
    assert abs(currents["i(vmrep)"]) < 1e-11


def test_run_ending_right_after_settling_fails():
    # the ring is in band from 16.5 us, so a run to 18 us shows it there for less than the hold time
    with pytest.raises(measure.MeasureError, match="less than"):
        start_post.settle("case", waves(stop=18e-6), VDD, REFERENCE, FREQUENCY)


def test_last_entry_into_the_band_counts():
    # the bias current dips out of its band from 20 to 21 us, after its first entry at 14 us
    wave = waves()
    wave["i(vmcb)"] = np.where((wave["time"] >= 20e-6) & (wave["time"] < 21e-6), 0.3e-6, wave["i(vmcb)"])
    seconds = start_post.settle("case", wave, VDD, REFERENCE, FREQUENCY)
    assert seconds == pytest.approx(11e-6, abs=2 * STEP)


# the zero-current start

def zero_waves(ring_level, integrator_level):
    wave = waves(enable_at=1.2e-6)
    # the supply reaches 95% at 1.95 us
    early = wave["time"] < 3e-6
    wave["i(vmrg)"] = np.where(early, ring_level, wave["i(vmrg)"])
    wave["i(vmint)"] = np.where(early, integrator_level, wave["i(vmint)"])
    wave["i(vmcb)"] = np.where(early, 0.0, wave["i(vmcb)"])
    return wave


def test_zero_start_known_answer_in_both_orders():
    assert start_post.zero_start(zero_waves(10e-9, 2e-9), VDD, REFERENCE) == pytest.approx(0.02, abs=1e-6)
    assert start_post.zero_start(zero_waves(2e-9, 6e-9), VDD, REFERENCE) == pytest.approx(0.03, abs=1e-6)


def test_zero_start_with_current_flowing_fails():
    with pytest.raises(measure.MeasureError, match="zero current"):
        start_post.zero_start(zero_waves(0.25e-6, 0.0), VDD, REFERENCE)


def test_zero_start_takes_the_quietest_instant_after_the_start():
    wave = zero_waves(2e-9, 2e-9)
    # a kick at the start instant is allowed; zero current only before it is not
    wave["i(vmcb)"] = np.where(wave["time"] < 2.1e-6, 0.1e-6, wave["i(vmcb)"])
    assert start_post.zero_start(wave, VDD, REFERENCE) == pytest.approx(0.01, abs=1e-6)
    wave = zero_waves(2e-9, 2e-9)
    wave["i(vmcb)"] = np.where(wave["time"] < 1.9e-6, 0.0, 0.5e-6)
    with pytest.raises(measure.MeasureError, match="zero current"):
        start_post.zero_start(wave, VDD, REFERENCE)


# the whole post

def write_case(folder, name, wave):
    write_ascii_raw(folder / f"{name}.raw", {key: value[::20] for key, value in wave.items()})


def write_bench(folder, step_at=14e-6, ramp_at=18e-6):
    write_case(folder, "start_ref", waves())
    write_case(folder, "start_step", waves(current_at=step_at))
    write_case(folder, "start_zero", zero_waves(0.0, 0.0))
    write_case(folder, "start_ramp10", waves(current_at=ramp_at))
    rail = rail_waves(20e-6)
    rail.update({"v(t0)": np.zeros_like(rail["time"]), "v(t1)": np.zeros_like(rail["time"])})
    write_case(folder, "start_rail103", rail)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_main_prints_the_latest_case(tmp_path, capsys):
    # the zero case settles with its ring at 16.5 us, 14.55 us after the supply reaches 95%
    write_bench(tmp_path, step_at=26e-6)
    start_post.main(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["step_us"] == pytest.approx(16.0, abs=0.03)
    assert printed["zero_us"] == pytest.approx(14.55, abs=0.03)
    assert printed["ramp10_us"] == pytest.approx(8.0, abs=0.03)
    assert printed["short_settle_us"] == pytest.approx(16.0, abs=0.03)
    assert "settle_us" not in printed
    assert printed["ref_ibint_ua"] == pytest.approx(0.2)
    write_bench(tmp_path, ramp_at=28e-6)
    start_post.main(tmp_path)
    assert figures(capsys.readouterr().out)["short_settle_us"] == pytest.approx(18.0, abs=0.03)


def test_main_fails_on_one_bad_case_and_prints_the_rest(tmp_path, capsys):
    write_bench(tmp_path)
    write_case(tmp_path, "start_ramp10", waves(ring_frequency=0.8 * FREQUENCY))
    with pytest.raises(measure.MeasureError, match="start_ramp10"):
        start_post.main(tmp_path)
    printed = capsys.readouterr().out
    assert "step_us" in printed and "short_settle_us" not in printed
    assert figures(printed)["ramp10_ring_end_pct"] == pytest.approx(-20.0, abs=1.0)
    assert figures(printed)["step_ring_end_pct"] == pytest.approx(0.0, abs=1.0)


def test_ramp_bench_judges_only_the_1ms_case(tmp_path, capsys):
    write_case(tmp_path, "start_ref", waves())
    write_case(tmp_path, "start_ramp1000", waves(current_at=21e-6))
    start_post.main(tmp_path, "ramp")
    printed = figures(capsys.readouterr().out)
    assert printed["ramp1000_us"] == pytest.approx(11.0, abs=0.03)
    assert "short_settle_us" not in printed and "settle_us" not in printed
    write_case(tmp_path, "start_ramp1000", waves(ring_frequency=1.2 * FREQUENCY))
    with pytest.raises(measure.MeasureError, match="start_ramp1000"):
        start_post.main(tmp_path, "ramp")


def test_unknown_case_set_fails(tmp_path):
    write_bench(tmp_path)
    with pytest.raises(measure.MeasureError, match="unknown cases"):
        start_post.main(tmp_path, "long")


def test_main_without_a_case_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "start_zero.raw").unlink()
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        start_post.main(tmp_path)


def test_reference_keep_alive_limit_is_a_twentieth_of_the_smallest_output():
    wave = waves()
    wave["i(vmrep)"] = np.full_like(wave["time"], 9e-9)
    start_post.references(wave, VDD)
    wave["i(vmrep)"] = np.full_like(wave["time"], 11e-9)
    with pytest.raises(measure.MeasureError, match="not off while running"):
        start_post.references(wave, VDD)
