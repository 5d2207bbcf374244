"""Pelgrom mismatch coefficients of the kit's transistors."""

import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import fields
from .report import run_name, table
from .design import MIN_L, MIN_W
from .devices import ModelError
from .sweep import DEVICES, KIT, ROOT, cores, kit_library, model_path, read_raw

COMMAND = "python3 -m kelmo.mismatch"
TARGET = "make pelgrom-report"
COEFFICIENTS = ROOT / "build" / "mismatch" / "pelgrom.toml"
CORNER, TEMPERATURE = "tt", 27.0

# Kit files of a lone FET with mismatch on. They give the same draws as the kit's tt_mm
# section for the same seed and load in a fraction of the time, because tt_mm also reads
# the bipolar, diode, resistor, capacitor and legacy models.
MODEL_FILES = (
    "parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
    "models_global.spice", "models_fet.spice",
)

# Fitted sizes (W, L in um), from the OTA's 5 um fingers and lengths
SIZES = ((5.0, 0.5), (5.0, 1.0), (5.0, 2.0), (10.0, 2.0), (40.0, 0.5))
SAMPLES = 1000

# Overdrive over the nominal threshold and VDS of the fitted samples, in volts
OVERDRIVE, VDS = 0.3, 0.9

# Diode-connected pairs of the second simulation, at a size outside the fit and about 10 /V gm/ID
CHECK_SIZE = (10.0, 1.0)
CHECK_CURRENT = {"nfet_01v8": 40e-6, "pfet_01v8": 15e-6}
PAIRS = 500
STANDARD_ERRORS = 3.0

# Seeds of the decks count up from here, one per deck
SEED = 1

# Save commands hold this many vectors each, because ngspice drops a save of too many (about 1000)
SAVE_CHUNK = 50

# Neighbouring draws of one deck must correlate by less than this many standard errors
NEIGHBOUR_LIMIT = 4.0

# Lines of the ngspice log that mean the run went wrong even when ngspice exits with 0
TROUBLE = re.compile(r"(?im)^.*(\berror\b|\bfailed\b|aborted|too many args|not available).*$")


@dataclass(frozen=True)
class SizeResult:
    """Spread of one fitted size. Sigmas are of a pair, in mV and %."""

    w: float
    l: float
    samples: int
    seed: int
    vgs: float
    sigma_vt: float
    sigma_beta: float
    beta_from_vt: float
    neighbour_correlation: float

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Coefficients:
    """Pelgrom coefficients of a pair: a_vt in mV um, a_beta in % um."""

    a_vt: float
    a_beta: float

    def sigma_vt(self, w, l):
        return self.a_vt * 1e-3 / math.sqrt(w * l)

    def sigma_beta(self, w, l):
        return self.a_beta * 1e-2 / math.sqrt(w * l)

    def sigma_vgs(self, w, l, gm_over_id):
        return math.hypot(self.sigma_vt(w, l), self.sigma_beta(w, l) / gm_over_id)


@dataclass(frozen=True)
class PairCheck:
    """Second simulation of one device: spread of the VGS difference of diode-connected pairs."""

    w: float
    l: float
    pairs: int
    seed: int
    current: float
    vgs: float
    gm_over_id: float
    predicted: float
    simulated: float
    tolerance: float

    @property
    def deviation(self):
        return self.simulated / self.predicted - 1

    @property
    def passed(self):
        return agrees(self.predicted, self.simulated, self.tolerance)


@dataclass(frozen=True)
class DeviceResult:
    device: str
    kit_constant: float
    sizes: tuple
    coefficients: Coefficients
    vt_residuals: tuple
    beta_residuals: tuple
    check: PairCheck


# Fit and checks

def deviations(threshold, current, gm):
    """dVT (V) and dbeta/beta of each sample about the sample mean.

    dbeta/beta is dID/ID + (gm/ID) dVT to first order, with the mean gm/ID of the samples.
    """
    threshold, current, gm = (numpy.abs(numpy.asarray(array, dtype=float)) for array in (threshold, current, gm))
    if not threshold.shape == current.shape == gm.shape or threshold.ndim != 1:
        raise ModelError(f"threshold, current and gm differ in shape: {threshold.shape}, {current.shape}, {gm.shape}")
    if threshold.size < 2:
        raise ModelError(f"{threshold.size} samples, a spread needs 2 or more")
    if not all(numpy.all(numpy.isfinite(array)) for array in (threshold, current, gm)):
        raise ModelError("samples with values that are not finite")
    gm_over_id = gm.mean() / current.mean()
    shift = threshold - threshold.mean()
    beta = (current - current.mean()) / current.mean() + gm_over_id * shift
    return shift, beta


