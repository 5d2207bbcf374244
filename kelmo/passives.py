"""Rc and Cc at the passive corners."""

import argparse
import json
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import corners, fields
from .design import RESISTOR_WIDTHS
from .devices import ModelError
from .sweep import KIT, ROOT, cores, kit_library

TABLES = ROOT / "build" / "tables"
FILE = "passives.toml"
BUILD = "make tables"
RESISTOR = "res_xhigh_po"
CAPACITOR = "cap_mim_m3_1"
RESCAP = {"nom": "typical", "low": "low", "high": "high"}

# Sweep points in volts, micrometres and hertz
RESISTOR_LENGTHS = (1.0, 4.0, 16.0)
RESISTOR_VOLTS = 0.1
CAPACITOR_SHAPES = ((5.0, 5.0), (20.0, 20.0), (5.0, 20.0))
FREQUENCY = 1e6

# Largest phase error of a MiM current in degrees, and largest fit residual as a fraction.
# The MiM model has a constant term that the fit leaves out, 2e-3 of a 5 x 5 um MiM at cap_high.
PHASE_LIMIT = 1.0
FIT_LIMIT = 5e-3

PRINTED = re.compile(r"^\s*(current|real|imag)_(\d+)\s*=\s*(\S+)\s*$")


def resistor_key(width_um):
    """The kit's suffix for a resistor width, as in res_xhigh_po_5p73."""
    return f"{RESISTOR}_{width_um:.2f}".replace(".", "p")


def resistor_points():
    return [(width, length) for width in RESISTOR_WIDTHS for length in RESISTOR_LENGTHS]


def say(message):
    """Print one line in one write, because the workers print at once."""
    print(message + "\n", end="", flush=True)


def passive_corners(all_corners):
    """The first corner of each passive corner name, in the configuration's order."""
    chosen = {}
    for corner in all_corners:
        chosen.setdefault(corner.passives, corner)
    return list(chosen.values())


def header(corner, library):
    """The kit's tt section with the corner's resistor and capacitor files, and the corner's temperature."""
    library = Path(library)
    text = fields.read(library, "the kit's corner library", ModelError)
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt\b", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise ModelError(f"{library} has no .lib tt section")
    res, cap = RESCAP[corner.res], RESCAP[corner.cap]
    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{corner.res}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{corner.cap}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{res}__cap_{cap}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{res}__cap_{cap}__lin.spice",
    }

    # Copy the parameters and include the files by their full paths
    lines, swapped = [], set()
    for line in section[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command == ".include" and len(words) == 2:
            name = words[1].strip("\"'")
            if name in swaps:
                swapped.add(name)
                name = swaps[name]
            path = library.parent / name
            if not path.is_file():
                raise ModelError(f"kit file {path} is missing, which {corner.passives} needs")
            lines.append(f'.include "{path}"')
        elif command in (".param", "+"):
            lines.append(line)
        else:
            raise ModelError(f"{library}: unexpected line in the tt section: {line.strip()}")
    missing = sorted(set(swaps) - swapped)
    if missing:
        raise ModelError(f"{library}: the tt section includes no {', '.join(missing)}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def deck(corner, library):
    """A batch ngspice deck of every resistor point and MiM shape at one passive corner."""
    lines = [f"* sky130_fd_pr__{RESISTOR} and sky130_fd_pr__{CAPACITOR} at {corner.passives}", *header(corner, library)]
    for index, (width, length) in enumerate(resistor_points()):
        lines.append(f"vr{index} r{index} 0 {RESISTOR_VOLTS:g}")
        lines.append(f"xr{index} r{index} 0 0 sky130_fd_pr__{resistor_key(width)} l={length:g}")
    for index, (w, l) in enumerate(CAPACITOR_SHAPES):
        lines.append(f"vc{index} c{index} 0 dc 0 ac 1")
        lines.append(f"xc{index} c{index} 0 sky130_fd_pr__{CAPACITOR} w={w:g} l={l:g}")

    resistors = range(len(resistor_points()))
    capacitors = range(len(CAPACITOR_SHAPES))
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"let current_{index} = -i(vr{index})" for index in resistors]
    lines.append("print " + " ".join(f"current_{index}" for index in resistors))
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in capacitors:
        lines.append(f"let real_{index} = real(-i(vc{index}))")
        lines.append(f"let imag_{index} = imag(-i(vc{index}))")
    lines.append("print " + " ".join(f"real_{index} imag_{index}" for index in capacitors))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, where):
    """Resistances in Ohm and capacitances in F from an ngspice log."""
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                printed[(match[1], int(match[2]))] = float(match[3])
            except ValueError:
                raise ModelError(f"{where}: cannot read {line.strip()!r}") from None
    expected = [("current", index) for index in range(len(resistor_points()))]
    expected += [(part, index) for index in range(len(CAPACITOR_SHAPES)) for part in ("real", "imag")]
    missing = [f"{part}_{index}" for part, index in expected if (part, index) not in printed]
    if missing:
        raise ModelError(f"{where}: ngspice printed no {', '.join(missing)}")

    # Turn currents into resistances
    resistances = []
    for index, (width, length) in enumerate(resistor_points()):
        current = printed[("current", index)]
        if not (math.isfinite(current) and current > 0):
            raise ModelError(f"{where}: {width:g} x {length:g} um resistor carries {current:g} A")
        resistances.append(RESISTOR_VOLTS / current)

    # Turn currents into capacitances, which must lead the voltage by 90 degrees
    capacitances = []
    for index, (w, l) in enumerate(CAPACITOR_SHAPES):
        current = complex(printed[("real", index)], printed[("imag", index)])
        phase = math.degrees(math.atan2(current.imag, current.real))
        if not (math.isfinite(abs(current)) and abs(current) > 0 and abs(phase - 90) <= PHASE_LIMIT):
            raise ModelError(f"{where}: {w:g} x {l:g} um MiM carries {current} A, not a capacitor's current")
        capacitances.append(abs(current) / (2 * math.pi * FREQUENCY))
    return resistances, capacitances


