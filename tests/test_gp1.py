"""GP1 fit against exact power laws, hand arithmetic and the tables."""

import math
from pathlib import Path

import numpy
import pytest

from kelmo import gp1
from kelmo.devices import ModelError
from kelmo.sweep import DEVICES, KIT, QUANTITIES, locked_corners, table_name
from kelmo.tables import Tables

CASES = Path(__file__).resolve().parent / "cases"
REGIONS = CASES / "gp1_regions.toml"
PROJECT = Path(__file__).resolve().parents[1]

# Grid of the synthetic tables. Each edge of the regions and bands in gp1_regions.toml has a grid
# value on it and one just past it: L 0.24 | 0.25 and 1.0 | 1.01 um, VDS 0.19 | 0.2 and 0.4 | 0.41 V.
WIDTH = 10e-6
LENGTHS_UM = (0.15, 0.24, 0.25, 0.5, 1.0, 1.01, 2.0)
VDS = (0.1, 0.19, 0.2, 0.3, 0.4, 0.41, 0.5, 0.9, 1.6)
VGS = tuple(round(0.1 * step, 6) for step in range(9))

# gm/ID along VGS: the peak is at the third step, 10 and 20 lie on its weak side, and the strong side
# holds 22.01 | 22.0 and 5.0 | 4.99 at the region's edges of 5 and 22 /V
GM_ID = (10.0, 20.0, 30.0, 22.01, 22.0, 15.0, 10.0, 5.0, 4.99)
KEPT_STEPS = (4, 5, 6, 7)

# Exact laws in the thesis's units (mS, um, mA): k, b, c
LAWS = {"nfet_01v8": (0.05, -0.9, 0.85), "pfet_01v8": (0.4, -1.5, 1.1)}


def synthetic(device, corner, law=None, vdsat=0.05):
    """Arrays of a table whose gds follows g_d = k W^(1-c) L^b I_D^c exactly at VSB = 0."""
    k, b, c = law or LAWS[device]
    shape = (2, len(LENGTHS_UM), len(VDS), len(VGS))
    lengths = numpy.array(LENGTHS_UM)[:, None, None]
    steps = numpy.arange(len(VGS))[None, None, :]
    current = numpy.broadcast_to(1e-6 * 2.0 ** steps / lengths, shape[1:]).copy()
    ratio = numpy.broadcast_to(numpy.array(GM_ID), shape[1:])
    width_um = WIDTH * 1e6
    conductance = 1e-3 * k * width_um ** (1 - c) * lengths ** b * (current * 1e3) ** c
    arrays = {name: numpy.ones(shape) for name in QUANTITIES}
    arrays["id"] = numpy.stack([current, current])
    arrays["gm"] = numpy.stack([ratio * current, ratio * current])
    # The VSB = 0.3 V slot doubles gds, so that a fit of the wrong slot shows
    arrays["gds"] = numpy.stack([conductance, 2 * conductance])
    arrays["vdsat"] = numpy.full(shape, vdsat)
    junction_v = numpy.array(VDS)
    return dict(
        arrays,
        vgs=numpy.array(VGS), vds=numpy.array(VDS), vsb=numpy.array([0.0, 0.3]), length=numpy.array(LENGTHS_UM) * 1e-6,
        junction_v=junction_v, junction_area=numpy.ones(junction_v.size), junction_perimeter=numpy.ones(junction_v.size),
        junction_gate_edge=numpy.ones(junction_v.size),
        kit=numpy.array(KIT), device=numpy.array(device), corner=numpy.array(corner), process=numpy.array(corner[:2]),
        temp=numpy.array(27.0), width=numpy.array(WIDTH), diffusion=numpy.array(0.29e-6),
    )


