#!/usr/bin/env python3
"""Section 4.3 of the thesis, recomputed from its own inputs."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kelmo import thesis  # noqa: E402

# A printed figure recomputes when it lies within this of the recomputed one, which covers
# the rounding of its printed digits
TOLERANCE = 0.005

# The thesis's hand inputs (its sections 4.1 to 4.3), in SI units
VDD, VSS = 5.0, 0.0
POWER = 5e-3
IBIAS = 10e-6
KP_P, KP_N = 16e-6, 25e-6
VT = 0.7
OVERDRIVE_PAIR = 0.97 - 0.7
LENGTH = 0.8e-6
W8 = 2e-6
W5, W7 = 64.6e-6, 132.6e-6
W1_NETLIST, W3_PRINTED, W6_PRINTED = 232.8e-6, 143.55e-6, 588.8e-6
CC, CL, CTL = 3.5e-12, 3.5e-12, 10.6e-12
LAMBDA_N, LAMBDA_P = 15e-5, 7e-5
GM1_PRINTED, GM6_PRINTED = 1.034e-3, 2.0571e-3


@dataclass(frozen=True)
class Row:
    section: str
    name: str
    printed: float
    recomputed: float
    unit: str
    inputs: str

    @property
    def error(self):
        return self.printed / self.recomputed - 1

    @property
    def recomputes(self):
        return abs(self.error) <= TOLERANCE


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


def square_law_width(current, kp, overdrive, length):
    return 2 * current * length / (kp * overdrive ** 2)


def transconductance(kp, current, width, length):
    return math.sqrt(2 * kp * current * width / length)


def rows():
    """Each figure of section 4.3 beside the same figure worked from the thesis's printed inputs."""
    i5, i7 = thesis.branch_currents(IBIAS, W5, LENGTH, W7, LENGTH, W8, LENGTH)
    i1 = thesis.pair_current(i5)
    w3 = square_law_width(i1, KP_N, OVERDRIVE_PAIR, LENGTH)
    w1 = square_law_width(i1, KP_P, OVERDRIVE_PAIR, LENGTH)
    gm1 = transconductance(KP_P, i1, W1_NETLIST, LENGTH)
    gm3 = transconductance(KP_N, i1, W3_PRINTED, LENGTH)
    gm6 = transconductance(KP_N, i7, W6_PRINTED, LENGTH)
    slew_tail, slew_output = thesis.slew_terms(i1, i7, CC, CTL)

    # Output conductances as section 4.3.8 writes them, lambda ID
    go2, go4 = LAMBDA_N * i5 / 2, LAMBDA_P * i5 / 2
    go5, go7 = LAMBDA_P * i5, LAMBDA_P * i7
    go6 = LAMBDA_N * i7
    gain = thesis.gain(gm1, go2, go4, gm6, go6, go7)
    cmrr = 2 / ((LAMBDA_N + LAMBDA_P) * LAMBDA_P) * math.sqrt(
        KP_P * KP_N * W1_NETLIST * 143.6e-6 / (LENGTH * LENGTH * i5 ** 2))
    psrr = thesis.psrr(GM1_PRINTED, gm3, GM6_PRINTED, go2, go4, go5, go7)

    return [
        Row("4.3.1", "Ibias", 10e-6, KP_P / 2 * W8 / LENGTH * VT ** 2, "A", "1/2 16u (2/0.8) 0.7^2"),
        Row("4.3.2", "I5 + I7", 99e-5, POWER / (VDD - VSS) - IBIAS, "A", "5 mW / 5 V - 10 uA (eq 32)"),
        Row("4.3.2", "W5 + W7", 0.1978e-3, (POWER / (VDD - VSS) - IBIAS) / IBIAS * W8, "m", "(I5 + I7) / Ibias x W8 (eq 25)"),
        Row("4.3.2", "W5 + W7 of the printed W5 and W7", 0.1978e-3, W5 + W7, "m", "64.6 + 132.6 um"),
        Row("4.3.2", "eq 24 ratio W5 / 2 W7 against W3 / W6", W5 / (2 * W7), W3_PRINTED / W6_PRINTED, "", "143.55 / 588.8"),
        Row("4.3.2", "eq 24 ratio W5 / 2 W7 against W1 / W3 as printed", W5 / (2 * W7), 238.8 / 143.5, "", "238.8 / 143.5"),
        Row("4.3.2", "I5", 323e-6, i5, "A", "(W5 / L5)(L8 / W8) Ibias (eq 25)"),
        Row("4.3.2", "I7", 663e-6, i7, "A", "(W7 / L7)(L8 / W8) Ibias (eq 25)"),
        Row("4.3.2", "I1", 161.5e-6, i1, "A", "I5 / 2 (eq 26)"),
        Row("4.3.2", "W3", W3_PRINTED, w3, "m", "2 I3 L / (25u 0.27^2)"),
        Row("4.3.2", "W6 by the printed 2 W7 W8 / W5", W6_PRINTED, 2 * W7 * W8 / W5, "m", "2 x 132.6 x 2 / 64.6 um"),
        Row("4.3.2", "W6 by eq 24, 2 W7 W3 / W5", W6_PRINTED, 2 * W7 * W3_PRINTED / W5, "m", "2 x 132.6 x 143.55 / 64.6 um"),
        Row("4.3.2", "W1", 238.8e-6, w1, "m", "2 I1 L / (16u 0.27^2)"),
        Row("4.3.3", "slew, tail term", 92.5e6, slew_tail, "V/s", "2 I1 / Cc (eq 56)"),
        Row("4.3.3", "slew, output term", 88e6, slew_output, "V/s", "I7 / (Cc + CTL), CTL = 10.6 pF (eq 56)"),
        Row("4.3.3", "slew rate", 88e6, thesis.slew_rate(i1, i7, CC, CTL), "V/s", "the lesser term (eq 56)"),
        Row("4.3.4", "gm6", GM6_PRINTED, gm6, "S", "sqrt(2 25u I7 W6 / L6), I6 = I7 = 663 uA"),
        Row("4.3.4", "gm6 with the printed 115 uA", GM6_PRINTED, transconductance(KP_N, 115e-6, W6_PRINTED, LENGTH), "S",
            "sqrt(2 25u 115u 588.8 / 0.8)"),
        Row("4.3.4", "gm7", 1.8752e-3, transconductance(KP_P, i7, W7, LENGTH), "S", "sqrt(2 16u I7 W7 / L7), W7 = 132.6 um"),
        Row("4.3.4", "gm5", 0.914e-3, transconductance(KP_P, i5, W5, LENGTH), "S", "sqrt(2 16u I5 W5 / L5)"),
        Row("4.3.4", "gm1", GM1_PRINTED, gm1, "S", "sqrt(2 16u I1 W1 / L1), W1 = 232.8 um"),
        Row("4.3.5", "unity-gain frequency", 91428537.4, thesis.ugb_approx(GM1_PRINTED, CC) / (2 * math.pi), "Hz",
            "gm1 / Cc (eq 53) with the printed gm1, over 2 pi"),
        Row("4.3.6", "open-loop gain", 90.6, decibels(gain), "dB", "eq 35, go = lambda ID, lambda 15e-5 and 7e-5"),
        Row("4.3.6", "open-loop gain as 10 log10", 90.6, decibels(gain) / 2, "dB", "the same ratio in 10 log10"),
        Row("4.3.7", "CMRR", 92.6, decibels(cmrr), "dB", "the closed form of section 4.3.7"),
        Row("4.3.7", "CMRR as 10 log10", 92.6, decibels(cmrr) / 2, "dB", "the same ratio in 10 log10"),
        Row("4.4", "CMRR of the summary table", 90.2, decibels(cmrr), "dB", "the closed form of section 4.3.7"),
        Row("4.3.8", "PSRR", 105.2593, decibels(psrr), "dB", "eq 59 with the printed gm1 and gm6"),
        Row("4.3.8", "PSRR as 10 log10", 105.2593, decibels(psrr) / 2, "dB", "the same ratio in 10 log10"),
    ]


def scaled(value, unit):
    """A value in the unit a designer reads it in."""
    for base, prefix, factor in (("A", "uA", 1e6), ("m", "um", 1e6), ("V/s", "V/us", 1e-6), ("S", "mS", 1e3),
                                 ("Hz", "MHz", 1e-6)):
        if unit == base:
            return f"{value * factor:.4g} {prefix}"
    return f"{value:.4g} {unit}".strip()


def main():
    print(f"| Section | Figure | Printed | Recomputed | Difference | Recomputes within {TOLERANCE:.1%} | Inputs |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        verdict = "yes" if row.recomputes else "no"
        print(f"| {row.section} | {row.name} | {scaled(row.printed, row.unit)} | {scaled(row.recomputed, row.unit)} | "
              f"{row.error:+.1%} | {verdict} | {row.inputs} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
