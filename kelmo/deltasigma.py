"""Ideal delta-sigma loop and the first integrator's budgets."""

import argparse
import math
import sys
import time
from dataclasses import dataclass

import numpy

COMMAND = "python3 -m kelmo.deltasigma"

# Loop, in volts
SUPPLY = 1.8
VMID = 0.9
VREFP = 1.3
VREFN = 0.5
GAIN1 = 0.5
GAIN2 = 0.5
CLOCK_HZ = 2e6
AMPLITUDE = 0.2

# Record and band, in bins of the record
N = 2048
OSR = 64
BAND = N // (2 * OSR)
DC_BINS = 3
BINS = (5, 7, 11, 13)
STARTS = tuple(range(0, 1024, 64))

# Budget
ROW_DB = 60.0
SHARE_DB = 3.0
MARGIN_V = 0.05
GRID_V = tuple(10 ** (exponent / 10) for exponent in range(-40, -9))

# An error kind is scaled by its run's own largest term, so the scale is found by repeated runs.
# Most sizes settle in one to three runs. Near overload the largest error jumps, so the scale
# is then bisected, and a size whose bracket closes on an overloading run cannot be reached.
SCALE_TOLERANCE = 0.01
SCALE_CLOSURE = 1e-3
SCALE_PASSES = 30


@dataclass(frozen=True)
class Kind:
    name: str
    group: str
    term: str
    sign: float


KINDS = (
    Kind("+gain", "linear", "step", 1.0),
    Kind("-gain", "linear", "step", -1.0),
    Kind("+constant", "linear", "constant", 1.0),
    Kind("-constant", "linear", "constant", -1.0),
    Kind("leak", "linear", "level", -1.0),
    Kind("+step^2", "residual", "step_squared", 1.0),
    Kind("-step^2", "residual", "step_squared", -1.0),
    Kind("+step^3", "residual", "step_cubed", 1.0),
    Kind("-step^3", "residual", "step_cubed", -1.0),
    Kind("+level^2", "residual", "level_squared", 1.0),
    Kind("-level^2", "residual", "level_squared", -1.0),
)
GROUPS = ("linear", "residual")

# Terms of the step s and the level y1 - VMID. Each grows with |s| and |y1 - VMID|, so its largest
# magnitude over a run is its value at their largest magnitudes.
TERMS = {
    "step": lambda step, level: step,
    "constant": lambda step, level: 1.0,
    "level": lambda step, level: level,
    "step_squared": lambda step, level: step * step,
    "step_cubed": lambda step, level: step * step * step,
    "level_squared": lambda step, level: level * level,
}


@dataclass
class Run:
    """Record and extremes of each lane."""
    bins: numpy.ndarray
    starts: numpy.ndarray
    bits: numpy.ndarray
    y1_low: numpy.ndarray
    y1_high: numpy.ndarray
    y2_low: numpy.ndarray
    y2_high: numpy.ndarray
    largest_step: numpy.ndarray
    largest_level: numpy.ndarray
    largest_error: numpy.ndarray

    @property
    def overloaded(self):
        """Lanes whose integrators ran into a supply rail."""
        return (numpy.minimum(self.y1_low, self.y2_low) < 0) | (numpy.maximum(self.y1_high, self.y2_high) > SUPPLY)


@dataclass
class Budget:
    ideal_db: float
    grid: tuple
    losses: dict
    largest_errors: dict
    passes: dict
    extremes: dict
    allowed: dict


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def check_bin(bin):
    """Raise unless the bin is prime and its signal bins lie in the band above the DC bins."""
    if isinstance(bin, bool) or not isinstance(bin, (int, numpy.integer)):
        raise ValueError(f"signal bin {bin!r} is not an integer")
    if not is_prime(int(bin)):
        raise ValueError(f"signal bin {bin} is not prime")
    if bin - 1 < DC_BINS:
        raise ValueError(f"signal bins {bin - 1} to {bin + 1} overlap the DC bins 0 to {DC_BINS - 1}")
    if bin + 1 > BAND:
        raise ValueError(f"signal bins {bin - 1} to {bin + 1} leave the band of {BAND} bins")


