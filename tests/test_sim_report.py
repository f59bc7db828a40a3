import pytest

from tools import sim_report

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| peak at 50 ohm | 127.5 to 172.5 | 151.2 | mV | tt | 151.2 | 151.2 | met on the schematic |\n"
MISSED = "| held difference | at most 0.2 | 1.59 | mV | tt | 1.59 | 1.59 | missed on the schematic |\n"


def write(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    return path


def test_missed_row_is_named_and_met_row_is_not(tmp_path):
    rows = sim_report.read_rows(write(tmp_path, HEAD + MET + MISSED))
    assert [name for name, _, _ in sim_report.missed(rows)] == ["held difference"]
    rows = sim_report.read_rows(write(tmp_path, HEAD + MISSED + MET))
    assert sim_report.missed(rows) == [("held difference", 1.59, "missed on the schematic")]


def test_figures_are_read_as_numbers(tmp_path):
    rows = sim_report.read_rows(write(tmp_path, HEAD + MET))
    assert rows == [("peak at 50 ohm", 151.2, "met on the schematic")]


@pytest.mark.parametrize("text", [
    "",
    HEAD,
    "| Row | Worst |\n|---|---|\n| a | 1 |\n",
    HEAD + "| peak | 127.5 | | mV | tt | | | error: no figure |\n",
    HEAD + "| peak | 127.5 | nan | mV | tt | nan | nan | met |\n",
    HEAD + "| peak | 127.5 | 151 | mV |\n",
])
def test_run_without_figures_fails(tmp_path, text):
    with pytest.raises(sim_report.RunError):
        sim_report.read_rows(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(sim_report.RunError):
        sim_report.read_rows(tmp_path / "absent.md")
