import argparse
import math
import os
import sys

from measure.waveform import MeasureError, read_table, trigger_edges


class Record:
    def __init__(self, folder, vdd, table):
        self.folder = folder
        self.vdd = vdd
        self.table = table
        self.time = table["time"]
        self.edges = trigger_edges(self.time, table["trig"], vdd)

    def __getitem__(self, name):
        return self.table[name]

    def bits(self, names):
        return [self.table[name] for name in names]


def supply_level(text):
    if text is None or text == "":
        raise MeasureError("no supply level (set SIGNOFF_VDD or give --vdd)")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"supply level {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply level {text!r} is not a positive voltage")
    return vdd


def show(value):
    if isinstance(value, int):
        return str(value)
    if not math.isfinite(value):
        raise MeasureError(f"value {value} is not finite")
    return f"{value:.6g}"


def run(bench, file_name, columns, groups):
    """Measure one bench's record and print its figures; 0 only if every group measured."""
    parser = argparse.ArgumentParser(
        prog=f"measure/{bench}.py",
        description=f"Figures of the {bench} bench from {file_name} in its run folder.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"),
                        help="supply level in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args()
    corner = os.environ.get("SIGNOFF_CORNER")
    label = f"{bench} at {corner}" if corner else bench

    try:
        if not arguments.folder:
            raise MeasureError("no run folder (set SIGNOFF_DIR or give it as an argument)")
        vdd = supply_level(arguments.vdd)
        table = read_table(os.path.join(arguments.folder, file_name), columns)
        record = Record(arguments.folder, vdd, table)
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    # Groups are independent, so one that fails still leaves the others' figures in the log.
    failed = False
    for group in groups:
        try:
            for name, value in group(record):
                print(f"{name} = {show(value)}", flush=True)
        except MeasureError as error:
            print(f"{label}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0
