"""Bench runner for behavioural cells."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(text, lower=False):
    """The figures of every 'name = number' line of an output."""
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match[1].lower() if lower else match[1]] = float(match[2])
    return figures


def run_deck(folder, deck, expected):
    """Run one ngspice deck on one thread in a folder and return its printed figures, which must hold expected."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    (folder / "direct.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*failed!)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    figures = printed(done.stdout)
    missing = set(expected) - set(figures)
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(sorted(missing))}")
    return figures


def run_bench(bench, cell, folder, parameters=None, temperature=27):
    """Run a bench of benches/ on a cell netlist, as signoff does, and return its printed figures."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    lines = [f"* {bench} on {Path(cell).name}", f".temp {temperature}", ".param vdd=1.8"]
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    lines += [f'.include "{cell}"', *deck[1:], ".end"]
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    path = folder / f"{bench}.sp"
    path.write_text("\n".join(lines) + "\n")
    print(f"running ngspice on {path.name}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*failed!)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {bench}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return printed(done.stdout, lower=True)
