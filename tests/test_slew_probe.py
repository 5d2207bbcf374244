"""Ammeters of the slew study."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
spec = importlib.util.spec_from_file_location("probe", ROOT / "study" / "slew" / "probe.py")
probe = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe)
NETS = dict(zip((*probe.PORTS, "tail", "mir", "n1", "z"),
                ("vdd", "vss", "inp", "inn", "out", "ibias", "pd", "tail", "mir", "n1", "z")))


def test_ammeters_sit_at_each_group_s_drain():
    lines = probe.probed(CASES / "flat_small.spice", NETS)
    for line in lines:
        print(line)
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}

    # M2's fingers face either way; M5's drain is its source terminal in Magic's order
    assert devices["X0"][1:4] == ["probe_m2", "inp", "tail"]
    assert devices["X1"][1:4] == ["tail", "inp", "probe_m2"]
    assert devices["X2"][1:4] == ["probe_m1", "inn", "tail"]
    assert devices["X3"][1:4] == ["vdd", "ibias", "probe_m5"]
    assert devices["X4"][1:4] == ["mir", "mir", "tail"]
    assert devices["X5"][1:3] == ["probe_cc", "out"]
    assert "vprobe_m5 probe_m5 tail 0" in lines
    assert "vprobe_cc z probe_cc 0" in lines
    assert lines[0] == ".subckt ota vdd vss inp inn out ibias pd"


def test_missing_group_fails():
    with pytest.raises(SystemExit, match="no device of m5"):
        probe.probed(CASES / "flat_no_m5.spice", NETS)


def test_other_netlist_fails():
    with pytest.raises(SystemExit, match="not Magic's flat netlist"):
        probe.probed(ROOT / "tests" / "cases" / "linear_ota.spice", NETS)


def test_unknown_corner_fails():
    with pytest.raises(SystemExit, match="no corner nokit_27"):
        probe.corner_header("nokit_27", ROOT / "signoff" / "ota.toml")


def test_corner_header_takes_the_corner_s_models():
    lines = probe.corner_header("ss_m40_1v62", ROOT / "signoff" / "ota.toml")
    print("\n".join(lines))
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("res_high__cap_high.spice") for line in lines)
    assert ".temp -40" in lines and ".param vdd=1.62" in lines
