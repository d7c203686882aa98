# Schematic drawing tool

The tool draws a cell's xschem schematic from a short description in Python. You place each device by function and name the net on each of its pins. The tool reads the pin positions from the symbols of the PDK, joins the pins of each net with Manhattan wires, puts labels on supplies and on nets that have to cross far, and writes `cells/CELL.sch`. It then netlists the new sheet with xschem, compares it with the sheet it replaces using netgen, and renders it to SVG and PNG so that you can look at it.

## Describing a cell

A description is `cells/drawing/CELL.py`. The tool runs it with a ready-made object `sheet`, and the file calls its methods.

| Call | Meaning |
| --- | --- |
| `sheet.port(net, kind, at=None)` | Cell port, in subcircuit order. `kind` is `in`, `out` or `inout`. Ports without `at` are placed at the edges. |
| `sheet.device(name, symbol, at, pins, params, rot=0, flip=0, note=None)` | One device. `pins` is `"D=out G=in S=vss B=vss"`, `params` the instance attributes apart from the name. `note` is the reason for its size and is placed to the right of the device. |
| `sheet.note(text, at, size=0.15, width=28)` | Free text, for example one size reason shared by a group of devices, wrapped at `width` characters. |
| `sheet.supply(net, ...)` | Supply nets. Nearby pins are wired together and each group gets one label. |
| `sheet.label(net, ...)` | Nets drawn like supplies (a clock that reaches every flip-flop). |
| `sheet.wire(net, ...)` | Nets wired however far apart their pins are. |
| `with sheet.shift(dx, dy):` | Everything placed inside the block moves by (dx, dy). |

Positions are sheet units and must be multiples of 10, so that every pin lands on the wire grid. `rot` and `flip` follow xschem (flip first, then quarter turns). A net whose pins lie farther apart than `sheet.far` (500 units) is split into groups, and each group gets a label. Because the description is Python, repeated blocks such as the bits of a counter are written once as a function and called for each bit.

A first description can be written from an existing sheet. It holds every device with its parameters, the net on each pin (taken from xschem) and the texts, each attached to the nearest device. Only the placement then needs hand work:

```
python3 tools/schematic/draw.py start cells/pcounter.sch -o cells/drawing/pcounter.py
```

## Drawing and checking

```
python3 tools/schematic/draw.py draw pcounter
```

The tool writes `build/schematic/pcounter/pcounter.sch`, netlists it and the current `cells/pcounter.sch` with xschem, and compares the two netlists with netgen and the kit's setup file. It also compares the port order and every instance's parameters, because netgen ignores the values of the wire-load capacitors. Only when everything matches is `cells/pcounter.sch` replaced, and the run ends with `PASS`. Otherwise it prints the differences and ends with `FAIL`. Use `--reference FILE` to compare with another `.sch` or `.spice`, and `--dry-run` to check and render without writing the cell.

The images are `build/schematic/pcounter/pcounter.svg` (from `xschem print svg`) and `pcounter.png`. To look at part of a sheet, render a window of it:

```
python3 tools/schematic/draw.py look cells/pcounter.sch --window -500 -300 1600 800 --scale 1.5
```

The sheet carries a text naming its description. Edit the description and draw again rather than editing the `.sch`.
