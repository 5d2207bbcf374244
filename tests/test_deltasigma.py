"""Ideal delta-sigma loop and the first integrator's budgets."""

import math
import tomllib

import numpy
import pytest

from kelmo import deltasigma
from kelmo.deltasigma import GRID_V, KINDS, N, Run
from spice import ROOT


def tone(bin, amplitude):
    return amplitude * numpy.sin(2 * math.pi * bin * numpy.arange(N) / N + 0.3)


def reference(bin, start, order=2, constant=0.0, leak=0.0):
    """The loop clocked one case at a time in plain Python, with its own constants."""
    y1 = y2 = 0.9
    bits = []
    low1 = high1 = low2 = high2 = 0.9
    for n in range(start + N):
        v = 1.3 if (y2 if order == 2 else y1) > 0.9 else 0.5
        if n >= start:
            bits.append(1 if v > 0.9 else -1)
        u = 0.9 + 0.2 * math.sin(2 * math.pi * bin * (n - start) / N)
        y1, y2 = y1 + 0.5 * (u - v) + constant - leak * (y1 - 0.9), y2 + 0.5 * (y1 - v)
        low1, high1, low2, high2 = min(low1, y1), max(high1, y1), min(low2, y2), max(high2, y2)
    return numpy.array(bits), (low1, high1, low2, high2)


@pytest.fixture(scope="module")
def ideal():
    return deltasigma.ideal_run()


@pytest.fixture(scope="module")
def result(ideal):
    return deltasigma.budget(ideal)


# SQNR by hand

def test_two_tones_by_hand():
    # A 0.5 signal at bin 7 over a 0.5 mV tone at bin 11 is 60 dB, and the other way round -60 dB
    record = tone(7, 0.5) + tone(11, 0.5e-3)
    forward, backward = deltasigma.sqnr(record, 7), deltasigma.sqnr(record, 11)
    print(f"two tones: {forward:.4f} dB at bin 7, {backward:.4f} dB at bin 11")
    assert forward == pytest.approx(60.0, abs=0.1)
    assert backward == pytest.approx(-60.0, abs=0.1)


def test_tones_outside_the_band_are_not_counted():
    record = tone(7, 0.5) + tone(11, 0.5e-3)

    # Add a tone in the DC bins, a DC offset and a tone past the band, each as large as the signal
    for extra in (tone(1, 0.5), numpy.full(N, 0.5), tone(18, 0.5), tone(40, 0.5)):
        value = deltasigma.sqnr(record + extra, 7)
        print(f"with a tone outside the band: {value:.4f} dB")
        assert value == pytest.approx(60.0, abs=0.1)


def test_tones_at_the_band_edges_by_hand():
    # A Hann window spreads a tone over three bins with powers 1/4, 1, 1/4. At bin 2 only bin 3
    # is counted, and at bin 17 only bin 16, which reads 10 log10(1.5 / 0.25) = 7.78 dB higher.
    # At bin 16 the bins 15 and 16 are counted, 10 log10(1.5 / 1.25) = 0.79 dB higher.
    expected = {2: 60 + 7.782, 17: 60 + 7.782, 16: 60 + 0.792, 3: 60 + 0.792}
    for bin, value in expected.items():
        measured = deltasigma.sqnr(tone(7, 0.5) + tone(bin, 0.5e-3), 7)
        print(f"noise tone at bin {bin}: {measured:.4f} dB, by hand {value:.3f} dB")
        assert measured == pytest.approx(value, abs=0.05)


def test_pooled_sqnr_by_hand():
    # (0.5^2 + 0.25^2) / (0.5e-3^2 + 1e-3^2) = 0.3125 / 1.25e-6, or 53.979 dB
    first = tone(7, 0.5) + tone(11, 0.5e-3)
    second = tone(13, 0.25) + tone(9, 1e-3)
    for records, bins in (([first, second], [7, 13]), ([second, first], [13, 7])):
        value = deltasigma.pooled_sqnr(numpy.array(records), bins)
        print(f"pooled over bins {bins}: {value:.4f} dB")
        assert value == pytest.approx(53.979, abs=0.05)


# Garbled input

