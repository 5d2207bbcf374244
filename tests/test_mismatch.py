"""Pelgrom fit of the kit's mismatch models."""

import dataclasses
import math
import struct

import numpy
import pytest

from kelmo import mismatch
from kelmo.devices import ModelError
from kelmo.sweep import kit_library, read_raw
from spice import ROOT

CASES = ROOT / "tests" / "cases"
GOOD = CASES / "mismatch_pelgrom.toml"
GARBLED = CASES / "mismatch_garbled.toml"
REPORT_COMMAND = "python3 -m kelmo.mismatch --out build/mismatch --report doc/pelgrom.rst"


# Spread and fit by hand

def test_pair_sigmas_by_hand():
    # dVT = 0, +2, -2, 0 mV and dbeta/beta = +1, -1, 0, 0 %, with gm/ID = 10 /V and ID = I0 (1 + dbeta/beta - 10 dVT)
    shift = numpy.array([0.0, 0.002, -0.002, 0.0])
    beta = numpy.array([0.01, -0.01, 0.0, 0.0])
    current = 20e-6 * (1 + beta - 10 * shift)
    gm = numpy.full(4, 10 * 20e-6)

    # One device: sqrt(8e-6 / 3) = 1.63299 mV and sqrt(2e-4 / 3) = 0.816497 %. A pair is sqrt(2) times that.
    sigma_vt, sigma_beta = mismatch.pair_sigmas(0.5 + shift, current, gm)
    print(f"pair sigma(dVT) {sigma_vt * 1e3:.5f} mV, sigma(dbeta/beta) {sigma_beta * 1e2:.5f} %")
    assert sigma_vt == pytest.approx(2.309401e-3, rel=1e-6)
    assert sigma_beta == pytest.approx(1.154701e-2, rel=1e-6)

    # PMOS samples carry negative thresholds and currents
    assert mismatch.pair_sigmas(-(0.5 + shift), -current, gm) == pytest.approx((sigma_vt, sigma_beta), rel=1e-12)


def test_fit_by_hand():
    # sigma^2 WL = 16, 16, 64, so A = sqrt(32) = 5.656854, and sigma sqrt(WL) / A = 0.707107, 0.707107, 1.414214
    coefficient, residuals = mismatch.fit_pelgrom([1.0, 4.0, 16.0], [4.0, 2.0, 2.0])
    print(f"A = {coefficient:.6f}, residuals {residuals}")
    assert coefficient == pytest.approx(5.656854, rel=1e-6)
    assert residuals == pytest.approx((-0.292893, -0.292893, 0.414214), abs=1e-6)

    # The same sizes in the other order
    coefficient, residuals = mismatch.fit_pelgrom([16.0, 4.0, 1.0], [2.0, 2.0, 4.0])
    assert coefficient == pytest.approx(5.656854, rel=1e-6)
    assert residuals == pytest.approx((0.414214, -0.292893, -0.292893), abs=1e-6)


def test_fit_recovers_made_up_samples():
    # Pair coefficients of 5 mV um and 2 % um, drawn as single devices with sigma = A / sqrt(2 WL)
    generator = numpy.random.default_rng(7)
    a_vt, a_beta, count = 5.0, 2.0, 20000
    sizes = ((1.0, 0.5), (5.0, 1.0), (10.0, 2.0), (40.0, 0.5))
    vt_sigmas, beta_sigmas = [], []
    for w, l in sizes:
        shift = generator.normal(0, a_vt * 1e-3 / math.sqrt(2 * w * l), count)
        beta = generator.normal(0, a_beta * 1e-2 / math.sqrt(2 * w * l), count)
        sigma_vt, sigma_beta = mismatch.pair_sigmas(0.6 + shift, 30e-6 * (1 + beta - 8 * shift), numpy.full(count, 8 * 30e-6))
        vt_sigmas.append(sigma_vt * 1e3)
        beta_sigmas.append(sigma_beta * 1e2)
    areas = [w * l for w, l in sizes]
    fitted_vt, vt_residuals = mismatch.fit_pelgrom(areas, vt_sigmas)
    fitted_beta, beta_residuals = mismatch.fit_pelgrom(areas, beta_sigmas)
    print(f"A_VT {fitted_vt:.4f} mV um (made up 5), A_beta {fitted_beta:.4f} % um (made up 2)")

    # Each sigma has a relative standard error of 0.5 %, so 1.5 % catches sqrt(2) and WL for sqrt(WL)
    assert fitted_vt == pytest.approx(a_vt, rel=0.015)
    assert fitted_beta == pytest.approx(a_beta, rel=0.015)
    assert max(map(abs, vt_residuals + beta_residuals)) < 0.02


