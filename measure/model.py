#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = range(32)
BITS = ["b4", "b3", "b2", "b1", "b0"]
DAC_SIDES = ("high", "low")
DAC_BLOCKS = ["fixed", "bit0", "bit1", "bit2", "bit3", "bit4"]
LADDER_LEVELS = ("low", "mid", "high")
NGSPICE_MINUTES = 10
PARAMETER_FILE = "model_parameters.svh"

# Decks run at the bench's corner, each with the corner's header and the blocks' netlist. The codes deck is
# the one that the model is judged on, and gives it no parameter.
DECKS = {
    "dac": "benches/model_dac.sp",
    "ladder": "benches/model_ladder.sp",
    "detector": "benches/detector.sp",
    "offset": "benches/offset.sp",
    "codes": "benches/codes.sp",
}
FIGURES = {
    "dac": [f"{name}_{side}_{unit}" for side in DAC_SIDES
            for name, unit in [("level", "v")] + [(block, "ma") for block in DAC_BLOCKS + ["full_scale"]]],
    "ladder": [f"{name}_{level}_{unit}" for level in LADDER_LEVELS
               for name, unit in (("current", "ma"), ("peak", "mv"), ("delay", "ps"), ("s", "mv"))],
    "detector": ["trip_mv", "detector_gain"],
    "offset": ["offset_mv"],
    "codes": ["code31_current_ma"],
}


# DECKS AND LOGS

def compose_deck(template, header, netlist, root=ROOT):
    """A bench deck with the corner's header and the netlist after its title line."""
    lines = template.splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError("deck has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doanalyses: ", re.IGNORECASE)


def figures_from_log(text, names):
    """The last value printed under each name; a missing, repeated-garbled or non-finite one fails."""
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise MeasureError(f"ngspice reported: {errors[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"no figure {name} in the log")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"figure {name} = {found[name]!r} is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"figure {name} is not finite")
        values[name] = value
    return values


def run_ngspice(name, folder, header, netlist):
    with open(os.path.join(ROOT, DECKS[name])) as handle:
        deck = compose_deck(handle.read(), header, netlist)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} deck ran past {NGSPICE_MINUTES} minutes") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{name} deck: {after.ru_utime - before.ru_utime:.1f} s of CPU", file=sys.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on the {name} deck")
    with open(log) as handle:
        return figures_from_log(handle.read(), FIGURES[name])


# MODEL PARAMETERS

def dac_currents(figures, side):
    """Fixed-block and bit currents in A at one S level; the bits must add up to full scale within 1 %."""
    currents = [figures[f"{block}_{side}_ma"] * 1e-3 for block in DAC_BLOCKS]
    if any(current <= 0 for current in currents):
        raise MeasureError(f"a DAC current at the {side} S level is not positive")
    full_scale = figures[f"full_scale_{side}_ma"] * 1e-3
    if abs(sum(currents) - full_scale) > 0.01 * full_scale:
        raise MeasureError(f"the bits add up to {sum(currents) * 1e3:.4f} mA against "
                           f"{full_scale * 1e3:.4f} mA at full scale, {side} S level")
    return currents


def dac_parameters(figures):
    """S level in V, currents in A there and output conductances in A/V, fixed block first."""
    high, low = figures["level_high_v"], figures["level_low_v"]
    if not high > low > 0:
        raise MeasureError(f"the DAC's S levels {high} and {low} V are not two rising positive levels")
    upper, lower = dac_currents(figures, "high"), dac_currents(figures, "low")
    conductances = [(top - bottom) / (high - low) for top, bottom in zip(upper, lower)]
    if any(conductance < 0 for conductance in conductances):
        raise MeasureError("a DAC current falls as S rises")
    return high, upper, conductances


def ladder_parameters(figures):
    """Currents in A, S levels in V, gains in ohm and delays in ns at the ladder bench's three levels."""
    currents = [figures[f"current_{level}_ma"] * 1e-3 for level in LADDER_LEVELS]
    peaks = [figures[f"peak_{level}_mv"] * 1e-3 for level in LADDER_LEVELS]
    levels = [figures[f"s_{level}_mv"] * 1e-3 for level in LADDER_LEVELS]
    delays = [figures[f"delay_{level}_ps"] * 1e-3 for level in LADDER_LEVELS]
    if not 0 < currents[0] < currents[1] < currents[2]:
        raise MeasureError("the ladder bench's currents are not three rising positive levels")
    if any(peak <= 0 for peak in peaks) or any(level <= 0 for level in levels):
        raise MeasureError("a ladder peak or S level is not positive")
    if any(not 0 < delay < 2 for delay in delays):
        raise MeasureError("a ladder delay lies outside 0 to 2 ns")
    gains = [peak / current for peak, current in zip(peaks, currents)]
    return currents, levels, gains, delays


