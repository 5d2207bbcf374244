"""On-resistance study on switch cells of known resistance."""

import importlib.util
import subprocess

import pytest

from spice import ROOT

SPEC = importlib.util.spec_from_file_location("ron", ROOT / "study" / "switches" / "ron.py")
ron = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ron)


def test_resistor_switches_read_their_values(tmp_path, monkeypatch):
    monkeypatch.setattr(ron, "SWITCHES", ROOT / "tests" / "cases" / "resistor_switches.spice")
    values = ron.run("tt", 1.8, 27, tmp_path)
    for index, level in enumerate(ron.LEVELS):
        print(f"{level} V: {values[f'r_switch_n_{index}']:.3f}, {values[f'r_switch_tg_in_{index}']:.3f}, "
              f"{values[f'r_switch_tg_ref_{index}']:.3f} Ohm")
        assert values[f"r_switch_n_{index}"] == pytest.approx(1000, rel=1e-6)
        assert values[f"r_switch_tg_in_{index}"] == pytest.approx(2200, rel=1e-6)
        assert values[f"r_switch_tg_ref_{index}"] == pytest.approx(470, rel=1e-6)


def test_nmos_switch_against_one_device(tmp_path):
    # Compare with a direct run of one nfet drawn as switch_n draws it, with its own source and sense
    values = ron.run("tt", 1.8, 27, tmp_path)
    deck = ron.deck("tt", 1.8, 27).split(".control")[0]
    deck += "xm a g b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
    deck += "nrd=0.145 nrs=0.145\nvb b 0 0.299\nva 0 a -0.3\n"
    deck += ".control\nop\nlet r = 1e-3/i(va)\necho r_single = $&r\n.endc\n.end\n"
    (tmp_path / "single.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "single.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    single = float(next(line.split("=")[1] for line in done.stdout.splitlines() if line.startswith("r_single")))
    print(f"switch_n at 0.3 V {values['r_switch_n_0']:.1f} Ohm, one nfet {single:.1f} Ohm")
    assert values["r_switch_n_0"] == pytest.approx(single, rel=0.02)


def test_missing_cells_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(ron, "SWITCHES", tmp_path / "absent.spice")
    with pytest.raises(SystemExit):
        ron.run("tt", 1.8, 27, tmp_path)
