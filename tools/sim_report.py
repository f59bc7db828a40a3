#!/usr/bin/env python3
"""Rows of a `signoff sim` run: print its table, name each missed row, and fail only where the run gave no figure."""
import argparse
import math
import sys
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunError(Exception):
    pass


def read_rows(path):
    """(row, worst, status) for each row of a run's spec/table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"no table of the run: {error}") from None
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines if line.startswith("|")]
    if len(cells) < 3 or cells[0] != HEADER:
        raise RunError(f"{path} is not a table of rows")
    rows = []
    for line in cells[2:]:
        if len(line) != len(HEADER):
            raise RunError(f"{path}: a row with {len(line)} cells: {' | '.join(line)}")
        row = dict(zip(HEADER, line))
        try:
            worst = float(row["Worst"])
        except ValueError:
            raise RunError(f"row '{row['Row']}' has no figure ({row['Worst'] or 'empty'}): {row['Status']}") from None
        if not math.isfinite(worst):
            raise RunError(f"row '{row['Row']}' has no finite figure: {row['Worst']}")
        rows.append((row["Row"], worst, row["Status"]))
    return rows


def missed(rows):
    return [(name, worst, status) for name, worst, status in rows if not status.startswith("met")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's --out folder")
    arguments = parser.parse_args()
    table = Path(arguments.run) / "spec" / "table.md"
    try:
        rows = read_rows(table)
    except RunError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    print(table.read_text(), end="")
    misses = missed(rows)
    for name, worst, status in misses:
        print(f"missed: {name}, {worst:g} ({status})")
    if not misses:
        print("every row of the run is met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
