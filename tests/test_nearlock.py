import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import nearlock  # noqa: E402

LEVELS = (0.42, 0.52, 0.62, 0.72)
FREQUENCIES = (1.6e6, 1.3e6, 1.0e6, 0.7e6)


def test_level_inside_the_search():
    assert nearlock.level_for(LEVELS, FREQUENCIES, 1.15e6) == pytest.approx(0.57)


def test_level_beyond_the_search_extrapolates_from_the_nearest_pair():
    assert nearlock.level_for(LEVELS, FREQUENCIES, 1.75e6) == pytest.approx(0.37)
    assert nearlock.level_for(LEVELS, FREQUENCIES, 0.55e6) == pytest.approx(0.77)


def test_a_ring_that_speeds_up_with_vc2_is_refused():
    with pytest.raises(measure.MeasureError):
        nearlock.level_for(LEVELS, FREQUENCIES[::-1], 1.15e6)


def test_top_cell_ends_with_its_own_ends():
    text = nearlock.top_cell()
    assert text.startswith(".subckt kitwienfll")
    assert text.rstrip().endswith(".ends kitwienfll")
    assert ".include" not in text
