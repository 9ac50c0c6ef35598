"""Known answers for the measurement inside benches/ring_reach.sp: its .control block runs on a circuit
whose ring frequencies and bridge centre are set by construction (tests/cases/reach_known.sp)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ring_reach.sp"
CASE = ROOT / "tests" / "cases" / "reach_known.sp"


def control(deck_text):
    start, end = deck_text.index(".control"), deck_text.index(".endc")
    return deck_text[start:end + len(".endc")]


def run(tmp_path, circuit, deck_text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "case.sp").write_text(circuit + "\n" + control(deck_text) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    values = dict(re.findall(r"(?m)^(f4_khz|reach_bal|reach_lo|reach_hi) = ([-+0-9.eE]+)", done.stdout))
    return {name: float(value) for name, value in values.items()}


def test_known_reach(tmp_path):
    values = run(tmp_path, CASE.read_text(), DECK.read_text())
    assert values["f4_khz"] == pytest.approx(1000, rel=2e-3)
    assert values["reach_bal"] == pytest.approx(1.0, rel=2e-3)
    assert values["reach_lo"] == pytest.approx(0.7, rel=2e-3)
    assert values["reach_hi"] == pytest.approx(1.3, rel=2e-3)


def test_a_halved_period_count_is_caught(tmp_path):
    """A copy of the deck that counts six periods between its two edges must not give the known answer."""
    wrong = DECK.read_text().replace("let f = 3/(t2-t1)", "let f = 6/(t2-t1)")
    assert wrong != DECK.read_text()
    values = run(tmp_path, CASE.read_text(), wrong)
    assert values["reach_bal"] == pytest.approx(2.0, rel=2e-3)


def test_a_stopped_ring_prints_zero(tmp_path):
    """A tap that never switches gives no second edge, so the deck prints 0, which the reach table misses."""
    still = CASE.read_text().replace("vt tap0 0 pulse(", "vt tap0 0 0\n* pulse(")
    values = run(tmp_path, still, DECK.read_text())
    assert values["reach_bal"] == 0 and values["reach_lo"] == 0 and values["reach_hi"] == 0


def test_the_bridge_legs_in_antiphase_are_needed(tmp_path):
    """With both legs driven the same way the currents cancel and no centre is found, so no figure prints."""
    same = CASE.read_text().replace("vbn bdn 0 dc 0 ac -1", "vbn bdn 0 dc 0 ac 1")
    values = run(tmp_path, same, DECK.read_text())
    assert "f4_khz" not in values
