import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import detector_bench  # noqa: E402
import measure  # noqa: E402
import nearlock  # noqa: E402
import supply_bench  # noqa: E402

SLOPE = 0.0031
F0 = {1.08: 247.0e3, 1.32: 248.5e3}
# closed-loop ratio to each end's own 4 f0, and the open-loop detector's zero beside it
LOCKED = {1.08: 0.9980, 1.32: 0.9950}
OPENED = {1.08: 0.9990, 1.32: 0.9960}


def centres(env, folder, vdd, temps, name="centre"):
    # the centre falls 0.31 %/K as the bridge warms, so the slope is negative
    return [250e3 * np.exp(-SLOPE * (kelvin - temps[0])) for kelvin in temps]


def signoff_environment(monkeypatch, tmp_path):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "c.spice"), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("TEMP", "27"), ("VLOW", "1.08"), ("VHIGH", "1.32")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SUPPLY_LOOP", "1")
    monkeypatch.setattr(nearlock.bridgeac, "centres", centres)
    settling = {}

    def locked_end(env, folder, vdd, label):
        return {"f0": F0[vdd], "ratio": OPENED[vdd], "vc1": 0.7, "bias": 0.5e-6, "level": 0.71,
                "final": LOCKED[vdd] * 4 * F0[vdd], "tau": 12e-6,
                "rms": settling.get("rms", 5e-6), "drift": settling.get(label, 3e-6)}

    monkeypatch.setattr(supply_bench, "locked_end", locked_end)
    return settling


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_supply_change_in_degrees_from_the_closed_loop(bench, capsys):
    supply_bench.main()
    found = figures(capsys.readouterr().out)
    change = (LOCKED[1.32] * F0[1.32]) / (LOCKED[1.08] * F0[1.08]) - 1
    assert found["slope_ppm_per_k"] == pytest.approx(-3100, rel=1e-3)
    assert found["delta_ppm"] == pytest.approx(change * 1e6, abs=0.2)
    # the locked frequency rises with the supply, which reads as a colder die
    assert found["delta_c"] == pytest.approx(change / -SLOPE, rel=1e-3)
    assert found["delta_c"] < 0
    opened = (OPENED[1.32] * F0[1.32]) / (OPENED[1.08] * F0[1.08]) - 1
    assert found["openloop_delta_c"] == pytest.approx(opened / -SLOPE, rel=1e-3)
    assert found["ratio_low"] == pytest.approx(0.998)
    assert found["openloop_ratio_high"] == pytest.approx(0.996)


def test_without_the_closed_loop_no_locked_figure_is_printed(bench, monkeypatch, capsys):
    monkeypatch.delenv("SUPPLY_LOOP")
    supply_bench.main()
    found = figures(capsys.readouterr().out)
    assert "delta_c" not in found and "ratio_low" not in found
    opened = (OPENED[1.32] * F0[1.32]) / (OPENED[1.08] * F0[1.08]) - 1
    assert found["openloop_delta_c"] == pytest.approx(opened / -SLOPE, rel=1e-3)


def test_an_end_still_drifting_fails(bench):
    bench["high"] = 35e-6
    with pytest.raises(measure.MeasureError, match="high supply end"):
        supply_bench.main()


def test_an_end_with_a_large_residual_fails(bench):
    bench["rms"] = 25e-6
    with pytest.raises(measure.MeasureError, match="not settled"):
        supply_bench.main()


def test_closed_loop_deck_starts_near_lock(tmp_path):
    env = {"header": tmp_path / "h.spice", "netlist": tmp_path / "c.spice"}
    deck = nearlock.closed_loop_deck(env, 1.08, 0.70123, 0.71456, "closed").split("\n")
    start = next(line for line in deck if line.startswith(".ic"))
    assert "v(xdut.vc1)=0.70123" in start
    assert "v(xdut.vc2)=0.71456" in start and "v(xdut.xint.vo)=0.71456" in start
    # the preset's count starts full, or the preset would pull vc2 back to vmid
    assert "v(xdut.xint.xrel.armed)=1.08" in start
    assert ".option trtol=1" in deck
    assert not any("chgtol" in line or "xtrtol" in line for line in deck)


# the detector's own figures from its two runs a supply end

def test_detector_supply_change_and_crossover(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(nearlock.bridgeac, "centres", centres)
    monkeypatch.setattr(detector_bench, "integrator_capacitance", lambda env: 80e-12)
    # fast and slow runs 1 % either side: the zero sits 0.2 % low at 1.08 V and 0.1 % low at 1.32 V
    currents = {1.08: (13.2e-9, -10.8e-9), 1.32: (13.2e-9 + 1.2e-9, -10.8e-9 + 1.2e-9)}

    def supply_end(env, folder, vdd, label):
        fast, slow = currents[vdd]
        return {"f0": 250e3, "level": 0.7, "fast": fast, "slow": slow, "bias": 0.5e-6,
                "gain": (fast - slow) / 0.02, "vc1_rep": 0.4e-3, "vc1_peak": 6e-3, "ring_gain": 6.0}

    monkeypatch.setattr(detector_bench, "supply_end", supply_end)
    detector_bench.main()
    found = figures(capsys.readouterr().out)
    assert found["ratio_low"] == pytest.approx(0.99 + 0.02 * 10.8 / 24.0, abs=1e-6)
    assert found["ratio_high"] == pytest.approx(0.99 + 0.02 * 9.6 / 24.0, abs=1e-6)
    change = (0.99 + 0.02 * 9.6 / 24.0) / (0.99 + 0.02 * 10.8 / 24.0) - 1
    assert change < 0
    # a lock that falls with the supply reads as a warmer die
    assert found["supply_c"] == pytest.approx(change / -SLOPE, rel=1e-3)
    assert found["supply_c"] > 0
    assert found["crossover_low_khz"] == pytest.approx(1.2e-6 * 6.0 / (2 * np.pi * 80e-12) * 1e-3, rel=1e-3)


def test_detector_with_a_ring_that_slows_with_vc2_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(nearlock.bridgeac, "centres", centres)
    monkeypatch.setattr(detector_bench, "integrator_capacitance", lambda env: 80e-12)
    monkeypatch.setattr(detector_bench, "supply_end", lambda env, folder, vdd, label: {
        "f0": 250e3, "level": 0.7, "fast": 12e-9, "slow": -12e-9, "bias": 0.5e-6, "gain": 1.2e-6,
        "vc1_rep": 0.0, "vc1_peak": 0.0, "ring_gain": -6.0})
    with pytest.raises(measure.MeasureError, match="speed up as VC2 rises"):
        detector_bench.main()
