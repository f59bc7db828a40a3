#!/usr/bin/env python3
"""Trip point against the impulse's width, from the run folders of make sweep-shape."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tools.sensitivities import SweepError, figure  # noqa: E402

CORNERS = ("tt", "ss_hot")


def run(spec, bench, corner):
    folders = sorted(Path(spec, bench).glob(f"{corner}_*"))
    if len(folders) != 1:
        raise SweepError(f"{len(folders)} {bench} runs at {corner} in {spec} against 1")
    return folders[0]


def table(shapes):
    """Width and trip point of each shape at each corner, and the trip point's move from the first shape."""
    lines = ["| corner | shape | width (ps) | width change (%) | trip point (mV) | trip point change (mV) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        rows = [(name, figure(run(spec, "impulse", corner), "width_ps"), figure(run(spec, "detector", corner), "trip_mv"))
                for name, spec in shapes]
        _, width0, trip0 = rows[0]
        for name, width, trip in rows:
            lines.append(f"| {corner} | {name} | {width:.1f} | {100 * (width / width0 - 1):+.1f} | {trip:.2f} "
                         f"| {trip - trip0:+.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("shapes", nargs="+", metavar="NAME=SPEC", help="a shape and its run's spec folder, nominal first")
    arguments = parser.parse_args()
    try:
        shapes = []
        for item in arguments.shapes:
            name, separator, spec = item.partition("=")
            if not separator or not name or not spec:
                raise SweepError(f"{item!r} is not NAME=SPEC")
            shapes.append((name, spec))
        text = table(shapes)
    except SweepError as error:
        print(f"shape: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
