import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402

CONSTANTS = np.geomspace(2e-6, 60e-6, 80)


def test_block_frequency_of_a_ring_at_one_megahertz():
    edges = np.arange(0, 40) * 1e-6
    middle, hertz = measure.block_frequency(edges, 4)
    assert hertz == pytest.approx(np.full(9, 1e6))
    assert middle[0] == pytest.approx(2e-6)
    assert middle[-1] == pytest.approx(34e-6)


def test_block_frequency_refuses_falling_times():
    with pytest.raises(measure.MeasureError):
        measure.block_frequency([0, 2e-6, 1e-6, 3e-6, 4e-6], 2)
    with pytest.raises(measure.MeasureError):
        measure.block_frequency([0, 1e-6], 4)


def settling(final, step, tau, stop=40e-6, ripple=0.0):
    times = np.arange(1e-6, stop, 0.5e-6)
    values = final * (1 + step * np.exp(-times / tau) + ripple * np.cos(2 * np.pi * times / 1.0e-6))
    return times, values


def test_final_value_of_a_settling_exponential():
    times, values = settling(1e6, 3e-3, 10e-6)
    final, tau, rms, drift = measure.settled_value(times, values, CONSTANTS)
    assert final == pytest.approx(1e6, rel=2e-6)
    assert tau == pytest.approx(10e-6, rel=0.05)
    assert rms < 1e-6
    assert abs(drift) < 1e-6
    # a plain mean of the record keeps the settling
    assert abs(np.mean(values) / 1e6 - 1) > 4e-4


def test_final_value_from_above_and_below():
    for step in (3e-3, -3e-3):
        times, values = settling(0.6e6, step, 12e-6)
        assert measure.settled_value(times, values, CONSTANTS)[0] == pytest.approx(0.6e6, rel=2e-6)


def test_ripple_shows_in_the_residual():
    times, values = settling(1e6, 3e-3, 10e-6, ripple=1e-4)
    rms = measure.settled_value(times, values, CONSTANTS)[2]
    assert 5e-5 < rms < 1e-4


def test_a_record_shorter_than_two_time_constants_fails():
    times, values = settling(1e6, 3e-3, 30e-6, stop=40e-6)
    with pytest.raises(measure.MeasureError, match="two time constants"):
        measure.settled_value(times, values, CONSTANTS)


def test_fit_refuses_garbled_records():
    with pytest.raises(measure.MeasureError):
        measure.exponential_fit([1, 2, 3], [1, 2, 3], CONSTANTS)
    with pytest.raises(measure.MeasureError):
        measure.exponential_fit([1, 2, 3, 4], [1, np.nan, 3, 4], CONSTANTS)
    with pytest.raises(measure.MeasureError):
        measure.exponential_fit([1, 2, 3, 4], [1, 2, 3], CONSTANTS)