def fit_resistor(lengths, resistances):
    """Slope (Ohm per um), end (Ohm) and largest residual (Ohm) of R = slope * L + end."""
    lengths = numpy.asarray(lengths, dtype=float)
    matrix = numpy.column_stack([lengths, numpy.ones_like(lengths)])
    return _fit(matrix, resistances)


def fit_capacitor(shapes, capacitances):
    """Area (F per um2), perimeter (F per um) and largest residual (F) of C = area * w * l + perimeter * 2 (w + l)."""
    w, l = numpy.asarray(shapes, dtype=float).T
    matrix = numpy.column_stack([w * l, 2 * (w + l)])
    return _fit(matrix, capacitances)


def _fit(matrix, values):
    values = numpy.asarray(values, dtype=float)
    if matrix.shape[0] < 3 or matrix.shape[0] != values.size or numpy.linalg.matrix_rank(matrix) < 2:
        raise ModelError("a fit needs at least three points that separate its two terms")
    solution = numpy.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = float(numpy.max(numpy.abs(matrix @ solution - values)))
    return float(solution[0]), float(solution[1]), residual


def fit(corner, kit, resistances, capacitances, where):
    """The table of one passive corner."""
    table = {"kit": kit, "temp": corner.temp, "res": corner.res, "cap": corner.cap}
    points = resistor_points()
    for width in RESISTOR_WIDTHS:
        chosen = [(length, ohms) for (point_width, length), ohms in zip(points, resistances) if point_width == width]
        lengths, values = zip(*chosen)
        slope, end, residual = fit_resistor(lengths, values)
        table[resistor_key(width)] = {"slope": slope, "end": end, "largest_residual": residual}
        if residual > FIT_LIMIT * min(values):
            raise ModelError(f"{where}: R = slope * L + end misses a {width:g} um resistor by {residual:.3g} Ohm")
    area, perimeter, residual = fit_capacitor(CAPACITOR_SHAPES, capacitances)
    table[CAPACITOR] = {"area": area, "perimeter": perimeter, "largest_residual": residual}
    if residual > FIT_LIMIT * min(capacitances):
        raise ModelError(f"{where}: C = area * w * l + perimeter * 2 (w + l) misses a MiM by {residual:.3g} F")
    return table


def run_one(corner, kit, library, out):
    """Simulate one passive corner in its own folder and fit its table."""
    folder = Path(out) / "runs" / f"passives_{corner.passives}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "passives.sp").write_text(deck(corner, library))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise ModelError("ngspice is not on this machine") from None
    log = folder / "passives.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^(Error|.*failed!)", result.stdout + result.stderr):
        raise ModelError(f"ngspice failed with {result.returncode} on {folder / 'passives.sp'} (see {log})")
    resistances, capacitances = parse(result.stdout, log)
    return fit(corner, kit, resistances, capacitances, log)


def _number(value):
    if not math.isfinite(value):
        raise ModelError(f"cannot write {value} to the passives file")
    return repr(float(value))


def write(path, tables, config):
    """The passives file, written whole or not at all."""
    lines = [
        f"# Written by kelmo.passives from the corners of {config}.",
        "# Resistors: R = slope * L + end in Ohm per um and Ohm, with the residual in Ohm.",
        "# MiM: C = area * w * l + perimeter * 2 (w + l) in F per um2 and F per um, with the residual in F.",
    ]
    for name, table in tables.items():
        lines += ["", f"[{json.dumps(name)}]"]
        for key in ("kit", "res", "cap"):
            lines.append(f"{key} = {json.dumps(table[key])}")
        lines.append(f"temp = {_number(table['temp'])}")
        for key, values in table.items():
            if isinstance(values, dict):
                lines += ["", f"[{json.dumps(name)}.{key}]"]
                lines += [f"{field} = {_number(value)}" for field, value in values.items()]
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def build(out=TABLES, config=corners.CONFIG, kit=KIT, jobs=None):
    """Simulate every passive corner of a configuration and write the passives file."""
    library = kit_library(kit)
    chosen = passive_corners(corners.read(config))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    workers = max(1, min(jobs or cores(), len(chosen)))
    say(f"passives: {len(chosen)} corners on {workers} workers into {out}")

    started = time.monotonic()
    tables, failures = {}, []

    def work(corner):
        begin = time.monotonic()
        try:
            tables[corner.passives] = run_one(corner, kit, library, out)
        except ModelError as error:
            failures.append(f"{corner.passives}: {error}")
            say(f"passives: {corner.passives} failed: {error}")
            return
        say(f"passives: {corner.passives} done in {time.monotonic() - begin:.1f} s")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(work, chosen))
    say(f"passives: {len(tables)} of {len(chosen)} corners in {time.monotonic() - started:.1f} s")
    if failures:
        raise ModelError(f"{len(failures)} passive corners failed: " + "; ".join(failures))
    path = out / FILE
    write(path, {corner.passives: tables[corner.passives] for corner in chosen}, config)
    say(f"passives: wrote {path}")
    return path


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} = {value!r} must be a number above zero")
    return float(value)


