"""Swing bench and its post on behavioural OTAs whose gain falls off at known outputs."""

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from kelmo import swing
from spice import ROOT, run_bench

CELL = ROOT / "tests" / "cases" / "swing_ota.spice"
VMID = 0.9
GRID = 0.010


def ota(a0=1e4, knee_low=0.5, knee_high=0.5, center=VMID, vos=0):
    return dict(a0=a0, knee_low=knee_low, knee_high=knee_high, center=center, vos=vos)


def hand_range(a0, knee_low, knee_high):
    """Edges of 60 dB, where a0 (1 - ((out - VMID)/knee)^2) = 1000."""
    reach = math.sqrt(1 - 1000 / a0)
    return VMID - knee_low * reach, VMID + knee_high * reach


def post(folder):
    """Run the post in the project's root on a run folder, as signoff does, and return its exit code, output and figures."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, "-m", "kelmo.swing"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    output = done.stdout + done.stderr
    print(output, end="")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, output, figures


def run_swing(folder, parameters):
    folder.mkdir(exist_ok=True)
    run_bench("swing", CELL, folder, parameters)
    code, output, figures = post(folder)
    assert code == 0, output
    assert set(figures) == {"swing_low_v", "swing_high_v", "gain_mid_db"}
    return output, figures


def assert_edges(figures, low, high):
    # Each printed edge is the last point of the 10 mV grid inside the hand edge
    print(f"range {figures['swing_low_v']:.3f} to {figures['swing_high_v']:.3f} V, hand {low:.4f} to {high:.4f} V")
    assert low - 0.001 <= figures["swing_low_v"] < low + GRID
    assert high - GRID < figures["swing_high_v"] <= high + 0.001


@pytest.mark.parametrize("knee_low, knee_high", [(0.5, 0.35), (0.35, 0.5)])
def test_swing_reads_each_knee(tmp_path, knee_low, knee_high):
    _, figures = run_swing(tmp_path, ota(knee_low=knee_low, knee_high=knee_high))
    assert_edges(figures, *hand_range(1e4, knee_low, knee_high))
    assert figures["gain_mid_db"] == pytest.approx(80.0, abs=0.01)


def test_doubled_gain_widens_the_range_by_the_hand_amount(tmp_path):
    readings = []
    for a0 in (2000, 4000):
        _, figures = run_swing(tmp_path / str(a0), ota(a0=a0, knee_low=0.5, knee_high=0.4))
        assert_edges(figures, *hand_range(a0, 0.5, 0.4))
        readings.append(figures)
    (low_2k, high_2k), (low_4k, high_4k) = hand_range(2000, 0.5, 0.4), hand_range(4000, 0.5, 0.4)
    moved_low = readings[0]["swing_low_v"] - readings[1]["swing_low_v"]
    moved_high = readings[1]["swing_high_v"] - readings[0]["swing_high_v"]
    print(f"doubling a0 moves the edges by {moved_low * 1e3:.0f} and {moved_high * 1e3:.0f} mV, "
          f"hand {(low_2k - low_4k) * 1e3:.1f} and {(high_4k - high_2k) * 1e3:.1f} mV")
    assert moved_low == pytest.approx(low_2k - low_4k, abs=GRID)
    assert moved_high == pytest.approx(high_4k - high_2k, abs=GRID)
    assert readings[1]["gain_mid_db"] - readings[0]["gain_mid_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_gain_just_over_60_db_holds_a_narrow_range(tmp_path):
    _, figures = run_swing(tmp_path, ota(a0=1010, knee_low=0.55, knee_high=0.55))
    assert_edges(figures, *hand_range(1010, 0.55, 0.55))
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(1010), abs=0.01)


def test_gain_just_under_60_db_prints_a_failing_range(tmp_path):
    output, figures = run_swing(tmp_path, ota(a0=990))
    assert (figures["swing_low_v"], figures["swing_high_v"]) == (1.6, 0.2)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(990), abs=0.01)
    assert "under 1000" in output


def test_gain_over_the_whole_sweep_prints_its_ends(tmp_path):
    output, figures = run_swing(tmp_path, ota(knee_low=5, knee_high=5))
    assert (figures["swing_low_v"], figures["swing_high_v"]) == (0.2, 1.6)
    assert output.count("holds to the end of the sweep") == 2


def test_output_out_of_reach_of_vmid_prints_a_failing_range(tmp_path):
    # The output can rise no further than 0.5 + 0.3 V
    output, figures = run_swing(tmp_path, ota(center=0.5, knee_low=0.3, knee_high=0.3))
    assert (figures["swing_low_v"], figures["swing_high_v"]) == (1.6, 0.2)
    assert "did not reach VMID" in output


@pytest.mark.parametrize("vos, holds", [(45e-3, True), (55e-3, False)])
def test_servo_reaches_vmid_up_to_an_offset_of_50_mv(tmp_path, vos, holds):
    # The servo leaves the output vos/10 under its target, and a point counts within 5 mV
    output, figures = run_swing(tmp_path, ota(vos=vos))
    if holds:
        assert figures["swing_low_v"] < VMID < figures["swing_high_v"]
        assert figures["gain_mid_db"] == pytest.approx(80.0, abs=0.01)
    else:
        assert (figures["swing_low_v"], figures["swing_high_v"]) == (1.6, 0.2)
        assert "did not reach VMID" in output


def test_inverted_ota_runs_to_a_rail_and_prints_a_failing_range(tmp_path):
    # The servo's feedback turns positive and drives the output to center + knee_high
    output, figures = run_swing(tmp_path, ota(a0=-1e4))
    assert (figures["swing_low_v"], figures["swing_high_v"]) == (1.6, 0.2)
    assert figures["gain_mid_db"] == -200
    assert "did not reach VMID" in output


def test_falling_input_at_vmid_prints_a_failing_range():
    # Output on target while the differential input falls, at -1000 V/V
    target = np.linspace(0.2, 1.6, 141)
    result = swing.swing(target, target.copy(), -(target - VMID) / 1000)
    print(result)
    assert (result.low, result.high, result.gain_mid_db) == (1.6, 0.2, -200)
    assert "does not rise" in result.notes[0]


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """The text of one good sweep, to spoil."""
    folder = tmp_path_factory.mktemp("swing")
    run_swing(folder, ota())
    return (folder / "swing.dat").read_text()


def spoil_line(text, number, line):
    lines = text.split("\n")
    lines[number] = line
    return "\n".join(lines)


SPOILED = {
    "garbled": lambda text: spoil_line(text, 50, " 6.9000000000e-01  6.9000000021e-01 -2.1O75e-05"),
    "empty line": lambda text: spoil_line(text, 50, ""),
    "short row": lambda text: spoil_line(text, 50, " 6.9000000000e-01  6.9000000021e-01"),
    "no header": lambda text: text.split("\n", 1)[1],
    "short sweep": lambda text: "\n".join(text.split("\n")[:-12]) + "\n",
    "late start": lambda text: "\n".join(text.split("\n")[:1] + text.split("\n")[12:]),
    "wide steps": lambda text: "\n".join(text.split("\n")[:1] + text.split("\n")[1::2]) + "\n",
    "empty file": lambda text: "",
}


def test_post_reads_the_unspoiled_sweep(tmp_path, sweep):
    (tmp_path / "swing.dat").write_text(sweep)
    code, _, figures = post(tmp_path)
    assert code == 0 and figures["swing_low_v"] < figures["swing_high_v"]


@pytest.mark.parametrize("spoil", SPOILED)
def test_post_fails_on_a_spoiled_sweep(tmp_path, sweep, spoil):
    (tmp_path / "swing.dat").write_text(SPOILED[spoil](sweep))
    code, output, figures = post(tmp_path)
    assert code != 0 and not figures and "swing:" in output


def test_post_fails_without_its_file(tmp_path):
    code, output, figures = post(tmp_path)
    assert code != 0 and not figures and "no sweep data" in output


def test_post_fails_without_its_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "kelmo.swing"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    print(done.stderr, end="")
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr and not done.stdout


def test_least_gain_is_the_specifications(tmp_path):
    assert swing.least_gain() == pytest.approx(1000.0)
    other = tmp_path / "limits.toml"
    other.write_text('[[spec]]\nname = "dc_gain"\nfigure = "loop.gain_db"\nmin = 66\n')
    assert swing.least_gain(other) == pytest.approx(10 ** 3.3)
    other.write_text('[[spec]]\nname = "ugb"\nfigure = "loop.ugb_mhz"\nmin = 15\n')
    with pytest.raises(SystemExit):
        swing.least_gain(other)
    other.write_text('[[spec]]\nname = "dc_gain"\nfigure = "loop.gain_db"\nmin = "sixty"\n')
    with pytest.raises(SystemExit):
        swing.least_gain(other)
