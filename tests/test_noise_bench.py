import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import noise_bench  # noqa: E402

F0 = 250e3
SHIFT = 0.0155
DENSITY = 1e-12
CELLS = """.subckt ring vdd vss en ready vc2 ib rep vmid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
xmib ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1
.ends ring
.subckt bias vdd vss en ready ibcb ibring irep ibint
.ends bias
"""


def phase_table(path, centre):
    frequency = np.linspace(50e3, 800e3, 801)
    phase = -(frequency - centre) / F0
    # wrdata writes each vector against the scale: frequency, phase, frequency, magnitude
    np.savetxt(path, np.column_stack([frequency, phase, frequency, np.full_like(frequency, 1.0)]))


@pytest.fixture
def bench(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    for name, value in (("HEADER", "h.spice"), ("NETLIST", str(netlist)), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    densities = {1: DENSITY, 3: DENSITY, 5: DENSITY, 7: DENSITY}

    def run(folder, name, body, minutes=30):
        if name == "noise_ac":
            # 1 uA at the centre into the 1 Mohm sense; the centre falls as the bridge warms
            phase_table(Path(folder) / "ac_nom.txt", F0)
            phase_table(Path(folder) / "ac_hot.txt", F0 * (1 - SHIFT))
            phase_table(Path(folder) / "ac_cold.txt", F0 * (1 + SHIFT))
            return "i(vib) = 5.0e-07\n"
        return "".join(f"onoise_spectrum = {density * 1e6:.6e}\n" for density in densities.values())

    monkeypatch.setattr(noise_bench.spicerun, "run", run)
    return densities


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_resolution_known_answer(bench, capsys):
    noise_bench.main()
    found = figures(capsys.readouterr().out)
    # phase moves 2 SHIFT rad over 10 K; the demodulated current is 2/pi of the 1 uA amplitude
    gain = 2 / math.pi * 1e-6 * 2 * SHIFT / 10
    folded = sum(8 / (math.pi * k) ** 2 for k in (1, 3, 5, 7)) * DENSITY ** 2
    expected_mk = math.sqrt(folded / (2 * 32e-3)) / gain * 1e3
    assert found["f0_khz"] == pytest.approx(250.0, abs=0.01)
    assert found["gain_na_per_k"] == pytest.approx(gain * 1e9, rel=1e-3)
    assert found["res_mk"] == pytest.approx(expected_mk, rel=1e-3)
    assert found["res_mk"] == pytest.approx(1.952, abs=0.01)


def test_resolution_scales_with_the_noise(bench, capsys):
    for harmonic in bench:
        bench[harmonic] *= 2
    noise_bench.main()
    assert figures(capsys.readouterr().out)["res_mk"] == pytest.approx(3.904, abs=0.02)


def test_missing_noise_density_fails(bench, monkeypatch):
    monkeypatch.setattr(noise_bench, "HARMONICS", (1, 3, 5, 7, 9))
    with pytest.raises(measure.MeasureError, match="noise densities"):
        noise_bench.main()