def window():
    """Periodic Hann window of the record."""
    return 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(N) / N)


def powers(records, bin):
    """Signal and noise power in the band of each record (last axis), with the signal at the bin."""
    check_bin(bin)
    records = numpy.asarray(records, dtype=float)
    if records.ndim == 0 or records.shape[-1] != N:
        raise ValueError(f"a record holds {records.shape[-1] if records.ndim else 0} values, not {N}")
    if not numpy.all(numpy.isfinite(records)):
        raise ValueError("a record holds a value that is not finite")
    spectrum = numpy.abs(numpy.fft.rfft(records * window(), axis=-1)) ** 2

    # Split the band into signal and noise
    signal_bins = numpy.arange(bin - 1, bin + 2)
    noise_bins = numpy.setdiff1d(numpy.arange(DC_BINS, BAND + 1), signal_bins)
    return spectrum[..., signal_bins].sum(axis=-1), spectrum[..., noise_bins].sum(axis=-1)


def decibels(signal, noise):
    if noise <= 0:
        raise ValueError("no noise in the band")
    if signal <= 0:
        raise ValueError("no signal in the signal bins")
    return 10 * math.log10(signal / noise)


def sqnr(record, bin):
    """SQNR of one record in dB."""
    signal, noise = powers(record, bin)
    return decibels(float(signal), float(noise))


def pooled_sqnr(records, bins):
    """Summed signal over summed noise of several records, each with its own bin, in dB."""
    records = numpy.asarray(records)
    bins = numpy.asarray(bins)
    if records.ndim != 2 or len(records) == 0 or len(bins) != len(records):
        raise ValueError(f"{len(bins)} bins for records of shape {records.shape}")
    signal = noise = 0.0
    for bin in numpy.unique(bins):
        chosen = bins == bin
        signals, noises = powers(records[chosen], int(bin))
        signal += signals.sum()
        noise += noises.sum()
    return decibels(signal, noise)


def simulate(bins, starts, term=None, coefficients=None, order=2):
    """Run one lane of the loop for each bin and start, with an optional error on the first step."""
    bins = numpy.asarray(bins, dtype=int)
    starts = numpy.asarray(starts, dtype=int)
    lanes = len(bins)
    if lanes == 0 or starts.shape != bins.shape:
        raise ValueError(f"{lanes} bins and {starts.size} starts")
    for bin in numpy.unique(bins):
        check_bin(int(bin))
    if numpy.any(starts < 0):
        raise ValueError("a start is negative")
    if order not in (1, 2):
        raise ValueError(f"loop order {order} is not 1 or 2")
    if term is not None and term not in TERMS:
        raise ValueError(f"unknown error term {term!r}")
    error_of = TERMS[term] if term is not None else None
    if term is not None:
        if coefficients is None:
            raise ValueError(f"error term {term!r} has no coefficients")
        coefficients = numpy.broadcast_to(numpy.asarray(coefficients, dtype=float), (lanes,))

    # Order the lanes by start, longest lead-in first
    sequence = numpy.argsort(-starts, kind="stable")
    lead = int(starts.max())
    first = lead - starts[sequence]
    angle = 2 * numpy.pi * bins[sequence] / N
    scale = coefficients[sequence] if term is not None else None

    # Precharge both integrators
    y1 = numpy.full(lanes, VMID)
    y2 = numpy.full(lanes, VMID)
    y1_low, y1_high, y2_low, y2_high = (numpy.full(lanes, VMID) for _ in range(4))
    largest_step, largest_level, largest_error = (numpy.zeros(lanes) for _ in range(3))
    decisions = numpy.empty((N, lanes), dtype=bool)

    # Clock the loop. A lane joins when its lead-in begins, so every record ends on the last clock.
    for clock in range(lead + N):
        count = int(numpy.searchsorted(first, clock, side="right"))
        a, b = y1[:count], y2[:count]
        high = (b if order == 2 else a) > VMID
        if clock >= lead:
            decisions[clock - lead] = high
        v = numpy.where(high, VREFP, VREFN)
        u = VMID + AMPLITUDE * numpy.sin(angle[:count] * (clock - lead))
        step = GAIN1 * (u - v)
        level = a - VMID
        numpy.maximum(largest_step[:count], numpy.abs(step), out=largest_step[:count])
        numpy.maximum(largest_level[:count], numpy.abs(level), out=largest_level[:count])
        if error_of is not None:
            error = scale[:count] * error_of(step, level)
            numpy.maximum(largest_error[:count], numpy.abs(error), out=largest_error[:count])
            step = step + error

        # Update the second integrator from the old first output
        if order == 2:
            b += GAIN2 * (a - v)
            numpy.minimum(y2_low[:count], b, out=y2_low[:count])
            numpy.maximum(y2_high[:count], b, out=y2_high[:count])
            numpy.clip(b, 0.0, SUPPLY, out=b)
        a += step
        numpy.minimum(y1_low[:count], a, out=y1_low[:count])
        numpy.maximum(y1_high[:count], a, out=y1_high[:count])

        # Hold the outputs at the rails, which an overloading loop reaches
        numpy.clip(a, 0.0, SUPPLY, out=a)

    # Restore the callers' order
    back = numpy.empty(lanes, dtype=int)
    back[sequence] = numpy.arange(lanes)
    bits = numpy.where(decisions.T, 1, -1).astype(numpy.int8)
    return Run(bins, starts, bits[back], y1_low[back], y1_high[back], y2_low[back], y2_high[back],
               largest_step[back], largest_level[back], largest_error[back])


