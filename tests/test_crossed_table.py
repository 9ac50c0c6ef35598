import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossed_table  # noqa: E402

LOG = """ring_range ss_hot_low: balance_mhz=0.612, gain_per_v=7.1
ring_range tt: balance_mhz=0.99
bias_dc ff_cold_high: trip_v=0.74, ready_us=2.1
Not a sign-off. Schematic of bias; runs in build/crossed/spec
"""


def test_rows_keep_only_the_crossed_corners():
    assert crossed_table.rows(LOG) == [
        ("ring_range", "ss_hot_low", "balance_mhz=0.612, gain_per_v=7.1"),
        ("bias_dc", "ff_cold_high", "trip_v=0.74, ready_us=2.1")]


def test_table_names_its_run():
    text = crossed_table.table(crossed_table.rows(LOG), "abc1234", "2026-12-21")
    assert "| ring_range | ss_hot_low | balance_mhz=0.612, gain_per_v=7.1 |" in text
    assert "commit abc1234 on 2026-12-21" in text


def test_a_log_without_crossed_figures_fails(tmp_path):
    log = tmp_path / "crossed.log"
    log.write_text("ring_range tt: balance_mhz=0.99\n")
    with pytest.raises(SystemExit):
        crossed_table.main(log)
