"""Corners of a sign-off configuration."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import fields
from .devices import ModelError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "ota.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")


@dataclass(frozen=True)
class Corner:
    """One corner as signoff runs it. res and cap are 'nom' where the corner gives none."""

    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str

    @property
    def devices(self):
        """Name of the transistor tables' corner: the process and temperature."""
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{temp}"

    @property
    def passives(self):
        """Name of the passive corner: resistors, capacitors and temperature."""
        return f"res_{self.res}_cap_{self.cap}_{self.devices.split('_', 1)[1]}"


def _load(path, seen, what="the sign-off configuration"):
    path = Path(path)
    if path.resolve() in seen:
        raise ModelError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        table = tomllib.loads(fields.read(path, what, ModelError))
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not a TOML file ({error})") from None
    entries = []
    include = table.get("include")
    if include is not None:
        for name in [include] if isinstance(include, str) else include:
            if not isinstance(name, str):
                raise ModelError(f"{path}: include = {include!r} must name files")
            entries += _load(ROOT / name if not Path(name).is_absolute() else name, seen)
    corners = table.get("corner", [])
    if not isinstance(corners, list):
        raise ModelError(f"{path}: corner must be a list of [[corner]] tables")
    return entries + [(path, entry) for entry in corners]


def _corner(path, entry):
    where = f"{path}: corner {entry.get('name', '?') if isinstance(entry, dict) else entry!r}"
    if not isinstance(entry, dict):
        raise ModelError(f"{where} is not a table")
    name, process = entry.get("name"), entry.get("process")
    if not isinstance(name, str) or not name:
        raise ModelError(f"{where}: missing name")
    if process not in PROCESSES:
        raise ModelError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    temp = fields.number(entry, "temp", where, ModelError)
    vdd = fields.number(entry, "vdd", where, ModelError, above=0)
    res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
    for key, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES[1:] and not (value == "nom" and key not in entry):
            raise ModelError(f"{where}: {key} = {value!r} must be low or high")
    return Corner(name, process, temp, vdd, res, cap)


def read(config=CONFIG, what="the sign-off configuration"):
    """Every corner of a configuration and the files it includes, in signoff's order."""
    corners = [_corner(path, entry) for path, entry in _load(config, set(), what)]
    if not corners:
        raise ModelError(f"{config} names no corner")
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ModelError(f"{config}: corner {', '.join(repeated)} is named twice")
    return corners
