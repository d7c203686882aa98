# xschem and netgen runs

import os
import re
import shutil
import subprocess
from pathlib import Path

import svgpng
from symbols import DrawingError


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"


def require(program):
    if shutil.which(program) is None:
        raise DrawingError(f"{program} is not installed")


def netlist(schematic, folder, cell=None):
    """Netlist a .sch with xschem as the Makefile does, naming its subcircuit cell; returns the .spice path."""
    require("xschem")
    schematic = Path(schematic).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    Path(os.path.expanduser("~/.xschem")).mkdir(parents=True, exist_ok=True)
    output = folder / (schematic.stem + ".spice")
    if output.exists():
        output.unlink()
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory",
               "--rcfile", str(kit() / "xschem" / "xschemrc"), "-o", str(folder), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or not output.is_file() or output.stat().st_size == 0:
        raise DrawingError(f"xschem could not netlist {schematic}:\n{result.stdout}{result.stderr}")
    text = output.read_text()
    text = re.sub(r"^\*\*\.subckt ", ".subckt ", text, flags=re.M)
    text = re.sub(r"^\*\+ ", "+ ", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    if cell and cell != schematic.stem:
        text = re.sub(rf"^\.subckt {re.escape(schematic.stem)} ", f".subckt {cell} ", text, flags=re.M)
    output.write_text(text)
    return output


def instances(path):
    """Instance name to its nets and sorted parameter words, from a flat xschem netlist."""
    found = {}
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0]] = (nodes[:-1], sorted(word for word in words[1:] if "=" in word))
    return found


def connections(old, new):
    """Instances whose nets differ by name; benches probe inner nets by name, so renaming counts."""
    return [f"connections of {name}: {' '.join(old[name][0])} became {' '.join(new[name][0])}"
            for name in sorted(set(old) & set(new)) if old[name][0] != new[name][0]]


def subcircuit_ports(path, cell):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, flags=re.M | re.I)
    if not found:
        raise DrawingError(f"{path} has no subcircuit {cell}")
    return [word for word in found.group(1).split() if "=" not in word]


def compare(reference, drawn, cell, folder):
    """Compare two netlists with netgen, then instance by instance; returns (match, report lines)."""
    require("netgen")
    folder = Path(folder).resolve()
    report = folder / "netgen.out"
    if report.exists():
        report.unlink()
    setup = kit() / "netgen" / "ihp-sg13g2_setup.tcl"
    command = ["netgen", "-batch", "lvs", f"{Path(reference).resolve()} {cell}",
               f"{Path(drawn).resolve()} {cell}", str(setup), str(report)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "netgen.log").write_text(result.stdout + result.stderr)
    if not report.is_file():
        raise DrawingError(f"netgen wrote no report:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    text = report.read_text()
    final = re.findall(r"^Final result:\s*(.*)$", text, flags=re.M)
    lines = [f"netgen: {final[-1] if final else 'no final result'}"]
    match = bool(final) and final[-1].strip() == "Circuits match uniquely." and "Property errors" not in text
    if "Property errors" in text:
        lines.append("netgen: property errors were found")
    ports = [subcircuit_ports(path, cell) for path in (reference, drawn)]
    if ports[0] != ports[1]:
        match = False
        lines.append(f"port order {' '.join(ports[0])} became {' '.join(ports[1])}")

    # Check what netgen ignores: parasitic capacitors and parameter values
    old = instances(reference)
    new = instances(drawn)
    for name in sorted(set(old) ^ set(new)):
        match = False
        lines.append(f"instance {name} is only in the {'reference' if name in old else 'drawing'}")
    for name in sorted(set(old) & set(new)):
        if old[name][1] != new[name][1]:
            match = False
            lines.append(f"parameters of {name}: {' '.join(old[name][1])} became {' '.join(new[name][1])}")
    differences = connections(old, new)
    if differences:
        match = False
        lines += differences
    lines.append(f"netgen report: {report}")
    return match, lines


def render(schematic, svg, png, scale=1.0, window=None):
    """Print the sheet to SVG with xschem, then draw that SVG into a PNG."""
    require("xschem")
    schematic = Path(schematic).resolve()
    svg = Path(svg).resolve()
    text = schematic.read_text()
    xs, ys = [], []
    for match in re.finditer(r"^[CNT] (?:\{[^}]*\} )?(-?[\d.]+) (-?[\d.]+)", text, flags=re.M):
        xs.append(float(match.group(1)))
        ys.append(float(match.group(2)))
    if not xs:
        raise DrawingError(f"{schematic} is empty")
    if window is None:
        window = (min(xs) - 150, min(ys) - 100, max(xs) + 350, max(ys) + 150)
    width = max(400, int((window[2] - window[0]) * scale))
    height = max(300, int((window[3] - window[1]) * scale))
    area = " ".join(str(value) for value in window)
    command = ["xschem", "-q", "-x", "--rcfile", str(kit() / "xschem" / "xschemrc"),
               "--command", f"xschem print svg {svg} {width} {height} {area}; exit", str(schematic)]
    if svg.exists():
        svg.unlink()
    result = subprocess.run(command, capture_output=True, text=True)
    if not svg.is_file():
        raise DrawingError(f"xschem printed no SVG:\n{result.stdout}{result.stderr}")
    if png:
        svgpng.convert(svg, png)
    return svg
