#!/usr/bin/env python3
"""Writes the results table of README.md and the datasheet from the run folder of `signoff run signoff/cupit.toml`."""
import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")
LOGS = ["run.log", "post.log", "command.log"]
START = "<!-- results table, written by doc/results.py -->"
END = "<!-- end of results table -->"

# TABLE
# label, bench, figure, format, corners, limit; a figure "row:NAME" is a mismatch statistic of that row
# from values.csv, and "value:NAME" that row's value at the corner
ROWS = [
    ("calibrated peak (mV)", "system", "peak_mv", "{:.1f}", CORNERS, "127.5 to 172.5 (stretch 139.5 to 160.5)"),
    ("final code", "system", "final_code", "{:.0f}", CORNERS, ""),
    ("calibrated peak, 8 mismatch samples (mV)", "system", "row:peak_calibrated_mismatch", "{:.1f}", ["tt"],
     "127.5 to 172.5"),
    ("width at half maximum (ps)", "system", "width_ps", "{:.1f}", CORNERS, "600 (stretch 400)"),
    ("largest lobe within 2 ns (%)", "system", "lobe_pct", "{:.1f}", CORNERS, "20"),
    ("calibration (trigger periods)", "system", "calibration_periods", "{:.0f}", CORNERS, "32"),
    ("missed impulses after calibration", "system", "missed_impulses", "{:.0f}", CORNERS, "0"),
    ("supply current once calibrated (mA)", "system", "supply_ma", "{:.2f}", ["tt"], "12 at tt"),
    ("trigger-to-peak delay (ps)", "system", "delay_ps", "{:.0f}", CORNERS, ""),
    ("hold shift at the strobe (mV)", "system", "hold_shift_mv", "{:.3f}", CORNERS, "0.5 (project)"),
    ("held difference over the fourth window (mV)", "system", "difference_settle_mv", "{:.3f}", CORNERS,
     "0.2 (project)"),
    ("peak at code 16 before calibration (mV)", "impulse", "peak_mv", "{:.1f}", CORNERS, "127.5 to 172.5 (stretch)"),
    ("step error after a code step (% of an LSB)", "impulse", "step_error_pct", "{:.1f}", CORNERS, "25 (project)"),
    ("drift over 30 periods (% of an LSB)", "impulse", "drift_pct", "{:.2f}", CORNERS, "25 (project)"),
    ("recharge swing (% of the peak)", "impulse", "recharge_pct", "{:.1f}", CORNERS, "10 (project)"),
    ("delay spread over 32 codes (ps)", "codes", "delay_spread_ps", "{:.1f}", CORNERS, "25"),
    ("peak at code 0 (mV)", "codes", "peak_code0_mv", "{:.1f}", CORNERS, "110 (project)"),
    ("peak at code 16 (mV)", "codes", "peak_code16_mv", "{:.1f}", ["tt"], "145 to 155 at tt (project)"),
    ("peak at code 31 (mV)", "codes", "peak_code31_mv", "{:.1f}", CORNERS, "190 (project)"),
    ("DAC headroom at code 31 (mV)", "codes", "headroom_mv", "{:.1f}", CORNERS, "50 (project)"),
    ("smallest code step (mV)", "codes", "min_code_step_mv", "{:.2f}", CORNERS, "0 (project)"),
    ("comparator offset, sigma of 30 (mV)", "offset", "row:comparator_offset", "{:.2f}", ["tt"], "2"),
    ("comparator decision for 2 mV (ns)", "offset", "decision_ns", "{:.2f}", ["ss_cold"], "5 at ss_cold (project)"),
    ("comparator load on VDET (fF)", "offset", "load_det_ff", "{:.1f}", ["ss_cold"], ""),
    ("detector trip point (mV)", "detector", "trip_mv", "{:.1f}", CORNERS, "142.5 to 157.5 (project)"),
    ("trip point less half an LSB (mV)", "detector", "centre_mv", "{:.1f}", CORNERS, "147.5 to 152.5 (project)"),
    ("trip point, sigma of 30 (mV)", "detector", "row:trip_sigma", "{:.2f}", ["tt", "ss_hot"], "1.2 (project)"),
    ("detector gain", "detector", "detector_gain", "{:.3f}", CORNERS, "0.75 (project)"),
    ("hold settling, fourth window (mV)", "detector", "hold_settle_mv", "{:.2f}", CORNERS, "0.5 (project)"),
    ("window's close after the impulse's top (ps)", "detector", "close_after_top_ps", "{:.0f}", CORNERS, ""),
    ("window switch overdrive (V)", "detector", "window_overdrive_v", "{:.2f}", ["ss_cold", "ss_hot"],
     "0.15 (project)"),
    ("model against transistors, worst of 32 codes (%)", "model", "peak_error_pct", "{:.2f}", CORNERS, "10"),
    ("model's own search, final code", "model", "model_final_code", "{:.0f}", CORNERS, ""),
    ("model's own search, calibrated peak (mV)", "model", "model_calibrated_mv", "{:.1f}", CORNERS, ""),
    ("failed checks of the logic bench and the reset test", "logic", "value:logic_bench", "{:.0f}", ["tt"], "0"),
    ("unknown outputs after reset", "logic", "value:logic_reset", "{:.0f}", ["tt"], "0"),
    ("routing, antenna and design-rule violations", "flow", "value:flow_violations", "{:.0f}", ["tt"], "0"),
    ("worst setup slack, slow and fast Liberty with 5 % derate (ns)", "flow", "value:flow_setup_slack", "{:.3f}",
     ["tt"], "0"),
    ("worst hold slack, same corners (ns)", "flow", "value:flow_hold_slack", "{:.3f}", ["tt"], "0"),
]


