"""Poles and zeros of a simulated loop gain, by a rational fit."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fields
from .devices import ModelError

# Model rows of a prediction that name a pole or the zero, in the order of the thesis
MODEL_POLES = (("dominant", "model.p1_exact_hz"), ("output", "model.p2_hz"), ("mirror", "model.p3_hz"),
               ("Rc and C1", "model.p4_hz"))
LEAST_POINTS = 20


@dataclass(frozen=True)
class Fit:
    """A loop gain A (1 - s tau_1)... / ((1 + s/p_1)...), with real poles p in Hz and zero time constants tau.

    A positive tau is a right-half-plane zero at 1/(2 pi tau), a negative one a left-half-plane zero.
    """

    gain: float
    poles: tuple
    taus: tuple
    worst_error: float = 0.0

    @property
    def zeros(self):
        """Each zero's frequency in Hz, negative in the left half plane."""
        return tuple(1 / (2 * math.pi * tau) for tau in self.taus)

    def response(self, frequencies):
        """The loop gain at each frequency in Hz."""
        frequencies = np.asarray(frequencies, dtype=float)
        value = np.full(frequencies.shape, self.gain, dtype=complex)
        for tau in self.taus:
            value *= 1 - 2j * math.pi * frequencies * tau
        for pole in self.poles:
            value /= 1 + 1j * frequencies / pole
        return value


