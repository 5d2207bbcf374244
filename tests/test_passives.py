"""Rc and Cc values at the passive corners."""

import math
import re

import pytest

from kelmo import corners, passives
from kelmo.corners import Corner
from kelmo.design import RESISTOR_WIDTHS
from kelmo.devices import ModelError
from kelmo.passives import Passives, fit_capacitor, fit_resistor
from kelmo.sweep import kit_library

from spice import run_deck

CONFIG = """
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"
"""

# Stated by the kit: sw_sky130_fd_pr__res_xhigh_po_rs = 2000 Ohm per square in
# $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice (line 18, under the
# "2K Ohm/sq Poly Resistors" model of continuous/models_resistors.spice), and sw_cap_mim_ca = 2e-15 F
# per um2 in continuous/parameters_cap_nom.spice (line 20)
KIT_SHEET = 2000.0
KIT_MIM_AREA = 2e-15


def error(value, expected):
    """Relative error. pytest.approx would pass any two capacitances, because its 1e-12 absolute slack is a picofarad."""
    return abs(value / expected - 1)


def write_config(folder):
    path = folder / "ota.toml"
    path.write_text(CONFIG)
    return path


def made_up_table(corner):
    """A corner's table fitted from resistances and capacitances set by hand."""
    resistances = [20000 / width * length + 30 for width, length in passives.resistor_points()]
    capacitances = [2e-15 * w * l + 1.5e-16 * 2 * (w + l) for w, l in passives.CAPACITOR_SHAPES]
    return passives.fit(corner, "sky130A", resistances, capacitances, "made up")


def made_up_file(folder, leave_out=None):
    """A config and a passives file of made-up numbers in a folder."""
    config = write_config(folder)
    tables = {corner.passives: made_up_table(corner) for corner in corners.read(config)
              if corner.passives != leave_out}
    passives.write(folder / passives.FILE, tables, config)
    return config


# Fits

@pytest.mark.parametrize("lengths", [(1.0, 4.0, 16.0), (16.0, 1.0, 4.0)])
def test_fit_recovers_slope_and_end(lengths):
    print(f"fitting R = 350 Ohm/um * L + 32 Ohm at L = {lengths} um")
    slope, end, residual = fit_resistor(lengths, [350 * length + 32 for length in lengths])
    print(f"slope {slope} Ohm/um, end {end} Ohm, residual {residual} Ohm")
    assert error(slope, 350) < 1e-12
    assert error(end, 32) < 1e-12
    assert residual < 1e-9


@pytest.mark.parametrize("shapes", [((5, 5), (20, 20), (5, 20)), ((20, 5), (20, 20), (5, 5))])
def test_fit_recovers_area_and_perimeter(shapes):
    print(f"fitting C = 2 fF/um2 * w * l + 0.15 fF/um * 2 (w + l) at {shapes}")
    capacitances = [2e-15 * w * l + 1.5e-16 * 2 * (w + l) for w, l in shapes]
    area, perimeter, residual = fit_capacitor(shapes, capacitances)
    print(f"area {area} F/um2, perimeter {perimeter} F/um, residual {residual} F")
    assert error(area, 2e-15) < 1e-12
    assert error(perimeter, 1.5e-16) < 1e-12
    assert residual < 1e-27


def test_fit_needs_three_points():
    print("fitting two points")
    with pytest.raises(ModelError, match="three points"):
        fit_resistor((1, 4), (100, 400))


# Deck header

def test_header_swaps_the_corner_files():
    corner = Corner("ss_125", "ss", 125.0, 1.8, "high", "high")
    lines = passives.header(corner, kit_library())
    text = "\n".join(lines)
    print(text)
    for name in ("parameters_fet_tt", "parameters_res_high", "parameters_cap_high", "res_high__cap_high.spice",
                 "res_high__cap_high__lin.spice", "models_resistors", "models_capacitors"):
        assert name + ("" if name.endswith(".spice") else ".spice") in text
    assert "_nom.spice" not in text and "typical" not in text
    assert ".param corner_factor=1" in text
    assert lines[-1] == ".temp 125"


