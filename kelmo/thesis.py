"""Constraint model of the two-stage Miller OTA."""

import math
from dataclasses import dataclass

from .amplifier import DEVICES, POLARITY
from .devices import Bias, ModelError

# Validity limits of the approximations (eqs 50 and 55)
DOMINANT_RATIO = 0.1
SMALL_ANGLE_DEG = 25.0


# Branch currents, power and area

def branch_currents(ibias, w5, l5, w7, l7, w8, l8):
    """I5 and I7 mirrored from the bias diode M8 (eq 25)."""
    return w5 * l8 / (l5 * w8) * ibias, w7 * l8 / (l7 * w8) * ibias


def pair_current(i5):
    """Current of each input device (eq 26)."""
    return i5 / 2


def quiescent_power(vdd, vss, ibias, i5, i7):
    """Eq 32."""
    return (vdd - vss) * (ibias + i5 + i7)


def area(alpha0, alpha1, alpha2, cc, sizes):
    """Eq 23, with sizes the (W, L) of M1 to M8."""
    return alpha0 + alpha1 * cc + alpha2 * sum(w * l for w, l in sizes)


def offset_ratio(w3, l3, w6, l6, w5, l5, w7, l7):
    """Left side of eq 24 over its right side, 1 where M3, M4 and M6 carry equal current densities."""
    return ((w3 / l3) / (w6 / l6)) / (0.5 * (w5 / l5) / (w7 / l7))


# Bias conditions with each device's own VDSsat (eqs 27 to 30), as margins in V

def margin_m1(vcm_min, vss, vsg1, vgs3, vdsat1):
    """M1 and M2 at the lowest input common mode (eq 27)."""
    return (vcm_min + vsg1) - (vss + vgs3) - vdsat1


def margin_m5(vdd, vcm_max, vsg1, vdsat5):
    """M5 at the highest input common mode (eq 28)."""
    return vdd - (vcm_max + vsg1) - vdsat5


def margin_m6(vout_min, vss, vdsat6):
    """M6 at the lowest output (eq 29)."""
    return vout_min - vss - vdsat6


def margin_m7(vdd, vout_max, vdsat7):
    """M7 at the highest output (eq 30)."""
    return vdd - vout_max - vdsat7


def least_overdrive(overdrives):
    """Device and value of the smallest gate overdrive (eq 31)."""
    name = min(overdrives, key=overdrives.get)
    return name, overdrives[name]


def overdrive_holds(least, minimum):
    return least >= minimum


# Gain and capacitances

def gain(gm2, go2, go4, gm6, go6, go7):
    """Open-loop gain (eq 35)."""
    return gm2 / (go2 + go4) * gm6 / (go6 + go7)


def gate_capacitance_m6(cgs6, cdb2, cdb4, cgd2, cgd4):
    """C1 at the gate of M6 (eq 38)."""
    return cgs6 + cdb2 + cdb4 + cgd2 + cgd4


def output_capacitance(cl, cdb6, cdb7, cgd6, cgd7):
    """CTL at the output (eq 39)."""
    return cl + cdb6 + cdb7 + cgd6 + cgd7


def mirror_capacitance(cgs3, cgs4, cdb1, cdb3, cgd1):
    """C2 at the gate of M3 (eq 41)."""
    return cgs3 + cgs4 + cdb1 + cdb3 + cgd1


# Poles and the residual zero, in rad/s

def dominant_pole(gm1, av, cc):
    """Eq 36."""
    return gm1 / (av * cc)


def output_pole(gm6, cc, c1, ctl):
    """Eq 37."""
    return gm6 * cc / (c1 * cc + c1 * ctl + cc * ctl)


def mirror_pole(gm3, c2):
    """Eq 40."""
    return gm3 / c2


def compensation_pole(gm6, c1):
    """Eq 42, which holds with Rc = 1/gm6."""
    return gm6 / c1


def compensation_pole_drawn(rc, c1):
    """The pole of Rc and C1 for any Rc; equal to eq 42 where Rc = 1/gm6."""
    return 1 / (rc * c1)