class Passives:
    """The passives file, looked up by corner."""

    def __init__(self, folder=TABLES, config=corners.CONFIG, kit=KIT):
        self.kit = kit
        kit_library(kit)
        self.path = Path(folder) / FILE
        self.corners = {corner.name: corner for corner in corners.read(config)}
        self.config = config
        if not self.path.is_file():
            raise ModelError(f"no passives file {self.path}: `{BUILD}` builds it")
        try:
            content = tomllib.loads(fields.read(self.path, "the passives file", ModelError))
        except tomllib.TOMLDecodeError as error:
            raise ModelError(f"{self.path}: not a TOML file ({error}); `{BUILD}` rebuilds it") from None
        self.tables = {}
        for corner in passive_corners(self.corners.values()):
            self.tables[corner.passives] = self._check(content, corner.passives)

    def _check(self, content, name):
        """One corner's numbers, checked."""
        where = f"{self.path}: [{name}]"
        table = content.get(name)
        if not isinstance(table, dict):
            raise ModelError(f"{where} is missing; `{BUILD}` rebuilds the file for {self.config}")
        if table.get("kit") != self.kit:
            raise ModelError(f"{where}: kit {table.get('kit')!r}, expected {self.kit}")
        checked = {}
        for width in RESISTOR_WIDTHS:
            key = resistor_key(width)
            entry = table.get(key)
            if not isinstance(entry, dict):
                raise ModelError(f"{where}: missing {key}")
            checked[width] = (fields.number(entry, "slope", f"{where}.{key}", ModelError, above=0),
                              fields.number(entry, "end", f"{where}.{key}", ModelError))
        entry = table.get(CAPACITOR)
        if not isinstance(entry, dict):
            raise ModelError(f"{where}: missing {CAPACITOR}")
        checked[CAPACITOR] = (fields.number(entry, "area", f"{where}.{CAPACITOR}", ModelError, above=0),
                                  fields.number(entry, "perimeter", f"{where}.{CAPACITOR}", ModelError))
        return checked

    def _table(self, corner):
        if isinstance(corner, corners.Corner):
            name = corner.passives
        elif isinstance(corner, str) and corner in self.corners:
            name = self.corners[corner].passives
        else:
            raise ModelError(f"corner {corner!r} is not in {self.config} ({', '.join(self.corners)})")
        if name not in self.tables:
            raise ModelError(f"{self.path} has no passive corner {name}")
        return self.tables[name]

    def _resistor(self, width_um, corner):
        if width_um not in RESISTOR_WIDTHS:
            raise ModelError(f"w = {width_um!r} um is not one of the kit's resistor widths {RESISTOR_WIDTHS}")
        return self._table(corner)[width_um]

    def resistance(self, width_um, length_um, corner):
        """Resistance in Ohm of a res_xhigh_po of the given width and length in um."""
        slope, end = self._resistor(width_um, corner)
        ohms = slope * _positive(length_um, "length (um)") + end
        # Refuse the stubs whose ends come to less than nothing, which the kit's narrow widths have
        if ohms <= 0:
            raise ModelError(f"a {width_um} x {length_um} um resistor is too short for the kit's model ({ohms:.4g} Ohm)")
        return ohms

    def length(self, width_um, ohms, corner):
        """Length in um of a res_xhigh_po of the given width and resistance."""
        slope, end = self._resistor(width_um, corner)
        length = (_positive(ohms, "resistance (Ohm)") - end) / slope
        if length <= 0:
            raise ModelError(f"{ohms:g} Ohm is not above the {end:.4g} Ohm of a {width_um} um resistor's ends")
        return length

    def capacitance(self, w_um, l_um, corner):
        """Capacitance in F of a MiM of the given sides in um."""
        area, perimeter = self._table(corner)[CAPACITOR]
        w, l = _positive(w_um, "MiM w (um)"), _positive(l_um, "MiM l (um)")
        return area * w * l + perimeter * 2 * (w + l)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelmo.passives", description="Fit Rc and Cc at the passive corners")
    parser.add_argument("--out", default=str(TABLES))
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)
    try:
        build(args.out, jobs=args.jobs)
    except ModelError as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
