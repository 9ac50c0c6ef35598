"""Least value of one printed figure over the run logs of several corners, held to a lower bound.

Stands in for the integrator margin's [[goal]], whose bench signoff does not run (signoff/pending)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402


def least(logs, name):
    """(value, log) of the smallest 'name = number' over the logs; each must print it exactly once."""
    if not logs:
        raise spicerun.SimulationError("no run log to read")
    found = []
    for log in logs:
        text = Path(log).read_text()
        try:
            found.append((spicerun.printed(text, name), str(log)))
        except spicerun.SimulationError as error:
            raise spicerun.SimulationError(f"{log}: {error}") from None
    return min(found)


def main(name, bound, *logs):
    value, log = least(logs, name)
    verdict = "meets" if value >= float(bound) else "misses"
    print(f"{name} least {value:.2f} at {log}, {verdict} {float(bound):g}")
    if value < float(bound):
        sys.exit(1)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print("usage: margin.py NAME BOUND LOG...", file=sys.stderr)
        sys.exit(2)
    spicerun.guarded(main, "margin", *sys.argv[1:])
