import pytest

from measure.close_sweep import SweepError, candidate_row, read_figures, sweep_table


def write_log(path, figures, extra=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    path.write_text("ngspice banner\n" + "\n".join(lines) + "\n" + extra)


def figures(close, held_slope=0.4, trip_slope=-0.6):
    return {
        "trip_mv": 150 + trip_slope * (close - 90),
        "detector_gain": 0.7 + 0.001 * (close - 90),
        "held_mv": 850 + held_slope * (close - 90),
        "close_after_top_ps": close,
    }


def make_sweep(folder, candidate, corner, closes, **slopes):
    for name, close in zip(("early", "nominal", "late"), closes):
        log = folder / f"{candidate}_{name}" / "spec" / "detector" / corner / "run.log"
        write_log(log, figures(close, **slopes))


# KNOWN ANSWERS

def test_slopes_from_measured_closes(tmp_path):
    make_sweep(tmp_path, "kept", "tt", (71.0, 90.0, 117.0), held_slope=-0.25, trip_slope=0.5)
    row = candidate_row({name: read_figures(tmp_path / f"kept_{name}/spec/detector/tt/run.log")
                         for name in ("early", "nominal", "late")})
    assert row["held_slope"] == pytest.approx(-0.25, rel=1e-6)
    assert row["trip_slope"] == pytest.approx(0.5, rel=1e-6)
    assert row["gains"] == pytest.approx([0.681, 0.7, 0.727])
    assert row["closes"] == [71.0, 90.0, 117.0]


def test_table_names_every_candidate_and_corner(tmp_path):
    for corner in ("tt", "ss_hot"):
        make_sweep(tmp_path, "kept", corner, (70.0, 90.0, 110.0), held_slope=0.1)
        make_sweep(tmp_path, "body_vss", corner, (60.0, 80.0, 100.0), held_slope=0.3)
    table = sweep_table(tmp_path, ["kept", "body_vss"], ["tt", "ss_hot"])
    rows = table.splitlines()[2:]
    assert [row.split("|")[1].strip() for row in rows] == ["kept", "kept", "body_vss", "body_vss"]
    assert rows[2].split("|")[4].strip() == "0.300"


# BAD INPUT

def test_swapped_closes_fail(tmp_path):
    make_sweep(tmp_path, "kept", "tt", (110.0, 90.0, 70.0))
    with pytest.raises(SweepError, match="out of order"):
        sweep_table(tmp_path, ["kept"], ["tt"])


def test_missing_run_fails(tmp_path):
    make_sweep(tmp_path, "kept", "tt", (70.0, 90.0, 110.0))
    (tmp_path / "kept_late/spec/detector/tt/run.log").unlink()
    with pytest.raises(SweepError, match="cannot read"):
        sweep_table(tmp_path, ["kept"], ["tt"])


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    values = figures(90.0)
    del values["held_mv"]
    write_log(log, values)
    with pytest.raises(SweepError, match="no held_mv"):
        read_figures(log)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, figures(90.0), extra="held_mv = 8.5.0\n")
    with pytest.raises(SweepError, match="not a number"):
        read_figures(log)


def test_unmoved_close_fails(tmp_path):
    make_sweep(tmp_path, "kept", "tt", (90.0, 90.0, 90.0))
    with pytest.raises(SweepError):
        sweep_table(tmp_path, ["kept"], ["tt"])
