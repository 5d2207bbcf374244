"""Parasitic tables of the OTA's layout."""

import dataclasses
import json
import math
from pathlib import Path

import pytest

from kelmo import design, ota, parasitics
from kelmo.devices import ModelError
from kelmo.parasitics import Parasitics

CASES = Path(__file__).resolve().parent / "cases"
FOLDER = CASES / "parasitics"
PLAIN = FOLDER / "ota.spice"
PIECES = FOLDER / "ota_pieces.spice"
REPORT = FOLDER / "report.json"
POINT = design.load(CASES / "design_hand.toml")
CORNER = "tt"
VDD = 1.8

# Wiring of the small case in fF, by pair of nets as its C lines give it
WIRING = {
    ("ibias", "out"): 7.95, ("inn", "inp"): 2.595, ("inn", "out"): 1.2, ("mir", "n1"): 1.573,
    ("n1", "out"): 3.529, ("n1", "tail"): 9.663, ("n1", "vss"): 7.76, ("n1", "z"): 0.2337,
    ("out", "vdd"): 6.997, ("out", "vss"): 17.92, ("out", "z"): 53.36, ("vdd", "vss"): 36.64,
    ("vss", "z"): 5.995,
}
TOTAL_FF = 155.4157

# Diffusion of the small case's transistors in um2 and um, by net and device kind
DIFFUSION = {
    ("out", "n"): (6.0, 40.0), ("vss", "n"): (6.96 + 1.45, 44.74 + 10.58), ("n1", "p"): (5.0, 40.0),
    ("tail", "p"): (7.25, 52.9), ("n1", "n"): (2.0, 12.0),
    ("mir", "p"): (2 * (0.87 + 0.725 + 0.58), 2 * (6.58 + 5.58 + 4.58)),
}

# The small case's one dummy, X5 and X6, in um of gate width by net, body, kind and length
DUMMIES = {("mir", "tail", "p", 0.4): 3 + 2.5}

# Width in um of the hand point's devices whose drain, gate or source is on each net, Cc's sides on z and out
MEASURES = {
    "vdd": 25 + 80 + 10 + 1 + 1, "vss": 5 + 5 + 36 + 1 + 0.5, "inp": 40, "inn": 40, "out": 36 + 80 + 49,
    "ibias": 25 + 80 + 10 + 1, "pd": 1 + 1 + 0.5, "pdb": 1 + 1 + 0.5, "tail": 40 + 40 + 25, "mir": 40 + 5 + 5,
    "n1": 40 + 5 + 36 + 1, "z": 24.5 + 24.5,
}


class Junctions:
    """Stands in for kelmo.tables.Tables with 1 fF/um2 of area and 0.1 fF/um of perimeter."""

    def __init__(self):
        self.calls = []

    def junction(self, device, corner, area, perimeter, width, reverse):
        self.calls.append((device, corner, area, perimeter, width, reverse))
        return area * 1e-3 + perimeter * 1e-10


class Gates:
    """Stands in for kelmo.tables.Tables with set gate capacitances of a 10 um device and body bias up to top."""

    # Body parts cgg - cgs - cgd of 4 fF for n and 7 fF for p
    VALUES = {"nfet_01v8": {"cgg": 12e-15, "cgs": 5e-15, "cgd": 3e-15},
              "pfet_01v8": {"cgg": 20e-15, "cgs": 9e-15, "cgd": 4e-15}}

    def __init__(self, top):
        self.vsb = (0.0, top)
        self.width = 10e-6
        self.calls = []

    def table(self, device, corner):
        return self

    def at_vgs(self, device, corner, l, vgs, vds, vsb):
        self.calls.append((device, corner, l, vgs, vds, vsb))
        return dict(self.VALUES[device])


def close(value, expected, tolerance=1e-9):
    """Relative agreement with no absolute slack, which would pass any two femtofarads."""
    return math.isclose(value, expected, rel_tol=tolerance, abs_tol=0.0)


def refused(action, *arguments):
    """The ModelError that an action raises; any other exception or none fails the test."""
    try:
        action(*arguments)
    except ModelError as error:
        print(f"  refused: {error}")
        return error
    except Exception as error:
        raise AssertionError(f"{type(error).__name__} instead of ModelError: {error}") from error
    raise AssertionError("accepted")


