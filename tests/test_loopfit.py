"""Rational fit of a simulated loop gain."""

import math
import subprocess
import sys

import numpy as np
import pytest

from kelmo.devices import ModelError
from kelmo.loopfit import Fit, fit, model_fit, read
from spice import ROOT

POLES = (2e3, 4e7, 1.2e8, 9e8)
RIGHT_ZERO = 1 / (2 * math.pi * 5e8)
LEFT_ZERO = -1 / (2 * math.pi * 4e8)
FREQUENCIES = np.logspace(1, 10, 181)

PREDICTION = """\
# Predicted figures of a made-up OTA, written for the loop fit tests
row,corner,value,unit,sense
dc_gain,tt_27,69.0,dB,min
model.gain_db,tt_27,69.0,dB,
model.p1_exact_hz,tt_27,2500,Hz,
model.p2_hz,tt_27,3e+07,Hz,
model.p3_hz,tt_27,1.5e+08,Hz,
model.p4_hz,tt_27,1.2e+09,Hz,
model.zero_hz,tt_27,4e+08,Hz,
model.gain_db,ss_27,68.0,dB,
"""


def write_data(path, frequencies, values):
    """Write points as ngspice's wrdata writes one complex vector."""
    path.write_text("".join(f" {f:.15e} {v.real:.15e} {v.imag:.15e} \n" for f, v in zip(frequencies, values)))
    return path


@pytest.mark.parametrize("tau", [RIGHT_ZERO, LEFT_ZERO], ids=["right_zero", "left_zero"])
@pytest.mark.parametrize("order", ["rising", "falling"])
def test_fit_recovers_poles_and_zero(tau, order):
    true = Fit(3000.0, POLES, (tau,))
    start_poles = (POLES[0] * 1.4, POLES[1] * 0.6, POLES[2] * 1.45, POLES[3] * 0.65)
    if order == "falling":
        start_poles = start_poles[::-1]
    start = Fit(true.gain * 0.6, start_poles, (tau * 1.5,))

    # Fit the exact response from a start 35 to 50 % off
    result = fit(FREQUENCIES, true.response(FREQUENCIES), start)
    errors = [result.gain / true.gain - 1, *(p / q - 1 for p, q in zip(result.poles, POLES)), result.taus[0] / tau - 1]
    print(f"zero at {true.zeros[0]:.4g} Hz, start poles {order}: worst relative error {max(map(abs, errors)):.2e}, "
          f"worst response error {result.worst_error:.2e}")
    assert max(map(abs, errors)) < 1e-4
    assert result.zeros[0] == pytest.approx(true.zeros[0], rel=1e-4)


def good_lines():
    values = Fit(3000.0, POLES, (RIGHT_ZERO,)).response(FREQUENCIES[:30])
    return [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(FREQUENCIES[:30], values)]


def with_line(index, line):
    lines = good_lines()
    lines[index] = line
    return lines


@pytest.mark.parametrize("lines, message", [
    (None, "no loop-gain data"),
    (with_line(5, "1.0e+03 2.0e+00"), "line 6: expected frequency, real and imaginary"),
    (with_line(5, "1.0e+03 gain 0.0"), "line 6: expected frequency, real and imaginary"),
    (with_line(0, "0.0 1.0 0.0"), "line 1: not a positive frequency"),
    (with_line(0, "-10.0 1.0 0.0"), "line 1: not a positive frequency"),
    (with_line(5, good_lines()[4]), "line 6: the frequency does not rise"),
    (good_lines()[:19], "19 points, a fit needs 20"),
], ids=["missing", "two_numbers", "word", "zero_frequency", "negative_frequency", "repeated_frequency", "short"])
def test_read_refuses(tmp_path, lines, message):
    path = tmp_path / "loop.txt"
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    print(f"reading {path.name}, expecting: {message}")
    with pytest.raises(ModelError, match=message):
        read(path)


def test_read_refuses_an_infinite_frequency(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(good_lines() + ["inf 1.0 0.0"]) + "\n")
    print(f"reading {path.name} with a last line at inf Hz")
    with pytest.raises(ModelError):
        read(path)


def test_model_fit_reads_the_corner(tmp_path):
    path = tmp_path / "prediction.csv"
    path.write_text(PREDICTION)
    model = model_fit(path, "tt_27")
    print(f"model at tt_27: gain {model.gain:.4g}, poles {model.poles}, zero {model.zeros[0]:.4g} Hz")
    assert model.gain == pytest.approx(10 ** (69 / 20), rel=1e-12)
    assert model.poles == (2500.0, 3e7, 1.5e8, 1.2e9)
    assert model.zeros[0] == pytest.approx(4e8, rel=1e-12)

    # Drop the zero, which is optional
    path.write_text(PREDICTION.replace("model.zero_hz,tt_27,4e+08,Hz,\n", ""))
    print(f"model at tt_27 without a zero row: taus {model_fit(path, 'tt_27').taus}")
    assert model_fit(path, "tt_27").taus == (0.0,)


