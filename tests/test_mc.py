"""Mismatch report on made-up runs and on a run of signoff."""

import csv
import math

import numpy as np
import pytest

from kelmo import mc
from spice import ROOT

FIXTURE = ROOT / "tests" / "fixtures" / "mc_offset_three_samples"


def make_runs(folder, values, corner="tt_27", extra=None):
    """A signoff sim folder whose sample runs print the given values."""
    for figure in mc.FIGURES:
        for number, value in enumerate(values, start=1):
            run = folder / "spec" / figure.bench / f"{corner}_sample_{number}"
            run.mkdir(parents=True, exist_ok=True)
            log = "post.log" if figure.bench == "integrator" else "run.log"
            with open(run / log, "a") as file:
                file.write(f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n{figure.name} = {value!r}\n")
            if log == "post.log":
                (run / "run.log").touch()
            if extra:
                with open(run / "run.log", "a") as file:
                    file.write(extra)


def test_mean_and_sigma_by_hand():
    summary = mc.summarise(mc.FIGURES[0], np.array([1.0, 2.0, 4.0]))
    sigma = math.sqrt(((1 - 7 / 3) ** 2 + (2 - 7 / 3) ** 2 + (4 - 7 / 3) ** 2) / 2)
    print(f"mean {summary.mean}, sigma {summary.sigma}, hand {7 / 3}, {sigma}")
    assert summary.mean == pytest.approx(7 / 3)
    assert summary.sigma == pytest.approx(sigma)
    assert (summary.low, summary.high) == pytest.approx((7 / 3 - 3 * sigma, 7 / 3 + 3 * sigma))


def test_three_sigma_matches_signoffs_own():
    # Signoff's 3 sigma row of the same three samples
    values = [float(line.split("=")[1]) for line in (FIXTURE / "samples.txt").read_text().splitlines()
              if line.startswith("vos_mv")]
    with open(FIXTURE / "values.csv") as file:
        bounds = sorted(float(row["value"]) for row in csv.DictReader(file) if row["row"] == "offset_3sigma")
    summary = mc.summarise(mc.FIGURES[0], np.array(values))
    print(f"kelmo.mc {summary.low:.6f} to {summary.high:.6f} mV, signoff {bounds[0]:.6f} to {bounds[1]:.6f} mV")
    assert len(values) == 3 and len(bounds) == 2
    assert (summary.low, summary.high) == pytest.approx(tuple(bounds), rel=1e-6)


@pytest.mark.parametrize("values, sample", [([0.5, -2.0, 1.5], 2), ([1.5, 0.5, -2.0], 3), ([-2.0, 1.5, 0.5], 1)])
def test_worst_magnitude_in_every_order(values, sample):
    summary = mc.summarise(mc.FIGURES[0], np.array(values))
    assert (summary.worst_sample, summary.worst) == (sample, -2.0)


@pytest.mark.parametrize("values, sample", [([81.0, 75.0, 90.0], 2), ([90.0, 81.0, 75.0], 3)])
def test_worst_cmrr_is_the_least_in_either_order(values, sample):
    summary = mc.summarise(mc.FIGURES[1], np.array(values))
    assert (summary.worst_sample, summary.worst) == (sample, 75.0)


def test_report_of_made_up_runs(tmp_path):
    make_runs(tmp_path, [0.2, -0.6, 0.4, 0.1])
    rst, png = tmp_path / "mc.rst", tmp_path / "mc.png"
    assert mc.main([str(tmp_path), "--samples", "4", "--rst", str(rst), "--png", str(png)]) == 0
    text = rst.read_text()
    print(text)
    assert "4 mismatch samples" in text and "-0.6" in text and ".. image:: mc.png" in text
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_wrong_sample_count_fails(tmp_path, capsys):
    make_runs(tmp_path, [0.2, -0.6, 0.4])
    assert mc.main([str(tmp_path), "--samples", "4"]) == 1
    assert mc.main([str(tmp_path), "--samples", "2"]) == 1
    assert mc.main([str(tmp_path), "--samples", "3", "--corner", "ss_27"]) == 1
    print(capsys.readouterr().err)


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    assert mc.main([str(tmp_path / "absent"), "--samples", "3"]) == 1
    make_runs(tmp_path / "garbled", [0.2, -0.6, 0.4], extra="vos_mv = 1.0x\n")
    assert mc.main([str(tmp_path / "garbled"), "--samples", "3"]) == 1
    make_runs(tmp_path / "nan", [0.2, float("nan"), 0.4])
    assert mc.main([str(tmp_path / "nan"), "--samples", "3"]) == 1
    make_runs(tmp_path / "silent", [0.2, -0.6, 0.4])
    (tmp_path / "silent" / "spec" / "cmrr" / "tt_27_sample_2" / "run.log").write_text("no figures\n")
    assert mc.main([str(tmp_path / "silent"), "--samples", "3"]) == 1
    print(capsys.readouterr().err)
    with pytest.raises(mc.ReportError):
        mc.summarise(mc.FIGURES[0], np.array([1.0]))
