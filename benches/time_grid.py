#!/usr/bin/env python3
"""Writes benches/time_grid.inc and benches/grid_window.inc: breakpoints that sample an impulse finely
without a global step limit, after every trigger edge or after the one edge that an instance names."""
from pathlib import Path

START_PS, STOP_PS, STEP_PS, PERIOD_NS = 5150, 5550, 5, 20


def points(start_ps, stop_ps):
    values = ["0 0", f"{start_ps / 1000:g}n 0"]
    level = 0
    for time in range(start_ps + STEP_PS, stop_ps + 1, STEP_PS):
        level = 1 - level
        values.append(f"{time / 1000:g}n {level}")
    return values


def source(name, values, tail, indent=""):
    lines = [f"{indent}{name} pwl(" + values[0]]
    for point in values[1:]:
        if len(lines[-1]) + len(point) > 110:
            lines.append("+")
        lines[-1] += " " + point
    lines[-1] += f") {tail}"
    return lines


folder = Path(__file__).parent
every = ["* Time grid, written by benches/time_grid.py",
         f"* Breakpoints every {STEP_PS} ps from {START_PS - 5000} to {STOP_PS - 5000} ps after each trigger edge"]
every += source("Vgrid grid 0", points(START_PS, STOP_PS) + [f"{PERIOD_NS}n 0"], "r=0")
every.append("Rgrid grid 0 1k")
(folder / "time_grid.inc").write_text("\n".join(every) + "\n")

# One window for one edge: an instance with delay=D covers the trigger edge at D + 5 ns
window = ["* Time grid for one trigger edge, written by benches/time_grid.py",
          f"* Breakpoints every {STEP_PS} ps from {START_PS - 5000} to {STOP_PS - 5000} ps after the edge at delay + 5 ns",
          ".subckt grid_window P delay=0"]
window += source("Vgrid P 0", points(START_PS, STOP_PS), "td={delay}")
window += ["Rgrid P 0 1k", ".ends"]
(folder / "grid_window.inc").write_text("\n".join(window) + "\n")
