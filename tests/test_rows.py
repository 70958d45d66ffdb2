"""Tests of the datasheet's row tables."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("rows", ROOT / "doc" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)


def test_values_read_back(tmp_path):
    write_values(tmp_path, HEADER + 'ramp_error,tt,0.2,mV,schematic\ncomparator_offset,"tt dv=0.95, sigma of 30 samples",0.25,mV,schematic\n')
    values = rows.read_values(tmp_path)
    assert values["ramp_error"] == [("tt", 0.2, "mV", "schematic")]
    assert rows.condition(values["comparator_offset"][0][0]) == "dv=0.95"


def test_missing_values_fail(tmp_path):
    with pytest.raises(rows.RowsError, match="make signoff"):
        rows.read_values(tmp_path)


@pytest.mark.parametrize("text", ["row,where,value\nramp_error,tt,0.2\n", HEADER + "ramp_error,tt,fast,mV,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    write_values(tmp_path, text)
    with pytest.raises(rows.RowsError):
        rows.read_values(tmp_path)


def test_where_must_name_a_corner():
    assert rows.corner_of("ss_cold temp=85") == "ss_cold"
    with pytest.raises(rows.RowsError):
        rows.corner_of("nokit temp=85")


@pytest.mark.parametrize("order", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_sample_by_magnitude_in_both_orders(tmp_path, order):
    for index, value in enumerate(order, 1):
        sample = tmp_path / "spec" / "comparator_offset" / f"tt_dv_0.95_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"offset_mv           =  {value}\n")
    value, name = rows.worst_sample(tmp_path, {"figure": "comparator_offset.offset_mv"})
    assert value == -0.7
    assert name == f"tt_dv_0.95_sample_{order.index(-0.7) + 1}"


def test_sample_without_its_figure_fails(tmp_path):
    sample = tmp_path / "spec" / "ramp" / "tt_sample_1"
    sample.mkdir(parents=True)
    (sample / "command.log").write_text("# nothing here\n")
    with pytest.raises(rows.RowsError, match="error_mv"):
        rows.worst_sample(tmp_path, {"figure": "ramp.error_mv"})


def test_two_sided_limit_reads_as_a_range():
    assert rows.limit_text({"min": -0.05, "max": 0.05, "unit": "mV"}) == "-0.05 to 0.05 mV"
    assert rows.limit_text({"max": 12, "unit": "ns"}) == "at most 12 ns"


@pytest.mark.parametrize("order", [(0.01, -0.03), (-0.03, 0.01)])
def test_two_sided_row_takes_the_largest_magnitude(order):
    spec = {"name": "comparator_mean_offset", "min": -0.05, "max": 0.05, "unit": "mV", "figure": "comparator_offset.static_offset_mv"}
    values = [(f"tt dv={dv}", value, "mV", "extracted") for dv, value in zip((0.05, 0.95), order)]
    table = rows.datasheet_table([{"spec": spec, "values": values, "view": "extracted", "sample": None}], "a run")
    assert "| -0.030 mV, tt dv=" in table


def test_own_rows_come_from_the_configuration():
    names = [spec["name"] for spec in rows.own_rows("maarc")]
    assert "comparator_mean_offset" in names and "ramp_load_change" in names
    assert all(spec["own"] for spec in rows.own_rows("maarc"))


def write_channel(folder, corners, text):
    for corner in corners:
        run = folder / "spec" / "channel" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)


CHANNEL_LOG = """# r1_c0: level 50.90, code 51, p -0.671, r -1.571, every position -0.570 steps, margin 0.430 clocks
# r2_c4: level 4200.00, code 4095, error +0.000 steps, margin not applicable: the level lies past the tail's last step, so the column never trips
"""


def test_channel_codes_and_margins_read_back(tmp_path):
    write_channel(tmp_path, rows.CORNERS, CHANNEL_LOG)
    columns = rows.channel_columns(tmp_path)
    assert columns[(1, 0)]["tt"] == (51, 0.43)
    assert columns[(2, 4)]["ff_hot"] == (4095, None)
    table = rows.codes_table(columns, "a run")
    assert "| 1, 0 | 50.9 | 51 | 51 | 51 | 0.430 | 0.430 | 0.430 |" in table
    assert "past the last step" in table


def test_channel_corner_missing_fails(tmp_path):
    write_channel(tmp_path, rows.CORNERS[:2], CHANNEL_LOG)
    with pytest.raises(rows.RowsError, match="ff_hot"):
        rows.channel_columns(tmp_path)


def test_channel_line_without_margin_fails(tmp_path):
    write_channel(tmp_path, rows.CORNERS, "# r1_c0: level 50.90, code 51, p -0.671, every position -0.570 steps\n")
    with pytest.raises(rows.RowsError, match="no margin"):
        rows.channel_columns(tmp_path)
