"""kelmo's prediction of the thesis's op-amp against ngspice."""

import importlib.util

import pytest

from kelmo import amplifier, thesis
from kelmo.devices import Level1
from spice import ROOT

EXAMPLE = ROOT / "examples" / "thesis_0p8um"
CARDS = ROOT / "tests" / "fixtures" / "thesis_appendix_c_cards.lib"
DESCRIPTIONS = {"as_written": EXAMPLE / "amplifier.toml", "rc_gm6": EXAMPLE / "amplifier_rc_gm6.toml"}

spec = importlib.util.spec_from_file_location("simulate", EXAMPLE / "simulate.py")
simulate = importlib.util.module_from_spec(spec)
spec.loader.exec_module(simulate)

# The prediction limits of the project's own sizing (gain 1 dB, UGB and slew 5%, margin 3 degrees).
# The level-1 cards are the model's own device law, so the residue is the constraint model's
# small-signal and operating-point approximations, which these limits are meant to bound.
LIMITS = {"gain_db": ("dB", 1.0), "ugb_mhz": ("relative", 0.05), "pm_deg": ("deg", 3.0),
          "sr_rise_vus": ("relative", 0.05), "sr_fall_vus": ("relative", 0.05)}
PREDICTED = {"gain_db": "gain_db", "ugb_mhz": "ugb_mhz", "pm_deg": "pm_deg", "sr_rise_vus": "slew_vus",
             "sr_fall_vus": "slew_vus"}

# Listed misses, each a row of signoff/pending
MISSES = {
    ("rc_gm6", "pm_deg"): "kelmo:miss:thesis_pm",
    ("rc_gm6", "sr_rise_vus"): "kelmo:miss:thesis_slew",
    ("rc_gm6", "sr_fall_vus"): "kelmo:miss:thesis_slew",
    ("as_written", "ugb_mhz"): "kelmo:miss:thesis_as_written",
    ("as_written", "pm_deg"): "kelmo:miss:thesis_as_written",
    ("as_written", "sr_rise_vus"): "kelmo:miss:thesis_as_written",
    ("as_written", "sr_fall_vus"): "kelmo:miss:thesis_as_written",
}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thesis")
    return {variant: simulate.simulate(variant, folder, benches=("open_loop", "slew")) for variant in DESCRIPTIONS}


@pytest.fixture(scope="module")
def predicted():
    model = Level1.load(CARDS)
    return {variant: {figure.name: figure.value for figure in thesis.predict(amplifier.load(path), model, "nominal")}
            for variant, path in DESCRIPTIONS.items()}


def within(kind, limit, prediction, simulation):
    if kind == "relative":
        return abs(prediction / simulation - 1) <= limit
    return abs(prediction - simulation) <= limit


def cases():
    for variant in DESCRIPTIONS:
        for name in LIMITS:
            miss = MISSES.get((variant, name))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"listed miss {miss}")] if miss else []
            yield pytest.param(variant, name, marks=marks, id=f"{variant}-{name}")


@pytest.mark.parametrize("variant, name", list(cases()))
def test_prediction_against_ngspice(simulated, predicted, variant, name):
    kind, limit = LIMITS[name]
    prediction = predicted[variant][PREDICTED[name]]
    simulation = simulated[variant][name]
    print(f"{variant} {name}: kelmo {prediction:.4g}, ngspice {simulation:.4g}")
    assert within(kind, limit, prediction, simulation), f"{name} off by more than {limit:g} ({kind})"


@pytest.mark.parametrize("kind, limit, prediction, simulation, inside", [
    ("dB", 1.0, 90.99, 90.0, True), ("dB", 1.0, 91.01, 90.0, False), ("dB", 1.0, 89.01, 90.0, True),
    ("dB", 1.0, 88.99, 90.0, False), ("relative", 0.05, 104.9, 100.0, True), ("relative", 0.05, 105.1, 100.0, False),
    ("relative", 0.05, 95.1, 100.0, True), ("relative", 0.05, 94.9, 100.0, False),
])
def test_limits_just_inside_and_outside(kind, limit, prediction, simulation, inside):
    assert within(kind, limit, prediction, simulation) is inside
