import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_bench  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
F0 = 250e3
STEP = 1e-9
RUN = lock_bench.Run(2.05e-6, 1e-6, 4, 60e-6, 1)
# ring frequency over 4 f0: slow at release, inside the band at 10 us, out again from 20 to 25 us,
# and in for good from 25 us
PROFILE = ((0.0, 0.94), (10e-6, 1.0), (20e-6, 1.05), (25e-6, 1.002))
LAST_COUNT, EARLIER_COUNT = 144, 141


def square(phase):
    return np.where(np.mod(phase, 1.0) < 0.5, VDD, 0.0)


def waves():
    time = np.arange(0.0, RUN.stop_s, STEP)
    ratio = np.zeros_like(time)
    for start, value in PROFILE:
        ratio[time >= start] = value
    ring_phase = np.cumsum(ratio * 4 * F0) * STEP
    drive_phase = ring_phase / 4
    ref_phase = time / RUN.ref_period_s
    # windows of 16 reference periods from enable, each ended by a done pulse one reference period long
    done = np.zeros_like(time)
    window = (1 << RUN.tconv) * RUN.ref_period_s
    for end in np.arange(RUN.enable_s + window, RUN.stop_s, window):
        done[(time >= end) & (time < end + RUN.ref_period_s)] = VDD
    return {
        "time": time,
        "v(xdut.tap0)": square(ring_phase),
        "v(ref)": square(ref_phase),
        "v(done)": done,
        "v(xdut.ch)": square(drive_phase),
        "v(xdut.dp0)": square(drive_phase - 50 / 360),
        "v(xdut.dp1)": square(drive_phase - 90 / 360),
        "v(xdut.dp2)": square(drive_phase - 130 / 360),
        "i(vsup)": np.full_like(time, -10e-6),
        "v(xdut.vc1)": np.full_like(time, 0.7),
    }


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    synthetic = waves()
    monkeypatch.setattr(lock_bench.rawfile, "vectors", lambda path: synthetic)
    window = (1 << RUN.tconv) * RUN.ref_period_s
    ends = np.arange(RUN.enable_s + window, RUN.stop_s, window)
    # the counter logs each window's count as its done pulse falls
    rows = [f"{(end + RUN.ref_period_s) * 1e9:.3f} {EARLIER_COUNT if k < len(ends) - 1 else LAST_COUNT} 0"
            for k, end in enumerate(ends)]
    (tmp_path / "counts.txt").write_text("\n".join(rows) + "\n")
    return tmp_path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_lock_analysis_known_answer(run_folder, capsys):
    lock_bench.analyse(run_folder, VDD, F0, RUN)
    found = figures(capsys.readouterr().out)
    # the last entry into the band, at 25 us, not the first at 10 us
    assert found["lock_us"] == pytest.approx(25e-6 * 1e6 - RUN.enable_s * 1e6, abs=1.5)
    assert found["ratio"] == pytest.approx(1.002, abs=2e-4)
    # the last window's count against 36 f0 times its 16 us
    assert found["code"] == LAST_COUNT
    assert found["code_ratio"] == pytest.approx(LAST_COUNT / (36 * F0 * 16e-6), rel=1e-4)
    assert found["window_us"] == pytest.approx(16.0, abs=0.01)
    assert [found["leg_m40_deg"], found["leg_0_deg"], found["leg_p40_deg"]] == pytest.approx([50, 90, 130], abs=1)
    assert found["supply_uw"] == pytest.approx(12.0, rel=1e-3)


def test_lock_analysis_of_a_ring_at_twice_the_target_prints_no_lock(run_folder, capsys):
    lock_bench.analyse(run_folder, VDD, F0 / 2, RUN)
    found = figures(capsys.readouterr().out)
    assert "lock_us" not in found
    assert found["ratio"] == pytest.approx(2.004, abs=4e-4)


def test_lock_analysis_without_counts_fails(run_folder):
    (run_folder / "counts.txt").unlink()
    with pytest.raises(measure.MeasureError):
        lock_bench.analyse(run_folder, VDD, F0, RUN)


def test_lock_analysis_with_swapped_legs_fails(run_folder, monkeypatch):
    synthetic = waves()
    synthetic["v(xdut.dp0)"], synthetic["v(xdut.dp2)"] = synthetic["v(xdut.dp2)"], synthetic["v(xdut.dp0)"]
    monkeypatch.setattr(lock_bench.rawfile, "vectors", lambda path: synthetic)
    with pytest.raises(measure.MeasureError, match="not 50, 90 and 130"):
        lock_bench.analyse(run_folder, VDD, F0, RUN)