@pytest.mark.parametrize("bin, message", [
    (9, "not prime"), (4, "not prime"), (3, "overlap the DC bins"), (2, "overlap the DC bins"),
    (17, "leave the band"), (19, "leave the band"), (7.0, "not an integer"), (True, "not an integer"),
])
def test_bad_bins_fail(bin, message):
    with pytest.raises(ValueError, match=message):
        deltasigma.sqnr(tone(7, 0.5), bin)


def test_bins_just_inside_pass():
    for bin in (5, 13):
        assert deltasigma.sqnr(tone(bin, 0.5) + tone(9 if bin == 5 else 5, 0.5e-3), bin) == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("length", [N - 1, N + 1, N // 2, 0])
def test_wrong_record_lengths_fail(length):
    with pytest.raises(ValueError, match=f"not {N}"):
        deltasigma.sqnr(numpy.ones(length), 7)


def test_garbled_records_fail():
    record = tone(7, 0.5) + tone(11, 0.5e-3)
    record[100] = numpy.nan
    with pytest.raises(ValueError, match="not finite"):
        deltasigma.sqnr(record, 7)
    with pytest.raises(ValueError, match="bins for records"):
        deltasigma.pooled_sqnr(numpy.array([tone(7, 0.5)] * 2), [7])
    with pytest.raises(ValueError, match="no noise"):
        deltasigma.sqnr(numpy.zeros(N), 7)
    with pytest.raises(ValueError, match="not prime"):
        deltasigma.simulate([7, 9], [0, 0])
    with pytest.raises(ValueError, match="negative"):
        deltasigma.simulate([7], [-1])
    with pytest.raises(ValueError, match="no coefficients"):
        deltasigma.simulate([7], [0], "level")


# The ideal loop

def test_first_clocks_by_hand():
    # From VMID the comparator gives VREFN, so both outputs step to 1.1 V and the next bit is high
    run = deltasigma.simulate([5], [0])
    print(f"first bits {run.bits[0, :4]}")
    assert list(run.bits[0, :2]) == [-1, 1]


@pytest.mark.parametrize("bin, start", [(7, 64), (13, 0), (11, 448)])
def test_loop_matches_a_plain_loop(bin, start):
    # Lanes of unequal starts run together, so one case is run beside others
    run = deltasigma.simulate([5, bin, 13], [320, start, 0])
    bits, extremes = reference(bin, start)
    print(f"bin {bin} start {start}: {numpy.count_nonzero(run.bits[1] != bits)} bits differ, "
          f"y1 {extremes[0]:.4f} to {extremes[1]:.4f} V, y2 {extremes[2]:.4f} to {extremes[3]:.4f} V")
    assert numpy.array_equal(run.bits[1], bits)
    assert (run.y1_low[1], run.y1_high[1], run.y2_low[1], run.y2_high[1]) == pytest.approx(extremes, abs=1e-9)


def test_errors_match_a_plain_loop():
    # A constant of 1 mV and a leak of 2 % in both
    run = deltasigma.simulate([7], [64], "constant", 1e-3)
    bits, _ = reference(7, 64, constant=1e-3)
    assert numpy.array_equal(run.bits[0], bits)
    assert run.largest_error[0] == pytest.approx(1e-3, rel=1e-12)

    run = deltasigma.simulate([11], [0], "level", -0.02)
    bits, extremes = reference(11, 0, leak=0.02)
    assert numpy.array_equal(run.bits[0], bits)
    assert run.largest_error[0] == pytest.approx(0.02 * max(0.9 - extremes[0], extremes[1] - 0.9), rel=1e-9)
    print(f"leak of 2 %: largest error {run.largest_error[0] * 1e3:.3f} mV")


def test_ideal_loop_within_the_plan(ideal):
    value = deltasigma.pooled_sqnr(ideal.bits, ideal.bins)
    print(f"ideal pooled SQNR {value:.2f} dB over {len(ideal.bins)} cases")
    assert 64 <= value <= 77


def test_loop_is_second_order(ideal):
    bins, starts = deltasigma.cases()
    first = deltasigma.simulate(bins, starts, order=1)
    first_db = deltasigma.pooled_sqnr(first.bits, first.bins)
    second_db = deltasigma.pooled_sqnr(ideal.bits, ideal.bins)
    print(f"first-order loop {first_db:.2f} dB, second-order loop {second_db:.2f} dB")
    assert first_db <= second_db - 15

    # The first-order loop also matches a plain loop
    bits, _ = reference(5, 64, order=1)
    assert numpy.array_equal(first.bits[list(zip(bins, starts)).index((5, 64))], bits)


def test_row_check():
    deltasigma.check_row(63.0)
    with pytest.raises(ValueError, match="falls under the row"):
        deltasigma.check_row(62.99)


# Picking the allowed error

def test_allowed_picks_the_last_value_before_a_failure():
    grid = [1.0, 2.0, 3.0, 4.0, 5.0]

    # Exactly 3 dB passes, and a later pass does not undo the failure
    for table in ({"a": [0, 1, 3.0, 3.5, 0], "b": [0, 0, 0, 0, 0]}, {"b": [0, 0, 0, 0, 0], "a": [0, 1, 3.0, 3.5, 0]}):
        assert deltasigma.allowed(grid, table) == 3.0
    for table in ({"a": [0, 3.01, 0, 0, 9], "b": [0, 0, 2.9, 0, 0]}, {"b": [0, 0, 2.9, 0, 0], "a": [0, 3.01, 0, 0, 9]}):
        assert deltasigma.allowed(grid, table) == 1.0

    # An overload counts as a failure
    assert deltasigma.allowed(grid, {"a": [0, 0, 0, 0, math.inf]}) == 4.0


def test_allowed_refuses_a_table_without_a_limit():
    grid = [1.0, 2.0, 3.0]
    with pytest.raises(ValueError, match="gives no limit"):
        deltasigma.allowed(grid, {"a": [0, 1, 2]})
    with pytest.raises(ValueError, match="already loses"):
        deltasigma.allowed(grid, {"a": [3.1, 1, 2]})
    with pytest.raises(ValueError, match="not a number"):
        deltasigma.allowed(grid, {"a": [0, math.nan, 5]})
    with pytest.raises(ValueError, match="2 losses"):
        deltasigma.allowed(grid, {"a": [0, 5]})
    with pytest.raises(ValueError, match="must rise"):
        deltasigma.allowed([1.0, 3.0, 2.0], {"a": [0, 1, 5]})


# The budget

def test_largest_errors_reach_their_sizes(result):
    for name, largest in result.largest_errors.items():
        reached = ~numpy.isinf(result.losses[name])
        ratio = largest[reached] / numpy.array(result.grid)[reached]
        print(f"{name}: largest error over size {ratio.min():.4f} to {ratio.max():.4f}, "
              f"{numpy.count_nonzero(~reached)} sizes overload")
        assert numpy.all(numpy.abs(ratio - 1) <= deltasigma.SCALE_TOLERANCE)


@pytest.mark.parametrize("group", deltasigma.GROUPS)
def test_allowed_error_and_the_next_grid_value(result, ideal, group):
    value = result.allowed[group]
    index = GRID_V.index(value)
    following = GRID_V[index + 1]

    # Run each kind of the group again at both values
    past = []
    for kind in (kind for kind in KINDS if kind.group == group):
        losses = deltasigma.losses(kind, [value, following], ideal)[0]
        print(f"{group} {kind.name}: {losses[0]:.2f} dB at {value * 1e3:.3g} mV, "
              f"{losses[1]:.2f} dB at {following * 1e3:.3g} mV")
        assert losses[0] <= deltasigma.SHARE_DB
        past.append(losses[1])
    assert max(past) > deltasigma.SHARE_DB


def test_ranges_at_the_allowed_error(result):
    # A constant error is exactly its size at every step, so one direct run gives the same ranges
    size = result.allowed["linear"]
    bins, starts = deltasigma.cases()
    for name, sign in (("+constant", 1), ("-constant", -1)):
        direct = deltasigma.ranges(deltasigma.simulate(bins, starts, "constant", sign * size))
        listed = result.extremes[name][GRID_V.index(size)]
        print(f"{name} at {size * 1e3:.3g} mV: y1 {listed[0]:.3f} to {listed[1]:.3f} V, "
              f"y2 {listed[2]:.3f} to {listed[3]:.3f} V")
        assert tuple(listed) == pytest.approx((direct["y1_low"], direct["y1_high"], direct["y2_low"], direct["y2_high"]))


def test_budget_stays_above_the_row(result):
    print(f"ideal {result.ideal_db:.2f} dB, allowed step error {result.allowed['linear'] * 1e3:.3g} mV, "
          f"allowed residual {result.allowed['residual'] * 1e3:.3g} mV")
    assert result.ideal_db - deltasigma.SHARE_DB >= deltasigma.ROW_DB
    assert result.allowed["residual"] < result.allowed["linear"]


# Output ranges

def fake_run(y1_low, y1_high, y2_low, y2_high):
    count = len(y1_low)
    zeros = numpy.zeros(count)
    return Run(numpy.full(count, 7), zeros, numpy.ones((count, N)), numpy.array(y1_low), numpy.array(y1_high),
               numpy.array(y2_low), numpy.array(y2_high), zeros, zeros, zeros)


def test_ranges_pick_least_and_greatest():
    first = fake_run([0.40, 0.38], [1.40, 1.43], [0.55, 0.60], [1.20, 1.48])
    second = fake_run([0.36, 0.45], [1.41, 1.39], [0.52, 0.58], [1.25, 1.22])
    for runs in ((first, second), (second, first)):
        extremes = deltasigma.ranges(*runs)
        print(extremes)
        assert extremes["y1_low"] == 0.36 and extremes["y1_high"] == 1.43
        assert extremes["y2_low"] == 0.52 and extremes["y2_high"] == 1.48

        # The low side comes from the first integrator and the high side from the second
        assert extremes["needed_low"] == pytest.approx(0.31)
        assert extremes["needed_high"] == pytest.approx(1.53)


def test_ranges_refuse_garbled_runs():
    with pytest.raises(ValueError, match="no run"):
        deltasigma.ranges()
    with pytest.raises(ValueError, match="not finite"):
        deltasigma.ranges(fake_run([0.4], [1.4], [numpy.nan], [1.2]))
    with pytest.raises(ValueError, match="overloads"):
        deltasigma.ranges(fake_run([0.4], [1.81], [0.5], [1.2]))


def test_ideal_ranges(ideal):
    extremes = deltasigma.ranges(ideal)
    print(f"y1 {extremes['y1_low']:.3f} to {extremes['y1_high']:.3f} V, "
          f"y2 {extremes['y2_low']:.3f} to {extremes['y2_high']:.3f} V")
    assert extremes["y1_high"] - extremes["y1_low"] > extremes["y2_high"] - extremes["y2_low"]
    assert extremes["needed_low"] == pytest.approx(min(extremes["y1_low"], extremes["y2_low"]) - 0.05)
    assert extremes["needed_high"] == pytest.approx(max(extremes["y1_high"], extremes["y2_high"]) + 0.05)

    # The widest case reads the same in a plain loop
    widest = int(numpy.argmin(ideal.y1_low))
    _, plain = reference(int(ideal.bins[widest]), int(ideal.starts[widest]))
    assert plain[0] == pytest.approx(extremes["y1_low"], abs=1e-9)


# Command

def test_command_prints_every_result(capsys):
    assert deltasigma.main([]) == 0
    output = capsys.readouterr().out
    values = dict(line.split(" = ") for line in output.splitlines() if " = " in line and not line.startswith("deltasigma"))
    print(values)
    assert set(values) == {"ideal_sqnr_db", "allowed_step_error_mv", "allowed_residual_mv", "integrator1_low_v",
                           "integrator1_high_v", "integrator2_low_v", "integrator2_high_v", "needed_low_v",
                           "needed_high_v"}
    assert float(values["needed_low_v"]) == pytest.approx(float(values["integrator1_low_v"]) - 0.05, abs=1e-3)

    # The rows of signoff/ota.toml hold the numbers the command prints, and each mismatch row its corner row's
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ota.toml").read_text())["spec"]}
    for name, bound, key in (("integrator_step_error", "max", "allowed_step_error_mv"),
                             ("integrator_residual", "max", "allowed_residual_mv"),
                             ("swing_low", "max", "needed_low_v"), ("swing_high", "min", "needed_high_v")):
        print(f"{name}: row {bound} {rows[name][bound]}, command {values[key]}")
        assert rows[name][bound] == float(values[key])
    for name in ("integrator_step_error", "integrator_residual"):
        mismatch = rows[f"{name}_mismatch"]
        assert (mismatch["figure"], mismatch["max"]) == (rows[name]["figure"], rows[name]["max"])
        assert mismatch["samples"] == 40
    with pytest.raises(SystemExit) as exit:
        deltasigma.main(["--bins", "9"])
    assert exit.value.code != 0
