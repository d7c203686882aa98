# Schematic drawing tool

The tool draws a cell's xschem schematic from a short description written in Python. You place each device by function and name the net on each of its pins. The tool reads the pin positions from the PDK's symbols, joins the pins of each net with Manhattan wires on a 10-unit grid, puts labels on supplies and on nets that have to cross far, and writes `cells/CELL.sch`. It then netlists the new sheet with xschem, compares it with the sheet it replaces, and renders it to SVG and PNG so that you can look at it.

## Describing a cell

A description is `cells/drawing/CELL.py`. The tool runs it with a ready-made object `sheet`, and the file calls its methods.

| Call | Meaning |
| --- | --- |
| `sheet.port(net, kind, at=None)` | Cell port, in subcircuit order. `kind` is `in`, `out` or `inout`. A port without `at` is placed at the edge of the drawing. |
| `sheet.device(name, symbol, at, pins, params, rot=0, flip=0, note=None, labelled=False)` | One device. `pins` is a string such as `"D=out G=in S=vss B=vss"`, and `params` holds the instance attributes apart from the name. `note` is the reason for the size and is placed beside the device. With `labelled=True` the device's signal pins are joined by labels only, which suits wire-load capacitors kept in a block of their own. |
| `sheet.note(text, at, size=0.15, width=28)` | Free text, such as one size reason shared by a group of devices, wrapped at `width` characters. |
| `sheet.supply(net, ...)` | Supply nets. Pins within `sheet.supply_reach` (120 units) of each other are wired together, and each group gets one label. |
| `sheet.label(net, ...)` | Nets drawn like supplies, with groups up to `sheet.label_reach` (250 units) across, for example a clock that reaches every flip-flop. |
| `sheet.wire(net, ...)` | Nets wired however far apart their pins are. |
| `with sheet.shift(dx, dy):` | Everything placed inside the block moves by (dx, dy). |

Positions are in sheet units and must be multiples of 10, so that every pin lands on the grid. `rot` and `flip` follow xschem, which flips first and then turns in quarter turns. A signal net whose pins lie farther apart than `sheet.far` (500 units) is split into groups, and each group gets a label. A description may import shared blocks from its own folder, as `cells/drawing/tspc.py` does for the TSPC flip-flops of both counters, and a repeated block such as one bit of a counter is written once as a function.

Place the devices the way the signal flows, from left to right, with PMOS above NMOS and each stack in one column. Leave about 160 units between columns and 110 between rows of a stack so that the parameters, labels and notes have room. If two labels of one net sit close together, move the pins closer or raise `label_reach`. If a wire wanders, give the net to `sheet.label` or move the devices.

A first description can be written from an existing sheet. It lists every device with its parameters, the net on each pin (asked from xschem, so wires and labels are both understood) and the texts, each attached to the nearest device. Only the placement then needs hand work.

```
python3 tools/schematic/draw.py start cells/pcounter.sch -o cells/drawing/pcounter.py
```

## Drawing and checking

```
python3 tools/schematic/draw.py draw pcounter
```

The tool writes `build/schematic/pcounter/pcounter.sch` and netlists it and the current `cells/pcounter.sch` with the same xschem command as the Makefile. It compares the two netlists with netgen and the kit's setup file, and then instance by instance: every instance must keep its parameters and the names of its nets. The second comparison is needed because the kit's netgen setup ignores `cparasitic` devices, so a wire-load capacitor on the wrong net or with the wrong value would pass netgen, and because benches probe inner nets by name (`v(x1.a)`). A net that would otherwise carry no label gets a small name tag (`lab_wire.sym`) on one of its wires, so that xschem keeps its name. The port order is checked as well, since netgen matches ports by name. Only when everything matches is `cells/pcounter.sch` replaced, and the run ends with `PASS`. Otherwise it prints the differences, ends with `FAIL` and leaves the cell alone.

| Option | Use |
| --- | --- |
| `--reference FILE` | Compare with another `.sch` or `.spice` instead of the current sheet. |
| `--dry-run` | Check and render without writing the cell. |
| `--description FILE` | Read the description from another file. |
| `--scale S` | PNG pixels per sheet unit (1). |

The images are `build/schematic/pcounter/pcounter.svg`, printed by `xschem print svg`, and `pcounter.png`, drawn from that SVG with matplotlib. To look at part of a sheet, render a window of it:

```
python3 tools/schematic/draw.py look cells/pcounter.sch --window -500 -300 1600 800 --scale 1.5
```

The sheet carries a text naming its description. Edit the description and draw again rather than editing the `.sch`, because the next drawing replaces it.

## Example: the counters

`pcounter` and `scounter` were drawn this way from `cells/drawing/pcounter.py` and `cells/drawing/scounter.py`. The drawn sheets were compared with the sheets as they were before drawing (commit 37fddd6, devices in a grid joined only by labels) by these commands:

```
mkdir -p build/check
git show 37fddd6:cells/pcounter.sch > build/check/pcounter.sch
xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \
  -o build/check build/check/pcounter.sch
sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' build/check/pcounter.spice
make build/netlist/pcounter.spice
netgen -batch lvs "build/check/pcounter.spice pcounter" "build/netlist/pcounter.spice pcounter" \
  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl build/check/pcounter.out
```

| Cell | MOS devices | Nets | netgen final result |
| --- | --- | --- | --- |
| pcounter | 125 | 77 | Circuits match uniquely. |
| scounter | 63 | 42 | Circuits match uniquely. |

The same commands with `scounter` give the second row. The 75 and 40 wire-load capacitors are not counted by netgen, and the tool's own instance comparison found every instance with the same nets and parameters.
