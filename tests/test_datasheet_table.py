from pathlib import Path

import pytest

import datasheet_table
from datasheet_table import TableError, read_rows, read_values, table_lines

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
CONFIG = CASES / "datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"


def rows():
    return read_rows(CONFIG, ROOT)


def table(values=VALUES):
    lines = table_lines(rows(), read_values(values, rows()), "build/runs/example", "example.toml")
    cells, current = {}, None
    for line in lines:
        if line.startswith("   * - "):
            current = line[len("   * - ") :].strip("`")
            cells[current] = []
        elif line.startswith("     -") and current:
            cells[current].append(line[len("     -") :].strip())
    return lines, cells


def test_included_rows_come_first():
    assert [row["name"] for row in rows()] == ["leak", "margin", "trip", "spread", "typical_only", "unmeasured", "ratio"]


def test_worst_at_each_corner():
    _, cells = table()
    # description, limit, unit, tt, slow_cold, fast_hot, source
    assert cells["leak"][1:] == ["at most 3", "uA", "2.5", "2.75", "2.25", "schematic, extracted"]
    assert cells["margin"][3:6] == ["50", "60", "80"]
    assert cells["trip"][1] == "-6 to 6"
    assert cells["trip"][3:6] == ["-1.25", "-4.5", "5.5"]
    assert cells["ratio"][2:6] == ["", "4.5", "3.5", "12"]


def test_rows_without_limit_or_value():
    _, cells = table()
    assert cells["spread"][1] == "none, stretch"
    assert cells["spread"][3:6] == ["0.4 to 1.9", "0.7", "0.3"]
    assert cells["typical_only"][3:6] == ["5.5", "not required", "not required"]
    assert cells["unmeasured"][3:7] == ["not measured", "not measured", "not measured", "none"]


def test_header_names_generator_and_run():
    lines, _ = table()
    assert "python/datasheet_table.py" in lines[0]
    assert "build/runs/example" in lines[0]
    assert lines[1].startswith("..")


@pytest.mark.parametrize(
    "line, message",
    [
        ("leak,tt,2.5x,uA,schematic", "not a number"),
        ("leak,tt,nan,uA,schematic", "not finite"),
        ("leak,tt,2.5,uA", "fields"),
        ("leak,tt,2.5,mA,schematic", "unit"),
        ("leak,nominal,2.5,uA,schematic", "corner"),
        ("gain,tt,2.5,uA,schematic", "not in the configuration"),
        ("leak,tt,2.5,uA,", "netlist"),
    ],
)
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + line + "\n")
    with pytest.raises(TableError, match=message):
        read_values(path, rows())


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\n" + "\n".join(VALUES.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(TableError, match="first line"):
        read_values(path, rows())


def test_missing_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(TableError, match="missing"):
        read_rows(tmp_path / "absent.toml", ROOT)
    monkeypatch.chdir(ROOT)
    out = tmp_path / "table.rst"
    assert datasheet_table.main([str(tmp_path), "--config", str(CONFIG), "--out", str(out)]) == 1
    assert not out.exists()


def test_run_folder_named_from_build(tmp_path):
    from datasheet_table import project_path

    folder = tmp_path / "clone" / "build" / "signoff" / "dacsmoothingfilter"
    folder.mkdir(parents=True)
    assert project_path(folder) == "build/signoff/dacsmoothingfilter"
    assert project_path(tmp_path / "elsewhere") == "elsewhere"
