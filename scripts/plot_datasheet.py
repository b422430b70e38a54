#!/usr/bin/env python3
"""Datasheet plots from a signoff run"""

import csv
import datetime
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Curve file that each bench writes into its run folder, and its header
CURVES = {
    "calibrate": ("startup_wave.txt", ["time", "vout", "ready", "cal", "supply_current"]),
    "dip": ("dip_wave.txt", ["time", "vin", "vout", "brown_out", "cal", "ready"]),
    "loadstep": ("loadstep_wave.txt", ["time", "vout", "load_current"]),
    "loop": ("loop_gain.txt", ["frequency", "gain_db", "phase_deg"]),
    "psr": ("psr_curve.txt", ["frequency", "rejection_db"]),
    "noise": ("noise_density.txt", ["frequency", "onoise_spectrum"]),
}

LOOP_LOADS = [0.0, 1e-4, 1e-3, 1e-2]
LOOP_CORNERS = ["tt", "ss_cold"]
PSR_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
UNDERSHOOT_CORNERS = ["ff_hot", "ss_hot"]
UNDERSHOOT_ROW = "load_step_undershoot"

SIZE_INCHES = (6.4, 4.0)
DPI = 100
MAX_PNG_BYTES = 100_000
GENERATOR = "scripts/plot_datasheet.py"


class CurveError(Exception):
    """A curve or record that the plots need is missing or unreadable."""


def say(text):
    print(f"plot_datasheet: {text}", flush=True)


