#!/usr/bin/env python3
# Schematic drawing tool

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drawing  # noqa: E402
import sheet as sheets  # noqa: E402
import xschem  # noqa: E402
from symbols import DrawingError, attributes, blocks  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LABEL_SYMBOLS = {"lab_pin.sym", "lab_wire.sym", "vdd.sym", "gnd.sym"}
SUPPLY_NAMES = {"vdd", "vss", "gnd", "avdd", "avss", "dvdd", "dvss", "vcc", "vee"}


def draw(arguments):
    cell = arguments.cell
    description = Path(arguments.description or ROOT / "cells" / "drawing" / f"{cell}.py")
    target = Path(arguments.target or ROOT / "cells" / f"{cell}.sch")
    folder = Path(arguments.out or ROOT / "build" / "schematic" / cell)
    folder.mkdir(parents=True, exist_ok=True)

    # Place and route
    print(f"reading {description}")
    layout = sheets.read(description, cell)
    print(f"placing {len(layout.devices)} devices and {len(layout.ports)} ports, "
          f"routing {len(layout.nets())} nets")
    result = drawing.Drawing(layout, warn=print).run()
    drawn = folder / f"{cell}.sch"
    drawn.write_text(result.text(relative(description)))
    print(f"wrote {drawn}: {len(result.wires())} wires, {len(result.labels)} labels")

    # Compare with the reference
    reference = Path(arguments.reference) if arguments.reference else target
    if not reference.is_file():
        raise DrawingError(f"no reference {reference} to compare with")
    if reference.suffix == ".sch":
        print(f"netlisting the reference {reference}")
        reference = xschem.netlist(reference, folder / "reference", cell)
    print(f"netlisting {drawn}")
    new = xschem.netlist(drawn, folder / "drawn")
    print(f"comparing {new} with {reference}")
    match, lines = xschem.compare(reference, new, cell, folder)
    for line in lines:
        print(f"  {line}")
    if not match:
        print(f"FAIL: the drawing does not match {reference}; {target} is left as it was")
        return 1

    # Render the drawing, then replace the cell
    render(drawn, folder, arguments.scale, None)
    if not arguments.dry_run and drawn.resolve() != target.resolve():
        shutil.copyfile(drawn, target)
        print(f"wrote {target}")
    print("PASS")
    return 0


def render(schematic, folder, scale, window):
    svg = Path(folder) / (Path(schematic).stem + ".svg")
    png = svg.with_suffix(".png")
    xschem.render(schematic, svg, png, scale, window)
    print(f"drew {svg} and {png}")


def look(arguments):
    schematic = Path(arguments.schematic)
    folder = Path(arguments.out or ROOT / "build" / "schematic" / schematic.stem)
    folder.mkdir(parents=True, exist_ok=True)
    render(schematic, folder, arguments.scale, arguments.window)
    return 0