def test_fit_needs_three_sizes():
    with pytest.raises(ModelError, match="3 or more"):
        mismatch.fit_pelgrom([1.0, 4.0], [4.0, 2.0])
    assert mismatch.fit_pelgrom([1.0, 4.0, 16.0], [4.0, 2.0, 1.0])[0] == pytest.approx(4.0)


@pytest.mark.parametrize("areas, sigmas, message", [
    ([1.0, 0.0, 16.0], [4.0, 2.0, 1.0], "must be positive"),
    ([1.0, 4.0, 16.0], [4.0, -2.0, 1.0], "not negative"),
    ([1.0, 4.0, 16.0], [4.0, float("nan"), 1.0], "must be finite"),
    ([1.0, 4.0, 16.0], [0.0, 0.0, 0.0], "mismatch is off"),
    ([1.0, 4.0, 16.0], [4.0, 2.0], "3 sizes against 2 sigmas"),
])
def test_fit_refuses_bad_input(areas, sigmas, message):
    with pytest.raises(ModelError, match=message):
        mismatch.fit_pelgrom(areas, sigmas)


@pytest.mark.parametrize("threshold, current, message", [
    ([0.5, 0.51], [1e-5, 1e-5, 1e-5], "differ in shape"),
    ([0.5], [1e-5], "1 samples"),
    ([0.5, float("nan")], [1e-5, 1e-5], "not finite"),
])
def test_spread_refuses_bad_samples(threshold, current, message):
    with pytest.raises(ModelError, match=message):
        mismatch.pair_sigmas(threshold, current, numpy.full(len(current), 1e-4))


def test_beta_explained_by_threshold():
    shift = numpy.linspace(-0.003, 0.003, 41)
    assert mismatch.explained_by_threshold(shift, -0.1 * shift + 9 * shift ** 2) == pytest.approx(1.0, abs=1e-12)

    # An independent draw leaves nearly all of it unexplained
    beta = numpy.random.default_rng(3).normal(0, 1e-3, shift.size)
    assert mismatch.explained_by_threshold(shift, beta) < 0.3


# Limits of the checks

def test_tolerance_by_hand():
    # 3 sqrt(1 / (2 x 499) + 1 / (2 x 5 x 999)) = 3 sqrt(0.001002004 + 0.000100100) = 0.0995940
    assert mismatch.relative_tolerance(500, [1000] * 5) == pytest.approx(0.0995940, rel=1e-5)
    assert mismatch.relative_tolerance(2, [2]) == pytest.approx(3 * math.sqrt(0.5 + 0.5))
    with pytest.raises(ModelError, match="too few"):
        mismatch.relative_tolerance(1, [1000])
    with pytest.raises(ModelError, match="too few"):
        mismatch.relative_tolerance(500, [1])


@pytest.mark.parametrize("ratio, passed", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
])
def test_second_simulation_tolerance_edges(ratio, passed):
    assert mismatch.agrees(2e-3, 2e-3 * ratio, 0.1) is passed
    check = mismatch.PairCheck(10.0, 1.0, 500, 6, 40e-6, 0.75, 10.8, 2e-3, 2e-3 * ratio, 0.1)
    assert check.passed is passed
    assert check.deviation == pytest.approx(ratio - 1)


