"""Pieces of the generated reports."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_name():
    """Short commit of the tree, and whether it has uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        return f"unknown, git failed ({error})"
    name = commit.stdout.strip()
    return f"{name} with uncommitted changes" if status.stdout.strip() else name


def table(header, rows):
    """A reStructuredText simple table, as a list of lines."""
    cells = [tuple(str(cell) for cell in header)] + [tuple(str(cell) for cell in row) for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule]