def edited(folder, old, new):
    """The small case with one exact piece of its text replaced, written to a folder."""
    text = PLAIN.read_text()
    assert text.count(old) == 1, f"{old!r} is not in {PLAIN} exactly once"
    path = folder / "ota.spice"
    path.write_text(text.replace(old, new))
    return path


def write_report(folder, figures):
    path = folder / "report.json"
    path.write_text(json.dumps({"figures": figures}))
    return path


def table_file(folder, extracted=PLAIN):
    """The rendered table of the small case at the hand point."""
    table = parasitics.build(POINT, extracted, REPORT)
    path = folder / "parasitics.toml"
    path.write_text(parasitics.render(table, POINT, extracted, REPORT, "tests/test_parasitics.py"))
    return path


def hand_table(folder, capacitance, diffusion=None, dummies=None):
    """A table of the given wiring in fF, diffusion and dummies, with the hand point's measures."""
    table = {"capacitance": {pair: value * 1e-15 for pair, value in capacitance.items()},
             "diffusion": diffusion or {}, "dummies": dummies or {}, "measures": MEASURES,
             "wiring_ff": sum(capacitance.values()), "area_um2": 1000.0, "footprint_um2": ota.footprint(POINT)}
    path = folder / "hand.toml"
    path.write_text(parasitics.render(table, POINT, "hand pairs", "no report", "tests/test_parasitics.py"))
    return path


def with_m6_fingers(fingers):
    m6 = dataclasses.replace(POINT.transistors["m6"], fingers=fingers)
    return dataclasses.replace(POINT, transistors={**POINT.transistors, "m6": m6})


def femtofarads(result):
    return {node: value * 1e15 for node, value in result.items()}


# Reading the extraction

def test_pieces_join_and_pairs_sum_in_either_order():
    print(f"reading {PLAIN.name} and {PIECES.name}")
    plain, plain_diffusion, _ = parasitics.read_extracted(PLAIN)
    pieces, pieces_diffusion, _ = parasitics.read_extracted(PIECES)

    # Compare both with the hand pairs
    for name, capacitance in (("plain", plain), ("pieces", pieces)):
        print(f"{name}: {len(capacitance)} pairs, {sum(capacitance.values()) * 1e15:.4f} fF")
        assert set(capacitance) == set(WIRING)
        for pair, value in WIRING.items():
            assert close(capacitance[pair] * 1e15, value), (name, pair, capacitance[pair])
        assert close(sum(capacitance.values()) * 1e15, TOTAL_FF)

    # Check the pieces' own nets and sums
    print("out-vss is 12 + 5.92 fF, the second written vss first; out-out and vss-vss pieces are dropped")
    assert close(pieces[("out", "vss")] * 1e15, 12.0 + 5.92)
    assert close(pieces[("n1", "out")] * 1e15, 2.1 + 1.429)
    assert close(pieces[("out", "z")] * 1e15, 40.0 + 13.36)
    assert all(first != second for first, second in pieces)

    # Compare the diffusions, joined by net
    for diffusion in (plain_diffusion, pieces_diffusion):
        assert set(diffusion) == set(DIFFUSION)
        for key, (area, perimeter) in DIFFUSION.items():
            assert close(diffusion[key][0], area) and close(diffusion[key][1], perimeter), (key, diffusion[key])


def test_dummy_fingers_sum_and_a_gate_elsewhere_is_no_dummy():
    for path in (PLAIN, PIECES):
        _, _, dummies = parasitics.read_extracted(path)
        print(f"{path.name}: dummies {dummies}")

        # Find X5 and X6 as one dummy of 5.5 um, without X7
        assert set(dummies) == set(DUMMIES)
        for key, width in DUMMIES.items():
            assert close(dummies[key], width), (key, dummies[key])


def test_dummy_fingers_of_two_lengths_stay_apart(tmp_path):
    extracted = edited(tmp_path, "w=2.5 l=0.4", "w=2.5 l=0.6")
    _, _, dummies = parasitics.read_extracted(extracted)
    print(f"X6 at 0.6 um: dummies {dummies}")

    # Keep each length as drawn
    assert set(dummies) == {("mir", "tail", "p", 0.4), ("mir", "tail", "p", 0.6)}
    assert close(dummies[("mir", "tail", "p", 0.4)], 3.0)
    assert close(dummies[("mir", "tail", "p", 0.6)], 2.5)


