"""Extraction of the thesis's Appendix C netlist."""

import importlib.util

import pytest

from kelmo.devices import Level1
from spice import ROOT

FIXTURES = ROOT / "tests" / "fixtures"
EXCERPT = FIXTURES / "thesis_appendix_c_excerpt.md"
SCRIPT = ROOT / "examples" / "thesis_0p8um" / "extract_appendix_c.py"

spec = importlib.util.spec_from_file_location("extract_appendix_c", SCRIPT)
extractor = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extractor)


def test_excerpt_gives_the_committed_fixtures(tmp_path):
    print(f"extracting {EXCERPT.name}")
    assert extractor.main([str(EXCERPT), "--out", str(tmp_path)]) == 0
    for name in ("thesis_appendix_c_cards.lib", "thesis_appendix_c.spice"):
        assert (tmp_path / name).read_text() == (FIXTURES / name).read_text(), name


def test_statements_are_split_where_the_copy_runs_them_together():
    cards, netlist = extractor.extract(EXCERPT.read_text())
    assert [card.split()[1] for card in cards] == ["pmos1", "nmos1"]
    assert netlist[0] == "x1 1 2 3 4 5 opamp"
    assert netlist[1] == ".subckt opamp 1 2 7 4 10"
    assert [line.split()[0] for line in netlist[2:10]] == [f"m{index}" for index in range(1, 9)]
    assert netlist[10:] == ["rc 6 9 500k", "cc 9 7 3.5p", "ibias 8 gnd 10u", ".ends"]


def test_cards_load_as_level_1():
    model = Level1.load(FIXTURES / "thesis_appendix_c_cards.lib")
    assert model.card("nmos1")["kp"] == pytest.approx(110e-6)
    assert model.card("pmos1")["lambda"] == pytest.approx(0.05)
    assert model.polarity("pmos1") == "p"


@pytest.mark.parametrize("old, new, message", [
    ("m3 5 5 10 10 nmos1", "m3 5 5 10 nmos1", "needs four nodes and a model"),
    ("rc 6 9 500k", "rc 6 9 5o0k", "'5o0k' is not a number"),
    ("cc 9 7 3.5p", "cc 9 7 3.5p w=2u", "does not start a statement"),
    ("w=588u", "w=588u q=1", "q, which is not a geometry"),
    ("ad=18p as=18p", "ad=18p as=", "is not key=value"),
    ("m5 3 8 4 4 pmos1", "m5 3 8 4 4 pmos9", "model pmos9, which is not defined"),
    ("x1 1 2 3 4 5 opamp", "x1 1 2 3 4 5 opamp2", "subcircuit opamp2, which is not defined"),
    ("m8 8 8 4 4", "m7 8 8 4 4", "element m7 defined twice"),
    (".model nmos1 nmos", ".model nmos1 bjt", "not nmos or pmos"),
    ("10u .ends", "10u .end", "Appendix C has no .ends"),
    ("# Appendix C", "# Appendix D", "no Appendix C heading"),
    (".subckt opamp", ".subckx opamp", ".subckx is not a card of this netlist"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = EXCERPT.read_text()
    assert old in text, old
    garbled = tmp_path / "garbled.md"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(extractor.ExtractError, match=message):
        extractor.extract(garbled.read_text())
    assert extractor.main([str(garbled), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_missing_reference_fails(tmp_path, capsys):
    assert extractor.main([str(tmp_path / "nothing.md"), "--out", str(tmp_path)]) == 1
    assert "nothing.md" in capsys.readouterr().err
