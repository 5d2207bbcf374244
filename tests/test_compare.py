"""Predicted figures against sign-off values."""

import contextlib
import io
import subprocess
import sys

import pytest

from kelmo import cli
from spice import ROOT

CASES = ROOT / "tests" / "cases" / "compare"
SMALL = {"prediction": "small_prediction.csv", "values": "small_values.csv", "tolerances": "small_tolerances.toml"}
VALUES_HEADER = "row,where,value,unit,netlist\n"


def small_copy(folder, changes=()):
    """The small case written to folder, with (file, old, new) changes, and old None for the whole file."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for key, name in SMALL.items():
        text = (CASES / name).read_text()
        for changed, old, new in changes:
            if changed != key:
                continue
            if old is None:
                text = new
            else:
                assert old in text, f"{old!r} is not in {name}"
                text = text.replace(old, new)
        paths[key] = folder / name
        paths[key].write_text(text)
    return paths


def run(paths):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = cli.main(["compare", str(paths["prediction"]), str(paths["values"]),
                         "--tolerances", str(paths["tolerances"])])
    return code, out.getvalue(), err.getvalue()


def table(out):
    """Cells of the printed table by row and corner."""
    lines = [line for line in out.split("\n") if line.startswith("| ")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[1:]:
        cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
        rows[cells["Row"], cells["Corner"]] = cells
    return rows


def check_good(tmp_path):
    code, out, err = run(small_copy(tmp_path / "good"))
    print(f"small case: exit {code}, {out.strip().splitlines()[-1]}")
    assert (code, err) == (0, "")
    assert out.strip().endswith("kelmo compare: every figure within its tolerance")


def check_refused(paths, message):
    code, out, err = run(paths)
    print(f"exit {code}: {err.strip()}")
    assert code == 2
    assert out == ""
    assert err.startswith("kelmo: ")
    assert message in err


# Small case

def test_small_case(tmp_path):
    paths = small_copy(tmp_path)
    code, out, err = run(paths)
    print(out)
    assert (code, err) == (0, "")
    rows = table(out)

    # Check the order, the worst picks and the statuses
    assert list(rows) == [("dc_gain", "tt_27"), ("dc_gain", "ss_m40_1v62"), ("ugb", "tt_27"), ("offset_3sigma", "tt_27"),
                          ("cmrr_1k", "tt_27"), ("wake_from_low", "tt_27"), ("area", "*")]
    assert rows["dc_gain", "tt_27"] == {"Row": "dc_gain", "Corner": "tt_27", "Predicted": "74", "Simulated": "73.1577",
                                        "Unit": "dB", "Error": "+0.84227 dB (+1.15%)", "Tolerance": "1 dB",
                                        "Status": "ok"}
    assert rows["ugb", "tt_27"]["Tolerance"] == "5% = 1.12543 MHz"
    assert rows["offset_3sigma", "tt_27"]["Simulated"] == "7.4847"
    assert rows["cmrr_1k", "tt_27"]["Simulated"] == "66.4"
    assert (rows["cmrr_1k", "tt_27"]["Tolerance"], rows["cmrr_1k", "tt_27"]["Status"]) == ("none", "printed")

    # Check the lines below the table
    tail = out.strip().split("\n")[-2:]
    assert tail == ["not simulated: pd_current", "kelmo compare: every figure within its tolerance"]


def test_corners_left_unsimulated(tmp_path):
    check_good(tmp_path)
    paths = small_copy(tmp_path / "partial", [("values", "dc_gain,ss_m40_1v62,75.9698,dB,layout\n", "")])
    code, out, err = run(paths)
    print(out)
    assert (code, err) == (0, "")
    assert ("dc_gain", "ss_m40_1v62") not in table(out)
    assert "not simulated: dc_gain at ss_m40_1v62" in out.split("\n")


# Files that cannot be read

@pytest.mark.parametrize("key, message", [
    ("prediction", "cannot read the prediction"),
    ("values", "cannot read the values file"),
    ("tolerances", "cannot read the tolerances"),
])
def test_missing_file(tmp_path, key, message):
    print(f"without the {key} file")
    check_good(tmp_path)
    paths = small_copy(tmp_path / "bad")
    paths[key].unlink()
    check_refused(paths, message)


@pytest.mark.parametrize("case, changes, message", [
    # Prediction
    ("prediction short line", [("prediction", "dc_gain,tt_27,74.0,dB,min", "dc_gain,tt_27,74.0,dB")],
     "small_prediction.csv line 4: 4 columns, the header has 5"),
    ("prediction long line", [("prediction", "ugb,tt_27,23.0,MHz,min", "ugb,tt_27,23.0,MHz,min,x")], "6 columns"),
    ("prediction nan", [("prediction", "74.0", "nan")], "value nan is not a finite number"),
    ("prediction inf", [("prediction", "74.0", "-inf")], "value -inf is not a finite number"),
    ("prediction text", [("prediction", "74.0", "74 dB")], "value '74 dB' is not a number"),
    ("prediction empty value", [("prediction", "74.0", "")], "value '' is not a number"),
    ("prediction sense", [("prediction", "74.0,dB,min", "74.0,dB,least")], "sense 'least' must be one of"),
    ("prediction no sense", [("prediction", "74.0,dB,min", "74.0,dB,")], "sense '' must be one of"),
    ("prediction model sense", [("prediction", "5.1e7,Hz,", "5.1e7,Hz,max")], "model row model.p2_hz takes no sense"),
    ("prediction header", [("prediction", "row,corner,value,unit,sense", "row,corner,value,sense,unit")],
     "header row,corner,value,sense,unit must be row,corner,value,unit,sense"),
    ("prediction row", [("prediction", "dc_gain,ss_m40_1v62", "dc_gian,ss_m40_1v62")], "unknown row 'dc_gian'"),
    ("prediction corner", [("prediction", "ugb,tt_27", "ugb,tt 27")], "corner 'tt 27' must be a corner name or *"),
    ("prediction twice", [("prediction", "dc_gain,ss_m40_1v62", "dc_gain,tt_27")],
     "dc_gain at tt_27 is given again (first at"),
    ("prediction star and corner", [("prediction", "dc_gain,ss_m40_1v62", "dc_gain,*")],
     "dc_gain has corner * and named corners"),
    ("prediction quote", [("prediction", "ugb,tt_27", "\"ugb,tt_27")], "not a CSV line"),
    ("prediction empty", [("prediction", None, "# nothing\n")], "the prediction is empty"),
    # Values
    ("values short line", [("values", "ugb,tt_27,22.50868,MHz,layout", "ugb,tt_27,22.50868,MHz")],
     "small_values.csv line 4: 4 columns, the header has 5"),
    ("values unquoted where", [("values", "\"tt_27, 3sigma of 40 samples\",-7.48", "tt_27, 3sigma of 40 samples,-7.48")],
     "6 columns"),
    ("values text", [("values", "22.50868", "22.5 MHz")], "value '22.5 MHz' is not a number"),
    ("values nan", [("values", "22.50868", "NaN")], "value NaN is not a finite number"),
    ("values header", [("values", VALUES_HEADER, "row,corner,value,unit,netlist\n")], "header row,corner,value,unit"),
    ("values no where", [("values", "ugb,tt_27,", "ugb,,")], "where '' does not begin with a corner"),
    ("values empty file", [("values", None, "")], "the values file is empty"),
    ("values header only", [("values", None, VALUES_HEADER)], "the values file has no values"),
    # Tolerances
    ("tolerances not TOML", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = 0.05")], "not a TOML file"),
    ("tolerances no table", [("tolerances", "[tolerance]", "[tolerances]")], "no [tolerance] table"),
    ("tolerances number", [("tolerances", "ugb = {rel = 0.05}", "ugb = 0.05")], "tolerance.ugb must be {abs = X} or {rel = X}"),
    ("tolerances both kinds", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = 0.05, abs = 1.0}")],
     "tolerance.ugb must be {abs = X} or {rel = X}"),
    ("tolerances kind", [("tolerances", "ugb = {rel = 0.05}", "ugb = {relative = 0.05}")], "unknown key relative"),
    ("tolerances negative", [("tolerances", "dc_gain = {abs = 1.0}", "dc_gain = {abs = -1.0}")],
     "abs = -1.0 must be a finite number, 0 or more"),
    ("tolerances text", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = \"0.05\"}")], "rel = '0.05' is not a number"),
    ("tolerances nan", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = nan}")], "must be a finite number"),
    ("tolerances boolean", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = true}")], "rel = True is not a number"),
    ("tolerances row", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = 0.05}\nphase_margin = {abs = 3.0}")],
     "tolerance.phase_margin names a row that the prediction does not have"),
    ("tolerances model row", [("tolerances", "ugb = {rel = 0.05}", "ugb = {rel = 0.05}\n\"model.p2_hz\" = {rel = 0.1}")],
     "tolerance.model.p2_hz names a row that the prediction does not have"),
    # Values against the prediction
    ("values corner", [("values", "dc_gain,ss_m40_1v62", "dc_gain,ff_125")], "the prediction has no dc_gain at ff_125"),
    ("values sample corner", [("values", "cmrr_1k,tt_27 sample 2", "cmrr_1k,ss_27 sample 2")],
     "the prediction has no cmrr_1k at ss_27"),
    ("values row", [("values", VALUES_HEADER, VALUES_HEADER + "psrr_1k,tt_27,85.844537074,dB,layout\n")],
     "small_values.csv line 2: row psrr_1k is not in the prediction"),
    ("values unit", [("values", "22.50868,MHz", "22508680,Hz")], "ugb in 'Hz', the prediction in 'MHz'"),
])
def test_refused(tmp_path, case, changes, message):
    print(f"{case}: expecting '{message}'")
    check_good(tmp_path)
    check_refused(small_copy(tmp_path / "bad", changes), message)


# Tolerance edges

@pytest.mark.parametrize("line, value, over", [
    # dc_gain at tt_27 is 73.15773 dB, with abs = 1 dB
    ("dc_gain,tt_27,74.0", "74.15773", False),
    ("dc_gain,tt_27,74.0", "74.15774", True),
    ("dc_gain,tt_27,74.0", "72.15773", False),
    ("dc_gain,tt_27,74.0", "72.15772", True),
    # ugb at tt_27 is 22.50868 MHz, with rel = 0.05 or 1.125434 MHz
    ("ugb,tt_27,23.0", "23.634114", False),
    ("ugb,tt_27,23.0", "23.634115", True),
    ("ugb,tt_27,23.0", "21.383246", False),
    ("ugb,tt_27,23.0", "21.383245", True),
])
def test_tolerance_edge(tmp_path, line, value, over):
    row, corner, _ = line.split(",")
    paths = small_copy(tmp_path, [("prediction", line, f"{row},{corner},{value}")])
    code, out, err = run(paths)
    lines = out.strip().split("\n")
    status = table(out)[row, corner]["Status"]
    print(f"{row} at {corner} predicted {value}: exit {code}, {status}, {lines[-1]}")
    assert err == ""
    if over:
        assert (code, status) == (1, "over")
        assert lines[-2].startswith(f"over: {row} at {corner}: predicted {float(value):.6g} ")
        assert lines[-1] == "kelmo compare: 1 of 4 figures over their tolerance"
    else:
        assert (code, status) == (0, "ok")
        assert not any(line.startswith("over:") for line in lines)
        assert lines[-1] == "kelmo compare: every figure within its tolerance"


# Worst of several values

@pytest.mark.parametrize("row, sense, values, worst", [
    ("cmrr_1k", "min", ["66.4", "67.9"], "66.4"),
    ("cmrr_1k", "max", ["66.4", "67.9"], "67.9"),
    ("offset_3sigma", "both", ["-7.484696144886442", "6.596459411756943"], "7.4847"),
    ("offset_3sigma", "both", ["7.9", "-6.6"], "7.9"),
    ("offset_3sigma", "min", ["-7.5", "6.6"], "-7.5"),
    ("offset_3sigma", "max", ["-7.5", "6.6"], "6.6"),
])
@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_worst_value(tmp_path, row, sense, values, worst, order):
    unit = {"cmrr_1k": "dB", "offset_3sigma": "mV"}[row]
    listed = values if order == "as listed" else values[::-1]
    text = VALUES_HEADER + "".join(f"{row},tt_27 sample {index},{value},{unit},layout\n"
                                   for index, value in enumerate(listed, 1))
    old = next(line for line in (CASES / SMALL["prediction"]).read_text().split("\n") if line.startswith(row))
    paths = small_copy(tmp_path, [("values", None, text), ("prediction", old, old.rsplit(",", 1)[0] + f",{sense}")])
    code, out, err = run(paths)
    simulated = table(out)[row, "tt_27"]["Simulated"]
    print(f"{row} {sense} of {', '.join(listed)}: {simulated}")
    assert (code, err) == (0, "")
    assert simulated == worst


# Corner * for the area

def test_area_star(tmp_path):
    paths = small_copy(tmp_path / "two", [("values", "area,the bounding box of ota,2428.73375,um2,layout\n",
                                           "area,the bounding box of ota,2428.73375,um2,layout\n"
                                           "area,the bounding box of ota,2301.5,um2,schematic\n")])
    code, out, err = run(paths)
    cells = table(out)["area", "*"]
    print(f"area at *: predicted {cells['Predicted']}, simulated {cells['Simulated']} {cells['Unit']}")
    assert (code, err) == (0, "")
    assert (cells["Predicted"], cells["Simulated"], cells["Unit"]) == ("2400", "2428.73", "um2")

    # Refuse an area given at a corner
    paths = small_copy(tmp_path / "corner", [("prediction", "area,*", "area,tt_27")])
    check_refused(paths, "the prediction has no area at the")


# Sign-off values of the hand-sized OTA

def command(prediction):
    return [sys.executable, "-m", "kelmo.cli", "compare", str(prediction), str(CASES / "hand_values.csv"),
            "--tolerances", str(CASES / "tolerances.toml")]


def test_hand_values(tmp_path):
    print(f"running {' '.join(command(CASES / 'hand_prediction.csv'))}")
    done = subprocess.run(command(CASES / "hand_prediction.csv"), cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout)
    assert done.stderr == ""
    assert done.returncode == 1
    rows = table(done.stdout)
    lines = done.stdout.strip().split("\n")

    # Check the corners in the values' order and the worst of every corner
    corners = ["tt_27", "tt_m40", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125", "ss_m40_1v62"]
    assert [corner for row, corner in rows if row == "ugb"] == corners
    assert len(rows) == 22
    assert rows["dc_gain", "*"]["Simulated"] == "68.6002"
    assert rows["wake_from_high", "*"]["Simulated"] == "0.218349"
    assert rows["offset_3sigma", "tt_27"]["Simulated"] == "7.4847"
    assert rows["cmrr_1k", "tt_27"]["Simulated"] == "66.4339"
    assert rows["psrr_1k", "*"]["Simulated"] == "68.0818"
    assert rows["area", "*"]["Simulated"] == "2428.73"
    assert not any(line.startswith("not simulated") for line in lines)

    # Check the figures over
    assert lines[-3:] == [
        "over: ugb at tt_27: predicted 24 MHz, simulated 22.5087 MHz, error +1.49132 MHz (tolerance 5% = 1.12543 MHz)",
        "over: phase_margin at *: predicted 58.5 deg, simulated 61.9439 deg, error -3.4439 deg (tolerance 3 deg)",
        "kelmo compare: 2 of 17 figures over their tolerance",
    ]

    # Refuse a prediction without a row of the values
    short = tmp_path / "hand_prediction.csv"
    short.write_text("".join(line for line in (CASES / "hand_prediction.csv").read_text().splitlines(keepends=True)
                             if not line.startswith("psrr_1k")))
    done = subprocess.run(command(short), cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"without psrr_1k: exit {done.returncode}, {done.stderr.strip()}")
    assert (done.returncode, done.stdout) == (2, "")
    assert "hand_values.csv line 124: row psrr_1k is not in the prediction" in done.stderr
