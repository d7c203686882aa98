#!/usr/bin/env python3
# Datasheet generator

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")

# source of each bench's figures
SOURCES = {
    "prescaler": "extracted layout",
    "prescaler_order": "extracted layout",
    "loop": "schematic",
    "loop_n31": "schematic",
    "divider": "schematic with the extracted prescaler",
    "vco": "schematic",
    "coil": "schematic",
    "pump": "schematic",
    "buffer": "schematic",
    "bias": "schematic",
    "lockdet": "schematic",
    "model": "model",
    "model_loop": "model",
    "logic": "RTL",
    "logic_reset": "RTL",
    "logic_flow": "routed layout",
    "spur": "schematic with a phase-domain oscillator",
}

UNITS = {"deg": "°", "us": "µs"}
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class SheetError(Exception):
    pass


@dataclass
class Row:
    config: str
    name: str
    bench: str
    figure: str
    about: str
    unit: str
    least: float | None
    most: float | None
    stretch: bool
    corners: list
    conditions: list
    samples: int = 0
    values: dict = field(default_factory=dict)
    signoff_status: str = ""


# inputs

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path} is garbled: {error}") from None


def read_limits(path, config):
    """Rows of a limits or configuration file, with the file it includes."""
    data = read_toml(path)
    specs = []
    if "include" in data:
        specs += read_limits(ROOT / data["include"] if not Path(data["include"]).is_absolute() else data["include"], config)
    for spec in data.get("spec", []):
        try:
            bench = spec["figure"].split(".")[0]
            at = spec.get("at", {})
            conditions = [""]
            if at:
                conditions = condition_list(at)
            specs.append(Row(
                config=config, name=spec["name"], bench=bench, figure=spec["figure"], about=spec["about"], unit=spec.get("unit", ""),
                least=spec.get("min"), most=spec.get("max"), stretch=spec.get("stretch", False),
                corners=spec.get("corners", ["tt"] if spec.get("samples") else list(CORNERS)),
                conditions=conditions, samples=spec.get("samples", 0)))
        except (KeyError, AttributeError) as error:
            raise SheetError(f"{path}: a spec row lacks {error}") from None
    return specs


def condition_list(at):
    """Condition strings as signoff writes them ('temp=125 vdd=1.14'), one for each listed value."""
    lists = [(key, value if isinstance(value, list) else [value]) for key, value in sorted(at.items())]
    found = [""]
    for key, values in lists:
        found = [f"{before} {key}={value:g}".strip() for before in found for value in values]
    return found


SAMPLE = re.compile(r" sample \d+$")


def read_values(path):
    """Values by row and place, as the run's values.csv holds them."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise SheetError(f"{path} has the header {reader.fieldnames}, not row,where,value,unit,netlist")
            values = {}
            for number, line in enumerate(reader, start=2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise SheetError(f"{path}:{number}: garbled value {line['value']!r}") from None
                if not math.isfinite(value) or not line["where"]:
                    raise SheetError(f"{path}:{number}: garbled line")
                # fold mismatch samples into their corner, so that the worst one is judged
                where = SAMPLE.sub("", line["where"])
                values.setdefault(line["row"], {}).setdefault(where, []).append(value)
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    return values


def read_table(path):
    """(about, status) of each row of the run's table.md, in order."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise SheetError(f"{path} does not start with the sign-off table's header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SheetError(f"{path}:{number}: expected 8 cells, found {len(cells)}")
        rows.append((cells[0], cells[7]))
    return rows


def read_later(path, run):
    """Rows measured after the run, by name: the later run, its source and its figures or misses by corner.

    The file names the run that these figures follow; for any other run it is refused, since that run's
    own tables then give the row."""
    data = read_toml(path)
    rows = data.get("row", [])
    if rows and data.get("follows") != run:
        raise SheetError(f"{path} holds figures measured after the {data.get('follows')}, not after the {run}: "
                         f"take them out once the run's own tables give those rows")
    later = {}
    for entry in rows:
        try:
            name, measured, source = entry["name"], entry["run"], entry["source"]
            values = {corner: float(value) for corner, value in entry.get("values", {}).items()}
            missed = list(entry.get("missed", []))
        except (KeyError, TypeError, ValueError) as error:
            raise SheetError(f"{path}: row {entry.get('name')} is garbled ({error})") from None
        unknown = (set(values) | set(missed)) - set(CORNERS)
        if unknown or set(values) & set(missed):
            raise SheetError(f"{path}: row {name} names a corner twice or an unknown corner")
        later[name] = {"run": measured, "source": source, "values": values, "missed": missed}
    return later


