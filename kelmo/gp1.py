"""GP1 output-conductance fit."""

import argparse
import datetime
import math
import shlex
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import fields
from .report import run_name, table
from .devices import ModelError
from .sweep import DEVICES, KIT, ROOT, table_name
from .tables import TABLES, Tables

COMMAND = "python3 -m kelmo.gp1"
TARGET = "make gp1-report"
REGIONS = ROOT / "cells" / "ota" / "regions.toml"
OTA = ("m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8")

# Slack on the edges of bands and ranges, for grid values stored with rounding
EDGE = 1e-9

# M6 of finding O5, in SI units, and the two VDS it compares
O5_DEVICE = dict(w=36e-6, l=0.5e-6, id=80e-6)
O5_VDS = (0.3, 0.9)
O5_CORNER = "tt_27"


@dataclass(frozen=True)
class Band:
    """A VDS band in V, edges included."""

    name: str
    low: float
    high: float

    def holds(self, vds):
        return (vds >= self.low - EDGE) & (vds <= self.high + EDGE)


@dataclass(frozen=True)
class Region:
    """Where one OTA device sits: L in m, gm/ID in 1/V, VSB and the saturation margin in V."""

    name: str
    kind: str
    bands: tuple
    length: tuple
    gm_id: tuple
    vsb: float
    saturation_margin: float


@dataclass(frozen=True)
class Regions:
    path: str
    bands: dict
    devices: dict

    def band(self, name):
        try:
            return self.bands[name]
        except KeyError:
            raise ModelError(f"{self.path}: no band {name!r} (bands: {', '.join(self.bands)})") from None

    def using(self, kind, band):
        """The regions of one kit device that use a band."""
        return [region for region in self.devices.values() if region.kind == kind and band in region.bands]


@dataclass(frozen=True)
class Fit:
    """g_d = k W^a L^b I_D^c with g_d in mS, W and L in um and I_D in mA."""

    device: str
    corner: str
    band: Band
    count: int
    k: float
    a: float
    b: float
    c: float


@dataclass(frozen=True)
class ThesisFit:
    equation: str
    device: str
    use: str
    k: float
    a: float
    b: float
    c: float


# The thesis's own fits at 0.8 um, Appendix B "GP1 Models"
THESIS = (
    ThesisFit("20", "NMOS", "every NMOS device", 3.1e-2, 0.18, -1.14, 0.82),
    ThesisFit("21", "PMOS", "low VDS (M5, M8)", 4.5e-1, 0.0, -1.58, 1.04),
    ThesisFit("22", "PMOS", "high VDS (M1, M2, M7)", 8.9e-2, 0.13, -1.97, 0.87),
)


# Regions file

def _pair(table, key, where, above=None, low=None):
    """Two numbers that do not fall, such as a range."""
    value = table.get(key)
    if not isinstance(value, list) or len(value) != 2:
        raise ModelError(f"{where}: {key} must be a list of two numbers, low and high")
    pair = tuple(fields.number({key: item}, key, where, ModelError, low=low, above=above) for item in value)
    if pair[0] > pair[1]:
        raise ModelError(f"{where}: {key} = {value} falls")
    return pair


