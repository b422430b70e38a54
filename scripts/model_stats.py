# talon-rail model statistics over many seeds

import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import talon_model as model  # noqa: E402

FIGURES = ["code_model", "codes_in_band", "error_signed_mv", "error_untrimmed_mv"]
_RUN = re.compile(r"^(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


def summary(values):
    """Mean, sigma and the value of largest magnitude, whatever the order of values."""
    values = sorted(values)
    worst = max(values, key=lambda value: (abs(value), value))
    return statistics.fmean(values), statistics.stdev(values) if len(values) > 1 else 0.0, worst


def at_an_end(runs):
    """Seeds whose code is 0 or 31, where the trim range may not have covered the offset."""
    return [f"- {corner} sample {run['sample']}: code {run['code_model']:.0f}, {run['error_untrimmed_mv']:+.2f} mV "
            f"before trim and {run['error_signed_mv']:+.2f} mV after"
            for corner in sorted(runs) for run in runs[corner] if run["code_model"] in (0, 31)]


def collect(folder):
    """Figures of every sample's run, and the runs that gave none, by corner."""
    runs, failed = {}, {}
    bench = Path(folder) / "spec" / "model_blocks"
    if not bench.is_dir():
        raise model.ModelInputError(f"{bench}: no such folder")
    for run in sorted(bench.iterdir()):
        match = _RUN.match(run.name)
        if not match:
            continue
        try:
            figures = model.read_figures(run / "command.log", FIGURES)
        except model.ModelInputError as error:
            failed.setdefault(match["corner"], []).append(f"sample {match['sample']}: {error}")
            continue
        figures["sample"] = int(match["sample"])
        runs.setdefault(match["corner"], []).append(figures)
    if not runs:
        raise model.ModelInputError(f"{bench}: no run gave its figures")
    return runs, failed


def table(runs, failed, folder):
    lines = [
        "# Model statistics over many seeds",
        "",
        f"Written by scripts/model_stats.py from the runs in {folder}, made by `make model-stats`. "
        "Every figure comes from the model on block runs of the drawn top cell ldo_core, simulated from its "
        "extraction, at 1 mA, without the whole circuit's calibration.",
        "",
        "| corner | seeds | failed runs | before trim, mean / sigma / worst (mV) | after trim, mean / sigma / worst (mV) | decisions in band | codes at an end |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in sorted(set(runs) | set(failed)):
        figures = runs.get(corner, [])
        if figures:
            before = summary([run["error_untrimmed_mv"] for run in figures])
            after = summary([run["error_signed_mv"] for run in figures])
            in_band = sum(run["codes_in_band"] > 1 for run in figures)
            ends = sum(run["code_model"] in (0, 31) for run in figures)
            cells = [f"{before[0]:+.2f} / {before[1]:.2f} / {before[2]:+.2f}",
                     f"{after[0]:+.2f} / {after[1]:.2f} / {after[2]:+.2f}", str(in_band), str(ends)]
        else:
            cells = ["none", "none", "none", "none"]
        lines.append(f"| {corner} | {len(figures)} | {len(failed.get(corner, []))} | " + " | ".join(cells) + " |")
    ends = at_an_end(runs)
    if ends:
        lines += ["", "## Codes at an end of the trim range", "", *ends]
    failures = [f"- {corner}, {line}" for corner in sorted(failed) for line in failed[corner]]
    if failures:
        lines += ["", "## Failed runs", "", *failures]
    return "\n".join(lines) + "\n"


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(runs), figsize=(6.4, 3.2), dpi=100, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], sorted(runs)):
        before = [run["error_untrimmed_mv"] for run in runs[corner]]
        after = [run["error_signed_mv"] for run in runs[corner]]
        bins = [edge / 2 for edge in range(-40, 41)]
        axis.hist(before, bins=bins, alpha=0.6, label="before trim (code 16)")
        axis.hist(after, bins=bins, alpha=0.8, label="after trim")
        axis.axvspan(-8, 8, color="0.92", zorder=0)
        axis.set_title(f"{corner}, {len(before)} seeds", fontsize=9)
        axis.set_xlabel("output error (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("seeds", fontsize=8)
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Model, block runs of the extracted core, 1 mA (make model-stats)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_stats.py RUN_FOLDER TABLE.md PLOT.png")
    folder, table_path, plot_path = sys.argv[1:]
    print(f"model_stats: reading {folder}")
    try:
        runs, failed = collect(folder)
    except model.ModelInputError as error:
        sys.exit(f"model_stats: {error}")
    Path(table_path).write_text(table(runs, failed, folder))
    print(f"model_stats: wrote {table_path}")
    plot(runs, plot_path)
    print(f"model_stats: wrote {plot_path}")


if __name__ == "__main__":
    main()