def pair_sigmas(threshold, current, gm):
    """Sigma of dVT (V) and of dbeta/beta of a pair, sqrt(2) times those of single devices."""
    shift, beta = deviations(threshold, current, gm)
    return math.sqrt(2) * shift.std(ddof=1), math.sqrt(2) * beta.std(ddof=1)


def explained_by_threshold(shift, beta):
    """Share of the variance of dbeta/beta that a fit in dVT and dVT^2 explains."""
    terms = numpy.column_stack([shift, shift ** 2 - numpy.mean(shift ** 2), numpy.ones_like(shift)])
    solution, *_ = numpy.linalg.lstsq(terms, beta, rcond=None)
    variance = numpy.var(beta)
    if variance == 0:
        raise ModelError("dbeta/beta does not vary, so nothing is left to explain")
    return float(1 - numpy.var(beta - terms @ solution) / variance)


def fit_pelgrom(areas, sigmas):
    """Coefficient A of sigma = A / sqrt(WL) over the sizes, and the relative residual of each.

    The fit is weighted least squares of sigma^2 against 1/(WL) through the origin. The
    sampling variance of sigma^2 grows as (1/WL)^2, so each size is weighted by (WL)^2 and
    A^2 comes out as the mean of sigma^2 WL.
    """
    areas, sigmas = numpy.asarray(areas, dtype=float), numpy.asarray(sigmas, dtype=float)
    if areas.shape != sigmas.shape or areas.ndim != 1:
        raise ModelError(f"{areas.size} sizes against {sigmas.size} sigmas")
    if areas.size < 3:
        raise ModelError(f"{areas.size} sizes, the fit needs 3 or more")
    if not (numpy.all(areas > 0) and numpy.all(numpy.isfinite(areas))):
        raise ModelError(f"gate areas must be positive: {areas.tolist()}")
    if not (numpy.all(sigmas >= 0) and numpy.all(numpy.isfinite(sigmas))):
        raise ModelError(f"sigmas must be finite and not negative: {sigmas.tolist()}")
    coefficient = math.sqrt(numpy.mean(sigmas ** 2 * areas))
    if coefficient == 0:
        raise ModelError("every sigma is zero, so mismatch is off")
    residuals = sigmas * numpy.sqrt(areas) / coefficient - 1
    return coefficient, tuple(float(value) for value in residuals)


def neighbour_correlation(values):
    values = numpy.asarray(values, dtype=float)
    return float(numpy.corrcoef(values[:-1], values[1:])[0, 1])


def independent(correlation, samples):
    """Whether a lag-1 correlation is within NEIGHBOUR_LIMIT standard errors (1/sqrt(n)) of zero."""
    return abs(correlation) <= NEIGHBOUR_LIMIT / math.sqrt(samples)


def relative_tolerance(pairs, fit_samples):
    """Allowed |simulated / predicted - 1| of the second simulation.

    A sigma from n samples has a relative standard error of 1/sqrt(2 (n - 1)). The fitted
    coefficient averages the sizes, so its own error uses the fit's samples summed over sizes.
    """
    fit_degrees = sum(samples - 1 for samples in fit_samples)
    if pairs < 2 or fit_degrees < 1:
        raise ModelError(f"{pairs} pairs and {fit_degrees + len(fit_samples)} fit samples are too few")
    return STANDARD_ERRORS * math.sqrt(1 / (2 * (pairs - 1)) + 1 / (2 * fit_degrees))


def agrees(predicted, simulated, tolerance):
    return abs(simulated / predicted - 1) <= tolerance


# Decks

def kit_models(kit=KIT, pdk_root=None):
    """Folder of the kit's continuous models, which must hold every model file."""
    folder = kit_library(kit, pdk_root).parent / "continuous"
    missing = [name for name in MODEL_FILES if not (folder / name).is_file()]
    if missing:
        raise ModelError(f"kit {kit} lacks {', '.join(missing)} in {folder}")
    return folder