def test_header_names_a_missing_kit_file(tmp_path):
    # Copy the kit's tt section and plant every file it names but one
    library = kit_library()
    section = re.search(r"^\.lib tt\s*$.*?^\.endl tt", library.read_text(), re.MULTILINE | re.DOTALL)[0]
    kit = tmp_path / "combined"
    kit.mkdir()
    (kit / "sky130.lib.spice").write_text(section + "\n")
    corner = Corner("ss_125", "ss", 125.0, 1.8, "high", "high")
    names = re.findall(r"^\.include (\S+)", section, re.MULTILINE)
    names = [name.replace("_nom", "_high").replace("typical", "high") for name in names]
    missing = "rescap/res_high__cap_high__lin.spice"
    for name in names:
        if name != missing:
            (kit / name).parent.mkdir(parents=True, exist_ok=True)
            (kit / name).write_text("")
    print(f"leaving out {missing}")
    with pytest.raises(ModelError, match=re.escape(str(kit / missing))):
        passives.header(corner, kit / "sky130.lib.spice")


def test_unparsed_output_fails():
    print("parsing a log without the MiM lines")
    lines = [f"current_{index} = 1e-5" for index in range(len(passives.resistor_points()))]
    with pytest.raises(ModelError, match="printed no real_0"):
        passives.parse("\n".join(lines), "made up")
    print("parsing a log with a word for a value")
    with pytest.raises(ModelError, match="cannot read"):
        passives.parse("current_0 = nothing\n", "made up")


# Lookup of a made-up file

def test_lookup_of_a_made_up_file(tmp_path):
    config = made_up_file(tmp_path)
    table = Passives(tmp_path, config)
    corner = Corner("ss_125", "ss", 125.0, 1.8, "high", "high")
    ohms = table.resistance(5.73, 7, "tt_27")
    print(f"5.73 x 7 um: {ohms} Ohm, a 12 x 30 um MiM {table.capacitance(12, 30, corner)} F")
    assert error(ohms, 20000 / 5.73 * 7 + 30) < 1e-9
    assert error(table.length(5.73, ohms, "tt_27"), 7) < 1e-9
    assert error(table.capacitance(12, 30, corner), 2e-15 * 360 + 1.5e-16 * 84) < 1e-9
    assert table.capacitance(12, 30, corner) == table.capacitance(12, 30, "ss_125")


def test_missing_file_names_make_tables(tmp_path):
    print("reading a folder without a passives file")
    with pytest.raises(ModelError, match="make tables"):
        Passives(tmp_path, write_config(tmp_path))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("slope = ", "slope = = "), "not a TOML file"),
    (lambda text: text.replace("end = ", "ending = ", 1), "missing end"),
    (lambda text: text.replace("area = ", 'area = "2e-15" # ', 1), "not a number"),
    (lambda text: text.replace('kit = "sky130A"', 'kit = "sky130B"', 1), "kit"),
])
def test_garbled_file_fails(tmp_path, change, message):
    config = made_up_file(tmp_path)
    path = tmp_path / passives.FILE
    path.write_text(change(path.read_text()))
    print(f"reading a changed file, expecting {message!r}")
    with pytest.raises(ModelError, match=message):
        Passives(tmp_path, config)


def test_file_without_a_corner_fails(tmp_path):
    config = made_up_file(tmp_path, leave_out="res_high_cap_high_125")
    print("reading a file without res_high_cap_high_125")
    with pytest.raises(ModelError, match=r"\[res_high_cap_high_125\] is missing"):
        Passives(tmp_path, config)


def test_unknown_kit_fails(tmp_path):
    config = made_up_file(tmp_path)
    print("reading the file for kit nokit")
    with pytest.raises(ModelError, match="nokit"):
        Passives(tmp_path, config, kit="nokit")
    with pytest.raises(ModelError, match="nokit"):
        passives.build(tmp_path, config, kit="nokit")


@pytest.mark.parametrize("ask, message", [
    (lambda table: table.resistance(0.5, 7, "tt_27"), "not one of the kit's resistor widths"),
    (lambda table: table.resistance(5.73, 0, "tt_27"), "above zero"),
    (lambda table: table.length(5.73, -1, "tt_27"), "above zero"),
    (lambda table: table.capacitance(12, 0, "tt_27"), "above zero"),
    (lambda table: table.capacitance(-12, 30, "tt_27"), "above zero"),
    (lambda table: table.resistance(5.73, 7, "ff_27"), "not in"),
    (lambda table: table.capacitance(12, 30, Corner("hot", "tt", 90.0, 1.8, "nom", "nom")), "no passive corner"),
])
def test_bad_questions_fail(tmp_path, ask, message):
    table = Passives(tmp_path, made_up_file(tmp_path))
    print(f"asking a bad question, expecting {message!r}")
    with pytest.raises(ModelError, match=message):
        ask(table)


