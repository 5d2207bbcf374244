"""Thesis op-amp benches on behavioural op-amps of known figures."""

import importlib.util
import math

import numpy
import pytest

from spice import ROOT

SCRIPT = ROOT / "examples" / "thesis_0p8um" / "simulate.py"
specification = importlib.util.spec_from_file_location("thesis_simulate", SCRIPT)
simulate_module = importlib.util.module_from_spec(specification)
specification.loader.exec_module(simulate_module)
simulate = simulate_module.simulate

CASES = ROOT / "tests" / "cases"
CARDS = CASES / "thesis_square_law.lib"
VDD = 5.0
VCM = 2.5
CL = 3.5e-12

# Square-law card of the behavioural M6
VTO = 0.7
KP = 100e-6

# Two-stage op-amp whose loop is unstable with Rc = 1 Ohm and stable with Rc = 1/gm6
SQUARE_LAW = dict(gm1=200e-6, r1=5e6, c1=0.2e-12, cc=1e-12, r2=100e3, i7=50e-6, w6=2e-6, l6=1e-6, rc=1, rdd=50e3)


def run(variant, folder, case, benches, parameters):
    return simulate(variant, folder, CASES / case, CARDS, benches, parameters)


# Hand side

def quiescent(p):
    """Output voltage and gm6 of the square-law op-amp held at VCM by the DC path."""
    beta = KP * p["w6"] / p["l6"]
    vout = VCM
    for _ in range(100):
        current = p["i7"] - vout / p["r2"]
        gate = VTO + math.sqrt(2 * current / beta)
        vout = VCM + gate / (p["gm1"] * p["r1"])
    return vout, math.sqrt(2 * beta * current)


def differential_gain(p, rc, frequencies):
    """v(3)/(v(2) - v(1)) from the nodal equations of nodes 6, 9 and 7."""
    gm6 = quiescent(p)[1]
    gains = []
    for s in 2j * math.pi * numpy.asarray(frequencies):
        admittance = numpy.array([
            [1 / p["r1"] + s * p["c1"] + 1 / rc, -1 / rc, 0],
            [-1 / rc, 1 / rc + s * p["cc"], -s * p["cc"]],
            [gm6, -s * p["cc"], s * p["cc"] + 1 / p["r2"] + s * CL],
        ])
        gains.append(numpy.linalg.solve(admittance, [-p["gm1"], 0, 0])[2])
    return numpy.array(gains)


def hand_open_loop(p, rc):
    """Gain at 1 Hz, unity-gain frequency and signed margin, the phase unwrapped from 1 Hz."""
    frequencies = numpy.logspace(0, 10, 20001)
    gains = differential_gain(p, rc, frequencies)
    magnitude = numpy.abs(gains)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gains)))
    crossing = numpy.argmax(magnitude < 1)
    share = math.log(magnitude[crossing - 1]) / math.log(magnitude[crossing - 1] / magnitude[crossing])
    ugb = frequencies[crossing - 1] * (frequencies[crossing] / frequencies[crossing - 1]) ** share
    margin = 180 + phase[crossing - 1] + share * (phase[crossing] - phase[crossing - 1])
    return 20 * math.log10(magnitude[0]), ugb / 1e6, margin


# Open-loop bench

