"""gm/ID tables against a direct simulation of one transistor."""

import pytest

from kelmo.devices import Bias, Junction
from kelmo.sweep import kit_library
from kelmo.tables import Tables
from spice import run_deck

FREQUENCY = 1e3


def direct(folder, device, w_um, l_um, vgs, vds):
    """ID, gm, gds, gmb, Cgg and Cm of one transistor at tt and 27 C, from an operating point and three AC runs."""
    sign = 1 if device == "nfet_01v8" else -1
    deck = f"""* {device} {w_um} x {l_um} um at VGS {vgs} V, VDS {vds} V
.lib {kit_library()} tt
.temp 27
vd d 0 dc {sign * vds} ac 0
vg g 0 dc {sign * vgs} ac 1
vb b 0 dc 0 ac 0
xm d g 0 b sky130_fd_pr__{device} w={w_um} l={l_um}
.control
set num_threads=1
op
let current = abs(i(vd))
let vth = abs(@m.xm.msky130_fd_pr__{device}[vth])
let vdsat = abs(@m.xm.msky130_fd_pr__{device}[vdsat])
let cm = -@m.xm.msky130_fd_pr__{device}[cdg] + @m.xm.msky130_fd_pr__{device}[cgd]
print current vth vdsat cm
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gm = abs(real(i(vd)))
let cgg = abs(imag(i(vg))) / (2 * pi * {FREQUENCY:g})
print gm cgg
alter vg ac=0
alter vd ac=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gds = abs(real(i(vd)))
print gds
alter vd ac=0
alter vb ac=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gmb = abs(real(i(vd)))
print gmb
.endc
.end
"""
    print(f"running ngspice on {device} {w_um} x {l_um} um")
    figures = run_deck(folder, deck, ("current", "vth", "vdsat", "cm", "gm", "cgg", "gds", "gmb"))
    return figures


def compare(tmp_path, device, w_um, l_um, vgs, vds):
    simulated = direct(tmp_path, device, w_um, l_um, vgs, vds)
    tables = Tables()
    w, l = w_um * 1e-6, l_um * 1e-6
    junction = Junction(w * 0.29e-6, w * 0.29e-6, 2 * (w + 0.29e-6), 2 * (w + 0.29e-6))
    point = tables.point(device, Bias(w, l, simulated["current"], vds, 0.0, junction), "tt_27")
    looked_up = {"gm": point.gm, "gds": point.gds, "cgg": point.cgs + point.cgd + point.cgb, "gmb": point.gmb,
                 "cm": point.cm}
    errors = {name: looked_up[name] / simulated[name] - 1 for name in looked_up}
    print(f"{device} {w_um} x {l_um} um at {simulated['current'] * 1e6:.3f} uA, VDS {vds} V: VGS {point.vgs:.4f} V "
          f"(direct {vgs} V), VTH {point.vth:.4f} V ({simulated['vth']:.4f}), VDSsat {point.vdsat:.4f} V "
          f"({simulated['vdsat']:.4f}), " + ", ".join(f"{name} {error:+.2%}" for name, error in errors.items()))
    return point, simulated, errors


# Widths and lengths off the grid (W = 10 um; L = 0.6 and 1 um around 0.7 um), in the model bin of W = 10 um
@pytest.mark.parametrize("device, vgs, vds", [("nfet_01v8", 0.75, 0.9), ("pfet_01v8", 1.05, 0.6)])
def test_one_point_off_the_grid(tmp_path, device, vgs, vds):
    point, simulated, errors = compare(tmp_path, device, 8, 0.7, vgs, vds)
    assert point.vgs == pytest.approx(vgs, abs=2e-3)
    assert point.vth == pytest.approx(simulated["vth"], abs=2e-3)
    assert point.vdsat == pytest.approx(simulated["vdsat"], abs=2e-3)
    for name, error in errors.items():
        assert abs(error) <= 0.02, f"{name} is {error:+.2%} off the direct simulation"


# Listed miss kelmo:miss:tables_finger_width: 5 um fingers fall in another model bin than the
# sweep's 10 um, and gds scaled by width reads 12% high
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss kelmo:miss:tables_finger_width")
def test_five_micron_fingers(tmp_path):
    _, _, errors = compare(tmp_path, "nfet_01v8", 5, 0.7, 0.75, 0.9)
    assert all(abs(errors[name]) <= 0.02 for name in ("gm", "gds", "cgg"))


# Listed miss kelmo:miss:tables_length_interpolation: between the grid's lengths gds follows the
# cubic in log L to within about 3%
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss kelmo:miss:tables_length_interpolation")
@pytest.mark.parametrize("l_um, vgs, vds", [(0.3, 0.7, 0.3), (3.0, 0.6, 1.2)])
def test_gds_between_lengths(tmp_path, l_um, vgs, vds):
    _, _, errors = compare(tmp_path, "nfet_01v8", 8, l_um, vgs, vds)
    assert all(abs(errors[name]) <= 0.02 for name in ("gm", "gds", "cgg"))


def test_drain_junction_matches_the_sweep():
    # The table's Cdb was taken at 0.29 um diffusions; the junction parts must rebuild it
    tables = Tables()
    for device in ("nfet_01v8", "pfet_01v8"):
        table = tables.table(device, "tt_27")
        area, perimeter = 10e-6 * 0.29e-6, 2 * (10e-6 + 0.29e-6)
        for index in (0, 9, 18):
            vds = table.vds[index]
            rebuilt = tables.junction(device, "tt_27", area, perimeter, 10e-6, vds)
            swept = table.data["cdb"][0, 3, index, 0]
            print(f"{device} Cdb at {vds:.1f} V: sweep {swept * 1e15:.4f} fF, junction parts {rebuilt * 1e15:.4f} fF")
            assert rebuilt == pytest.approx(swept, rel=0.01)
