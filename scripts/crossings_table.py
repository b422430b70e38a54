#!/usr/bin/env python3
"""Table of the corner crossings for doc/corners.md, typed out from a `make crossings` run."""

import csv
import sys
from pathlib import Path

CROSSINGS = ["ss_cold_1v95", "ff_hot_1v5", "ss_cold_rc_low_1v5", "ss_cold_rc_low_1v95", "ff_hot_rc_high_1v5", "ff_hot_rc_high_1v95"]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings") / "spec"
    print(f"crossings_table: reading {folder}", file=sys.stderr)

    # read each row's limit from signoff's table, in its order
    limits = {}
    for line in (folder / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        limits[cells[0]] = cells[1]
    names = {}
    with open(folder / "values.csv", newline="") as stream:
        records = list(csv.DictReader(stream))
    order = list(dict.fromkeys(record["row"] for record in records))

    # keep the worst figure of each row at each crossing
    worst = {}
    units = {}
    for record in records:
        crossing = record["where"].split()[0].rstrip(",")
        if crossing not in CROSSINGS:
            sys.exit(f"crossings_table: unknown place {record['where']}")
        units[record["row"]] = record["unit"]
        worst.setdefault(record["row"], {}).setdefault(crossing, []).append(float(record["value"]))

    # match rows to limits through the table's order
    abouts = list(limits)
    if len(abouts) != len(order):
        sys.exit("crossings_table: the table and the values disagree on the rows")
    for name, about in zip(order, abouts):
        names[name] = limits[about]

    print("| row | limit | " + " | ".join(CROSSINGS) + " |")
    print("|---|---|" + "---|" * len(CROSSINGS))
    for name in order:
        limit = names[name]
        cells = []
        for crossing in CROSSINGS:
            values = worst[name].get(crossing)
            if not values:
                cells.append("")
                continue
            value = min(values) if limit.startswith("at least") else max(values)
            bound = limit.split()[-1]
            missed = (limit.startswith("at least") and value < float(bound)) or (limit.startswith("at most") and value > float(bound))
            text = f"{value:.4g}"
            cells.append(f"**{text}**" if missed else text)
        print(f"| {name} | {limit} {units[name]} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
