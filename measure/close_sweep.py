import argparse
import math
import pathlib
import re
import sys

CLOSES = ("early", "nominal", "late")
FIGURES = ("held_mv", "close_after_top_ps", "detector_gain", "trip_mv")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)\s*$")


class SweepError(Exception):
    pass


def read_figures(log):
    """Figures that the detector bench echoed into one run's log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {log}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{log}: {match.group(1)} is not a number ({match.group(2)!r})") from None
    for name in FIGURES:
        if name not in figures:
            raise SweepError(f"{log}: no {name}")
        if not math.isfinite(figures[name]):
            raise SweepError(f"{log}: {name} is {figures[name]}")
    return figures


def slope(points):
    """Least-squares slope of (x, y) points; the x values must spread."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if count < 2 or spread == 0:
        raise SweepError("the close did not move")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def candidate_row(runs):
    """Slopes per ps of the measured close and the nominal figures, from runs keyed by close."""
    missing = [close for close in CLOSES if close not in runs]
    if missing:
        raise SweepError(f"no run for the {', '.join(missing)} close")
    closes = [runs[close]["close_after_top_ps"] for close in CLOSES]
    if not closes[0] < closes[1] < closes[2]:
        shown = ", ".join(f"{close} {value:.1f}" for close, value in zip(CLOSES, closes))
        raise SweepError(f"closes out of order ({shown} ps after the top)")
    return {
        "closes": closes,
        "held_slope": slope([(x, runs[close]["held_mv"]) for x, close in zip(closes, CLOSES)]),
        "trip_slope": slope([(x, runs[close]["trip_mv"]) for x, close in zip(closes, CLOSES)]),
        "gains": [runs[close]["detector_gain"] for close in CLOSES],
        "trip": runs["nominal"]["trip_mv"],
    }


def sweep_table(folder, candidates, corners):
    lines = [
        "| candidate | corner | close after top, early / nominal / late (ps) | held level (mV/ps) "
        "| trip point (mV/ps) | detector_gain, early / nominal / late | trip_mv |",
        "|---|---|---|---|---|---|---|",
    ]
    for candidate in candidates:
        for corner in corners:
            runs = {}
            for close in CLOSES:
                log = pathlib.Path(folder) / f"{candidate}_{close}" / "spec" / "detector" / corner / "run.log"
                runs[close] = read_figures(log)
            row = candidate_row(runs)
            closes = " / ".join(f"{value:.1f}" for value in row["closes"])
            gains = " / ".join(f"{value:.3f}" for value in row["gains"])
            lines.append(f"| {candidate} | {corner} | {closes} | {row['held_slope']:.3f} "
                         f"| {row['trip_slope']:.3f} | {gains} | {row['trip']:.2f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Held level against WIN's close, from the close-timing runs.")
    parser.add_argument("folder", help="folder holding CANDIDATE_CLOSE run folders")
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--corners", default="tt,ss_hot")
    arguments = parser.parse_args()
    try:
        table = sweep_table(arguments.folder, arguments.candidates, arguments.corners.split(","))
    except SweepError as error:
        print(f"close sweep: {error}", file=sys.stderr)
        return 1
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
