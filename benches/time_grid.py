#!/usr/bin/env python3
"""Writes benches/time_grid.inc: breakpoints that sample each impulse finely without a global step limit."""
from pathlib import Path

START_PS, STOP_PS, STEP_PS, PERIOD_NS = 5150, 5550, 5, 20

points = ["0 0", f"{START_PS / 1000:g}n 0"]
level = 0
for time in range(START_PS + STEP_PS, STOP_PS + 1, STEP_PS):
    level = 1 - level
    points.append(f"{time / 1000:g}n {level}")
points.append(f"{PERIOD_NS}n 0")

lines = ["* Time grid, written by benches/time_grid.py",
         f"* Breakpoints every {STEP_PS} ps from {START_PS - 5000} to {STOP_PS - 5000} ps after each trigger edge",
         "Vgrid grid 0 pwl(" + points[0]]
for point in points[1:]:
    if len(lines[-1]) + len(point) > 110:
        lines.append("+")
    lines[-1] += " " + point
lines[-1] += ") r=0"
lines.append("Rgrid grid 0 1k")
Path(__file__).with_name("time_grid.inc").write_text("\n".join(lines) + "\n")
