"""Tests of the datasheet's readers and figure of merit."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| decision time | at most 1.5 | 0.54 | ns | ss_hot | 0.24 | 0.54 | met on the schematic |
| delay range | at least 200 | 275 | ps | ff_cold | 275 | 371 | met on the extracted layout |
"""

VALUES = """row,where,value,unit,netlist
sndr,tt,45.5,dB,model
sndr,ss_cold,44.25,dB,model
power,tt,0.541,mW,schematic
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_table(tmp_path):
    rows = datasheet.read_table(write(tmp_path, "table.md", TABLE))
    assert [row["Where"] for row in rows] == ["ss_hot", "ff_cold"]
    assert rows[1]["Status"] == "met on the extracted layout"


def test_table_with_other_columns_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(write(tmp_path, "table.md", TABLE.replace("| Least |", "| Lowest |")))


def test_table_with_a_short_row_fails(tmp_path):
    broken = TABLE + "| power | at most 1.5 | 0.54 |\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(write(tmp_path, "table.md", broken))


def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(tmp_path / "table.md")


def test_values(tmp_path):
    values = datasheet.read_values(write(tmp_path, "values.csv", VALUES))
    assert values[("sndr", "ss_cold")] == (44.25, "dB", "model")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "values.csv", VALUES.replace("44.25", "44.2x")))


def test_values_without_a_column_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, "values.csv", VALUES.replace(",netlist", "")))


def test_worst_in_both_orders(tmp_path):
    forward = datasheet.read_values(write(tmp_path, "a.csv", VALUES))
    swapped = VALUES.replace("45.5", "TMP").replace("44.25", "45.5").replace("TMP", "44.25")
    backward = datasheet.read_values(write(tmp_path, "b.csv", swapped))
    assert datasheet.worst(forward, "sndr", highest=False) == (44.25, "ss_cold")
    assert datasheet.worst(backward, "sndr", highest=False) == (44.25, "tt")
    assert datasheet.worst(forward, "sndr") == (45.5, "tt")
    assert datasheet.worst(backward, "sndr") == (45.5, "ss_cold")


def test_worst_of_a_missing_row_fails(tmp_path):
    values = datasheet.read_values(write(tmp_path, "values.csv", VALUES))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst(values, "residual_skew_late")


def test_figure_of_merit():
    # 8.00 effective bits at 1 mW and 32 MS/s: 1e-3 / (256 * 32e6) = 122.07 fJ
    fom = datasheet.walden_fom(1e-3, 6.02 * 8 + 1.76, 32e6)
    assert fom == pytest.approx(122.07e-15, rel=1e-3)
    assert datasheet.walden_fom(1e-3, 6.02 * 7 + 1.76, 32e6) == pytest.approx(2 * fom, rel=1e-3)


def test_figure_of_merit_needs_power():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.walden_fom(0.0, 45.0, 32e6)


def test_garbled_delay_file_fails(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "delay_line" / corner
        folder.mkdir(parents=True)
        lines = [f"{code} {0.5 + code * 0.003:.4f}" for code in range(128)]
        if corner == "ss_hot":
            lines[40] = "40 0.62x"
        (folder / "delays.dat").write_text("* code delay_ns\n" + "\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_delays(tmp_path)


def test_delay_curves_from_code_zero(tmp_path):
    for corner in datasheet.CORNERS:
        folder = tmp_path / "delay_line" / corner
        folder.mkdir(parents=True)
        lines = [f"{code} {0.5 + code * 0.003:.4f}" for code in range(128)]
        (folder / "delays.dat").write_text("\n".join(lines) + "\n")
    curves = datasheet.corner_delays(tmp_path)
    assert curves["tt"][0] == 0
    assert curves["ff_hot"][127] == pytest.approx(381.0, abs=0.01)


def test_every_row_of_the_project_has_a_source():
    sources = datasheet.row_sources(datasheet.CONFIGS)
    assert sources["sndr"].startswith("model")
    assert sources["delay_max_step"].startswith("extracted delay line")
    assert sources["function_corners"].startswith("transistors")
    assert sources["core_sampler_bandwidth"] == "extracted clock core"


def test_row_named_by_its_about_text(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "offset_row"\nfigure = "offset.offset_mv"\nmax = 3\nabout = "offset sigma"\n'
                    '[[spec]]\nname = "flow_row"\nfigure = "flow.setup_slack_slow_ns"\nmin = 0\n')
    sources = datasheet.row_sources([str(path)])
    assert sources["offset sigma"] == sources["offset_row"] == datasheet.SOURCES["offset"]
    assert sources["flow_row"] == datasheet.SOURCES["flow"]


def test_row_of_an_unknown_testbench_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "mystery"\nfigure = "nobench.figure"\nmax = 1\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_sources([str(path)])


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]\nname = ')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_sources([str(path)])


def test_fresh_clone_names_the_command(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.describe_run(str(tmp_path))
