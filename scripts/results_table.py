"""Writes the results table of README.md from the table that the last `signoff run` left in
build/signoff/kitwienfll/spec/table.md, with each open row's reason from signoff/pending and, given
the saved output of .ci/run as its argument, that run's wall time. The verdict of each row is
signoff's own; this script only copies it."""

import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "build" / "signoff" / "kitwienfll" / "spec" / "table.md"
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def row_names():
    """{about text: row name} from the locked limits."""
    data = tomllib.loads((ROOT / "signoff" / "kitwienfll.limits.toml").read_text())
    return {row["about"]: row["name"] for row in data["spec"]}


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key.split(":")[-1]] = reason.strip()
    return reasons


def wall_time(log):
    """The closing line that .ci/run prints, from a saved log of it."""
    found = re.findall(r"(?m)^ci wall time: (\d+) s$", Path(log).read_text())
    if len(found) != 1:
        raise SystemExit(f"{log}: no single 'ci wall time' line")
    return int(found[0])


def table(ci_log=None):
    if not TABLE.is_file():
        raise SystemExit(f"{TABLE} is missing: run signoff first")
    names, reasons = row_names(), pending()
    lines = TABLE.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise SystemExit(f"{TABLE}: not a signoff results table")
    out = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Open because |",
           "|---|---|---|---|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"{TABLE}: unparsed line {line!r}")
        name = names.get(cells[0])
        if name is None:
            raise SystemExit(f"{TABLE}: row {cells[0]!r} is not in the limits")
        out.append("| " + " | ".join([name] + cells[1:] + [reasons.get(name, "")]) + " |")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    stamp = datetime.datetime.fromtimestamp(TABLE.stat().st_mtime, datetime.timezone.utc)
    out += ["", f"Table of the `signoff run` that ended on {stamp:%Y-%m-%d %H:%M} UTC at commit {commit}, "
                "copied by scripts/results_table.py with each open row's reason from signoff/pending."]
    if ci_log:
        seconds = wall_time(ci_log)
        out.append(f"That run was part of .ci/run on a fresh clone, which took {seconds} s "
                   f"({seconds / 60:.0f} minutes) of wall time on 8 cores.")
    return "\n".join(out)


def main():
    ci_log = sys.argv[1] if len(sys.argv) > 1 else None
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(ci_log) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
