"""On-resistance of the integrator's switches."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SWITCHES = ROOT / "cells" / "switches" / "switches.spice"
CORNERS = (("ss", 1.62, -40), ("tt", 1.8, 27), ("ff", 1.62, 125))
LEVELS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3)
VALUE = re.compile(r"^\s*(r_\w+)\s*=\s*(\S+)\s*$")
CELLS = ("switch_tg_in", "switch_tg_ref", "switch_n", "standard_vt_tg")

# A transmission gate of switch_tg_in's size with standard-VT devices, for comparison
STANDARD_VT = """.subckt standard_vt_tg a b g gb vdd vss
xn a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xp a gb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1
.ends standard_vt_tg"""


def deck(process, vdd, temp):
    """One deck: each switch on, 1 mV across it, at each level."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    lines = [f"* switch on-resistance at {process}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_nom.spice",
             f".include {kit}/continuous/parameters_cap_nom.spice",
             *(f".include {kit}/continuous/models_{kind}.spice"
               for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f".include {kit}/corners/{process}.spice",
             f".include {kit}/corners/{process}/specialized_cells.spice",
             f".temp {temp}", f'.include "{SWITCHES}"', STANDARD_VT,
             f"vg g 0 {vdd}", "vgb gb 0 0", f"vdd vdd 0 {vdd}"]

    # Drive one side at the level and the other 1 mV below it
    for index, level in enumerate(LEVELS):
        for cell in CELLS:
            name = f"{cell}_{index}"
            lines.append(f"va_{name} a_{name} 0 {level}")
            lines.append(f"vb_{name} b_{name} 0 {level - 1e-3}")
            pins = "g 0" if cell == "switch_n" else "g gb vdd 0"
            lines.append(f"x_{name} a_{name} b_{name} {pins} {cell}")
    lines += [".control", "op"]
    for index, level in enumerate(LEVELS):
        for cell in CELLS:
            lines.append(f"let r_{cell}_{index} = -1e-3/i(va_{cell}_{index})")
            lines.append(f"echo r_{cell}_{index} = $&r_{cell}_{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(process, vdd, temp, folder):
    path = folder / f"ron_{process}.sp"
    path.write_text(deck(process, vdd, temp))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*failed!)", done.stdout + done.stderr):
        raise SystemExit(f"ngspice failed at {process}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    values = {}
    for line in done.stdout.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    expected = len(CELLS) * len(LEVELS)
    if len(values) != expected:
        raise SystemExit(f"ngspice printed {len(values)} resistances at {process}, expected {expected}")
    return values


def main():
    with tempfile.TemporaryDirectory() as folder:
        for process, vdd, temp in CORNERS:
            print(f"ron: running {process}, {vdd} V, {temp} C", flush=True)
            values = run(process, vdd, temp, Path(folder))
            for cell in CELLS:
                row = ", ".join(f"{level:.1f} V {values[f'r_{cell}_{index}']:.0f}"
                                for index, level in enumerate(LEVELS))
                print(f"{process} {cell:<14} Ohm: {row}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
