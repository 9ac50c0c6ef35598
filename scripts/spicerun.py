"""Runs ngspice decks for the command benches, on the header and cells that signoff hands over."""

import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import rawfile


class SimulationError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def run(folder, name, body, minutes=30):
    """Write folder/name.sp from body (which includes header and netlist itself), run it, return the log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(body)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"(?i)^\s*error|fatal|timestep too small|singular matrix|failed!", line)]
    if done.returncode != 0 or problems:
        raise SimulationError(f"{deck}: " + ("; ".join(problems[:3]) or f"ngspice exit {done.returncode}"))
    return log


def printed(log, name):
    """The value of 'name = number' in an ngspice log, which must appear exactly once."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise SimulationError(f"'{name}' printed {len(found)} times, not once")
    return float(found[0])


def top_cell():
    """The sensor's top subcircuit alone; its leaf cells come from the netlist that signoff hands over."""
    text = (Path(__file__).resolve().parents[1] / "spice" / "kitwienfll.spice").read_text()
    end = text.index(".ends kitwienfll")
    return text[: end + len(".ends kitwienfll")]


def guarded(main, label, *args):
    """Run a bench's main; a failed measurement, simulation or file ends it with exit 1 and the reason."""
    try:
        main(*args)
    except (measure.MeasureError, SimulationError, rawfile.RawFileError, KeyError, OSError, ValueError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)
