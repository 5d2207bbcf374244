#!/usr/bin/env python3
"""Thesis op-amp benches in ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from kelmo.report import run_name  # noqa: E402
from kelmo.sweep import cores  # noqa: E402

HERE = Path(__file__).resolve().parent
NETLIST = ROOT / "tests" / "fixtures" / "thesis_appendix_c.spice"
CARDS = ROOT / "tests" / "fixtures" / "thesis_appendix_c_cards.lib"
BUILD = ROOT / "build" / "thesis_0p8um"

VARIANTS = {"as_written": "as written", "rc_gm6": "Rc = 1/gm6"}

# Figures each deck must print, in the order of the table
FIGURES = {
    "open_loop": ("vout_v", "idd_ua", "gm6_ms", "rc_ohm", "gain_db", "ugb_mhz", "pm_deg"),
    "rejection": ("cm_gain_db", "vdd_gain_db", "vss_gain_db", "cmrr_db", "psrr_db", "psrr_vss_db"),
    "slew": ("sr_rise_vus", "sr_fall_vus"),
    "input_range": ("icmr_low_v", "icmr_high_v"),
    "output_swing": ("swing_low_v", "swing_high_v"),
}
BENCHES = tuple(FIGURES)

FAILURE = re.compile(r"(?mi)^\s*(error|.*\bfailed!)")
PRINTING = threading.Lock()


class SimulationError(Exception):
    """An ngspice run that failed or left a figure out."""


def progress(line):
    with PRINTING:
        print(line, flush=True)


def deck(bench, variant, netlist, cards, parameters):
    """The bench deck with the cards, the netlist and the variant put in after its title."""
    if variant not in VARIANTS:
        raise ValueError(f"unknown variant {variant!r}, expected one of {', '.join(VARIANTS)}")
    title, *body = (HERE / f"{bench}.sp").read_text().split("\n")
    lines = [title, f'.include "{Path(cards).resolve()}"', f'.include "{Path(netlist).resolve()}"']
    lines.append(f".param rc_gm6={1 if variant == 'rc_gm6' else 0}")
    lines += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(lines + body + [".end", ""])


def parse(text, names):
    """The last printed value of each name, which must be there and be a finite number."""
    figures = {}
    for name in names:
        values = re.findall(rf"(?mi)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise SimulationError(f"{name} was not printed")
        try:
            value = float(values[-1])
        except ValueError:
            raise SimulationError(f"{name} = {values[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {values[-1]} is not finite")
        figures[name] = value
    return figures


def run_bench(bench, variant, folder, netlist=NETLIST, cards=CARDS, parameters=None):
    """Run one deck in its own folder under folder and return its figures."""
    run = Path(folder) / variant / bench
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    (run / f"{bench}.sp").write_text(deck(bench, variant, netlist, cards, parameters))
    progress(f"running {bench} ({VARIANTS[variant]}) in {run}")

    # Run in batch with one thread
    start = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=run, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / "ngspice.log").write_text(log)
    if done.returncode != 0 or FAILURE.search(log):
        raise SimulationError(f"ngspice failed on {bench} ({variant}), see {run / 'ngspice.log'}:\n{log[-2000:]}")
    try:
        figures = parse(done.stdout, FIGURES[bench])
    except SimulationError as error:
        raise SimulationError(f"{bench} ({variant}): {error}, see {run / 'ngspice.log'}") from None
    progress(f"finished {bench} ({VARIANTS[variant]}) in {time.monotonic() - start:.2f} s")
    return figures


def run_all(jobs, folder, netlist, cards, parameters, workers):
    """Figures of each variant from (bench, variant) jobs run in parallel."""
    workers = max(1, min(workers or cores(), len(jobs)))
    with ThreadPoolExecutor(workers) as pool:
        futures = {job: pool.submit(run_bench, *job, folder, netlist, cards, parameters) for job in jobs}
        results = {variant: {} for _, variant in jobs}
        for (_, variant), future in futures.items():
            results[variant].update(future.result())
    return results


def simulate(variant="as_written", folder=BUILD, netlist=NETLIST, cards=CARDS, benches=BENCHES, parameters=None,
             workers=None):
    """Every figure of the benches for one variant, as_written or rc_gm6."""
    jobs = [(bench, variant) for bench in benches]
    return run_all(jobs, folder, netlist, cards, parameters, workers)[variant]


def table(results):
    names = [name for bench in BENCHES for name in FIGURES[bench]]
    rows = [("figure", *VARIANTS.values())]
    rows += [(name, *(f"{results[variant][name]:.6g}" for variant in VARIANTS)) for name in names]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


def main():
    parser = argparse.ArgumentParser(description="Run the thesis op-amp benches, as written and with Rc = 1/gm6.")
    parser.add_argument("--out", type=Path, default=BUILD, help="folder for the runs (default build/thesis_0p8um)")
    arguments = parser.parse_args()

    # Run every deck of both variants
    start = time.monotonic()
    commit = run_name()
    jobs = [(bench, variant) for variant in VARIANTS for bench in BENCHES]
    workers = min(cores(), len(jobs))
    print(f"running {len(jobs)} decks on {workers} workers at commit {commit}", flush=True)
    try:
        results = run_all(jobs, arguments.out, NETLIST, CARDS, None, workers)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print()
    print(f"Thesis op-amp in ngspice at commit {commit}, runs in {arguments.out}")
    print(table(results))
    print(f"\n{len(jobs)} runs in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
