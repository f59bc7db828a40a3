#!/usr/bin/env python3
import math
import os
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.waveform import MeasureError  # noqa: E402

EDGE_KEYS = ["gsw_threshold_v", "gsw_level_v", "trig_slope_v_per_s", "gsw_slope_v_per_s", "gsw_fall_s",
             "chain_delay_s"]
LEVEL_TOLERANCE = 0.01  # V between the held GSW and the threshold
RISE_BANDWIDTH = 0.35   # f = 0.35 / (10 to 90 % time)


# READING

def read_edge(path):
    """Scalar lines 'name = value' written by the deck's echo commands."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not equals or not math.isfinite(value):
                raise MeasureError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
            values[name.strip()] = value
    missing = [key for key in EDGE_KEYS if key not in values]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return values


def read_spectrum(path):
    """Frequency, output noise density (V/sqrt(Hz)) and gain magnitude from the deck's wrdata file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, ndmin=2)
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: garbled data ({error})") from None
    header = [name.lower() for name in header]
    if header[:1] != ["frequency"] or "density" not in header or "gain" not in header:
        raise MeasureError(f"{path}: needs frequency, density and gain columns (has {' '.join(header)})")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} values against {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: NaN or infinite value")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return frequency, rows[:, header.index("density")], rows[:, header.index("gain")]


# ESTIMATE

def integrated_noise(frequency, density, stop):
    """RMS of a density (V/sqrt(Hz)) from the first frequency to stop, trapezoids on the power density."""
    if stop <= frequency[0] or stop > frequency[-1]:
        raise MeasureError(f"band end {stop:.4g} Hz is outside the analysis ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    power = density ** 2
    inside = frequency < stop
    band = np.append(frequency[inside], stop)
    values = np.append(power[inside], np.interp(stop, frequency, power))
    return float(math.sqrt(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(band))))


def estimate(edge, frequency, density, gain):
    """Jitter of the switch's gate crossing, in s, with the band and gains that set it."""
    gsw_slope = abs(edge["gsw_slope_v_per_s"])
    trig_slope = abs(edge["trig_slope_v_per_s"])
    fall = edge["gsw_fall_s"]
    if gsw_slope <= 0 or trig_slope <= 0:
        raise MeasureError("an edge slope is zero, so no crossing time can be referred")
    if fall <= 0:
        raise MeasureError(f"GSW fall time {fall:.4g} s is not positive")
    miss = edge["gsw_level_v"] - edge["gsw_threshold_v"]
    if abs(miss) > LEVEL_TOLERANCE:
        raise MeasureError(f"GSW is held {miss * 1e3:.1f} mV from its threshold, so the chain is not at its trip point")
    if np.any(gain <= 0):
        raise MeasureError("gain magnitude is not positive at every frequency")

    # The chain is held at its trip point in .noise, where its small-signal gain is far higher than
    # the slope ratio that an edge sees passing through it. Noise is therefore referred to TRIG and
    # brought back with the slope ratio wherever the small-signal gain exceeds it.
    slope_ratio = gsw_slope / trig_slope
    limited = density * np.minimum(1.0, slope_ratio / gain)

    bandwidth = RISE_BANDWIDTH / fall
    noise = integrated_noise(frequency, limited, bandwidth)
    raw = integrated_noise(frequency, density, bandwidth)
    return {
        "jitter_fs": noise / gsw_slope * 1e15,
        "noise_uv": noise * 1e6,
        "noise_unlimited_uv": raw * 1e6,
        "edge_bandwidth_ghz": bandwidth * 1e-9,
        "gsw_slope_v_per_ns": gsw_slope * 1e-9,
        "slope_ratio": slope_ratio,
        "dc_gain": float(gain[0]),
        "gsw_threshold_v": edge["gsw_threshold_v"],
        "chain_delay_ps": edge["chain_delay_s"] * 1e12,
    }


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER")
    label = f"jitter_noise at {corner}" if corner else "jitter_noise"
    try:
        if not folder:
            raise MeasureError("no run folder (set SIGNOFF_DIR or give it as an argument)")
        edge = read_edge(os.path.join(folder, "jitter_edge.txt"))
        figures = estimate(edge, *read_spectrum(os.path.join(folder, "jitter_noise.txt")))
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
