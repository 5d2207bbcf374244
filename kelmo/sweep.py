"""gm/ID sweeps of the kit's transistors."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import corners
from .devices import ModelError

ROOT = Path(__file__).resolve().parents[1]
LOCK = ROOT / "signoff" / "ota.limits.toml"
KIT = "sky130A"
DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p"}

# Grid of the tables, in volts and micrometres
WIDTH_UM = 10.0
LENGTHS_UM = (0.15, 0.25, 0.4, 0.6, 1.0, 1.5, 2.5, 4.0)
VSB = (0.0, 0.3)
VGS_STEP, VDS_STEP, VMAX = 0.01, 0.1, 1.8

# Diffusions of the swept devices: one finger with 0.29 um source and drain
DIFFUSION_UM = 0.29

# Junction sweep: three drawn geometries (area um2, perimeter um) separate the area,
# perimeter and gate-edge parts of the drain junction
JUNCTIONS = ((2.9, 20.58), (5.8, 20.58), (2.9, 41.16))

# Quantities saved from the kit's model, and how each table quantity is made of them
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdg", "cgso", "cgdo", "cgbo", "capbd")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cm", "cdb")


def locked_corners(lock=LOCK):
    """The corners of the locked limits, in their order."""
    return corners.read(lock, "the locked limits")


def kit_library(kit=KIT, pdk_root=None):
    """The kit's corner library, which must be on this machine."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = pdk_root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ModelError(f"kit {kit} is not on this machine (no {library})")
    return library


