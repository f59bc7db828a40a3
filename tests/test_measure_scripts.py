import csv
import math
import os
import pathlib
import subprocess
import sys
from dataclasses import dataclass

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
PS = 1e-12
NS = 1e-9
MV = 1e-3
PERIOD = 20 * NS
FIRST_EDGE = 5.05 * NS
SIGMA_PER_FWHM = 1 / (2 * math.sqrt(2 * math.log(2)))


# RECORD SYNTHESIS

def gaussian(t, height, fwhm, centre):
    return height * np.exp(-0.5 * ((t - centre) / (fwhm * SIGMA_PER_FWHM)) ** 2)


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def time_grid(stop, fine_edges, fine_span=2.6 * NS, points=(), seed=2):
    """Coarse uneven steps, fine ones after the chosen trigger edges, and every trigger corner."""
    generator = np.random.default_rng(seed)
    coarse = np.cumsum(generator.uniform(50 * PS, 150 * PS, int(stop / (50 * PS)) + 10))
    parts = [[0.0, stop], coarse, points]
    for edge in fine_edges:
        steps = np.cumsum(generator.uniform(2 * PS, 5 * PS, int(fine_span / (2 * PS))))
        parts.append(edge - 0.2 * NS + steps[steps < fine_span])
    parts.append([FIRST_EDGE - 50 * PS + PERIOD * k + offset
                  for k in range(int(stop / PERIOD) + 1) for offset in (0, 100 * PS, 10 * NS, 10.1 * NS)])
    t = np.unique(np.concatenate(parts))
    return t[(t >= 0) & (t <= stop)]


def trigger(t):
    start = FIRST_EDGE - 50 * PS
    phase = np.where(t >= start, (t - start) % PERIOD, -1.0)
    rise = np.clip(phase / (100 * PS), 0, 1)
    fall = np.clip((phase - 10 * NS) / (100 * PS), 0, 1)
    return VDD * np.where(phase < 0, 0.0, rise - fall)


def bit_levels(t, codes, bit):
    """Codes of the impulses, changed on the falling edge before each."""
    index = np.clip(np.floor((t - FIRST_EDGE + 10 * NS) / PERIOD).astype(int), 0, len(codes) - 1)
    return VDD * ((np.asarray(codes)[index] >> bit) & 1).astype(float)


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ")


def impulse_out(t, impulses, lobe_mv=0.0, recharge_mv=0.0):
    """Sum of impulses (edge, peak in V, delay, width), each with its lobe and recharge."""
    out = np.zeros_like(t)
    for edge, peak, delay, width in impulses:
        centre = edge + delay
        out += gaussian(t, peak, width, centre)
        out -= gaussian(t, lobe_mv * MV, 400 * PS, centre + 600 * PS)
        out -= gaussian(t, recharge_mv * MV, 1.5 * NS, edge + 11 * NS)
    return out