def read_curves(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CurveError(f"{path} is not text") from None

    # check the header against the bench's vectors
    header = lines[0].split() if lines else []
    if header != columns:
        raise CurveError(f"{path} has header {header or 'none'}, expected {columns}")

    # read every row as numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise CurveError(f"{path}, line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise CurveError(f"{path} holds {len(rows)} rows, too few for a curve")

    # reject NaN, infinities and a scale that does not rise
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise CurveError(f"{path}, line {row + 2}: {columns[column]} is {data[row, column]}")
    steps = np.diff(data[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 3
        raise CurveError(f"{path}, line {row}: {columns[0]} does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def netlist_view(folder):
    """Blocks of a run taken from extracted layout and from schematic, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise CurveError(f"{path} is missing, so the netlist of the run is unknown")
    extracted, schematic = [], []
    lines = path.read_text(errors="replace").splitlines()
    for comment, line in zip(lines, lines[1:]):
        match = re.fullmatch(r"\* (\S+?)(, extracted by Magic)?", comment.strip())
        words = line.split()
        if not match or len(words) < 2 or words[0].lower() != ".subckt" or words[1] != match.group(1):
            continue
        (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise CurveError(f"{path} names no cell")
    return tuple(extracted), tuple(schematic)


def view_text(view):
    extracted, schematic = view
    parts = []
    if extracted:
        parts.append("extracted layout of " + ", ".join(extracted))
    if schematic:
        parts.append("schematic of " + ", ".join(schematic))
    return "Transistor level, " + " and ".join(parts)


def check_log(folder):
    """A run that ngspice reported an error in is void, so none of its curves is drawn."""
    path = folder / "run.log"
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise CurveError(f"{path}, line {number}: {line.strip()}")


class Source:
    """One run folder of one bench, with its curves."""

    def __init__(self, root, bench, run, corner):
        self.root = root
        self.bench = bench
        self.run = run
        self.corner = corner
        self.folder = root / "spec" / bench / run

    def load(self):
        say(f"reading {self.folder}")
        if not self.folder.is_dir():
            raise CurveError(f"run folder {self.folder} is missing")
        check_log(self.folder)
        name, columns = CURVES[self.bench]
        self.curves = read_curves(self.folder / name, columns)
        self.view = netlist_view(self.folder)
        self.date = datetime.datetime.fromtimestamp((self.folder / name).stat().st_mtime, datetime.timezone.utc).date()
        return self


class Plot:
    """One PNG, its title and the runs it is drawn from."""

    def __init__(self, name, title, bench, corner, sources):
        self.name = name
        self.title = title
        self.bench = bench
        self.corner = corner
        self.sources = sources
        self.note = ""

    def folders_text(self):
        folders = [str(source.folder) for source in self.sources]
        if len(folders) == 1:
            return folders[0]
        runs = [source.run for source in self.sources]
        common = os.path.commonprefix(runs)
        prefix = common[:common.rfind("_") + 1]
        return f"{self.sources[0].folder.parent}/{prefix}{{{','.join(run[len(prefix):] for run in runs)}}}"

    def view(self):
        views = {source.view for source in self.sources}
        if len(views) != 1:
            raise CurveError(f"{self.name}: the runs {self.folders_text()} simulate different netlists")
        return views.pop()

    def caption(self):
        return f"Bench {self.bench} at {self.corner}, run {self.folders_text()}{self.note}\n{view_text(self.view())}"


def find_loop_runs(root, corner):
    """Run names of the loop bench at each of the phase-margin loads."""
    folder = root / "spec" / "loop"
    found = {}
    for run in sorted(path.name for path in folder.glob(f"{corner}_iload_*")):
        match = re.fullmatch(re.escape(corner) + r"_iload_([-+.0-9eE]+)", run)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            continue
        for load in LOOP_LOADS:
            if math.isclose(value, load, rel_tol=1e-9, abs_tol=1e-15):
                found[load] = run
    missing = [load for load in LOOP_LOADS if load not in found]
    if missing:
        loads = ", ".join(f"{load * 1e3:g} mA" for load in missing)
        raise CurveError(f"{folder} has no {corner} run at {loads}")
    return [found[load] for load in LOOP_LOADS]


def worst_undershoot_corner(root):
    """Corner among ff_hot and ss_hot where the run's undershoot figure is larger."""
    path = root / "spec" / "values.csv"
    if not path.is_file():
        raise CurveError(f"{path} is missing, so the worst load-step corner is unknown")
    figures = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record.get("row") == UNDERSHOOT_ROW and record.get("where") in UNDERSHOOT_CORNERS:
                try:
                    figures[record["where"]] = float(record["value"])
                except (TypeError, ValueError):
                    raise CurveError(f"{path}: {UNDERSHOOT_ROW} at {record['where']} is {record['value']!r}") from None
    missing = [corner for corner in UNDERSHOOT_CORNERS if corner not in figures]
    if missing:
        raise CurveError(f"{path} has no {UNDERSHOOT_ROW} figure at {', '.join(missing)}")
    worst = max(UNDERSHOOT_CORNERS, key=lambda corner: figures[corner])
    say(f"undershoot {', '.join(f'{corner} {figures[corner]:g} mV' for corner in UNDERSHOOT_CORNERS)}, so {worst} is drawn")
    return worst


def figure_with(rows):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, axes, plot, output):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(fontsize=6, loc="best")
    figure.suptitle(plot.title, fontsize=9)
    figure.text(0.01, 0.01, plot.caption(), fontsize=6, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.07, 1, 1))

    # save without a timestamp, so that an unchanged run gives an unchanged file
    path = output / f"{plot.name}.png"
    metadata = {"Software": GENERATOR, "Source": plot.folders_text()}
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise CurveError(f"{path} is {size} bytes, over {MAX_PNG_BYTES}")
    say(f"wrote {path} ({size // 1000} kB)")


def sampled(plot, time):
    """The benches write waveforms on a coarse grid, so the caption gives its step."""
    plot.note = f", sampled every {(time[-1] - time[0]) / (len(time) - 1) * 1e9:.3g} ns"


def waveform(plot):
    """The one run's curves, their time in us and a figure of two panels, for a waveform plot."""
    curves = plot.sources[0].curves
    sampled(plot, curves["time"])
    return curves, curves["time"] * 1e6, figure_with(2)


def draw_calibrate(plot, output):
    curves, time_us, (figure, (voltages, current)) = waveform(plot)
    voltages.plot(time_us, curves["vout"], label="vout")
    voltages.plot(time_us, curves["ready"], label="ready")
    voltages.plot(time_us, curves["cal"], label="cal (internal)")
    voltages.set_ylabel("V", fontsize=8)
    current.plot(time_us, curves["supply_current"] * 1e3, color="tab:red", label="supply current")
    current.set_ylabel("mA", fontsize=8)
    current.set_xlabel("time after t = 0 (us), en rises at 1 us", fontsize=8)
    finish(figure, [voltages, current], plot, output)


def draw_dip(plot, output):
    curves, time_us, (figure, (supplies, logic)) = waveform(plot)
    supplies.plot(time_us, curves["vin"], label="vin")
    supplies.plot(time_us, curves["vout"], label="vout")
    supplies.set_ylabel("V", fontsize=8)
    logic.plot(time_us, curves["brown_out"], label="brown_out")
    logic.plot(time_us, curves["cal"], label="cal (internal)")
    logic.plot(time_us, curves["ready"], label="ready")
    logic.set_ylabel("V", fontsize=8)
    logic.set_xlabel("time after t = 0 (us), en rises at 1 us", fontsize=8)
    finish(figure, [supplies, logic], plot, output)


def draw_loadstep(plot, output):
    curves, time_us, (figure, (voltage, current)) = waveform(plot)
    voltage.plot(time_us, curves["vout"], label="vout")
    voltage.set_ylabel("V", fontsize=8)
    current.plot(time_us, curves["load_current"] * 1e3, color="tab:green", label="load current")
    current.set_ylabel("mA", fontsize=8)
    current.set_xlabel("time (us)", fontsize=8)
    finish(figure, [voltage, current], plot, output)


def draw_loop(plot, output):
    figure, (gain, phase) = figure_with(2)
    for load, source in zip(LOOP_LOADS, plot.sources):
        label = f"{load * 1e3:g} mA"
        gain.semilogx(source.curves["frequency"], source.curves["gain_db"], label=label)
        phase.semilogx(source.curves["frequency"], source.curves["phase_deg"], label=label)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.axhline(-180, color="black", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    finish(figure, [gain, phase], plot, output)


def draw_psr(plot, output):
    figure, (rejection,) = figure_with(1)
    for source in plot.sources:
        rejection.semilogx(source.curves["frequency"], source.curves["rejection_db"], label=source.corner)
    rejection.set_ylabel("supply rejection (dB)", fontsize=8)
    rejection.set_xlabel("frequency (Hz)", fontsize=8)
    finish(figure, [rejection], plot, output)


def draw_noise(plot, output):
    curves = plot.sources[0].curves
    figure, (density,) = figure_with(1)
    density.loglog(curves["frequency"], curves["onoise_spectrum"], label="vout")
    density.set_ylabel("output noise (V/sqrt(Hz))", fontsize=8)
    density.set_xlabel("frequency (Hz)", fontsize=8)
    finish(figure, [density], plot, output)


def plans(root):
    """Every plot of the datasheet with its runs, before any file is read."""
    worst = worst_undershoot_corner(root)
    yield Plot("calibrate_tt", "Calibration and start-up, 1 mA", "calibrate", "tt",
               [Source(root, "calibrate", "tt", "tt")]), draw_calibrate
    yield Plot("dip_tt", "Supply dip to 1.2 V for 5 us, 100 uA, keep-alive holding the output", "dip", "tt",
               [Source(root, "dip", "tt_iload_0.0001", "tt")]), draw_dip
    for corner, title in [("tt", ""), (worst, ", corner of largest undershoot")]:
        yield Plot(f"loadstep_{corner}", f"Load step 0.1 to 10 mA and back, 1 us edges{title}", "loadstep", corner,
                   [Source(root, "loadstep", corner, corner)]), draw_loadstep
    for corner in LOOP_CORNERS:
        runs = find_loop_runs(root, corner)
        yield Plot(f"loop_{corner}", "Loop gain and phase at 0, 0.1, 1 and 10 mA", "loop", corner,
                   [Source(root, "loop", run, corner) for run in runs]), draw_loop
    yield Plot("psr", "Supply rejection at 1 mA", "psr", ", ".join(PSR_CORNERS),
               [Source(root, "psr", corner, corner) for corner in PSR_CORNERS]), draw_psr
    yield Plot("noise_tt", "Output noise density at 1 mA", "noise", "tt",
               [Source(root, "noise", "tt", "tt")]), draw_noise


def write_table(plots, root, output):
    dates = sorted({str(source.date) for plot in plots for source in plot.sources})
    when = dates[0] if len(dates) == 1 else f"{dates[0]} to {dates[-1]}"
    # signoff run leaves report.json in its folder, signoff sim does not
    kind = "whole `signoff run`" if (root / "report.json").is_file() else "`signoff sim` run"
    lines = [
        "# Datasheet plots",
        "",
        f"The plots below and this file are generated by `make datasheet-plots` ({GENERATOR}) from the {kind} in"
        f" {root} of {when}. Rerun the target after a new run instead of editing them.",
        "",
        "Every curve is simulated at transistor level. The last column gives the blocks simulated from their"
        " extracted layouts (Magic, capacitance only), and the other blocks are simulated from their schematics.",
        "",
        "| Plot | Bench | Corner | Run folder | Extracted layout |",
        "|---|---|---|---|---|",
    ]
    for plot in plots:
        extracted, _ = plot.view()
        lines.append(f"| [{plot.name}.png]({plot.name}.png) | {plot.bench} | {plot.corner} | {plot.folders_text()}"
                     f" | {', '.join(extracted) or 'none'} |")
    path = output / "plots.md"
    path.write_text("\n".join(lines) + "\n")
    say(f"wrote {path}")


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: plot_datasheet.py RUN_FOLDER [OUTPUT_FOLDER]", file=sys.stderr)
        return 2
    root = Path(arguments[0])
    output = Path(arguments[1]) if len(arguments) == 2 else Path("doc/datasheet")
    try:
        if not (root / "spec").is_dir():
            raise CurveError(f"{root / 'spec'} is missing, so {root} is not a signoff run folder")

        # read every run before drawing, so that a bad file leaves no half-written set
        drawn = list(plans(root))
        for plot, _ in drawn:
            for source in plot.sources:
                source.load()
            plot.view()

        # draw, and drop the load step of the corner that is no longer the worst
        output.mkdir(parents=True, exist_ok=True)
        for plot, draw in drawn:
            draw(plot, output)
        names = {plot.name for plot, _ in drawn}
        for corner in UNDERSHOOT_CORNERS:
            stale = output / f"loadstep_{corner}.png"
            if f"loadstep_{corner}" not in names and stale.is_file():
                stale.unlink()
                say(f"removed {stale}")
        write_table([plot for plot, _ in drawn], root, output)
    except CurveError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 1
    say(f"{len(drawn)} plots from {root}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