def nulling_resistor(gm6):
    """Eq 33."""
    return 1 / gm6


def zero_time_constant(cc, gm6, rc):
    """tau of the residual zero 1 - s tau, with tau = Cc (1/gm6 - Rc).

    tau > 0 is a right-half-plane zero, which lags. tau < 0 is a left-half-plane zero, which
    leads. Rc = 1/gm6 leaves no zero, and the transfer function is the thesis's all-pole eq 34.
    """
    return cc * (1 / gm6 - rc)


def magnitude(omega, av, poles, tau=0.0):
    """|H(j omega)| of the four poles (eq 44) and the residual zero."""
    value = av * math.hypot(1, omega * tau)
    for pole in poles:
        value /= math.hypot(1, omega / pole)
    return value


def bandwidth_3db(p1):
    """Eq 49."""
    return p1


def dominant_ratios(p1, parasitic):
    """p1 over each parasitic pole (eq 50)."""
    return [p1 / pole for pole in parasitic]


def dominant_pole_holds(ratios, limit=DOMINANT_RATIO):
    return all(ratio <= limit for ratio in ratios)


def ugb_approx(gm1, cc):
    """Eq 53, in rad/s."""
    return gm1 / cc


def ugb(av, poles, tau=0.0):
    """The frequency at which |H| falls through 1, in rad/s.

    |H| rises only where the zero lies below every pole, and then falls, so with av above 1 it
    crosses 1 once and a bisection finds it.
    """
    if av <= 1:
        raise ModelError(f"the open-loop gain is {av:.3g}, so |H| never reaches 1")
    low, high = min(poles) * 1e-3, max(poles)
    if tau:
        high = max(high, 1 / abs(tau))
    while magnitude(high, av, poles, tau) >= 1:
        high *= 10

    # Bisect in log frequency
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle, av, poles, tau) >= 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _lag_deg(omega, poles, tau):
    return sum(math.degrees(math.atan(omega / pole)) for pole in poles) + math.degrees(math.atan(omega * tau))


def phase_margin(omega_c, poles, tau=0.0):
    """Eq 51 with the residual zero, in degrees, signed."""
    return 180.0 - _lag_deg(omega_c, poles, tau)


def phase_margin_54(omega_c, parasitic, tau=0.0):
    """Eq 54: the dominant pole taken as 90 degrees."""
    return 90.0 - _lag_deg(omega_c, parasitic, tau)


def phase_margin_55(omega_approx, parasitic, tau=0.0):
    """Eq 55 and the largest single term in degrees, which must stay within 25 degrees."""
    terms = [omega_approx / pole for pole in parasitic] + [omega_approx * tau]
    largest = max(math.degrees(math.atan(abs(term))) for term in terms)
    return 90.0 - math.degrees(sum(terms)), largest


def small_angle_holds(largest_deg, limit=SMALL_ANGLE_DEG):
    return largest_deg <= limit


# Slew rate and rejection

def slew_terms(i1, i7, cc, ctl):
    """The tail's and the output's slew limits of eq 56, in V/s."""
    return 2 * i1 / cc, i7 / (cc + ctl)


def slew_rate(i1, i7, cc, ctl):
    """Eq 56."""
    return min(slew_terms(i1, i7, cc, ctl))


def cmrr(gm1, gm3, go1, go3, go5):
    """Eq 58, the form in conductances.

    The thesis's second form, 2 Cox / ((lambda_n + lambda_p) lambda_p) sqrt(mu_n mu_p W1 W3 / (L1 L3 I5^2)),
    is half of the first for square-law devices, so the first is coded.
    """
    return 2 * gm1 * gm3 / ((go3 + go1) * go5)


def psrr(gm2, gm3, gm6, go2, go4, go5, go7):
    """Eq 59, the rejection of ripple on vdd.

    The printed '2gm3 3go7' is read as 2 gm3 go7, the second 3 being gm3's subscript printed twice. The
    nodal equations of this circuit give the same leading term, 2 gm1 gm3 gm6 / ((go1 + go3)(2 gm3 go7
    - gm6 go5)). The two terms cancel where eq 24 holds with square-law devices, and the figure is then
    infinite, so psrr_full gives the same model with every term kept.
    """
    rest = abs(2 * gm3 * go7 - gm6 * go5)
    if rest == 0:
        return math.inf
    return 2 * gm2 * gm3 * gm6 / ((go2 + go4) * rest)