def parameters(dac, ladder, detector, offset):
    """The model's parameters in SI units (the delay in ns), named as in rtl/cupit_model.sv."""
    level, currents, conductances = dac_parameters(dac)
    ladder_currents, levels, gains, delays = ladder_parameters(ladder)
    if detector["detector_gain"] <= 0:
        raise MeasureError(f"detector gain {detector['detector_gain']} is not positive")

    values = {"DAC_LEVEL": level}
    for block, current in zip(DAC_BLOCKS, currents):
        values[f"{block.upper()}_CURRENT"] = current
    for block, conductance in zip(DAC_BLOCKS, conductances):
        values[f"{block.upper()}_CONDUCTANCE"] = conductance
    for index, name in enumerate(LADDER_LEVELS):
        values[f"LADDER_CURRENT_{name.upper()}"] = ladder_currents[index]
    for index, name in enumerate(LADDER_LEVELS):
        values[f"S_LEVEL_{name.upper()}"] = levels[index]
    for index, name in enumerate(LADDER_LEVELS):
        values[f"GAIN_{name.upper()}"] = gains[index]
    values.update({
        "DELAY": delays[1],
        "DETECTOR_TRIP": detector["trip_mv"] * 1e-3,
        "DETECTOR_GAIN": detector["detector_gain"],
        "COMPARATOR_OFFSET": offset["offset_mv"] * 1e-3,
    })
    return values


def transistor_codes(folder, vdd):
    """Peak and delay of the last impulse at each code of the codes deck's record."""
    table = waveform.read_table(os.path.join(folder, "codes.txt"), ["trig", "out"] + BITS)
    time = table["time"]
    edges = waveform.trigger_edges(time, table["trig"], vdd)
    codes = waveform.impulse_codes(time, [table[bit] for bit in BITS], edges, vdd)
    last = waveform.last_impulse_by_code(edges, codes)
    missing = [code for code in CODES if code not in last]
    if missing:
        raise MeasureError(f"no impulse at code {', '.join(map(str, missing))}")
    impulses = {code: waveform.measure_impulse(time, table["out"], last[code]) for code in CODES}
    return ({code: impulse.peak for code, impulse in impulses.items()},
            {code: impulse.delay for code, impulse in impulses.items()})


def write_parameters(path, values, corner):
    lines = [f"// model parameters at {corner}, from the model bench's block runs"]
    lines += [f"    .{name}({value:.9g})" for name, value in values.items()]
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n" + ",\n".join(lines[1:]) + "\n")


# MODEL AGAINST TRANSISTORS

MODEL_LINE = re.compile(r"^code (\d+) peak (\S+) function (\S+) current (\S+) delay (\S+) cmp ([01])$")
TRIP_LINE = re.compile(r"^trip_v = (\S+)$")
DRAW_LINE = re.compile(r"^draw (\d+) code (\d+) expected (\d+) clip ([01xz]) done ([01xz]) periods (\d+) "
                       r"peak (\S+) trip (\S+)$")


def model_codes(text):
    """Peaks and stored currents of the model's testbench by code, with its trip level; each decision must
    fit the peak."""
    peaks, currents = {}, {}
    trip = None
    for line in text.splitlines():
        line = line.strip()
        match = TRIP_LINE.match(line)
        if match:
            trip = float(match.group(1))
            continue
        match = MODEL_LINE.match(line)
        if not match:
            continue
        code = int(match.group(1))
        peak, function, current = (float(match.group(index)) for index in (2, 3, 4))
        if not all(np.isfinite(value) for value in (peak, function, current)):
            raise MeasureError(f"model peak or current at code {code} is not finite")
        if abs(peak - function) > 1e-9:
            raise MeasureError(f"model port gives {peak} V at code {code} and peak_at {function} V")
        peaks[code] = peak
        currents[code] = current
        if trip is not None and int(match.group(6)) != int(peak > trip):
            raise MeasureError(f"model decision at code {code} does not fit its peak and trip level")
    if trip is None:
        raise MeasureError("no trip level from the model's testbench")
    missing = [code for code in CODES if code not in peaks]
    if missing:
        raise MeasureError(f"no model peak at code {', '.join(map(str, missing))}")
    return peaks, currents, trip


def worst_error(model, transistors):
    """Largest |model - transistors| / transistors over the codes, in %, with its code."""
    if set(model) != set(transistors) or not model:
        raise MeasureError("model and transistors cover different codes")
    worst, where = -1.0, None
    for code in sorted(transistors):
        if transistors[code] <= 0:
            raise MeasureError(f"transistor peak at code {code} is not positive")
        error = abs(model[code] - transistors[code]) / transistors[code] * 100
        if error > worst:
            worst, where = error, code
    return worst, where


def search_code(peaks, trip):
    """The code that a search against trip ends on: the largest whose peak lies below it, else 0."""
    below = [code for code in sorted(peaks) if peaks[code] < trip]
    return below[-1] if below else 0