# Against ngspice

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("passives")
    config = write_config(folder)
    print(f"simulating the passive corners of {config}")
    passives.build(folder, config, jobs=2)
    return Passives(folder, config)


def direct(folder, section, temp, width_um, length_um, w_um, l_um):
    """Resistance and capacitance of one resistor and one MiM, simulated on the kit's own .lib section."""
    deck = f"""* {width_um} x {length_um} um res_xhigh_po and {w_um} x {l_um} um MiM at {section}, {temp} C
.lib {kit_library()} {section}
.temp {temp}
vr r 0 0.1
xr r 0 0 sky130_fd_pr__res_xhigh_po_{f"{width_um:.2f}".replace(".", "p")} l={length_um}
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w={w_um} l={l_um}
.control
set num_threads=1
set numdgt=12
op
let current = -i(vr)
print current
ac lin 1 1e6 1e6
let inphase = real(-i(vc))
let quadrature = imag(-i(vc))
print inphase quadrature
.endc
.end
"""
    print(f"running ngspice on {width_um} x {length_um} um and {w_um} x {l_um} um at {section}, {temp} C")
    figures = run_deck(folder, deck, ("current", "inphase", "quadrature"))
    phase = math.degrees(math.atan2(figures["quadrature"], figures["inphase"]))
    assert abs(phase - 90) < 1, f"MiM current at {phase} degrees"
    return 0.1 / figures["current"], math.hypot(figures["inphase"], figures["quadrature"]) / (2 * math.pi * 1e6)


@pytest.mark.parametrize("corner, section, temp", [("tt_27", "tt", 27), ("ss_125", "hh", 125)])
def test_lookup_matches_a_direct_simulation(built, tmp_path, corner, section, temp):
    ohms, farads = direct(tmp_path, section, temp, 5.73, 7, 12, 30)
    looked_up = built.resistance(5.73, 7, corner), built.capacitance(12, 30, corner)
    print(f"{corner}: 5.73 x 7 um {looked_up[0]:.2f} Ohm (direct {ohms:.2f}), "
          f"12 x 30 um MiM {looked_up[1] * 1e15:.3f} fF (direct {farads * 1e15:.3f})")
    assert error(looked_up[0], ohms) < 0.01
    assert error(looked_up[1], farads) < 0.01
    assert error(built.length(5.73, ohms, corner), 7) < 0.01


def test_sheet_and_area_match_the_kit(built):
    corner = "tt_27"
    slope, _ = built._table(corner)[5.73]
    area, _ = built._table(corner)[passives.CAPACITOR]
    sheet = slope * 5.73
    print(f"{corner}: res_xhigh_po {sheet:.1f} Ohm/sq at 5.73 um (kit {KIT_SHEET:g}), "
          f"MiM {area * 1e15:.4f} fF/um2 (kit {KIT_MIM_AREA * 1e15:g})")
    assert error(sheet, KIT_SHEET) < 0.2
    assert error(area, KIT_MIM_AREA) < 0.2

    # Check that the high corner is high
    high = built._table("ss_125")
    print(f"ss_125: {high[5.73][0] * 5.73:.1f} Ohm/sq, {high[passives.CAPACITOR][0] * 1e15:.4f} fF/um2")
    assert high[5.73][0] > slope and high[passives.CAPACITOR][0] > area


def test_every_width_is_filed(built):
    for width in RESISTOR_WIDTHS:
        ohms = built.resistance(width, 10, "tt_27")
        print(f"{width} x 10 um: {ohms:.1f} Ohm")
        assert ohms > 0

    # Check that a stub whose negative end outweighs its body is refused
    print("asking for a 0.35 x 0.01 um resistor")
    with pytest.raises(ModelError, match="too short"):
        built.resistance(0.35, 0.01, "tt_27")


def test_command_line(tmp_path, capsys):
    print("running python3 -m kelmo.passives into a temporary folder")
    assert passives.main(["--out", str(tmp_path), "--jobs", "2"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert (tmp_path / passives.FILE).read_text().startswith("# Written by kelmo.passives")
    count = len(passives.passive_corners(corners.read()))
    assert len(re.findall(r"(?m)^passives: res_\w+ done in [0-9.]+ s$", output)) == count


def test_command_line_fails_without_the_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"running python3 -m kelmo.passives with PDK_ROOT={tmp_path}")
    assert passives.main(["--out", str(tmp_path)]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "not on this machine" in message
