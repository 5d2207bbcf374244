"""Integrator, wake and clock benches on behavioural cells, and their measurements on made-up waveforms."""

import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from kelmo import integrator
from spice import ROOT, printed

SWITCHES = ROOT / "tests" / "cases" / "ideal_switches.spice"
FINITE_GAIN = ROOT / "tests" / "cases" / "finite_gain_ota.spice"
OVERLAP = ROOT / "tests" / "cases" / "clocks_overlap.spice"
CLOCKS = ROOT / "cells" / "clocks" / "clocks.spice"
RATIO = 0.5


def run(bench, folder, parameters, cells=(FINITE_GAIN, SWITCHES, CLOCKS), extra=()):
    """Run a bench deck on behavioural cells and then its post, as signoff does, and return the figures."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    lines = [f"* {bench} on behavioural cells", ".param vdd=1.8"]
    lines += [f'.include "{cell}"' for cell in cells] + list(extra) + deck[1:]

    # The last definition of a parameter wins, so these come after the deck's own
    lines += [f".param {name}={value}" for name, value in parameters.items()] + [".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    print(f"running ngspice on {bench} with {parameters}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=240)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*failed!)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {bench}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    mode = "wake" if bench == "integrator_wake" else "steps"
    post = subprocess.run([sys.executable, "-m", "kelmo.integrator", mode], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)}, timeout=120)
    print(post.stdout)
    if post.returncode != 0:
        raise RuntimeError(f"post failed: {post.stderr}")
    return printed(post.stdout)


def hand_errors(folder, gain, rest, ratio=RATIO):
    """Step errors of a finite-gain integrator, from the inputs and references that the run applied."""
    data = integrator.read(folder / "integrator.dat")
    _, outputs, before, ideal = integrator.clock_steps(data, 0.9)
    forward = ratio / (1 + (1 + ratio) / gain)
    hold = (1 + 1 / gain) / (1 + (1 + ratio) / gain)
    held, steps = before - rest, []
    for update in ideal / RATIO:
        new = forward * update + hold * held
        steps.append(new - held)
        held = new
    return np.array(steps) - ideal, outputs, before


def row_limit(name, bound):
    rows = tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


# Finite gain: the step is (Cs/Ci) / (1 + (1 + Cs/Ci)/A) of the input, and the held charge leaks
@pytest.mark.parametrize("gain", [50, 100])
def test_integrator_steps_match_a_finite_gain_integrator(tmp_path, gain):
    rest = 0.7
    figures = run("integrator", tmp_path, dict(a=gain, vrest=rest, twake=0))
    errors, outputs, before = hand_errors(tmp_path, gain, rest)
    hand = np.max(np.abs(errors)) * 1e3
    print(f"A = {gain}: worst step error {figures['step_error_mv']:.3f} mV, hand {hand:.3f} mV")
    assert figures["step_error_mv"] == pytest.approx(hand, abs=0.05)

    # The leak alone: the output drifts toward the rest level by (1 - p) of its distance each clock
    hold = (1 + 1 / gain) / (1 + (1 + RATIO) / gain)
    final_hand = np.sum(errors) * 1e3
    print(f"A = {gain}: settled output error {figures['final_error_mv']:.3f} mV, hand {final_hand:.3f} mV, "
          f"leak {(1 - hold) * 100:.3f}% a clock")
    assert figures["final_error_mv"] == pytest.approx(final_hand, abs=0.1)


def test_integrator_bench_tells_a_gain_from_its_double_and_cs_from_ci(tmp_path):
    figures = run("integrator", tmp_path, dict(a=50, vrest=0.7, twake=0))
    readings = {}
    for label, gain, ratio in (("A", 50, RATIO), ("2A", 100, RATIO), ("Cs and Ci swapped", 50, 1 / RATIO)):
        errors, _, _ = hand_errors(tmp_path, gain, 0.7, ratio)
        readings[label] = np.max(np.abs(errors)) * 1e3
    print(f"A = 50 reads {figures['step_error_mv']:.3f} mV; hand " + ", ".join(f"{k} {v:.3f} mV" for k, v in readings.items()))
    assert figures["step_error_mv"] == pytest.approx(readings["A"], abs=0.05)
    assert abs(figures["step_error_mv"] - readings["2A"]) > 1.0
    assert abs(figures["step_error_mv"] - readings["Cs and Ci swapped"]) > 100


def test_integrator_bench_reads_an_ideal_integrator_as_exact(tmp_path):
    figures = run("integrator", tmp_path, dict(a=1e7, vrest=0.9, twake=0))
    print(f"ideal: gap {figures['gap_ns']} ns, lag {figures['lag_ns']} ns, step error {figures['step_error_mv']} mV")
    assert figures["step_error_mv"] < 0.01
    assert figures["residual_mv"] < 0.01
    assert figures["gap_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["lag_ns"] == pytest.approx(5.0, abs=0.05)


# Wake: the time runs to the first clock from which every step is right
# A gain of 1e4 keeps the step error near 0.06 mV, far inside the allowed error; with a gain of 1e6 the
# ideal loop of the behavioural OTA drove ngspice's time step to 1e-14 s in the idle wait before a late start
WAKE_GAIN = 1e4


@pytest.mark.parametrize("order", [(2e-6, 20e-6), (20e-6, 2e-6)])
def test_wake_reads_a_late_start_late(tmp_path, order):
    for number, delay in enumerate(order):
        folder = tmp_path / "shared"
        figures = run("integrator_wake", folder, dict(a=WAKE_GAIN, vrest=0.9, twake=0, tfirst=1e-6 + delay))
        expected = delay + 0.255e-6
        print(f"run {number}: clocks {delay * 1e6:.0f} us after the release, wake {figures['wake_us']:.3f} us, "
              f"hand {expected * 1e6:.3f} us")
        assert figures["wake_us"] == pytest.approx(expected * 1e6, abs=0.01)
        assert figures["wake_us"] >= delay * 1e6


def test_wake_waits_for_a_slow_otas_steps(tmp_path):
    # The OTA floats until 1.2 us after the release, so the steps of the first two clocks are wrong
    figures = run("integrator_wake", tmp_path, dict(a=WAKE_GAIN, vrest=0.9, twake=1.2e-6))
    print(f"wake of an OTA that starts 1.2 us late: {figures['wake_us']:.3f} us")
    assert figures["wake_us"] >= 1.2
    assert figures["wake_us"] == pytest.approx(1.755, abs=0.01)


# Clocks alone
def clock_deck(folder, cells, instance="xclocks en p1 p1b p1d p1db p2 p2b p2d p2db clocks"):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* clocks alone", ".param vdd=1.8", *[f'.include "{cell}"' for cell in cells],
             "ven en 0 pwl(0 0 1.2u 0 1.201u {vdd})", instance,
             "vout out 0 0", "vvin vin 0 0", "vvref vref 0 0", "vpd pd 0 0", ".option rshunt=1e12",
             ".control", "tran 0.1n 4u", "set wr_singlescale", "set wr_vecnames",
             "wrdata clocks.dat v(out) v(vin) v(vref) v(p1) v(p1d) v(p2) v(p2d) v(pd)", ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise RuntimeError(done.stdout[-2000:] + done.stderr[-2000:])
    return integrator.gaps(integrator.read(folder / "clocks.dat"), 0.9)


@pytest.mark.parametrize("stated", ["5n", "8n"])
def test_clock_generator_gap_is_the_stated_one(tmp_path, stated):
    gap, lag = clock_deck(tmp_path, [CLOCKS], f"xclocks en p1 p1b p1d p1db p2 p2b p2d p2db clocks gap={stated}")
    print(f"stated gap {stated}: measured {gap * 1e9:.3f} ns, lag {lag * 1e9:.3f} ns")
    assert gap * 1e9 == pytest.approx(float(stated[:-1]), abs=0.05)
    assert gap * 1e9 >= row_limit("clock_gap", "min")


def test_overlapping_phases_read_a_negative_gap_and_fail_the_row(tmp_path):
    gap, _ = clock_deck(tmp_path, [OVERLAP])
    print(f"overlapping phases: gap {gap * 1e9:.3f} ns")
    assert gap < 0
    assert gap * 1e9 < row_limit("clock_gap", "min")


# Measurements on made-up waveforms
def waveform(gaps_ns=(5, 5, 5, 5), period=500e-9, step=0.5e-9, outputs=None):
    """Phases with the given gaps after each delayed phase, and an output stepping at each clock."""
    count = len(gaps_ns) // 2
    time = np.arange(0, (count + 2) * period, step)
    p1 = np.ones_like(time) * 1.8
    p1d, p2, p2d = p1.copy(), np.zeros_like(time), np.zeros_like(time)
    out = np.full_like(time, 0.9)
    for clock in range(count):
        start = (clock + 1) * period
        gap_a, gap_b = gaps_ns[2 * clock] * 1e-9, gaps_ns[2 * clock + 1] * 1e-9
        off1, off1d = start, start + 5e-9
        on2, off2 = off1d + gap_a, start + 250e-9
        on1 = off2 + 5e-9 + gap_b
        p1[(time >= off1) & (time < on1)] = 0
        p1d[(time >= off1d) & (time < on1 + 5e-9)] = 0
        p2[(time >= on2) & (time < off2)] = 1.8
        p2d[(time >= on2 + 5e-9) & (time < off2 + 5e-9)] = 1.8
        if outputs is not None:
            out[time >= off2] = outputs[clock]
    names = integrator.COLUMNS
    columns = [time, out, np.full_like(time, 1.1), np.full_like(time, 0.5), p1, p1d, p2, p2d, np.zeros_like(time)]
    return dict(zip(names, columns))


@pytest.mark.parametrize("gaps_ns, least", [((5, 7, 5, 7), 5), ((7, 5, 7, 5), 5), ((9, 6, 3, 8), 3), ((8, 3, 6, 9), 3)])
def test_gap_takes_the_least_in_either_order(gaps_ns, least):
    gap, lag = integrator.gaps(waveform(gaps_ns), 0.9)
    print(f"gaps {gaps_ns} ns read {gap * 1e9:.2f} ns")
    assert gap * 1e9 == pytest.approx(least, abs=0.6)


def test_gap_of_overlapping_made_up_phases_is_negative():
    gap, _ = integrator.gaps(waveform((-4, 5, 5, 5)), 0.9)
    print(f"overlap of 4 ns reads {gap * 1e9:.2f} ns")
    assert gap * 1e9 == pytest.approx(-4, abs=0.6)


@pytest.mark.parametrize("errors_mv, worst", [((0.2, -0.9, 0.4), 0.9), ((-0.9, 0.2, 0.4), 0.9), ((0.4, 0.2, 1.3), 1.3)])
def test_step_error_takes_the_largest_in_either_order(errors_mv, worst):
    ideal = np.array([0.3, -0.1, 0.2])
    outputs = 0.9 + np.cumsum(ideal + np.array(errors_mv) * 1e-3)
    error = integrator.errors(outputs, 0.9, ideal)
    assert np.max(np.abs(error)) * 1e3 == pytest.approx(worst)


def test_residual_removes_a_gain_and_a_constant_but_not_a_square():
    ideal = np.linspace(-0.4, 0.4, 9)
    linear, _ = integrator.residual(0.01 * ideal + 0.002, ideal)
    square, _ = integrator.residual(0.01 * ideal + 0.002 + 0.004 * (ideal / 0.4) ** 2, ideal)
    print(f"residual of a linear error {linear * 1e3:.4f} mV, with a square added {square * 1e3:.4f} mV")
    assert linear < 1e-9
    assert 1e-3 < square < 4e-3
    with pytest.raises(integrator.BenchError):
        integrator.residual(np.zeros(4), np.array([0.1, 0.1, -0.1, -0.1]))


@pytest.mark.parametrize("margin, expected_clock", [(0.0, 1), (1e-7, 3)])
def test_wake_time_just_past_the_allowed_error(margin, expected_clock):
    allowed = 2e-3
    error = np.array([5e-3, allowed, allowed + margin, 1e-4])
    ends = np.array([1.0, 1.5, 2.0, 2.5]) * 1e-6
    wake = integrator.wake_time(ends, error, allowed, 0.5e-6, 9e-6)
    print(f"errors {error * 1e3} mV against {allowed * 1e3} mV: wake {wake * 1e6:.2f} us")
    assert wake == pytest.approx(ends[expected_clock] - 0.5e-6)


def test_wake_time_of_a_last_step_over_reads_the_whole_run():
    error = np.array([1e-4, 1e-4, 5e-3])
    assert integrator.wake_time(np.array([1, 2, 3]) * 1e-6, error, 2e-3, 0.5e-6, 9e-6) == pytest.approx(8.5e-6)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(integrator.BenchError):
        integrator.read(tmp_path / "absent.dat")
    names = " ".join(integrator.COLUMNS)
    (tmp_path / "garbled.dat").write_text(f"{names}\n" + " ".join(["0"] * 9) + "\n" + " ".join(["1e-9"] * 8) + " x\n")
    with pytest.raises(integrator.BenchError):
        integrator.read(tmp_path / "garbled.dat")
    (tmp_path / "short.dat").write_text("time v(out)\n0 0.9\n1e-9 0.9\n")
    with pytest.raises(integrator.BenchError):
        integrator.read(tmp_path / "short.dat")
    done = subprocess.run([sys.executable, "-m", "kelmo.integrator", "steps"], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    print(done.stderr.strip())
    assert done.returncode != 0


def test_clocks_that_never_ran_fail():
    data = waveform((5, 5))
    data["v(p2)"] = np.zeros_like(data["time"])
    with pytest.raises(integrator.BenchError):
        integrator.clock_steps(data, 0.9)