def search_result(text):
    """Final code and calibrated peak in V of a single search in the yield testbench's log."""
    draws = [DRAW_LINE.match(line.strip()) for line in text.splitlines()]
    draws = [match for match in draws if match]
    if len(draws) != 1:
        raise MeasureError(f"{len(draws)} searches in the log against 1")
    match = draws[0]
    if match.group(5) != "1":
        raise MeasureError(f"the model's search ended without DONE after {match.group(6)} periods")
    peak = float(match.group(7))
    if not np.isfinite(peak):
        raise MeasureError("the model's calibrated peak is not finite")
    return int(match.group(2)), peak


def icarus(folder, top, sources, log_name, parameters=()):
    """Compiles the sources with the folder's parameter include and runs top; returns what it printed."""
    binary = os.path.join(folder, top + ".vvp")
    command = ["iverilog", "-g2012", "-Wall", "-I", folder, "-s", top, "-o", binary,
               *[f"-P{top}.{name}={value}" for name, value in parameters],
               *[os.path.join(ROOT, source) for source in sources]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}")
    return result.stdout


def run_model(folder):
    folder = os.path.abspath(folder)
    output = icarus(folder, "cupit_model_codes", ["benches/model_codes.sv", "rtl/cupit_model.sv"], "model_codes.log")
    return model_codes(output)


def run_search(folder):
    """The model's own search through rtl/cupit_cal.sv, without mismatch or noise."""
    folder = os.path.abspath(folder)
    parameters = [("DRAWS", 1), ("SEED", 1), ("DETECTOR_SIGMA", 0.0), ("COMPARATOR_SIGMA", 0.0),
                  ("NOISE_SIGMA", 0.0)]
    output = icarus(folder, "cupit_model_yield", ["benches/model_yield.sv", "rtl/cupit_model.sv", "rtl/cupit_cal.sv"],
                    "model_search.log", parameters)
    return search_result(output)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not folder or not header or not netlist:
            raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise MeasureError("SIGNOFF_VDD is not a positive level")

        dac = run_ngspice("dac", folder, header, netlist)
        ladder = run_ngspice("ladder", folder, header, netlist)
        detector = run_ngspice("detector", folder, header, netlist)
        offset = run_ngspice("offset", folder, header, netlist)
        codes = run_ngspice("codes", folder, header, netlist)
        peaks, _ = transistor_codes(folder, vdd)

        values = parameters(dac, ladder, detector, offset)
        write_parameters(os.path.join(folder, PARAMETER_FILE), values, corner)
        model, currents, trip = run_model(folder)
        error, code = worst_error(model, peaks)
        final_code, calibrated = run_search(folder)
    except (MeasureError, OSError) as error:
        print(f"model at {corner}: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_table.csv"), "w") as handle:
        handle.write("code,transistors_mv,model_mv,error_pct,model_current_ma\n")
        for index in CODES:
            handle.write(f"{index},{peaks[index] * 1e3:.4f},{model[index] * 1e3:.4f},"
                         f"{(model[index] - peaks[index]) / peaks[index] * 100:.3f},{currents[index] * 1e3:.5f}\n")
    transistor_code = search_code(peaks, trip)
    conductance = sum(values[f"{block.upper()}_CONDUCTANCE"] for block in DAC_BLOCKS)

    # AGREEMENT
    print(f"peak_error_pct = {error:.4g}")
    print(f"peak_error_code = {code}")
    print(f"model_final_code = {final_code}")
    print(f"model_calibrated_mv = {calibrated * 1e3:.5g}")
    print(f"codes_final_code = {transistor_code}")
    print(f"codes_calibrated_mv = {peaks[transistor_code] * 1e3:.5g}")
    print(f"model_code31_current_ma = {currents[31] * 1e3:.5g}")
    print(f"codes_code31_current_ma = {codes['code31_current_ma']:.5g}")

    # PARAMETERS
    print(f"fixed_current_ma = {values['FIXED_CURRENT'] * 1e3:.5g}")
    print(f"lsb_current_ua = {values['BIT0_CURRENT'] * 1e6:.5g}")
    print(f"full_scale_conductance_us = {conductance * 1e6:.5g}")
    print(f"gain_mid_ohm = {values['GAIN_MID']:.5g}")
    print(f"s_level_high_mv = {values['S_LEVEL_HIGH'] * 1e3:.5g}")
    print(f"model_trip_mv = {values['DETECTOR_TRIP'] * 1e3:.5g}")
    print(f"model_detector_gain = {values['DETECTOR_GAIN']:.5g}")
    print(f"model_comparator_offset_mv = {values['COMPARATOR_OFFSET'] * 1e3:.5g}")
    print(f"model_delay_ps = {values['DELAY'] * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
