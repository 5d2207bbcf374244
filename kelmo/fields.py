"""Checked fields of input files."""

import math
from pathlib import Path


def read(path, what, error):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as failure:
        raise error(f"cannot read {what} {path}: {failure.strerror}") from None


def check_keys(table, allowed, where, error):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise error(f"{where}: unknown key {', '.join(unknown)}")


def number(table, key, where, error, low=None, above=None):
    """A finite number of a TOML table, at or over low and over above where they are given."""
    if key not in table:
        raise error(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: {key} = {value!r} is not a number")
    if above is not None and value <= above:
        raise error(f"{where}: {key} = {value} must be above {'zero' if above == 0 else above}")
    if low is not None and value < low:
        raise error(f"{where}: {key} = {value} must be {low} or more")
    return float(value)

