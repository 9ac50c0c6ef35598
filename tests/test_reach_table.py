import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import reach_table  # noqa: E402


def line(corner, bal=1.0, low=0.7, high=1.3, f4=1000.0):
    return (f"ring_reach {corner}: t1=1e-06..2e-06, fc=2.5e+05, f4_khz={f4}, reach_bal={bal}, "
            f"reach_lo={low}, reach_hi={high}")


def log(**changes):
    return "\n".join(changes.get(corner, line(corner)) for corner in reach_table.CROSSINGS)


def test_all_held():
    found = reach_table.parse(log())
    assert all(not reach_table.misses(found[corner]) for corner in reach_table.CROSSINGS)
    assert found["ff_cold_high"]["reach_hi"] == pytest.approx(1.3)


def test_the_issue_case_misses_high_side():
    found = reach_table.parse(log(tt_cold_high=line("tt_cold_high", bal=0.73715, low=0.50756, high=0.98314)))
    text = reach_table.misses(found["tt_cold_high"])
    assert any("steered up 0.983" in item for item in text)
    assert any("balance 0.737" in item for item in text)
    assert not any("steered down" in item for item in text)


def test_edges_of_each_bound():
    assert reach_table.misses({"reach_lo": 0.90, "reach_hi": 1.2, "reach_bal": 1.0})
    assert not reach_table.misses({"reach_lo": 0.899, "reach_hi": 1.2, "reach_bal": 1.0})
    assert reach_table.misses({"reach_lo": 0.8, "reach_hi": 1.10, "reach_bal": 1.0})
    assert reach_table.misses({"reach_lo": 0.8, "reach_hi": 1.2, "reach_bal": 1.101})
    assert reach_table.misses({"reach_lo": 0.8, "reach_hi": 1.2, "reach_bal": 0.899})


def test_swapped_sides_miss_both():
    found = reach_table.misses({"reach_lo": 1.3, "reach_hi": 0.7, "reach_bal": 1.0})
    assert len(found) == 2


def test_factor_two_in_balance_misses():
    assert reach_table.misses({"reach_lo": 0.8, "reach_hi": 2.4, "reach_bal": 2.0})
    assert reach_table.misses({"reach_lo": 0.4, "reach_hi": 1.2, "reach_bal": 0.5})


def test_missing_corner_fails():
    text = "\n".join(line(corner) for corner in reach_table.CROSSINGS[:-1])
    with pytest.raises(reach_table.ReachError, match="ff_hot_high"):
        reach_table.parse(text)


def test_missing_figure_fails():
    bad = "ring_reach tt_cold_low: f4_khz=1000, reach_bal=1.0, reach_lo=0.7"
    with pytest.raises(reach_table.ReachError, match="reach_hi"):
        reach_table.parse(log(tt_cold_low=bad))


def test_garbled_figure_fails():
    bad = "ring_reach tt_cold_low: f4_khz=1000, reach_bal=1.0, reach_lo=0.7, reach_hi=nan-ish"
    with pytest.raises(reach_table.ReachError):
        reach_table.parse(log(tt_cold_low=bad))


def test_twice_printed_fails():
    with pytest.raises(reach_table.ReachError, match="twice"):
        reach_table.parse(log() + "\n" + line("tt_cold_low"))


def test_main_exit(tmp_path, capsys):
    good = tmp_path / "good.log"
    good.write_text(log())
    assert reach_table.main(good) == 0
    bad = tmp_path / "bad.log"
    bad.write_text(log(ss_hot_low=line("ss_hot_low", high=1.05)))
    assert reach_table.main(bad) == 1
    assert "missed at ss_hot_low" in capsys.readouterr().out


def test_a_stopped_ring_misses():
    found = reach_table.misses({"reach_lo": 0.0, "reach_hi": 1.2, "reach_bal": 1.0})
    assert found == ["the ring stops when steered down"]