@pytest.mark.parametrize("variant, rc, sign", [("as_written", SQUARE_LAW["rc"], -1), ("rc_gm6", None, 1)])
def test_open_loop_reads_gain_crossing_and_signed_margin(tmp_path, variant, rc, sign):
    vout, gm6 = quiescent(SQUARE_LAW)
    rc = rc or 1 / gm6
    gain, ugb, margin = hand_open_loop(SQUARE_LAW, rc)
    assert math.copysign(1, margin) == sign
    figures = run(variant, tmp_path, "thesis_square_law.spice", ("open_loop",), SQUARE_LAW)
    print(f"{variant}: bench {figures['gain_db']:.3f} dB, {figures['ugb_mhz']:.3f} MHz, {figures['pm_deg']:.2f} deg;"
          f" hand {gain:.3f} dB, {ugb:.3f} MHz, {margin:.2f} deg")
    assert figures["rc_ohm"] == pytest.approx(rc, rel=1e-6)
    assert figures["gain_db"] == pytest.approx(gain, abs=0.01)
    assert figures["ugb_mhz"] == pytest.approx(ugb, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_open_loop_reads_the_quiescent_point(tmp_path):
    vout, gm6 = quiescent(SQUARE_LAW)
    idd = SQUARE_LAW["i7"] + VDD / SQUARE_LAW["rdd"]
    figures = run("as_written", tmp_path, "thesis_square_law.spice", ("open_loop",), SQUARE_LAW)
    print(f"bench {figures['vout_v']:.6f} V, {figures['idd_ua']:.3f} uA, {figures['gm6_ms']:.6f} mS;"
          f" hand {vout:.6f} V, {idd * 1e6:.3f} uA, {gm6 * 1e3:.6f} mS")
    assert figures["vout_v"] == pytest.approx(vout, abs=1e-6)
    assert figures["idd_ua"] == pytest.approx(idd * 1e6, rel=1e-6)
    assert figures["gm6_ms"] == pytest.approx(gm6 * 1e3, rel=1e-5)


def test_open_loop_sets_rc_on_the_thesis_netlist(tmp_path):
    as_written = simulate("as_written", tmp_path, benches=("open_loop",))
    nulled = simulate("rc_gm6", tmp_path, benches=("open_loop",))
    print(f"thesis netlist: Rc {as_written['rc_ohm']:g} and {nulled['rc_ohm']:g} Ohm, gm6 {nulled['gm6_ms']:g} mS")
    assert as_written["rc_ohm"] == pytest.approx(500e3, rel=1e-9)
    assert nulled["rc_ohm"] == pytest.approx(1e3 / nulled["gm6_ms"], rel=1e-6)
    assert nulled["gm6_ms"] == pytest.approx(as_written["gm6_ms"], rel=1e-9)


# Rejection bench

def test_rejection_reads_each_ratio(tmp_path):
    # Rejections of 70, 86 and 77 dB, unequal so that a swapped source shows
    gm1 = 100e-6
    parameters = dict(gm1=gm1, r1=10e6, c1=1e-12, a2=10, gcm=gm1 * 10 ** (-70 / 20), gdd=gm1 * 10 ** (-86 / 20),
                      gss=gm1 * 10 ** (-77 / 20))
    pole = abs(1 + 2j * math.pi * parameters["r1"] * parameters["c1"])
    stage = parameters["r1"] * parameters["a2"] / pole

    # Drive node 2 alone, which puts half the drive on the common mode
    differential = (gm1 + parameters["gcm"] / 2) * stage
    hand = {
        "cm_gain_db": 20 * math.log10(parameters["gcm"] * stage),
        "vdd_gain_db": 20 * math.log10(parameters["gdd"] * stage),
        "vss_gain_db": 20 * math.log10(parameters["gss"] * stage),
        "cmrr_db": 20 * math.log10(differential / (parameters["gcm"] * stage)),
        "psrr_db": 20 * math.log10(differential / (parameters["gdd"] * stage)),
        "psrr_vss_db": 20 * math.log10(differential / (parameters["gss"] * stage)),
    }
    figures = run("as_written", tmp_path, "thesis_rejection.spice", ("rejection",), parameters)
    for name, value in hand.items():
        print(f"{name}: bench {figures[name]:.4f}, hand {value:.4f}")
        assert figures[name] == pytest.approx(value, abs=1e-3), name


# Slew bench

@pytest.mark.parametrize("up, down", [(100e-6, 40e-6), (40e-6, 100e-6)])
def test_slew_reads_each_edge(tmp_path, up, down):
    parameters = dict(iup=up, idown=down, cc=1e-12, gm=10e-3, r1=1e9)
    figures = run("as_written", tmp_path, "thesis_slewing.spice", ("slew",), parameters)
    rise, fall = up / parameters["cc"] / 1e6, down / parameters["cc"] / 1e6
    print(f"bench {figures['sr_rise_vus']:.3f} and {figures['sr_fall_vus']:.3f} V/us, hand {rise:.3f} and {fall:.3f}")
    assert figures["sr_rise_vus"] == pytest.approx(rise, rel=0.002)
    assert figures["sr_fall_vus"] == pytest.approx(fall, rel=0.002)


# Range benches, each edge far from VCM in one case and near it in the other

@pytest.mark.parametrize("low, high", [(0.6, 3.3), (1.7, 4.4)])
def test_input_range_reads_both_edges(tmp_path, low, high):
    parameters = dict(low=low, high=high, gain=1e4)
    figures = run("as_written", tmp_path, "thesis_input_clamp.spice", ("input_range",), parameters)
    print(f"bench {figures['icmr_low_v']:.4f} to {figures['icmr_high_v']:.4f} V, hand {low} to {high} V")

    # Hold each edge to 3 mV, three steps of the sweep
    assert figures["icmr_low_v"] == pytest.approx(low, abs=3e-3)
    assert figures["icmr_high_v"] == pytest.approx(high, abs=3e-3)


@pytest.mark.parametrize("low, high", [(0.3, 3.5), (1.5, 4.7)])
def test_output_swing_reads_both_edges(tmp_path, low, high):
    parameters = dict(low=low, high=high, gain=1e5)
    figures = run("as_written", tmp_path, "thesis_output_clamp.spice", ("output_swing",), parameters)
    print(f"bench {figures['swing_low_v']:.4f} to {figures['swing_high_v']:.4f} V, hand {low} to {high} V")

    # Hold each edge to 3 mV, three steps of the output
    assert figures["swing_low_v"] == pytest.approx(low, abs=3e-3)
    assert figures["swing_high_v"] == pytest.approx(high, abs=3e-3)


# Failures

def test_a_failed_ngspice_run_raises(tmp_path):
    with pytest.raises(simulate_module.SimulationError, match="ngspice failed"):
        simulate("as_written", tmp_path, cards=tmp_path / "nokit.lib", benches=("open_loop",))


def test_a_failed_measurement_raises(tmp_path):
    # The inputs track below 0 V, so the low edge is not in the sweep
    parameters = dict(low=-1.0, high=4.0, gain=1e4)
    with pytest.raises(simulate_module.SimulationError, match="ngspice failed"):
        run("as_written", tmp_path, "thesis_input_clamp.spice", ("input_range",), parameters)


def test_a_missing_figure_raises(tmp_path, monkeypatch):
    monkeypatch.setitem(simulate_module.FIGURES, "slew", ("sr_rise_vus", "sr_fall_vus", "sr_mean_vus"))
    parameters = dict(iup=100e-6, idown=40e-6, cc=1e-12, gm=10e-3, r1=1e9)
    with pytest.raises(simulate_module.SimulationError, match="sr_mean_vus was not printed"):
        run("as_written", tmp_path, "thesis_slewing.spice", ("slew",), parameters)


@pytest.mark.parametrize("text, message", [
    ("gain_db = 9.1e+01x\n", "is not a number"),
    ("gain_db = nan\n", "is not finite"),
    ("gain_db\n", "was not printed"),
])
def test_an_unparsed_value_raises(text, message):
    with pytest.raises(simulate_module.SimulationError, match=message):
        simulate_module.parse(text, ("gain_db",))


def test_the_last_printed_value_is_taken():
    text = "gain_db             =  9.073444e+01\ngain_db = 9.0734440000e+01\n"
    assert simulate_module.parse(text, ("gain_db",)) == {"gain_db": 90.73444}


def test_the_command_line_exits_non_zero_on_a_failed_run(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate_module, "CARDS", tmp_path / "nokit.lib")
    monkeypatch.setattr("sys.argv", ["simulate.py", "--out", str(tmp_path)])
    assert simulate_module.main() == 1
