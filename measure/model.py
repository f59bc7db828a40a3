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
GAIN_CODES = [0, 8, 16, 24, 31]
MID_CODE = 16
NGSPICE_MINUTES = 10
PARAMETER_FILE = "model_parameters.svh"

# Decks run at the bench's corner, each with the corner's header and the blocks' netlist
DECKS = {
    "dac": "benches/model_dac.sp",
    "codes": "benches/codes.sp",
    "detector": "benches/detector.sp",
    "offset": "benches/offset.sp",
}
FIGURES = {
    "dac": ["fixed_ma", "bit0_ma", "bit1_ma", "bit2_ma", "bit3_ma", "bit4_ma", "full_scale_ma"],
    "codes": [],
    "detector": ["trip_mv", "detector_gain"],
    "offset": ["offset_mv"],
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

def dac_parameters(figures):
    """Fixed-block and bit currents in A; the bits must add up to the full-scale current within 1 %."""
    fixed = figures["fixed_ma"] * 1e-3
    bits = [figures[f"bit{bit}_ma"] * 1e-3 for bit in range(5)]
    if fixed <= 0 or any(current <= 0 for current in bits):
        raise MeasureError("a DAC current is not positive")
    full_scale = figures["full_scale_ma"] * 1e-3
    if abs(fixed + sum(bits) - full_scale) > 0.01 * full_scale:
        raise MeasureError(f"the bits add up to {(fixed + sum(bits)) * 1e3:.4f} mA against "
                           f"{full_scale * 1e3:.4f} mA at full scale")
    return fixed, bits


def current_at(code, fixed, bits):
    return fixed + sum(current for bit, current in enumerate(bits) if code >> bit & 1)


def fit_gain(currents, peaks, mid_current):
    """Peak over current as a straight line in current: (ohm at mid_current, ohm per A)."""
    currents = np.asarray(currents, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if currents.size < 2 or np.ptp(currents) <= 0:
        raise MeasureError("the gain needs two codes with different currents")
    slope, at_mid = np.polyfit(currents - mid_current, peaks / currents, 1)
    return float(at_mid), float(slope)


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


def parameters(dac, detector, offset, peaks, delays):
    fixed, bits = dac_parameters(dac)
    mid_current = current_at(MID_CODE, fixed, bits)
    gain_mid, gain_slope = fit_gain([current_at(code, fixed, bits) for code in GAIN_CODES],
                                    [peaks[code] for code in GAIN_CODES], mid_current)
    if detector["detector_gain"] <= 0:
        raise MeasureError(f"detector gain {detector['detector_gain']} is not positive")
    values = {"FIXED_CURRENT": fixed}
    for bit, current in enumerate(bits):
        values[f"BIT{bit}_CURRENT"] = current
    values.update({
        "MID_CURRENT": mid_current,
        "GAIN_MID": gain_mid,
        "GAIN_SLOPE": gain_slope,
        "DELAY": delays[MID_CODE] * 1e9,
        "DETECTOR_TRIP": detector["trip_mv"] * 1e-3,
        "DETECTOR_GAIN": detector["detector_gain"],
        "COMPARATOR_OFFSET": offset["offset_mv"] * 1e-3,
    })
    return values


def write_parameters(path, values, corner):
    lines = [f"// model parameters at {corner}, from the model bench's block runs"]
    lines += [f"    .{name}({value:.9g})" for name, value in values.items()]
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n" + ",\n".join(lines[1:]) + "\n")


# MODEL AGAINST TRANSISTORS

MODEL_LINE = re.compile(r"^code (\d+) peak (\S+) function (\S+) delay (\S+) cmp ([01])$")
TRIP_LINE = re.compile(r"^trip_v = (\S+)$")


def model_codes(text):
    """Peaks of the model's testbench by code, with its trip level; each decision must fit the peak."""
    peaks = {}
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
        peak, function = float(match.group(2)), float(match.group(3))
        if not (np.isfinite(peak) and np.isfinite(function)):
            raise MeasureError(f"model peak at code {code} is not finite")
        if abs(peak - function) > 1e-9:
            raise MeasureError(f"model port gives {peak} V at code {code} and peak_at {function} V")
        peaks[code] = peak
        if trip is not None and int(match.group(5)) != int(peak > trip):
            raise MeasureError(f"model decision at code {code} does not fit its peak and trip level")
    if trip is None:
        raise MeasureError("no trip level from the model's testbench")
    missing = [code for code in CODES if code not in peaks]
    if missing:
        raise MeasureError(f"no model peak at code {', '.join(map(str, missing))}")
    return peaks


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
        detector = run_ngspice("detector", folder, header, netlist)
        offset = run_ngspice("offset", folder, header, netlist)
        run_ngspice("codes", folder, header, netlist)
        peaks, delays = transistor_codes(folder, vdd)

        values = parameters(dac, detector, offset, peaks, delays)
        write_parameters(os.path.join(folder, PARAMETER_FILE), values, corner)
        model = run_model(folder)
        error, code = worst_error(model, peaks)
    except (MeasureError, OSError) as error:
        print(f"model at {corner}: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(folder, "model_table.csv"), "w") as handle:
        handle.write("code,transistors_mv,model_mv,error_pct\n")
        for index in CODES:
            handle.write(f"{index},{peaks[index] * 1e3:.4f},{model[index] * 1e3:.4f},"
                         f"{(model[index] - peaks[index]) / peaks[index] * 100:.3f}\n")
    print(f"peak_error_pct = {error:.4g}")
    print(f"peak_error_code = {code}")
    print(f"fixed_current_ma = {values['FIXED_CURRENT'] * 1e3:.5g}")
    print(f"lsb_current_ua = {values['BIT0_CURRENT'] * 1e6:.5g}")
    print(f"gain_mid_ohm = {values['GAIN_MID']:.5g}")
    print(f"model_trip_mv = {values['DETECTOR_TRIP'] * 1e3:.5g}")
    print(f"model_detector_gain = {values['DETECTOR_GAIN']:.5g}")
    print(f"model_comparator_offset_mv = {values['COMPARATOR_OFFSET'] * 1e3:.5g}")
    print(f"model_delay_ps = {values['DELAY'] * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
