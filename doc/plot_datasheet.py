#!/usr/bin/env python3
import csv
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import waveform  # noqa: E402
from measure.system import BITS, COLUMNS  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:orange", "tab:green"]))
SPECTRUM_STEP = 1e-12   # s, uniform grid for the FFT
SPECTRUM_SPAN = 3.5e-9  # s after the edge, which leaves out the recharge
SPECTRUM_PADDED = 20e-9


def corner_supplies():
    with open(os.path.join(ROOT, "signoff", "cupit.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


# READING

def system_run(runs, corner, vdd):
    path = os.path.join(runs, "spec", "system", corner, "system.txt")
    table = waveform.read_table(path, COLUMNS)
    time = table["time"]
    edges = waveform.trigger_edges(time, table["trig"], vdd)
    release, done = waveform.calibration_times(time, table["rst_n"], table["done"], vdd)
    return table, edges, release, done


def code_table(runs, corner):
    path = os.path.join(runs, "spec", "codes", corner, "codes_table.csv")
    if not os.path.isfile(path):
        raise waveform.MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    try:
        codes = [int(row["code"]) for row in rows]
        peaks = [float(row["peak_mv"]) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise waveform.MeasureError(f"{path}: garbled row ({error})") from None
    if codes != list(range(32)):
        raise waveform.MeasureError(f"{path}: codes are not 0 to 31 in order")
    return codes, peaks


def search_steps(table, edges, release, done, vdd):
    """Code and peak of every impulse from the release of RST_N to the first one after DONE."""
    time, out = table["time"], table["out"]
    bits = [table[name] for name in BITS]
    steps = []
    for number, edge in enumerate(edge for edge in edges if edge > release):
        if edge + waveform.PEAK_WINDOW > time[-1]:
            break
        peak, _ = waveform.window_max(time, out, edge, edge + waveform.PEAK_WINDOW)
        steps.append((number + 1, waveform.code_at(time, bits, edge, vdd), peak))
        if edge > done:
            break
    if not steps:
        raise waveform.MeasureError("no impulse after the release of RST_N")
    return steps


def spectrum(time, out, impulse):
    """Energy spectral density of the impulse alone, in dB against its largest value."""
    grid = np.arange(impulse.edge - 0.5e-9, impulse.edge + SPECTRUM_SPAN, SPECTRUM_STEP)
    waveform.check_inside(time, grid[0], grid[-1], "spectrum window")
    samples = np.interp(grid, time, out)
    length = int(round(SPECTRUM_PADDED / SPECTRUM_STEP))
    magnitude = np.abs(np.fft.rfft(samples, length)) * SPECTRUM_STEP
    frequency = np.fft.rfftfreq(length, SPECTRUM_STEP)
    density = 20 * np.log10(np.maximum(magnitude / magnitude.max(), 1e-6))
    return frequency, density


# PLOTS

def figure():
    return plt.subplots(figsize=(5, 3), dpi=100)


def save(plot, axis, target):
    axis.grid(alpha=0.3)
    plot.tight_layout()
    plot.savefig(target)
    plt.close(plot)
    print(f"wrote {target} ({os.path.getsize(target) // 1024} kB)")


def plot_impulses(runs, supplies, folder):
    plot, axis = figure()
    for corner in CORNERS:
        table, edges, _, done = system_run(runs, corner, supplies[corner])
        time, out = table["time"], table["out"]
        impulse = waveform.last_full_impulse(time, out, edges, done)
        inside = (time >= impulse.edge - 0.2e-9) & (time <= impulse.edge + 2.5e-9)
        axis.plot((time[inside] - impulse.edge) * 1e9, out[inside] * 1e3, color=COLOURS[corner],
                  linewidth=1, label=f"{corner} {impulse.peak * 1e3:.1f} mV")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time after the trigger edge (ns)")
    axis.set_ylabel("OUT into 50 ohm (mV)")
    axis.legend(fontsize=7)
    save(plot, axis, os.path.join(folder, "datasheet_impulses.png"))


def plot_codes(runs, folder):
    plot, axis = figure()
    for corner in CORNERS:
        codes, peaks = code_table(runs, corner)
        axis.plot(codes, peaks, marker=".", markersize=3, linewidth=1, color=COLOURS[corner], label=corner)
    axis.axhspan(127.5, 172.5, color="tab:green", alpha=0.08)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("peak into 50 ohm (mV)")
    axis.legend(fontsize=7)
    save(plot, axis, os.path.join(folder, "datasheet_codes.png"))


def plot_search(runs, supplies, folder):
    plot, (code_axis, peak_axis) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    for corner in CORNERS:
        vdd = supplies[corner]
        table, edges, release, done = system_run(runs, corner, vdd)
        steps = search_steps(table, edges, release, done, vdd)
        periods = [step[0] for step in steps]
        code_axis.step(periods, [step[1] for step in steps], where="mid", color=COLOURS[corner],
                       linewidth=1, label=corner)
        peak_axis.plot(periods, [step[2] * 1e3 for step in steps], marker=".", markersize=3,
                       linewidth=0.7, color=COLOURS[corner])
    for boundary in range(2, 28, 5):
        for axis in (code_axis, peak_axis):
            axis.axvline(boundary + 0.5, color="grey", linewidth=0.4)
    code_axis.set_ylabel("code")
    code_axis.legend(fontsize=7, ncol=3)
    peak_axis.set_ylabel("peak (mV)")
    peak_axis.set_xlabel("trigger period after the release of RST_N")
    code_axis.grid(alpha=0.3)
    save(plot, peak_axis, os.path.join(folder, "datasheet_search.png"))


def plot_spectrum(runs, supplies, folder):
    vdd = supplies["tt"]
    table, edges, _, done = system_run(runs, "tt", vdd)
    time, out = table["time"], table["out"]
    impulse = waveform.last_full_impulse(time, out, edges, done)
    frequency, density = spectrum(time, out, impulse)
    inside = frequency <= 8e9
    plot, axis = figure()
    axis.plot(frequency[inside] * 1e-9, density[inside], color="tab:blue", linewidth=1)
    axis.set_ylim(-40, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("energy density (dB)")
    save(plot, axis, os.path.join(folder, "datasheet_spectrum.png"))
    top = frequency[np.argmax(density)]
    band = frequency[density >= -10]
    print(f"spectrum_peak_ghz = {top * 1e-9:.2f}")
    print(f"spectrum_10db_ghz = {band.min() * 1e-9:.2f} to {band.max() * 1e-9:.2f}")


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_datasheet.py RUNS FOLDER (RUNS holds spec/system and spec/codes of a signoff run)",
              file=sys.stderr)
        return 2
    runs, folder = arguments
    supplies = corner_supplies()
    try:
        plot_impulses(runs, supplies, folder)
        plot_codes(runs, folder)
        plot_search(runs, supplies, folder)
        plot_spectrum(runs, supplies, folder)
    except waveform.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
