#!/usr/bin/env python3
"""Table of the corner crossings for doc/corners.md, typed out from a `make crossings` run."""

import csv
import re
import sys
import tomllib
from pathlib import Path

from results_table import rows

CROSSINGS = [corner["name"] for corner in tomllib.loads(Path("corners/crossings.toml").read_text())["corner"]]


def outside(value, limit):
    """True where value breaks a limit such as "at most 8" or "sigma at least 40"."""
    bar = re.search(r"at (least|most) (\S+)", limit)
    if not bar:
        return False
    bound = float(bar.group(2))
    return value < bound if bar.group(1) == "least" else value > bound


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings") / "spec"
    print(f"crossings_table: reading {folder}", file=sys.stderr)

    # keep every figure of each row at each crossing
    figures = {}
    with open(folder / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            crossing = record["where"].split()[0].rstrip(",")
            if crossing not in CROSSINGS:
                sys.exit(f"crossings_table: unknown place {record['where']}")
            figures.setdefault(record["row"], {}).setdefault(crossing, []).append(float(record["value"]))

    # type out the worst figure of each row that ran, in the configuration's order
    print("| row | limit | " + " | ".join(CROSSINGS) + " |")
    print("|---|---|" + "---|" * len(CROSSINGS))
    for name, _, limit, unit, _ in rows():
        if name not in figures:
            continue
        cells = []
        for crossing in CROSSINGS:
            values = figures[name].get(crossing)
            if not values:
                cells.append("")
                continue
            value = min(values) if "at least" in limit else max(values)
            text = f"{value:.4g}"
            cells.append(f"**{text}**" if outside(value, limit) else text)
        bar = f"none ({unit})" if limit == "none" else f"{limit} {unit}".strip()
        print(f"| {name} | {bar} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
