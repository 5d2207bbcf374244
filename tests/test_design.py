"""Design-point reader and netlist writer."""

import re

import pytest

from kelmo import design, emit
from spice import ROOT

CASES = ROOT / "tests" / "cases"
OTA = ROOT / "cells" / "ota" / "design.toml"
GOOD = CASES / "design_good.toml"


def test_reads_a_good_design_point():
    point = design.load(GOOD)
    assert point.cell == "ota"
    assert point.vcm == pytest.approx(0.3)
    assert set(point.transistors) == set(design.TRANSISTORS)
    assert point.device("m1").kind == "pfet_01v8"
    assert point.device("cc").kind == "cap_mim_m3_1"


def test_missing_width_fails_by_name():
    with pytest.raises(design.DesignError, match=r"\[device\.m6\]: missing w"):
        design.load(CASES / "design_missing_w6.toml")


def test_garbled_file_fails():
    with pytest.raises(design.DesignError, match="not a TOML file"):
        design.load(CASES / "design_garbled.toml")


def test_absent_file_fails(tmp_path):
    with pytest.raises(design.DesignError, match="cannot read"):
        design.load(tmp_path / "nothing.toml")


@pytest.mark.parametrize("change, message", [
    (("[device.m4]\nw = 5.0", "[device.m4]\nw = -5.0"), "must be above zero"),
    (("[device.m4]\nw = 5.0", "[device.m4]\nw = 0.41"), "under the kit's 0.42 um"),
    (("[device.m5]\nw = 5.0\nl = 1.0", "[device.m5]\nw = 5.0\nl = 0.14"), "under the kit's 0.15 um"),
    (("[device.m7]\nw = 5.0\nl = 1.0\nfingers = 16", "[device.m7]\nw = 5.0\nl = 1.0\nfingers = 1.5"), "whole number"),
    (("[device.rc]\nw = 5.73\nl = 2.08", "[device.rc]\nw = 5.73\nl = 0.50"), "under 0.51 um"),
    (("[device.rc]\nw = 5.73", "[device.rc]\nw = 5.0"), "not one of the kit's widths"),
    (("[device.cc]\nw = 24.5", "[device.cc]\nw = 30.5"), "MiM side must lie within"),
    (("[device.m1]\nw = 5.0", "[device.m1]\nkind = \"nfet_01v8\"\nw = 5.0"), "kind must be pfet_01v8"),
    (("cell = \"ota\"", "cell = \"ota\"\ngain = 3"), "unknown key gain"),
])
def test_values_out_of_range_fail(change, message):
    text = GOOD.read_text()
    assert change[0] in text
    with pytest.raises(design.DesignError, match=message):
        design.parse(text.replace(*change, 1), "case")


def test_limits_just_inside_pass():
    text = GOOD.read_text().replace("[device.m4]\nw = 5.0", "[device.m4]\nw = 0.42", 1)
    text = text.replace("[device.rc]\nw = 5.73\nl = 2.08", "[device.rc]\nw = 5.73\nl = 0.51", 1)
    point = design.parse(text, "case")
    assert point.device("m4").w == pytest.approx(0.42)
    assert point.device("rc").l == pytest.approx(0.51)


def test_netlist_follows_the_design_point():
    point = design.load(OTA)
    text = emit.netlist(point)
    assert re.search(r"(?m)^\.subckt ota vdd vss inp inn out ibias pd$", text)
    for transistor in point.transistors.values():
        line = re.search(rf"(?m)^x{transistor.name} (.*)$", text)[1]
        nodes, kind, *sizes = line.split(" sky130_fd_pr__")[0].split(), *line.split(" sky130_fd_pr__")[1].split()
        assert " ".join(nodes) == transistor.nodes
        assert kind == transistor.kind
        values = dict(word.split("=") for word in sizes)
        assert float(values["w"]) == pytest.approx(transistor.w * transistor.fingers)
        assert float(values["l"]) == pytest.approx(transistor.l)
        assert int(values["nf"]) == transistor.fingers
    assert re.search(r"(?m)^xrc n1 z vss sky130_fd_pr__res_xhigh_po_5p73 l=", text)
    assert re.search(r"(?m)^xcc z out sky130_fd_pr__cap_mim_m3_1 w=", text)
    assert " m=" not in text


def test_committed_netlist_is_the_written_one(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert (ROOT / "cells" / "ota" / "ota.spice").read_text() == emit.netlist(design.load("cells/ota/design.toml"))


def test_junctions_of_two_fingers():
    # Two fingers of 5 um share the drain: one drain strip, two source strips
    point = design.load(GOOD)
    sizes = emit._junctions(point.device("m8"))
    assert sizes["ad"] == pytest.approx(1 * 5 * 0.29)
    assert sizes["as"] == pytest.approx(2 * 5 * 0.29)
    assert sizes["pd"] == pytest.approx(2 * (5 + 0.29))
    assert sizes["ps"] == pytest.approx(4 * (5 + 0.29))


def test_layout_parameters_carry_every_size():
    point = design.load(OTA)
    text = emit.layout_parameters(point)
    for name, transistor in point.transistors.items():
        assert f"set dp({name}.fingers) {transistor.fingers}" in text
    assert f"set dp(rc.l) {point.device('rc').l:g}" in text


def test_reads_the_ota_design_point():
    assert design.load(OTA).cell == "ota"