def start_script(bench, folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_CORNER="tt")
    return subprocess.Popen([sys.executable, f"measure/{bench}.py"], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish_script(process):
    stdout, stderr = process.communicate(timeout=60)
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return process.returncode, stderr, figures


def run_script(bench, folder, vdd="1.8"):
    return finish_script(start_script(bench, folder, vdd))


def succeeded(run):
    assert run.code == 0, run.stderr
    assert run.stderr == ""
    return run.figures


def failed(run, message):
    assert run.code != 0
    assert message in run.stderr
    return run.figures


# IMPULSE BENCH

DRIFT_RUN = 32
SCHEDULE = [(16, DRIFT_RUN), (0, 2), (16, 4), (31, 2), (15, 4), (16, 2), (8, 4)]


def peak_of(code):
    return (100 + 2.5 * code) * MV


def source_level(t, edges, dips_mv):
    """S at 0.5 V, dipping after each trigger fall by the given depth, recovering before the next rise."""
    s = np.full_like(t, 0.5)
    for edge, dip in zip(edges, dips_mv):
        s -= gaussian(t, dip * MV, 2 * NS, edge + 14 * NS)
    return s


def impulse_record(folder, first_offsets_mv, drift_mv=0.0, recharge_mv=(), dips_mv=()):
    """Impulse bench record: a run at code 16 that creeps by drift_mv over 30 periods, then code steps,
    each settling from the given offset at R1 to none at R4."""
    codes, peaks = [], []
    for (code, count), offset in zip(SCHEDULE, [0] + list(first_offsets_mv)):
        for index in range(count):
            codes.append(code)
            peaks.append(peak_of(code) + offset * MV * [1, 0.5, 0.25, 0, 0][min(index, 4)])
    peaks[0] -= 5 * MV
    for index in range(1, DRIFT_RUN):
        peaks[index] += drift_mv * MV * (index - 1) / (DRIFT_RUN - 2)
    edges = [edge_time(index) for index in range(len(codes))]
    stop = edges[-1] + 15 * NS
    t = time_grid(stop, edges, points=[edge + 280 * PS for edge in edges])
    out = np.zeros_like(t)
    recharge = list(recharge_mv) + [12.0] * len(edges)
    for edge, peak, swing in zip(edges, peaks, recharge):
        out += impulse_out(t, [(edge, peak, 280 * PS, 300 * PS)], lobe_mv=15, recharge_mv=swing)
    columns = {"time": t, "trig": trigger(t), "out": out,
               "s": source_level(t, edges, list(dips_mv) + [10.0] * len(edges))}
    for bit in range(4, -1, -1):
        columns[f"b{bit}"] = bit_levels(t, codes, bit)
    write_record(folder / "impulse.txt", columns)


def no_step_record(folder):
    t = time_grid(100 * NS, [])
    columns = {"time": t, "trig": trigger(t), "out": np.zeros_like(t), "s": np.full_like(t, 0.5)}
    for bit in range(4, -1, -1):
        columns[f"b{bit}"] = bit_levels(t, [16] * 5, bit)
    write_record(folder / "impulse.txt", columns)


def expected_lobe(peak, width, lobe_mv):
    dense = np.linspace(0, 2 * NS, 400001)
    values = gaussian(dense, peak, width, 0) - gaussian(dense, lobe_mv * MV, 400 * PS, 600 * PS)
    return np.max(np.abs(values[np.argmax(values < 0):])) / peak


@pytest.mark.parametrize("name, steps", [
    ("impulse_worst_first", {"step_0_16_pct": 20, "step_31_15_pct": 10, "step_16_8_pct": 5}),
    ("impulse_worst_last", {"step_0_16_pct": 5, "step_31_15_pct": 10, "step_16_8_pct": 20}),
])
def test_impulse_bench(runs, name, steps):
    figures = succeeded(runs[name])
    assert figures["peak_mv"] == pytest.approx(peak_of(16) / MV, rel=0.005)
    assert figures["width_ps"] == pytest.approx(300, rel=0.01)
    assert figures["delay_ps"] == pytest.approx(280, abs=0.1)
    assert figures["lobe_pct"] == pytest.approx(100 * expected_lobe(peak_of(16), 300 * PS, 15), rel=0.02)
    assert figures["lsb_mv"] == pytest.approx(2.5, rel=0.01)
    assert {name: value for name, value in figures.items() if name.startswith("step_")} \
        == pytest.approx(dict(steps, step_error_pct=20), abs=0.5)


@pytest.mark.parametrize("name, drift_mv", [("impulse_worst_first", 0.5), ("impulse_worst_last", -0.75)])
def test_impulse_drift(runs, name, drift_mv):
    figures = succeeded(runs[name])
    assert figures["drift_mv"] == pytest.approx(drift_mv, abs=0.02)
    assert figures["drift_pct"] == pytest.approx(abs(drift_mv) / 2.5 * 100, abs=1)


@pytest.mark.parametrize("name, worst_mv, peak_mv", [
    ("impulse_worst_first", 21, 140 + 0.5 * 2 / 30), ("impulse_worst_last", 18, 140 - 0.75 * 29 / 30)])
def test_impulse_recharge_and_dip(runs, name, worst_mv, peak_mv):
    figures = succeeded(runs[name])
    assert figures["recharge_mv"] == pytest.approx(worst_mv, rel=0.01)
    assert figures["recharge_pct"] == pytest.approx(100 * figures["recharge_mv"] / peak_mv, rel=0.001)
    assert figures["s_dip_mv"] == pytest.approx(35, rel=0.01)


def test_impulse_bench_needs_a_judged_step(runs):
    assert failed(runs["impulse_no_step"], "no code step") == {}


def test_impulse_bench_needs_a_long_run(tmp_path):
    impulse_record(tmp_path, [0, 0.5, 3.0, -0.25, 3.0, 0.125])
    path = tmp_path / "impulse.txt"
    lines = path.read_text().splitlines()
    cut = edge_time(DRIFT_RUN - 2) + 12 * NS
    kept = [line for line in lines[1:] if float(line.split()[0]) < 2 * NS or float(line.split()[0]) > cut]
    path.write_text("\n".join([lines[0]] + kept) + "\n")
    code, stderr, figures = run_script("impulse", tmp_path)
    assert code != 0
    assert "no run of 32 impulses" in stderr
    assert "step_error_pct" in figures and "drift_pct" not in figures


# CODES BENCH

def codes_record(folder, sequence, delays_ps, lead_in=2):
    codes = [sequence[0]] * lead_in + list(sequence)
    edges = [edge_time(index) for index in range(len(codes))]
    impulses = []
    for index, (edge, code) in enumerate(zip(edges, codes)):
        delay = 500 * PS if index < lead_in else delays_ps[code] * PS
        impulses.append((edge, peak_of(code) * (0.5 if index < lead_in else 1), delay, 300 * PS))
    t = time_grid(edges[-1] + 10 * NS, edges, fine_span=1.2 * NS,
                  points=[edge + delay for edge, _, delay, _ in impulses])
    columns = {"time": t, "trig": trigger(t), "out": impulse_out(t, impulses)}
    for bit in range(4, -1, -1):
        columns[f"b{bit}"] = bit_levels(t, codes, bit)
    write_record(folder / "codes.txt", columns)


DELAYS = [300 + 0.25 * code for code in range(32)]
DELAYS[9] = 311.0
DELAYS[22] = 296.5


@pytest.mark.parametrize("name", ["codes_rising", "codes_falling"])
def test_codes_bench(runs, name):
    figures = succeeded(runs[name])
    assert figures["delay_spread_ps"] == pytest.approx(311.0 - 296.5, abs=0.1)
    for code in (0, 16, 31):
        assert figures[f"delay_code{code}_ps"] == pytest.approx(DELAYS[code], abs=0.1)
        assert figures[f"peak_code{code}_mv"] == pytest.approx(peak_of(code) / MV, rel=0.005)

    with open(runs[name].folder / "codes_table.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(range(32))
    assert float(rows[9]["delay_ps"]) == pytest.approx(311.0, abs=0.1)
    assert float(rows[5]["peak_mv"]) == pytest.approx(peak_of(5) / MV, rel=0.005)
    assert float(rows[5]["width_ps"]) == pytest.approx(300, rel=0.01)


def test_codes_bench_needs_every_code(runs):
    failed(runs["codes_missing"], "no impulse at code 7")
    assert not (runs["codes_missing"].folder / "codes_table.csv").exists()


# SYSTEM BENCH

RELEASE = 12.05 * NS
DONE = RELEASE + 27.3 * PERIOD
FINAL_CODE = 19


def system_record(folder, shifts_mv, calibrated=True, settled=True, settles_mv=(0.05, -0.15, 0.1, 0.0, 0.02)):
    count = 36
    edges = [edge_time(index) for index in range(count)]
    stop = edges[-1] + 1 * NS
    after = [edge for edge in edges if edge > DONE]
    t = time_grid(stop, after, points=[edge + 280 * PS for edge in after] + [after[6] + 290 * PS])

    # impulses after DONE only, two of them small, then five that settle on 152 mV (or still climb by
    # 2 mV), and the last one cut off by the end of the record
    peaks = [50, 80, 151.2, 151.5, 151.7, 151.9] if settled else [50, 80, 150, 150.5, 151, 151.5]
    impulses = [(edge, peak * MV, 280 * PS, 300 * PS) for edge, peak in zip(after, peaks)]
    impulses.append((after[7], 40 * MV, 280 * PS, 300 * PS))
    out = impulse_out(t, impulses)
    out += impulse_out(t, [(after[6], 152 * MV, 290 * PS, 320 * PS)], lobe_mv=20)

    rst_n = VDD * np.clip((t - RELEASE + 50 * PS) / (100 * PS), 0, 1)
    done = VDD * np.clip((t - DONE + 50 * PS) / (100 * PS), 0, 1) * calibrated

    ivdd = np.where(t < after[0], 10e-3, 6e-3) + np.where(t > after[-1] + 0.1 * NS, 40e-3, 0)
    for edge in after:
        ivdd += np.interp(t, [edge + 0.1 * NS, edge + 0.6 * NS, edge + 1.1 * NS], [0, 2e-3, 0])

    # strobes after the fall that ends each bit, the comparator's clock 0.2 ns later, VDET - VREP moving
    # inside each fourth window (settles) and around the clock (shifts)
    falls = [edge + 10 * NS for edge in edges[6:30:5]]
    strobe = np.zeros_like(t)
    clock = np.zeros_like(t)
    difference = np.zeros_like(t)
    for fall, shift, settle in zip(falls, shifts_mv, settles_mv):
        strobe += VDD * np.clip((t - fall - 0.3 * NS) / (100 * PS), 0, 1)
        strobe -= VDD * np.clip((t - fall - 10 * NS) / (100 * PS), 0, 1)
        clock += VDD * np.clip((t - fall - 0.5 * NS) / (100 * PS), 0, 1)
        clock -= VDD * np.clip((t - fall - 10.2 * NS) / (100 * PS), 0, 1)
        difference += 5 * MV * np.clip((t - fall + 13 * NS) / (50 * PS), 0, 1)
        difference += settle * MV * np.clip((t - fall + 9.6 * NS) / (50 * PS), 0, 1)
        difference += 0.5 * shift * MV * np.clip((t - fall + 0.5 * NS) / (50 * PS), 0, 1)
        difference += 0.5 * shift * MV * np.clip((t - fall - 1.1 * NS) / (50 * PS), 0, 1)
        difference += 7 * MV * np.clip((t - fall - 2.5 * NS) / (50 * PS), 0, 1)
    common = 0.8 + 0.05 * np.sin(t / (60 * NS))

    search = [0] * 2 + [16] * 5 + [24] * 5 + [20] * 5 + [18] * 5 + [19] * 5 + [FINAL_CODE] * 9
    columns = {"time": t, "trig": trigger(t), "out": out, "rst_n": rst_n, "done": done,
               "strobe": strobe, "clock": clock, "vdet": common + difference, "vrep": common, "ivdd": ivdd}
    for bit in range(4, -1, -1):
        columns[f"code{bit}"] = bit_levels(t, search, bit)
    write_record(folder / "system.txt", columns)


@pytest.mark.parametrize("name", ["system_worst_first", "system_worst_last"])
def test_system_bench(runs, name):
    figures = succeeded(runs[name])
    assert figures["calibration_periods"] == 28
    assert figures["final_code"] == FINAL_CODE
    assert figures["missed_impulses"] == 1
    assert figures["peak_mv"] == pytest.approx(152, rel=0.005)
    assert figures["peak_spread_mv"] == pytest.approx(0.8, abs=0.05)
    assert figures["width_ps"] == pytest.approx(320, rel=0.01)
    assert figures["delay_ps"] == pytest.approx(290, abs=0.1)
    assert figures["lobe_pct"] == pytest.approx(100 * expected_lobe(152 * MV, 320 * PS, 20), rel=0.02)
    assert figures["supply_ma"] == pytest.approx(6 + 0.5 * 2 * 1 * NS / PERIOD, rel=1e-3)
    assert figures["hold_shift_mv"] == pytest.approx(0.45, abs=0.002)
    assert figures["hold_shift_count"] == 5
    assert figures["difference_settle_mv"] == pytest.approx(0.15, abs=0.002)


def test_system_bench_peak_still_moving(runs):
    figures = failed(runs["system_unsettled"], "peak still moving")
    assert "peak_mv" not in figures
    assert figures["width_ps"] == pytest.approx(320, rel=0.01)


def test_system_bench_without_done(runs):
    figures = failed(runs["system_no_done"], "DONE never rises")
    assert "calibration_periods" not in figures and "missed_impulses" not in figures
    assert figures["hold_shift_count"] == 5


# WHOLE RECORDS
# Every record is built and its script started before any result is read, so the runs overlap.

def impulse_steps(offsets, drift_mv, recharge_mv, dips_mv):
    return lambda folder: impulse_record(folder, offsets, drift_mv, recharge_mv, dips_mv)


def codes_sequence(sequence):
    return lambda folder: codes_record(folder, sequence, DELAYS)


def system_shifts(shifts, calibrated=True, settled=True):
    return lambda folder: system_record(folder, shifts, calibrated=calibrated, settled=settled)


RECORDS = {
    "impulse_worst_first": ("impulse", impulse_steps([0, 0.5, 3.0, -0.25, 3.0, 0.125], 0.5,
                                                     [30, 12, 12, 21, 16], [50, 20, 35, 12])),
    "impulse_worst_last": ("impulse", impulse_steps([0, 0.125, -3.0, -0.25, -3.0, -0.5], -0.75,
                                                    [30] + [12] * 29 + [18], [50] + [10] * 28 + [20, 35])),
    "impulse_no_step": ("impulse", no_step_record),
    "codes_rising": ("codes", codes_sequence(list(range(32)))),
    "codes_falling": ("codes", codes_sequence(list(range(31, -1, -1)))),
    "codes_missing": ("codes", codes_sequence([code for code in range(32) if code != 7])),
    "system_worst_first": ("system", system_shifts([-0.45, 0.2, 0.1, 0.3, 0.05])),
    "system_worst_last": ("system", system_shifts([0.2, 0.1, 0.3, 0.05, 0.45])),
    "system_no_done": ("system", system_shifts([0.1] * 5, calibrated=False)),
    "system_unsettled": ("system", system_shifts([0.1] * 5, settled=False)),
}


@dataclass
class Run:
    folder: pathlib.Path
    code: int
    stderr: str
    figures: dict


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    started = {}
    for name, (bench, build) in RECORDS.items():
        folder = tmp_path_factory.mktemp(name)
        build(folder)
        started[name] = (folder, start_script(bench, folder))
    return {name: Run(folder, *finish_script(process)) for name, (folder, process) in started.items()}


# BROKEN RECORDS

def small_record(folder, bench):
    columns = {
        "impulse": ["trig", "out", "s", "b4", "b3", "b2", "b1", "b0"],
        "codes": ["trig", "out", "b4", "b3", "b2", "b1", "b0"],
        "system": ["trig", "out", "rst_n", "done", "strobe", "clock", "vdet", "vrep", "ivdd",
                   "code4", "code3", "code2", "code1", "code0"],
    }[bench]
    t = time_grid(60 * NS, [])
    record = {"time": t, "trig": trigger(t)}
    for name in columns[1:]:
        record[name] = np.zeros_like(t)
    write_record(folder / f"{bench}.txt", record)
    return folder / f"{bench}.txt"


def break_line(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def rename_out(lines):
    lines[0] = lines[0].replace(" out ", " cut ")


def garble(lines):
    lines[40] = lines[40][:30] + "Error: timestep too small"


def put_nan(lines):
    values = lines[40].split()
    values[1] = "nan"
    lines[40] = " " + "  ".join(values)


def keep_header(lines):
    del lines[1:]


def empty(lines):
    lines.clear()


@pytest.mark.parametrize("change, message", [
    (None, "no such file"),
    (rename_out, "no column out"),
    (garble, "garbled"),
    (put_nan, "NaN"),
    (keep_header, "no data rows"),
    (empty, "empty file"),
])
def test_broken_record_fails(tmp_path, change, message):
    processes = {}
    for bench in ["impulse", "codes", "system"]:
        folder = tmp_path / bench
        folder.mkdir()
        if change is not None:
            break_line(small_record(folder, bench), change)
        processes[bench] = start_script(bench, folder)
    for bench, process in processes.items():
        code, stderr, figures = finish_script(process)
        assert code != 0, bench
        assert message in stderr, bench
        assert figures == {}, bench


def test_flat_output_has_no_peak(tmp_path):
    codes = [code for code, count in SCHEDULE for _ in range(count)]
    t = time_grid(edge_time(len(codes)), [])
    columns = {"time": t, "trig": trigger(t), "out": np.full_like(t, -1 * MV), "s": np.full_like(t, 0.5)}
    for bit in range(4, -1, -1):
        columns[f"b{bit}"] = bit_levels(t, codes, bit)
    write_record(tmp_path / "impulse.txt", columns)
    code, stderr, figures = run_script("impulse", tmp_path)
    assert code != 0
    assert "no positive peak" in stderr
    assert figures == {}


def test_supply_level_is_needed(tmp_path):
    small_record(tmp_path, "impulse")
    code, stderr, figures = run_script("impulse", tmp_path, vdd="")
    assert code != 0
    assert "SIGNOFF_VDD" in stderr
    assert figures == {}


def test_script_runs_from_another_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "impulse.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "impulse.txt: no such file" in result.stderr