def test_drawn_diffusion_of_the_hand_point():
    drawn = parasitics.drawn_diffusion(POINT)

    # Sum the drains by hand
    expected = {
        ("out", "n"): (3 * 6 * 0.29, 2 * 3 * (6 + 0.29)),
        ("n1", "n"): (5 * 0.29 + 1 * 0.29, 2 * (5 + 0.29) + 2 * (1 + 0.29)),
        ("n1", "p"): (4 * 5 * 0.29, 2 * 4 * (5 + 0.29)),
    }
    for key, (area, perimeter) in expected.items():
        print(f"{key}: drawn {drawn[key]}, by hand ({area:.4g}, {perimeter:.4g})")
        assert close(drawn[key][0], area) and close(drawn[key][1], perimeter)


def test_measures_of_the_hand_point():
    sizes = parasitics.measures(POINT)
    print(f"measures {sizes}")
    assert set(sizes) == set(parasitics.NETS)
    for net, value in MEASURES.items():
        assert close(sizes[net], value), (net, sizes[net], value)


def test_build_subtracts_the_drawn_diffusion():
    table = parasitics.build(POINT, PLAIN, REPORT)
    diffusion = table["diffusion"]
    print(f"extra diffusion {diffusion}")

    # Take the layout's less the hand drains
    expected = {
        ("out", "n"): (6.0 - 5.22, 40.0 - 37.74),
        ("n1", "n"): (2.0 - 1.74, 12.0 - 13.16),
        ("n1", "p"): (5.0 - 5.8, 40.0 - 42.32),
        ("mir", "n"): (-1.45, -10.58),
        ("mir", "p"): (4.35 - 5.8, 33.48 - 42.32),
    }
    for key, (area, perimeter) in expected.items():
        assert close(diffusion[key][0], area) and close(diffusion[key][1], perimeter), (key, diffusion[key])

    # Keep the dummies as read
    print(f"dummies {table['dummies']}")
    assert set(table["dummies"]) == set(DUMMIES)
    for key, width in DUMMIES.items():
        assert close(table["dummies"][key], width), key
    assert close(table["wiring_ff"], TOTAL_FF)
    assert close(table["area_um2"], 2428.73375)
    assert close(table["footprint_um2"], ota.footprint(POINT))


# Agreement with signoff's report

@pytest.mark.parametrize("offset", [0.0099, -0.0099, 0.0101, -0.0101])
def test_wiring_limit_against_the_report(tmp_path, offset):
    wiring = TOTAL_FF / (1 + offset)
    report = write_report(tmp_path, {"ota.wiring_fF": wiring, "ota.area_um2": 2428.73375})
    print(f"netlist {TOTAL_FF} fF against a report of {wiring:.4f} fF ({offset:+.2%})")
    if abs(offset) < 0.01:
        table = parasitics.build(POINT, PLAIN, report)
        assert close(table["wiring_ff"], wiring)
    else:
        assert "not of one run" in str(refused(parasitics.build, POINT, PLAIN, report))


@pytest.mark.parametrize("figures", [
    pytest.param(None, id="missing"),
    pytest.param("file", id="without_figures"),
    pytest.param({"ota.area_um2": 2428.73375}, id="without_wiring"),
    pytest.param({"ota.wiring_fF": TOTAL_FF}, id="without_area"),
    pytest.param({"ota.wiring_fF": "lots", "ota.area_um2": 2428.73375}, id="wiring_not_a_number"),
    pytest.param({"ota.wiring_fF": float("nan"), "ota.area_um2": 2428.73375}, id="wiring_nan"),
    pytest.param({"ota.wiring_fF": float("inf"), "ota.area_um2": 2428.73375}, id="wiring_infinite"),
    pytest.param({"ota.wiring_fF": TOTAL_FF, "ota.area_um2": float("nan")}, id="area_nan"),
])
def test_report_that_cannot_be_used(tmp_path, figures):
    if figures is None:
        report = tmp_path / "report.json"
    elif figures == "file":
        report = FOLDER / "report_without_figures.json"
    else:
        report = write_report(tmp_path, figures)
    print(f"building against {report.name} with figures {figures}")
    refused(parasitics.build, POINT, PLAIN, report)


