#!/usr/bin/env python3
"""Writes the record of a sweep run outside CI as a Markdown table.

Reads the values.csv that `signoff sim` leaves in its spec folder and the
limits of each row from the configuration files, and marks every value
outside its row's limits as missed.
"""
import csv
import sys
import tomllib
from pathlib import Path


def load_limits(config_paths):
    limits = {}
    pending = list(config_paths)
    while pending:
        path = Path(pending.pop())
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("corners"))
    return limits


def read_values(csv_path):
    rows = []
    with open(csv_path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.append((record["row"], record["where"], float(record["value"]), record["netlist"]))
    if not rows:
        raise ValueError(f"{csv_path} holds no values")
    return rows


def missed(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def limit_text(low, high):
    parts = []
    if low is not None:
        parts.append(f"at least {low:g}")
    if high is not None:
        parts.append(f"at most {high:g}")
    return ", ".join(parts)


def table(values, limits, corners):
    names = list(dict.fromkeys(name for name, *_ in values))
    found = {}
    for name, where, value, netlist in values:
        # a row with `at` points has values "CORNER temp=... vdd=..." in place of the corner's own
        corner, _, point = where.partition(" ")
        found.setdefault((name, corner), []).append((value, bool(point)))
    lines = ["| row | limit | " + " | ".join(corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    misses = []
    for name in names:
        if name not in limits:
            raise KeyError(f"row {name} has no limits in the configuration")
        low, high, unit, bound = limits[name]
        cells = []
        for corner in corners:
            if (name, corner) not in found:
                cells.append("not run")
                misses.append((name, corner, None))
                continue
            points = found[(name, corner)]
            if len(points) == 1 and not points[0][1]:
                value = points[0][0]
                text = f"{value:.4g}"
                outside = [value] if missed(value, low, high) else []
            else:
                spread = sorted(value for value, _ in points)
                text = f"{spread[0]:.4g} to {spread[-1]:.4g} ({len(spread)} points)"
                outside = [value for value in spread if missed(value, low, high)]
                # the worst point is the one farthest beyond a limit
                outside.sort(key=lambda value: max(low - value if low is not None else 0,
                                                   value - high if high is not None else 0), reverse=True)
            if bound is not None and corner not in bound:
                text += " (not bound here)"
            elif outside:
                text += " (missed)"
                misses.append((name, corner, outside[0]))
            cells.append(text)
        lines.append(f"| {name} | {limit_text(low, high)} {unit} | " + " | ".join(cells) + " |")
    return lines, misses


def main(argv):
    if len(argv) < 4:
        sys.exit("usage: record_sweep.py VALUES_CSV CORNERS CONFIG [CONFIG ...]")
    values = read_values(argv[1])
    corners = [c for c in argv[2].split(",") if c]
    limits = load_limits(argv[3:])
    lines, misses = table(values, limits, corners)
    print("\n".join(lines))
    print()
    if misses:
        print("Missed or not run: " + "; ".join(
            f"{name} at {corner}" + ("" if value is None else f" ({value:.4g})") for name, corner, value in misses) + ".")
    else:
        print("Every value lies within its row's limits.")


if __name__ == "__main__":
    main(sys.argv)
