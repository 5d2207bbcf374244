"""Worst errors over a set of points."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kelmo import compare, validation

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "validation"
TOLERANCES = compare.read_tolerances(CASES / "tolerances.toml")


def table(names):
    rows = validation.errors({name: CASES / name for name in names}, TOLERANCES)
    for line in validation.render(rows):
        print(line)
    return {item.row: item for item in rows}


@pytest.mark.parametrize("names", [("a", "b"), ("b", "a")])
def test_least_and_greatest_in_either_order(names):
    rows = table(names)
    assert (rows["dc_gain"].least.point, rows["dc_gain"].least.corner) == ("b", "ss_m40")
    assert rows["dc_gain"].least.error == pytest.approx(-1.01)
    assert (rows["dc_gain"].greatest.point, rows["dc_gain"].greatest.error) == ("a", pytest.approx(1.0))
    assert (rows["ugb"].least.point, rows["ugb"].greatest.point) == ("a", "b")


def test_error_just_past_the_tolerance_is_over():
    rows = table(("a", "b"))

    # 70 against 69 dB is on the 1 dB tolerance, 70 against 71.01 dB is past it
    assert (rows["dc_gain"].over, rows["dc_gain"].figures) == (1, 2)
    assert rows["ugb"].over == 1


def test_relative_error_against_a_hand_calculation():
    rows = table(("a", "b"))

    # (10 - 10.6) / 10.6 = -5.660% and (10 - 9.6) / 9.6 = +4.167%
    assert rows["ugb"].least.error == pytest.approx(-5.6604, abs=1e-3)
    assert rows["ugb"].greatest.error == pytest.approx(4.1667, abs=1e-3)
    lines = validation.render(table(("a", "b")).values())
    assert any("-5.66% (a, tt_27)" in line and "+4.17% (b, ss_m40)" in line for line in lines)


def test_garbled_values_fail():
    with pytest.raises(compare.CompareError, match="not a number"):
        table(("a", "garbled"))


def test_missing_values_fail(tmp_path):
    shutil.copytree(CASES / "a", tmp_path / "a")
    (tmp_path / "a" / "values.csv").unlink()
    with pytest.raises(compare.CompareError, match="values"):
        validation.errors({"a": tmp_path / "a"}, TOLERANCES)


def test_unsimulated_row_fails(tmp_path):
    shutil.copytree(CASES / "a", tmp_path / "a")
    values = tmp_path / "a" / "values.csv"
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith("ugb")) + "\n")
    with pytest.raises(compare.CompareError, match="not simulated: ugb"):
        validation.errors({"a": tmp_path / "a"}, TOLERANCES)


def test_command_line_exit_codes(tmp_path):
    good = subprocess.run([sys.executable, "-m", "kelmo.validation", "--set", str(tmp_path), "--sizing",
                           str(CASES / "tolerances.toml")], cwd=ROOT, capture_output=True, text=True)
    print(good.stdout, good.stderr)
    assert good.returncode == 2 and "no points" in good.stderr
    for name in ("a", "b"):
        shutil.copytree(CASES / name, tmp_path / name)
    good = subprocess.run([sys.executable, "-m", "kelmo.validation", "--set", str(tmp_path), "--sizing",
                           str(CASES / "tolerances.toml")], cwd=ROOT, capture_output=True, text=True)
    print(good.stdout, good.stderr)
    assert good.returncode == 0
    assert "| dc_gain | 1 dB      | -1.01 dB (b, ss_m40) | +1.00 dB (a, tt_27) | 1 of 2       |" in good.stdout
