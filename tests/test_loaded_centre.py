import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loaded_centre_post  # noqa: E402
import measure  # noqa: E402


def write_table(path, centre):
    frequency = np.linspace(50e3, 800e3, 801)
    # a bridge-like phase, falling through zero at the centre
    phase = np.arctan(3.0 * (centre / frequency - frequency / centre))
    np.savetxt(path, np.column_stack((frequency, phase)))


def test_shift_between_the_ends_in_both_orders(tmp_path, capsys):
    for supply, centre in (("corner", 250.0e3), ("low", 250.0e3), ("high", 250.1e3), ("alone", 251.0e3)):
        write_table(tmp_path / f"centre_{supply}.txt", centre)
    loaded_centre_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["f_low_khz"]) == pytest.approx(250.0, abs=0.02)
    assert float(out["shift_ppm"]) == pytest.approx(400.0, abs=20.0)
    write_table(tmp_path / "centre_high.txt", 249.9e3)
    loaded_centre_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["shift_ppm"]) == pytest.approx(-400.0, abs=20.0)


def test_pull_from_the_bridge_alone_in_both_orders(tmp_path, capsys):
    for supply, centre in (("corner", 248.0e3), ("low", 250.0e3), ("high", 250.0e3), ("alone", 250.0e3)):
        write_table(tmp_path / f"centre_{supply}.txt", centre)
    loaded_centre_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pull_ppm"]) == pytest.approx(-8000.0, abs=20.0)
    assert float(out["f_alone_khz"]) == pytest.approx(250.0, abs=0.02)
    write_table(tmp_path / "centre_corner.txt", 252.0e3)
    loaded_centre_post.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["pull_ppm"]) == pytest.approx(8000.0, abs=20.0)


def test_missing_or_garbled_table_fails(tmp_path):
    write_table(tmp_path / "centre_corner.txt", 250e3)
    write_table(tmp_path / "centre_low.txt", 250e3)
    write_table(tmp_path / "centre_alone.txt", 250e3)
    with pytest.raises(measure.MeasureError):
        loaded_centre_post.main(tmp_path)
    (tmp_path / "centre_high.txt").write_text("250000 0.1\n260000 garbled\n")
    with pytest.raises(measure.MeasureError):
        loaded_centre_post.main(tmp_path)


def test_a_phase_without_a_zero_fails(tmp_path):
    frequency = np.linspace(50e3, 800e3, 801)
    np.savetxt(tmp_path / "flat.txt", np.column_stack((frequency, np.full_like(frequency, 0.3))))
    with pytest.raises(measure.MeasureError, match="not once"):
        loaded_centre_post.centre(tmp_path / "flat.txt")
