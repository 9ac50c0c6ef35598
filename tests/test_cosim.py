import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "counter_cosim.vvp"

DECK = """counter under d_cosim on a clock of known frequency
vclk clk 0 pulse(0 1.2 10n 1n 1n {high:.4e} {period:.4e})
vref ref 0 pulse(0 1.2 0 1n 1n 2u 4u)
ven en 0 pwl(0 0 4.05u 0 4.051u 1.2)
vhi hi 0 1.2
vlo lo 0 0
.model tohdl adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
abridge [clk ref en lo lo hi lo] [dclk dref den dt0 dt1 dt2 dt3] tohdl
.model counter d_cosim simulation="ivlng" sim_args=["./counter.vvp"]
acount [dclk dref den dt0 dt1 dt2 dt3] [{outputs} ddone dovf] counter
.model toanalog dac_bridge(out_low=0 out_high=1.2 t_rise=1n t_fall=1n)
adone [ddone] [done] toanalog
rdone done 0 1meg
.control
tran 10n 270u
.endc
.end
"""


def run_counter(folder, frequency):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not COSIM.is_file():
        pytest.fail(f"{COSIM} is missing: run make cosim first")
    (folder / "counter.vvp").symlink_to(COSIM)
    period = 1 / frequency
    outputs = " ".join(f"c{bit}" for bit in range(20))
    (folder / "count.sp").write_text(DECK.format(high=period / 2 - 1e-9, period=period, outputs=outputs))
    done = subprocess.run(["ngspice", "-b", "count.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = [line.split() for line in (folder / "counts.txt").read_text().splitlines()]
    return [(float(time) * 1e-9, int(count), int(overflow)) for time, count, overflow in rows]


@pytest.mark.parametrize("frequency", [9.0e6, 14.7e6])
def test_counter_counts_each_edge_once(tmp_path, frequency):
    rows = run_counter(tmp_path, frequency)
    # windows of 16 reference periods end at 68, 132, 196 and 260 us; counts settle 4 us later
    assert [round(time * 1e6) for time, _, _ in rows] == [72, 136, 200, 264]
    expected = 64e-6 * frequency
    for _, count, overflow in rows[1:]:
        assert overflow == 0
        assert abs(count - expected) <= 1
