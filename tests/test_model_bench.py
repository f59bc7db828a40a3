import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model, model_yield  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

VDD = 1.8
NS = 1e-9
PS = 1e-12
MA = 1e-3
DAC_LOG = """Circuit: dac
fixed_ma = 2.0
bit0_ma = 0.125
bit1_ma = 0.25
bit2_ma = 0.5
bit3_ma = 1.0
bit4_ma = 2.0
full_scale_ma = 5.875
"""
icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


# DECKS AND LOGS

def test_deck_gets_header_and_netlist_after_its_title():
    deck = model.compose_deck("title line\n.include $ROOT/benches/conditions.inc\n.end\n",
                              "/run/header.spice", "/run/cells.spice", root="/project")
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/benches/conditions.inc" in lines


def test_deck_without_title_fails():
    with pytest.raises(MeasureError):
        model.compose_deck("", "h", "n")


def test_figures_read_from_log():
    figures = model.figures_from_log(DAC_LOG + "bit0_ma = 0.13\n", ["fixed_ma", "bit0_ma"])
    assert figures == {"fixed_ma": 2.0, "bit0_ma": 0.13}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no figure"):
        model.figures_from_log("fixed_ma = 2.0\n", ["fixed_ma", "bit0_ma"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model.figures_from_log("fixed_ma = 2.0x\n", ["fixed_ma"])


def test_ngspice_error_fails_the_log():
    with pytest.raises(MeasureError, match="ngspice reported"):
        model.figures_from_log("Error: measure  done  when(WHEN) : out of interval\n" + DAC_LOG, ["fixed_ma"])


# MODEL PARAMETERS

def dac_figures(**changes):
    figures = model.figures_from_log(DAC_LOG, model.FIGURES["dac"])
    figures.update(changes)
    return figures


def test_dac_currents_in_amperes():
    fixed, bits = model.dac_parameters(dac_figures())
    assert fixed == pytest.approx(2 * MA)
    assert bits == pytest.approx([0.125 * MA, 0.25 * MA, 0.5 * MA, 1 * MA, 2 * MA])
    assert model.current_at(16, fixed, bits) == pytest.approx(4 * MA)
    assert model.current_at(5, fixed, bits) == pytest.approx(2.625 * MA)


def test_dac_bits_that_miss_full_scale_fail():
    with pytest.raises(MeasureError, match="add up"):
        model.dac_parameters(dac_figures(full_scale_ma=5.0))


def test_negative_bit_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        model.dac_parameters(dac_figures(bit2_ma=-0.5, full_scale_ma=4.875))


def test_gain_fit_recovers_a_known_line():
    currents = np.array([2.0, 3.0, 4.0, 5.0, 5.875]) * MA
    peaks = currents * (40.0 - 1000.0 * (currents - 4 * MA))
    gain_mid, slope = model.fit_gain(currents, peaks, 4 * MA)
    assert gain_mid == pytest.approx(40.0)
    assert slope == pytest.approx(-1000.0)


def test_gain_fit_needs_two_currents():
    with pytest.raises(MeasureError):
        model.fit_gain([4 * MA, 4 * MA], [0.15, 0.15], 4 * MA)


# TRANSISTOR RECORD

def codes_record(path, peaks):
    """Codes 0 for two impulses, then one code a period, changed at the falling edges; Gaussian impulses."""
    period, first = 20 * NS, 5.05 * NS
    edge_codes = [0, 0] + list(range(1, 32))
    time = np.arange(0, first + (len(edge_codes) - 1) * period + 5 * NS, 5 * PS)
    phase = (time - first) % period
    trig = VDD * ((phase < 10 * NS) & (time >= first))
    index = np.clip(np.floor((time - first + 10 * NS) / period).astype(int), 0, len(edge_codes) - 1)
    codes = np.array(edge_codes)[index]
    out = np.zeros_like(time)
    for number, code in enumerate(edge_codes):
        centre = first + number * period + 340 * PS
        out += peaks[code] * np.exp(-0.5 * ((time - centre) / (100 * PS)) ** 2)
    columns = {"time": time, "trig": trig, "out": out}
    for bit in range(5):
        columns[f"b{bit}"] = VDD * ((codes >> bit) & 1)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def test_transistor_peaks_by_code(tmp_path):
    expected = {code: 0.080 + 0.0043 * code for code in range(32)}
    codes_record(tmp_path / "codes.txt", expected)
    peaks, delays = model.transistor_codes(str(tmp_path), VDD)
    for code in (0, 1, 16, 31):
        assert peaks[code] == pytest.approx(expected[code], rel=2e-3)
        assert delays[code] == pytest.approx(340 * PS, abs=10 * PS)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.transistor_codes(str(tmp_path), VDD)


# MODEL AGAINST TRANSISTORS

def model_log(peaks, trip=0.15, decisions=None):
    lines = [f"trip_v = {trip:.9e}"]
    for code, peak in peaks.items():
        decision = int(peak > trip) if decisions is None else decisions[code]
        lines.append(f"code {code} peak {peak:.9e} function {peak:.9e} delay 0.345000 cmp {decision}")
    return "\n".join(lines) + "\n"


def test_model_log_gives_every_code():
    peaks = {code: 0.08 + 0.0043 * code for code in range(32)}
    assert model.model_codes(model_log(peaks)) == pytest.approx(peaks)


def test_model_log_with_a_code_missing_fails():
    peaks = {code: 0.08 + 0.0043 * code for code in range(31)}
    with pytest.raises(MeasureError, match="code 31"):
        model.model_codes(model_log(peaks))


def test_model_decision_against_its_own_trip_level_fails():
    peaks = {code: 0.08 + 0.0043 * code for code in range(32)}
    decisions = {code: 0 for code in range(32)}
    with pytest.raises(MeasureError, match="decision"):
        model.model_codes(model_log(peaks, decisions=decisions))


def test_worst_error_in_both_orders():
    transistors = {0: 0.100, 1: 0.200}
    assert model.worst_error({0: 0.105, 1: 0.202}, transistors) == pytest.approx((5.0, 0))
    assert model.worst_error({0: 0.101, 1: 0.190}, transistors) == pytest.approx((5.0, 1))


def test_worst_error_counts_a_low_model_as_a_high_one():
    assert model.worst_error({0: 0.09}, {0: 0.10})[0] == pytest.approx(10.0)


def test_worst_error_needs_the_same_codes():
    with pytest.raises(MeasureError):
        model.worst_error({0: 0.1}, {0: 0.1, 1: 0.2})


def test_worst_error_with_a_zero_transistor_peak_fails():
    with pytest.raises(MeasureError):
        model.worst_error({0: 0.1}, {0: 0.0})


@icarus
def test_model_peaks_follow_the_parameters(tmp_path):
    values = {"FIXED_CURRENT": 2 * MA, "BIT0_CURRENT": 0.125 * MA, "BIT1_CURRENT": 0.25 * MA,
              "BIT2_CURRENT": 0.5 * MA, "BIT3_CURRENT": 1 * MA, "BIT4_CURRENT": 2 * MA,
              "MID_CURRENT": 4 * MA, "GAIN_MID": 37.5, "GAIN_SLOPE": -1000.0, "DELAY": 0.3,
              "DETECTOR_TRIP": 0.15, "DETECTOR_GAIN": 0.7, "COMPARATOR_OFFSET": 0.0014}
    model.write_parameters(str(tmp_path / model.PARAMETER_FILE), values, "test")
    peaks = model.run_model(str(tmp_path))
    assert peaks[16] == pytest.approx(0.150)
    assert peaks[0] == pytest.approx(2 * MA * (37.5 + 2.0))
    assert peaks[31] == pytest.approx(5.875 * MA * (37.5 - 1.875))


# YIELD

def yield_log(peaks, codes=None, expected=None):
    lines = []
    for draw, peak in enumerate(peaks):
        code = 16 if codes is None else codes[draw]
        wanted = code if expected is None else expected[draw]
        lines.append(f"draw {draw} code {code} expected {wanted} clip 0 done 1 periods 28 "
                     f"peak {peak * 1e-3:.9e} trip 1.5e-01")
    return "\n".join(lines) + "\n"


def test_yield_distribution_of_known_draws():
    peaks, failures = model_yield.draws_from_log(yield_log([140.0, 150.0, 160.0]), 3)
    result = model_yield.distribution(peaks)
    assert failures == 0
    assert result["mean"] == pytest.approx(150.0)
    assert result["sigma"] == pytest.approx(10.0)
    assert (result["min"], result["max"]) == pytest.approx((140.0, 160.0))
    assert (result["low_3sigma"], result["high_3sigma"]) == pytest.approx((120.0, 180.0))
    assert result["inside_pct"] == pytest.approx(100.0)


def test_yield_share_counts_both_limits():
    result = model_yield.distribution([120.0, 150.0, 180.0, 127.5])
    assert result["inside_pct"] == pytest.approx(50.0)
    result = model_yield.distribution([180.0, 150.0, 120.0, 172.5])
    assert result["inside_pct"] == pytest.approx(50.0)


def test_yield_counts_a_search_that_missed_its_code():
    _, failures = model_yield.draws_from_log(yield_log([150.0, 146.0], codes=[16, 15], expected=[16, 16]), 2)
    assert failures == 1


def test_yield_with_draws_missing_fails():
    with pytest.raises(MeasureError, match="draws"):
        model_yield.draws_from_log(yield_log([150.0, 146.0]), 3)


def test_yield_with_garbled_peak_fails():
    with pytest.raises(MeasureError):
        model_yield.draws_from_log(yield_log([150.0]).replace("peak 1", "peak x1"), 1)


def test_yield_without_parameters_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model_parameters"):
        model_yield.run_corner("tt", str(tmp_path), 10, 1)


def test_yield_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="no mismatch sigmas"):
        model_yield.run_corner("slow_only", str(tmp_path), 10, 1)


def test_model_bench_without_its_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure/model.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "peak_error_pct" not in result.stdout
