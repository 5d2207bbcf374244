"""Worst prediction errors over the validation set."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import compare

ROOT = Path(__file__).resolve().parents[1]
SET = ROOT / "tests" / "fixtures" / "validation"
SIZING = ROOT / "cells" / "ota" / "sizing.toml"


@dataclass(frozen=True)
class Extreme:
    point: str
    corner: str
    error: float


@dataclass(frozen=True)
class RowErrors:
    row: str
    tolerance: compare.Tolerance
    unit: str
    least: Extreme
    greatest: Extreme
    over: int
    figures: int


def _size(figure):
    """The error in the tolerance's own terms: percent for a relative tolerance, the unit for an absolute one."""
    if figure.tolerance.kind == "rel":
        if figure.percent is None:
            raise compare.CompareError(f"{figure.row} at {figure.corner} was simulated as 0, so it has no relative error")
        return float(figure.percent)
    return float(figure.error)


def errors(points, tolerances, predictions=None):
    """The least and greatest error of each row with a tolerance, over the figures of every point.

    points maps a point's name to its folder of prediction.csv and values.csv; predictions, where given, maps a
    name to another prediction file of the same point."""
    found = {}
    for name, folder in points.items():
        prediction = (predictions or {}).get(name, Path(folder) / "prediction.csv")
        result = compare.compare(compare.read_prediction(prediction), compare.read_values(Path(folder) / "values.csv"),
                                 tolerances)
        if result.unsimulated:
            raise compare.CompareError(f"{name}: not simulated: {', '.join(result.unsimulated)}")
        for figure in result.judged:
            found.setdefault(figure.row, []).append((name, figure))

    # Pick each row's extremes
    rows = []
    for row, tolerance in tolerances.items():
        if row not in found:
            raise compare.CompareError(f"tolerance.{row}: no point of the set has this row")
        sized = [Extreme(name, figure.corner, _size(figure)) for name, figure in found[row]]
        rows.append(RowErrors(row, tolerance, found[row][0][1].unit, min(sized, key=lambda item: item.error),
                              max(sized, key=lambda item: item.error),
                              sum(figure.over for _, figure in found[row]), len(sized)))
    return rows


def render(rows):
    """A Markdown table of each row's extremes, as a list of lines."""
    header = ("Row", "Tolerance", "Least error", "Greatest error", "Figures over")
    lines = []
    for item in rows:
        relative = item.tolerance.kind == "rel"
        unit = "%" if relative else f" {item.unit}"
        amount = float(item.tolerance.amount) * (100 if relative else 1)
        text = lambda extreme: f"{extreme.error:+.2f}{unit} ({extreme.point}, {extreme.corner})"
        lines.append((item.row, f"{amount:g}{unit}", text(item.least), text(item.greatest),
                      f"{item.over} of {item.figures}"))
    return compare._markdown(header, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelmo.validation", description=__doc__)
    parser.add_argument("--set", type=Path, default=SET, help="folder of one folder per point")
    parser.add_argument("--predictions", type=Path,
                        help="folder of NAME.csv predictions to use in place of each point's prediction.csv")
    parser.add_argument("--sizing", type=Path, default=SIZING, help="file whose [tolerance] table is used")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.set.is_dir():
            raise compare.CompareError(f"{arguments.set}: no such folder")
        points = {path.name: path for path in sorted(arguments.set.iterdir()) if path.is_dir()}
        if not points:
            raise compare.CompareError(f"{arguments.set}: no points")
        predictions = None
        if arguments.predictions:
            predictions = {name: arguments.predictions / f"{name}.csv" for name in points}
        rows = errors(points, compare.read_tolerances(arguments.sizing), predictions)
    except compare.CompareError as error:
        print(f"kelmo.validation: {error}", file=sys.stderr)
        return 2
    print(f"# prediction less simulation over {', '.join(points)}")
    print("\n".join(render(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
