#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.model import DRAW_LINE, icarus  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMETER_FILE = "model_parameters.svh"
LOW_LIMIT = 127.5    # mV, 150 mV within 15 %
HIGH_LIMIT = 172.5   # mV

SIGMA_FILE = os.path.join(ROOT, "measure", "yield_sigmas.toml")
SIGMA_NAMES = ("detector", "comparator", "noise")
SOURCE_TABLE = "source"
TARGET = 150.0       # mV
GAIN_LINE = re.compile(r"^\s*\.DETECTOR_GAIN\(([^)]*)\)")


def read_table(path):
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None


def read_sources(path):
    """Where each sigma of the table comes from, one line a sigma."""
    sources = read_table(path).get(SOURCE_TABLE)
    if not isinstance(sources, dict) or set(sources) != set(SIGMA_NAMES):
        raise MeasureError(f"{path}: [{SOURCE_TABLE}] needs exactly {', '.join(SIGMA_NAMES)}")
    for name in SIGMA_NAMES:
        if not isinstance(sources[name], str) or not sources[name].strip():
            raise MeasureError(f"{path}: {SOURCE_TABLE}.{name} is not a description")
    return {name: sources[name].strip() for name in SIGMA_NAMES}


def read_sigmas(path):
    """Each corner's detector and comparator sigmas and hold noise in mV, from the table that the CI run fills."""
    table = read_table(path)
    sigmas = {}
    for corner, row in table.items():
        if corner == SOURCE_TABLE:
            continue
        if not isinstance(row, dict) or set(row) != set(SIGMA_NAMES):
            raise MeasureError(f"{path}: corner {corner} needs exactly {', '.join(SIGMA_NAMES)}")
        values = []
        for name in SIGMA_NAMES:
            value = row[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise MeasureError(f"{path}: {corner}.{name} = {value!r} is not a sigma in mV")
            values.append(float(value))
        sigmas[corner] = tuple(values)
    return sigmas


def draws_from_log(text, count):
    """Calibrated peaks in mV, the draws whose search missed DONE, and those that ended off the code that the
    draw's trip level gives without noise."""
    peaks = {}
    failures = 0
    off_codes = 0
    for line in text.splitlines():
        match = DRAW_LINE.match(line.strip())
        if not match:
            continue
        draw = int(match.group(1))
        try:
            peak = float(match.group(7)) * 1e3
        except ValueError:
            raise MeasureError(f"draw {draw}: peak {match.group(7)!r} is not a number") from None
        if not np.isfinite(peak):
            raise MeasureError(f"draw {draw}: peak is not finite")
        if draw in peaks:
            raise MeasureError(f"draw {draw} appears twice")
        peaks[draw] = peak
        if match.group(5) != "1":
            failures += 1
        elif match.group(2) != match.group(3):
            off_codes += 1
    if sorted(peaks) != list(range(count)):
        raise MeasureError(f"{len(peaks)} draws in the log against {count}")
    return np.array([peaks[draw] for draw in range(count)]), failures, off_codes


def distribution(peaks):
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size < 2:
        raise MeasureError("a distribution needs two draws")
    mean = float(np.mean(peaks))
    sigma = float(np.std(peaks, ddof=1))
    inside = np.count_nonzero((peaks >= LOW_LIMIT) & (peaks <= HIGH_LIMIT)) / peaks.size
    return {
        "mean": mean,
        "sigma": sigma,
        "min": float(np.min(peaks)),
        "max": float(np.max(peaks)),
        "low_3sigma": mean - 3 * sigma,
        "high_3sigma": mean + 3 * sigma,
        "inside_pct": 100 * inside,
    }


def detector_gain(folder):
    """The model's detector gain, from the parameter file of the model bench's run."""
    path = os.path.join(folder, PARAMETER_FILE)
    with open(path) as handle:
        values = [match.group(1) for match in map(GAIN_LINE.match, handle) if match]
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} DETECTOR_GAIN lines against 1")
    try:
        gain = float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: DETECTOR_GAIN {values[0]!r} is not a number") from None
    if not math.isfinite(gain) or gain <= 0:
        raise MeasureError(f"{path}: DETECTOR_GAIN {gain} is not a positive gain")
    return gain