def cases():
    """Bins and starts of the pooled set."""
    bins = numpy.repeat(BINS, len(STARTS))
    starts = numpy.tile(STARTS, len(BINS))
    return bins, starts


def largest_term(term, run):
    """Largest magnitude of the term over a run."""
    return float(numpy.max(numpy.abs(TERMS[term](run.largest_step, run.largest_level))))


def losses(kind, sizes, ideal):
    """Loss of pooled SQNR in dB at each error size (infinite where the loop overloads), with each
    size's largest error, passes, and least and greatest y1 and y2."""
    sizes = numpy.asarray(sizes, dtype=float)
    if sizes.ndim != 1 or len(sizes) == 0 or numpy.any(sizes <= 0):
        raise ValueError("error sizes must be a list of positive volts")
    bins, starts = cases()
    count = len(bins)
    ideal_db = pooled_sqnr(ideal.bits, ideal.bins)

    # Start from the ideal loop's largest term, with no bracket
    magnitude = sizes / largest_term(kind.term, ideal)
    below = numpy.zeros(len(sizes))
    above = numpy.full(len(sizes), numpy.inf)
    above_overloads = numpy.zeros(len(sizes), dtype=bool)
    results = numpy.full(len(sizes), numpy.nan)
    largest = numpy.full(len(sizes), numpy.nan)
    passes = numpy.zeros(len(sizes), dtype=int)
    extremes = numpy.full((len(sizes), 4), numpy.nan)
    pending = numpy.arange(len(sizes))

    for number in range(1, SCALE_PASSES + 1):
        run = simulate(numpy.tile(bins, len(pending)), numpy.tile(starts, len(pending)), kind.term,
                       numpy.repeat(kind.sign * magnitude[pending], count))
        reached = run.largest_error.reshape(len(pending), count).max(axis=1)
        overloads = run.overloaded.reshape(len(pending), count).any(axis=1)
        still = []
        for index, size_index in enumerate(pending):
            ratio = reached[index] / sizes[size_index]
            if not overloads[index] and abs(ratio - 1) <= SCALE_TOLERANCE:
                lanes = slice(index * count, (index + 1) * count)
                results[size_index] = ideal_db - pooled_sqnr(run.bits[lanes], run.bins[lanes])
                largest[size_index] = reached[index]
                passes[size_index] = number
                extremes[size_index] = (run.y1_low[lanes].min(), run.y1_high[lanes].max(),
                                        run.y2_low[lanes].min(), run.y2_high[lanes].max())
                continue

            # Narrow the bracket, and stop where it closes on an overload
            if overloads[index] or ratio > 1:
                above[size_index] = magnitude[size_index]
                above_overloads[size_index] = overloads[index]
            else:
                below[size_index] = magnitude[size_index]
            if above_overloads[size_index] and above[size_index] <= below[size_index] * (1 + SCALE_CLOSURE):
                results[size_index] = numpy.inf
                passes[size_index] = number
                continue

            # Take the proportional step when it falls inside the bracket, else halve the bracket
            proposal = magnitude[size_index] / ratio if not overloads[index] else numpy.nan
            if below[size_index] < proposal < above[size_index]:
                magnitude[size_index] = proposal
            elif below[size_index] > 0:
                magnitude[size_index] = math.sqrt(below[size_index] * above[size_index])
            else:
                magnitude[size_index] = above[size_index] / 2
            still.append(size_index)
        pending = numpy.array(still, dtype=int)
        if len(pending) == 0:
            return results, largest, passes, extremes
    raise RuntimeError(f"{kind.name}: the largest error did not settle within {SCALE_TOLERANCE:.0%} "
                       f"of its size in {SCALE_PASSES} passes")


