import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import margin  # noqa: E402
import spicerun  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_smaller_in_either_order(tmp_path, order):
    logs = [write(tmp_path, "tt.log", "ugf_hz = 9.9e5\npm_deg = 7.3674e+01\n"),
            write(tmp_path, "ff.log", "pm_deg = 3.6837e+01\nugf_hz = 1e6\n")]
    value, log = margin.least([logs[i] for i in order], "pm_deg")
    assert value == pytest.approx(36.837, abs=1e-9)
    assert log.endswith("ff.log")


def test_bound_is_inclusive_and_a_miss_exits(tmp_path, capsys):
    margin.main("pm_deg", "55", write(tmp_path, "a.log", "pm_deg = 55.0\n"))
    assert "meets 55" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        margin.main("pm_deg", "55", write(tmp_path, "b.log", "pm_deg = 54.99\n"))


def test_name_must_not_match_a_longer_one(tmp_path):
    log = write(tmp_path, "a.log", "pm_deg_p = 80\npm_deg = 60\n")
    assert margin.least([log], "pm_deg")[0] == 60


@pytest.mark.parametrize("text", ["", "pm_deg = \n", "pm_deg = nan\n", "pm_deg = 60\npm_deg = 61\n",
                                  "pm_deg = 6.0.1\n"])
def test_missing_repeated_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises((spicerun.SimulationError, ValueError)):
        margin.least([write(tmp_path, "a.log", text)], "pm_deg")


def test_missing_log_or_no_log_fails(tmp_path):
    with pytest.raises(OSError):
        margin.least([tmp_path / "absent.log"], "pm_deg")
    with pytest.raises(spicerun.SimulationError):
        margin.least([], "pm_deg")
