"""Amplifier descriptions and the predict command."""

import math
import re

import pytest

from kelmo import amplifier, cli, thesis
from kelmo.devices import Level1, ModelError, OperatingPoint
from spice import ROOT

CASES = ROOT / "tests" / "cases"
CASE = CASES / "amplifier_level1.toml"
CARDS = CASES / "level1_cards.lib"


@pytest.fixture(scope="module")
def model():
    return Level1.load(CARDS)


def figures_of(circuit, model):
    return {figure.name: figure.value for figure in thesis.predict(circuit, model, "nominal")}


def with_rc(circuit, rc):
    fields = {key: getattr(circuit, key) for key in circuit.__dataclass_fields__}
    return amplifier.Amplifier(**(fields | {"rc": rc}))


def test_reads_the_case():
    circuit = amplifier.load(CASE)
    assert circuit.vcm_range == (0.8, 1.2)
    assert circuit.rc is None
    assert circuit.devices["m6"].w == pytest.approx(60e-6)
    # Junctions from Ls = 0.5 um (eq 11): area 0.5 x 60 = 30 um2, perimeter 2 x 0.5 + 60 = 61 um
    assert circuit.devices["m6"].junction.drain_area == pytest.approx(30e-12)
    assert circuit.devices["m6"].junction.source_perimeter == pytest.approx(61e-6)


@pytest.mark.parametrize("change, message", [
    (("vss = 0.0", "vss = 4.0"), "must be above vss"),
    (("vcm = 1.0", "vcm = 1.3"), "outside its range"),
    (("swing = [0.4, 2.9]", "swing = [0.4, 3.4]"), "runs past the supplies"),
    (("swing = [0.4, 2.9]", "swing = [2.9, 0.4]"), "runs downward"),
    (("swing = [0.4, 2.9]", "swing = 0.4"), r"must be \[lowest, highest\]"),
    (("rc = \"1/gm6\"", "rc = \"gm6\""), "the only word it takes"),
    (("rc = \"1/gm6\"", "rc = \"1/gm6\"\nrc_ohm = 500.0"), "either rc_ohm or rc"),
    (("rc = \"1/gm6\"", ""), "either rc_ohm or rc"),
    (("ibias_ua = 10.0", "ibias_ua = 0.0"), "must be above zero"),
    (("cc_pf = 2.0", "cc_pf = \"2\""), "is not a number"),
    (("[area]\n", "[surface]\n"), "unknown key surface"),
    (("factor = 4.0", ""), r"\[area\]: missing factor"),
    (("[device.m2]\nmodel = \"pch\"\nw = 40.0", "[device.m2]\nmodel = \"pch\"\nw = 41.0"), r"m1 and m2 must be identical \(eq 20\)"),
    (("[device.m4]\nmodel = \"nch\"\nw = 10.0\nl = 2.0", "[device.m4]\nmodel = \"nch\"\nw = 10.0\nl = 2.5"), "m3 and m4 must be identical"),
    (("[device.m8]\nmodel = \"pch\"\nw = 10.0\nl = 1.0", ""), "missing device m8"),
    (("[device.m7]\nmodel = \"pch\"\nw = 60.0\nl = 1.0", "[device.m7]\nmodel = \"pch\"\nw = 60.0"), r"\[device.m7\]: missing l"),
    (("[device.m7]\nmodel = \"pch\"", "[device.m7]\nmodel = \"pch\"\nad = 30.0"), "give all of ad, as, pd and ps"),
    (("diffusion_um = 0.5\n", ""), "no diffusion_um"),
    (("name = \"level1_ota\"", "name = \"level1 ota\""), "must be a name"),
])
def test_bad_descriptions_fail(change, message):
    text = CASE.read_text()
    assert change[0] in text
    with pytest.raises(amplifier.AmplifierError, match=message):
        amplifier.parse(text.replace(*change, 1), "case")


def test_garbled_and_absent_descriptions_fail(tmp_path):
    with pytest.raises(amplifier.AmplifierError, match="not a TOML file"):
        amplifier.parse("name = \n[device", "case")
    with pytest.raises(amplifier.AmplifierError, match="cannot read the amplifier"):
        amplifier.load(tmp_path / "none.toml")


def test_explicit_junctions_are_read():
    text = CASE.read_text().replace("[device.m7]\nmodel = \"pch\"",
                                    "[device.m7]\nmodel = \"pch\"\nad = 18.0\nas = 19.0\npd = 40.0\nps = 41.0", 1)
    junction = amplifier.parse(text, "case").devices["m7"].junction
    assert (junction.drain_area, junction.source_area) == pytest.approx((18e-12, 19e-12))
    assert (junction.drain_perimeter, junction.source_perimeter) == pytest.approx((40e-6, 41e-6))