def regions_from(data, path):
    """Regions of a parsed regions file."""
    fields.check_keys(data, ("vsb", "saturation_margin", "band", "device"), path, ModelError)
    vsb = fields.number(data, "vsb", path, ModelError, low=0.0)
    margin = fields.number(data, "saturation_margin", path, ModelError)

    # Bands
    bands = {}
    raw_bands = data.get("band")
    if not isinstance(raw_bands, dict) or not raw_bands:
        raise ModelError(f"{path}: no [band.NAME] table")
    for name, entry in raw_bands.items():
        where = f"{path}: band {name}"
        if not isinstance(entry, dict):
            raise ModelError(f"{where} is not a table")
        fields.check_keys(entry, ("vds",), where, ModelError)
        bands[name] = Band(name, *_pair(entry, "vds", where, low=0.0))

    # Devices, every one of the OTA and no other
    raw_devices = data.get("device")
    if not isinstance(raw_devices, dict):
        raise ModelError(f"{path}: no [device.NAME] table")
    unknown = sorted(set(raw_devices) - set(OTA))
    if unknown:
        raise ModelError(f"{path}: {', '.join(unknown)} is not a device of the OTA ({', '.join(OTA)})")
    missing = [name for name in OTA if name not in raw_devices]
    if missing:
        raise ModelError(f"{path}: no region for {', '.join(missing)}")
    devices = {}
    for name in OTA:
        entry = raw_devices[name]
        where = f"{path}: device {name}"
        if not isinstance(entry, dict):
            raise ModelError(f"{where} is not a table")
        fields.check_keys(entry, ("kind", "bands", "l_um", "gm_id"), where, ModelError)
        kind = entry.get("kind")
        if kind not in DEVICES:
            raise ModelError(f"{where}: kind {kind!r} is not a device of the tables ({', '.join(DEVICES)})")
        used = entry.get("bands")
        if not isinstance(used, list) or not used or not all(isinstance(band, str) for band in used):
            raise ModelError(f"{where}: bands must be a list of band names")
        for band in used:
            if band not in bands:
                raise ModelError(f"{where}: unknown band {band!r} (bands: {', '.join(bands)})")
        length = _pair(entry, "l_um", where, above=0.0)
        gm_id = _pair(entry, "gm_id", where, above=0.0)
        devices[name] = Region(name, kind, tuple(used), (length[0] * 1e-6, length[1] * 1e-6), gm_id, vsb, margin)
    return Regions(str(path), bands, devices)