def psrr_full(gm1, gm3, gm6, go1, go3, go5, go7):
    """Rejection of vdd ripple from the nodal equations of the small-signal circuit, no term dropped.

    The bias diode M8 takes an ideal current, so the gates of M5 and M7 follow vdd, and go6 cancels.
    """
    differential = (4 * gm1 * gm3 + 2 * gm1 * go3 + 4 * gm3 * go1 + 2 * gm3 * go5
                    + 2 * go1 * go3 + go1 * go5 + go3 * go5)
    supply = (2 * gm1 * gm3 * go7 - gm1 * gm6 * go5 + 2 * gm1 * go3 * go7 + 2 * gm3 * go1 * go7
              + gm3 * go5 * go7 - gm6 * go1 * go5 + 2 * go1 * go3 * go7 + go1 * go5 * go7 + go3 * go5 * go7)
    if supply == 0:
        return math.inf
    return abs(gm1 * gm6 * differential / (2 * (go1 + go3) * supply))


# Prediction of a whole design point

@dataclass(frozen=True)
class Figure:
    name: str
    value: object
    unit: str
    equation: str
    note: str = ""


def _point(model, amplifier, name, current, vds, corner):
    transistor = amplifier.devices[name]
    bias = Bias(transistor.w, transistor.l, current, vds, 0.0, transistor.junction)
    try:
        return model.point(transistor.model, bias, corner)
    except ModelError as error:
        raise ModelError(f"{name}: {error}") from None


def _settle(model, amplifier, name, current, vds_of, corner):
    """Operating point of a device whose VDS depends on its own VGS."""
    # Start at mid-supply, since a table device carries no current at VDS = 0
    vds = (amplifier.vdd - amplifier.vss) / 2
    for _ in range(100):
        point = _point(model, amplifier, name, current, max(vds, 0.0), corner)
        following = vds_of(point.vgs)
        if following < 0:
            raise ModelError(f"{name}: VDS would be {following:.3g} V, so the device cannot conduct {current:.3g} A")
        if abs(following - vds) < 1e-9:
            return point, following
        vds = following
    raise ModelError(f"{name}: the bias did not settle in 100 steps")


