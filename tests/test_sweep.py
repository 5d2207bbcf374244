"""gm/ID sweep decks and raw files."""

import numpy
import pytest

from kelmo import sweep
from kelmo.devices import ModelError
from kelmo.corners import Corner
from kelmo.sweep import JUNCTIONS, LENGTHS_UM, SAVED, VSB, build_table, deck, model_path, read_raw

CORNER = Corner("tt_27", "tt", 27.0, 1.8, "nom", "nom")


def write_raw(path, names, values, flags="real", count=None, points=None, truncate=0):
    """An ngspice binary raw file with one plot."""
    count = len(names) if count is None else count
    points = values.shape[0] if points is None else points
    header = [
        "Title: * made up", "Date: today", "Plotname: DC transfer characteristic", f"Flags: {flags}",
        f"No. Variables: {count}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = numpy.asarray(values, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - truncate])


def test_deck_has_one_instance_per_length_and_body_bias():
    text = deck("pfet_01v8", CORNER, "/kit/sky130.lib.spice")
    print(text[:400])
    assert ".lib /kit/sky130.lib.spice tt" in text
    assert ".temp 27" in text
    sweeps = [line for line in text.splitlines() if line.startswith("x") and " d g 0 " in line]
    junctions = [line for line in text.splitlines() if line.startswith("x") and " j 0 0 0 " in line]
    assert len(sweeps) == len(LENGTHS_UM) * len(VSB)
    assert len(junctions) == len(JUNCTIONS)

    # PMOS: gate and drain swept negative, body above the source for VSB = 0.3 V
    assert "dc vgs 0 -1.8 -0.01 vds 0 -1.8 -0.1" in text
    assert "vb1 b1 0 0.3" in text
    assert "vb1 b1 0 -0.3" in deck("nfet_01v8", CORNER, "/kit/lib")


def test_reads_a_raw_file(tmp_path):
    values = numpy.array([[0.0, 1.0], [0.5, 2.0], [1.0, 4.0]])
    write_raw(tmp_path / "a.raw", ["v(v-sweep)", "i(@m.x0.msky130_fd_pr__nfet_01v8[id])"], values)
    names, read = read_raw(tmp_path / "a.raw")
    assert names == ["v(v-sweep)", "@m.x0.msky130_fd_pr__nfet_01v8[id]"]
    assert numpy.array_equal(read, values)


@pytest.mark.parametrize("change, message", [
    (dict(truncate=8), "values, expected"),
    (dict(count=3), "variables listed"),
    (dict(flags="complex"), "complex data"),
])
def test_garbled_raw_files_fail(tmp_path, change, message):
    write_raw(tmp_path / "a.raw", ["v(v-sweep)", "v(d)"], numpy.zeros((3, 2)), **change)
    with pytest.raises(ModelError, match=message):
        read_raw(tmp_path / "a.raw")


def test_raw_file_without_data_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: * made up\nNo. Variables: 1\n")
    with pytest.raises(ModelError, match="not a binary raw file"):
        read_raw(tmp_path / "a.raw")


def made_up_run(folder, device="nfet_01v8", drop=None):
    """Raw files of a run whose values are set by hand."""
    vgs, vds = sweep.vgs_grid(), sweep.vds_grid()
    points = len(vgs) * len(vds)
    instances = len(VSB) * len(LENGTHS_UM)
    names, columns = ["v(v-sweep)"], [numpy.tile(vgs, len(vds))]
    sample = {"id": 1e-6, "gm": 2e-5, "gds": 3e-7, "gmbs": 4e-6, "vth": 0.5, "vdsat": 0.1, "cgg": 10e-15,
              "cgs": -6e-15, "cgd": -1e-15, "cdg": -4e-15, "cgso": 2e-15, "cgdo": 2e-15, "cgbo": 0.5e-15, "capbd": 3e-15}
    for index in range(instances):
        for name in SAVED:
            key = f"{model_path(device, index)}[{name}]"
            if key != drop:
                names.append(key)
                columns.append(numpy.full(points, sample[name] * (1 + index / 100)))
    write_raw(folder / "sweep.raw", names, numpy.column_stack(columns))

    # Junctions: 1e-3 F/m2, 5e-11 F/m and 1 fF of gate edge at 0 V, each falling with reverse bias
    reverse = vds
    fall = 1 / (1 + reverse)
    names, columns = ["v(v-sweep)"], [reverse]
    for offset, (area, perimeter) in enumerate(JUNCTIONS):
        names.append(f"{model_path(device, instances + offset)}[capbd]")
        columns.append((1e-3 * area * 1e-12 + 5e-11 * perimeter * 1e-6 + 1e-15) * fall)
    write_raw(folder / "junction.raw", names, numpy.column_stack(columns))


def test_table_from_a_run(tmp_path):
    made_up_run(tmp_path)
    table = build_table("nfet_01v8", CORNER, "sky130A", tmp_path)
    first = (0, 0, 5, 7)
    assert table["id"][first] == pytest.approx(1e-6)
    assert table["cgg"][first] == pytest.approx(10e-15 + 2e-15 + 2e-15 + 0.5e-15)
    assert table["cgs"][first] == pytest.approx(6e-15 + 2e-15)
    assert table["cgd"][first] == pytest.approx(1e-15 + 2e-15)
    assert table["cm"][first] == pytest.approx(4e-15 - 1e-15)

    # Instance 9 is the second length at VSB = 0.3 V
    assert table["gm"][1, 1, 0, 0] == pytest.approx(2e-5 * 1.09)
    assert table["junction_area"] == pytest.approx(1e-3 / (1 + table["junction_v"]))
    assert table["junction_perimeter"] == pytest.approx(5e-11 / (1 + table["junction_v"]))
    assert table["junction_gate_edge"] == pytest.approx(1e-15 / (1 + table["junction_v"]), abs=1e-24)


def test_run_missing_a_quantity_fails(tmp_path):
    made_up_run(tmp_path, drop=f"{model_path('nfet_01v8', 3)}[gds]")
    with pytest.raises(ModelError, match=r"sweep.raw has no @m.x3.msky130_fd_pr__nfet_01v8\[gds\]"):
        build_table("nfet_01v8", CORNER, "sky130A", tmp_path)


def test_run_without_raw_file_fails(tmp_path):
    with pytest.raises(ModelError, match="ngspice wrote no .*sweep.raw"):
        build_table("nfet_01v8", CORNER, "sky130A", tmp_path)


def test_sweep_refuses_a_corner_outside_the_lock(tmp_path, capsys):
    assert sweep.main(["--out", str(tmp_path), "--corner", "tt_85"]) == 1
    assert "not in the lock" in capsys.readouterr().err


def test_sweep_refuses_a_kit_not_on_this_machine(tmp_path, capsys):
    assert sweep.main(["--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "kit nokit is not on this machine" in capsys.readouterr().err
