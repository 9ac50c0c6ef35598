import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import supply_bench  # noqa: E402

F0 = {1.08: 247.0e3, 1.32: 248.5e3}
RATIO = {1.08: 0.998, 1.32: 0.994}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "c.spice"), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("TEMP", "27"), ("VLOW", "1.08"), ("VHIGH", "1.32")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.delenv("SUPPLY_LOOP", raising=False)
    loops = []
    monkeypatch.setattr(supply_bench.bridgeac, "centres",
                        lambda env, folder, vdd, temps, name="centre": [250e3, 250e3 * (1 - 0.0155), 250e3 * (1 + 0.0155)])
    monkeypatch.setattr(supply_bench, "lock_search", lambda env, folder, vdd, label: {
        "f0": F0[vdd], "ratio": RATIO[vdd], "level": 0.55, "runs": [(0.995, -1.0), (1.005, 1.0)], "bias": 0.5e-6})

    def closed_loop(env, folder, vdd, level, label):
        loops.append(vdd)
        return 4 * F0[vdd] * RATIO[vdd], 10e-6

    monkeypatch.setattr(supply_bench, "closed_loop", closed_loop)
    return loops


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_supply_change_in_degrees_without_the_closed_loop(bench, capsys):
    supply_bench.main()
    printed = figures(capsys.readouterr().out)
    change = (F0[1.32] * RATIO[1.32]) / (F0[1.08] * RATIO[1.08]) - 1
    assert printed["delta_ppm"] == pytest.approx(change * 1e6, abs=0.1)
    assert printed["slope_ppm_per_k"] == pytest.approx(-3100, rel=1e-3)
    assert printed["delta_c"] == pytest.approx(change / -3100e-6, abs=2e-4)
    assert printed["ratio_low"] == pytest.approx(0.998)
    assert not bench
    assert "loop_delta_c" not in printed


def test_closed_loop_runs_only_with_supply_loop(bench, capsys, monkeypatch):
    monkeypatch.setenv("SUPPLY_LOOP", "1")
    supply_bench.main()
    printed = figures(capsys.readouterr().out)
    assert sorted(bench) == [1.08, 1.32]
    assert printed["loop_delta_c"] == pytest.approx(printed["delta_c"], abs=1e-4)
    assert printed["loop_ratio_high"] == pytest.approx(0.994)


def test_closed_loop_still_drifting_fails(bench, monkeypatch):
    monkeypatch.setenv("SUPPLY_LOOP", "1")
    monkeypatch.setattr(supply_bench, "closed_loop", lambda env, folder, vdd, level, label: (1e6, 200e-6))
    with pytest.raises(measure.MeasureError, match="drifting"):
        supply_bench.main()
