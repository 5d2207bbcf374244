"""Input and reference sequences of the integrator benches."""

import re
import sys
from pathlib import Path

from kelmo.deltasigma import GAIN1, VMID, VREFN, VREFP

PERIOD_NS = 500
BEGIN = "* Sequence written by benches/sequence.py: begin"
END = "* Sequence written by benches/sequence.py: end"


def references(inputs):
    """Pick each clock's reference as an ideal comparator would, from the ideal output before the step."""
    output, chosen = VMID, []
    for value in inputs:
        reference = VREFP if output > VMID else VREFN
        chosen.append(reference)
        output += GAIN1 * (value - reference)
    return chosen


def integrator_inputs():
    """A staircase ramp over the full scale, then full-scale steps."""
    ramp = [VREFN + (VREFP - VREFN) * k / 15 for k in range(16)]
    steps = [VREFP, VREFP, VREFN, VREFN, VREFP, VREFN, VREFP, VREFN]
    return ramp + steps


def wake_inputs():
    """A constant input of 1.1 V, so that the references alternate."""
    return [1.1] * 8


def pwl(name, node, values, change_ns):
    """PWL source that takes value k half a phase before clock k needs it; times are from the first clock edge."""
    points = [f"0 {values[0]:.6f}"]
    for k in range(1, len(values)):
        at = (k - 1) * PERIOD_NS + change_ns
        points.append(f"{{tfirst+{at}e-9}} {values[k - 1]:.6f}")
        points.append(f"{{tfirst+{at + 1}e-9}} {values[k]:.6f}")
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[start:start + 4]))
    lines[-1] += ")"
    return lines


def block(inputs):
    # The input changes in the middle of the integrating phase, the reference in the middle of sampling
    lines = [BEGIN, f".param cycles={len(inputs)}"]
    lines += pwl("vin", "vin", inputs, 130)
    lines += pwl("vref", "vref", references(inputs), 380)
    return lines + [END]


def rewrite(deck, inputs):
    text = Path(deck).read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{deck}: no sequence block")
    Path(deck).write_text(pattern.sub("\n".join(block(inputs)), text))
    print(f"{deck}: {len(inputs)} clocks")


if __name__ == "__main__":
    rewrite("benches/integrator.sp", integrator_inputs())
    rewrite("benches/integrator_wake.sp", wake_inputs())
    sys.exit(0)
