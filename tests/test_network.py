"""Small-signal network against ngspice and hand figures."""

import math
import re
import subprocess

import numpy as np
import pytest

from kelmo.devices import ModelError
from kelmo.network import Network, loop_figures

GROUNDS = ("vss", "vdd")
FREE = ("m", "t", "a", "rc", "out")


def two_stage(cm):
    """A Miller OTA half circuit as (kind, nodes, values) rows, with transcapacitances scaled from cm."""
    return [
        ("g", "t", "vss", 5e-5),
        ("gm", "m", "t", "in", "t", 2e-4, cm),
        ("gm", "vdd", "m", "vdd", "m", 1.5e-4, 0.0),
        ("c", "m", "vss", 40e-15),
        ("gm", "vdd", "a", "vdd", "m", 1.5e-4, cm / 2),
        ("g", "a", "vss", 2e-6),
        ("c", "a", "in", 5e-15),
        ("gm", "out", "vss", "a", "vss", 1e-3, 2.5 * cm),
        ("g", "out", "vss", 1e-5),
        ("c", "out", "vss", 1e-12),
        ("r", "a", "rc", 2e3),
        ("c", "rc", "out", 0.5e-12),
    ]


def network_of(rows):
    network = Network(grounds=GROUNDS, driven="in")
    for kind, *rest in rows:
        if kind == "g":
            network.conductance(*rest)
        elif kind == "r":
            network.conductance(rest[0], rest[1], 1 / rest[2])
        elif kind == "c":
            network.capacitance(*rest)
        else:
            network.transconductance(*rest)
    return network


def netlist_of(rows):
    """The same circuit as an ngspice deck that writes the free nodes over an ac sweep."""
    def node(name):
        return "0" if name in GROUNDS else name

    lines = ["* two-stage network", "Vin in 0 dc 0 ac 1"]
    for k, (kind, *rest) in enumerate(rows):
        first, second = node(rest[0]), node(rest[1])
        if kind == "g":
            lines.append(f"G{k} {first} {second} {first} {second} {rest[2]!r}")
        elif kind in ("r", "c"):
            lines.append(f"{kind.upper()}{k} {first} {second} {rest[2]!r}")
        else:
            positive, negative = node(rest[2]), node(rest[3])
            gm, cm = rest[4:]
            lines.append(f"G{k} {first} {second} {positive} {negative} {gm!r}")
            if cm:
                # Copy the control voltage onto x, so that I(V) = s cm v(positive, negative) and F adds -I(V)
                lines += [f"E{k} x{k} 0 {positive} {negative} 1", f"V{k} x{k} y{k} 0", f"C{k}x y{k} 0 {cm!r}",
                          f"F{k} {first} {second} V{k} -1"]
    lines += [".control", "set wr_singlescale", "ac dec 3 1e3 1e10",
              f"wrdata nodes.txt {' '.join(f'v({name})' for name in FREE)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    """Frequencies and each free node's complex voltage from one single-thread ngspice run in folder."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=15\n")
    (folder / "network.sp").write_text(deck)
    print(f"running ngspice on {folder / 'network.sp'}")
    done = subprocess.run(["ngspice", "-b", "network.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not re.search(r"(?m)^Error", done.stdout + done.stderr), done.stdout + done.stderr
    table = np.loadtxt(folder / "nodes.txt", ndmin=2)
    voltages = {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(FREE)}
    return table[:, 0], voltages


@pytest.mark.parametrize("cm", [0.0, 20e-15])
def test_two_stage_matches_ngspice(tmp_path, cm):
    frequencies, expected = run_ngspice(tmp_path, netlist_of(two_stage(cm)))
    solved = network_of(two_stage(cm)).solve(frequencies)
    assert sorted(solved) == sorted(FREE)

    # Compare every node at every frequency
    worst = 0.0
    for name in FREE:
        error = np.abs(solved[name] - expected[name]) / np.abs(expected[name])
        worst = max(worst, float(error.max()))
    print(f"cm {cm:g} F: {len(frequencies)} frequencies from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
          f"worst relative difference {worst:.2e}")
    assert worst < 1e-6


def test_transcapacitance_moves_the_output_phase(tmp_path):
    frequencies, expected = run_ngspice(tmp_path, netlist_of(two_stage(20e-15)))
    with_cm = network_of(two_stage(20e-15)).solve(frequencies)["out"]
    without_cm = network_of(two_stage(0.0)).solve(frequencies)["out"]

    # Read the phases at the top frequency
    shift = math.degrees(abs(np.angle(with_cm[-1] / without_cm[-1])))
    error = math.degrees(abs(np.angle(with_cm[-1] / expected["out"][-1])))
    print(f"out at {frequencies[-1]:g} Hz: cm moves the phase by {shift:.3f} deg, "
          f"solver and ngspice differ by {error:.2e} deg")
    assert shift > 1.0
    assert error < 1e-4


def single_pole(gm, g, capacitance):
    network = Network(grounds=("vss",), driven="in")
    network.transconductance("out", "vss", "in", "vss", gm)
    network.conductance("out", "vss", g)
    network.capacitance("out", "vss", capacitance)
    return network


def test_single_pole_loop_figures():
    gm, g, capacitance = 1e-3, 1e-6, 1e-12
    network = single_pole(gm, g, capacitance)

    # Work out T = gm / (g + s C) by hand
    # v(out) = -gm / (g + s C), so the loop gain is T = -v(out) = A / (1 + j f / fp)
    # with A = gm / g = 1000 and fp = g / (2 pi C) = 159.2 kHz.
    # |T| = 1 at f = fp sqrt(A^2 - 1) = 159.2 MHz, where the margin is 180 - atan(sqrt(A^2 - 1)) = 90.057 deg.
    gain = gm / g
    pole = g / (2 * math.pi * capacitance)
    gain_db = 20 * math.log10(gain) - 10 * math.log10(1 + (10 / pole) ** 2)
    crossover = pole * math.sqrt(gain ** 2 - 1)
    margin = 180 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1)))

    loop = loop_figures(lambda frequencies: -network.solve(frequencies)["out"])
    print(f"single pole: {loop.gain_db:.4f} dB, {loop.ugb_hz:.6g} Hz, {loop.pm_deg:.4f} deg, "
          f"hand {gain_db:.4f} dB, {crossover:.6g} Hz, {margin:.4f} deg")
    assert loop.gain_db == pytest.approx(gain_db, abs=0.01)
    assert loop.ugb_hz == pytest.approx(crossover, rel=1e-3)
    assert loop.pm_deg == pytest.approx(margin, abs=0.01)