def kit_constant(models, device):
    """The kit's matching constant of one device's threshold, in mV um."""
    text = (models / "models_global.spice").read_text()
    match = re.search(rf"(?im)^\+\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise ModelError(f"no matching constant sw_mm_vth0_sky130_fd_pr__{device} in {models}")
    return float(match[1]) * 1e3


def header(models, seed, mismatch=True):
    """Lines that load the kit's tt models with mismatch on or off."""
    lines = [
        f".param MC_MM_SWITCH={int(mismatch)}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {models / name}" for name in MODEL_FILES]
    lines += [f".option seed={seed}", f".temp {TEMPERATURE:g}"]
    return lines


def sign(device):
    return 1 if DEVICES[device] == "n" else -1


def instance(index, drain, gate, device, w, l):
    return f"x{index} {drain} {gate} 0 0 sky130_fd_pr__{device} w={w:g} l={l:g}"


def control(saves, raw):
    lines = [".control", "set num_threads=1", "set filetype=binary"]
    lines += [f"save {' '.join(saves[start:start + SAVE_CHUNK])}" for start in range(0, len(saves), SAVE_CHUNK)]
    lines += ["op", f"write {raw}", ".endc", ".end"]
    return lines


def nominal_deck(device, header_lines, sizes, check_size, current):
    """Thresholds of the fitted sizes at VDS, and the diode-connected check device, mismatch off."""
    polarity = sign(device)
    lines = [f"* nominal {device} without mismatch", *header_lines, f"vd d 0 {polarity * VDS:g}", "vg g 0 0"]
    lines += [instance(index, "d", "g", device, w, l) for index, (w, l) in enumerate(sizes)]
    check = len(sizes)
    source = "0 c" if polarity > 0 else "c 0"
    lines += [f"ic {source} {current!r}", instance(check, "c", "c", device, *check_size)]
    saves = [f"{model_path(device, index)}[vth]" for index in range(len(sizes))]
    saves += ["v(c)", f"{model_path(device, check)}[gm]", f"{model_path(device, check)}[id]"]
    return "\n".join(lines + control(saves, "nominal.raw")) + "\n"


def fit_deck(device, w, l, samples, vgs, header_lines):
    """Samples of one size, each instance with its own draw, at a fixed VGS and VDS."""
    polarity = sign(device)
    lines = [f"* mismatch of {device} {w:g}x{l:g} um, {samples} samples", *header_lines,
             f"vd d 0 {polarity * VDS:g}", f"vg g 0 {polarity * vgs!r}"]
    lines += [instance(index, "d", "g", device, w, l) for index in range(samples)]
    saves = [f"{model_path(device, index)}[{name}]" for index in range(samples) for name in ("vth", "id", "gm")]
    return "\n".join(lines + control(saves, "fit.raw")) + "\n"


def pair_deck(device, w, l, pairs, current, header_lines):
    """Diode-connected pairs, each device fed the same current by its own source."""
    polarity = sign(device)
    lines = [f"* VGS difference of {pairs} diode-connected {device} pairs, {w:g}x{l:g} um", *header_lines]
    for pair in range(pairs):
        for side, node in enumerate((f"a{pair}", f"b{pair}")):
            source = f"0 {node}" if polarity > 0 else f"{node} 0"
            lines += [f"i{node} {source} {current!r}", instance(2 * pair + side, node, node, device, w, l)]
    saves = [f"v({side}{pair})" for pair in range(pairs) for side in "ab"]
    return "\n".join(lines + control(saves, "pairs.raw")) + "\n"


# Runs

def simulate(folder, deck, raw):
    """Run one deck in batch ngspice in its own folder, with one thread, and read its raw file."""
    if not shutil.which("ngspice"):
        raise ModelError("ngspice is not on PATH")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "deck.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "deck.log").read_text(errors="replace")
    if done.returncode != 0:
        raise ModelError(f"ngspice exited with {done.returncode} on {folder / 'deck.sp'} (see deck.log)")
    trouble = TROUBLE.search(text)
    if trouble:
        raise ModelError(f"ngspice reported '{trouble[0].strip()}' on {folder / 'deck.sp'}")
    if not (folder / raw).is_file():
        raise ModelError(f"ngspice wrote no {raw} in {folder}")
    return read_raw(folder / raw)


def vectors(names, values, keys, pattern, source):
    """Values of the given vectors of a one-point raw file that holds exactly these of the pattern."""
    if values.shape[0] != 1:
        raise ModelError(f"{source}: {values.shape[0]} points, expected one operating point")
    column = {name.lower(): index for index, name in enumerate(names)}
    keys = [key.lower() for key in keys]
    matching = sum(1 for name in column if re.fullmatch(pattern, name))
    if matching != len(keys):
        raise ModelError(f"{source}: {matching} vectors match {pattern}, expected {len(keys)}")
    missing = [key for key in keys if key not in column]
    if missing:
        raise ModelError(f"{source}: no {missing[0]} among the vectors")
    result = numpy.array([values[0, column[key]] for key in keys])
    if not numpy.all(numpy.isfinite(result)):
        raise ModelError(f"{source}: values that are not finite")
    return result


def device_quantity(names, values, device, count, quantity, source):
    keys = [f"{model_path(device, index)}[{quantity}]" for index in range(count)]
    pattern = rf"@m\.x\d+\.msky130_fd_pr__{device}\[{quantity}\]"
    return vectors(names, values, keys, pattern, source)


def run_nominal(device, header_lines, folder, sizes, check_size, current):
    deck = nominal_deck(device, header_lines, sizes, check_size, current)
    names, values = simulate(folder, deck, "nominal.raw")
    source = folder / "nominal.raw"
    thresholds = device_quantity(names, values, device, len(sizes), "vth", source)
    column = {name.lower(): index for index, name in enumerate(names)}
    check = len(sizes)
    keys = ["v(c)", f"{model_path(device, check)}[gm]", f"{model_path(device, check)}[id]"]
    missing = [key for key in keys if key.lower() not in column]
    if missing:
        raise ModelError(f"{source}: no {missing[0]} among the vectors")
    vgs, gm, current_out = (abs(values[0, column[key.lower()]]) for key in keys)
    return numpy.abs(thresholds), vgs, gm / current_out


def run_size(device, w, l, samples, seed, vgs, models, folder):
    deck = fit_deck(device, w, l, samples, vgs, header(models, seed))
    names, values = simulate(folder, deck, "fit.raw")
    source = folder / "fit.raw"
    threshold, current, gm = (device_quantity(names, values, device, samples, name, source) for name in ("vth", "id", "gm"))
    if numpy.unique(threshold).size != samples:
        raise ModelError(f"{source}: instances share a threshold, so their draws are not their own")
    correlation = neighbour_correlation(threshold)
    if not independent(correlation, samples):
        raise ModelError(f"{source}: neighbouring thresholds correlate by {correlation:.3f}, over"
                         f" {NEIGHBOUR_LIMIT:g} / sqrt({samples})")
    sigma_vt, sigma_beta = pair_sigmas(threshold, current, gm)
    explained = explained_by_threshold(*deviations(threshold, current, gm))
    return SizeResult(w, l, samples, seed, vgs, sigma_vt * 1e3, sigma_beta * 1e2, explained, correlation)


def run_pairs(device, w, l, pairs, seed, current, models, folder):
    deck = pair_deck(device, w, l, pairs, current, header(models, seed))
    names, values = simulate(folder, deck, "pairs.raw")
    source = folder / "pairs.raw"
    voltages = vectors(names, values, [f"v({side}{pair})" for pair in range(pairs) for side in "ab"],
                       r"v\([ab]\d+\)", source).reshape(pairs, 2)
    difference = voltages[:, 0] - voltages[:, 1]
    return float(difference.std(ddof=1))


def size_name(w, l):
    return f"{w:g}x{l:g}"


def timed(label, work):
    begin = time.monotonic()
    result = work()
    print(f"mismatch: {label} ... done in {time.monotonic() - begin:.1f} s", flush=True)
    return result


def run(out, kit=KIT, jobs=None, devices=tuple(DEVICES), samples=SAMPLES, pairs=PAIRS, seed=SEED):
    """Fit every device and run its second simulation, each deck in its own folder under out."""
    models = kit_models(kit)
    out = Path(out)
    runs = out / "runs"
    workers = max(1, jobs or cores())
    seeds = {}
    for device in devices:
        for size in SIZES:
            seeds[device, size] = seed + len(seeds)
        seeds[device, "pairs"] = seed + len(seeds)

    # Find the nominal thresholds and the check bias
    def nominal(device):
        folder = runs / f"{device}_nominal"
        label = f"{device} nominal bias, mismatch off"
        return timed(label, lambda: run_nominal(device, header(models, seed, mismatch=False), folder, SIZES,
                                                CHECK_SIZE, CHECK_CURRENT[device]))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominals = dict(zip(devices, pool.map(nominal, devices)))

    # Run the fitted sizes and the diode-connected pairs
    def size_job(job):
        device, (w, l), vgs = job
        folder = runs / f"{device}_fit_{size_name(w, l)}"
        label = f"{device} {size_name(w, l)} um, {samples} samples, seed {seeds[device, (w, l)]}"
        return timed(label, lambda: run_size(device, w, l, samples, seeds[device, (w, l)], vgs, models, folder))

    def pair_job(device):
        w, l = CHECK_SIZE
        folder = runs / f"{device}_pairs_{size_name(w, l)}"
        label = f"{device} {size_name(w, l)} um, {pairs} diode-connected pairs, seed {seeds[device, 'pairs']}"
        return timed(label, lambda: run_pairs(device, w, l, pairs, seeds[device, "pairs"], CHECK_CURRENT[device],
                                              models, folder))

    size_jobs = [(device, size, round(float(vt) + OVERDRIVE, 6))
                 for device in devices for size, vt in zip(SIZES, nominals[device][0])]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pair_futures = {device: pool.submit(pair_job, device) for device in devices}
        size_results = list(pool.map(size_job, size_jobs))
        simulated = {device: future.result() for device, future in pair_futures.items()}

    # Fit each device and compare with its pairs
    results = []
    for device in devices:
        sizes = tuple(result for (name, _, _), result in zip(size_jobs, size_results) if name == device)
        areas = [size.area for size in sizes]
        a_vt, vt_residuals = fit_pelgrom(areas, [size.sigma_vt for size in sizes])
        a_beta, beta_residuals = fit_pelgrom(areas, [size.sigma_beta for size in sizes])
        coefficients = Coefficients(a_vt, a_beta)
        _, check_vgs, gm_over_id = nominals[device]
        check = PairCheck(
            *CHECK_SIZE, pairs, seeds[device, "pairs"], CHECK_CURRENT[device], float(check_vgs), float(gm_over_id),
            coefficients.sigma_vgs(*CHECK_SIZE, gm_over_id), simulated[device],
            relative_tolerance(pairs, [size.samples for size in sizes]))
        results.append(DeviceResult(device, kit_constant(models, device), sizes, coefficients,
                                    vt_residuals, beta_residuals, check))
    return results


# Coefficient file

def write_coefficients(path, results, kit, run, command, date):
    lines = [
        f"# Pelgrom coefficients of a pair, written by {COMMAND}",
        f'kit = "{kit}"',
        f'corner = "{CORNER}"',
        f"temperature = {TEMPERATURE!r}",
        f'run = "{run}"',
        f'command = "{command}"',
        f'date = "{date}"',
    ]
    for result in results:
        lines += [
            "",
            f"[device.{result.device}]",
            f"a_vt_mv_um = {result.coefficients.a_vt!r}",
            f"a_beta_percent_um = {result.coefficients.a_beta!r}",
            f"sizes_um = [{', '.join(f'[{size.w!r}, {size.l!r}]' for size in result.sizes)}]",
            f"samples = [{', '.join(str(size.samples) for size in result.sizes)}]",
        ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def load_coefficients(device, path=None):
    """Fitted Coefficients of one device from the file a run wrote."""
    path = Path(path or COEFFICIENTS)
    if device not in DEVICES:
        raise ModelError(f"no mismatch fit for {device}; the fit covers {', '.join(DEVICES)}")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise ModelError(f"no Pelgrom coefficients at {path}; run {TARGET} to build them") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not a TOML file ({error})") from None
    entry = table.get("device", {}).get(device) if isinstance(table.get("device"), dict) else None
    where = f"{path}: [device.{device}]"
    if not isinstance(entry, dict):
        raise ModelError(f"{where} is missing; run {TARGET} again")
    return Coefficients(fields.number(entry, "a_vt_mv_um", where, ModelError, above=0),
                        fields.number(entry, "a_beta_percent_um", where, ModelError, low=0))


def checked_size(device, w, l):
    if device not in DEVICES:
        raise ModelError(f"no mismatch fit for {device}; the fit covers {', '.join(DEVICES)}")
    # Sizes are in um, so a size in metres falls under the kit minimums
    if not (math.isfinite(w) and w >= MIN_W[device]):
        raise ModelError(f"w = {w} um is under the kit's {MIN_W[device]} um for {device}")
    if not (math.isfinite(l) and l >= MIN_L):
        raise ModelError(f"l = {l} um is under the kit's {MIN_L} um")


def sigma_vt(device, w, l, path=None):
    """Sigma of the threshold difference of a pair, in V, for W and L in um."""
    checked_size(device, w, l)
    return load_coefficients(device, path).sigma_vt(w, l)


def sigma_beta(device, w, l, path=None):
    """Sigma of dbeta/beta of a pair, as a fraction, for W and L in um."""
    checked_size(device, w, l)
    return load_coefficients(device, path).sigma_beta(w, l)


def sigma_vgs(device, w, l, gm_over_id, path=None):
    """Sigma of the VGS difference of a pair at equal currents, in V, for gm/ID in 1/V."""
    checked_size(device, w, l)
    if not (math.isfinite(gm_over_id) and gm_over_id > 0):
        raise ModelError(f"gm/ID = {gm_over_id} /V must be above zero")
    return load_coefficients(device, path).sigma_vgs(w, l, gm_over_id)


# Report

def report(results, kit, run, command, date, samples, pairs):
    """Text of the report in reStructuredText."""
    seeds = sorted([size.seed for result in results for size in result.sizes] + [result.check.seed for result in results])
    lines = [
        "Pelgrom mismatch coefficients",
        "=============================",
        "",
        f"This page is generated by ``{command}`` (module ``kelmo.mismatch``, target ``{TARGET}``).",
        "Edit the module and run the command again rather than editing this page.",
        "",
        "The coefficients give the spread of a matched pair of the kit's ``nfet_01v8`` and ``pfet_01v8``",
        "from the kit's own mismatch models. You can use them to size the OTA's input pair and mirror",
        "for offset without running Monte Carlo on the whole amplifier.",
        "",
        *table(("Run", "Value"), [
            ("Commit", run),
            ("Command", f"``{command}``"),
            ("Date (UTC)", date),
            ("Kit and corner", f"{kit}, {CORNER} with mismatch, {TEMPERATURE:g} C"),
            ("Samples per size", str(samples)),
            ("Pairs in the second simulation", str(pairs)),
            ("Seeds", f"{seeds[0]} to {seeds[-1]}, one per deck with mismatch on"),
        ]),
        "",
        "How the samples are made",
        "------------------------",
        "",
        "Each size is one batch ngspice deck of identical single transistors. Mismatch is switched on",
        "as the kit's ``tt_mm`` section does (``MC_MM_SWITCH=1``, ``MC_PR_SWITCH=0``, every factor 1),",
        "but only the FET parameters, the nominal resistor and capacitor parameters, the global models",
        "and the FET models of the kit's continuous models are included. For the same seed this gives",
        "the same draws as ``tt_mm`` (the tests of ``kelmo.mismatch`` check this) and skips the bipolar,",
        "diode, resistor, capacitor and legacy models that a lone FET does not use. The kit varies only",
        "the threshold of these devices, by an ``AGAUSS`` draw on ``delvto`` inside each subcircuit",
        "instance, so every instance of a deck draws its own threshold.",
        "",
        "Two checks bear on that. Within a deck, the correlation between neighbouring instances",
        f"must stay within {NEIGHBOUR_LIMIT:g} / sqrt(n) of zero and no two instances may share a threshold",
        "(the run stops otherwise, and the correlation is listed below). The tests check that the",
        "same seed reproduces every draw and that another seed gives new ones. How closely the",
        "sigmas follow 1 / sqrt(WL) is shown by the residuals below.",
        "",
        f"Every instance is biased at VDS = {VDS:g} V and VGS = VT + {OVERDRIVE:g} V, where VT is the",
        "nominal threshold of that size from a deck with mismatch off (PMOS voltages are negated).",
        "The threshold of each instance is the model's ``vth``. Its dbeta/beta is",
        "dID/ID + (gm/ID) dVT, to first order about the sample mean with the mean gm/ID of the size.",
        "A pair's sigma is sqrt(2) times the sigma of single devices.",
        "",
        "The coefficients are fitted by weighted least squares of sigma^2 against 1/(WL) through",
        "the origin. Each size is weighted by (WL)^2, the inverse of its sampling variance up to a",
        "constant, so A^2 is the mean of sigma^2 WL over the sizes. A sigma from n samples has a",
        f"relative standard error of about 1 / sqrt(2n), which is {100 / math.sqrt(2 * samples):.1f} % here,",
        "so a residual well beyond that is a shape the Pelgrom law does not follow.",
        "",
        "Coefficients",
        "------------",
        "",
        "A_VT is in mV um and A_beta in % um, both for the difference of a pair, so",
        "sigma(dVT) = A_VT / sqrt(WL) and sigma(dbeta/beta) = A_beta / sqrt(WL).",
        "The kit's own constant is its threshold matching constant of one device times sqrt(2).",
        "",
        *table(("Device", "A_VT (mV um)", "Kit constant x sqrt(2) (mV um)", "Fit against kit (%)", "A_beta (% um)",
                "Beta term at 5 /V (%)"), [
            (result.device, f"{result.coefficients.a_vt:.3f}", f"{result.kit_constant * math.sqrt(2):.3f}",
             f"{100 * (result.coefficients.a_vt / (result.kit_constant * math.sqrt(2)) - 1):+.1f}",
             f"{result.coefficients.a_beta:.4f}",
             f"{100 * (result.coefficients.sigma_vgs(1, 1, 5) / result.coefficients.sigma_vt(1, 1) - 1):.3f}")
            for result in results]),
        "",
        "The last column gives how much the beta term adds to sigma_vgs at gm/ID = 5 /V.",
        "The kit's nfet_01v8 subcircuit multiplies its threshold draw by",
        "(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), with W and L in um, which is 1.16 at",
        "5 x 0.5 um and 1.02 at 10 x 2 um. The pfet_01v8 has no such factor. That is why the nfet's",
        "A_VT lies above the kit's constant and why its residuals follow that factor instead of scattering",
        "about zero.",
        "",
        "The kit models no mismatch of the current factor for these devices, so A_beta is small and",
        "does not follow the Pelgrom law. What is left is a by-product of the threshold draw, the",
        "second-order term of the drain current in dVT and a small linear term. The Not from dVT",
        "column below shows that these two terms explain nearly all of it. The sigma_vgs formula treats the",
        "two terms as independent, which they are not, but the beta term is too small to matter.",
        "",
    ]

    # List the fitted sizes of each device
    for result in results:
        coefficients = result.coefficients
        title = f"Fitted sizes of {result.device}"
        lines += [title, "-" * len(title), ""]
        rows = []
        for size, vt_residual, beta_residual in zip(result.sizes, result.vt_residuals, result.beta_residuals):
            rows.append((
                f"{size.w:g} x {size.l:g}", str(size.samples), str(size.seed), f"{size.vgs:.3f}",
                f"{size.sigma_vt:.3f}", f"{coefficients.sigma_vt(size.w, size.l) * 1e3:.3f}", f"{100 * vt_residual:+.1f}",
                f"{size.sigma_beta:.4f}", f"{coefficients.sigma_beta(size.w, size.l) * 1e2:.4f}",
                f"{100 * beta_residual:+.1f}", f"{100 * (1 - size.beta_from_vt):.2g}", f"{round(size.neighbour_correlation, 3) + 0.0:+.3f}"))
        lines += table(("W x L (um)", "Samples", "Seed", "VGS (V)", "dVT (mV)", "Fit (mV)", "Residual (%)",
                        "dbeta/beta (%)", "Fit (%)", "Residual (%)", "Not from dVT (%)", "Neighbours"), rows)
        lines += [""]
    lines += [
        "The sigmas are of a pair. Not from dVT is the share of the variance of dbeta/beta that a fit",
        "in dVT and dVT^2 leaves unexplained. Neighbours is the correlation of the thresholds of",
        "neighbouring instances in the deck.",
        "",
    ]

    # Add the second simulation
    w, l = CHECK_SIZE
    lines += [
        "Second simulation",
        "-----------------",
        "",
        f"At {w:g} x {l:g} um, a size outside the fit, each device runs {pairs} pairs of diode-connected",
        "transistors in one deck, each fed the same current by its own ideal source. The spread of",
        "the VGS difference is compared with sigma_vgs = sqrt(sigma_VT^2 + (sigma_beta / (gm/ID))^2)",
        "from the fit, with gm/ID from the nominal diode at the same current. The tolerance is",
        f"{STANDARD_ERRORS:g} standard errors of the ratio, combining 1 / sqrt(2 (N - 1)) of the N pairs with",
        "the error of the fit from all its samples.",
        "",
    ]
    rows = []
    for result in results:
        check = result.check
        rows.append((result.device, f"{check.w:g} x {check.l:g}", str(check.pairs), str(check.seed),
                     f"{check.current * 1e6:g}", f"{check.vgs:.3f}", f"{check.gm_over_id:.2f}",
                     f"{check.predicted * 1e3:.3f}", f"{check.simulated * 1e3:.3f}", f"{100 * check.deviation:+.1f}",
                     f"{100 * check.tolerance:.1f}", "pass" if check.passed else "fail"))
    lines += table(("Device", "W x L (um)", "Pairs", "Seed", "ID (uA)", "VGS (V)", "gm/ID (/V)", "Predicted (mV)",
                    "Simulated (mV)", "Deviation (%)", "Tolerance (%)", "Result"), rows)
    lines += [
        "",
        "Using the coefficients",
        "----------------------",
        "",
        "The run also writes the coefficients to ``pelgrom.toml`` in its output folder",
        f"(``build/mismatch`` for ``{TARGET}``). You can read them back in Python, with W and L in um",
        "and the results in volts or as a fraction::",
        "",
        "    from kelmo.mismatch import sigma_vgs, sigma_vt",
        "",
        "    sigma_vt(\"pfet_01v8\", 40, 0.5)",
        "    sigma_vgs(\"pfet_01v8\", 40, 0.5, gm_over_id=12)",
        "",
        f"The Pelgrom law is fitted over gate areas of {min(w * l for w, l in SIZES):g} to"
        f" {max(w * l for w, l in SIZES):g} um2. Outside that range",
        "it is an extrapolation, and the residuals above show how far the kit departs from it within the range.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND, description="Fit Pelgrom coefficients from the kit's mismatch models")
    parser.add_argument("--out", default=str(COEFFICIENTS.parent))
    parser.add_argument("--report", help="reStructuredText report to write")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--jobs", type=int, default=cores())
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples per fitted size")
    parser.add_argument("--pairs", type=int, default=PAIRS, help="pairs of the second simulation")
    arguments = parser.parse_args(argv)
    command = shlex.join([*COMMAND.split(), *argv])
    out = Path(arguments.out)

    started = time.monotonic()
    try:
        print(f"mismatch: kit {arguments.kit} {CORNER} at {TEMPERATURE:g} C, {len(SIZES)} sizes of"
              f" {arguments.samples} samples per device, {arguments.jobs} workers, into {out}", flush=True)
        results = run(out, arguments.kit, arguments.jobs, samples=arguments.samples, pairs=arguments.pairs)
    except ModelError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    # Print the fit and the second simulation
    for result in results:
        coefficients = result.coefficients
        print(f"mismatch: {result.device} A_VT = {coefficients.a_vt:.3f} mV um, A_beta = {coefficients.a_beta:.4f} % um"
              f" (kit constant x sqrt(2) = {result.kit_constant * math.sqrt(2):.3f} mV um)")
        for size, vt_residual, beta_residual in zip(result.sizes, result.vt_residuals, result.beta_residuals):
            print(f"mismatch:   {size_name(size.w, size.l):>7} um  dVT {size.sigma_vt:.3f} mV ({100 * vt_residual:+.1f} %)"
                  f"  dbeta/beta {size.sigma_beta:.4f} % ({100 * beta_residual:+.1f} %,"
                  f" {100 * (1 - size.beta_from_vt):.2g} % not from dVT)"
                  f"  neighbours {size.neighbour_correlation:+.3f}")
        check = result.check
        print(f"mismatch:   pairs {size_name(check.w, check.l)} um at gm/ID {check.gm_over_id:.2f} /V:"
              f" predicted {check.predicted * 1e3:.3f} mV, simulated {check.simulated * 1e3:.3f} mV"
              f" ({100 * check.deviation:+.1f} %, tolerance {100 * check.tolerance:.1f} %), {'pass' if check.passed else 'fail'}")

    # Write the coefficients and the report
    run_label = run_name()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    write_coefficients(out / "pelgrom.toml", results, arguments.kit, run_label, command, date)
    print(f"mismatch: wrote {out / 'pelgrom.toml'}")
    if arguments.report:
        Path(arguments.report).write_text(report(results, arguments.kit, run_label, command, date,
                                                 arguments.samples, arguments.pairs))
        print(f"mismatch: wrote {arguments.report}")
    print(f"mismatch: done in {time.monotonic() - started:.1f} s", flush=True)
    failed = [result.device for result in results if not result.check.passed]
    if failed:
        print(f"mismatch: the second simulation is out of tolerance for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
