import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lock_bench  # noqa: E402
import measure  # noqa: E402
import rawfile  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    return make_cases.make(tmp_path_factory.mktemp("cases"))


@pytest.fixture(scope="module")
def square(cases):
    return rawfile.vectors(cases / "square.raw")


# raw files

def test_binary_and_ascii_agree(square, cases):
    ascii_waves = rawfile.vectors(cases / "square_ascii.raw")
    assert set(square) == {"time", "v(sq)", "v(sn)"}
    assert np.allclose(square["time"], ascii_waves["time"], rtol=1e-5, atol=1e-15)
    assert np.allclose(square["v(sq)"], ascii_waves["v(sq)"], rtol=1e-5, atol=1e-9)


def test_truncated_raw_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.vectors(cases / "square_truncated.raw")


def test_garbled_raw_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="No. Points"):
        rawfile.vectors(cases / "square_garbled.raw")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="no such raw file"):
        rawfile.vectors(tmp_path / "absent.raw")


def test_missing_plot_fails(cases):
    with pytest.raises(rawfile.RawFileError, match="AC Analysis"):
        rawfile.vectors(cases / "square.raw", plot="AC Analysis")


# edges and frequency, known answers from square.sp

def test_square_frequency(square):
    _, freq = measure.frequency(square["time"], square["v(sq)"], 0.6)
    assert np.allclose(freq, 2e6, rtol=1e-4)


def test_sine_frequency(square):
    assert measure.mean_frequency(square["time"], square["v(sn)"], 0.6, 0, 5e-6) == pytest.approx(3e6, rel=1e-3)


def test_rising_and_falling_edges_differ(square):
    rising = measure.crossings(square["time"], square["v(sq)"], 0.6, rising=True)
    falling = measure.crossings(square["time"], square["v(sq)"], 0.6, rising=False)
    assert rising[0] == pytest.approx(101e-9, abs=0.2e-9)
    assert falling[0] == pytest.approx(351e-9, abs=0.2e-9)


def test_frequency_needs_two_edges():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.6)


def test_crossings_refuse_nan():
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)


# settling

def test_settle_time_known_answer():
    times = np.linspace(0, 99e-6, 100)
    values = np.where(times < 37e-6, 0.9, 1.0)
    seconds, settled = measure.settle_time(times, values, 1.0, 0.01, 4e-6)
    assert settled
    assert seconds == pytest.approx(33e-6)


def test_settle_time_sign_of_error_does_not_matter():
    times = np.linspace(0, 99e-6, 100)
    low = np.where(times < 50e-6, 0.95, 1.0)
    high = np.where(times < 50e-6, 1.05, 1.0)
    assert measure.settle_time(times, low, 1.0, 0.01, 0)[0] == measure.settle_time(times, high, 1.0, 0.01, 0)[0]


def test_settle_time_not_settled():
    times = np.linspace(0, 9e-6, 10)
    values = np.full_like(times, 1.1)
    seconds, settled = measure.settle_time(times, values, 1.0, 0.01, 0)
    assert not settled
    assert seconds == pytest.approx(9e-6)


# bridge centre

def wien_phase(frequency, resistance=135e3, capacitance=4.7e-12):
    x = 2 * math.pi * frequency * resistance * capacitance
    return np.arctan2(1 - x * x, 3 * x)


def test_phase_zero_of_a_wien_bridge():
    freq = np.linspace(100e3, 500e3, 401)
    f0 = 1 / (2 * math.pi * 135e3 * 4.7e-12)
    assert measure.phase_zero(freq, wien_phase(freq)) == pytest.approx(f0, rel=1e-4)


def test_phase_zero_refuses_the_wrong_sign():
    freq = np.linspace(100e3, 500e3, 401)
    with pytest.raises(measure.MeasureError):
        measure.phase_zero(freq, -wien_phase(freq))


def test_phase_zero_refuses_a_sweep_that_misses_the_centre():
    freq = np.linspace(300e3, 500e3, 201)
    with pytest.raises(measure.MeasureError):
        measure.phase_zero(freq, wien_phase(freq))


# windows

def test_window_periods():
    edges = np.arange(0, 300e-6, 4e-6)
    assert measure.window_periods(edges, 132e-6 + 1e-9, 196e-6 + 1e-9) == (16, pytest.approx(64e-6))