def test_two_pole_margin_reads_negative():
    # Cascade two stages, the second with a transcapacitance
    # T = v(out) = gm1 (gm2 - s cm2) / ((g1 + s C1) (g2 + s C2)), gain 100 x 100, poles at 1 kHz and 1 MHz,
    # and a right-half-plane zero at gm2 / (2 pi cm2) = 3 MHz. Near 4 MHz the phase passes -180 deg, so the
    # margin 180 - atan(f/p1) - atan(f/p2) - atan(f/z) is about -40 deg, which a wrapped phase would give as +320.
    gm1, g1, gm2, g2 = 1e-4, 1e-6, 1e-3, 1e-5
    first, second, zero = 1e3, 1e6, 3e6
    network = Network(grounds=("vss",), driven="in")
    network.transconductance("a", "vss", "in", "vss", gm1)
    network.conductance("a", "vss", g1)
    network.capacitance("a", "vss", g1 / (2 * math.pi * first))
    network.transconductance("out", "vss", "a", "vss", gm2, gm2 / (2 * math.pi * zero))
    network.conductance("out", "vss", g2)
    network.capacitance("out", "vss", g2 / (2 * math.pi * second))

    loop = loop_figures(lambda frequencies: network.solve(frequencies)["out"])
    f = loop.ugb_hz
    magnitude = 1e4 * math.sqrt(1 + (f / zero) ** 2) / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    margin = 180 - sum(math.degrees(math.atan(f / corner)) for corner in (first, second, zero))
    print(f"two poles and a right-half-plane zero: crossover {f:.6g} Hz where hand |T| is {magnitude:.8f}, "
          f"margin {loop.pm_deg:.4f} deg, hand {margin:.4f} deg")
    assert loop.gain_db == pytest.approx(80.0, abs=0.01)
    assert magnitude == pytest.approx(1.0, rel=1e-6)
    assert loop.pm_deg == pytest.approx(margin, abs=0.01)
    assert loop.pm_deg < -30


def floating_pair(network):
    network.conductance("x", "y", 1e-4)


def floating_pair_with_capacitor(network):
    network.conductance("x", "y", 1e-4)
    network.capacitance("x", "y", 0.3e-12)


def floating_gate(network):
    network.transconductance("out", "vss", "x", "vss", 1e-3)


def floating_triangle(network):
    network.conductance("x", "y", 1 / 3)
    network.conductance("y", "z", 1 / 7)
    network.conductance("z", "x", 1 / 11)
    network.transconductance("x", "z", "in", "vss", 1e-3)


@pytest.mark.parametrize("island", [
    floating_pair,
    floating_gate,
    floating_pair_with_capacitor,
    floating_triangle,
])
def test_node_without_ground_path_is_refused(island):
    network = single_pole(1e-3, 1e-6, 1e-12)
    island(network)
    print(f"solving a network with {island.__name__.replace('_', ' ')}")
    with pytest.raises(ModelError, match="singular"):
        network.solve([1e3, 1e6])


@pytest.mark.parametrize("gain, message", [
    (lambda f: 0.5 / (1 + 1j * f / 1e3), "never crosses 1"),
    (lambda f: np.full(np.shape(f), 10.0 + 0j), "stays above 1"),
])
def test_loop_figures_refuses_a_loop_without_crossover(gain, message):
    print(f"loop figures of a gain that {message}")
    with pytest.raises(ModelError, match=message):
        loop_figures(gain)


@pytest.mark.parametrize("source, sink", [("x", "y"), ("y", "x")])
def test_transconductance_direction(source, sink):
    gm, cm, gx, gy, frequency = 1e-3, 30e-15, 1e-5, 4e-5, 1e9
    current = gm - 2j * math.pi * frequency * cm

    def solved(source, sink, positive="in", negative="vss"):
        network = Network(grounds=("vss",), driven="in")
        network.conductance("x", "vss", gx)
        network.conductance("y", "vss", gy)
        network.transconductance(source, sink, positive, negative, gm, cm)
        return network.solve([frequency])

    # Take the current out of source and into sink
    forward = solved(source, sink)
    conductances = {"x": gx, "y": gy}
    print(f"transconductance from {source} into {sink}: v({source}) {forward[source][0]:.6g}, "
          f"v({sink}) {forward[sink][0]:.6g}")
    assert forward[source][0] == pytest.approx(-current / conductances[source], rel=1e-12)
    assert forward[sink][0] == pytest.approx(current / conductances[sink], rel=1e-12)

    # Exchange source and sink, then the control terminals
    for name, exchanged in (("sink and source", solved(sink, source)),
                            ("control", solved(source, sink, "vss", "in"))):
        print(f"exchanged {name}: v(x) {exchanged['x'][0]:.6g}, v(y) {exchanged['y'][0]:.6g}")
        for node in ("x", "y"):
            assert exchanged[node][0] == pytest.approx(-forward[node][0], rel=1e-12)
