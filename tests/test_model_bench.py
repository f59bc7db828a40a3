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
level_high_v = 0.55
fixed_high_ma = 2.0
bit0_high_ma = 0.125
bit1_high_ma = 0.25
bit2_high_ma = 0.5
bit3_high_ma = 1.0
bit4_high_ma = 2.0
full_scale_high_ma = 5.875
level_low_v = 0.25
fixed_low_ma = 1.97
bit0_low_ma = 0.123
bit1_low_ma = 0.246
bit2_low_ma = 0.492
bit3_low_ma = 0.985
bit4_low_ma = 1.97
full_scale_low_ma = 5.786
"""
LADDER_LOG = """Circuit: ladder
current_low_ma = 1.8
peak_low_mv = 72.9
delay_low_ps = 352.5
s_low_mv = 780.0
current_mid_ma = 3.9
peak_mid_mv = 152.1
delay_mid_ps = 345.8
s_mid_mv = 560.0
current_high_ma = 6.0
peak_high_mv = 225.0
delay_high_ps = 341.0
s_high_mv = 330.0
"""
DETECTOR_LOG = "trip_mv = 149.2\ndetector_gain = 0.698\npeak_low_mv = 147.0\n"
OFFSET_LOG = "hold_level_v = 0.83\noffset_mv = -1.2\ndecision_ns = 2.1\n"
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
    figures = model.figures_from_log(DAC_LOG + "bit0_high_ma = 0.13\n", ["fixed_high_ma", "bit0_high_ma"])
    assert figures == {"fixed_high_ma": 2.0, "bit0_high_ma": 0.13}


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


def ladder_figures(**changes):
    figures = model.figures_from_log(LADDER_LOG, model.FIGURES["ladder"])
    figures.update(changes)
    return figures


def test_dac_currents_and_conductances_in_si_units():
    level, currents, conductances = model.dac_parameters(dac_figures())
    assert level == pytest.approx(0.55)
    assert currents == pytest.approx([2 * MA, 0.125 * MA, 0.25 * MA, 0.5 * MA, 1 * MA, 2 * MA])
    assert conductances[0] == pytest.approx(0.03 * MA / 0.3)
    assert conductances[5] == pytest.approx(0.03 * MA / 0.3)
    assert conductances[1] == pytest.approx(0.002 * MA / 0.3)


def test_dac_bits_that_miss_full_scale_fail():
    with pytest.raises(MeasureError, match="add up"):
        model.dac_parameters(dac_figures(full_scale_low_ma=5.0))


def test_negative_bit_current_fails():
    with pytest.raises(MeasureError, match="not positive"):
        model.dac_parameters(dac_figures(bit2_high_ma=-0.5, full_scale_high_ma=4.875))


def test_dac_levels_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="levels"):
        model.dac_parameters(dac_figures(level_low_v=0.6))


def test_dac_current_that_falls_with_s_fails():
    with pytest.raises(MeasureError, match="falls"):
        model.dac_parameters(dac_figures(fixed_low_ma=2.1, full_scale_low_ma=5.916))


def test_ladder_gains_are_peak_over_current():
    currents, levels, gains, delays = model.ladder_parameters(ladder_figures())
    assert currents == pytest.approx([1.8 * MA, 3.9 * MA, 6.0 * MA])
    assert levels == pytest.approx([0.78, 0.56, 0.33])
    assert gains == pytest.approx([72.9 / 1.8, 152.1 / 3.9, 225.0 / 6.0])
    assert delays == pytest.approx([0.3525, 0.3458, 0.341])


def test_ladder_currents_out_of_order_fail():
    with pytest.raises(MeasureError, match="rising"):
        model.ladder_parameters(ladder_figures(current_mid_ma=7.0))


def test_ladder_delay_outside_the_peak_window_fails():
    with pytest.raises(MeasureError, match="delay"):
        model.ladder_parameters(ladder_figures(delay_high_ps=2500.0))


# KNOWN ANSWER
# Every parameter from logs with known figures, in the units that rtl/cupit_model.sv takes

def test_parameters_from_known_logs():
    values = model.parameters(dac_figures(), ladder_figures(),
                              model.figures_from_log(DETECTOR_LOG, model.FIGURES["detector"]),
                              model.figures_from_log(OFFSET_LOG, model.FIGURES["offset"]))
    expected = {
        "DAC_LEVEL": 0.55,
        "FIXED_CURRENT": 2.0e-3, "BIT0_CURRENT": 0.125e-3, "BIT1_CURRENT": 0.25e-3, "BIT2_CURRENT": 0.5e-3,
        "BIT3_CURRENT": 1.0e-3, "BIT4_CURRENT": 2.0e-3,
        "FIXED_CONDUCTANCE": 0.1e-3, "BIT0_CONDUCTANCE": 0.002e-3 / 0.3, "BIT1_CONDUCTANCE": 0.004e-3 / 0.3,
        "BIT2_CONDUCTANCE": 0.008e-3 / 0.3, "BIT3_CONDUCTANCE": 0.015e-3 / 0.3, "BIT4_CONDUCTANCE": 0.1e-3,
        "LADDER_CURRENT_LOW": 1.8e-3, "LADDER_CURRENT_MID": 3.9e-3, "LADDER_CURRENT_HIGH": 6.0e-3,
        "S_LEVEL_LOW": 0.78, "S_LEVEL_MID": 0.56, "S_LEVEL_HIGH": 0.33,
        "GAIN_LOW": 40.5, "GAIN_MID": 39.0, "GAIN_HIGH": 37.5,
        "DELAY": 0.3458,
        "DETECTOR_TRIP": 0.1492,
        "DETECTOR_GAIN": 0.698,
        "COMPARATOR_OFFSET": -0.0012,
    }
    assert set(values) == set(expected)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-9), name


def test_parameters_with_a_negative_detector_gain_fail():
    with pytest.raises(MeasureError, match="gain"):
        model.parameters(dac_figures(), ladder_figures(), {"trip_mv": 149.2, "detector_gain": -0.7},
                         {"offset_mv": -1.2})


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
        lines.append(f"code {code} peak {peak:.9e} function {peak:.9e} current {0.002 + 0.000125 * code:.9e} "
                     f"delay 0.345000 cmp {decision}")
    return "\n".join(lines) + "\n"


def test_model_log_gives_every_code():
    peaks = {code: 0.08 + 0.0043 * code for code in range(32)}
    model_peaks, currents, trip = model.model_codes(model_log(peaks))
    assert model_peaks == pytest.approx(peaks)
    assert currents[31] == pytest.approx(0.002 + 0.000125 * 31)
    assert trip == pytest.approx(0.15)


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


def test_search_code_is_the_largest_below_the_trip_level():
    peaks = {code: 0.08 + 0.0043 * code for code in range(32)}
    assert model.search_code(peaks, 0.15) == 16
    assert model.search_code(peaks, 0.05) == 0
    assert model.search_code(peaks, 0.5) == 31


def test_search_result_from_one_draw():
    log = yield_log([146.8], codes=[15], expected=[15])
    assert model.search_result(log) == (15, pytest.approx(0.1468))


def test_search_without_done_fails():
    log = yield_log([146.8]).replace("done 1", "done 0")
    with pytest.raises(MeasureError, match="DONE"):
        model.search_result(log)


def test_search_log_with_two_draws_fails():
    with pytest.raises(MeasureError, match="2 searches"):
        model.search_result(yield_log([146.8, 150.1]))


# MODEL IN ICARUS

MODEL_VALUES = {
    "DAC_LEVEL": 0.55,
    "FIXED_CURRENT": 2 * MA, "BIT0_CURRENT": 0.125 * MA, "BIT1_CURRENT": 0.25 * MA, "BIT2_CURRENT": 0.5 * MA,
    "BIT3_CURRENT": 1 * MA, "BIT4_CURRENT": 2 * MA,
    "FIXED_CONDUCTANCE": 0.0, "BIT0_CONDUCTANCE": 0.0, "BIT1_CONDUCTANCE": 0.0, "BIT2_CONDUCTANCE": 0.0,
    "BIT3_CONDUCTANCE": 0.0, "BIT4_CONDUCTANCE": 0.0,
    "LADDER_CURRENT_LOW": 1.8 * MA, "LADDER_CURRENT_MID": 3.9 * MA, "LADDER_CURRENT_HIGH": 6.0 * MA,
    "S_LEVEL_LOW": 0.55, "S_LEVEL_MID": 0.55, "S_LEVEL_HIGH": 0.55,
    "GAIN_LOW": 37.5, "GAIN_MID": 37.5, "GAIN_HIGH": 37.5, "DELAY": 0.3,
    "DETECTOR_TRIP": 0.15, "DETECTOR_GAIN": 0.7, "COMPARATOR_OFFSET": 0.0014,
}


def model_run(folder, **changes):
    values = dict(MODEL_VALUES, **changes)
    model.write_parameters(str(folder / model.PARAMETER_FILE), values, "test")
    return model.run_model(str(folder))


@icarus
def test_model_peaks_follow_the_parameters(tmp_path):
    peaks, currents, trip = model_run(tmp_path)
    assert peaks[16] == pytest.approx(0.150)
    assert peaks[0] == pytest.approx(2 * MA * 37.5)
    assert currents[31] == pytest.approx(5.875 * MA)
    assert trip == pytest.approx(0.15 + 0.0014 / 0.7)


@icarus
def test_model_gain_is_a_parabola_through_the_three_levels(tmp_path):
    peaks, _, _ = model_run(tmp_path, GAIN_LOW=41.0, GAIN_MID=40.0, GAIN_HIGH=37.0)
    currents, gains = np.array([1.8, 3.9, 6.0]) * MA, [41.0, 40.0, 37.0]
    parabola = np.polyfit(currents, gains, 2)
    for code, current in ((0, 2 * MA), (16, 4 * MA), (31, 5.875 * MA)):
        assert peaks[code] == pytest.approx(np.polyval(parabola, current) * current, rel=1e-6)


@icarus
def test_stored_current_follows_the_s_level(tmp_path):
    # S 0.1 V under the DAC's level at every current, so each block loses its conductance times 0.1 V
    peaks, currents, _ = model_run(tmp_path, S_LEVEL_LOW=0.45, S_LEVEL_MID=0.45, S_LEVEL_HIGH=0.45,
                                   FIXED_CONDUCTANCE=1e-3, BIT4_CONDUCTANCE=1e-3)
    assert currents[0] == pytest.approx(1.9 * MA)
    assert currents[16] == pytest.approx(3.8 * MA)
    assert currents[15] == pytest.approx(3.775 * MA)
    assert peaks[16] == pytest.approx(3.8 * MA * 37.5)


@icarus
def test_stored_current_settles_with_an_s_level_that_moves(tmp_path):
    # S falls 100 mV a mA from 0.55 V at 3.9 mA; with 1 mS on the fixed block the code-0 current solves
    # I = 2 mA + 1 mS * 0.1 V/mA * (3.9 mA - I)
    _, currents, _ = model_run(tmp_path, S_LEVEL_LOW=0.76, S_LEVEL_MID=0.55, S_LEVEL_HIGH=0.34,
                               FIXED_CONDUCTANCE=1e-3)
    assert currents[0] == pytest.approx((2 * MA + 0.1 * 3.9 * MA) / 1.1, rel=1e-6)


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
    peaks, failures, _ = model_yield.draws_from_log(yield_log([140.0, 150.0, 160.0]), 3)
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
    _, failures, off_codes = model_yield.draws_from_log(yield_log([150.0, 146.0], codes=[16, 15], expected=[16, 16]), 2)
    assert (failures, off_codes) == (0, 1)


def test_yield_counts_a_search_without_done():
    _, failures, off_codes = model_yield.draws_from_log(yield_log([150.0]).replace("done 1", "done 0"), 1)
    assert (failures, off_codes) == (1, 0)


def test_yield_with_draws_missing_fails():
    with pytest.raises(MeasureError, match="draws"):
        model_yield.draws_from_log(yield_log([150.0, 146.0]), 3)


def test_yield_with_garbled_peak_fails():
    with pytest.raises(MeasureError):
        model_yield.draws_from_log(yield_log([150.0]).replace("peak 1", "peak x1"), 1)


SIGMAS = {"tt": (2.17, 1.39, 0.44)}


def test_yield_without_parameters_fails(tmp_path):
    with pytest.raises(MeasureError, match="no model_parameters"):
        model_yield.run_corner("tt", str(tmp_path), 10, 1, SIGMAS)


def test_yield_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="no mismatch sigmas"):
        model_yield.run_corner("slow_only", str(tmp_path), 10, 1, SIGMAS)


def test_sigma_table_of_the_project_covers_five_corners():
    sigmas = model_yield.read_sigmas(model_yield.SIGMA_FILE)
    assert set(sigmas) == {"tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold"}
    assert all(len(row) == 3 and all(value > 0 for value in row) for row in sigmas.values())


def test_sigma_table_with_a_figure_missing_fails(tmp_path):
    path = tmp_path / "sigmas.toml"
    path.write_text("[tt]\ndetector = 2.17\ncomparator = 1.39\n")
    with pytest.raises(MeasureError, match="noise"):
        model_yield.read_sigmas(str(path))


def test_sigma_table_with_a_negative_sigma_fails(tmp_path):
    path = tmp_path / "sigmas.toml"
    path.write_text("[tt]\ndetector = 2.17\ncomparator = -1.39\nnoise = 0.44\n")
    with pytest.raises(MeasureError, match="comparator"):
        model_yield.read_sigmas(str(path))


@icarus
def test_yield_runs_with_noise(tmp_path):
    model.write_parameters(str(tmp_path / model.PARAMETER_FILE), MODEL_VALUES, "test")
    result, failures, off_codes = model_yield.run_corner("tt", str(tmp_path), 20, 1, {"tt": (0.0, 0.0, 3.0)})
    assert failures == 0
    assert off_codes > 0
    assert result["max"] - result["min"] > 1.0


def test_model_bench_without_its_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "measure/model.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "peak_error_pct" not in result.stdout


# YIELD BUDGET

def test_budget_refers_random_terms_through_the_gain():
    terms = model_yield.budget((1.0, 0.5, 0.25), 0.5, {"mean": 148.0})
    assert terms["detector"] == pytest.approx(3.0)
    assert terms["comparator"] == pytest.approx(3.0)
    assert terms["noise"] == pytest.approx(1.5)
    assert terms["random"] == pytest.approx(4.5)
    assert terms["systematic"] == pytest.approx(-2.0)
    assert terms["worst"] == pytest.approx(6.5)


def test_budget_keeps_the_sign_of_the_offset():
    assert model_yield.budget((0.0, 0.0, 0.0), 1.0, {"mean": 153.0})["systematic"] == pytest.approx(3.0)


def test_detector_gain_from_the_parameter_file(tmp_path):
    (tmp_path / "model_parameters.svh").write_text("// x\n    .DETECTOR_TRIP(0.15),\n    .DETECTOR_GAIN(0.812)\n")
    assert model_yield.detector_gain(tmp_path) == pytest.approx(0.812)


@pytest.mark.parametrize("text", ["    .DETECTOR_TRIP(0.15)\n", "    .DETECTOR_GAIN(abc)\n",
                                  "    .DETECTOR_GAIN(-0.5)\n", "    .DETECTOR_GAIN(0.8)\n    .DETECTOR_GAIN(0.8)\n"])
def test_detector_gain_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "model_parameters.svh").write_text(text)
    with pytest.raises(MeasureError):
        model_yield.detector_gain(tmp_path)


def test_sigma_sources_must_name_every_sigma(tmp_path):
    path = tmp_path / "sigmas.toml"
    path.write_text('[source]\ndetector = "a"\ncomparator = "b"\n\n[tt]\ndetector = 1\ncomparator = 1\nnoise = 1\n')
    with pytest.raises(MeasureError):
        model_yield.read_sources(path)
    path.write_text('[source]\ndetector = "a"\ncomparator = "b"\nnoise = "c"\n\n[tt]\ndetector = 1\ncomparator = 1\nnoise = 1\n')
    assert model_yield.read_sources(path)["noise"] == "c"
    assert model_yield.read_sigmas(path) == {"tt": (1.0, 1.0, 1.0)}


def test_committed_sigma_table_reads():
    assert set(model_yield.read_sources(model_yield.SIGMA_FILE)) == set(model_yield.SIGMA_NAMES)
    assert len(model_yield.read_sigmas(model_yield.SIGMA_FILE)) == 5