def test_neighbour_correlation_by_hand():
    assert mismatch.neighbour_correlation([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(1.0)
    assert mismatch.neighbour_correlation([1.0, -1.0, 1.0, -1.0, 1.0]) == pytest.approx(-1.0)


@pytest.mark.parametrize("correlation, independent", [
    (0.1999, True), (0.2001, False), (-0.1999, True), (-0.2001, False),
])
def test_neighbour_limit_edges(correlation, independent):
    # 4 / sqrt(400) = 0.2
    assert mismatch.independent(correlation, 400) is independent


# Coefficient file

def test_sigmas_from_the_coefficient_file_by_hand():
    # nfet 5 x 1 um: 5 mV um / sqrt(5) = 2.236068 mV, 1 % um / sqrt(5) = 0.4472136 %,
    # and at gm/ID = 10 /V sqrt(2.236068^2 + 0.4472136^2) mV = sqrt(5.2) mV = 2.280351 mV
    assert mismatch.sigma_vt("nfet_01v8", 5, 1, path=GOOD) == pytest.approx(2.236068e-3, rel=1e-6)
    assert mismatch.sigma_beta("nfet_01v8", 5, 1, path=GOOD) == pytest.approx(4.472136e-3, rel=1e-6)
    assert mismatch.sigma_vgs("nfet_01v8", 5, 1, 10, path=GOOD) == pytest.approx(2.280351e-3, rel=1e-6)

    # pfet 10 x 2 um: 8 / sqrt(20) = 1.788854 mV, 0.5 / sqrt(20) = 0.1118034 %, at 5 /V sqrt(3.25) = 1.802776 mV
    assert mismatch.sigma_vt("pfet_01v8", 10, 2, path=GOOD) == pytest.approx(1.788854e-3, rel=1e-6)
    assert mismatch.sigma_beta("pfet_01v8", 10, 2, path=GOOD) == pytest.approx(1.118034e-3, rel=1e-6)
    assert mismatch.sigma_vgs("pfet_01v8", 10, 2, 5, path=GOOD) == pytest.approx(1.802776e-3, rel=1e-6)


def test_missing_coefficients_name_the_target(tmp_path):
    with pytest.raises(ModelError, match="run make pelgrom-report to build them"):
        mismatch.sigma_vt("nfet_01v8", 5, 1, path=tmp_path / "pelgrom.toml")


def test_garbled_coefficients_fail():
    with pytest.raises(ModelError, match="not a TOML file"):
        mismatch.sigma_vt("nfet_01v8", 5, 1, path=GARBLED)


@pytest.mark.parametrize("text, message", [
    ("[device.nfet_01v8]\na_vt_mv_um = 5.0\na_beta_percent_um = 1.0\n", r"\[device.pfet_01v8\] is missing"),
    ("[device.pfet_01v8]\na_beta_percent_um = 1.0\n", "missing a_vt_mv_um"),
    ("[device.pfet_01v8]\na_vt_mv_um = 0.0\na_beta_percent_um = 1.0\n", "must be above zero"),
    ("[device.pfet_01v8]\na_vt_mv_um = 8.0\na_beta_percent_um = -0.1\n", "must be 0 or more"),
    ("[device.pfet_01v8]\na_vt_mv_um = \"8\"\na_beta_percent_um = 0.5\n", "is not a number"),
    ("device = 3\n", r"\[device.pfet_01v8\] is missing"),
])
def test_incomplete_coefficients_fail(tmp_path, text, message):
    path = tmp_path / "pelgrom.toml"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        mismatch.sigma_vt("pfet_01v8", 5, 1, path=path)


@pytest.mark.parametrize("device, w, l, accepted", [
    ("nfet_01v8", 0.42, 0.15, True),
    ("nfet_01v8", 0.419, 0.15, False),
    ("nfet_01v8", 0.42, 0.149, False),
    ("pfet_01v8", 0.42, 0.15, True),
    ("pfet_01v8", 0.419, 0.15, False),
    ("pfet_01v8", 5e-6, 1e-6, False),
    ("nfet_03v3_nvt", 5.0, 1.0, False),
])
def test_size_limits(device, w, l, accepted):
    if accepted:
        assert mismatch.sigma_vt(device, w, l, path=GOOD) > 0
    else:
        with pytest.raises(ModelError, match="under the kit's|no mismatch fit"):
            mismatch.sigma_vt(device, w, l, path=GOOD)


@pytest.mark.parametrize("gm_over_id, accepted", [(1e-9, True), (0.0, False), (-5.0, False), (float("nan"), False)])
def test_gm_over_id_limit(gm_over_id, accepted):
    if accepted:
        assert mismatch.sigma_vgs("nfet_01v8", 5, 1, gm_over_id, path=GOOD) > 0
    else:
        with pytest.raises(ModelError, match="must be above zero"):
            mismatch.sigma_vgs("nfet_01v8", 5, 1, gm_over_id, path=GOOD)


# Decks and their output

def threshold_names(indices, device="nfet_01v8"):
    return [f"@m.x{index}.msky130_fd_pr__{device}[vth]" for index in indices]


def test_sample_count_is_checked():
    values = numpy.array([[0.50, 0.51, 0.49]])
    names = threshold_names(range(3))
    assert mismatch.device_quantity(names, values, "nfet_01v8", 3, "vth", "made-up raw").tolist() == [0.50, 0.51, 0.49]
    with pytest.raises(ModelError, match="3 vectors match .*, expected 4"):
        mismatch.device_quantity(names, values, "nfet_01v8", 4, "vth", "made-up raw")
    with pytest.raises(ModelError, match="3 vectors match .*, expected 2"):
        mismatch.device_quantity(names, values, "nfet_01v8", 2, "vth", "made-up raw")
    with pytest.raises(ModelError, match=r"no @m.x2.msky130_fd_pr__nfet_01v8\[vth\]"):
        mismatch.device_quantity(threshold_names((0, 1, 3)), values, "nfet_01v8", 3, "vth", "made-up raw")
    with pytest.raises(ModelError, match="not finite"):
        mismatch.device_quantity(names, numpy.array([[0.5, numpy.inf, 0.49]]), "nfet_01v8", 3, "vth", "made-up raw")
    with pytest.raises(ModelError, match="2 points"):
        mismatch.device_quantity(names, numpy.zeros((2, 3)), "nfet_01v8", 3, "vth", "made-up raw")


def test_garbled_raw_files_fail(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("Title: made up\nNo. Variables: 1\nNo. Points: 1\nValues:\n 0 0.5\n")
    with pytest.raises(ModelError, match="not a binary raw file"):
        read_raw(text)

    # One value where the header promises two
    short = tmp_path / "short.raw"
    header = "Title: made up\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a0)\tvoltage\n\t1\tv(b0)\tvoltage\nBinary:\n"
    short.write_bytes(header.encode() + struct.pack("<d", 0.5))
    with pytest.raises(ModelError, match="1 values, expected 2"):
        read_raw(short)


def test_decks_switch_mismatch_and_threads(tmp_path):
    models = tmp_path / "continuous"
    lines = mismatch.header(models, 7)
    assert lines[:5] == [".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                         ".param process_mc_factor=1", ".param mismatch_factor=1"]
    assert [line for line in lines if line.startswith(".include")] == [f".include {models / name}" for name in mismatch.MODEL_FILES]
    assert ".option seed=7" in lines
    assert ".param MC_MM_SWITCH=0" in mismatch.header(models, 7, mismatch=False)

    deck = mismatch.fit_deck("pfet_01v8", 5, 1, 120, 1.3, lines).splitlines()
    assert "vd d 0 -0.9" in deck and "vg g 0 -1.3" in deck
    assert sum(line.startswith("x") for line in deck) == 120
    assert "x119 d g 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1" in deck
    assert "set num_threads=1" in deck[deck.index(".control"):]
    saves = [line.split()[1:] for line in deck if line.startswith("save ")]
    assert max(map(len, saves)) <= mismatch.SAVE_CHUNK
    assert len({name for names in saves for name in names}) == 3 * 120

    # Current sources push into the NMOS diodes and pull out of the PMOS diodes
    nmos = mismatch.pair_deck("nfet_01v8", 10, 1, 3, 4e-5, lines).splitlines()
    pmos = mismatch.pair_deck("pfet_01v8", 10, 1, 3, 1.5e-5, lines).splitlines()
    assert "ia0 0 a0 4e-05" in nmos and "x5 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1" in nmos
    assert "ib2 b2 0 1.5e-05" in pmos


def test_missing_kit_fails(tmp_path, capsys):
    with pytest.raises(ModelError, match="kit nokit is not on this machine"):
        mismatch.kit_models("nokit")
    assert mismatch.main(["--kit", "nokit", "--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "kit nokit is not on this machine" in error
    assert not (tmp_path / "out" / "pelgrom.toml").exists()


# ngspice runs

TINY = "* {title}\nvd d 0 1\nr1 d 0 1k\n.control\nset num_threads=1\nset filetype=binary\n{body}\n.endc\n.end\n"


@pytest.mark.parametrize("body, message", [
    ("let x = nosuch + 1\nop\nwrite out.raw", "ngspice reported .*nosuch"),
    ("save " + " ".join(f"v(d{index})" for index in range(2000)) + "\nop\nwrite out.raw", "too many args"),
    ("op", "wrote no out.raw"),
])
def test_ngspice_trouble_fails(tmp_path, body, message):
    print(f"running ngspice on a deck that must fail with {message!r}")
    with pytest.raises(ModelError, match=message):
        mismatch.simulate(tmp_path / "run", TINY.format(title="trouble", body=body), "out.raw")


def test_ngspice_exit_status_fails(tmp_path):
    deck = "* unknown subcircuit\nvd d 0 1\nx0 d d 0 0 sky130_fd_pr__nothing w=1 l=1\n.control\nop\nwrite out.raw\n.endc\n.end\n"
    with pytest.raises(ModelError, match="ngspice exited with 1"):
        mismatch.simulate(tmp_path / "run", deck, "out.raw")


def thresholds(folder, deck, device, count):
    names, values = mismatch.simulate(folder, deck, "fit.raw")
    return {quantity: mismatch.device_quantity(names, values, device, count, quantity, folder)
            for quantity in ("vth", "id", "gm")}


@pytest.mark.parametrize("device", sorted(mismatch.DEVICES))
def test_header_gives_the_draws_of_tt_mm(tmp_path, device):
    # The kit's tt_mm section loads every model of the kit, so this takes a few seconds
    models, library = mismatch.kit_models(), kit_library()
    print(f"{device}: 20 instances with the five model files and with .lib tt_mm, seed 11")
    ours = thresholds(tmp_path / "files", mismatch.fit_deck(device, 5, 1, 20, 1.3, mismatch.header(models, 11)), device, 20)
    kit = [f".lib {library} tt_mm", ".option seed=11", ".temp 27"]
    theirs = thresholds(tmp_path / "tt_mm", mismatch.fit_deck(device, 5, 1, 20, 1.3, kit), device, 20)
    for quantity in ours:
        assert numpy.array_equal(ours[quantity], theirs[quantity]), f"{quantity} differs between the two headers"
    assert numpy.unique(ours["vth"]).size == 20


def test_seeds_reproduce_and_differ(tmp_path):
    models, count = mismatch.kit_models(), 300
    runs = {}
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        print(f"nfet_01v8 5x1 um, {count} samples, seed {seed}")
        deck = mismatch.fit_deck("nfet_01v8", 5, 1, count, 0.89, mismatch.header(models, seed))
        runs[name] = thresholds(tmp_path / name, deck, "nfet_01v8", count)["vth"]
    assert numpy.array_equal(runs["first"], runs["again"])
    assert numpy.intersect1d(runs["first"], runs["other"]).size == 0
    correlation = numpy.corrcoef(runs["first"], runs["other"])[0, 1]
    print(f"correlation between seeds 5 and 6: {correlation:+.3f}")
    assert abs(correlation) < 4 / math.sqrt(count)
    for name in ("first", "other"):
        assert mismatch.independent(mismatch.neighbour_correlation(runs[name]), count)


@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    """The run that make pelgrom-report does, with the same sizes, counts and seeds."""
    out = tmp_path_factory.mktemp("mismatch")
    print(f"\nrunning the full fit and second simulation into {out}")
    return out, mismatch.run(out)


def kit_factor(device, w, l):
    """The size factor on the threshold draw, as the kit's nfet_01v8 subcircuit writes it."""
    if device == "pfet_01v8":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


@pytest.mark.parametrize("device", sorted(mismatch.DEVICES))
def test_second_simulation_agrees_with_the_fit(full_run, device):
    _, results = full_run
    result = next(result for result in results if result.device == device)
    check = result.check
    print(f"{device} {check.w:g}x{check.l:g} um, {check.pairs} pairs at gm/ID {check.gm_over_id:.2f} /V:"
          f" predicted {check.predicted * 1e3:.3f} mV, simulated {check.simulated * 1e3:.3f} mV,"
          f" {100 * check.deviation:+.1f} % against {100 * check.tolerance:.1f} %")
    assert (check.w, check.l) not in mismatch.SIZES
    assert check.tolerance == pytest.approx(mismatch.relative_tolerance(mismatch.PAIRS, [mismatch.SAMPLES] * len(mismatch.SIZES)))
    assert check.passed


@pytest.mark.parametrize("device", sorted(mismatch.DEVICES))
def test_fit_follows_the_kit_constant(full_run, device):
    _, results = full_run
    result = next(result for result in results if result.device == device)
    models = mismatch.kit_models()
    constant = mismatch.kit_constant(models, device)

    # Each size against the kit's own sigma, sqrt(2) constant x factor / sqrt(WL), within 3 standard errors
    limit = 3 / math.sqrt(2 * (mismatch.SAMPLES - 1))
    for size in result.sizes:
        expected = math.sqrt(2) * constant * kit_factor(device, size.w, size.l) / math.sqrt(size.area)
        print(f"{device} {size.w:g}x{size.l:g} um: {size.sigma_vt:.3f} mV against the kit's {expected:.3f} mV")
        assert size.sigma_vt / expected - 1 == pytest.approx(0, abs=limit)
        assert mismatch.independent(size.neighbour_correlation, size.samples)
        assert size.beta_from_vt > 0.99
    print(f"{device}: A_VT {result.coefficients.a_vt:.3f} mV um, kit constant x sqrt(2) {constant * math.sqrt(2):.3f} mV um")
    assert constant == pytest.approx(result.kit_constant)


def test_every_deck_ran_in_its_own_folder(full_run):
    out, _ = full_run
    folders = sorted(path.name for path in (out / "runs").iterdir())
    assert len(folders) == len(mismatch.DEVICES) * (len(mismatch.SIZES) + 2)
    for name in folders:
        deck = (out / "runs" / name / "deck.sp").read_text()
        assert "set num_threads=1" in deck
        assert "set num_threads=1" in (out / "runs" / name / ".spiceinit").read_text()


def test_coefficients_round_trip(full_run, tmp_path):
    _, results = full_run
    path = tmp_path / "pelgrom.toml"
    mismatch.write_coefficients(path, results, "sky130A", "made-up run", REPORT_COMMAND, "made-up date")
    for result in results:
        check = result.check
        assert mismatch.sigma_vgs(result.device, check.w, check.l, check.gm_over_id, path=path) == pytest.approx(check.predicted, rel=1e-12)


def test_report_names_the_run(full_run):
    _, results = full_run
    text = mismatch.report(results, "sky130A", "made-up-commit with uncommitted changes", REPORT_COMMAND, "made-up date",
                           mismatch.SAMPLES, mismatch.PAIRS)
    head = "\n".join(text.splitlines()[:6])
    assert f"generated by ``{REPORT_COMMAND}``" in head and "module ``kelmo.mismatch``" in head
    assert "made-up-commit with uncommitted changes" in text
    assert text.count(" pass\n") == 2

    # Seeds are listed from the least to the greatest, whatever the order of the devices
    seeds = sorted(size.seed for result in results for size in result.sizes)
    span = f"{seeds[0]} to {max(seeds + [result.check.seed for result in results])}, one per deck"
    assert span in text
    assert span in mismatch.report(results[::-1], "sky130A", "made-up", REPORT_COMMAND, "made-up date",
                                   mismatch.SAMPLES, mismatch.PAIRS)


def failing(results):
    first = results[0]
    check = dataclasses.replace(first.check, simulated=first.check.predicted * (1 + 2 * first.check.tolerance))
    return [dataclasses.replace(first, check=check), *results[1:]]


def test_report_shows_a_failed_check(full_run):
    _, results = full_run
    text = mismatch.report(failing(results), "sky130A", "made-up", REPORT_COMMAND, "made-up date", mismatch.SAMPLES, mismatch.PAIRS)
    assert text.count(" fail\n") == 1


def test_command_writes_and_reports(full_run, tmp_path, monkeypatch, capsys):
    # Reuse the finished run, so this checks what main prints and writes
    _, results = full_run
    monkeypatch.setattr(mismatch, "run", lambda *arguments, **keywords: results)
    out, page = tmp_path / "out", tmp_path / "pelgrom.rst"
    assert mismatch.main(["--out", str(out), "--report", str(page)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "A_VT" in printed and "pass" in printed
    assert f"python3 -m kelmo.mismatch --out {out} --report {page}" in page.read_text()
    for result in results:
        assert mismatch.load_coefficients(result.device, out / "pelgrom.toml") == result.coefficients

    # A second simulation out of tolerance makes the command fail after writing its report
    monkeypatch.setattr(mismatch, "run", lambda *arguments, **keywords: failing(results))
    assert mismatch.main(["--out", str(out), "--report", str(page)]) == 1
    assert "out of tolerance" in capsys.readouterr().err
    assert " fail\n" in page.read_text()
