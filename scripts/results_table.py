#!/usr/bin/env python3
"""Results table of the README, typed out from a signoff run's spec/values.csv and spec/table.md."""

import csv
import os
import sys
import time
import tomllib
from pathlib import Path

CONFIG = Path("signoff/talon_rail.toml")
README = Path("README.md")
START = "<!-- results table, typed out by make results -->"
END = "<!-- end of results table -->"
README_UPDATE = os.environ.get("RESULTS_README") == "1"


def rows():
    """(name, about, limit, unit, bench) of every [[spec]] row, the locked file's first."""
    top = tomllib.loads(CONFIG.read_text())
    locked = tomllib.loads(Path(top["include"]).read_text())
    for row in locked.get("spec", []) + top.get("spec", []):
        bars = [f"{word} {row[key]:g}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
        if row.get("statistic"):
            bars = [f"{row['statistic']} {bar}" for bar in bars]
        yield row["name"], row.get("about", row["name"]), ", ".join(bars) or "none", row.get("unit", ""), row["figure"].split(".")[0]


def views():
    """View that each bench simulates: a bench that holds the core simulates the drawn top, one that holds a leaf alone the leaf."""
    top = tomllib.loads(CONFIG.read_text())
    library = top.get("library", {})
    drawn = list(library.get("cells", [])) if library.get("layout") else []
    drawn += [cell["name"] for cell in top.get("cell", []) if cell.get("layout") and cell["name"] not in drawn]
    found = {}
    for bench in top.get("bench", []):
        if "deck" not in bench:
            held = [name for name in drawn if name in bench.get("cell", [])]
            found[bench["name"]] = ", ".join(held) if held else "none (logic)"
            continue
        deck = Path(bench["deck"]).read_text()
        if "ldo_core" in drawn and ("spice/ldo_core.spice" in deck or "spice/talon_ldo.spice" in deck):
            found[bench["name"]] = "ldo_core, the drawn top"
            continue
        held = [name for name in drawn if f"spice/{name}.spice" in deck]
        found[bench["name"]] = ", ".join(held) if held else "none (schematic)"
    return found


def main():
    # The first folder is a whole run, and later ones are `signoff sim --corner tt` runs of rows set at other corners.
    folders = [Path(name) / "spec" for name in sys.argv[1:]] or [Path("build/signoff/talon_rail/spec")]
    folder = folders[0]

    # gather the figures of each row at tt
    typical, samples = {}, {}
    for place in folders:
        print(f"results_table: reading {place}", file=sys.stderr)
        found, drawn = {}, {}
        with open(place / "values.csv", newline="") as stream:
            for record in csv.DictReader(stream):
                if record["where"].split()[0].rstrip(",") != "tt":
                    continue
                value = float(record["value"])
                # a sigma over the samples is one figure, each drawn sample is one of a range
                if "sample" in record["where"] and "sigma" not in record["where"]:
                    drawn.setdefault(record["row"], []).append(value)
                else:
                    found.setdefault(record["row"], []).append(f"{value:.4g}")
        typical = found | typical
        samples = drawn | samples

    # take the worst figure and the status from signoff's table
    table = {}
    for line in (folder / "table.md").read_text().splitlines()[2:]:
        about, _, worst, _, where, _, _, status = [cell.strip() for cell in line.strip("|").split(" | ")]
        table[about] = (worst, where, status)

    lines = ["| Row | Limit | At tt | Worst | Where | Status | Blocks simulated from layout |", "|---|---|---|---|---|---|---|"]
    view = views()
    for name, about, limit, unit, bench in rows():
        if about not in table:
            sys.exit(f"results_table: row {name} is not in {folder / 'table.md'}")
        worst, where, status = table[about]
        shown = ", ".join(typical.get(name, []))
        if name in samples:
            values = samples[name]
            shown = f"{min(values):.4g} to {max(values):.4g} ({len(values)} samples)"
        bar = f"{limit} {unit}".strip() if limit != "none" else f"none ({unit})" if unit else limit
        lines.append(f"| {about} | {bar} | {shown} | {worst} | {where} | {status} | {view.get(bench, 'none')} |")

    # name the runs by their date
    day = time.strftime("%Y-%m-%d", time.gmtime((folder / "values.csv").stat().st_mtime))
    lines += ["", f"The table was typed out by `make results` (scripts/results_table.py) from the whole `signoff run` of {day}"
              " and, for the rows that the configuration sets at other corners, `signoff sim --corner tt` runs of their benches."]

    # write the table into the README between its markers, or print it
    if not README_UPDATE:
        print("\n".join(lines))
        return
    text = README.read_text()
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    README.write_text(head + START + "\n" + "\n".join(lines) + "\n" + END + tail)
    print(f"results_table: wrote {len(lines)} lines into {README}", file=sys.stderr)


if __name__ == "__main__":
    main()
