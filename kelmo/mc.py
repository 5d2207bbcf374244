"""Mismatch report."""

import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COMMAND = "python3 -m kelmo.mc"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    unit: str
    worst: str
    about: str


# The figures of the report, and which sample is the worst of each
FIGURES = (
    Figure("offset", "vos_mv", "mV", "largest magnitude", "input offset of a unity-gain follower"),
    Figure("cmrr", "cmrr_db", "dB", "least", "common-mode rejection at 1 kHz"),
    Figure("integrator", "step_error_mv", "mV", "largest magnitude", "worst step error of the integrator"),
    Figure("integrator", "residual_mv", "mV", "largest magnitude", "step error left after the gain and constant fit"),
    Figure("integrator", "final_error_mv", "mV", "largest magnitude", "error of the settled output after 24 clocks"),
)


class ReportError(Exception):
    pass


@dataclass
class Summary:
    figure: Figure
    values: np.ndarray
    mean: float
    sigma: float
    low: float
    high: float
    worst_sample: int
    worst: float


def read_figures(path):
    """Every 'name = number' line of a run's log, strictly."""
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ReportError(f"{path}: {match[1]} is not a number: {match[2]}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {match[1]} is not finite")
        figures[match[1]] = value
    return figures


def sample_values(folder, figure, corner, count):
    """One value of a figure from each sample's run, in sample order."""
    bench = Path(folder) / "spec" / figure.bench
    if not bench.is_dir():
        raise ReportError(f"{bench}: no runs of bench {figure.bench}")
    runs = {}
    for run in bench.iterdir():
        match = SAMPLE.match(run.name)
        if match and match["corner"] == corner:
            runs[int(match["number"])] = run
    if sorted(runs) != list(range(1, count + 1)):
        raise ReportError(f"{bench}: {len(runs)} sample runs at {corner}, expected samples 1 to {count}")
    values = []
    for number in range(1, count + 1):
        figures = read_figures(runs[number] / "run.log")
        post = runs[number] / "post.log"
        if post.exists():
            figures |= read_figures(post)
        if figure.name not in figures:
            raise ReportError(f"{runs[number]}: no figure {figure.name}")
        values.append(figures[figure.name])
    return np.array(values)


def summarise(figure, values):
    """Mean, sigma, 3 sigma bounds and the worst sample of one figure."""
    if len(values) < 2:
        raise ReportError(f"{figure.name}: {len(values)} samples, too few for a sigma")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    if figure.worst == "least":
        index = int(np.argmin(values))
    elif figure.worst == "largest magnitude":
        index = int(np.argmax(np.abs(values)))
    else:
        raise ReportError(f"{figure.name}: unknown worst '{figure.worst}'")
    return Summary(figure, values, mean, sigma, mean - 3 * sigma, mean + 3 * sigma, index + 1, float(values[index]))


def histogram(summaries, path):
    """A small PNG with one histogram for each figure."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    columns = 3
    rows = math.ceil(len(summaries) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(9, 2.6 * rows), dpi=80)
    for axis, summary in zip(np.ravel(axes), summaries):
        axis.hist(summary.values, bins=24, color="0.45")
        axis.axvline(summary.mean, color="k", linewidth=0.8)
        for bound in (summary.low, summary.high):
            axis.axvline(bound, color="k", linewidth=0.8, linestyle="--")
        axis.set_title(f"{summary.figure.bench}.{summary.figure.name}", fontsize=9)
        axis.set_xlabel(summary.figure.unit, fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in np.ravel(axes)[len(summaries):]:
        axis.set_visible(False)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def commit_of(root):
    """The commit the report was made from, marked when the tree holds changes."""
    done = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise ReportError(f"git rev-parse failed: {done.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                           text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def rst(summaries, count, corner, command, commit, png):
    """The report as reStructuredText."""
    lines = [
        ".. Written by python3 -m kelmo.mc from the runs of make mc; run make mc again to remake it.",
        "",
        "Mismatch in depth",
        "=================",
        "",
        f"These figures come from {count} mismatch samples of the extracted OTA at {corner}, made by",
        f"``{command}`` at commit {commit}. Sigma is the sample standard deviation, and the 3 sigma",
        "bounds are the mean less and plus three sigma. The worst sample is the one with the least value",
        "for CMRR and with the largest magnitude for every other figure.",
        "",
    ]
    header = ("Figure", "Unit", "Mean", "Sigma", "Mean - 3 sigma", "Mean + 3 sigma", "Worst sample", "Worst value")
    cells = [[f"{s.figure.bench}.{s.figure.name}", s.figure.unit, f"{s.mean:.4g}", f"{s.sigma:.4g}", f"{s.low:.4g}",
              f"{s.high:.4g}", str(s.worst_sample), f"{s.worst:.4g}"] for s in summaries]
    widths = [max(len(row[column]) for row in [header, *cells]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells]
    lines += [rule, ""]
    lines += [f"{s.figure.bench}.{s.figure.name} is the {s.figure.about}." for s in summaries]
    lines += ["", f".. image:: {png}", f"   :alt: Histograms of the {count} samples, with the mean and 3 sigma bounds", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Summarise the mismatch samples of a signoff sim run")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples the run was asked for")
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--rst", type=Path, help="write the report here")
    parser.add_argument("--png", type=Path, help="write the histograms here")
    parser.add_argument("--command", default="make mc", help="the command named in the report")
    arguments = parser.parse_args(argv)
    try:
        summaries = []
        for figure in FIGURES:
            values = sample_values(arguments.folder, figure, arguments.corner, arguments.samples)
            summary = summarise(figure, values)
            print(f"mc: {figure.bench}.{figure.name}: mean {summary.mean:.4g}, sigma {summary.sigma:.4g}, "
                  f"3 sigma {summary.low:.4g} to {summary.high:.4g} {figure.unit}, worst sample "
                  f"{summary.worst_sample} at {summary.worst:.4g}", flush=True)
            summaries.append(summary)
        if arguments.png:
            histogram(summaries, arguments.png)
            print(f"mc: wrote {arguments.png}")
        if arguments.rst:
            commit = commit_of(Path.cwd())
            png = arguments.png.name if arguments.png else "mc.png"
            arguments.rst.write_text(rst(summaries, arguments.samples, arguments.corner, arguments.command, commit,
                                         png))
            print(f"mc: wrote {arguments.rst}")
    except ReportError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
