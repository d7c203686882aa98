# xschem symbols

import math
import os
import re
import shutil
from dataclasses import dataclass, field

# Text sizes of xschem's SVG output, in sheet units for a text size of 1
CHAR_WIDTH = 30.0
LINE_HEIGHT = 50.0


class DrawingError(Exception):
    pass


@dataclass
class Pin:
    name: str
    x: float
    y: float
    exit: tuple


@dataclass
class Text:
    text: str
    x: float
    y: float
    rot: int
    flip: int
    size: float
    layer: int


@dataclass
class Symbol:
    path: str
    kind: str
    pins: list
    body: tuple
    texts: list = field(default_factory=list)


def library_path():
    """Folders searched for symbols, in the order of the kit's xschemrc."""
    folders = []
    program = shutil.which("xschem")
    if program:
        share = os.path.join(os.path.dirname(os.path.dirname(os.path.realpath(program))), "share", "xschem")
        folders += [os.path.join(share, "xschem_library", "devices"), os.path.join(share, "xschem_library")]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folders.append(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "xschem"))
    return folders


def brace_group(text, index):
    """Return the text inside the brace group that opens at index, and the index after it."""
    depth, position = 1, index + 1
    while position < len(text):
        char = text[position]
        if char == "\\":
            position += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[index + 1:position], position + 1
        position += 1
    raise DrawingError("unbalanced braces")


def blocks(text):
    """Yield (tag, name, fields, attribute text) for each object of a .sch or .sym file."""
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position >= len(text):
            return
        tag = text[position]
        position += 1
        name = None
        if tag in "TC":
            opening = text.index("{", position)
            name, position = brace_group(text, opening)
        opening = text.find("{", position)
        if opening < 0:
            raise DrawingError(f"object {tag} has no attribute block")
        fields = text[position:opening].split()
        body, position = brace_group(text, opening)
        yield tag, name, fields, body


def attributes(text):
    """Parse name=value pairs, with values quoted or bare."""
    found = {}
    for match in re.finditer(r'(\w+)=("(?:[^"\\]|\\.)*"|\S*)', text):
        value = match.group(2)
        if value.startswith('"'):
            value = value[1:-1]
        found[match.group(1)] = value
    return found


def transform(x, y, rot, flip):
    """Map symbol coordinates to sheet coordinates as xschem does (flip first)."""
    if flip:
        x = -x
    for _ in range(rot % 4):
        x, y = -y, x
    return x, y


def text_box(text, label, rot=0, flip=0):
    """Box of a text after its owner's rotation and flip, relative to the owner's origin."""
    lines = label.split("\n")
    width = max(len(line) for line in lines) * CHAR_WIDTH * text.size
    height = len(lines) * LINE_HEIGHT * text.size
    right = -width if text.flip else width
    corners = [(0, 0), (right, 0), (0, height), (right, height)]
    points = []
    for dx, dy in corners:
        dx, dy = transform(dx, dy, text.rot, 0)
        points.append(transform(text.x + dx, text.y + dy, rot, flip))
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    return min(xs), min(ys), max(xs), max(ys)


def exit_direction(pin, lines, body):
    """Direction in which a wire leaves a pin: along the lead that ends on it, else out of the body."""
    for x1, y1, x2, y2 in lines:
        for (ax, ay), (bx, by) in (((x1, y1), (x2, y2)), ((x2, y2), (x1, y1))):
            if abs(ax - pin[0]) < 0.6 and abs(ay - pin[1]) < 0.6 and (ax, ay) != (bx, by):
                if ay == by:
                    return (1, 0) if ax > bx else (-1, 0)
                if ax == bx:
                    return (0, 1) if ay > by else (0, -1)
    left, top, right, bottom = body
    distances = {(0, -1): pin[1] - top, (0, 1): bottom - pin[1], (-1, 0): pin[0] - left, (1, 0): right - pin[0]}
    return min(distances, key=distances.get)


def parse_symbol(path, text):
    kind = ""
    pins, lines, points, texts = [], [], [], []
    for tag, name, numbers, body in blocks(text):
        values = []
        for number in numbers:
            try:
                values.append(float(number))
            except ValueError:
                pass
        if tag == "K":
            kind = attributes(body).get("type", "")
        elif tag == "B" and len(values) >= 5:
            layer, x1, y1, x2, y2 = values[:5]
            properties = attributes(body)
            if layer == 5 and "name" in properties:
                pins.append((properties["name"], (x1 + x2) / 2, (y1 + y2) / 2, properties.get("sim_pinnumber")))
            else:
                points += [(x1, y1), (x2, y2)]
        elif tag == "L" and len(values) >= 5:
            lines.append(tuple(values[1:5]))
            points += [tuple(values[1:3]), tuple(values[3:5])]
        elif tag == "P" and len(values) >= 2:
            count = int(values[1])
            coordinates = values[2:2 + 2 * count]
            points += list(zip(coordinates[0::2], coordinates[1::2]))
        elif tag == "A" and len(values) >= 6:
            x, y, radius, start, sweep = values[1:6]
            for step in range(9):
                angle = math.radians(start + sweep * step / 8)
                points.append((x + radius * math.cos(angle), y - radius * math.sin(angle)))
        elif tag == "T" and name is not None and len(values) >= 5:
            layer = int(attributes(body).get("layer", 0))
            if "spice_get" in name or layer == 15:
                continue
            texts.append(Text(name, values[0], values[1], int(values[2]), int(values[3]), values[4], layer))
    points += [(x, y) for _, x, y, _ in pins]
    xs = [p[0] for p in points] or [0]
    ys = [p[1] for p in points] or [0]
    body = (min(xs), min(ys), max(xs), max(ys))
    if any(number is not None for *_, number in pins):
        pins.sort(key=lambda pin: int(pin[3]) if pin[3] is not None else 1 << 30)
    found = [Pin(name, x, y, exit_direction((x, y), lines, body)) for name, x, y, _ in pins]
    return Symbol(path, kind, found, body, texts)


_cache = {}


def load(reference):
    """Find a symbol by the name an instance gives it and read its pins."""
    if reference in _cache:
        return _cache[reference]
    for folder in library_path():
        path = os.path.join(folder, reference)
        if os.path.isfile(path):
            with open(path, encoding="utf-8") as handle:
                symbol = parse_symbol(reference, handle.read())
            _cache[reference] = symbol
            return symbol
    raise DrawingError(f"symbol {reference} not found in {':'.join(library_path())}")