def read_pending(path):
    """Reasons by key; a key and its reason are parted by spaces."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SheetError(f"cannot read {path}: {error.strerror}") from None
    reasons = {}
    for line in lines:
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def attach(rows, values, table, source):
    """Give each row its values and the run's verdict; the table must list the same rows in order."""
    if len(table) != len(rows):
        raise SheetError(f"{source} lists {len(table)} rows, the limits {len(rows)}")
    for row, (about, status) in zip(rows, table):
        if about != row.about:
            raise SheetError(f"{source}: row {row.name} is '{about}' in the table")
        row.values = values.get(row.name, {})
        row.signoff_status = status


# judging and wording

def within(row, value):
    return (row.least is None or value >= row.least) and (row.most is None or value <= row.most)


def judged(row, values):
    """The value judged against the limit where a place has several (N = 31 and N = 32)."""
    if row.least is not None and row.most is None:
        return min(values)
    if row.most is not None and row.least is None:
        return max(values)
    return max(values, key=lambda value: max(value - row.most, row.least - value))


def number(value):
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


def unit_text(unit):
    unit = UNITS.get(unit, unit)
    return f" {unit}" if unit and unit != "°" else unit


def limit_text(row):
    unit = unit_text(row.unit)
    if row.least is not None and row.most is not None:
        return f"{number(row.least)} to {number(row.most)}{unit}"
    if row.least is not None:
        return f"≥ {number(row.least)}{unit}"
    return f"≤ {number(row.most)}{unit}"


def condition_text(condition):
    words = []
    for part in condition.split():
        key, _, value = part.partition("=")
        words.append({"temp": f"{value} °C", "vdd": f"{value} V"}.get(key, part))
    return ", ".join(words)


def pending_key(row):
    return f"{row.config}:spec:{row.name}"


def reason_for(row, rows, pending):
    """The row's pending reason; a stretch row without one shares its main row's."""
    reason = pending.get(pending_key(row))
    if reason is None and row.stretch:
        for other in rows:
            if other.figure == row.figure and not other.stretch and pending_key(other) in pending:
                return pending[pending_key(other)]
    return reason


def sheet_rows(rows, pending, later):
    """Table lines and the open rows' reasons."""
    lines, open_rows = [], []
    for row in rows:
        source = SOURCES.get(row.bench)
        if source is None:
            raise SheetError(f"bench {row.bench} of row {row.name} has no source in the generator")
        reason = reason_for(row, rows, pending)
        measured = later.get(row.name) if row.config == "pll" else None
        values, missed_later = row.values, []
        if measured is not None:
            # the run's figures came from a bench since replaced: the later run's, or its misses
            if len(row.conditions) != 1:
                raise SheetError(f"row {row.name} has conditions, which a later figure cannot give")
            source = f"{measured['source']} ({measured['run']})"
            values = {corner: [value] for corner, value in measured["values"].items()}
            missed_later = measured["missed"]
        for condition in row.conditions:
            label = row.name + (f" at {condition_text(condition)}" if condition else "")
            if row.samples:
                label += f" (worst of {row.samples} mismatch samples)"
            if row.stretch:
                label += " (stretch)"
            cells, missed = [], []
            for corner in CORNERS:
                where = f"{corner} {condition}".strip()
                found = values.get(where)
                if corner in missed_later:
                    cells.append("missed")
                    missed.append(corner)
                    continue
                if corner not in row.corners:
                    cells.append("")
                elif found is None:
                    cells.append("")
                else:
                    value = judged(row, found)
                    cells.append(number(value) + unit_text(row.unit))
                    if not within(row, value):
                        missed.append(corner)
            ran = [corner for corner in row.corners
                   if f"{corner} {condition}".strip() in values or corner in missed_later]
            if not ran:
                if reason is None:
                    raise SheetError(f"row {row.name} has no value at {condition or 'its corners'} and no pending reason")
                status = "not built yet" if "not built" in reason else "not measured"
                open_rows.append((label, reason))
            elif len(ran) < len(row.corners):
                raise SheetError(f"row {row.name} lacks a value at {sorted(set(row.corners) - set(ran))}")
            elif missed:
                status = f"missed at {', '.join(missed)}"
                if reason is not None:
                    status += ", listed"
                    open_rows.append((label, reason))
                elif not row.stretch:
                    raise SheetError(f"row {row.name} is missed at {', '.join(missed)} and not on the pending list")
            else:
                status = "met"
                if pending_key(row) in pending and len(row.conditions) == 1:
                    raise SheetError(f"row {row.name} is on the pending list, yet met in the {'later figures' if measured else 'run'}: "
                                     f"a row listed after the run needs its later figures")

            # check the verdict against the run's own, unless a later run measured the row
            if (measured is None and ran and row.signoff_status.startswith("missed") != bool(missed)
                    and len(row.conditions) == 1):
                raise SheetError(f"row {row.name} is '{row.signoff_status}' in the run's table, here {status}")
            lines.append(f"| {label} | {row.about} | {' | '.join(cells)} | {limit_text(row)} | {status} | {source} |")
    return lines, open_rows