class MissingFigure(Exception):
    pass


def run_figures(folder):
    """Every 'name = number' line of a run's logs, the last one of each name."""
    figures = {}
    found = False
    for name in LOGS:
        path = folder / name
        if not path.exists():
            continue
        found = True
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match[1]] = float(match[2])
    if not found:
        raise MissingFigure(f"no log in {folder}")
    return figures


def statistics(spec):
    """Figures of values.csv by row and corner: every sample's, or the one value at a corner."""
    samples, values = {}, {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            if "sample" in record["where"]:
                corner = record["where"].replace(",", " ").split()[0]
                samples.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            else:
                values.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return samples, values


def cell(spec, stats, bench, figure, form, corner):
    if figure.startswith("value:"):
        value = stats[1].get(figure[6:], {}).get(corner)
        if value is None:
            raise MissingFigure(f"no value of row {figure[6:]} at {corner}")
        return form.format(value)
    if figure.startswith("row:"):
        values = stats[0].get(figure[4:], {}).get(corner)
        if not values:
            raise MissingFigure(f"no mismatch figure of row {figure[4:]} at {corner}")
        if len(values) == 1:
            return form.format(values[0])
        return f"{form.format(min(values))} to {form.format(max(values))}"
    figures = run_figures(spec / bench / corner)
    if figure not in figures:
        raise MissingFigure(f"no figure {figure} in the {bench} run at {corner}")
    return form.format(figures[figure])


def table(spec):
    stats = statistics(spec)
    lines = ["| figure | bench | " + " | ".join(CORNERS) + " | limit |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for label, bench, figure, form, corners, limit in ROWS:
        cells = [cell(spec, stats, bench, figure, form, corner) if corner in corners else "" for corner in CORNERS]
        lines.append(f"| {label} | {bench} | " + " | ".join(cells) + f" | {limit} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff/cupit.toml, for example build/signoff/cupit")
    parser.add_argument("--into", action="append", default=[],
                        help="write the table into this file between its markers (again for more files)")
    arguments = parser.parse_args()
    try:
        text = table(Path(arguments.run) / "spec")
    except (MissingFigure, OSError, ValueError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    if not arguments.into:
        print(text)
    for path in map(Path, arguments.into):
        content = path.read_text()
        if content.count(START) != 1 or content.count(END) != 1:
            print(f"results: {path} has no single pair of table markers", file=sys.stderr)
            return 1
        head, rest = content.split(START)
        _, tail = rest.split(END)
        path.write_text(f"{head}{START}\n{text}\n{END}{tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
