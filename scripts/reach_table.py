"""Judges the ring's reach at every crossing from the saved output of `make crossings`: the ring fully
steered down (VC2 - vmid = -0.3 V) must keep running below 0.90 of four times the bridge's own centre, fully steered
up above 1.10, and at the pair's balance within 0.90 to 1.10. Prints a table and exits 1 on a miss."""

import re
import sys
from pathlib import Path

CROSSINGS = tuple(f"{process}_{temp}_{supply}" for process in ("tt", "ss", "ff")
                  for temp in ("cold", "hot") for supply in ("low", "high"))
LOW_MAX = 0.90
HIGH_MIN = 1.10
BALANCE = (0.90, 1.10)
FIGURES = ("f4_khz", "reach_bal", "reach_lo", "reach_hi")


class ReachError(ValueError):
    pass


def parse(text):
    """{corner: {figure: value}} from the lines that signoff sim printed for the ring_reach bench."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^ring_reach (\w+): (.*)$", line.strip())
        if not match:
            continue
        corner, rest = match.groups()
        if corner in found:
            raise ReachError(f"{corner}: printed twice")
        values = {}
        for name in FIGURES:
            hit = re.search(rf"(?:^|, ){name}=([-+0-9.eE]+)(?:,|$)", rest)
            if not hit:
                raise ReachError(f"{corner}: no {name}")
            try:
                values[name] = float(hit.group(1))
            except ValueError:
                raise ReachError(f"{corner}: {name} is not a number") from None
        found[corner] = values
    missing = [corner for corner in CROSSINGS if corner not in found]
    if missing:
        raise ReachError(f"no ring_reach figures at {', '.join(missing)}")
    return found


def misses(values):
    """What the ring misses at one crossing, in words; empty when it holds."""
    out = []
    if not values["reach_lo"] > 0:
        out.append("the ring stops when steered down")
    elif not values["reach_lo"] < LOW_MAX:
        out.append(f"steered down {values['reach_lo']:.3f}, not below {LOW_MAX}")
    if not values["reach_hi"] > HIGH_MIN:
        out.append(f"steered up {values['reach_hi']:.3f}, not above {HIGH_MIN}")
    if not BALANCE[0] <= values["reach_bal"] <= BALANCE[1]:
        out.append(f"balance {values['reach_bal']:.3f}, outside {BALANCE[0]} to {BALANCE[1]}")
    return out


def table(found):
    lines = ["| Crossing | 4 f0, kHz | Balance | Steered down | Steered up | Miss |", "|---|---|---|---|---|---|"]
    for corner in CROSSINGS:
        values = found[corner]
        miss = "; ".join(misses(values)) or "none"
        lines.append(f"| {corner} | {values['f4_khz']:.1f} | {values['reach_bal']:.3f} | {values['reach_lo']:.3f} "
                     f"| {values['reach_hi']:.3f} | {miss} |")
    return "\n".join(lines)


def main(log):
    found = parse(Path(log).read_text())
    print(table(found))
    failed = [corner for corner in CROSSINGS if misses(found[corner])]
    if failed:
        print(f"reach: missed at {', '.join(failed)}")
        return 1
    print("reach: held at every crossing")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings.log"))
