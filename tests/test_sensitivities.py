import pytest

from tools import sensitivities


def run(spec, bench, folder, text):
    path = spec / bench / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


def sweeps(tmp_path, trip_low=149.0, trip_high=152.0, peak_low=150.0, peak_high=150.4):
    target, iref, supply = tmp_path / "target", tmp_path / "iref", tmp_path / "supply"
    run(target, "detector", "tt_target_mv_121.4", f"trip_mv = {trip_low}\n")
    run(target, "detector", "tt_target_mv_123.4", f"trip_mv = {trip_high}\n")
    run(iref, "detector", "tt_iref_118.75u", "trip_mv = 150.5\ntrip_mv = 151.0\n")
    run(iref, "detector", "tt_iref_131.25u", "trip_mv = 149.0\n")
    run(supply, "impulse", "tt_vdd_1.79", f"peak_mv = {peak_low}\n")
    run(supply, "impulse", "tt_vdd_1.81", f"peak_mv = {peak_high}\n")
    return target, iref, supply


def slopes(text):
    return [float(line.split("|")[6]) for line in text.splitlines()[2:]]


def test_known_slopes_with_their_signs(tmp_path):
    text = sensitivities.table(*sweeps(tmp_path), 122.4, 125.0, 1.8)
    assert slopes(text) == pytest.approx([1.5, -0.2, 0.2])


def test_swapped_settings_swap_the_sign(tmp_path):
    text = sensitivities.table(*sweeps(tmp_path, 152.0, 149.0, 150.4, 150.0), 122.4, 125.0, 1.8)
    assert slopes(text) == pytest.approx([-1.5, -0.2, -0.2])


def test_missing_run_fails(tmp_path):
    target, iref, supply = sweeps(tmp_path)
    with pytest.raises(sensitivities.SweepError):
        sensitivities.table(target, iref, supply, 120.0, 125.0, 1.8)


def test_garbled_figure_fails(tmp_path):
    target, iref, supply = sweeps(tmp_path)
    (supply / "impulse" / "tt_vdd_1.81" / "run.log").write_text("peak_mv = nothing\n")
    with pytest.raises(sensitivities.SweepError):
        sensitivities.table(target, iref, supply, 122.4, 125.0, 1.8)
    (supply / "impulse" / "tt_vdd_1.81" / "run.log").write_text("width_ps = 200\n")
    with pytest.raises(sensitivities.SweepError):
        sensitivities.table(target, iref, supply, 122.4, 125.0, 1.8)


# SHAPE SWEEP

def shape_runs(tmp_path, name, width, trip):
    spec = tmp_path / name
    for corner in ("tt", "ss_hot"):
        run(spec, "impulse", f"{corner}_pad_x", f"width_ps = {width}\n")
        run(spec, "detector", f"{corner}_pad_x", f"trip_mv = {trip}\n")
    return (name, spec)


def test_shape_table_moves_against_the_first_shape(tmp_path):
    from tools import shape_sweep
    text = shape_sweep.table([shape_runs(tmp_path, "nominal", 200.0, 150.0), shape_runs(tmp_path, "wide", 220.0, 148.5)])
    rows = [line.split("|") for line in text.splitlines()[2:]]
    assert [row[2].strip() for row in rows] == ["nominal", "wide", "nominal", "wide"]
    assert float(rows[1][4]) == pytest.approx(10.0)
    assert float(rows[1][6]) == pytest.approx(-1.5)


def test_shape_table_missing_run_fails(tmp_path):
    from tools import shape_sweep
    nominal = shape_runs(tmp_path, "nominal", 200.0, 150.0)
    with pytest.raises(sensitivities.SweepError):
        shape_sweep.table([nominal, ("wide", tmp_path / "absent")])


def test_figure_of_a_post_script_is_read(tmp_path):
    folder = tmp_path / "impulse" / "tt_vdd_1.81"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Circuit: impulse\n")
    (folder / "post.log").write_text("peak_mv = 151.5\n")
    assert sensitivities.figure(folder, "peak_mv") == pytest.approx(151.5)


def test_plain_number_is_found_as_a_float(tmp_path):
    run(tmp_path, "detector", "tt_pad_0.0", "trip_mv = 149.0\n")
    assert sensitivities.run_folder(tmp_path, "detector", "tt", "pad", "0").name == "tt_pad_0.0"
