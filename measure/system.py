#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import waveform  # noqa: E402
from measure.post import run  # noqa: E402

BITS = ["code4", "code3", "code2", "code1", "code0"]
COLUMNS = ["trig", "out", "rst_n", "done", "strobe", "clock", "vdet", "vrep", "ivdd"] + BITS


def done_time(record):
    return waveform.calibration_times(record.time, record["rst_n"], record["done"], record.vdd)[1]


def calibration(record):
    release, done = waveform.calibration_times(
        record.time, record["rst_n"], record["done"], record.vdd)
    period = waveform.trigger_period(record.edges)
    yield "calibration_periods", waveform.calibration_periods(release, done, period)
    yield "final_code", waveform.code_at(record.time, record.bits(BITS), record.time[-1], record.vdd)


def impulse(record):
    time, out = record.time, record["out"]
    last = waveform.last_full_impulse(time, out, record.edges, done_time(record))
    yield "width_ps", last.width * 1e12
    yield "lobe_pct", waveform.lobe_fraction(time, out, last) * 100
    yield "delay_ps", last.delay * 1e12


def settled(record):
    peak, spread = waveform.settled_peak(record.time, record["out"], record.edges, done_time(record))
    yield "peak_spread_mv", spread * 1e3
    yield "peak_mv", peak * 1e3


def missed(record):
    count, _ = waveform.missed_impulses(record.time, record["out"], record.edges, done_time(record))
    yield "missed_impulses", count


def supply(record):
    mean = waveform.supply_current(record.time, record["ivdd"], record.edges, done_time(record))
    yield "supply_ma", mean * 1e3


def hold(record):
    levels = (record.time, record["trig"], record["clock"], record["vdet"], record["vrep"], record.vdd)
    shifts = waveform.hold_shifts(*levels)
    yield "hold_shift_mv", max(abs(shift) for shift in shifts) * 1e3
    yield "hold_shift_count", len(shifts)
    settles = waveform.difference_settles(*levels)
    yield "difference_settle_mv", max(abs(change) for change in settles) * 1e3


if __name__ == "__main__":
    sys.exit(run("system", "system.txt", COLUMNS, [calibration, impulse, settled, missed, supply, hold]))
