"""Datasheet characteristics table from a run's values."""

import pytest

from measure import characteristics


def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")


def every_row(value=1.0):
    return [(row, corner, value, "x") for row, *_ in characteristics.ROWS for corner in ("tt", "ss_hot")]


def every_row_but(name, readings=()):
    """Every row at two corners, with the row named given these readings in place of its own."""
    return [row for row in every_row() if row[0] != name] + list(readings)


def table_of(tmp_path, rows):
    """The table typed out from these values, and its minimum, typical, maximum and unit cells by parameter."""
    write_values(tmp_path / "values.csv", rows)
    text, missing = characteristics.table(characteristics.read_values(tmp_path / "values.csv"))
    assert not missing

    def cells(parameter):
        block = text.split(parameter, 1)[1].split("* -", 1)[0]
        return [line.strip("- ").strip() for line in block.strip().splitlines()][1:5]

    return text, cells


def test_minimum_typical_maximum(tmp_path):
    print("characteristics: f0 over two corners")
    _, cells = table_of(tmp_path, every_row_but("f0", [("f0", "tt", 499.7, "kHz"), ("f0", "ss_hot", 499.99, "kHz"),
                                                       ("f0", "ss_cold", 499.39, "kHz")]))
    assert cells("f0, second-order fit to the step") == ["499.39", "499.7", "499.99", "kHz"]


def test_missing_row_is_reported(tmp_path):
    print("characteristics: a row without a value")
    write_values(tmp_path / "values.csv", every_row_but("sfdr"))
    _, missing = characteristics.table(characteristics.read_values(tmp_path / "values.csv"))
    assert missing == ["sfdr"]


def test_garbled_value_fails(tmp_path):
    print("characteristics: a value that is not a number")
    write_values(tmp_path / "values.csv", [("f0", "tt", "nan-ish", "kHz")])
    with pytest.raises(SystemExit):
        characteristics.read_values(tmp_path / "values.csv")


def test_datasheet_markers(tmp_path):
    print("characteristics: the table lands between the markers")
    write_values(tmp_path / "values.csv", every_row())
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(f"Title\n\n{characteristics.BEGIN}\nold\n{characteristics.END}\n\nTail\n")
    status = characteristics.main([str(tmp_path / "values.csv"), "--datasheet", str(sheet), "--run", "a test run"])
    assert status == 0
    text = sheet.read_text()
    assert "\nold\n" not in text and "Tail" in text and "list-table" in text and "a test run" in text


def test_withheld_minimum(tmp_path):
    print("characteristics: the SFDR's least reading is not stated")
    text, cells = table_of(tmp_path, every_row_but("sfdr", [("sfdr", "tt", 97.6, "dB"), ("sfdr", "ss_cold", 86.4, "dB"),
                                                            ("sfdr", "ss_hot", 91.2, "dB")]))
    assert cells("SFDR, 0.6 Vppd at fclk/64") == ["at least 60, see below", "97.6", "97.6", "dB"]
    assert "86.4" not in text
    assert text.rstrip().endswith("so the table gives no minimum for it.")
