import math

import numpy as np
import pytest

from measure import jitter
from measure.waveform import MeasureError

EDGE = {
    "gsw_threshold_v": 1.3,
    "gsw_level_v": 1.301,
    "trig_slope_v_per_s": 2e10,
    "gsw_slope_v_per_s": -4e10,
    "gsw_fall_s": 35e-12,     # 10 GHz edge bandwidth
    "chain_delay_s": 250e-12,
}


def flat(density, gain):
    frequency = np.logspace(3, 11, 161)
    return frequency, np.full(frequency.size, density), np.full(frequency.size, gain)


def write_edge(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


# KNOWN ANSWERS

def test_flat_density_over_the_edge_band():
    figures = jitter.estimate(EDGE, *flat(10e-9, 1.0))
    noise = 10e-9 * math.sqrt(10e9 - 1e3)
    assert figures["edge_bandwidth_ghz"] == pytest.approx(10.0)
    assert figures["noise_uv"] == pytest.approx(noise * 1e6, rel=1e-6)
    assert figures["jitter_fs"] == pytest.approx(noise / 4e10 * 1e15, rel=1e-6)


def test_steeper_edge_halves_the_jitter():
    steep = dict(EDGE, gsw_slope_v_per_s=-8e10, trig_slope_v_per_s=4e10)
    assert jitter.estimate(steep, *flat(10e-9, 1.0))["jitter_fs"] == pytest.approx(
        jitter.estimate(EDGE, *flat(10e-9, 1.0))["jitter_fs"] / 2, rel=1e-6)


def test_rising_and_falling_slopes_give_the_same_figure():
    rising = dict(EDGE, gsw_slope_v_per_s=4e10)
    assert jitter.estimate(rising, *flat(10e-9, 1.0))["jitter_fs"] == pytest.approx(
        jitter.estimate(EDGE, *flat(10e-9, 1.0))["jitter_fs"])


def test_gain_above_the_slope_ratio_is_limited():
    low = jitter.estimate(EDGE, *flat(10e-9, 1.0))
    high = jitter.estimate(EDGE, *flat(10e-9 * 1000, 1000.0))
    assert EDGE["gsw_slope_v_per_s"] / EDGE["trig_slope_v_per_s"] == -2
    assert high["noise_uv"] == pytest.approx(2 * low["noise_uv"], rel=1e-6)
    assert high["noise_unlimited_uv"] == pytest.approx(1000 * low["noise_unlimited_uv"], rel=1e-6)


def test_band_ends_at_the_edge_bandwidth():
    frequency = np.array([1e3, 1e9, 10e9, 20e9, 1e11])
    density = np.array([1e-9, 1e-9, 1e-9, 1e-3, 1e-3])
    noise = jitter.integrated_noise(frequency, density, 10e9)
    assert noise == pytest.approx(1e-9 * math.sqrt(10e9 - 1e3), rel=1e-6)


# BAD INPUT

def test_chain_off_its_trip_point_fails():
    with pytest.raises(MeasureError, match="threshold"):
        jitter.estimate(dict(EDGE, gsw_level_v=1.8), *flat(10e-9, 1.0))


def test_band_outside_the_analysis_fails():
    frequency, density, gain = flat(10e-9, 1.0)
    with pytest.raises(MeasureError, match="outside"):
        jitter.estimate(dict(EDGE, gsw_fall_s=1e-13), frequency[:100], density[:100], gain[:100])


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        jitter.read_edge(str(tmp_path / "jitter_edge.txt"))
    with pytest.raises(MeasureError, match="no such file"):
        jitter.read_spectrum(str(tmp_path / "jitter_noise.txt"))
    assert jitter.main([str(tmp_path)]) == 1


def test_garbled_edge_line_fails(tmp_path):
    path = tmp_path / "jitter_edge.txt"
    write_edge(path, EDGE)
    path.write_text(path.read_text() + "gsw_level_v = \n")
    with pytest.raises(MeasureError, match="line 7"):
        jitter.read_edge(str(path))


def test_missing_edge_value_fails(tmp_path):
    path = tmp_path / "jitter_edge.txt"
    write_edge(path, {name: value for name, value in EDGE.items() if name != "gsw_fall_s"})
    with pytest.raises(MeasureError, match="gsw_fall_s"):
        jitter.read_edge(str(path))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "jitter_noise.txt"
    path.write_text(" frequency density gain\n 1e3 1e-9 1.0\n 2e3 nan 1.0\n 3e3 1e-9 1.0\n")
    with pytest.raises(MeasureError, match="NaN"):
        jitter.read_spectrum(str(path))
    path.write_text(" frequency density\n 1e3 1e-9\n 2e3 1e-9\n")
    with pytest.raises(MeasureError, match="gain"):
        jitter.read_spectrum(str(path))


def test_whole_run_folder(tmp_path):
    write_edge(tmp_path / "jitter_edge.txt", EDGE)
    frequency, density, gain = flat(10e-9, 1.0)
    rows = "".join(f" {f:.10e} {d:.10e} {g:.10e}\n" for f, d, g in zip(frequency, density, gain))
    (tmp_path / "jitter_noise.txt").write_text(" frequency density gain\n" + rows)
    assert jitter.main([str(tmp_path)]) == 0
