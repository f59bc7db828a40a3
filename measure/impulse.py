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
    yield "recharge_mv", waveform.recharge_swing(time, out, impulse) * 1e3


def settling(record):
    judged = steps(record)
    main = waveform.first_step_into(judged, MAIN_CODE)
    below = waveform.first_step_into(judged, CODE_BELOW)
    lsb = main.fourth.peak - below.fourth.peak
    yield "lsb_mv", lsb * 1e3
    yield "step_error_pct", waveform.worst_step_error(judged, lsb) * 100
    for step in judged:
        yield f"step_{step.before}_{step.after}_pct", step.error / lsb * 100


if __name__ == "__main__":
    sys.exit(run("impulse", "impulse.txt", ["trig", "out"] + BITS, [shape, settling]))
