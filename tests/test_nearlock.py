import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import nearlock  # noqa: E402
import spicerun  # noqa: E402

LEVELS = (0.42, 0.52, 0.62, 0.72)
FREQUENCIES = (0.7e6, 1.0e6, 1.3e6, 1.6e6)


def test_level_inside_the_search():
    assert nearlock.level_for(LEVELS, FREQUENCIES, 1.15e6) == pytest.approx(0.57)


def test_level_beyond_the_search_extrapolates_from_the_nearest_pair():
    assert nearlock.level_for(LEVELS, FREQUENCIES, 1.75e6) == pytest.approx(0.77)
    assert nearlock.level_for(LEVELS, FREQUENCIES, 0.55e6) == pytest.approx(0.37)


def test_a_ring_that_slows_down_with_vc2_is_refused():
    with pytest.raises(measure.MeasureError):
        nearlock.level_for(LEVELS, FREQUENCIES[::-1], 1.15e6)


def test_top_cell_ends_with_its_own_ends():
    text = spicerun.top_cell()
    assert text.startswith(".subckt kitwienfll")
    assert text.rstrip().endswith(".ends kitwienfll")
    assert ".include" not in text


# ring level search on a known ring curve

BALANCE = 0.60


def ring_curve(level):
    return 1.0e6 * math.exp(6.0 * (level - 0.56))


def fake_frequencies(calls):
    def frequencies(env, folder, vdd, levels, name):
        calls.append(tuple(levels))
        return [ring_curve(level) if level > 0.45 else None for level in levels]
    return frequencies


@pytest.fixture(autouse=True)
def balance(monkeypatch):
    monkeypatch.setattr(nearlock, "replica_level", lambda env, folder, vdd: BALANCE)


def test_ring_level_refines_the_coarse_levels(monkeypatch):
    calls = []
    monkeypatch.setattr(nearlock, "ring_frequencies", fake_frequencies(calls))
    target = 0.97e6
    level, pair = nearlock.ring_level({}, None, 1.2, target, "ring")
    exact = 0.56 + math.log(0.97) / 6.0
    assert level == pytest.approx(exact, abs=nearlock.LEVEL_TOLERANCE)
    assert calls[0] == pytest.approx(tuple(BALANCE + offset for offset in nearlock.SEARCH_OFFSETS))
    assert 2 <= len(calls) <= 1 + nearlock.LEVEL_RUNS
    (low, f_low), (high, f_high) = pair
    assert high - low >= nearlock.PAIR_SPAN
    assert f_low < target * 1.01 and f_high > target * 0.99
    assert nearlock.level_for((low, high), (f_low, f_high), target) == pytest.approx(exact, abs=0.2e-3)


def test_ring_level_fails_on_a_ring_that_slows_down(monkeypatch):
    monkeypatch.setattr(nearlock, "ring_frequencies",
                        lambda env, folder, vdd, levels, name: [ring_curve(1.12 - level) for level in levels])
    with pytest.raises(measure.MeasureError):
        nearlock.ring_level({}, None, 1.2, 0.97e6, "ring")


def test_ring_level_fails_when_the_ring_stops(monkeypatch):
    monkeypatch.setattr(nearlock, "ring_frequencies", lambda env, folder, vdd, levels, name: [None] * len(levels))
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        nearlock.ring_level({}, None, 1.2, 0.97e6, "ring")
