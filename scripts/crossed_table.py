"""Writes the crossed-corner table of README.md from the saved output of `make crossed`: each bench's
figures at each crossed corner, as `signoff sim` printed them, with the run's date and commit."""

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- crossed:begin -->", "<!-- crossed:end -->"
CORNERS = ("ss_hot_low", "ss_hot_high", "ff_cold_low", "ff_cold_high", "ff_hot_low")


def rows(text):
    """(bench, corner, figures) for every line that a bench printed at a crossed corner."""
    found = []
    for line in text.splitlines():
        match = re.match(r"^(\w+) (\w+): (.*)$", line.strip())
        if match and match.group(2) in CORNERS:
            found.append(match.groups())
    return found


def table(found, commit, day):
    lines = ["| Bench | Corner | Figures |", "|---|---|---|"]
    lines += [f"| {bench} | {corner} | {figures.replace('|', '/')} |" for bench, corner, figures in found]
    lines.append("")
    lines.append(f"From `make crossed` at commit {commit} on {day}, one `signoff sim` run of each bench at each "
                 "crossed corner, copied by scripts/crossed_table.py.")
    return "\n".join(lines)


def main(log):
    found = rows(Path(log).read_text())
    if not found:
        raise SystemExit(f"{log}: no bench printed figures at a crossed corner")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no crossed-corner markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = table(found, commit, datetime.date.today().isoformat())
    readme.write_text(f"{head}{BEGIN}\n{body}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossed.log")
