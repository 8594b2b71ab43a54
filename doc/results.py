#----------------------------------------------------------------------
# results.py  table of worst figures from signoff sim logs
#----------------------------------------------------------------------
"""Print a Markdown table of every row from `signoff sim` logs.

Usage: python3 doc/results.py LOG [LOG ...] > doc/results.md

Each log is the output of one `signoff sim` run (make corners writes
them to build/corners/). A row's worst figure is the one furthest
toward its limit. A row that a log reports as missed or not measured
is printed as such, never dropped.
"""

import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ROW = re.compile(r"^row (\w+), (met|missed) on the (\w+): (\S+) (\S+) \((.*)\) at (\w+)")
UNMEASURED = re.compile(r"^row (\w+), not measured: (.*)$")


def bounds(text):
    low = re.search(r"at least ([-+0-9.eE]+)", text)
    high = re.search(r"at most ([-+0-9.eE]+)", text)
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def slack(value, low, high):
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins) if margins else 0.0


def row_corners():
    """Rows that name their corners, from the configuration and its include."""
    corners = {}
    for name in ("majvtx.limits.toml", "majvtx.toml"):
        with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "corners" in spec:
                    corners[spec["name"]] = set(spec["corners"])
    return corners


def main(paths):
    if not paths:
        sys.exit("usage: results.py LOG [LOG ...]")
    limited = row_corners()
    rows = {}
    for path in paths:
        with open(path) as handle:
            for line in handle:
                match = ROW.match(line)
                if match:
                    name, state, netlist, value, unit, limit, corner = match.groups()
                    if name in limited and corner not in limited[name]:
                        continue
                    low, high = bounds(limit)
                    entry = (slack(float(value), low, high), float(value), unit, limit, corner,
                             state, netlist)
                    if name not in rows or entry[0] < rows[name][0]:
                        rows[name] = entry
                    continue
                match = UNMEASURED.match(line)
                if match:
                    rows[match.group(1)] = (float("-inf"), None, "", "", "", "not measured", "")
    if not rows:
        sys.exit("results.py: no row found in the logs")

    print("| Row | Limit | Worst | Unit | Corner | State | Netlist |")
    print("|---|---|---|---|---|---|---|")
    for name in sorted(rows):
        _, value, unit, limit, corner, state, netlist = rows[name]
        shown = "" if value is None else f"{value:.4g}"
        print(f"| {name} | {limit} | {shown} | {unit} | {corner} | {state} | {netlist} |")


if __name__ == "__main__":
    main(sys.argv[1:])
