#!/usr/bin/env python3
"""Sensitivities of the calibrated peak to the references and of the held peak to the supply, from the run
folders of make sweep-references."""
import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log")


class SweepError(Exception):
    pass


def figure(folder, name):
    """The last value printed under a name in a run folder's logs, the deck's and its post script's."""
    logs = [Path(folder) / log for log in LOGS if (Path(folder) / log).is_file()]
    if not logs:
        raise SweepError(f"no log of the run in {folder}")
    values = []
    for log in logs:
        text = log.read_text(errors="replace")
        values += [(log, match[2]) for match in map(FIGURE.match, text.splitlines()) if match and match[1] == name]
    if not values:
        raise SweepError(f"{folder}: no figure {name}")
    log, value = values[-1]
    try:
        return float(value)
    except ValueError:
        raise SweepError(f"{log}: {name} = {value!r} is not a number") from None


def run_folder(spec, bench, corner, parameter, value):
    """The run at one setting; signoff writes a plain number as a float, so 0 is found as 0.0."""
    names = {f"{corner}_{parameter}_{value}"}
    try:
        names.add(f"{corner}_{parameter}_{float(value)!r}")
    except ValueError:
        pass
    folders = [Path(spec) / bench / name for name in sorted(names) if (Path(spec) / bench / name).is_dir()]
    if len(folders) != 1:
        raise SweepError(f"{len(folders)} run folders of {bench} at {corner}, {parameter} = {value} in {spec}")
    return folders[0]


def slope(spec, bench, corner, parameter, low, high, name):
    """Change of a figure from the low to the high setting, and the two figures."""
    below = figure(run_folder(spec, bench, corner, parameter, low), name)
    above = figure(run_folder(spec, bench, corner, parameter, high), name)
    return above - below, below, above


def table(target_run, iref_run, supply_run, target, iref_ua, vdd):
    target_low, target_high = f"{target - 1:g}", f"{target + 1:g}"
    iref_low, iref_high = f"{iref_ua * 0.95:g}u", f"{iref_ua * 1.05:g}u"
    vdd_low, vdd_high = f"{vdd - 0.01:g}", f"{vdd + 0.01:g}"
    by_target = slope(target_run, "detector", "tt", "target_mv", target_low, target_high, "trip_mv")
    by_iref = slope(iref_run, "detector", "tt", "iref", iref_low, iref_high, "trip_mv")
    by_vdd = slope(supply_run, "impulse", "tt", "vdd", vdd_low, vdd_high, "peak_mv")
    rows = [
        ("calibrated peak against VTGT - VCM", f"{target_low} and {target_high} mV", "detector trip point",
         by_target, by_target[0] / 2, "mV per mV"),
        ("calibrated peak against IREF", f"{iref_low}A and {iref_high}A", "detector trip point",
         by_iref, by_iref[0] / 10, "mV per %"),
        ("held code's peak against VDD", f"{vdd_low} and {vdd_high} V", "impulse bench's peak at code 16",
         by_vdd, by_vdd[0] / 2, "mV per 10 mV"),
    ]
    lines = ["| sensitivity | settings | figure | low (mV) | high (mV) | slope | unit |",
             "|---|---|---|---|---|---|---|"]
    for label, settings, name, (_, below, above), value, unit in rows:
        lines.append(f"| {label} | {settings} | {name} | {below:.2f} | {above:.2f} | {value:+.3f} | {unit} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--target-run", required=True, help="spec folder of the detector runs over target_mv")
    parser.add_argument("--iref-run", required=True, help="spec folder of the detector runs over iref")
    parser.add_argument("--supply-run", required=True, help="spec folder of the impulse runs over vdd")
    parser.add_argument("--target", type=float, required=True, help="nominal target level in mV")
    parser.add_argument("--iref", type=float, default=125.0, help="nominal IREF in uA")
    parser.add_argument("--vdd", type=float, default=1.8, help="nominal supply in V")
    arguments = parser.parse_args()
    try:
        text = table(arguments.target_run, arguments.iref_run, arguments.supply_run,
                     arguments.target, arguments.iref, arguments.vdd)
    except SweepError as error:
        print(f"sensitivities: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