def write_tables(folder, **changes):
    """Synthetic tables of both devices at every locked corner."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in locked_corners():
        for device in DEVICES:
            arrays = synthetic(device, corner.name)
            for name, change in changes.items():
                arrays[name] = change(arrays[name])
            numpy.savez_compressed(folder / table_name(device, corner.name), **arrays)
    return Tables(folder)


@pytest.fixture
def tables(tmp_path):
    return write_tables(tmp_path / "tables")


@pytest.fixture
def regions():
    return gp1.read_regions(REGIONS)


def regions_with(tmp_path, old, new):
    """gp1_regions.toml with one piece of text replaced, read back."""
    text = REGIONS.read_text()
    assert old in text, f"{old!r} is not in {REGIONS}"
    path = tmp_path / "regions.toml"
    path.write_text(text.replace(old, new, 1))
    return gp1.read_regions(path)


def selected(table, region, band):
    inside = gp1.mask(table, region, band)
    lengths, vds, steps = numpy.nonzero(inside)
    return (sorted({round(table.length[i] * 1e6, 6) for i in lengths}), sorted({float(table.vds[i]) for i in vds}),
            sorted({int(i) for i in steps}), int(inside.sum()))


# Fit of exact power laws

@pytest.mark.parametrize("device", sorted(LAWS))
def test_fit_recovers_an_exact_power_law(tables, regions, device):
    k, b, c = LAWS[device]
    result = gp1.fit(tables, device, "tt_27", "low", regions)
    print(f"{device}: k = {result.k:.6g}, a = {result.a:.6f}, b = {result.b:.6f}, c = {result.c:.6f},"
          f" {result.count} points; the law has k = {k}, b = {b}, c = {c}")
    assert result.k == pytest.approx(k, rel=1e-9)
    assert result.b == pytest.approx(b, abs=1e-9)
    assert result.c == pytest.approx(c, abs=1e-9)
    # a = 1 - c: 0.15 for the NMOS law and -0.1 for the PMOS one
    assert result.a == pytest.approx(1 - c, abs=1e-9)
    # 3 lengths (0.25, 0.5, 1.0 um) x 3 VDS (0.2, 0.3, 0.4 V) x 4 VGS steps on the strong side = 36
    assert result.count == 36
    assert result.band == gp1.Band("low", 0.2, 0.4)
    assert (result.device, result.corner) == (device, "tt_27")


def test_fit_of_a_band_takes_the_union_of_its_users(tmp_path):
    # M3, the first of the three NMOS devices in the low band, reaches 2 um; M6 alone uses the high band
    tables = write_tables(tmp_path / "tables")
    regions = regions_with(tmp_path, '[device.m3]\nkind = "nfet_01v8"\nbands = ["low"]\nl_um = [0.25, 1.0]',
                           '[device.m3]\nkind = "nfet_01v8"\nbands = ["low"]\nl_um = [0.25, 2.0]')
    low = gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)
    high = gp1.fit(tables, "nfet_01v8", "tt_27", "high", regions)
    print(f"low band {low.count} points, high band {high.count} points")
    # Low: L 0.25, 0.5, 1.0, 1.01, 2.0 um x VDS 0.2, 0.3, 0.4 V x 4 steps = 60
    assert low.count == 60
    # High: M6's L 0.25, 0.5, 1.0 um x VDS 0.9, 1.6 V x 4 steps = 24
    assert high.count == 24


def test_conductance_of_the_thesis_eq_20_by_hand():
    # g_d = 0.031 x 10^0.18 x 2^-1.14 x 0.1^0.82 mS at W = 10 um, L = 2 um, I_D = 0.1 mA
    #     = 0.031 x 10^-0.64 x 2^-1.14 = 0.031 x 0.2290868 x 0.4537596 = 3.22246e-3 mS
    eq20 = gp1.THESIS[0]
    assert (eq20.k, eq20.a, eq20.b, eq20.c) == (3.1e-2, 0.18, -1.14, 0.82)
    value = gp1.conductance(eq20, 10e-6, 2e-6, 100e-6)
    print(f"eq 20 at 10 um / 2 um / 0.1 mA: {value * 1e6:.5f} uS")
    assert value == pytest.approx(3.22246e-6, rel=1e-5)


def test_conductance_scales_with_width_at_a_fixed_current_density():
    # a = 1 - c: g_d(2W, 2I) = 2 g_d(W, I). k = 0.05, a = 0.15, b = -0.9, c = 0.85 at 20 um, 1 um, 0.05 mA:
    # 0.05 x 20^0.15 x 1 x 0.05^0.85 = 0.05 x 1.567309 x 0.078365 = 6.14114e-3 mS
    law = gp1.Fit("nfet_01v8", "tt_27", gp1.Band("low", 0.2, 0.4), 1, 0.05, 0.15, -0.9, 0.85)
    single = gp1.conductance(law, 20e-6, 1e-6, 50e-6)
    assert single == pytest.approx(6.14114e-6, rel=1e-5)
    assert gp1.conductance(law, 40e-6, 1e-6, 100e-6) == pytest.approx(2 * single, rel=1e-12)


def test_conductance_matches_a_table_point_in_si(tables, regions):
    fitted = gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)
    table = tables.table("nfet_01v8", "tt_27")
    # L = 0.5 um (index 3), VDS = 0.3 V (index 3), VGS step 5
    current, conductance = table.data["id"][0, 3, 3, 5], table.data["gds"][0, 3, 3, 5]
    value = gp1.conductance(fitted, table.width, 0.5e-6, current)
    print(f"table gds {conductance:.6g} S, fit {value:.6g} S")
    assert value == pytest.approx(conductance, rel=1e-9)


@pytest.mark.parametrize("w, l, current", [(0.0, 1e-6, 1e-5), (1e-5, -1e-6, 1e-5), (1e-5, 1e-6, 0.0)])
def test_conductance_needs_positive_sizes_and_current(w, l, current):
    with pytest.raises(ModelError, match="above zero"):
        gp1.conductance(gp1.THESIS[0], w, l, current)


# Edges of bands and regions

def test_points_just_inside_each_edge_are_kept_and_just_outside_dropped(tables, regions):
    table = tables.table("nfet_01v8", "tt_27")
    lengths, vds, steps, count = selected(table, regions.devices["m6"], regions.band("low"))
    print(f"L {lengths} um, VDS {vds} V, VGS steps {steps}, {count} points")
    # L 0.24 and 1.01 um dropped, 0.25 and 1.0 um kept
    assert lengths == [0.25, 0.5, 1.0]
    # VDS 0.19 and 0.41 V dropped, 0.2 and 0.4 V kept
    assert vds == [0.2, 0.3, 0.4]
    # gm/ID 22.01 and 4.99 dropped, 22.0 and 5.0 kept, 10 and 20 on the weak side dropped
    assert steps == list(KEPT_STEPS)
    assert [GM_ID[step] for step in steps] == [22.0, 15.0, 10.0, 5.0]


def test_peak_inside_the_range_is_kept_and_its_weak_side_dropped(tmp_path, regions):
    # gm/ID of 10, 20, 21.5, 21.0, 20.5, ... peaks at 21.5 inside the range, so step 2 is kept and
    # step 1, at 20 on the weak side, is not
    def lower_peak(array):
        array = array.copy()
        for step, ratio in ((2, 21.5), (3, 21.0), (4, 20.5)):
            array[..., step] *= ratio / GM_ID[step]
        return array

    tables = write_tables(tmp_path / "tables", gm=lower_peak)
    _, _, steps, _ = selected(tables.table("nfet_01v8", "tt_27"), regions.devices["m3"], regions.band("low"))
    print(f"VGS steps kept: {steps}")
    assert steps == [2, 3, 4, 5, 6, 7]


def test_high_band_edges(tables, regions):
    table = tables.table("nfet_01v8", "tt_27")
    _, vds, _, _ = selected(table, regions.devices["m6"], regions.band("high"))
    # 0.5 V lies under the band, 0.9 and 1.6 V on its edges
    assert vds == [0.9, 1.6]


def test_saturation_margin_just_met_and_just_missed(tmp_path):
    # VDS - VDSsat of 0.05 V at step 5 and 0.049 V at step 6, against a margin of 0.05 V
    def vdsat(array):
        array = array.copy()
        vds = numpy.array(VDS)[None, None, :]
        array[..., 5] = vds - 0.05
        array[..., 6] = vds - 0.049
        return array

    tables = write_tables(tmp_path / "tables", vdsat=vdsat)
    regions = regions_with(tmp_path, "saturation_margin = 0.0", "saturation_margin = 0.05")
    _, _, steps, _ = selected(tables.table("nfet_01v8", "tt_27"), regions.devices["m3"], regions.band("low"))
    print(f"VGS steps kept: {steps}")
    assert steps == [4, 5, 7]


def test_fit_reads_the_vsb_slot_of_the_regions(tmp_path, tables):
    # The VSB = 0.3 V slot holds twice the law's gds, so k doubles and b and c stay
    regions = regions_with(tmp_path, "vsb = 0.0", "vsb = 0.3")
    result = gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)
    assert result.k == pytest.approx(2 * LAWS["nfet_01v8"][0], rel=1e-9)
    assert result.c == pytest.approx(LAWS["nfet_01v8"][2], abs=1e-9)


def test_vsb_off_the_grid_fails(tmp_path, tables):
    regions = regions_with(tmp_path, "vsb = 0.0", "vsb = 0.1")
    with pytest.raises(ModelError, match="VSB = 0.1 V is not on the table's grid"):
        gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)


# Errors, medians and worst cases

def test_errors_of_an_exact_fit_and_of_a_doubled_one(tables, regions):
    fitted = gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)
    exact = gp1.errors(fitted, tables, regions.devices["m3"])
    assert exact.size == 36
    assert numpy.max(numpy.abs(exact)) < 1e-9

    # A fit with twice the k overstates every point by 100 %, and half the k understates it by 50 %
    doubled = gp1.Fit(**{**fitted.__dict__, "k": 2 * fitted.k})
    halved = gp1.Fit(**{**fitted.__dict__, "k": fitted.k / 2})
    assert gp1.errors(doubled, tables, regions.devices["m3"]) == pytest.approx(numpy.full(36, 1.0))
    assert gp1.errors(halved, tables, regions.devices["m3"]) == pytest.approx(numpy.full(36, -0.5))


def test_errors_with_a_swapped_exponent_sign(tables, regions):
    fitted = gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)
    swapped = gp1.Fit(**{**fitted.__dict__, "b": -fitted.b})
    median, worst = gp1.summary(gp1.errors(swapped, tables, regions.devices["m3"]))
    # At L = 1 um the sign of b does not matter, so the median is not zero; at 0.25 um the fit is
    # 0.25^0.9 / 0.25^-0.9 = 0.25^1.8 = 0.0825 of the table, an error of -91.8 %
    print(f"b = {swapped.b}: median {median:.3f}, worst {worst:.4f}")
    assert worst == pytest.approx(0.25 ** 1.8 - 1, rel=1e-9)


@pytest.mark.parametrize("relative, median, worst", [
    ([0.1, -0.4, 0.2], 0.2, -0.4),
    ([0.1, -0.4, 0.2, 0.3], 0.25, -0.4),
    ([-0.3, 0.1], 0.2, -0.3),
    ([0.1, -0.3], 0.2, -0.3),
    ([0.3, -0.1], 0.2, 0.3),
    ([-0.1, 0.3], 0.2, 0.3),
])
def test_summary_median_on_odd_and_even_counts_and_worst_in_both_orders(relative, median, worst):
    # Odd: |0.1|, |0.2|, |-0.4| -> 0.2. Even: 0.1, 0.2, 0.3, 0.4 -> (0.2 + 0.3) / 2 = 0.25
    assert gp1.summary(relative) == pytest.approx((median, worst))


def test_summary_of_no_errors_fails():
    with pytest.raises(ModelError, match="no errors"):
        gp1.summary([])


@pytest.mark.parametrize("rows, corner", [
    ([("tt_27", "low", 0.1, 0.3), ("ff_125", "mid", 0.2, -0.5)], "ff_125"),
    ([("ff_125", "mid", 0.2, -0.5), ("tt_27", "low", 0.1, 0.3)], "ff_125"),
    ([("tt_27", "low", 0.1, 0.5), ("ff_125", "mid", 0.2, -0.3)], "tt_27"),
    ([("ff_125", "mid", 0.2, -0.3), ("tt_27", "low", 0.1, 0.5)], "tt_27"),
])
def test_worst_corner_in_both_orders(rows, corner):
    assert gp1.worst_case(rows)[0] == corner


def test_worst_of_no_rows_fails():
    with pytest.raises(ModelError, match="no error rows"):
        gp1.worst_case([])


def test_errors_refuse_a_region_of_another_kind_or_band(tables, regions):
    fitted = gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)
    with pytest.raises(ModelError, match="m1 is a pfet_01v8"):
        gp1.errors(fitted, tables, regions.devices["m1"])
    high = gp1.fit(tables, "nfet_01v8", "tt_27", "high", regions)
    with pytest.raises(ModelError, match="m3 does not use band high"):
        gp1.errors(high, tables, regions.devices["m3"])


def test_vds_medians_of_an_exact_law_are_zero(tables, regions):
    whole, split = gp1.vds_medians(tables, "nfet_01v8", "tt_27", "low", regions)
    assert whole < 1e-9 and split < 1e-9


def test_vds_medians_see_a_vds_dependence(tmp_path):
    # gds rising 1 + VDS on top of the law: the band fit keeps an error, k at each VDS removes it
    def rising(array):
        return array * (1 + numpy.array(VDS))[None, None, :, None]

    tables = write_tables(tmp_path / "tables", gds=rising)
    whole, split = gp1.vds_medians(tables, "nfet_01v8", "tt_27", "low", gp1.read_regions(REGIONS))
    print(f"median {whole:.4f}, with k at each VDS {split:.2e}")
    # The fit takes the geometric mean m = (1.2 x 1.3 x 1.4)^(1/3) = 1.29743 of the three factors, so its
    # error m / (1 + VDS) - 1 is +8.1 % at 0.2 V, -0.2 % at 0.3 V and -7.3 % at 0.4 V, twelve points each.
    # The median of the 36 magnitudes lies among the twelve of 0.4 V: 1 - 1.29743 / 1.4 = 7.326 %
    mean = math.exp(numpy.mean(numpy.log([1.2, 1.3, 1.4])))
    assert whole == pytest.approx(1 - mean / 1.4, rel=1e-9)
    assert whole == pytest.approx(0.07326, abs=1e-5)
    assert split < 1e-9


# Missing and garbled inputs

def test_missing_table_names_make_tables(tmp_path, regions):
    tables = Tables(tmp_path / "empty")
    with pytest.raises(ModelError, match="`make tables` builds it"):
        gp1.fit(tables, "nfet_01v8", "tt_27", "low", regions)


def test_kit_not_on_this_machine_fails(tmp_path, capsys):
    code = gp1.main(["--tables", str(tmp_path), "--regions", str(REGIONS), "--kit", "nokit"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "kit nokit is not on this machine" in error


def test_main_without_tables_fails_and_writes_no_report(tmp_path, capsys):
    report = tmp_path / "gp1.rst"
    code = gp1.main(["--tables", str(tmp_path / "none"), "--regions", str(REGIONS), "--report", str(report)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "make tables" in error
    assert not report.exists()


def test_garbled_regions_file_fails():
    with pytest.raises(ModelError, match="gp1_garbled_regions.toml: not a readable regions file"):
        gp1.read_regions(CASES / "gp1_garbled_regions.toml")


def test_missing_regions_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read regions file"):
        gp1.read_regions(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ('bands = ["low", "high"]', 'bands = ["low", "top"]', "device m6: unknown band 'top'"),
    ('kind = "nfet_01v8"', 'kind = "nfet_03v3"', "kind 'nfet_03v3' is not a device of the tables"),
    ("[device.m8]", "[device.m9]", "m9 is not a device of the OTA"),
    ("l_um = [0.25, 1.0]", "l_um = [1.0, 0.25]", r"l_um = \[1.0, 0.25\] falls"),
    ("gm_id = [5.0, 22.0]", "gm_id = [5.0]", "gm_id must be a list of two numbers"),
    ("gm_id = [5.0, 22.0]", 'gm_id = [5.0, "22"]', "is not a number"),
    ("l_um = [0.25, 1.0]", "l_um = [0.0, 1.0]", "must be above zero"),
    ("vds = [0.2, 0.4]", "vds = [0.4, 0.2]", "falls"),
    ("vds = [0.2, 0.4]", "volts = [0.2, 0.4]", "unknown key volts"),
    ("saturation_margin = 0.0\n", "", "missing saturation_margin"),
    ('bands = ["low"]', "bands = []", "bands must be a list of band names"),
])
def test_garbled_region_entries_fail(tmp_path, old, new, message):
    with pytest.raises(ModelError, match=message):
        regions_with(tmp_path, old, new)


def test_region_missing_a_device_fails(tmp_path):
    text = REGIONS.read_text()
    path = tmp_path / "regions.toml"
    path.write_text(text[:text.index("[device.m8]")])
    with pytest.raises(ModelError, match="no region for m8"):
        gp1.read_regions(path)


def test_band_with_no_points_fails(tmp_path, tables):
    # The synthetic tables peak at gm/ID = 30, so a range of 40 to 50 holds no point
    regions = regions_with(tmp_path, 'bands = ["low", "high"]\nl_um = [0.25, 1.0]\ngm_id = [5.0, 22.0]',
                           'bands = ["low", "high"]\nl_um = [0.25, 1.0]\ngm_id = [40.0, 50.0]')
    with pytest.raises(ModelError, match="nfet_01v8 at tt_27, band high: no table points"):
        gp1.fit(tables, "nfet_01v8", "tt_27", "high", regions)


def test_band_used_by_no_device_of_the_kind_fails(tables, regions):
    with pytest.raises(ModelError, match="no pfet_01v8 device uses band mid"):
        gp1.fit(tables, "pfet_01v8", "tt_27", gp1.Band("mid", 0.4, 0.9), regions)


def test_unknown_band_name_fails(tables, regions):
    with pytest.raises(ModelError, match="no band 'mid'"):
        gp1.fit(tables, "nfet_01v8", "tt_27", "mid", regions)


def test_region_of_one_length_cannot_fit_b(tmp_path, tables):
    regions = regions_with(tmp_path, 'bands = ["low", "high"]\nl_um = [0.25, 1.0]', 'bands = ["low", "high"]\nl_um = [0.5, 0.5]')
    with pytest.raises(ModelError, match="every point is at L = 0.5 um, so b cannot be fitted"):
        gp1.fit(tables, "nfet_01v8", "tt_27", "high", regions)


# Report

def test_report_of_synthetic_tables(tmp_path, tables):
    report = tmp_path / "gp1.rst"
    code = gp1.main(["--tables", str(tables.folder), "--regions", str(REGIONS), "--report", str(report)])
    assert code == 0
    text = report.read_text()
    lines = text.splitlines()
    print("\n".join(lines[:18]))
    assert lines[0].startswith(".. Generated by python3 -m kelmo.gp1 --tables")
    assert "This page is generated by ``python3 -m kelmo.gp1" in text
    assert "Commit" in text and "Date (UTC)" in text
    assert "Design of Op-Amp for Analog to Digital Converters" in text
    assert "thesis eq 22, PMOS" in text
    # Exact laws leave no error, so every device's worst reads 0 %
    for name in gp1.OTA:
        assert any(line.startswith(f"{name.upper()}      ") and line.split()[1:3] == ["0", "%"] for line in lines), name
    # Tables without sweep decks are not said to come from make tables
    assert "not all swept by ``make tables`` here" in text


def test_tables_note_names_make_tables_where_every_deck_is_there(tmp_path, tables):
    corners = tables.corners
    for device in DEVICES:
        for corner in corners:
            deck = tables.folder / "runs" / f"{device}_{corner}" / "sweep.sp"
            deck.parent.mkdir(parents=True)
            deck.write_text("* gm/ID sweep\n")
    note = gp1.tables_note(tables.folder, corners)
    print(note)
    assert "18 tables swept by ``make tables`` (``python3 -m kelmo.sweep``) on this machine" in note
    deck.unlink()
    assert "not all swept" in gp1.tables_note(tables.folder, corners)


# The project's own regions and tables

def test_project_regions_read():
    regions = gp1.read_regions()
    print({name: (region.kind, region.bands) for name, region in regions.devices.items()})
    assert sorted(regions.devices) == list(gp1.OTA)
    # O5: M6 has a band of its own at the follower's 0.3 V, apart from the bands that hold 0.9 V
    low = [regions.band(name) for name in regions.devices["m6"].bands if regions.band(name).holds(0.3)]
    assert low and not any(band.holds(0.9) for band in low)


def test_o5_low_band_against_the_mid_and_high_bands_at_tt_27():
    tables = Tables(PROJECT / "build" / "tables")
    regions = gp1.read_regions()
    measured, fitted, ratios = gp1.o5_figures(tables, regions)
    table_ratio = measured[0.3] / measured[0.9]
    print(f"O5 at tt_27, M6 of 36 um / 0.5 um at 80 uA: tables {measured[0.3] * 1e6:.2f} uS at 0.3 V,"
          f" {measured[0.9] * 1e6:.2f} uS at 0.9 V, ratio {table_ratio:.2f}")
    for band, value in fitted.items():
        print(f"  fit of band {band}: {value * 1e6:.2f} uS")
    for (lower, upper), ratio in ratios.items():
        print(f"  {lower} over {upper}: {ratio:.2f}")
    assert set(ratios) == {("low", "mid"), ("low", "high")}

    # The tables hold gds6 at 0.3 V well above its value at 0.9 V, and each pair of fits must keep
    # that ratio to within 30 %
    assert table_ratio > 1.5
    for ratio in ratios.values():
        assert ratio == pytest.approx(table_ratio, rel=0.3)

    # The low band's fit must stand for 0.3 V to within 30 %
    assert fitted["low"] == pytest.approx(measured[0.3], rel=0.3)


def test_report_of_the_project_tables(tmp_path):
    report = tmp_path / "gp1.rst"
    code = gp1.main(["--tables", str(PROJECT / "build" / "tables"), "--report", str(report)])
    assert code == 0
    text = report.read_text()
    for corner in locked_corners():
        assert corner.name in text
    assert "low over high" in text
    assert "swept by ``make tables``" in text