@pytest.mark.parametrize("corner, dropped, message", [
    ("tt_27", "model.p3_hz", "no model.p3_hz at tt_27"),
    ("tt_27", "model.gain_db", "no model.gain_db at tt_27"),
    ("ss_27", None, "no model.p1_exact_hz, model.p2_hz, model.p3_hz, model.p4_hz at ss_27"),
    ("ff_27", None, "no model.gain_db, model.p1_exact_hz"),
])
def test_model_fit_refuses_a_missing_row(tmp_path, corner, dropped, message):
    path = tmp_path / "prediction.csv"
    path.write_text("".join(line + "\n" for line in PREDICTION.splitlines() if not dropped or
                            not line.startswith(f"{dropped},{corner},")))
    print(f"model at {corner} without {dropped or 'its rows'}")
    with pytest.raises(ModelError, match=message):
        model_fit(path, corner)


def run_cli(folder, data, prediction_text=PREDICTION, prediction_name="prediction.csv", *extra):
    prediction = folder / prediction_name
    if prediction_text is not None:
        prediction.write_text(prediction_text)
    command = [sys.executable, "-m", "kelmo.loopfit", "--data", str(data), "--prediction", str(prediction),
               "--corner", "tt_27", *extra]
    print(f"running {' '.join(command[1:])}")
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_cli_prints_the_fit_beside_the_model(tmp_path):
    true = Fit(3000.0, POLES, (RIGHT_ZERO,))
    data = write_data(tmp_path / "loop.txt", FREQUENCIES, true.response(FREQUENCIES))
    done = run_cli(tmp_path, data, PREDICTION, "prediction.csv", "--fmax", "5e9")
    print(done.stdout)
    assert (done.returncode, done.stderr) == (0, "")

    # Read each printed row as fit and model
    rows = {line[:16].strip(): line[16:].split() for line in done.stdout.splitlines()[2:]}
    kept = FREQUENCIES[FREQUENCIES <= 5e9]
    assert f"{len(kept)} points to {kept[-1] / 1e6:g} MHz, worst error 0.00%" in done.stdout
    assert rows["gain"] == ["69.54", "dB", "69.00", "dB"]
    assert rows["dominant pole"] == ["0.002", "MHz", "0.0025", "MHz"]
    assert rows["output pole"] == ["40", "MHz", "30", "MHz"]
    assert rows["mirror pole"] == ["120", "MHz", "150", "MHz"]
    assert rows["Rc and C1 pole"] == ["900", "MHz", "1200", "MHz"]
    assert " ".join(rows["zero"]) == "500 MHz, right half plane 400 MHz, right half plane"


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("e+03", "e+O3", 1),
    lambda text: "\n".join(text.splitlines()[:12]),
    lambda text: "",
], ids=["letter", "short", "empty"])
def test_cli_exits_2_on_garbled_data(tmp_path, garble):
    true = Fit(3000.0, POLES, (RIGHT_ZERO,))
    data = write_data(tmp_path / "loop.txt", FREQUENCIES, true.response(FREQUENCIES))
    data.write_text(garble(data.read_text()))
    done = run_cli(tmp_path, data)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert (done.returncode, done.stdout) == (2, "")
    assert done.stderr.startswith("loopfit: ")


@pytest.mark.parametrize("prediction_text, name", [
    (None, "missing.csv"),
    (PREDICTION.replace("3e+07", "3e+O7"), "garbled.csv"),
    (PREDICTION.replace("model.p4_hz,tt_27,1.2e+09,Hz,\n", ""), "short.csv"),
], ids=["missing", "garbled", "no_p4"])
def test_cli_exits_2_on_a_bad_prediction(tmp_path, prediction_text, name):
    true = Fit(3000.0, POLES, (RIGHT_ZERO,))
    data = write_data(tmp_path / "loop.txt", FREQUENCIES, true.response(FREQUENCIES))
    done = run_cli(tmp_path, data, prediction_text, name)
    print(f"exit {done.returncode}: {done.stderr.strip()[-200:]}")
    assert (done.returncode, done.stdout) == (2, "")
    assert done.stderr.startswith("loopfit: ")