def test_window_of_a_broken_length_fails():
    edges = np.arange(0, 300e-6, 4e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_periods(edges, 130e-6, 196e-6)


def test_counts_log(tmp_path):
    log = tmp_path / "counts.txt"
    log.write_text("68000.500 542 0\n132000.500 577 0\n")
    assert lock_bench.read_counts(log) == [(pytest.approx(68.0005e-6), 542, 0), (pytest.approx(132.0005e-6), 577, 0)]


def test_garbled_counts_log_fails(tmp_path):
    log = tmp_path / "counts.txt"
    log.write_text("68000.500 542\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        lock_bench.read_counts(log)


def test_missing_counts_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        lock_bench.read_counts(tmp_path / "counts.txt")


# chopper folding

def test_white_noise_passes_a_square_chopper_unchanged():
    harmonics = range(1, 2001, 2)
    assert measure.chopped_noise({k: 1.0 for k in harmonics}) == pytest.approx(1.0, rel=1e-3)


def test_fundamental_alone_carries_eight_over_pi_squared():
    assert measure.chopped_noise({1: 4e-24}) == pytest.approx(8 / math.pi**2 * 4e-24)


def test_even_harmonic_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.chopped_noise({1: 1e-24, 2: 1e-24})


def test_conversion_bandwidth_of_32_ms():
    assert measure.conversion_bandwidth(32e-3) == pytest.approx(15.625)


# legs against CH1

def legs_after(chopper, offsets_us):
    return [np.sort(np.concatenate([chopper + offset * 1e-6, chopper - 4e-6 + offset * 1e-6])) for offset in offsets_us]


def test_leg_phases_known_answer():
    chopper = np.arange(10e-6, 60e-6, 4e-6)
    legs = legs_after(chopper, (5 / 9, 1.0, 13 / 9))
    phases = lock_bench.leg_phases(chopper, legs, 4e-6)
    assert phases == pytest.approx([50.0, 90.0, 130.0], abs=1e-6)
    lock_bench.check_legs(phases)


def test_legs_on_the_wrong_chopper_edge_fail():
    chopper = np.arange(10e-6, 60e-6, 4e-6)
    phases = lock_bench.leg_phases(chopper, legs_after(chopper, (23 / 9, 3.0, 31 / 9)), 4e-6)
    assert phases == pytest.approx([230.0, 270.0, 310.0], abs=1e-6)
    with pytest.raises(measure.MeasureError, match="not 50, 90 and 130"):
        lock_bench.check_legs(phases)


def test_swapped_legs_fail():
    with pytest.raises(measure.MeasureError):
        lock_bench.check_legs([130.0, 90.0, 50.0])


def test_leg_phases_need_chopper_edges():
    with pytest.raises(measure.MeasureError):
        lock_bench.leg_phases(np.array([1e-6]), [np.array([2e-6])], 4e-6)


# lock runs

def test_each_corner_window_holds_230_counts():
    clk9 = {"ss_cold": 14.7e6, "tt": 9.0e6, "ff_hot": 5.5e6}
    for corner, hertz in clk9.items():
        run = lock_bench.chosen_run(corner, "")
        assert (1 << run.tconv) * run.ref_period_s * hertz >= 230


def test_full_run_is_300_us():
    assert lock_bench.chosen_run("tt", "full").stop_s == pytest.approx(300e-6)


def test_crossing_run_holds_two_windows_at_any_corner():
    run = lock_bench.chosen_run("ff_cold_high", "crossing")
    window_s = (1 << run.tconv) * run.ref_period_s
    assert run.stop_s >= run.enable_s + 3 * window_s
    # the slowest crossing's clk9, about 9 x 0.6 MHz
    assert window_s * 5.4e6 >= 150


def test_lock_needs_16_us_in_the_band_before_the_end():
    assert lock_bench.lock_held(True, 40e-6, 2e-6, 60e-6)
    assert not lock_bench.lock_held(True, 45e-6, 2e-6, 60e-6)
    assert not lock_bench.lock_held(False, 10e-6, 2e-6, 60e-6)
    # the stay counts from the entry after enable, not from the start of the run
    assert not lock_bench.lock_held(True, 42.5e-6, 2e-6, 60e-6)
    assert lock_bench.lock_held(True, 41.5e-6, 2e-6, 60e-6)


def test_step_limit_is_20_ns_unless_tightened():
    assert lock_bench.max_step("") == pytest.approx(20e-9)
    assert lock_bench.max_step("1e-8") == pytest.approx(10e-9)
    for text in ("4e-8", "0", "-1e-8", "10n", "fast"):
        with pytest.raises(measure.MeasureError):
            lock_bench.max_step(text)


def test_unknown_corner_or_mode_fails():
    with pytest.raises(measure.MeasureError):
        lock_bench.chosen_run("nokit_corner", "")
    with pytest.raises(measure.MeasureError):
        lock_bench.chosen_run("tt", "short")
