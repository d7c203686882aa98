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


def sheet(folder, later=None):
    if later is None:
        later = folder / "none.toml"
        later.write_text("# no later figures\n")
    return datasheet.build(RUN, CASE / "template.md", [("pll", CASE / "limits.toml", folder)], CASE / "pending", later)


def edit(folder, name, old, new):
    """Replace the first place of a text in one of the case's copied files."""
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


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


# each case's copied files edited into a fault, and the message that the generator must give
FAULTS = {
    "a garbled value": ([("values.csv", "491.061", "49x.061")], "garbled value"),
    "a table row with a cell missing": ([("table.md", "| met on the schematic |\n", "|\n")], "expected 8 cells"),
    "an unmet row that is not pending": ([("values.csv", "jitter,slow,675.371", "jitter,slow,1675.371")],
                                         "not on the pending list"),
    "a pending row that the run gives as met, without later figures": (
        [("values.csv", "supply_dj,slow,9.08675", "supply_dj,slow,7.0"),
         ("table.md", "missed on the schematic", "met on the schematic")], "on the pending list, yet met"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails(tmp_path, fault):
    print(f"{fault} fails")
    folder = copy_case(tmp_path)
    edits, message = FAULTS[fault]
    for name, old, new in edits:
        edit(folder, name, old, new)
    with pytest.raises(datasheet.SheetError, match=message):
        sheet(folder)


def test_later_figures_replace_the_run(tmp_path):
    print("a row measured after the run takes the later figures, misses and source")
    folder = copy_case(tmp_path)
    text = sheet(folder, CASE / "later.toml")
    row = [line for line in text.splitlines() if line.startswith("| supply_dj | supply ripple")]
    assert row == ["| supply_dj | supply ripple jitter | missed | 13.87 ps | missed | ≤ 8 ps | missed at tt, slow, fast, "
                   "listed | model, later bench (later bench at slow) |"]
    assert f"comes from the {RUN}, except in the rows whose source names a later run." in text


def test_later_figures_of_another_run_fail(tmp_path):
    print("later figures that follow another run are refused")
    folder = copy_case(tmp_path)
    later = tmp_path / "later.toml"
    later.write_text((CASE / "later.toml").read_text().replace('follows = "test run"', 'follows = "older run"'))
    with pytest.raises(datasheet.SheetError, match="not after the test run"):
        sheet(folder, later)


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
