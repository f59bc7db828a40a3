import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import waveform  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
PS = 1e-12
NS = 1e-9
MV = 1e-3
SIGMA_PER_FWHM = 1 / (2 * math.sqrt(2 * math.log(2)))


def uneven_grid(start, stop, step, seed=1):
    """Time steps between 0.5 and 1.5 times step, as a transient gives."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2 * (stop - start) / step) + 10)
    times = start + np.concatenate(([0.0], np.cumsum(steps)))
    return times[times <= stop]


def gaussian(t, height, fwhm, centre):
    return height * np.exp(-0.5 * ((t - centre) / (fwhm * SIGMA_PER_FWHM)) ** 2)


def with_points(t, *points):
    return np.unique(np.concatenate((t, points)))


# READING

def test_reads_ngspice_wrdata():
    table = waveform.read_table(os.path.join(CASES, "wrdata_sample.txt"), ["trig", "out"])
    assert len(table["time"]) == 23
    assert table["out"][3] == pytest.approx(-2.63880170e-03)
    edges = waveform.trigger_edges(table["time"], table["trig"], VDD)
    assert edges == pytest.approx([5.05 * NS], abs=0.01 * PS)
    zero = waveform.crossings(table["time"], table["out"], 0.0, "falling")
    assert zero[0] == pytest.approx(2.5 * NS, abs=0.1 * PS)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time trig out \n", "no data"),
    (" time trig \n 0 0\n 1e-9 1\n 2e-9 0\n", "no column out"),
    (" time trig out \n 0 0 0\n 1e-9 1 x\n 2e-9 0 0\n", "garbled"),
    (" time trig out \n 0 0 0\n 1e-9 1\n 2e-9 0 0\n", "garbled"),
    (" time trig out \n 0 0 0\n 1e-9 1 nan\n 2e-9 0 0\n", "NaN"),
    (" time trig out \n 0 0 0\n 1e-9 1 0\n", "only 2 rows"),
    (" time trig out \n 0 0 0\n 2e-9 1 0\n 1e-9 0 0\n", "backwards"),
    (" 0 0 0\n 1e-9 1 0\n 2e-9 0 0\n", "not time"),
])
def test_bad_files_are_refused(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        waveform.read_table(str(path), ["trig", "out"])


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        waveform.read_table(str(tmp_path / "none.txt"), ["trig", "out"])


# CROSSINGS AND EDGES

def test_crossings_on_uneven_ramps():
    t = np.array([0.0, 1.0, 1.5, 4.0, 5.0, 7.0]) * NS
    y = np.array([0.0, 0.0, 0.6, 1.6, 1.6, 0.0])
    assert waveform.crossings(t, y, 0.9, "rising") == pytest.approx([2.25 * NS])
    assert waveform.crossings(t, y, 0.9, "falling") == pytest.approx([5.875 * NS])


def test_only_rising_trigger_edges_are_taken():
    t = np.array([0, 5.0, 5.1, 15.0, 15.1, 25.0, 25.1, 35.0, 35.1, 40.0]) * NS
    trig = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    edges = waveform.trigger_edges(t, trig, VDD)
    assert edges == pytest.approx([5.05 * NS, 25.05 * NS])
    assert waveform.trigger_period(edges) == pytest.approx(20 * NS)


def test_no_trigger_edge_fails():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(MeasureError, match="no rising trigger edge"):
        waveform.trigger_edges(t, np.zeros_like(t), VDD)


def test_code_is_sampled_at_the_edge():
    t = np.array([0.0, 10.0, 10.1, 20.0]) * NS
    high, low = np.full(4, VDD), np.zeros(4)
    rising = np.array([0, 0, VDD, VDD])
    bits = [high, low, rising, low, high]
    assert waveform.code_at(t, bits, 5 * NS, VDD) == 17
    assert waveform.code_at(t, bits, 15 * NS, VDD) == 21


# IMPULSE SHAPE

def test_gaussian_impulse():
    edge, delay, fwhm, height = 5.05 * NS, 280 * PS, 300 * PS, 150 * MV
    t = uneven_grid(0, 12 * NS, 1 * PS)
    out = gaussian(t, height, fwhm, edge + delay)
    impulse = waveform.measure_impulse(t, out, edge)
    assert impulse.peak == pytest.approx(height, rel=0.005)
    assert impulse.width == pytest.approx(fwhm, rel=0.01)
    assert impulse.delay == pytest.approx(delay, abs=1 * PS)
    assert waveform.lobe_fraction(t, out, impulse) < 0.005


def test_triangle_impulse():
    edge = 5.05 * NS
    start, apex, stop = edge + 100 * PS, edge + 300 * PS, edge + 700 * PS
    t = with_points(uneven_grid(0, 10 * NS, 7 * PS), start, apex, stop)
    out = np.interp(t, [start, apex, stop], [0.0, 120 * MV, 0.0])
    impulse = waveform.measure_impulse(t, out, edge)
    assert impulse.peak == pytest.approx(120 * MV, rel=0.005)
    assert impulse.delay == pytest.approx(300 * PS, abs=2 * PS)
    assert impulse.width == pytest.approx(300 * PS, rel=1e-6)


def test_peak_between_coarse_samples():
    edge, delay, fwhm, height = 5.05 * NS, 312.3 * PS, 230 * PS, 130 * MV
    t = np.arange(0, 8 * NS, 5 * PS)
    out = gaussian(t, height, fwhm, edge + delay)
    impulse = waveform.measure_impulse(t, out, edge)
    assert impulse.delay == pytest.approx(delay, abs=0.3 * PS)
    assert impulse.peak == pytest.approx(height, rel=0.001)


def test_peak_is_looked_for_only_after_the_edge():
    edge = 5.05 * NS
    t = uneven_grid(0, 10 * NS, 2 * PS)
    out = gaussian(t, 200 * MV, 300 * PS, edge - 400 * PS) + gaussian(t, 150 * MV, 300 * PS, edge + 300 * PS)
    impulse = waveform.measure_impulse(t, out, edge)
    assert impulse.peak == pytest.approx(150 * MV, rel=0.005)
    assert impulse.delay == pytest.approx(300 * PS, abs=1 * PS)


def test_no_peak_fails():
    t = uneven_grid(0, 10 * NS, 5 * PS)
    with pytest.raises(MeasureError, match="no positive peak"):
        waveform.measure_impulse(t, -0.01 + 0 * t, 5 * NS)
    ramp = np.clip(t - 5 * NS, 0, None) * 1e8
    with pytest.raises(MeasureError, match="still rising"):
        waveform.measure_impulse(t, ramp, 5 * NS)


def test_window_past_the_record_fails():
    t = uneven_grid(0, 6 * NS, 2 * PS)
    out = gaussian(t, 150 * MV, 300 * PS, 5.3 * NS)
    with pytest.raises(MeasureError, match="outside the record"):
        waveform.measure_impulse(t, out, 5.05 * NS)


# LOBE

def test_slow_same_sign_tail_counts_as_lobe():
    edge, centre = 5.05 * NS, 5.35 * NS
    t = uneven_grid(0, 12 * NS, 2 * PS)
    onset = 0.5 * (1 + np.tanh((t - centre) / (100 * PS)))
    tail = 15 * MV * onset * np.exp(-np.clip(t - centre, 0, None) / (2.7 * NS))
    out = gaussian(t, 150 * MV, 300 * PS, centre) + tail
    impulse = waveform.measure_impulse(t, out, edge)
    lobe = waveform.lobe_fraction(t, out, impulse)
    assert 0.08 < lobe < 0.11
    assert lobe == pytest.approx(np.interp(impulse.trail + impulse.width, t, out) / impulse.peak, rel=0.01)


def test_ringing_negative_lobe():
    edge, centre = 5.05 * NS, 5.35 * NS
    t = uneven_grid(0, 12 * NS, 2 * PS)
    def ringing(times):
        return gaussian(times, 150 * MV, 300 * PS, centre) - gaussian(times, 30 * MV, 400 * PS, centre + 600 * PS)

    out = ringing(t)
    impulse = waveform.measure_impulse(t, out, edge)

    values = ringing(np.linspace(centre, centre + 2 * NS, 200001))
    expected = np.max(np.abs(values[np.argmax(values < 0):])) / 150 * 1e3
    assert expected == pytest.approx(0.19, abs=0.02)
    assert waveform.lobe_fraction(t, out, impulse) == pytest.approx(expected, rel=0.005)


def test_local_minimum_ends_the_lobe():
    edge, centre = 5.05 * NS, 5.35 * NS
    t = uneven_grid(0, 12 * NS, 2 * PS)
    out = (gaussian(t, 150 * MV, 250 * PS, centre) + gaussian(t, 60 * MV, 200 * PS, centre + 420 * PS))
    impulse = waveform.measure_impulse(t, out, edge)
    end = waveform.lobe_end(t, out, impulse)
    assert impulse.trail < end < impulse.trail + impulse.width
    assert waveform.lobe_fraction(t, out, impulse) == pytest.approx(0.4, rel=0.02)


def test_noise_on_a_flat_top_is_not_a_minimum():
    edge = 5.05 * NS
    t = uneven_grid(0, 12 * NS, 2 * PS)
    noise = 0.2 * MV * np.sin(2 * np.pi * t / (9 * PS))
    top = np.interp(t, np.array([5.15, 5.35, 5.75, 5.95]) * NS, [0, 150 * MV, 150 * MV, 0])
    out = top + noise * (top > 100 * MV)
    impulse = waveform.measure_impulse(t, out, edge)
    assert waveform.lobe_end(t, out, impulse) > impulse.trail
    assert waveform.lobe_fraction(t, out, impulse) < 0.01


@pytest.mark.parametrize("rise_mv, counted", [(0.2, False), (2.0, True)])
def test_dip_on_the_falling_edge(rise_mv, counted):
    edge = 5.05 * NS
    corners = np.array([5.15, 5.35, 5.45, 5.46, 5.47, 5.65]) * NS
    levels = np.array([0, 120, 60, 59.7, 59.7 + rise_mv, 0]) * MV
    t = with_points(uneven_grid(0, 12 * NS, 5 * PS), *corners)
    out = np.interp(t, corners, levels)
    impulse = waveform.measure_impulse(t, out, edge)
    lobe = waveform.lobe_fraction(t, out, impulse)
    if counted:
        assert lobe == pytest.approx((59.7 + rise_mv) / 120, rel=0.005)
    else:
        assert lobe < 0.01


def test_lobe_window_past_the_record_fails():
    t = uneven_grid(0, 7.2 * NS, 2 * PS)
    out = gaussian(t, 150 * MV, 300 * PS, 5.35 * NS)
    impulse = waveform.measure_impulse(t, out, 5.05 * NS)
    with pytest.raises(MeasureError, match="lobe window"):
        waveform.lobe_fraction(t, out, impulse)


# RECHARGE

def recharge_record():
    edge, centre = 5.05 * NS, 5.35 * NS
    t = uneven_grid(0, 30 * NS, 5 * PS)
    out = (gaussian(t, 150 * MV, 300 * PS, centre)
           - gaussian(t, 40 * MV, 200 * PS, centre + 1.2 * NS)
           + gaussian(t, 20 * MV, 1.5 * NS, centre + 6 * NS)
           - gaussian(t, 50 * MV, 200 * PS, centre + 20.2 * NS))
    return t, out, waveform.measure_impulse(t, out, edge)


def test_recharge_runs_from_two_ns_after_the_peak_to_the_next_edge():
    t, out, impulse = recharge_record()
    assert waveform.recharge_swing(t, out, impulse, 25.05 * NS) == pytest.approx(20 * MV, rel=0.005)
    assert waveform.recharge_swing(t, out, impulse, 23.05 * NS) == pytest.approx(20 * MV, rel=0.005)


@pytest.mark.parametrize("sign", [1, -1])
def test_recharge_takes_either_sign(sign):
    t = uneven_grid(0, 30 * NS, 5 * PS)
    out = gaussian(t, 150 * MV, 300 * PS, 5.35 * NS) + sign * gaussian(t, 18 * MV, 1.5 * NS, 16 * NS) \
        - sign * gaussian(t, 9 * MV, 1.5 * NS, 20 * NS)
    impulse = waveform.measure_impulse(t, out, 5.05 * NS)
    assert waveform.recharge_swing(t, out, impulse, 25.05 * NS) == pytest.approx(18 * MV, rel=0.005)


def test_recharge_window_past_the_record_fails():
    t, out, impulse = recharge_record()
    with pytest.raises(MeasureError, match="recharge window"):
        waveform.recharge_swing(t, out, impulse, 31 * NS)
    with pytest.raises(MeasureError, match="before the recharge window"):
        waveform.recharge_swing(t, out, impulse, 7 * NS)


def test_source_dip_after_the_falling_edge():
    t = uneven_grid(0, 40 * NS, 10 * PS)
    trig = VDD * (((t - 5 * NS) % (20 * NS)) < 10 * NS) * (t > 5 * NS)
    s = 0.5 + 0.02 * (t > 12 * NS) - gaussian(t, 60 * MV, 1 * NS, 18 * NS) - gaussian(t, 90 * MV, 1 * NS, 37 * NS)
    assert waveform.source_dip(t, s, trig, VDD, 5.05 * NS, 25.05 * NS) == pytest.approx(60 * MV, rel=0.01)
    with pytest.raises(MeasureError, match="no falling trigger edge"):
        waveform.source_dip(t, s, trig, VDD, 15.5 * NS, 24 * NS)


@pytest.mark.parametrize("codes, start", [
    ([0] + [16] * 32 + [8], 1), ([16] * 32 + [5, 5], 0), ([3, 3] + [9] * 5 + [4] * 40, 7)])
def test_constant_run(codes, start):
    assert waveform.constant_run(codes, 31) == start


def test_short_runs_fail():
    with pytest.raises(MeasureError, match="no run of 32"):
        waveform.constant_run([16] * 31 + [15] * 31, 31)


# STEPS AND SPREAD

def make_step(before, after, first_mv, fourth_mv):
    def impulse(peak_mv):
        return waveform.Impulse(0.0, peak_mv * MV, 0.3 * NS, 0.15 * NS, 0.45 * NS)
    return waveform.Step(before, after, impulse(first_mv), impulse(fourth_mv))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_step_found_in_either_order(order):
    steps = [make_step(0, 16, 140.5, 140.0), make_step(31, 15, 137.0, 137.5), make_step(16, 8, 121.0, 121.2)]
    steps = steps[::order]
    assert waveform.worst_step_error(steps, 2.5 * MV) == pytest.approx(0.2)
    assert waveform.first_step_into(steps, 15).fourth.peak == pytest.approx(137.5 * MV)


def test_negative_lsb_fails():
    with pytest.raises(MeasureError, match="not positive"):
        waveform.worst_step_error([make_step(0, 16, 140, 140)], -1 * MV)


@pytest.mark.parametrize("delays", [[300, 310, 296, 305], [305, 296, 310, 300]])
def test_spread_in_either_order(delays):
    assert waveform.spread(delays) == 14


def test_last_impulse_of_each_code():
    edges = [1, 2, 3, 4, 5]
    assert waveform.last_impulse_by_code(edges, [0, 0, 1, 2, 1]) == {0: 2, 1: 5, 2: 4}


# CALIBRATION

@pytest.mark.parametrize("periods, expected", [(27.3, 28), (27.0001, 28), (28.0, 28), (28 + 1e-12, 28)])
def test_calibration_periods_round_up(periods, expected):
    release = 12.05 * NS
    assert waveform.calibration_periods(release, release + periods * 20 * NS, 20 * NS) == expected


def test_calibration_takes_the_last_release_before_done():
    t = np.array([0, 10, 10.1, 30, 30.1, 50, 50.1, 600, 600.1, 700]) * NS
    rst_n = np.array([0, 0, VDD, VDD, 0, 0, VDD, VDD, VDD, VDD])
    done = np.array([0, 0, 0, 0, 0, 0, 0, 0, VDD, VDD])
    release, finish = waveform.calibration_times(t, rst_n, done, VDD)
    assert release == pytest.approx(50.05 * NS)
    assert finish == pytest.approx(600.05 * NS)


def test_done_never_rising_fails():
    t = np.array([0, 10, 10.1, 700]) * NS
    rst_n = np.array([0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="DONE never rises"):
        waveform.calibration_times(t, rst_n, np.zeros(4), VDD)


def test_missed_impulses_counts_a_small_impulse():
    edges = 5.05 * NS + 20 * NS * np.arange(8)
    done = 30 * NS
    peaks = [0, 0, 150, 50, 80, 150, 150, 0]
    delays = [300, 300, 300, 300, 300, 300, 2600, 300]
    t = uneven_grid(0, edges[-1] + 1 * NS, 5 * PS)
    out = sum(gaussian(t, peak * MV, 300 * PS, edge + delay * PS)
              for edge, peak, delay in zip(edges, peaks, delays))
    missed, judged = waveform.missed_impulses(t, out, edges, done)
    assert (missed, judged) == (2, 5)


def settling_record(peaks_mv):
    edges = 5.05 * NS + 20 * NS * np.arange(len(peaks_mv))
    t = uneven_grid(0, edges[-1] + 3 * NS, 5 * PS)
    out = sum(gaussian(t, peak * MV, 300 * PS, edge + 300 * PS) for edge, peak in zip(edges, peaks_mv))
    return t, out, edges


@pytest.mark.parametrize("peaks", [[120, 148, 151, 150.4, 151, 150.2, 150.5], [180, 152, 150.2, 151, 150.4, 151, 150.5]])
def test_settled_peak_takes_the_last_five(peaks):
    t, out, edges = settling_record(peaks)
    peak, spread = waveform.settled_peak(t, out, edges, 1 * NS)
    assert peak == pytest.approx(150.5 * MV, rel=1e-3)
    assert spread == pytest.approx(0.8 * MV, abs=0.02 * MV)


@pytest.mark.parametrize("peaks", [[150, 150.2, 150.4, 151.0, 151.6], [151.6, 151.0, 150.4, 150.2, 150]])
def test_moving_peak_fails_in_either_direction(peaks):
    t, out, edges = settling_record(peaks)
    with pytest.raises(MeasureError, match="still moving"):
        waveform.settled_peak(t, out, edges, 1 * NS)


def test_settled_peak_needs_five_impulses_after_done():
    t, out, edges = settling_record([150] * 6)
    with pytest.raises(MeasureError, match="4 impulses after DONE"):
        waveform.settled_peak(t, out, edges, 30 * NS)


def test_supply_over_whole_periods():
    edges = 5.05 * NS + 20 * NS * np.arange(6)
    t = uneven_grid(0, 110 * NS, 50 * PS)
    ivdd = np.where(t < edges[2], 10e-3, 6e-3) + np.where(t > edges[5], 40e-3, 0)
    assert waveform.supply_current(t, ivdd, edges, 40 * NS) == pytest.approx(6e-3, rel=1e-3)
    with pytest.raises(MeasureError, match="no whole trigger period"):
        waveform.supply_current(t, ivdd, edges, 90 * NS)


# HOLD SHIFT

def hold_record(shifts_mv, settles_mv=None, clock_lead=0.5 * NS, stop=20 * NS):
    """The comparator's clock 0.5 ns after each trigger fall (F4), VDET - VREP stepping around it.

    Each bit's difference moves by its settle inside the fourth window (from R4), by half its shift before
    the clock and half after it, and by decoy steps outside both spans."""
    settles_mv = settles_mv or [0.0] * len(shifts_mv)
    falls = 15.05 * NS + 100 * NS * np.arange(len(shifts_mv))
    t = uneven_grid(0, falls[-1] + stop, 20 * PS)
    trig = VDD * (((t - 5.05 * NS) % (20 * NS)) < 10 * NS) * (t > 5 * NS)
    clock = np.zeros_like(t)
    difference = np.zeros_like(t)
    for fall, shift, settle in zip(falls, shifts_mv, settles_mv):
        rise = fall - 10 * NS
        strobe = fall + clock_lead
        clock += VDD * ((t > strobe) & (t < fall + 5 * NS))
        difference += 5 * MV * (t > rise - 3 * NS)
        difference += settle * MV * (t > rise + 0.3 * NS)
        difference += 0.5 * shift * MV * (t > fall - 0.5 * NS)
        difference += 0.5 * shift * MV * (t > strobe + 0.6 * NS)
        difference += 7 * MV * (t > strobe + 1.3 * NS)
    common = 0.8 + 0.05 * np.sin(t / (30 * NS))
    return t, trig, clock, common + difference, common


@pytest.mark.parametrize("shifts", [[0.2, -0.45, 0.1, 0.3], [0.3, 0.1, 0.2, -0.45], [-0.45, 0.1, 0.3, 0.2]])
def test_hold_shift_worst_in_any_place(shifts):
    measured = waveform.hold_shifts(*hold_record(shifts), VDD)
    assert len(measured) == len(shifts)
    assert max(abs(shift) for shift in measured) == pytest.approx(0.45 * MV, abs=1e-3 * MV)
    assert measured == pytest.approx([shift * MV for shift in shifts], abs=1e-3 * MV)


def test_hold_shift_counts_the_kick_after_the_clock():
    # half of each shift comes 0.6 ns after the clock rise, where a reading at the rise would miss it
    measured = waveform.hold_shifts(*hold_record([0.4, 0.4], clock_lead=0.2 * NS), VDD)
    assert measured == pytest.approx([0.4 * MV, 0.4 * MV], abs=1e-3 * MV)


@pytest.mark.parametrize("settles", [[0.15, -0.3, 0.05, 0.1, 0.0], [0.0, 0.05, 0.1, 0.15, -0.3],
                                     [-0.3, 0.0, 0.15, 0.05, 0.1]])
def test_difference_settle_worst_in_any_place(settles):
    measured = waveform.difference_settles(*hold_record([0.45] * 5, settles), VDD)
    assert measured == pytest.approx([settle * MV for settle in settles], abs=1e-3 * MV)
    assert max(abs(change) for change in measured) == pytest.approx(0.3 * MV, abs=1e-3 * MV)


def test_hold_shift_needs_a_clock_rise():
    t, trig, clock, vdet, vrep = hold_record([0.1, 0.2])
    with pytest.raises(MeasureError, match="no comparator clock rise"):
        waveform.hold_shifts(t, trig, np.zeros_like(t), vdet, vrep, VDD)
    with pytest.raises(MeasureError, match="no comparator clock rise"):
        waveform.difference_settles(t, trig, np.zeros_like(t), vdet, vrep, VDD)


def test_hold_shift_needs_the_record_after_the_clock():
    with pytest.raises(MeasureError, match="within 1 ns"):
        waveform.hold_shifts(*hold_record([0.1, 0.2], stop=1.2 * NS), VDD)


@pytest.mark.parametrize("peaks, expected", [
    ([60.0, 62.5, 65.0, 64.0, 66.0], -1.0),
    ([64.0, 66.0, 60.0, 62.5, 65.0], -6.0),
    ([60.0, 61.0, 63.5, 66.0, 68.5], 1.0),
    ([60.0, 62.5, 65.0, 67.5, 68.0], 0.5),
])
def test_smallest_code_step_in_any_place(peaks, expected):
    assert waveform.smallest_step(peaks) == pytest.approx(expected)


def test_smallest_step_needs_two_values():
    with pytest.raises(MeasureError):
        waveform.smallest_step([60.0])
