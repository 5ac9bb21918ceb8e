import argparse
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import spectrum
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
MODEL_SOURCE = ROOT / "model"
CONFIGURATION = ROOT / "signoff" / "sscg.toml"
BENCH = "model"
FIGURES = ("cold_lock_us", "relock_us", "spread_bandwidth_khz", "spread_wander_cycles", "peak_reduction_db")
RATIOS = (16, 24, 32)
PARITIES = (0, 1)
WANDER_RATIOS = (16, 32)
PEAK_RATIO = 16
PEAK_FREQUENCY = 400e6       # PEAK_RATIO times the detector's 25 MHz
SPREAD_AGREEMENT = 1e-3
SPREAD_PERIODS = 8
STANDBY_CYCLES = 50000        # 1 ms of reference cycles
DETECTOR_PERIOD = 40e-9


# BUILD AND RUN

def build(folder, analog=False):
    """Build the model around the Verilated logic in its own folder and return the binary; analog builds the
    part that holds the logic's pins fixed, which serves the step and filter commands."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target, name = ("analog", "sscg_model_analog") if analog else ("all", "sscg_model")

    # The binary that 'make model' left in the model's own folder serves while make finds it up to date with
    # every source. The bench only reads it, and builds its own copy otherwise, as runs side by side would
    # race on a shared build.
    made = MODEL_SOURCE / "build" / name
    current = subprocess.run(["make", "-q", "-C", str(MODEL_SOURCE), f"build/{name}"], capture_output=True,
                             text=True)
    if current.returncode == 0 and made.is_file():
        (folder / "build.log").write_text(f"{made} is up to date with the model's sources\n")
        print(f"model binary {made}, up to date")
        return made
    result = subprocess.run(["make", "-C", str(MODEL_SOURCE), f"BUILD={folder}", target],
                            capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / name
    if result.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"the model did not build; see {folder / 'build.log'}")
    return binary


def run(binary, command, parameters, **options):
    """Run one model command and return its 'name = value' figures and its other output lines."""
    arguments = [str(binary), command, "--parameters", str(parameters)]
    for name, value in options.items():
        arguments += ["--" + name.replace("_", "-"), str(value)]
    result = subprocess.run(arguments, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"model {command} {options} failed: {result.stderr.strip()}")
    return parse(result.stdout)


def parse(text):
    figures, other = {}, []
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = value.strip()
        else:
            other.append(line)
    return figures, other


def figure(figures, name):
    value = figures.get(name)
    if not isinstance(value, float) or not np.isfinite(value):
        raise MeasurementError(f"the model printed no number for {name}")
    return value


def worst(results, name):
    """The largest value of a figure over labelled results, and its label."""
    if not results:
        raise MeasurementError(f"no results for {name}")
    label = max(results, key=lambda key: figure(results[key], name))
    return figure(results[label], name), label


# POINT

def point_changes(header, corner):
    """The conditions in which the sign-off's point differs from its corner, from the header's title line, which
    the sign-off writes as '* CORNER' or '* CORNER name=value ...'. The header's temperature must be the
    environment's."""
    try:
        lines = Path(header).read_text().splitlines()
    except OSError as problem:
        raise MeasurementError(f"cannot read the models header: {problem}") from None
    words = lines[0].split() if lines else []
    if len(words) < 2 or words[0] != "*" or words[1] != corner.name:
        raise MeasurementError(f"the header's title line {lines[0] if lines else ''!r} does not name corner "
                               f"{corner.name}, so the point is not known")
    changes = {}
    for word in words[2:]:
        name, sign, value = word.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not sign or not name.isidentifier() or number is None or name.lower() in changes:
            raise MeasurementError(f"the header's title line holds {word!r}, not a single condition")
        changes[name.lower()] = number
    temps = [line.split()[1] for line in lines if line.lower().startswith(".temp") and len(line.split()) == 2]
    if len(temps) != 1 or float(temps[0]) != corner.temp:
        raise MeasurementError(f"the header's temperature {temps} is not the environment's {corner.temp:g} C")
    return changes


def specification(path=CONFIGURATION):
    """Corners and rows of a sign-off configuration together with the files that it includes."""
    try:
        entries = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise MeasurementError(f"cannot read {path}: {problem}") from None
    corners, rows = list(entries.get("corner", [])), list(entries.get("spec", []))
    included = entries.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = specification(ROOT / name)
        corners += more_corners
        rows += more_rows
    return corners, rows


