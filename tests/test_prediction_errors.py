"""kelmo's predictions against the sign-off runs of the sized and the hand-sized OTA."""

import subprocess
import sys
from pathlib import Path

import pytest

from kelmo import compare

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells" / "ota" / "sizing.toml"
PREDICTION = ROOT / "cells" / "ota" / "prediction.csv"
SIGNED_OFF = ROOT / "tests" / "fixtures" / "sizing_attempt6_values.csv"
HAND_VALUES = ROOT / "tests" / "fixtures" / "hand_signoff_values.csv"
HAND = ROOT / "tests" / "cases" / "design_hand.toml"
HALF_WIDTH_VALUES = ROOT / "tests" / "fixtures" / "m6_half_width_loop_values.csv"
ROWS = ("dc_gain", "ugb", "phase_margin", "slew_rise", "slew_fall", "supply_current", "wake_from_low",
        "wake_from_high")


def miss(name, reason):
    return pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"kelmo:miss:{name}: {reason}")


def over(prediction, values, row):
    """The figures of one row that lie past their tolerance."""
    predicted = [item for item in compare.read_prediction(prediction) if item.row == row]
    simulated = [item for item in compare.read_values(values) if item.row == row]
    tolerances = {name: value for name, value in compare.read_tolerances(SIZING).items() if name == row}
    result = compare.compare(predicted, simulated, tolerances)
    for figure in result.figures:
        print(f"{row} at {figure.corner}: predicted {figure.predicted}, simulated {figure.simulated} {figure.unit}")
    return [f"{figure.corner}: {figure.predicted} against {figure.simulated}" for figure in result.over]


MISSES = {
    "slew_rise": miss("predict_slew_rise", "slew_rise is predicted 10.5% to 15.6% low at every corner"),
}

@pytest.mark.parametrize("row", [pytest.param(row, marks=MISSES[row]) if row in MISSES else row for row in ROWS])
def test_signed_off_point_within_tolerance(row):
    assert over(PREDICTION, SIGNED_OFF, row) == []


def test_committed_prediction_is_the_model_now(tmp_path):
    """The committed prediction is what kelmo predicts for the committed design point."""
    out = tmp_path / "prediction.csv"
    subprocess.run([sys.executable, "-m", "kelmo.cli", "predict", "cells/ota/design.toml", "--sizing",
                    "cells/ota/sizing.toml", "--out", str(out)], cwd=ROOT, check=True)
    fresh = {(item.row, item.corner): item.value for item in compare.read_prediction(out)}
    committed = {(item.row, item.corner): item.value for item in compare.read_prediction(PREDICTION)}
    print(f"{len(committed)} committed figures against {len(fresh)} predicted now")
    assert fresh.keys() == committed.keys()
    for key, value in committed.items():
        assert float(fresh[key]) == pytest.approx(float(value), rel=1e-5, abs=1e-12), key


@pytest.fixture(scope="module")
def hand_prediction(tmp_path_factory):
    out = tmp_path_factory.mktemp("hand") / "prediction.csv"
    subprocess.run([sys.executable, "-m", "kelmo.cli", "predict", str(HAND), "--sizing", str(SIZING),
                    "--out", str(out)], cwd=ROOT, check=True)
    return out


HAND_MISSES = {
    "slew_rise": miss("predict_hand_slew_rise", "slew_rise of the hand-sized point is predicted 6.4% low at tt_m40"),
}


@pytest.mark.parametrize("row", [pytest.param(row, marks=HAND_MISSES[row]) if row in HAND_MISSES else row
                                 for row in ROWS])
def test_hand_point_within_tolerance(hand_prediction, row):
    assert over(hand_prediction, HAND_VALUES, row) == []


@pytest.fixture(scope="module")
def half_width_prediction(tmp_path_factory):
    """kelmo's prediction of the design point with the m6_half_width fault's patch applied."""
    folder = tmp_path_factory.mktemp("half_width")
    (folder / "cells" / "ota").mkdir(parents=True)
    (folder / "cells" / "ota" / "design.toml").write_text((ROOT / "cells" / "ota" / "design.toml").read_text())
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "m6_half_width.patch")], cwd=folder,
                   check=True)
    out = folder / "prediction.csv"
    subprocess.run([sys.executable, "-m", "kelmo.cli", "predict", str(folder / "cells" / "ota" / "design.toml"),
                    "--sizing", str(SIZING), "--out", str(out)], cwd=ROOT, check=True)
    return out


@pytest.mark.parametrize("row", ["dc_gain", "ugb", "phase_margin"])
def test_half_width_m6_within_tolerance(half_width_prediction, row):
    """The loop bench on the patched layout (signoff sim at commit e671fb0) against kelmo's prediction."""
    assert over(half_width_prediction, HALF_WIDTH_VALUES, row) == []