def read_regions(path=REGIONS):
    """The regions file, checked."""
    text = fields.read(path, "regions file", ModelError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not a readable regions file ({error})") from None
    return regions_from(data, path)


# Points of a region

def _slot(table, vsb):
    slots = numpy.nonzero(numpy.abs(table.vsb - vsb) <= EDGE)[0]
    if slots.size == 0:
        raise ModelError(f"{table.device} at {table.corner}: VSB = {vsb:g} V is not on the table's grid "
                         f"({', '.join(f'{value:g}' for value in table.vsb)})")
    return int(slots[0])


def mask(table, region, band):
    """Table points of a region in a band, as a mask over (length, vds, vgs) at the region's VSB."""
    slot = _slot(table, region.vsb)
    current = table.data["id"][slot]
    gm = table.data["gm"][slot]
    gds = table.data["gds"][slot]
    vdsat = table.data["vdsat"][slot]
    with numpy.errstate(divide="ignore", invalid="ignore"):
        ratio = numpy.where(current > 0, gm / current, 0.0)

    # Keep the strong-inversion side of each curve's gm/ID peak
    peak = numpy.argmax(ratio, axis=-1)
    strong = numpy.arange(table.vgs.size) >= peak[..., None]

    lengths = table.length[:, None, None]
    low, high = region.length
    low_ratio, high_ratio = region.gm_id
    vds = table.vds[None, :, None]
    inside = (
        strong & (current > 0) & (gds > 0)
        & (lengths >= low * (1 - EDGE)) & (lengths <= high * (1 + EDGE))
        & band.holds(vds)
        & (ratio >= low_ratio * (1 - EDGE)) & (ratio <= high_ratio * (1 + EDGE))
        & (vds - vdsat >= region.saturation_margin - EDGE)
    )
    return inside


@dataclass(frozen=True)
class Points:
    """Table points in the thesis's units: W and L in um, VDS in V, I_D in mA and g_d in mS."""

    width: float
    length: numpy.ndarray
    vds: numpy.ndarray
    current: numpy.ndarray
    conductance: numpy.ndarray

    @property
    def count(self):
        return self.length.size


def points(table, vsb, inside):
    """The points of a mask made by mask()."""
    slot = _slot(table, vsb)
    return Points(
        table.width * 1e6,
        numpy.broadcast_to(table.length[:, None, None], inside.shape)[inside] * 1e6,
        numpy.broadcast_to(table.vds[None, :, None], inside.shape)[inside],
        table.data["id"][slot][inside] * 1e3,
        table.data["gds"][slot][inside] * 1e3,
    )


def union_points(tables, device, corner, band, regions):
    """The band and the points of every OTA device of one kind that uses it."""
    if isinstance(band, str):
        band = regions.band(band)
    users = regions.using(device, band.name)
    if not users:
        raise ModelError(f"{regions.path}: no {device} device uses band {band.name}")
    table = tables.table(device, corner)
    inside = numpy.zeros(table.data["id"].shape[1:], dtype=bool)
    for region in users:
        inside |= mask(table, region, band)
    return band, points(table, users[0].vsb, inside)


# Fit and errors

def _design_matrix(device, corner, band, selected):
    """Columns ln L and ln(I_D / W) of the points, checked for a fit of b and c."""
    where = f"{device} at {corner}, band {band.name}"
    if selected.count == 0:
        raise ModelError(f"{where}: no table points in the band's regions")
    if numpy.unique(selected.length).size < 2:
        raise ModelError(f"{where}: every point is at L = {selected.length[0]:g} um, so b cannot be fitted")
    density = selected.current / selected.width
    if numpy.unique(density).size < 2:
        raise ModelError(f"{where}: every point carries one current, so c cannot be fitted")
    columns = numpy.column_stack([numpy.log(selected.length), numpy.log(density)])
    if numpy.linalg.matrix_rank(numpy.column_stack([numpy.ones(selected.count), columns])) < 3:
        raise ModelError(f"{where}: L and I_D move together over the points, so b and c cannot be told apart")
    return columns


def _solve(matrix, selected):
    """Least squares on ln(g_d / W), and the relative errors of the solution."""
    target = numpy.log(selected.conductance / selected.width)
    solution, *_ = numpy.linalg.lstsq(matrix, target, rcond=None)
    return solution, numpy.exp(matrix @ solution - target) - 1.0


def fit_points(device, corner, band, selected):
    """Least squares on ln g_d with a = 1 - c, from points at one width."""
    columns = _design_matrix(device, corner, band, selected)

    # Solve ln(g_d / W) = ln k + b ln L + c ln(I_D / W)
    solution, _ = _solve(numpy.column_stack([numpy.ones(selected.count), columns]), selected)
    log_k, b, c = (float(value) for value in solution)
    return Fit(device, corner, band, selected.count, math.exp(log_k), 1.0 - c, b, c)


def fit(tables, device, corner, band, regions=None):
    """The fit of one kit device at one corner over the regions of the OTA devices that use a band."""
    regions = read_regions() if regions is None else regions
    band, union = union_points(tables, device, corner, band, regions)
    return fit_points(device, corner, band, union)


def vds_medians(tables, device, corner, band, regions):
    """Median error magnitude of a band's fit over its points, and the same with k free at each VDS.

    The difference between the two is the part of the error that comes from gds's change with VDS.
    """
    band, union = union_points(tables, device, corner, band, regions)
    columns = _design_matrix(device, corner, band, union)
    _, relative = _solve(numpy.column_stack([numpy.ones(union.count), columns]), union)
    steps = numpy.unique(union.vds)
    _, split = _solve(numpy.column_stack([union.vds[:, None] == steps[None, :], columns]).astype(float), union)
    return float(numpy.median(numpy.abs(relative))), float(numpy.median(numpy.abs(split)))


def conductance(fit, w, l, id):
    """g_d in S of a device of W and L in m at I_D in A."""
    if not (w > 0 and l > 0 and id > 0):
        raise ModelError(f"W, L and I_D must be above zero (W = {w:g} m, L = {l:g} m, I_D = {id:g} A)")
    return fit.k * (w * 1e6) ** fit.a * (l * 1e6) ** fit.b * (id * 1e3) ** fit.c * 1e-3


def errors(fit, tables, region):
    """Relative errors g_d(fit) / g_d(table) - 1 over a region's points in the fit's band."""
    if region.kind != fit.device:
        raise ModelError(f"{region.name} is a {region.kind}, and the fit is of {fit.device}")
    if fit.band.name not in region.bands:
        raise ModelError(f"{region.name} does not use band {fit.band.name} (it uses {', '.join(region.bands)})")
    table = tables.table(fit.device, fit.corner)
    inside = mask(table, region, fit.band)
    if not inside.any():
        raise ModelError(f"{region.name} at {fit.corner}: no table points in band {fit.band.name}")
    region_points = points(table, region.vsb, inside)
    predicted = (fit.k * region_points.width ** fit.a * region_points.length ** fit.b
                 * region_points.current ** fit.c)
    return predicted / region_points.conductance - 1.0


def summary(relative):
    """Median of the error magnitudes, and the error of the greatest magnitude with its sign."""
    relative = numpy.asarray(relative, dtype=float)
    if relative.size == 0:
        raise ModelError("no errors to sum up")
    return float(numpy.median(numpy.abs(relative))), float(relative[int(numpy.argmax(numpy.abs(relative)))])


def worst_case(rows):
    """The row of the worst error by magnitude, from rows of (corner, band, median, worst)."""
    if not rows:
        raise ModelError("no error rows to pick the worst from")
    return max(rows, key=lambda row: abs(row[3]))


def o5_figures(tables, regions, corner=O5_CORNER):
    """gds of the O5 device from the tables at both VDS, from each of M6's band fits, and their ratios.

    Each ratio is the fit of a band that holds the lower VDS over the fit of another band that holds
    the higher one.
    """
    device = "nfet_01v8"
    table = tables.table(device, corner)
    scale = O5_DEVICE["w"] / table.width
    measured = {}
    for vds in O5_VDS:
        values = tables.at_current(device, corner, O5_DEVICE["l"], O5_DEVICE["id"] / O5_DEVICE["w"], vds)
        measured[vds] = values["gds"] * scale
    bands = [regions.band(name) for name in regions.devices["m6"].bands]
    fitted = {band.name: conductance(fit(tables, device, corner, band, regions), **O5_DEVICE) for band in bands}

    # Pair the bands on each side
    low, high = O5_VDS
    ratios = {(lower.name, upper.name): fitted[lower.name] / fitted[upper.name]
              for lower in bands if lower.holds(low) for upper in bands if upper.holds(high) and upper != lower}
    if not ratios:
        raise ModelError(f"{regions.path}: M6 has no band at {low:g} V beside one at {high:g} V, which finding O5 needs")
    return measured, fitted, ratios


# Report

def _signed(value):
    """A fraction in whole percent with its sign, and 0 where it rounds to nothing."""
    rounded = round(100 * value)
    return f"{rounded:+d}" if rounded else "0"


def percent(value):
    return f"{_signed(value)} %"


def _range(pair, scale=1.0):
    return f"{pair[0] * scale:g} to {pair[1] * scale:g}"


def _shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def report(fits, device_rows, vds_rows, o5, regions, run, command, date, tables_note):
    """Text of the report in reStructuredText."""
    measured, fitted, ratios = o5
    corners = list(dict.fromkeys(fit.corner for fit in fits))
    typical = corners[0]
    users = lambda kind, band: ", ".join(region.name.upper() for region in regions.using(kind, band))
    settings = next(iter(regions.devices.values()))
    weakest = max(vds_rows, key=lambda row: row[2])
    lines = [
        f".. Generated by {command}. Do not edit.",
        "",
        "GP1 output-conductance fit",
        "==========================",
        "",
        f"This page is generated by ``{command}``",
        f"(module ``kelmo.gp1``, target ``{TARGET}``). Edit the module or the regions file",
        f"``{_shown(regions.path)}`` and run the command again rather than editing this page.",
        "",
        *table(("Run", "Value"), [
            ("Commit", run),
            ("Command", f"``{command}``"),
            ("Date (UTC)", date),
            ("Tables", tables_note),
            ("Regions", f"``{_shown(regions.path)}``"),
        ]),
        "",
        "The fit gives the output conductance of ``nfet_01v8`` and ``pfet_01v8`` in the power-law form of",
        'the thesis "Design of Op-Amp for Analog to Digital Converters", Appendix B "GP1 Models":',
        "",
        ".. math::",
        "",
        "   g_d = k \\, W^a L^b I_D^c",
        "",
        "with g_d in mS, I_D in mA and W and L in um, as in the thesis's eqs 20 to 22. You can use it",
        "in place of the tables where a sizing step wants gds in closed form. There is one law for each",
        "device, corner and VDS band, because gds depends on VDS and the law does not.",
        "``kelmo.gp1.fit`` gives a law and ``kelmo.gp1.conductance`` evaluates it in SI units.",
        "",
        "How the fit is made",
        "-------------------",
        "",
        "The gm/ID tables hold one width, so the width exponent cannot be fitted from them. The fit",
        "takes exact width scaling at a fixed current density instead,",
        "g_d(W, I_D) = (W/W0) g_d0(I_D W0/W), which holds for any device whose fingers all see the same",
        "bias. It makes a = 1 - c, so k, b and c are fitted and a is reported. Note that the thesis's own",
        "fits come close to the same rule, with a + c of 1.00, 1.04 and 1.00.",
        "",
        "k, b and c come from a linear least-squares fit of ln g_d against ln L and ln I_D over the table",
        "points of a region. A point belongs to a device's region in a band when all of these hold:",
        "",
        f"- VSB is {settings.vsb:g} V.",
        "- L lies in the device's L range, and VDS in the band, edges included.",
        "- The point lies on the strong-inversion side of its curve's gm/ID peak, with gm/ID in the",
        "  device's range.",
        f"- VDS - VDSsat is at least {settings.saturation_margin:g} V, since eqs 27 to 30 keep every device",
        "  out of triode.",
        "",
        "The law of one kit device in one band is fitted over the union of the regions of the OTA devices",
        "of that kind that use the band. Each OTA device's error is then judged over its own region.",
        "The regions file gives the reason for each band and range. Note that the ranges are in gm/ID,",
        "and that the weak-inversion plateau of gm/ID comes down toward the top of the ranges at 125 C.",
        "The top of a range then reaches into weak inversion, which is why the fits at 125 C hold more",
        "points.",
        "",
        *table(("Band", "VDS (V)", "Devices"), [
            (band.name, _range((band.low, band.high)),
             ", ".join(name.upper() for name, region in regions.devices.items() if band.name in region.bands))
            for band in regions.bands.values()]),
        "",
        *table(("Device", "Kind", "Bands", "L (um)", "gm/ID (1/V)"), [
            (name.upper(), region.kind, ", ".join(region.bands), _range(region.length, 1e6), _range(region.gm_id))
            for name, region in regions.devices.items()]),
        "",
        f"Fits at {typical} beside the thesis",
        "-" * len(f"Fits at {typical} beside the thesis"),
        "",
        f"The fits at {typical} are set beside the thesis's own fits for its 0.8 um devices (Appendix B,",
        "eqs 20 to 22). Those come from another process and a 5 V supply, so only their form carries over.",
        "",
        *table(("Law", "Used for", "k", "a", "b", "c"), [
            *((f"{fit.device}, {fit.band.name}", users(fit.device, fit.band.name), f"{fit.k:.3g}", f"{fit.a:.2f}",
               f"{fit.b:.2f}", f"{fit.c:.2f}") for fit in fits if fit.corner == typical),
            *((f"thesis eq {law.equation}, {law.device}", law.use, f"{law.k:.2g}", f"{law.a:.2f}", f"{law.b:.2f}",
               f"{law.c:.2f}") for law in THESIS),
        ]),
        "",
        "M6 at the follower's output",
        "---------------------------",
        "",
        "Design-review finding O5 gives M6 at VDS = 0.3 V its own band. For an M6 of W = 36 um and",
        f"L = 0.5 um at 80 uA and {O5_CORNER}, the tables and the fits of ``nfet_01v8`` give:",
        "",
        *table(("Source", "gds6 (uS)"), [
            *((f"tables at VDS = {vds:g} V", f"{value * 1e6:.1f}") for vds, value in measured.items()),
            *((f"fit of band {band}", f"{value * 1e6:.1f}") for band, value in fitted.items()),
        ]),
        "",
        f"In the tables gds6 at {O5_VDS[0]:g} V is {measured[O5_VDS[0]] / measured[O5_VDS[1]]:.2f} times gds6 at"
        f" {O5_VDS[1]:g} V.",
        "Between the fits of the bands that hold those two VDS, the ratios are:",
        "",
        *table(("Fits", "Ratio"), [(f"{lower} over {upper}", f"{ratio:.2f}") for (lower, upper), ratio in ratios.items()]),
        "",
        "Errors of each OTA device",
        "-------------------------",
        "",
        "The error is g_d of the fit over g_d of the table, less one, at every point of the device's",
        "region in the band. Each cell gives the median of the error's magnitude and then the worst error",
        "with its sign, in percent. A positive error means the fit overstates g_d and so understates the",
        "gain.",
        "",
    ]
    cells = {}
    for name, band, corner, median, worst in device_rows:
        cells.setdefault((name, band), {})[corner] = f"{100 * median:.0f} / {_signed(worst)}"
    lines += table(("Device", "Band", *corners),
                   [(name.upper(), band, *(cell[corner] for corner in corners)) for (name, band), cell in cells.items()])
    lines += [
        "",
        "The worst error of each device, over its bands and the corners:",
        "",
    ]
    worst_rows = []
    for name in OTA:
        rows = [(corner, band, median, worst) for device, band, corner, median, worst in device_rows if device == name]
        corner, band, median, worst = worst_case(rows)
        worst_rows.append((name.upper(), percent(worst), band, corner, f"{100 * median:.0f} %"))
    lines += table(("Device", "Worst error", "Band", "Corner", "Median there"), worst_rows)
    lines += [
        "",
        "One law per band cannot follow the change of gds with VDS inside the band. The table below",
        f"shows how much of the error that is, at {typical}. It gives the median error of each band's fit",
        "over all of its points, and the median that is left when k may take its own value at each VDS",
        "step of the band. Where the second is much smaller, a narrower band would help. Where you need",
        "gds at one VDS more closely than these figures, read it from the tables with ``kelmo.tables``.",
        "",
        *table(("Kind", "Band", "Median error", "With k at each VDS"), [
            (kind, band, f"{100 * whole:.0f} %", f"{100 * split:.0f} %") for kind, band, whole, split in vds_rows]),
        "",
        f"The weakest fit at {typical} is that of ``{weakest[0]}`` in the {weakest[1]} band, with a median error of",
        f"{100 * weakest[2]:.0f} %. Read the gds of its devices ({users(weakest[0], weakest[1])}) from the tables where it matters.",
        "",
        "All fits",
        "--------",
        "",
    ]
    lines += table(("Kind", "Band", "Corner", "k", "a", "b", "c", "Points"), [
        (fit.device, fit.band.name, fit.corner, f"{fit.k:.4g}", f"{fit.a:.3f}", f"{fit.b:.3f}", f"{fit.c:.3f}", fit.count)
        for fit in fits])
    lines += [
        "",
        "What the fit leaves out",
        "-----------------------",
        "",
        "The width exponent is not fitted, for the reason given above, and the tables' single 10 um",
        "finger stands for every finger width. Only the VSB = 0 slot of the tables is used. The",
        "project's own corner, ss_m40 with vdd at 1.62 V, has no tables of its own, because the tables",
        "do not depend on vdd, so its devices are judged by the ss_m40 fits. The laws are checked",
        "against the tables they come from and not against ngspice.",
        "",
    ]
    return "\n".join(lines)


def tables_note(folder, corners):
    """Where the tables came from, as far as their folder shows it."""
    files = [Path(folder) / table_name(device, corner) for device in DEVICES for corner in corners]
    newest = max(path.stat().st_mtime for path in files)
    stamp = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")

    # kelmo.sweep leaves each table's ngspice deck in runs/, so the decks show a sweep on this machine
    decks = [Path(folder) / "runs" / path.stem / "sweep.sp" for path in files]
    if all(deck.is_file() for deck in decks):
        source = "swept by ``make tables`` (``python3 -m kelmo.sweep``) on this machine, with their decks in ``runs/``"
    else:
        source = "not all with a sweep deck in ``runs/``, so not all swept by ``make tables`` here"
    return f"``{folder}``, {len(files)} tables {source}, the newest written at {stamp} UTC"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Fit the GP1 power law of gds to the gm/ID tables")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--regions", default=str(REGIONS))
    parser.add_argument("--report", help="reStructuredText report to write")
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    started = time.monotonic()

    try:
        regions = read_regions(arguments.regions)
        tables = Tables(arguments.tables, kit=arguments.kit)
        print(f"gp1: tables {arguments.tables}, regions {arguments.regions}, {len(tables.corners)} corners", flush=True)

        # Fit every kit device in every band it is used in
        fits = []
        for kind in DEVICES:
            bands = [band for band in regions.bands if regions.using(kind, band)]
            for band in bands:
                for corner in tables.corners:
                    result = fit(tables, kind, corner, band, regions)
                    fits.append(result)
                    print(f"gp1: {kind} {band:<4} {corner:<6} k = {result.k:.4g}  a = {result.a:+.3f}"
                          f"  b = {result.b:+.3f}  c = {result.c:+.3f}  ({result.count} points)", flush=True)
        by_key = {(fit.device, fit.band.name, fit.corner): fit for fit in fits}

        # Judge each OTA device over its own region
        device_rows = []
        for name, region in regions.devices.items():
            for band in region.bands:
                for corner in tables.corners:
                    median, worst = summary(errors(by_key[region.kind, band, corner], tables, region))
                    device_rows.append((name, band, corner, median, worst))
            rows = [(corner, band, median, worst) for device, band, corner, median, worst in device_rows if device == name]
            corner, band, median, worst = worst_case(rows)
            print(f"gp1: {name} worst {percent(worst)} in band {band} at {corner} (median there {100 * median:.0f} %)",
                  flush=True)

        # Share of the error that comes from VDS inside a band
        typical = tables.corners[0]
        vds_rows = []
        for kind in DEVICES:
            for band in regions.bands:
                if regions.using(kind, band):
                    whole, split = vds_medians(tables, kind, typical, band, regions)
                    vds_rows.append((kind, band, whole, split))
                    print(f"gp1: {kind} {band:<4} {typical}: median {100 * whole:.0f} %, with k at each VDS"
                          f" {100 * split:.0f} %", flush=True)

        o5 = o5_figures(tables, regions)
    except ModelError as error:
        print(f"gp1: {error}", file=sys.stderr)
        return 1

    measured, fitted, ratios = o5
    print("gp1: O5 gds6 (uS): " + ", ".join(f"tables at {vds:g} V {value * 1e6:.2f}" for vds, value in measured.items())
          + ", " + ", ".join(f"{band} fit {value * 1e6:.2f}" for band, value in fitted.items()), flush=True)
    if arguments.report:
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
        text = report(fits, device_rows, vds_rows, o5, regions, run_name(), command, date, tables_note(arguments.tables, tables.corners))
        Path(arguments.report).write_text(text)
        print(f"gp1: wrote {arguments.report}")
    print(f"gp1: done in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