def read(path):
    """Frequency in Hz and the complex loop gain from ngspice's wrdata of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no loop-gain data")
    frequencies, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            frequency, real, imaginary = (float(word) for word in words)
        except ValueError:
            raise ModelError(f"{path} line {number}: expected frequency, real and imaginary parts: {line.strip()}") \
                from None
        if not (frequency > 0 and all(math.isfinite(value) for value in (frequency, real, imaginary))):
            raise ModelError(f"{path} line {number}: not a positive frequency and a finite value: {line.strip()}")
        if frequencies and frequency <= frequencies[-1]:
            raise ModelError(f"{path} line {number}: the frequency does not rise")
        frequencies.append(frequency)
        values.append(complex(real, imaginary))
    if len(frequencies) < LEAST_POINTS:
        raise ModelError(f"{path}: {len(frequencies)} points, a fit needs {LEAST_POINTS} or more")
    return np.array(frequencies), np.array(values)


def _unpack(theta, poles):
    return Fit(math.exp(theta[0]), tuple(np.exp(theta[1:1 + poles])), tuple(theta[1 + poles:]))


def fit(frequencies, values, start, iterations=200):
    """The Fit nearest the points in log magnitude and phase, from a start of the same form.

    Levenberg-Marquardt on ln A, ln p and tau scaled by the highest pole of the start.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    count = len(start.poles)
    if len(frequencies) < 2 * (1 + count + len(start.taus)):
        raise ModelError(f"{len(frequencies)} points cannot fix {count} poles and {len(start.taus)} zeros")
    if start.gain <= 0 or any(pole <= 0 for pole in start.poles):
        raise ModelError("the start needs a positive gain and poles in the left half plane")
    scale = 2 * math.pi * max(start.poles)
    theta = np.array([math.log(start.gain), *np.log(start.poles), *(tau * scale for tau in start.taus)])

    def residual(theta):
        candidate = _unpack(theta, count)
        candidate = Fit(candidate.gain, candidate.poles, tuple(tau / scale for tau in candidate.taus))
        ratio = np.log(candidate.response(frequencies) / values)
        return np.concatenate([ratio.real, ratio.imag])

    damping = 1e-3
    error = residual(theta)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(theta)))
        for index in range(len(theta)):
            step = np.zeros_like(theta)
            step[index] = 1e-6
            jacobian[:, index] = (residual(theta + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(theta + delta)
            if trial @ trial < error @ error:
                theta, error, damping = theta + delta, trial, damping / 3
                break
            damping *= 4
            if damping > 1e12:
                break
        if damping > 1e12 or np.abs(delta).max() < 1e-10:
            break
    result = _unpack(theta, count)
    result = Fit(result.gain, result.poles, tuple(tau / scale for tau in result.taus))
    worst = float(np.abs(result.response(frequencies) / values - 1).max())
    order = np.argsort(result.poles)
    return Fit(result.gain, tuple(float(result.poles[index]) for index in order), result.taus, worst)


def model_fit(prediction, corner):
    """kelmo's loop gain at one corner of a prediction file: its gain, four poles and residual zero."""
    rows = {}
    for number, line in enumerate(fields.read(prediction, "the prediction", ModelError).splitlines(), 1):
        words = line.split(",")
        if len(words) == 5 and words[1] == corner and words[0].startswith("model."):
            try:
                rows[words[0]] = float(words[2])
            except ValueError:
                raise ModelError(f"{prediction} line {number}: {words[2]!r} is not a number") from None
    missing = [row for row in ("model.gain_db", *(row for _, row in MODEL_POLES)) if row not in rows]
    if missing:
        raise ModelError(f"{prediction}: no {', '.join(missing)} at {corner}")
    zero = rows.get("model.zero_hz", math.inf)
    return Fit(10 ** (rows["model.gain_db"] / 20), tuple(rows[row] for _, row in MODEL_POLES),
               (1 / (2 * math.pi * zero) if math.isfinite(zero) else 0.0,))


def zero_text(frequency):
    if not math.isfinite(frequency):
        return "none"
    side = "right" if frequency > 0 else "left"
    return f"{abs(frequency) / 1e6:.4g} MHz, {side} half plane"


def simulate(deck, folder):
    """Run a loop bench's deck of a sign-off run and write its loop gain t into folder/loop.txt."""
    deck, folder = Path(deck), Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    if text.count(".endc") != 1 or "let t = " not in text:
        raise ModelError(f"{deck}: not a loop bench with one control block and its loop gain t")
    shutil.copyfile(deck.parent / "cells.spice", folder / "cells.spice")
    (folder / "loop.sp").write_text(text.replace(".endc", "wrdata loop.txt t\n.endc"))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    print(f"loopfit: running ngspice on {folder / 'loop.sp'}")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise ModelError(f"ngspice failed on {deck}:\n{(done.stdout + done.stderr)[-1500:]}")
    return folder / "loop.txt"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kelmo.loopfit",
                                     description="fit poles and a zero to a simulated loop gain, from kelmo's own")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--data", help="wrdata of the loop gain t (frequency, real, imaginary)")
    source.add_argument("--deck", help="a loop bench's run.sp of a sign-off run, run again into --out")
    parser.add_argument("--out", default="build/loopfit", help="folder for the run of --deck")
    parser.add_argument("--prediction", required=True, help="kelmo's prediction file, whose poles start the fit")
    parser.add_argument("--corner", required=True, help="the prediction's corner")
    parser.add_argument("--fmax", type=float, help="highest frequency fitted, in Hz")
    arguments = parser.parse_args(argv)
    try:
        data = Path(arguments.data) if arguments.data else simulate(arguments.deck, arguments.out)
        frequencies, values = read(data)
        keep = frequencies <= (arguments.fmax or math.inf)
        model = model_fit(arguments.prediction, arguments.corner)
        result = fit(frequencies[keep], values[keep], model)
    except ModelError as error:
        print(f"loopfit: {error}", file=sys.stderr)
        return 2

    # Print the fit beside the model
    print(f"fit of {data}: {int(keep.sum())} points to {frequencies[keep][-1] / 1e6:g} MHz, "
          f"worst error {result.worst_error:.2%}")
    print(f"{'':16} {'fit':>14} {'kelmo':>14}")
    print(f"{'gain':16} {20 * math.log10(result.gain):11.2f} dB {20 * math.log10(model.gain):11.2f} dB")
    for (name, _), fitted, predicted in zip(MODEL_POLES, result.poles, model.poles):
        print(f"{name + ' pole':16} {fitted / 1e6:10.4g} MHz {predicted / 1e6:10.4g} MHz")
    print(f"{'zero':16} {zero_text(result.zeros[0]):>14}   {zero_text(model.zeros[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