def judged_figures(corners, rows, corner, changes):
    """This bench's figures that a row judges at the point: a row without conditions at the plain corner, a row
    with them at each combination of their values. At a point that no row names, as in a design run with other
    conditions, every figure of the corner's rows. The environment's temperature and supply must be the
    corner's own or the point's."""
    own = [entry for entry in corners if entry.get("name") == corner.name]
    if len(own) != 1:
        raise MeasurementError(f"the configuration holds no single corner {corner.name}")
    for key, given in (("temp", corner.temp), ("vdd", corner.vdd)):
        expected = changes.get(key, own[0].get(key))
        if not isinstance(expected, (int, float)) or float(expected) != given:
            raise MeasurementError(f"the environment gives {key} {given:g} where the point {corner.name} "
                                   f"{changes or ''} has {expected}")
    judged, covered = set(), set()
    for row in rows:
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench != BENCH or corner.name not in row.get("corners", [corner.name]):
            continue
        covered.add(name)
        conditions = {key.lower(): value if isinstance(value, list) else [value]
                      for key, value in row.get("at", {}).items()}
        if set(conditions) == set(changes) and all(changes[key] in map(float, values)
                                                   for key, values in conditions.items()):
            judged.add(name)
    unknown = covered - set(FIGURES)
    if unknown:
        raise MeasurementError("rows judge figures that this bench does not measure: " + ", ".join(sorted(unknown)))
    if not covered:
        raise MeasurementError(f"no row judges a figure of this bench at corner {corner.name}")
    return judged or covered


# STEP RESPONSE FOR THE LOOP BENCH

def model_step_response(parameters, band, vctrl, trim, step_s, cycles, ratio=32, own_vctrl=False, binary=None):
    """Phase error of each detector cycle (s, positive when feedback lags) after a wide-gear step of step_s,
    from both filter capacitors at vctrl with the ring in band at trim.

    Where the model's table puts the ring off its target at vctrl, the response carries that frequency error
    as a ramp; own_vctrl starts instead from the vctrl at which the model's ring runs at the target.
    """
    if binary is None:
        binary = build(Path(parameters).resolve().parent / "model_build")
    _, lines = run(binary, "step", parameters, band=band, vctrl=f"{vctrl:.6f}", trim=trim, step=f"{step_s:.6e}",
                   cycles=cycles, ratio=ratio, start="settled" if own_vctrl else "given")
    errors = [float(line.split()[3]) for line in lines if line.startswith("error ")]
    if len(errors) != cycles:
        raise MeasurementError(f"the model gave {len(errors)} detector errors, {cycles} expected")
    return np.array(errors)


# FIGURES

def read_edges(path):
    """Reference (ref_half) and feedback rising edges (s) from a model edge file of 'reference t' and
    'feedback t' lines."""
    edges = {"reference": [], "feedback": []}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2 or words[0] not in edges:
                raise ValueError
            edges[words[0]].append(float(words[1]))
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not a labelled edge time") from None
    return np.array(edges["reference"]), np.array(edges["feedback"])