def budget(sigmas, gain, result):
    """Terms of the calibrated peak's error at 3 sigma in mV at the port, each random term referred through the
    detector's gain, with the systematic offset of the draws' mean from the target."""
    detector, comparator, noise = sigmas
    terms = {
        "detector": 3 * detector,
        "comparator": 3 * comparator / gain,
        "noise": 3 * noise / gain,
    }
    terms["random"] = math.sqrt(sum(term ** 2 for term in terms.values()))
    terms["systematic"] = result["mean"] - TARGET
    terms["worst"] = abs(terms["systematic"]) + terms["random"]
    return terms


def run_corner(corner, folder, draws, seed, sigmas):
    folder = os.path.abspath(folder)
    if corner not in sigmas:
        raise MeasureError(f"no mismatch sigmas for corner {corner}")
    if not os.path.isfile(os.path.join(folder, PARAMETER_FILE)):
        raise MeasureError(f"{corner}: no {PARAMETER_FILE} in {folder}")
    detector_sigma, comparator_sigma, noise = sigmas[corner]
    parameters = [("DRAWS", draws), ("SEED", seed), ("DETECTOR_SIGMA", detector_sigma * 1e-3),
                  ("COMPARATOR_SIGMA", comparator_sigma * 1e-3), ("NOISE_SIGMA", noise * 1e-3)]
    try:
        output = icarus(folder, "cupit_model_yield", ["benches/model_yield.sv", "rtl/cupit_model.sv", "rtl/cupit_cal.sv"],
                        "model_yield.log", parameters)
    except MeasureError as error:
        raise MeasureError(f"{corner}: {error}") from None
    peaks, failures, off_codes = draws_from_log(output, draws)
    result = distribution(peaks)
    result["gain"] = detector_gain(folder)
    result["budget"] = budget(sigmas[corner], result["gain"], result)
    return result, failures, off_codes


def table(rows, draws, seed, sigmas, sources):
    lines = [
        f"Calibrated peak over {draws} draws of the detector's and the comparator's offsets and of the holds' "
        f"noise at each decision (seed {seed}),",
        "model with the calibration logic in Icarus, parameters from the model bench at each corner",
        "",
        "| corner | detector sigma (mV) | comparator sigma (mV) | hold noise (mV rms) | mean (mV) | sigma (mV) "
        "| min (mV) | max (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) "
        f"| inside {LOW_LIMIT} to {HIGH_LIMIT} mV (%) | codes moved by noise | searches without DONE |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result, failures, off_codes in rows:
        detector_sigma, comparator_sigma, noise = sigmas[corner]
        lines.append(
            f"| {corner} | {detector_sigma:.2f} | {comparator_sigma:.2f} | {noise:.2f} | {result['mean']:.2f} "
            f"| {result['sigma']:.2f} | {result['min']:.2f} | {result['max']:.2f} | {result['low_3sigma']:.2f} "
            f"| {result['high_3sigma']:.2f} | {result['inside_pct']:.2f} | {off_codes} | {failures} |")
    lines += ["", "Sigmas joined in the draws:", ""]
    lines += [f"- {name}: {sources[name]}" for name in SIGMA_NAMES]
    lines += [
        "",
        "Terms at 3 sigma in mV at the port: the random terms over the model's detector gain, added in quadrature, "
        f"and the draws' mean less {TARGET:.0f} mV",
        "",
        "| corner | detector gain | detector | comparator | hold noise | random in quadrature | systematic "
        "| worst, systematic and random |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, result, _, _ in rows:
        terms = result["budget"]
        lines.append(
            f"| {corner} | {result['gain']:.3f} | {terms['detector']:.2f} | {terms['comparator']:.2f} | {terms['noise']:.2f} "
            f"| {terms['random']:.2f} | {terms['systematic']:+.2f} | {terms['worst']:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Calibrated peak's distribution from the model over mismatch draws.")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FOLDER",
                        help="a corner and the model bench's run folder at it")
    parser.add_argument("--draws", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sigmas", default=SIGMA_FILE, help="table of sigmas and hold noise by corner")
    parser.add_argument("--out", required=True, help="text table to write")
    arguments = parser.parse_args()

    rows = []
    try:
        sigmas = read_sigmas(arguments.sigmas)
        sources = read_sources(arguments.sigmas)
        for run in arguments.runs:
            corner, separator, folder = run.partition("=")
            if not separator or not corner or not folder:
                raise MeasureError(f"{run!r} is not CORNER=FOLDER")
            result, failures, off_codes = run_corner(corner, folder, arguments.draws, arguments.seed, sigmas)
            rows.append((corner, result, failures, off_codes))
    except (MeasureError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    text = table(rows, arguments.draws, arguments.seed, sigmas, sources)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if any(failures for _, _, failures, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