def start(arguments):
    """Write a first description from an existing .sch: devices, parameters, notes and nets."""
    schematic = Path(arguments.schematic)
    if not schematic.is_file():
        raise DrawingError(f"no schematic {schematic}")
    cell = schematic.stem
    instances, texts = [], []
    for tag, name, fields, body in blocks(schematic.read_text()):
        if tag == "C":
            properties = attributes(body)
            x, y = (int(round(float(value) / 10)) * 10 for value in fields[:2])
            instances.append((name, x, y, int(fields[2]), int(fields[3]), properties.get("name", ""), body))
        elif tag == "T":
            texts.append((name, float(fields[0]), float(fields[1])))

    # Ask xschem for the net on every pin
    devices = [item for item in instances
               if item[0] not in LABEL_SYMBOLS and item[0] not in sheets.PORT_SYMBOLS.values()]
    nodemap = nodemaps(schematic, [item[5] for item in devices])

    # Attach each text to the nearest device below or beside which it stands
    notes, free = {}, []
    for text, x, y in texts:
        nearest = min(devices, key=lambda item: (item[1] - x) ** 2 + (item[2] - y) ** 2, default=None)
        if nearest and (nearest[1] - x) ** 2 + (nearest[2] - y) ** 2 < 120 ** 2 and nearest[5] not in notes:
            notes[nearest[5]] = text
        else:
            free.append((text, x, y))

    lines = [f"# {cell} drawing", ""]
    symbols = {}
    for item in devices:
        short = re.sub(r"\W", "_", Path(item[0]).stem)
        if short[0].isdigit() or short in ("sheet", "import") or short in symbols.values():
            short = f"symbol_{len(symbols)}_{short}"
        symbols.setdefault(item[0], short)
    for symbol, short in symbols.items():
        lines.append(f"{short} = {symbol!r}")
    lines += ["", "# Declare the ports"]
    supplies = []
    for symbol, x, y, rot, flip, name, body in instances:
        for kind, port_symbol in sheets.PORT_SYMBOLS.items():
            if symbol == port_symbol:
                net = attributes(body).get("lab", "")
                lines.append(f"sheet.port({net!r}, {kind!r})")
                if net.lower() in SUPPLY_NAMES:
                    supplies.append(net)
    if supplies:
        lines.append(f"sheet.supply({', '.join(repr(net) for net in supplies)})")
    lines += ["", "# Place the devices"]
    for symbol, x, y, rot, flip, name, body in devices:
        pins = " ".join(f"{pin}={net}" for pin, net in nodemap[name])
        params = " ".join(word for word in split_words(body) if not word.startswith("name="))
        call = f"sheet.device({name!r}, {symbols[symbol]}, ({x}, {y}), {pins!r}, {params!r}"
        if rot or flip:
            call += f", rot={rot}, flip={flip}"
        if name in notes:
            call += f",\n             note={notes[name]!r}"
        lines.append(call + ")")
    if free:
        lines += ["", "# Add the free notes"]
        for text, x, y in free:
            lines.append(f"sheet.note({text!r}, ({int(x)}, {int(y)}))")
    output = "\n".join(lines) + "\n"
    if arguments.output:
        Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.output).write_text(output)
        print(f"wrote {arguments.output}: {len(devices)} devices, {len(notes)} notes beside devices, "
              f"{len(free)} free notes")
    else:
        sys.stdout.write(output)
    return 0


def split_words(body):
    """Attribute words of an instance, keeping quoted values whole."""
    words, current, quoted = [], "", False
    for char in body:
        if char == '"':
            quoted = not quoted
        if char.isspace() and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return words


def nodemaps(schematic, names):
    """Pin and net pairs of every named instance, as xschem connects them."""
    with tempfile.TemporaryDirectory() as folder:
        return read_nodemaps(schematic, names, Path(folder) / "nodemap.txt")


def read_nodemaps(schematic, names, output):
    xschem.require("xschem")
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    script = [f"set out [open {{{output}}} w]"]
    script += [f"puts $out [xschem instance_nodemap {{{name}}}]" for name in names]
    script += ["close $out", "exit"]
    command = ["xschem", "-q", "-x", "--rcfile", str(xschem.kit() / "xschem" / "xschemrc"),
               "--command", "\n".join(script), str(schematic.resolve())]
    result = subprocess.run(command, capture_output=True, text=True)
    if not output.is_file():
        raise DrawingError(f"xschem gave no nets for {schematic}:\n{result.stdout}{result.stderr}")
    found = {}
    for line in output.read_text().splitlines():
        words = line.split()
        if words:
            found[words[0]] = list(zip(words[1::2], words[2::2]))
    missing = [name for name in names if name not in found]
    if missing:
        raise DrawingError(f"xschem gave no nets for {' '.join(missing)}")
    return found


def relative(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description="Draw a cell's schematic from its description.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("draw", help="draw a cell, compare it with its reference and render it")
    command.add_argument("cell")
    command.add_argument("--description", help="description file (cells/drawing/CELL.py)")
    command.add_argument("--reference", help=".sch or .spice to compare with (cells/CELL.sch)")
    command.add_argument("--target", help=".sch to write (cells/CELL.sch)")
    command.add_argument("--out", help="work folder (build/schematic/CELL)")
    command.add_argument("--dry-run", action="store_true", help="check and render, but leave the target alone")
    command.add_argument("--scale", type=float, default=1.0, help="PNG pixels per sheet unit")
    command = commands.add_parser("start", help="write a first description from an existing .sch")
    command.add_argument("schematic")
    command.add_argument("-o", "--output", help="description file to write (standard output)")
    command = commands.add_parser("look", help="render a .sch to SVG and PNG")
    command.add_argument("schematic")
    command.add_argument("--out", help="folder for the images (build/schematic/CELL)")
    command.add_argument("--scale", type=float, default=1.0, help="PNG pixels per sheet unit")
    command.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                         help="sheet area to render")
    arguments = parser.parse_args()
    try:
        return {"draw": draw, "start": start, "look": look}[arguments.command](arguments)
    except DrawingError as error:
        print(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