def figures_section(rows, pending, run, later):
    lines, open_rows = sheet_rows(rows, pending, later)
    unless = "" if not later else ", except in the rows whose source names a later run"
    header = [
        f"Every figure below comes from the {run}{unless}.",
        "Where one corner gives several values (N = 31 and N = 32), the one judged against the limit is shown.",
        "",
        "| row | figure | tt | slow | fast | limit | status | source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    text = header + lines
    if open_rows:
        text += ["", "### Open rows", "", "| row | reason |", "|---|---|"]
        text += [f"| {label} | {reason} |" for label, reason in open_rows]
    return "\n".join(text)


def render(template, fields):
    def fill(match):
        key = match.group(1)
        if key not in fields:
            raise SheetError(f"the template asks for {{{{{key}}}}}, which the generator does not give")
        return fields[key]
    return PLACEHOLDER.sub(fill, template)


def build(run, template, configs, pending, later):
    """The datasheet's text; configs holds (name, limits file, run folder) for each configuration."""
    if not run.strip():
        raise SheetError("the run's name is empty")
    rows = []
    for name, limits, folder in configs:
        print(f"datasheet: reading {name} from {folder}", flush=True)
        found = read_limits(limits, name)
        attach(found, read_values(Path(folder) / "values.csv"), read_table(Path(folder) / "table.md"), f"{folder}/table.md")
        rows += found
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise SheetError(f"cannot read {template}: {error.strerror}") from None
    measured = read_later(later, run)
    since = f", with the rows measured since from {Path(later).name}" if measured else ""
    notice = (f"This datasheet is generated by tools/datasheet.py (`make datasheet`) from its template, "
              f"{Path(template).name}, and the tables of the {run}{since}. Edit the template, not this file.")
    return render(text, {"notice": notice, "run": run, "figures": figures_section(rows, read_pending(pending), run, measured)})


def main():
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off run's tables")
    parser.add_argument("--run", required=True, help="the run's name, as the datasheet gives it")
    parser.add_argument("--build", default="build/signoff", help="the run's sign-off folder")
    parser.add_argument("--template", default="doc/datasheet.template.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--later", default="doc/datasheet.later.toml",
                        help="figures of rows measured after the run, which that run's tables do not give")
    parser.add_argument("--out", default="doc/datasheet.md")
    options = parser.parse_args()

    configs = [
        ("pll", "signoff/pll.limits.toml", Path(options.build) / "pll/spec"),
        ("prescaler", "signoff/prescaler.toml", Path(options.build) / "prescaler/spec"),
    ]
    try:
        text = build(options.run, options.template, configs, options.pending, options.later)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"datasheet: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