def test_wrong_polarity_fails(model):
    text = CASE.read_text().replace("[device.m6]\nmodel = \"nch\"", "[device.m6]\nmodel = \"pch\"", 1)
    with pytest.raises(ModelError, match="m6 must be a n device, and pch is p"):
        thesis.predict(amplifier.parse(text, "case"), model, "nominal")


def test_prediction_of_the_case_by_hand(model):
    circuit = amplifier.load(CASE)
    figures = figures_of(circuit, model)
    # I5 = 20 / 10 x 10 uA = 20 uA, I7 = 60 / 10 x 10 uA = 60 uA; supply 90 uA; 3.3 V x 90 uA = 297 uW
    assert figures["i5_ua"] == pytest.approx(20.0)
    assert figures["i7_ua"] == pytest.approx(60.0)
    assert figures["power_uw"] == pytest.approx(297.0)
    # 1000 + 500 x 2 + 4 x (40 + 40 + 20 + 20 + 20 + 120 + 60 + 10) = 3320 um2
    assert figures["area_um2"] == pytest.approx(3320.0)
    # (10 / 2) / (60 / 2) over 0.5 x (20 / 1) / (60 / 1): (1/6) / (1/6) = 1
    assert figures["offset_ratio"] == pytest.approx(1.0)
    assert figures["rc_ohm"] * figures["gm6_rc"] == pytest.approx(figures["rc_ohm"])
    assert figures["zero_hz"] == math.inf
    assert figures["dominant_pole"] == "held"
    # Slew: 2 x 10 uA / 2 pF = 10 V/us below 60 uA / (2 pF + CTL)
    assert figures["slew_tail_vus"] == pytest.approx(10.0)
    assert figures["slew_output_vus"] == pytest.approx(60e-6 / (2e-12 + figures["ctl_ff"] * 1e-15) * 1e-6)
    assert figures["slew_vus"] == pytest.approx(10.0)
    # Margin from the printed poles and crossing, eq 51
    crossing = figures["ugb_mhz"] * 1e6
    lag = sum(math.degrees(math.atan(crossing / figures[f"p{index}_hz"])) for index in (1, 2, 3, 4))
    assert figures["pm_deg"] == pytest.approx(180 - lag, abs=1e-6)
    # The least overdrive is M1's
    overdrives = {name: figures[f"overdrive_{name}_v"] for name in amplifier.DEVICES}
    assert figures["overdrive_least_v"] == min(overdrives.values()) == overdrives["m1"]
    # M1's 0.0976 V is under the case's 0.1 V
    assert figures["overdrive_condition"] == "not held"


def test_margin_of_m1_is_the_thesis_form_for_square_law_devices(model):
    # Eq 27 for level-1 devices: Vov3 <= Vcm,min - Vss - VTP - VTN with VTP signed, so the margin is
    # 0.8 - 0 + 0.6 - 0.5 - Vov3, Vov3 = sqrt(2 x 10u / (100u x 10 / 1.8 x (1 + 0.1 VGS3)))
    circuit = amplifier.load(CASE)
    figures = figures_of(circuit, model)
    vov3 = figures["overdrive_m3_v"]
    assert figures["margin_m1_v"] == pytest.approx(0.8 - 0.0 + 0.6 - 0.5 - vov3, abs=1e-9)


def test_tail_out_of_room_reads_a_negative_margin(model):
    # At vcm = 3.0 V the tail would sit at 3.0 + VSG1, above vdd = 3.3 V
    text = CASE.read_text().replace("vcm_range = [0.8, 1.2]", "vcm_range = [0.8, 3.0]", 1)
    figures = figures_of(amplifier.parse(text, "case"), model)
    print(f"margin of M5 at vcm = 3.0 V: {figures['margin_m5_v']:.4f} V")
    assert figures["margin_m5_v"] < -0.3


@pytest.mark.parametrize("gm6_rc", [0.57, 1.6])
def test_rc_off_one_over_gm6_is_predicted_as_drawn(model, gm6_rc):
    base = figures_of(amplifier.load(CASE), model)
    gm6 = base["gm6_rc"] / base["rc_ohm"]
    rc = gm6_rc / gm6
    figures = figures_of(with_rc(amplifier.load(CASE), rc), model)
    assert figures["gm6_rc"] == pytest.approx(gm6_rc)
    # Zero at 1 / (2 pi Cc (1/gm6 - Rc)), right half plane below gm6 Rc = 1
    tau = 2e-12 * (1 / gm6 - rc)
    assert figures["zero_hz"] == pytest.approx(1 / (2 * math.pi * tau), rel=1e-9)
    # p4 = 1 / (Rc C1)
    assert figures["p4_hz"] == pytest.approx(1 / (2 * math.pi * rc * figures["c1_ff"] * 1e-15), rel=1e-9)
    # Margin with the zero's lag atan(omega tau), from the printed figures
    omega = 2 * math.pi * figures["ugb_mhz"] * 1e6
    lag = sum(math.degrees(math.atan(omega / (2 * math.pi * figures[f"p{index}_hz"]))) for index in (1, 2, 3, 4))
    zero = math.degrees(math.atan(omega * tau))
    print(f"gm6 Rc = {gm6_rc}: zero {figures['zero_hz'] * 1e-6:.4g} MHz, its lag {zero:.2f} deg, margin {figures['pm_deg']:.2f} deg")
    assert figures["pm_deg"] == pytest.approx(180 - lag - zero, abs=1e-6)
    assert (zero > 0) is (gm6_rc < 1)


