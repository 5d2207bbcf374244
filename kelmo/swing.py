"""Output swing of the OTA from the swing bench."""

import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .deltasigma import VMID

SWEEP = (0.2, 1.6)
STEP = 0.01
HEADER = ["v-sweep", "v(out)", "vid"]
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ota.limits.toml"


def least_gain(path=LIMITS):
    """The specification's least open-loop gain (the row dc_gain), in V/V."""
    rows = [row for row in tomllib.loads(Path(path).read_text()).get("spec", []) if row.get("name") == "dc_gain"]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise SystemExit(f"{path}: no single row dc_gain with a min")
    return 10 ** (rows[0]["min"] / 20)


LEAST_GAIN = least_gain()

# A point whose output lies further than this from its target was out of the servo's reach. The
# servo's error is the input over its gain of 10, so an input offset over 50 mV also leaves VMID
# out of reach.
REACH = 5e-3

# A gain at VMID that was not read, or is not positive, is printed at this floor, which fails any row
FLOOR_DB = -200.0


class SwingError(Exception):
    pass


@dataclass(frozen=True)
class Swing:
    low: float
    high: float
    gain_mid: float
    notes: tuple

    @property
    def gain_mid_db(self):
        return 20 * math.log10(self.gain_mid) if self.gain_mid > 0 else FLOOR_DB


def read(path):
    """Target, output and differential input at each point of the bench's sweep."""
    path = Path(path)
    if not path.is_file():
        raise SwingError(f"{path}: no sweep data")
    lines = path.read_text().split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines or lines[0].split() != HEADER:
        raise SwingError(f"{path} line 1: expected the columns {' '.join(HEADER)}")

    # Read each point
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(HEADER) or not all(map(math.isfinite, row)):
            raise SwingError(f"{path} line {number}: expected {len(HEADER)} finite numbers: {line.strip()!r}")
        rows.append(row)

    # Hold the targets to the sweep's grid
    steps = round((SWEEP[1] - SWEEP[0]) / STEP)
    grid = SWEEP[0] + STEP * np.arange(steps + 1)
    data = np.array(rows).reshape(-1, len(HEADER))
    target, out, vid = data.T
    if len(target) != len(grid) or np.max(np.abs(target - grid)) > 1e-6:
        span = f"{target[0]:g} to {target[-1]:g} V in {len(target)} points" if len(target) else "no points"
        raise SwingError(f"{path}: the sweep runs from {span}, not {SWEEP[0]:g} to {SWEEP[1]:g} V "
                         f"in {len(grid)} points {STEP * 1e3:g} mV apart")
    return target, out, vid


def swing(target, out, vid):
    """The range of outputs around VMID over which dVout/dVid is at least LEAST_GAIN."""
    reached = np.abs(out - target) <= REACH

    # Differentiate both against the uniform target, centrally inside the sweep
    rise = np.gradient(out, target, edge_order=2)
    drive = np.gradient(vid, target, edge_order=2)
    holds = reached & (drive > 0) & (rise >= LEAST_GAIN * drive)
    mid = int(np.argmin(np.abs(target - VMID)))
    gain_mid = rise[mid] / drive[mid] if reached[mid] and drive[mid] > 0 else -math.inf

    # Fail the range where VMID itself falls short
    if not reached[mid]:
        fault = (f"the loop did not reach VMID: out is {out[mid]:.4f} V at a target of {VMID} V, "
                 f"so the gain there is printed at {FLOOR_DB:g} dB")
    elif not gain_mid > 0:
        fault = f"the output does not rise with the differential input at VMID, so its gain is printed at {FLOOR_DB:g} dB"
    elif not holds[mid]:
        fault = f"the gain at VMID is {gain_mid:.1f} V/V, under {LEAST_GAIN:g}"
    else:
        fault = None
    if fault:
        return Swing(SWEEP[1], SWEEP[0], gain_mid, (fault,))

    # Widen the range from VMID while the gain holds
    low = mid
    while low > 0 and holds[low - 1]:
        low -= 1
    high = mid
    while high < len(target) - 1 and holds[high + 1]:
        high += 1

    # Say why each edge ends
    notes = []
    for edge, beyond in ((low, low - 1), (high, high + 1)):
        if beyond in (-1, len(target)):
            notes.append(f"the gain holds to the end of the sweep at {target[edge]:g} V")
        elif not reached[beyond]:
            notes.append(f"the loop did not reach {target[beyond]:g} V, next to the edge at {target[edge]:g} V")
        else:
            notes.append(f"the gain is {rise[beyond] / drive[beyond]:.0f} V/V at {target[beyond]:g} V, "
                         f"next to the edge at {target[edge]:g} V")
    return Swing(float(target[low]), float(target[high]), gain_mid, tuple(notes))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise SwingError("SIGNOFF_DIR names no run folder")
        path = Path(folder) / "swing.dat"
        target, out, vid = read(path)
        result = swing(target, out, vid)
    except SwingError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    # Print the range and the figures
    print(f"swing: {len(target)} points from {target[0]:g} to {target[-1]:g} V in {path}")
    for note in result.notes:
        print(f"swing: {note}")
    if result.low > result.high:
        print(f"swing: no range holds {20 * math.log10(LEAST_GAIN):g} dB, so a failing range is printed")
    else:
        print(f"swing: {20 * math.log10(LEAST_GAIN):g} dB holds from {result.low:.2f} to {result.high:.2f} V")
    print(f"swing_low_v = {result.low:.3f}")
    print(f"swing_high_v = {result.high:.3f}")
    print(f"gain_mid_db = {result.gain_mid_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
