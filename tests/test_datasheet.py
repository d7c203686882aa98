# Datasheet generator tests

import shutil
from pathlib import Path

import pytest

from tools import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet"
RUN = "test run"


def copy_case(tmp_path):
    folder = tmp_path / "pll"
    folder.mkdir()
    for name in ("table.md", "values.csv"):
        shutil.copy(CASE / name, folder / name)
    return folder


def sheet(folder):
    return datasheet.build(RUN, CASE / "template.md", [("pll", CASE / "limits.toml", folder)], CASE / "pending")


def test_known_rows(tmp_path):
    print("build the sheet from the small case")
    text = sheet(copy_case(tmp_path))
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| row")]
    assert rows == (CASE / "expected.md").read_text().splitlines()
    assert f"comes from the {RUN}." in text


def test_missing_table_fails(tmp_path):
    print("a run without table.md fails")
    folder = copy_case(tmp_path)
    (folder / "table.md").unlink()
    with pytest.raises(datasheet.SheetError, match="cannot read"):
        sheet(folder)


def test_garbled_value_fails(tmp_path):
    print("a garbled value fails")
    folder = copy_case(tmp_path)
    text = (folder / "values.csv").read_text().replace("491.061", "49x.061")
    (folder / "values.csv").write_text(text)
    with pytest.raises(datasheet.SheetError, match="garbled value"):
        sheet(folder)


def test_garbled_table_fails(tmp_path):
    print("a table row with a cell missing fails")
    folder = copy_case(tmp_path)
    text = (folder / "table.md").read_text().replace("| met on the schematic |\n", "|\n", 1)
    (folder / "table.md").write_text(text)
    with pytest.raises(datasheet.SheetError):
        sheet(folder)


def test_unmet_row_off_pending_fails(tmp_path):
    print("an unmet row that is not pending fails")
    folder = copy_case(tmp_path)
    text = (folder / "values.csv").read_text().replace("jitter,slow,675.371", "jitter,slow,1675.371")
    (folder / "values.csv").write_text(text)
    with pytest.raises(datasheet.SheetError, match="unmet"):
        sheet(folder)


@pytest.mark.parametrize("order", [(-50.0, -60.0), (-60.0, -50.0)])
def test_worst_sample_judged(tmp_path, order):
    print(f"mismatch samples {order} fold into tt, and the worst is judged")
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    lines += [f"spur,tt sample {index},{value},dBc,schematic" for index, value in enumerate(order, start=1)]
    path.write_text("\n".join(lines) + "\n")
    values = datasheet.read_values(path)
    assert values == {"spur": {"tt": list(order)}}
    row = datasheet.Row(config="pll", name="spur", bench="spur", figure="spur.dbc", about="", unit="dBc",
                        least=None, most=-42.0, stretch=False, corners=["tt"], conditions=[""], samples=2)
    assert datasheet.judged(row, values["spur"]["tt"]) == -50.0
