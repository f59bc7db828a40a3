#!/usr/bin/env python3
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import waveform  # noqa: E402
from measure.post import run  # noqa: E402

BITS = ["b4", "b3", "b2", "b1", "b0"]
CODES = range(32)
SHOWN = [0, 16, 31]


def table(record):
    codes = waveform.impulse_codes(record.time, record.bits(BITS), record.edges, record.vdd)
    edges = waveform.last_impulse_by_code(record.edges, codes)
    missing = [code for code in CODES if code not in edges]
    if missing:
        raise waveform.MeasureError(f"no impulse at code {', '.join(map(str, missing))}")
    impulses = {code: waveform.measure_impulse(record.time, record["out"], edges[code])
                for code in CODES}

    with open(os.path.join(record.folder, "codes_table.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "peak_mv", "delay_ps", "width_ps"])
        for code, impulse in impulses.items():
            writer.writerow([code, f"{impulse.peak * 1e3:.4f}", f"{impulse.delay * 1e12:.3f}",
                             f"{impulse.width * 1e12:.3f}"])

    spread = waveform.spread(impulse.delay for impulse in impulses.values())
    yield "delay_spread_ps", spread * 1e12
    for code in SHOWN:
        yield f"delay_code{code}_ps", impulses[code].delay * 1e12
    for code in SHOWN:
        yield f"peak_code{code}_mv", impulses[code].peak * 1e3
    yield "min_code_step_mv", waveform.smallest_step(impulses[code].peak for code in CODES) * 1e3


if __name__ == "__main__":
    sys.exit(run("codes", "codes.txt", ["trig", "out"] + BITS, [table]))
