# Cell drawing description

import contextlib
import runpy
import sys
from dataclasses import dataclass
from pathlib import Path

from symbols import DrawingError, load

PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


@dataclass
class Device:
    name: str
    symbol: str
    x: int
    y: int
    rot: int
    flip: int
    pins: dict
    params: str
    note: str
    note_at: tuple
    labelled: bool


@dataclass
class Port:
    net: str
    kind: str
    at: tuple
    rot: int
    flip: int


@dataclass
class Note:
    text: str
    x: int
    y: int
    size: float
    width: int


def split_pins(pins):
    if isinstance(pins, dict):
        return dict(pins)
    found = {}
    for item in pins.split():
        if "=" not in item:
            raise DrawingError(f"pin assignment {item!r} is not PIN=NET")
        pin, net = item.split("=", 1)
        if not pin or not net:
            raise DrawingError(f"pin assignment {item!r} is not PIN=NET")
        found[pin] = net
    return found


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.devices = []
        self.ports = []
        self.notes = []
        self.supplies = []
        self.labelled = set()
        self.wired = set()
        self.far = 500
        self.supply_reach = 120
        self.label_reach = 250
        self.note_width = 28
        self.origin = (0, 0)

    def offset(self, at):
        if len(at) != 2:
            raise DrawingError(f"position {at!r} is not (x, y)")
        return at[0] + self.origin[0], at[1] + self.origin[1]

    @contextlib.contextmanager
    def shift(self, dx, dy):
        """Place everything inside the block relative to (dx, dy)."""
        saved = self.origin
        self.origin = (saved[0] + dx, saved[1] + dy)
        try:
            yield
        finally:
            self.origin = saved

    def port(self, net, kind, at=None, rot=0, flip=0):
        if kind not in PORT_SYMBOLS:
            raise DrawingError(f"port {net}: kind {kind!r} is not one of {', '.join(PORT_SYMBOLS)}")
        if any(port.net == net for port in self.ports):
            raise DrawingError(f"port {net} given twice")
        self.ports.append(Port(net, kind, None if at is None else self.offset(at), rot, flip))

    def device(self, name, symbol, at, pins, params="", rot=0, flip=0, note=None, note_at=None, labelled=False):
        if any(device.name == name for device in self.devices):
            raise DrawingError(f"device {name} given twice")
        x, y = self.offset(at)
        assigned = split_pins(pins)
        known = [pin.name for pin in load(symbol).pins]
        missing = [pin for pin in known if pin not in assigned]
        unknown = [pin for pin in assigned if pin not in known]
        if missing or unknown:
            raise DrawingError(f"device {name}: pins {' '.join(known)} expected, "
                               f"missing {' '.join(missing) or 'none'}, unknown {' '.join(unknown) or 'none'}")
        self.devices.append(Device(name, symbol, x, y, rot % 4, 1 if flip else 0, assigned, params,
                                   note, note_at, labelled))

    def note(self, text, at, size=0.15, width=None):
        """Free text, wrapped at width characters (note_width unless given)."""
        x, y = self.offset(at)
        self.notes.append(Note(text, x, y, size, width or self.note_width))

    def supply(self, *nets):
        """Supply nets, drawn with a label on each group of pins within supply_reach (vdd, vss)."""
        self.supplies += [net for net in nets if net not in self.supplies]

    def label(self, *nets):
        """Nets joined by labels instead of wires, apart from pins within label_reach of each other."""
        self.labelled.update(nets)

    def wire(self, *nets):
        """Nets wired however far their pins lie apart."""
        self.wired.update(nets)

    def nets(self):
        found = {}
        for device in self.devices:
            for net in device.pins.values():
                found.setdefault(net, None)
        for port in self.ports:
            found.setdefault(port.net, None)
        return list(found)


def read(path, cell):
    """Run a description file, which fills in the sheet it is given."""
    sheet = Sheet(cell)
    if not Path(path).is_file():
        raise DrawingError(f"no description {path}")

    # Let a description import shared blocks from its own folder
    sys.path.insert(0, str(Path(path).resolve().parent))
    try:
        runpy.run_path(str(path), init_globals={"sheet": sheet})
    except DrawingError:
        raise
    except Exception as error:
        raise DrawingError(f"description {path} failed: {type(error).__name__}: {error}") from error
    finally:
        sys.path.pop(0)
    if not sheet.devices:
        raise DrawingError(f"description {path} places no device")
    if not sheet.ports:
        raise DrawingError(f"description {path} gives no port")

    # Catch misspelt and doubly given net styles
    known = set(sheet.nets())
    styles = {"supply": set(sheet.supplies), "label": sheet.labelled, "wire": sheet.wired}
    for style, nets in styles.items():
        unknown = sorted(nets - known)
        if unknown:
            raise DrawingError(f"description {path}: sheet.{style} names {' '.join(unknown)}, which no pin carries")
    for first, second in (("supply", "label"), ("supply", "wire"), ("label", "wire")):
        both = sorted(styles[first] & styles[second])
        if both:
            raise DrawingError(f"description {path}: {' '.join(both)} given to both sheet.{first} and sheet.{second}")
    return sheet
