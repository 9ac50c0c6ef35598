"""Writes the results table of README.md from the figures that the last signoff runs left in build/,
and, given the saved output of .ci/run as its argument, that run's wall time.

It reads every build/signoff/*/spec/values.csv, judges each row against its limit in the locked
limits file, and names the runs: their date, the commit and the corners. Rows without a figure say
so, with their reason from signoff/pending."""

import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def limits():
    data = tomllib.loads((ROOT / "signoff" / "kitwienfll.limits.toml").read_text())
    return data["spec"]


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key.split(":")[-1]] = reason.strip()
    return reasons


def figures():
    """{row: [(value, where, source, folder)]} from every run folder that has values."""
    found = {}
    for table in sorted(ROOT.glob("build/signoff/*/spec/values.csv")):
        with table.open() as handle:
            for entry in csv.DictReader(handle):
                found.setdefault(entry["row"], []).append(
                    (float(entry["value"]), entry["where"], entry["netlist"], table.parents[1].name))
    return found


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def worst(row, values):
    def distance(entry):
        value = entry[0]
        return max(row.get("min", value) - value, value - row.get("max", value))
    return max(values, key=distance)


def wall_time(log):
    """The closing line that .ci/run prints, from a saved log of it."""
    import re
    found = re.findall(r"(?m)^ci wall time: (\d+) s$", Path(log).read_text())
    if len(found) != 1:
        raise SystemExit(f"{log}: no single 'ci wall time' line")
    return int(found[0])


def table(ci_log=None):
    rows, found, reasons = limits(), figures(), pending()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["| Row | Limit | Figure | Unit | Source | Where | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name, unit = row["name"], row.get("unit", "")
        kind = " (stretch)" if row.get("stretch") else ""
        values = found.get(name)
        if not values:
            lines.append(f"| {name}{kind} | {bound(row)} | none | {unit} | | | not measured: {reasons.get(name, 'no run')} |")
            continue
        value, where, source, _ = worst(row, values)
        met = all(within(row, entry[0]) for entry in values)
        corners = sorted({entry[1].split()[0] for entry in values})
        status = "met" if met else "unmet"
        if not met and name in reasons:
            status += f": {reasons[name]}"
        lines.append(f"| {name}{kind} | {bound(row)} | {value:g} | {unit} | {source} | {where} "
                     f"(of {', '.join(corners)}) | {status} |")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines += ["", f"Figures from the signoff runs left in build/signoff, collected on {stamp} at commit "
                  f"{commit} by scripts/results_table.py. The worst value over the corners run is shown."]
    if ci_log:
        seconds = wall_time(ci_log)
        lines.append(f"They come from one run of .ci/run on a fresh clone at that commit, which took {seconds} s "
                     f"({seconds / 60:.0f} minutes) of wall time on 8 cores.")
    return "\n".join(lines)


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
