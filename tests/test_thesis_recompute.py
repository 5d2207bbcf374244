"""The thesis's section 4.3 recomputed from its own inputs."""

import importlib.util
import math

import pytest

from spice import ROOT

SCRIPT = ROOT / "examples" / "thesis_0p8um" / "recompute.py"
spec = importlib.util.spec_from_file_location("recompute", SCRIPT)
recompute = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recompute)


@pytest.fixture(scope="module")
def rows():
    return {row.name: row for row in recompute.rows()}


def test_widths_by_hand(rows):
    # W3 = 2 x 161.5 uA x 0.8 um / (25 uA/V2 x 0.27^2) = 141.78 um
    assert rows["W3"].recomputed == pytest.approx(2 * 161.5e-6 * 0.8e-6 / (25e-6 * 0.0729), rel=1e-9)
    assert rows["W3"].recomputed == pytest.approx(141.78e-6, rel=1e-4)
    assert rows["W1"].recomputed == pytest.approx(221.54e-6, rel=1e-4)
    assert rows["W6 by eq 24, 2 W7 W3 / W5"].recomputed == pytest.approx(589.31e-6, rel=1e-4)


def test_slew_by_hand(rows):
    # 663 uA / (3.5 + 10.6) pF = 47.02 V/us, and 323 uA / 3.5 pF = 92.29 V/us
    assert rows["slew, output term"].recomputed == pytest.approx(47.02e6, rel=1e-3)
    assert rows["slew, tail term"].recomputed == pytest.approx(92.29e6, rel=1e-3)
    assert rows["slew rate"].recomputed == pytest.approx(47.02e6, rel=1e-3)
    assert not rows["slew rate"].recomputes


def test_gain_by_hand(rows):
    # 2 / (22e-5)^2 x sqrt(16u 25u x 232.8 x 588.8 / (0.8 x 0.8 x 161.5u x 663u)) = 1.1688e9
    ratio = 2 / 22e-5 ** 2 * math.sqrt(16e-6 * 25e-6 * 232.8 * 588.8 / (0.64 * 161.5e-6 * 663e-6))
    assert rows["open-loop gain"].recomputed == pytest.approx(20 * math.log10(ratio), abs=1e-6)
    assert rows["open-loop gain"].recomputed == pytest.approx(181.36, abs=0.01)
    assert rows["open-loop gain as 10 log10"].recomputes


def test_gm6_by_hand(rows):
    assert rows["gm6"].recomputed == pytest.approx(math.sqrt(2 * 25e-6 * 663e-6 * 588.8 / 0.8), rel=1e-9)
    assert rows["gm6 with the printed 115 uA"].recomputes


@pytest.mark.parametrize("printed, recomputes", [(1.0049, True), (1.0051, False), (0.99503, True), (0.99497, False)])
def test_recompute_limit(printed, recomputes):
    row = recompute.Row("test", "test", printed, 1.0, "", "")
    assert row.recomputes is recomputes


def test_script_prints_every_row(capsys):
    assert recompute.main() == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.count("\n") == len(recompute.rows()) + 2