def predict(amplifier, model, corner, currents=None, extra=None):
    """Every figure of the constraint model for one design point at one corner.

    currents, where given, are I5 and I7 in place of eq 25's mirror ratios. extra holds
    capacitances in F added to C1, CTL and C2 (keys c1, ctl, c2), such as a layout's wiring.
    """
    for name in DEVICES:
        polarity = model.polarity(amplifier.devices[name].model)
        if polarity != POLARITY[name]:
            raise ModelError(f"{name} must be a {POLARITY[name]} device, and {amplifier.devices[name].model} is {polarity}")
    size = {name: (device.w, device.l) for name, device in amplifier.devices.items()}
    vdd, vss, vcm, vout = amplifier.vdd, amplifier.vss, amplifier.vcm, amplifier.vout
    figures = []

    def add(name, value, unit, equation, note=""):
        figures.append(Figure(name, value, unit, equation, note))

    # Currents, power, area and the offset condition
    i5, i7 = currents or branch_currents(amplifier.ibias, *size["m5"], *size["m7"], *size["m8"])
    extra = extra or {}
    unknown = sorted(set(extra) - {"c1", "ctl", "c2"})
    if unknown:
        raise ModelError(f"no node {', '.join(unknown)} to add a capacitance to")
    i1 = pair_current(i5)
    add("i5_ua", i5 * 1e6, "uA", "25")
    add("i7_ua", i7 * 1e6, "uA", "25")
    add("i1_ua", i1 * 1e6, "uA", "26")
    add("supply_current_ua", (amplifier.ibias + i5 + i7) * 1e6, "uA", "32")
    add("power_uw", quiescent_power(vdd, vss, amplifier.ibias, i5, i7) * 1e6, "uW", "32")
    alpha0, alpha1, alpha2 = amplifier.area
    add("area_um2", area(alpha0, alpha1, alpha2, amplifier.cc, [size[name] for name in DEVICES]) * 1e12, "um2", "23")
    add("offset_ratio", offset_ratio(*size["m3"], *size["m6"], *size["m5"], *size["m7"]), "", "24",
        "1 where the current densities of M3, M4 and M6 match")

    # Operating points at the quiescent input and output
    m8, _ = _settle(model, amplifier, "m8", amplifier.ibias, lambda vgs: vgs, corner)
    m3, vgs3 = _settle(model, amplifier, "m3", i1, lambda vgs: vgs, corner)
    m4 = _point(model, amplifier, "m4", i1, vgs3, corner)

    def pair_at(level):
        return _settle(model, amplifier, "m1", i1, lambda vgs: level + vgs - vss - vgs3, corner)[0]

    m1 = pair_at(vcm)
    m5 = _point(model, amplifier, "m5", i5, vdd - vcm - m1.vgs, corner)
    m6 = _point(model, amplifier, "m6", i7, vout - vss, corner)
    m7 = _point(model, amplifier, "m7", i7, vdd - vout, corner)
    points = {"m1": m1, "m2": m1, "m3": m3, "m4": m4, "m5": m5, "m6": m6, "m7": m7, "m8": m8}

    # Bias conditions at the ends of the input and output ranges
    (vcm_min, vcm_max), (vout_min, vout_max) = amplifier.vcm_range, amplifier.swing
    low_pair, high_pair = pair_at(vcm_min), pair_at(vcm_max)

    # Take VDSsat5 at 0 V where the tail has run out of room, so that its margin reads negative
    m5_high = _point(model, amplifier, "m5", i5, max(vdd - vcm_max - high_pair.vgs, 0.0), corner)
    m6_low = _point(model, amplifier, "m6", i7, vout_min - vss, corner)
    m7_high = _point(model, amplifier, "m7", i7, vdd - vout_max, corner)
    add("margin_m1_v", margin_m1(vcm_min, vss, low_pair.vgs, vgs3, low_pair.vdsat), "V", "27", "M1 and M2 at the lowest vcm")
    add("margin_m5_v", margin_m5(vdd, vcm_max, high_pair.vgs, m5_high.vdsat), "V", "28", "M5 at the highest vcm")
    add("margin_m6_v", margin_m6(vout_min, vss, m6_low.vdsat), "V", "29", "M6 at the lowest output")
    add("margin_m7_v", margin_m7(vdd, vout_max, m7_high.vdsat), "V", "30", "M7 at the highest output")
    overdrives = {name: point.overdrive for name, point in points.items()}
    for name, value in overdrives.items():
        add(f"overdrive_{name}_v", value, "V", "31")
    weakest, least = least_overdrive(overdrives)
    add("overdrive_least_v", least, "V", "31", weakest)
    add("overdrive_condition", "held" if overdrive_holds(least, amplifier.overdrive_min) else "not held", "", "31",
        f"every overdrive at {amplifier.overdrive_min:g} V or more")

    # Gain and node capacitances
    av = gain(m1.gm, m1.gds, m4.gds, m6.gm, m6.gds, m7.gds)
    add("gain_db", 20 * math.log10(av), "dB", "35")
    c1 = gate_capacitance_m6(m6.cgs, m1.cdb, m4.cdb, m1.cgd, m4.cgd) + extra.get("c1", 0.0)
    ctl = output_capacitance(amplifier.cl, m6.cdb, m7.cdb, m6.cgd, m7.cgd) + extra.get("ctl", 0.0)
    c2 = mirror_capacitance(m3.cgs, m4.cgs, m1.cdb, m3.cdb, m1.cgd) + extra.get("c2", 0.0)
    add("c1_ff", c1 * 1e15, "fF", "38")
    add("ctl_ff", ctl * 1e15, "fF", "39")
    add("c2_ff", c2 * 1e15, "fF", "41")

    # Compensation as drawn: Rc given, or 1/gm6 at this corner
    rc = nulling_resistor(m6.gm) if amplifier.rc is None else amplifier.rc
    tau = zero_time_constant(amplifier.cc, m6.gm, rc)
    add("rc_ohm", rc, "Ohm", "33" if amplifier.rc is None else "given")
    add("gm6_rc", m6.gm * rc, "", "33", "1 where Rc = 1/gm6")

    # Poles and zero
    p1 = dominant_pole(m1.gm, av, amplifier.cc)
    p2 = output_pole(m6.gm, amplifier.cc, c1, ctl)
    p3 = mirror_pole(m3.gm, c2)
    p4 = compensation_pole_drawn(rc, c1)
    poles = [p1, p2, p3, p4]
    for index, pole in enumerate(poles, 1):
        add(f"p{index}_hz", pole / (2 * math.pi), "Hz", ("36", "37", "40", "42")[index - 1])
    if tau == 0:
        add("zero_hz", math.inf, "Hz", "33", "none: Rc = 1/gm6")
    else:
        add("zero_hz", 1 / (2 * math.pi * tau), "Hz", "33", "right half plane" if tau > 0 else "left half plane")
    add("f3db_hz", bandwidth_3db(p1) / (2 * math.pi), "Hz", "49")
    ratios = dominant_ratios(p1, poles[1:])
    for index, ratio in zip((2, 3, 4), ratios):
        add(f"p1_over_p{index}", ratio, "", "50")
    add("dominant_pole", "held" if dominant_pole_holds(ratios) else "not held", "", "50", f"each ratio within {DOMINANT_RATIO}")

    # Unity-gain frequency and phase margin
    approx = ugb_approx(m1.gm, amplifier.cc)
    add("ugb_approx_mhz", approx / (2 * math.pi) * 1e-6, "MHz", "53")
    try:
        crossing = ugb(av, poles, tau)
    except ModelError as error:
        add("ugb_mhz", None, "MHz", "44", str(error))
        add("pm_deg", None, "deg", "51", str(error))
        add("pm54_deg", None, "deg", "54", str(error))
    else:
        add("ugb_mhz", crossing / (2 * math.pi) * 1e-6, "MHz", "44", "crossing of |H| with the residual zero")
        add("pm_deg", phase_margin(crossing, poles, tau), "deg", "51", "with the residual zero")
        add("pm54_deg", phase_margin_54(crossing, poles[1:], tau), "deg", "54")
    margin55, largest = phase_margin_55(approx, poles[1:], tau)
    add("pm55_deg", margin55, "deg", "55")
    add("pm55_largest_term_deg", largest, "deg", "55", f"the approximation holds to {SMALL_ANGLE_DEG:g} deg")
    add("pm55_approximation", "held" if small_angle_holds(largest) else "not held", "", "55")

    # Slew and rejection
    tail_limit, output_limit = slew_terms(i1, i7, amplifier.cc, ctl)
    add("slew_tail_vus", tail_limit * 1e-6, "V/us", "56", "2 I1 / Cc")
    add("slew_output_vus", output_limit * 1e-6, "V/us", "56", "I7 / (Cc + CTL)")
    add("slew_vus", slew_rate(i1, i7, amplifier.cc, ctl) * 1e-6, "V/us", "56")
    add("cmrr_db", 20 * math.log10(cmrr(m1.gm, m3.gm, m1.gds, m3.gds, m5.gds)), "dB", "58")
    add("psrr_db", 20 * math.log10(psrr(m1.gm, m3.gm, m6.gm, m1.gds, m4.gds, m5.gds, m7.gds)), "dB", "59")
    add("psrr_full_db", 20 * math.log10(psrr_full(m1.gm, m3.gm, m6.gm, m1.gds, m3.gds, m5.gds, m7.gds)), "dB",
        "59", "every term of the nodal solution kept")
    return figures