def test_predict_prints_every_figure_with_its_unit(capsys):
    assert cli.main(["predict", str(CASE), "--cards", str(CARDS)]) == 0
    lines = capsys.readouterr().out.strip().split("\n")
    assert lines[0].startswith("# level1_ota: level 1 from")
    names = []
    for line in lines[1:]:
        match = re.match(r"^(\w+) = (\S+)( [A-Za-z/0-9]+)?  # (eq \d+|given)", line)
        assert match, line
        names.append(match[1])
    for name in ("i5_ua", "gain_db", "ugb_mhz", "ugb_approx_mhz", "pm_deg", "pm54_deg", "pm55_deg", "slew_vus",
                 "cmrr_db", "psrr_db", "f3db_hz", "p4_hz", "zero_hz", "margin_m7_v", "area_um2", "power_uw"):
        assert name in names
    assert "gain_db = 81.947 dB  # eq 35" in lines


@pytest.mark.parametrize("arguments, message", [
    (["predict", "nowhere.toml", "--cards", str(CARDS)], "cannot read the amplifier"),
    (["predict", str(CASE), "--cards", "nowhere.lib"], "cannot read the model cards"),
    (["predict", str(CASE), "--cards", str(CARDS), "--corner", "tt_27"], "one corner 'nominal'"),
])
def test_predict_fails_with_a_message(capsys, arguments, message):
    # An input that cannot be read or used ends with 2
    assert cli.main(arguments) == 2
    assert message in capsys.readouterr().err


class Lossy:
    """Every device with gm below gds, so the gain is below 1."""

    description = "lossy stand-in"
    corners = ("nominal",)

    def polarity(self, device):
        return device[0]

    def point(self, device, bias, corner):
        return OperatingPoint(gm=1e-5, gds=1e-4, gmb=0.0, vgs=0.8, vth=0.5, vdsat=0.3,
                              cgs=1e-14, cgd=1e-15, cgb=0.0, cdb=1e-15, csb=1e-15)


def test_predict_fails_where_a_figure_has_no_value(capsys, monkeypatch):
    text = CASE.read_text().replace("\"pch\"", "\"p\"").replace("\"nch\"", "\"n\"")
    figures = {figure.name: figure for figure in thesis.predict(amplifier.parse(text, "case"), Lossy(), "nominal")}
    assert figures["ugb_mhz"].value is None
    assert "never reaches 1" in figures["pm_deg"].note

    # The command prints what it can and fails
    monkeypatch.setattr(amplifier, "load", lambda path: amplifier.parse(text, "case"))
    monkeypatch.setattr(Level1, "load", classmethod(lambda cls, path: Lossy()))
    assert cli.main(["predict", "case", "--cards", "stand-in"]) == 1
    captured = capsys.readouterr()
    assert "ugb_mhz = none MHz" in captured.out
    assert "gain_db = " in captured.out
    assert "no value for ugb_mhz, pm_deg, pm54_deg" in captured.err


def test_given_currents_and_capacitances_replace_the_model_s(model):
    circuit = amplifier.load(CASE)
    plain = figures_of(circuit, model)
    figures = {figure.name: figure.value
               for figure in thesis.predict(circuit, model, model.corners[0], (300e-6, 600e-6), {"c1": 1e-13, "ctl": 2e-13})}
    print(f"i5 {figures['i5_ua']:.1f} uA, c1 {plain['c1_ff']:.1f} to {figures['c1_ff']:.1f} fF, "
          f"ctl {plain['ctl_ff']:.1f} to {figures['ctl_ff']:.1f} fF")
    assert figures["i5_ua"] == pytest.approx(300) and figures["i7_ua"] == pytest.approx(600)
    assert figures["supply_current_ua"] == pytest.approx(circuit.ibias * 1e6 + 900)
    assert figures["ctl_ff"] - plain["ctl_ff"] == pytest.approx(200, rel=0.2)


def test_capacitance_on_an_unknown_node_fails(model):
    circuit = amplifier.load(CASE)
    with pytest.raises(ModelError, match="no node c9"):
        thesis.predict(circuit, model, model.corners[0], None, {"c9": 1e-13})