def allowed(grid, table):
    """Largest grid value up to which every kind loses no more than the share."""
    grid = list(grid)
    if not grid or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise ValueError("the grid must rise")
    for name, row in table.items():
        if len(row) != len(grid):
            raise ValueError(f"{name} has {len(row)} losses for {len(grid)} grid values")
        if any(math.isnan(loss) or loss == -math.inf for loss in row):
            raise ValueError(f"{name} has a loss that is not a number")
    failing = [index for index in range(len(grid)) if any(row[index] > SHARE_DB for row in table.values())]
    if not failing:
        raise ValueError(f"no kind loses more than {SHARE_DB} dB on the grid, so it gives no limit")
    if failing[0] == 0:
        raise ValueError(f"the least grid value {grid[0] * 1e3:.3g} mV already loses more than {SHARE_DB} dB")
    return grid[failing[0] - 1]


def check_row(ideal_db):
    """Raise unless the ideal loop, less the first integrator's share, meets the SQNR row."""
    if not ideal_db - SHARE_DB >= ROW_DB:
        raise ValueError(f"the ideal loop's {ideal_db:.2f} dB less {SHARE_DB} dB falls under the row of {ROW_DB} dB")


def ideal_run():
    bins, starts = cases()
    return simulate(bins, starts)


def budget(ideal=None, grid=GRID_V, say=print):
    """Allowed step and residual errors of the first integrator."""
    ideal = ideal_run() if ideal is None else ideal
    ideal_db = pooled_sqnr(ideal.bits, ideal.bins)
    check_row(ideal_db)
    say(f"deltasigma: ideal loop, {len(ideal.bins)} cases, pooled SQNR {ideal_db:.2f} dB")

    # Sweep each kind over the grid
    table, largest, passes, extremes = {}, {}, {}, {}
    for kind in KINDS:
        table[kind.name], largest[kind.name], passes[kind.name], extremes[kind.name] = losses(kind, grid, ideal)
        loses = first_past(grid, table[kind.name] > SHARE_DB)
        overloads = first_past(grid, numpy.isinf(table[kind.name]))
        say(f"deltasigma: {kind.name:<9} settled in {passes[kind.name].max():2d} passes or fewer, "
            f"loses over {SHARE_DB:g} dB {loses}, overloads {overloads}")

    # Pick each group's limit
    limits = {}
    for group in GROUPS:
        members = {kind.name: table[kind.name] for kind in KINDS if kind.group == group}
        limits[group] = allowed(grid, members)
    return Budget(ideal_db, tuple(grid), table, largest, passes, extremes, limits)