def test_garbled_report(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {"ota.wiring_fF": 155.4')
    print("building against a cut-off report")
    refused(parasitics.build, POINT, PLAIN, report)


# Netlists that cannot be used

@pytest.mark.parametrize("old, new, line", [
    pytest.param("Cw10 out z 5.336e-14", "Cw10 out z 5.336x-14", 23, id="garbled_capacitance"),
    pytest.param("ad=2 pd=12", "ad=2,0 pd=12", 7, id="garbled_size"),
    pytest.param("Cw10 out z 5.336e-14", "Cw10 out z", 23, id="capacitor_without_value"),
    pytest.param("nfet_01v8 ad=2 pd=12", "nfet_01v8 pd=12", 7, id="transistor_without_ad"),
    pytest.param("sky130_fd_pr__nfet_01v8 ad=2", "nokit_nfet ad=2", 7, id="transistor_of_no_kit"),
    pytest.param("Cw12 vss z 5.995e-15\n", "Cw12 vss z 5.995e-15\nKw0 Lw0 Lw1 0.5\n", 26, id="unknown_line"),
    pytest.param("Cw12 vss z 5.995e-15\n", "Cw12 vss z 5.995e-15\nCw13 out net7 1e-15\n", None,
                 id="net_outside_the_ota"),
    pytest.param("X2 n1 mir vss vss", "X2 n1 mir net7 vss", None, id="diffusion_outside_the_ota"),
    pytest.param("ps=5.58 w=2.5 l=0.4", "ps=5.58 l=0.4", 11, id="dummy_without_width"),
    pytest.param("w=3 l=0.4", "w=3", 10, id="dummy_without_length"),
    pytest.param("w=2.5 l=0.4", "w=2.5 l=0,4", 11, id="dummy_of_garbled_length"),
    pytest.param("X6 mir mir mir tail", "X6 mir mir mir net7", None, id="dummy_body_outside_the_ota"),
])
def test_netlist_that_cannot_be_used(tmp_path, old, new, line):
    extracted = edited(tmp_path, old, new)
    print(f"building with {old!r} made {new!r}")
    error = refused(parasitics.build, POINT, extracted, REPORT)
    if line is not None:
        assert f":{line}:" in str(error)


@pytest.mark.parametrize("text", [
    pytest.param("", id="empty"),
    pytest.param(PLAIN.read_text().split("X0 ")[0] + "Cw0 out vss 1.792e-14\n.ends ota\n", id="wiring_only"),
])
def test_netlist_without_transistors(tmp_path, text):
    extracted = tmp_path / "ota.spice"
    extracted.write_text(text)
    print(f"reading a netlist of {len(text.splitlines())} lines and no transistor")
    assert "no transistor" in str(refused(parasitics.read_extracted, extracted))


def test_missing_netlist(tmp_path):
    print("reading a netlist that is not there")
    refused(parasitics.read_extracted, tmp_path / "ota.spice")


# Reading the table back

def test_table_round_trip(tmp_path):
    table = parasitics.build(POINT, PLAIN, REPORT)
    path = table_file(tmp_path)
    read = Parasitics(path)
    print(f"read {len(read.capacitance)} pairs, {len(read.diffusion)} diffusions and {len(read.dummies)} dummies "
          f"back from {path.name}")

    # Compare at the table's five digits
    assert set(read.capacitance) == set(table["capacitance"])
    for pair, value in table["capacitance"].items():
        assert close(read.capacitance[pair], value, 1e-5), pair
    assert set(read.diffusion) == set(table["diffusion"])
    for key, (area, perimeter) in table["diffusion"].items():
        assert close(read.diffusion[key][0], area, 1e-5) and close(read.diffusion[key][1], perimeter, 1e-5), key
    assert set(read.dummies) == set(DUMMIES)
    for key, width in DUMMIES.items():
        assert close(read.dummies[key], width, 1e-5), key
    assert read.measures == pytest.approx(table["measures"], rel=1e-5, abs=0)

    # Allow the four decimals of the areas
    assert abs(read.area - table["area_um2"]) <= 5e-5
    assert abs(read.footprint - table["footprint_um2"]) <= 5e-5

    # Scale the area by the footprint
    doubled = with_m6_fingers(12)
    added = 6 * (0.5 + 0.29) * (6 + 1)
    print(f"M6 at 12 fingers adds {added:.2f} um2 of footprint")
    assert close(read.area_of(POINT), read.area)
    assert close(read.area_of(doubled), read.area * (read.footprint + added) / read.footprint, 1e-8)


@pytest.mark.parametrize("start, new", [
    pytest.param("mir = ", None, id="missing_measure"),
    pytest.param("[capacitance]", '[capacitance]\n"net7 out" = 1.0', id="unknown_pair"),
    pytest.param("[capacitance]", '[capacitance]\n"n1 out z" = 1.0', id="three_nets"),
    pytest.param('"n1 out" = ', '"n1 out" = -3.529', id="negative_capacitance"),
    pytest.param('"out n" = ', '"out n" = [0.78]', id="diffusion_of_one_number"),
    pytest.param('"out n" = ', '"out n" = [0.78, 2.26, 1.0]', id="diffusion_of_three_numbers"),
    pytest.param('"out n" = ', '"out n" = 0.78', id="diffusion_not_a_list"),
    pytest.param('"out n" = ', '"out n" = ["0.78", 2.26]', id="diffusion_of_text"),
    pytest.param('"out n" = ', '"out q" = [0.78, 2.26]', id="diffusion_of_no_kind"),
    pytest.param("[measures]", "[measures]\n[measures]", id="not_toml"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p" = 5.5', id="dummy_of_three_words"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p 0.4 0.4" = 5.5', id="dummy_of_five_words"),
    pytest.param('"mir tail p 0.4" = ', '"net7 tail p 0.4" = 5.5', id="dummy_on_an_unknown_net"),
    pytest.param('"mir tail p 0.4" = ', '"mir net7 p 0.4" = 5.5', id="dummy_in_an_unknown_body"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail q 0.4" = 5.5', id="dummy_of_kind_q"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p 0" = 5.5', id="dummy_of_length_zero"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p -0.4" = 5.5', id="dummy_of_negative_length"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p long" = 5.5', id="dummy_of_length_text"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p nan" = 5.5', id="dummy_of_length_nan"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p 0.4" = 0', id="dummy_of_width_zero"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p 0.4" = -5.5', id="dummy_of_negative_width"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p 0.4" = "5.5"', id="dummy_of_width_text"),
    pytest.param('"mir tail p 0.4" = ', '"mir tail p 0.4" = true', id="dummy_of_width_true"),
])
def test_table_that_cannot_be_used(tmp_path, start, new):
    path = table_file(tmp_path)
    lines = path.read_text().splitlines()
    matches = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(matches) == 1, f"{start!r} begins {len(matches)} lines of the table"
    print(f"replacing {lines[matches[0]]!r} with {new!r}")
    lines[matches[0]:matches[0] + 1] = [] if new is None else [new]
    path.write_text("\n".join(lines) + "\n")
    refused(Parasitics, path)


def test_table_without_dummies(tmp_path):
    path = table_file(tmp_path)
    text = path.read_text()
    section = '\n[dummies]\n"mir tail p 0.4" = 5.5\n'
    assert text.count(section) == 1, f"{section!r} is not in the table exactly once"
    path.write_text(text.replace(section, "\n"))
    print("reading a table of the form before dummies, with no [dummies] section")
    assert "[dummies]" in str(refused(Parasitics, path))


def test_dummies_round_trip_by_hand(tmp_path):
    dummies = {("mir", "tail", "p", 0.4): 5.5, ("mir", "tail", "p", 0.15): 2.25, ("n1", "vss", "n", 1.25): 7.0,
               ("vss", "vss", "n", 0.4): 14.0}
    read = Parasitics(hand_table(tmp_path, {("n1", "out"): 3.529}, dummies=dummies))
    print(f"dummies written {dummies}, read {read.dummies}")

    # Read back every length and width, a dummy on its own body too
    assert set(read.dummies) == set(dummies)
    for key, width in dummies.items():
        assert close(read.dummies[key], width, 1e-5), key


def test_empty_dummies_section(tmp_path):
    path = hand_table(tmp_path, {("n1", "out"): 3.529})
    assert "\n[dummies]\n\n[measures]\n" in path.read_text()
    print("reading a table whose [dummies] section is empty")
    assert Parasitics(path).dummies == {}


@pytest.mark.parametrize("key, width", [("mir tail p 0.001", 5.5), ("mir tail p 0.4", 0.001)],
                         ids=["length_just_above_zero", "width_just_above_zero"])
def test_dummy_just_above_zero(tmp_path, key, width):
    path = table_file(tmp_path)
    text = path.read_text()
    assert text.count('"mir tail p 0.4" = 5.5\n') == 1
    path.write_text(text.replace('"mir tail p 0.4" = 5.5\n', f'"{key}" = {width}\n'))
    read = Parasitics(path)
    print(f"{key} = {width} reads as {read.dummies}")
    net, body, kind, length = key.split()
    assert read.dummies == {(net, body, kind, float(length)): width}


def test_missing_table(tmp_path):
    print("reading a table that is not there")
    refused(Parasitics, tmp_path / "parasitics.toml")


# Scaling to a design point

def test_extra_at_the_table_point(tmp_path):
    table = Parasitics(table_file(tmp_path))
    tables = Junctions()
    result = femtofarads(table.extra(POINT, tables, CORNER, VDD))
    print(f"extra at the table's own point (fF): {result}")

    # Add the junctions of the extra diffusion
    junction_out = 0.78 * 1.0 + 2.26 * 0.1
    junction_n1 = 0.26 * 1.0

    # Put out-z and n1-out across Cc, and n1-z, inn-out and vdd-vss nowhere
    print("n1 (0.26 um2 over the drawn area, 1.16 um short in perimeter) counts its area alone")
    expected = {
        "cc": 3.529 + 53.36,
        "c1": 7.76 + 9.663 + 1.573 + junction_n1,
        "ctl": 17.92 + 6.997 + 7.95 + junction_out,
        "c2": 1.573,
        "inn": 2.595,
        "tail": 9.663,
        "ibias": 7.95,
    }
    assert set(result) == set(expected)
    for node, value in expected.items():
        print(f"{node}: {result[node]:.5f} fF, by hand {value:.5f} fF")
        assert close(result[node], value, 1e-6), node

    # Check what the junctions were asked
    calls = sorted(tables.calls)
    print(f"junctions asked: {calls}")
    assert len(calls) == 2
    n1_call, out_call = calls
    assert n1_call[:2] == out_call[:2] == ("nfet_01v8", CORNER)
    assert n1_call[4] == out_call[4] == 0.0
    assert close(n1_call[5], VDD / 2) and close(out_call[5], VDD / 2)
    assert close(n1_call[2], 0.26e-12, 1e-6) and n1_call[3] == 0.0
    assert close(out_call[2], 0.78e-12, 1e-6) and close(out_call[3], 2.26e-6, 1e-6)


def test_extra_with_twice_the_fingers_of_m6(tmp_path):
    table = Parasitics(table_file(tmp_path))
    doubled = with_m6_fingers(12)
    result = femtofarads(table.extra(doubled, Junctions(), CORNER, VDD))

    # Grow out and n1 by M6's added width, which lies on both
    out = (72 + 80 + 49) / (36 + 80 + 49)
    n1 = (40 + 5 + 72 + 1) / (40 + 5 + 36 + 1)
    print(f"M6 at 12 fingers: out grows by {out:.5f}, n1 by {n1:.5f}; supplies and z stay")
    assert close(table.ratio(doubled, "out"), out) and close(table.ratio(doubled, "n1"), n1)

    # Scale a pair with a supply by its signal net alone and others by the mean
    junction_out = 0.78 * 1.0 + 2.26 * 0.1
    junction_n1 = 0.26 * 1.0
    expected = {
        "ctl": (17.92 + 6.997 + junction_out) * out + 7.95 * (out + 1) / 2,
        "cc": 3.529 * (n1 + out) / 2 + 53.36 * (out + 1) / 2,
        "c1": (7.76 + junction_n1) * n1 + (9.663 + 1.573) * (n1 + 1) / 2,
        "c2": 1.573 * (n1 + 1) / 2,
        "inn": 2.595,
        "tail": 9.663 * (n1 + 1) / 2,
        "ibias": 7.95 * (out + 1) / 2,
    }
    for node, value in expected.items():
        print(f"{node}: {result[node]:.5f} fF, by hand {value:.5f} fF")
        assert close(result[node], value, 1e-6), node


@pytest.mark.parametrize("pairs", [(("n1", "out"), ("ibias", "out")), (("out", "n1"), ("out", "ibias"))],
                         ids=["sorted", "reversed"])
def test_mean_of_unequal_ratios_in_either_order(tmp_path, pairs):
    across, load = pairs
    table = Parasitics(hand_table(tmp_path, {across: 3.529, load: 7.95}))
    doubled = with_m6_fingers(12)
    result = femtofarads(table.extra(doubled, Junctions(), CORNER, VDD))

    # Average out's growth with n1's and with ibias's, which stays
    out = (72 + 80 + 49) / (36 + 80 + 49)
    n1 = (40 + 5 + 72 + 1) / (40 + 5 + 36 + 1)
    print(f"pairs {pairs}: cc {result['cc']:.5f} fF, ctl {result['ctl']:.5f} fF")
    assert close(result["cc"], 3.529 * (n1 + out) / 2, 1e-6)
    assert close(result["ctl"], 7.95 * (out + 1) / 2, 1e-6)
    assert close(result["ibias"], 7.95 * (out + 1) / 2, 1e-6)
    assert result["c1"] == 0.0


def test_pieces_give_the_same_extra(tmp_path):
    folders = {name: tmp_path / name for name in ("plain", "pieces")}
    for folder in folders.values():
        folder.mkdir()
    plain = Parasitics(table_file(folders["plain"]))
    pieces = Parasitics(table_file(folders["pieces"], PIECES))
    doubled = with_m6_fingers(12)
    first = femtofarads(plain.extra(doubled, Junctions(), CORNER, VDD))
    second = femtofarads(pieces.extra(doubled, Junctions(), CORNER, VDD))
    print(f"plain {first}\npieces {second}")
    for node in first:
        assert close(first[node], second[node], 1e-6), node


def test_between_scales_each_pair(tmp_path):
    table = Parasitics(hand_table(tmp_path, {("n1", "out"): 3.529, ("out", "vss"): 17.92, ("vdd", "vss"): 36.64}))
    doubled = with_m6_fingers(12)
    pairs = {(first, second): value * 1e15 for first, second, value in table.between(doubled)}
    print(f"pairs at M6 of 12 fingers (fF): {pairs}")

    # Scale by the signal nets' mean ratio, and leave supply pairs
    out = (72 + 80 + 49) / (36 + 80 + 49)
    n1 = (40 + 5 + 72 + 1) / (40 + 5 + 36 + 1)
    expected = {("n1", "out"): 3.529 * (n1 + out) / 2, ("out", "vss"): 17.92 * out, ("vdd", "vss"): 36.64}
    assert set(pairs) == set(expected)
    for pair, value in expected.items():
        assert close(pairs[pair], value, 1e-6), pair


# Dummy gates and junctions

DUMMY_LEVELS = {"vdd": 1.8, "vss": 0.0, "inp": 0.9, "inn": 0.9, "out": 0.85, "ibias": 1.1, "pd": 0.0,
                "pdb": 1.8, "tail": 1.35, "mir": 0.62, "n1": 0.7, "z": 0.7}


@pytest.mark.parametrize("mir, n1", [(1.11, 0.26), (1.09, 0.24)], ids=["mir_inside", "n1_inside"])
def test_dummy_gates_by_hand(tmp_path, mir, n1):
    dummies = {("mir", "tail", "p", 0.4): 5.5, ("n1", "vss", "n", 0.6): 7.0, ("vss", "vss", "n", 0.4): 14.0}
    table = Parasitics(hand_table(tmp_path, {("n1", "out"): 3.529}, dummies=dummies))
    tables = Gates(0.25)
    levels = {**DUMMY_LEVELS, "mir": mir, "n1": n1}
    result = {(net, body): value * 1e15 for net, body, value in table.dummy_gates(tables, CORNER, levels)}
    print(f"mir at {mir} V and n1 at {n1} V under a 1.35 V tail, table VSB up to 0.25 V: {result} fF")

    # Scale the body part by width over the table's 10 um, and skip the dummy on vss
    assert set(result) == {("mir", "tail"), ("n1", "vss")}
    assert close(result[("mir", "tail")], 7.0 * 5.5 / 10, 1e-6)
    assert close(result[("n1", "vss")], 4.0 * 7.0 / 10, 1e-6)

    # Clip the bias just past 0.25 V and keep the one just inside
    calls = {device: call for device, *call in tables.calls}
    print(f"asked: {tables.calls}")
    assert len(tables.calls) == 2
    expected = {"pfet_01v8": (0.4e-6, min(1.35 - mir, 0.25)), "nfet_01v8": (0.6e-6, min(n1, 0.25))}
    for device, (length, reverse) in expected.items():
        corner, l, vgs, vds, vsb = calls[device]
        assert corner == CORNER and vgs == 0.0 and vds == 0.0
        assert close(l, length) and close(vsb, reverse), (device, calls[device])
    assert sorted(vsb for *_, vsb in tables.calls) == pytest.approx([0.24, 0.25], rel=1e-9, abs=0)


def test_dummy_on_its_own_body_is_skipped(tmp_path):
    table = Parasitics(hand_table(tmp_path, {("n1", "out"): 3.529}, dummies={("vss", "vss", "n", 0.4): 14.0,
                                                                           ("tail", "tail", "p", 0.4): 5.5}))
    tables = Gates(0.3)
    result = table.dummy_gates(tables, CORNER, DUMMY_LEVELS)
    print(f"dummies on vss in vss and tail in tail: {result}, asked {tables.calls}")
    assert result == [] and tables.calls == []


def test_junctions_by_hand(tmp_path):
    diffusion = {("mir", "n"): (1.0, 4.0), ("mir", "p"): (2.0, 6.0), ("out", "n"): (3.0, 8.0),
                 ("out", "p"): (4.0, 10.0), ("tail", "p"): (5.0, 12.0), ("vss", "n"): (6.0, 14.0),
                 ("n1", "p"): (-0.5, -1.0)}
    table = Parasitics(hand_table(tmp_path, {("n1", "out"): 3.529}, diffusion=diffusion))
    doubled = with_m6_fingers(12)
    tables = Junctions()
    result = {(net, body): value * 1e15 for net, body, value in table.junctions(doubled, tables, CORNER, DUMMY_LEVELS)}
    print(f"junctions at M6 of 12 fingers (fF): {result}")

    # Take n to vss, p on mir to the tail and p on out to vdd, and skip tail p, vss n and n1's shortfall
    out = (72 + 80 + 49) / (36 + 80 + 49)
    expected = {
        ("mir", "vss"): 1.0 + 0.4,
        ("mir", "tail"): 2.0 + 0.6,
        ("out", "vss"): (3.0 + 0.8) * out,
        ("out", "vdd"): (4.0 + 1.0) * out,
    }
    assert set(result) == set(expected)
    for key, value in expected.items():
        assert close(result[key], value, 1e-6), (key, result[key], value)

    # Check each junction's device and reverse bias, told apart by area
    print(f"asked: {tables.calls}")
    calls = {round(call[2] * 1e12, 6): call for call in tables.calls}
    assert len(tables.calls) == 4 and set(calls) == {1.0, 2.0, 3.0, 4.0}
    asked = {1.0: ("nfet_01v8", 0.62), 2.0: ("pfet_01v8", 1.35 - 0.62), 3.0: ("nfet_01v8", 0.85),
             4.0: ("pfet_01v8", 1.8 - 0.85)}
    for area, (device, bias) in asked.items():
        name, corner, _, _, width, reverse = calls[area]
        assert (name, corner, width) == (device, CORNER, 0.0), calls[area]
        assert close(reverse, bias), (area, reverse, bias)