def paired_errors(reference, feedback):
    """Detector error of each reference edge (s, positive when feedback lags), pairing edges by count.

    The first reference edge takes the nearest feedback edge, which must lie within half a cycle; each later one
    takes the next feedback edge in turn, so an error past half a cycle, or a slipped cycle, reads as it is.
    The run may end between the last reference edge and its feedback edge, so one trailing edge may go unpaired.
    """
    reference = np.sort(np.asarray(reference, dtype=float))
    feedback = np.sort(np.asarray(feedback, dtype=float))
    if reference.size == 0 or feedback.size == 0:
        raise MeasurementError("no reference or no feedback edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("an edge time is not a number")
    first = int(np.argmin(np.abs(feedback - reference[0])))
    if abs(feedback[first] - reference[0]) > DETECTOR_PERIOD / 2:
        raise MeasurementError("the first reference edge has no feedback edge within half a cycle")
    count = min(reference.size, feedback.size - first)
    if count < reference.size - 1:
        raise MeasurementError(f"{reference.size - count} reference edges have no feedback edge")
    return feedback[first:first + count] - reference[:count]


def wander_cycles(errors):
    """Largest detector error, either sign, in detector cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no detector errors")
    if np.any(np.isnan(errors)):
        raise MeasurementError("a detector error is not a number")
    return float(np.max(np.abs(errors))) / DETECTOR_PERIOD


def read_phases(path):
    unspread, spread = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in ("unspread", "spread"):
            raise MeasurementError(f"{path}: line {number} is not a labelled phase")
        (unspread if words[0] == "unspread" else spread).append(float(words[1]))
    return np.array(unspread), np.array(spread)


def peak_reduction(path):
    unspread, spread = read_phases(path)
    plain, spread_signal = spectrum.baseband(unspread), spectrum.baseband(spread)
    band = spectrum.reduction_db(spectrum.band_peak(plain), spectrum.band_peak(spread_signal))
    gaussian = spectrum.reduction_db(spectrum.gaussian_peak(plain), spectrum.gaussian_peak(spread_signal))
    return band, gaussian


def bench_spread(corner):
    """Centre spread at the peak ratio's frequency (%) from the oscillator bench's spread path: its band search,
    then the depth servo on the transistors' decisions with the triangle's extremes held, at the plain corner as
    that bench runs it."""
    from . import osc, path
    searches = path.band_searches(corner, "peak_spread_search", (PEAK_FREQUENCY,), park_sizing=False)
    result = osc.servo_and_spread(corner, searches, name="peak_spread")[0]
    print(f"peak_reduction_band = {searches[0]['band']}")
    print(f"peak_reduction_depth_code = {result['code']}")
    print(f"peak_reduction_ring_gain = {result['gain']:.3f}")
    for code, side, difference, decided in result["wrong"]:
        print(f"wrong decision in the spread path: code {code}, {side} reversal, peak {abs(difference) * 1e3:.2f} mV "
              f"{'beyond' if difference > 0 else 'inside'} its threshold, comparator said "
              f"{'beyond' if decided else 'inside'}")
    if result["runaway"]:
        raise MeasurementError("period runs of the spread path ran away at codes "
                               + ", ".join(str(code) for code in result["runaway"]))
    return result["spread"]


def spread_peak_reduction(binary, parameters, folder, measure_spread):
    """The spread that measure_spread gives (%), and the peak reduction at the peak ratio with the model's
    modulation set to it, in a 120 kHz band and as a Gaussian receiver reads it, with the model's own spread
    at its triangle's extremes, which must match."""
    spread_pct = measure_spread()
    if not (isinstance(spread_pct, float) and np.isfinite(spread_pct) and spread_pct > 0):
        raise MeasurementError(f"the spread for the peak reduction reads {spread_pct!r}")
    print(f"peak_reduction_spread_pct = {spread_pct:.4f}")
    phase_file, edge_file = Path(folder) / "phase_peak.txt", Path(folder) / "edges_peak.txt"
    figures, _ = run(binary, "spread", parameters, ratio=PEAK_RATIO, parity=0, periods=SPREAD_PERIODS,
                     phase_file=phase_file, edge_file=edge_file, spread_pct=f"{spread_pct:.6f}")
    own = figure(figures, "spread_pct")
    if abs(own / spread_pct - 1) > SPREAD_AGREEMENT:
        raise MeasurementError(f"the model spreads by {own:.4f}% where {spread_pct:.4f}% was set")
    band, gaussian = peak_reduction(phase_file)
    return spread_pct, band, gaussian, own


def main():
    arguments = argparse.ArgumentParser(description="model bench")
    arguments.add_argument("--parameters", help="a parameter file in place of the characterisation, for development")
    arguments.add_argument("--folder", default="build/model_bench", help="run folder with --parameters")
    arguments.add_argument("--spread-pct", type=float, help="with --parameters, the spread for the peak reduction")
    options = arguments.parse_args()
    if options.spread_pct is not None and not options.parameters:
        arguments.error("--spread-pct stands in for the bench's own spread only with --parameters")
    start = time.monotonic()

    corner = None
    if options.parameters:
        folder = Path(options.folder)
        parameters = Path(options.parameters)
        judged = set(FIGURES) - ({"peak_reduction_db"} if options.spread_pct is None else set())
        print(f"model bench on {parameters}, not on a characterisation")
    else:
        from . import spice
        corner = spice.Corner.from_environment()
        folder = corner.folder
        # The sign-off runs the bench again at 125 C at every corner for relock alone, so each run measures only
        # the figures judged at its point. The relock scenario reads every parameter, so the characterisation
        # stays whole there.
        changes = point_changes(corner.header, corner)
        judged = judged_figures(*specification(), corner, changes)
        print(f"model bench at corner {corner.name}"
              + "".join(f", {name} {value:g}" for name, value in changes.items())
              + ": judged here " + ", ".join(name for name in FIGURES if name in judged))
        try:
            from .characterise import characterise
        except ImportError as problem:
            raise MeasurementError(f"the characterisation is not available: {problem}") from None
        parameters = Path(characterise(corner))
        print(f"model bench at corner {corner.name}: parameters {parameters}")
    if not parameters.is_file():
        raise MeasurementError(f"parameter file {parameters} is missing")
    binary = build(folder / "model_build")
    problems = []

    def attempt(results, label, command, **options):
        """One model run; a failed run is listed and the bench goes on, so the other figures still print."""
        try:
            results[label], _ = run(binary, command, parameters, **options)
            return results[label]
        except MeasurementError as problem:
            problems.append(str(problem))
            print(f"run {command} {label} failed: {problem}")
            return None

    # Cold start and relock, both halver parities
    cold, relocks, bands = {}, {}, {}
    for ratio in RATIOS:
        for parity in PARITIES:
            label = f"n{ratio}_parity{parity}"
            found = None
            if judged & {"cold_lock_us", "spread_bandwidth_khz"}:
                found = attempt(cold, label, "cold", ratio=ratio, parity=parity)
            if found:
                bands.setdefault(ratio, set()).add(int(figure(found, "band")))
                print(f"cold_lock_{label}_us = {figure(found, 'cold_lock_us'):.3f}")
                print(f"band_{label} = {int(figure(found, 'band'))}")
                print(f"trim_{label} = {int(figure(found, 'trim'))}")
            found = None
            if "relock_us" in judged:
                found = attempt(relocks, label, "relock", ratio=ratio, parity=parity, standby_cycles=STANDBY_CYCLES)
            if found:
                print(f"relock_{label}_us = {figure(found, 'relock_us'):.3f}")
                print(f"standby_droop_{label}_mv = {figure(found, 'standby_droop_mv'):.3f}")
        if ratio not in bands and "spread_bandwidth_khz" in judged:
            problems.append(f"no band found at N = {ratio}, so its bandwidth was not measured")

    # Spreading-gear bandwidth in the bands the search picked
    bandwidths = {}
    measured_bands = bands if "spread_bandwidth_khz" in judged else {}
    for ratio, picked in measured_bands.items():
        for band in sorted(picked):
            label = f"n{ratio}_band{band}"
            found = attempt(bandwidths, label, "bandwidth", ratio=ratio, band=band)
            if found:
                print(f"spread_bandwidth_{label}_khz = {figure(found, 'bandwidth_khz'):.3f}")

    # Spreading with its soft start
    wander = {}
    wander_ratios = WANDER_RATIOS if "spread_wander_cycles" in judged else ()
    for ratio in wander_ratios:
        for parity in PARITIES:
            label = f"n{ratio}_parity{parity}"
            phase_file = folder / f"phase_{label}.txt"
            edge_file = folder / f"edges_{label}.txt"
            found = attempt({}, label, "spread", ratio=ratio, parity=parity, periods=SPREAD_PERIODS,
                            phase_file=phase_file, edge_file=edge_file)
            if not found:
                continue
            try:
                wander[label] = {"spread_wander_cycles": wander_cycles(paired_errors(*read_edges(edge_file)))}
            except MeasurementError as problem:
                problems.append(f"spread wander at N = {ratio}, parity {parity}: {problem}")
                continue
            print(f"spread_wander_{label}_cycles = {wander[label]['spread_wander_cycles']:.4f}")
            print(f"depth_{label} = {int(figure(found, 'depth_at_end'))}")
            print(f"model_spread_{label}_pct = {figure(found, 'spread_pct'):.4f}")

    # Spectrum at 400 MHz with the spread that the oscillator bench's path measures at the slow corner. Where
    # that measurement fails, the peak reduction is not measured: the model's own depth never stands in.
    reductions = None
    if "peak_reduction_db" in judged:
        given = options.spread_pct
        try:
            reductions = spread_peak_reduction(binary, parameters, folder,
                                               (lambda: given) if given is not None else (lambda: bench_spread(corner)))
        except MeasurementError as problem:
            problems.append(f"peak reduction: {problem}")
            print(f"peak reduction failed: {problem}")

    planned_bandwidths = sum(len(picked) for picked in bands.values()) if len(bands) == len(RATIOS) else -1
    expected = {"cold_lock": len(RATIOS) * len(PARITIES), "relock": len(RATIOS) * len(PARITIES),
                "spread_bandwidth": planned_bandwidths, "spread_wander": len(WANDER_RATIOS) * len(PARITIES)}
    for name, results, key, unit in (("cold_lock", cold, "cold_lock_us", "us"),
                                     ("relock", relocks, "relock_us", "us"),
                                     ("spread_bandwidth", bandwidths, "bandwidth_khz", "khz"),
                                     ("spread_wander", wander, "spread_wander_cycles", "cycles")):
        # A worst case over fewer runs than planned would read better than it is, so it is not printed
        if not results or len(results) != expected[name]:
            continue
        value, label = worst(results, key)
        print(f"{name}_worst_case = {label}")
        print(f"{name}_{unit} = {value:.4f}")
    if reductions:
        print(f"peak_reduction_db = {reductions[1]:.3f}")
        print(f"peak_reduction_gaussian_db = {reductions[2]:.3f}")
        print(f"peak_reduction_model_spread_pct = {reductions[3]:.4f}")

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"model bench done in {time.monotonic() - start:.0f} s wall")
    # A failed run leaves its rows without a figure, which the sign-off reports as not measured, and the
    # rows that did get one are still judged
    for problem in problems:
        print(f"not measured: {problem}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
