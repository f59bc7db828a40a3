#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import waveform  # noqa: E402
from measure.post import run  # noqa: E402

BITS = ["b4", "b3", "b2", "b1", "b0"]
MAIN_CODE = 16
CODE_BELOW = 15


def steps(record):
    codes = waveform.impulse_codes(record.time, record.bits(BITS), record.edges, record.vdd)
    return waveform.judged_steps(record.time, record["out"], record.edges, codes)


def shape(record):
    impulse = waveform.first_step_into(steps(record), MAIN_CODE).fourth
    time, out = record.time, record["out"]
    yield "peak_mv", impulse.peak * 1e3
    yield "width_ps", impulse.width * 1e12
    yield "lobe_pct", waveform.lobe_fraction(time, out, impulse) * 100
    yield "delay_ps", impulse.delay * 1e12


def lsb_of(judged):
    main = waveform.first_step_into(judged, MAIN_CODE)
    below = waveform.first_step_into(judged, CODE_BELOW)
    return main.fourth.peak - below.fourth.peak


def settling(record):
    judged = steps(record)
    lsb = lsb_of(judged)
    yield "lsb_mv", lsb * 1e3
    yield "step_error_pct", waveform.worst_step_error(judged, lsb) * 100
    for step in judged:
        yield f"step_{step.before}_{step.after}_pct", step.error / lsb * 100


def constant_code(record):
    """Drift over 30 periods at one code, and the recharge of every period between.

    The run's first impulse follows the operating point rather than a period, so the drift starts at its second.
    """
    time, out, edges = record.time, record["out"], record.edges
    codes = waveform.impulse_codes(time, record.bits(BITS), edges, record.vdd)
    start = waveform.constant_run(codes, waveform.DRIFT_PERIODS + 1) + 1
    stop = start + waveform.DRIFT_PERIODS
    first = waveform.measure_impulse(time, out, edges[start])
    last = waveform.measure_impulse(time, out, edges[stop])
    lsb = lsb_of(steps(record))
    if lsb <= 0:
        raise waveform.MeasureError(f"LSB of {lsb * 1e3:.3f} mV is not positive, so the drift cannot be scaled")
    yield "drift_mv", (last.peak - first.peak) * 1e3
    yield "drift_pct", abs(last.peak - first.peak) / lsb * 100

    recharge, dip = [], []
    for index in range(start, stop):
        impulse = first if index == start else waveform.measure_impulse(time, out, edges[index])
        swing = waveform.recharge_swing(time, out, impulse, edges[index + 1])
        recharge.append((swing / impulse.peak, swing))
        dip.append(waveform.source_dip(time, record["s"], record["trig"], record.vdd,
                                       edges[index], edges[index + 1]))
    worst = max(recharge)
    yield "recharge_mv", worst[1] * 1e3
    yield "recharge_pct", worst[0] * 100
    yield "s_dip_mv", max(dip) * 1e3


if __name__ == "__main__":
    sys.exit(run("impulse", "impulse.txt", ["trig", "out", "s"] + BITS, [shape, settling, constant_code]))