def cores():
    """Cores this process may run on, which taskset or a container can make fewer than the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def vgs_grid():
    return numpy.round(numpy.arange(0, round(VMAX / VGS_STEP) + 1) * VGS_STEP, 6)


def vds_grid():
    return numpy.round(numpy.arange(0, round(VMAX / VDS_STEP) + 1) * VDS_STEP, 6)


def model_path(device, index):
    return f"@m.x{index}.msky130_fd_pr__{device}"


def deck(device, corner, library):
    """A batch ngspice deck that sweeps one device at one corner."""
    sign = 1 if DEVICES[device] == "n" else -1
    lines = [
        f"* gm/ID sweep of {device} at {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f"vds d 0 0",
        f"vgs g 0 0",
        f"vj j 0 0",
    ]
    for slot, vsb in enumerate(VSB):
        lines.append(f"vb{slot} b{slot} 0 {-sign * vsb:g}")

    # One instance for each length and body bias, so that each picks its own model bin
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    index = 0
    for slot, _ in enumerate(VSB):
        for length in LENGTHS_UM:
            lines.append(
                f"x{index} d g 0 b{slot} sky130_fd_pr__{device} w={WIDTH_UM:g} l={length:g}"
                f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
            index += 1
    sweep_count = index

    # Junction devices, held off with gate, source and body at 0 V
    for junction_area, junction_perimeter in JUNCTIONS:
        lines.append(
            f"x{index} j 0 0 0 sky130_fd_pr__{device} w={WIDTH_UM:g} l={LENGTHS_UM[0]:g}"
            f" ad={junction_area:g} as={area:g} pd={junction_perimeter:g} ps={perimeter:g}")
        index += 1

    saves = [f"{model_path(device, i)}[{name}]" for i in range(sweep_count) for name in SAVED]
    junction_saves = [f"{model_path(device, i)}[capbd]" for i in range(sweep_count, index)]
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(saves)}",
        f"dc vgs 0 {sign * VMAX:g} {sign * VGS_STEP:g} vds 0 {sign * VMAX:g} {sign * VDS_STEP:g}",
        "write sweep.raw",
        f"save {' '.join(junction_saves)}",
        f"dc vj 0 {sign * VMAX:g} {sign * VDS_STEP:g}",
        "write junction.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Names and values of an ngspice binary raw file with one real plot."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise ModelError(f"ngspice wrote no {path}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ModelError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                # ngspice writes some device quantities as i(@m...[id]) or v(@m...[vth])
                name = parts[1]
                if name[:2] in ("i(", "v(") and name.startswith("@", 2) and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ModelError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise ModelError(f"{path}: complex data, expected a DC sweep")
    if len(names) != count:
        raise ModelError(f"{path}: {len(names)} variables listed, header says {count}")
    body = numpy.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise ModelError(f"{path}: {body.size} values, expected {count * points}")
    return names, body.reshape(points, count)


def build_table(device, corner, kit, folder):
    """Arrays of the table from the raw files of a finished run."""
    names, values = read_raw(folder / "sweep.raw")
    column = {name.lower(): i for i, name in enumerate(names)}
    vgs, vds = vgs_grid(), vds_grid()
    shape = (len(VSB), len(LENGTHS_UM), len(vds), len(vgs))
    if values.shape[0] != len(vgs) * len(vds):
        raise ModelError(f"{folder}: {values.shape[0]} sweep points, expected {len(vgs) * len(vds)}")

    def saved(index, name):
        key = f"{model_path(device, index)}[{name}]".lower()
        if key not in column:
            raise ModelError(f"{folder}: sweep.raw has no {key}")
        # ngspice runs the inner sweep (VGS) fastest
        return values[:, column[key]].reshape(len(vds), len(vgs))

    arrays = {name: numpy.empty(shape) for name in QUANTITIES}
    for slot in range(len(VSB)):
        for position in range(len(LENGTHS_UM)):
            index = slot * len(LENGTHS_UM) + position
            raw = {name: saved(index, name) for name in SAVED}
            arrays["id"][slot, position] = numpy.abs(raw["id"])
            arrays["gm"][slot, position] = raw["gm"]
            arrays["gds"][slot, position] = raw["gds"]
            arrays["gmb"][slot, position] = raw["gmbs"]
            arrays["vth"][slot, position] = numpy.abs(raw["vth"])
            arrays["vdsat"][slot, position] = numpy.abs(raw["vdsat"])
            arrays["cgg"][slot, position] = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]
            arrays["cgs"][slot, position] = -raw["cgs"] + raw["cgso"]
            arrays["cgd"][slot, position] = -raw["cgd"] + raw["cgdo"]
            # The drain charge follows the gate (cdg) where the gate charge barely follows the drain
            # (cgd); the difference is the transcapacitance Cm that delays gm
            arrays["cm"][slot, position] = -raw["cdg"] + raw["cgd"]
            arrays["cdb"][slot, position] = raw["capbd"]
    for name, array in arrays.items():
        if not numpy.all(numpy.isfinite(array)):
            raise ModelError(f"{folder}: {name} has values that are not finite")

    # Area, perimeter and gate-edge parts of the drain junction against its reverse bias
    names, values = read_raw(folder / "junction.raw")
    column = {name.lower(): i for i, name in enumerate(names)}
    sweep_count = len(VSB) * len(LENGTHS_UM)
    capacitance = []
    for offset in range(len(JUNCTIONS)):
        key = f"{model_path(device, sweep_count + offset)}[capbd]".lower()
        if key not in column:
            raise ModelError(f"{folder}: junction.raw has no {key}")
        capacitance.append(values[:, column[key]])
    if capacitance[0].size != len(vds):
        raise ModelError(f"{folder}: {capacitance[0].size} junction points, expected {len(vds)}")
    (area, perimeter), (area2, _), (_, perimeter2) = JUNCTIONS
    per_area = (capacitance[1] - capacitance[0]) / ((area2 - area) * 1e-12)
    per_perimeter = (capacitance[2] - capacitance[0]) / ((perimeter2 - perimeter) * 1e-6)
    gate_edge = capacitance[0] - per_area * area * 1e-12 - per_perimeter * perimeter * 1e-6

    return dict(
        arrays,
        vgs=vgs, vds=vds, vsb=numpy.array(VSB), length=numpy.array(LENGTHS_UM) * 1e-6,
        junction_v=vds, junction_area=per_area, junction_perimeter=per_perimeter, junction_gate_edge=gate_edge,
        kit=numpy.array(kit), device=numpy.array(device), corner=numpy.array(corner.name),
        process=numpy.array(corner.process), temp=numpy.array(corner.temp), width=numpy.array(WIDTH_UM * 1e-6),
        diffusion=numpy.array(DIFFUSION_UM * 1e-6),
    )


def table_name(device, corner_name):
    return f"{device}_{corner_name}.npz"


def run_one(device, corner, kit, library, out):
    """Sweep one device at one corner in its own folder, and write its table."""
    folder = out / "runs" / f"{device}_{corner.name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(device, corner, library))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "sweep.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {folder / 'sweep.sp'} (see sweep.log)")
    table = build_table(device, corner, kit, folder)
    numpy.savez_compressed(out / table_name(device, corner.name), **table)
    for raw in ("sweep.raw", "junction.raw"):
        (folder / raw).unlink()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelmo.sweep", description="Sweep the kit's devices into gm/ID tables")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--jobs", type=int, default=cores())
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--device", action="append", choices=sorted(DEVICES))
    parser.add_argument("--corner", action="append")
    args = parser.parse_args(argv)

    try:
        library = kit_library(args.kit)
        corners = locked_corners()
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise ModelError(f"corner {', '.join(sorted(unknown))} is not in the lock {LOCK}")
            corners = [corner for corner in corners if corner.name in args.corner]
    except ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for corner in corners for device in (args.device or sorted(DEVICES))]
    workers = max(1, min(args.jobs, len(jobs)))
    print(f"sweep: {len(jobs)} tables on {workers} workers into {out}", flush=True)

    started = time.monotonic()
    failures = []

    def work(job):
        device, corner = job
        begin = time.monotonic()
        try:
            run_one(device, corner, args.kit, library, out)
        except ModelError as error:
            failures.append(str(error))
            print(f"sweep: {device} {corner.name} failed: {error}", flush=True)
            return
        print(f"sweep: {device} {corner.name} done in {time.monotonic() - begin:.1f} s", flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(work, jobs))
    print(f"sweep: {len(jobs) - len(failures)} of {len(jobs)} tables in {time.monotonic() - started:.1f} s", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
