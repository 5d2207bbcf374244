"""Hand calculations against kelmo's prediction of the OTA."""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from kelmo import corners, design, ota, parasitics, passives, sizing, tables
from kelmo.devices import Bias

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "design_hand.toml"

# Gate oxide of the kit's 1.8 V devices, 4.1 nm (eps_ox / tox)
COX = 3.9 * 8.854e-12 / 4.1e-9


@pytest.fixture(scope="module")
def model():
    settings = sizing.read_settings(ROOT / "cells" / "ota" / "sizing.toml")
    kit = tables.Tables(ROOT / "build" / "tables")
    return ota.Model(kit, passives.Passives(ROOT / "build" / "tables"), parasitics.Parasitics(settings.parasitics),
                     settings.conditions)


@pytest.fixture(scope="module")
def typical(model):
    corner = corners.read()[0]
    assert corner.name == "tt_27"
    point = design.load(HAND)
    figures = model.predict(point, corner)
    print("tt_27: " + ", ".join(f"{name} {figures[name].value:.4g}" for name in sizing.PREDICTED if name in figures))
    return point, corner, figures


def width(point, name):
    return point.transistors[name].total_width * 1e-6


def miller(model, point, corner):
    """Cc as drawn at the corner plus the wiring across it."""
    cc = point.passives["cc"]
    wiring = model.parasitics.extra(point, model.tables, corner.devices, corner.vdd)
    return model.passives.capacitance(cc.w, cc.l, corner) + wiring["cc"]


def test_supply_current_is_the_mirror_ratios(typical):
    point, _, figures = typical
    hand = 10 * (1 + width(point, "m5") / width(point, "m8") + width(point, "m7") / width(point, "m8"))
    print(f"supply current: hand {hand:.2f} uA, kelmo {figures['supply_current'].value:.2f} uA")
    assert figures["supply_current"].value == pytest.approx(hand, rel=0.05)


def test_gain_is_both_stages_by_hand(model, typical):
    point, corner, figures = typical

    # Look up each device at the follower's bias by hand: VDS from the mirror and the output at VCM
    kit = model.tables
    i5 = 10e-6 * width(point, "m5") / width(point, "m8")
    i7 = 10e-6 * width(point, "m7") / width(point, "m8")

    def look(name, current, vds):
        device = point.transistors[name]
        return kit.point(device.kind, Bias(width(point, name), device.l * 1e-6, current, vds, 0.0,
                                           ota.transistors(point)[name].junction), corner.devices)

    m4 = look("m4", i5 / 2, 0.6)
    m1 = look("m1", i5 / 2, 0.6)
    m6 = look("m6", i7, 0.3)
    m7 = look("m7", i7, 1.5)
    hand = 20 * math.log10(m1.gm / (m1.gds + m4.gds) * m6.gm / (m6.gds + m7.gds))
    print(f"gain: hand {hand:.2f} dB, kelmo {figures['dc_gain'].value:.2f} dB")
    assert figures["dc_gain"].value == pytest.approx(hand, abs=1.5)


def test_unity_gain_frequency_is_gm1_over_cc(model, typical):
    point, corner, figures = typical
    m1 = model.bias(ota.transistors(point), corner.devices, corner.vdd)["m1"]
    hand = m1.gm / (2 * math.pi * miller(model, point, corner)) / 1e6
    print(f"unity-gain frequency: hand gm1/(2 pi Cc) {hand:.2f} MHz, kelmo {figures['ugb'].value:.2f} MHz")
    assert figures["ugb"].value == pytest.approx(hand, rel=0.15)


def test_phase_margin_is_the_output_pole_by_hand(model, typical):
    point, corner, figures = typical
    bias = model.bias(ota.transistors(point), corner.devices, corner.vdd)
    m6 = model._point("m6", ota.transistors(point)["m6"], corner.devices, bias["i7"], 0.3)

    # Output pole gm6 / CL and mirror pole gm3 / (2 Cgs3), then 90 degrees less their lag at gm1 / Cc
    crossing = bias["m1"].gm / miller(model, point, corner)
    mirror = 2 * 2 / 3 * COX * width(point, "m3") * point.transistors["m3"].l * 1e-6
    lag = math.atan(crossing / (m6.gm / 2e-12)) + math.atan(crossing / (bias["m3"].gm / mirror))
    hand = 90 - math.degrees(lag)
    print(f"phase margin: hand {hand:.1f} deg, kelmo {figures['phase_margin'].value:.1f} deg")
    assert figures["phase_margin"].value == pytest.approx(hand, abs=8)


def test_falling_slew_is_i5_over_cc(model, typical):
    point, corner, figures = typical
    hand = 10e-6 * width(point, "m5") / width(point, "m8") / miller(model, point, corner) / 1e6
    print(f"falling slew: hand I5/Cc {hand:.2f} V/us, kelmo {figures['slew_fall'].value:.2f} V/us")
    assert figures["slew_fall"].value == pytest.approx(hand, rel=0.10)


def test_wake_from_vdd_by_hand(model, typical):
    point, corner, figures = typical
    i5 = 10e-6 * width(point, "m5") / width(point, "m8")
    cc = miller(model, point, corner)

    # Bias gates charged by Ibias, the pair's gates lifted by I5, the output slewed, then 4.6 time constants
    gates = sum(COX * width(point, name) * point.transistors[name].l * 1e-6 for name in ("m5", "m7", "m8"))
    pair = 2 * COX * width(point, "m1") * point.transistors["m1"].l * 1e-6
    ugb = figures["ugb"].value * 1e6
    hand = (2 / 3 * gates * 1.1 / 10e-6 + 2 / 3 * pair * 1.2 / i5 + 1.5 * cc / i5 + 4.6 / (2 * math.pi * ugb)) * 1e6
    print(f"wake from vdd: hand {hand:.3f} us, kelmo {figures['wake_from_high'].value:.3f} us")
    assert figures["wake_from_high"].value == pytest.approx(hand, rel=0.4)


def test_rise_takes_the_lesser_term_of_eq_56(model, typical):
    """With M7 starved, the rise follows I7 into Cc and the load, and never I5/Cc."""
    point, corner, _ = typical
    devices = ota.transistors(point)
    bias = model.bias(devices, corner.devices, corner.vdd)
    wiring = model.parasitics.extra(point, model.tables, corner.devices, corner.vdd)
    cc = miller(model, point, corner)

    # Give M7 a quarter of M5's width, so that I7 is about I5/4
    starved = dict(devices, m7=replace(devices["m7"], w=devices["m5"].w / 4))
    rise, fall = model.slew(starved, corner.devices, corner.vdd, bias, cc, wiring, 1e12, 2.2e-12)
    tail_limit = bias["i5"] / cc / 1e6
    print(f"rise {rise:.2f} V/us with W7 = W5/4, where I5/Cc alone gives {tail_limit:.2f} V/us")
    assert rise < 0.5 * tail_limit
    assert fall == pytest.approx(tail_limit, rel=0.1)