def first_past(grid, flags):
    hits = numpy.flatnonzero(flags)
    return f"from {grid[hits[0]] * 1e3:.3g} mV" if len(hits) else "at no grid value"


def ranges(*runs):
    """Least and greatest output of each integrator over every lane of the runs."""
    if not runs:
        raise ValueError("no run to take ranges from")
    if any(numpy.any(run.overloaded) for run in runs):
        raise ValueError("a run overloads, so its range is the supply's")
    extremes = {}
    for name, pick in (("y1_low", numpy.min), ("y1_high", numpy.max), ("y2_low", numpy.min), ("y2_high", numpy.max)):
        values = numpy.concatenate([numpy.ravel(getattr(run, name)) for run in runs])
        if len(values) == 0 or not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{name} is empty or not finite")
        extremes[name] = float(pick(values))
    extremes["needed_low"] = min(extremes["y1_low"], extremes["y2_low"]) - MARGIN_V
    extremes["needed_high"] = max(extremes["y1_high"], extremes["y2_high"]) + MARGIN_V
    return extremes


def derivation(result):
    """Loss of every kind at every grid value, as text lines."""
    names = list(result.losses)
    width = max(9, *(len(name) + 1 for name in names))
    lines = ["error (mV)" + "".join(name.rjust(width) for name in names)]
    for index, size in enumerate(result.grid):
        values = [result.losses[name][index] for name in names]
        cells = "".join((f"{value:{width}.2f}" if math.isfinite(value) else "overload".rjust(width)) for value in values)
        lines.append(f"{size * 1e3:10.3g}" + cells)
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Derive the first integrator's error budget "
                                     "and the integrators' output ranges from the ideal loop")
    parser.parse_args(argv)
    started = time.monotonic()

    try:
        bins, starts = cases()
        print(f"deltasigma: {len(bins)} cases, bins {', '.join(map(str, BINS))}, starts {STARTS[0]} to "
              f"{STARTS[-1]}, N = {N}, OSR = {OSR}, fs = {CLOCK_HZ / 1e6:g} MHz", flush=True)
        ideal = ideal_run()
        extremes = ranges(ideal)
        print(f"deltasigma: ideal loop run in {time.monotonic() - started:.1f} s", flush=True)
        result = budget(ideal, say=lambda line: print(line, flush=True))
    except (ValueError, RuntimeError) as error:
        print(f"deltasigma: {error}", file=sys.stderr)
        return 1

    # Table of the derivation
    print(f"deltasigma: loss of pooled SQNR in dB below the ideal {result.ideal_db:.2f} dB")
    for line in derivation(result):
        print(line)
    settled = max(max(passes) for passes in result.passes.values())
    print(f"deltasigma: every largest error within {SCALE_TOLERANCE:.0%} of its size where the loop "
          f"does not overload, in {settled} passes or fewer")

    # Ranges with each kind at its group's limit
    for kind in KINDS:
        size = result.allowed[kind.group]
        y1_low, y1_high, y2_low, y2_high = result.extremes[kind.name][result.grid.index(size)]
        print(f"deltasigma: {kind.name:<9} at {size * 1e3:.3g} mV: y1 {y1_low:.3f} to {y1_high:.3f} V, "
              f"y2 {y2_low:.3f} to {y2_high:.3f} V")

    # Results
    print(f"ideal_sqnr_db = {result.ideal_db:.2f}")
    print(f"allowed_step_error_mv = {result.allowed['linear'] * 1e3:.3g}")
    print(f"allowed_residual_mv = {result.allowed['residual'] * 1e3:.3g}")
    for name in ("y1_low", "y1_high", "y2_low", "y2_high"):
        integrator, edge = name.split("_")
        print(f"integrator{integrator[1]}_{edge}_v = {extremes[name]:.3f}")
    print(f"needed_low_v = {extremes['needed_low']:.3f}")
    print(f"needed_high_v = {extremes['needed_high']:.3f}")
    print(f"deltasigma: done in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
