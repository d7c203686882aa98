# Schematic drawing tool

import subprocess
import sys
from pathlib import Path

TOOL = Path(__file__).resolve().parents[1] / "tools" / "schematic" / "draw.py"


INVERTER = """\
pmos = "sg13g2_pr/sg13_lv_pmos.sym"
nmos = "sg13g2_pr/sg13_lv_nmos.sym"

sheet.port("a", "in")
sheet.port("y", "out")
sheet.port("vdd", "inout")
sheet.port("vss", "inout")
sheet.supply("vdd", "vss")
sheet.device("MP", pmos, (0, -70), "D=y G=a S=vdd B=vdd", "l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X",
             note="twice the NMOS for equal edges")
sheet.device("MN", nmos, (0, 70), "D={drain} G=a S=vss B=vss",
             "l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", note="least width for one gate load")
"""

INVERTER_NETLIST = """\
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
"""

MIRROR = """\
nmos = "sg13g2_pr/sg13_lv_nmos.sym"

sheet.port("iin", "inout")
sheet.port("iout", "inout")
sheet.port("vss", "inout")
sheet.supply("vss")
sheet.device("MN1", nmos, (0, 0), "D=iin G=iin S=vss B=vss", "l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X",
             note="diode side")
sheet.device("MN2", nmos, (200, 0), "D=iout G=iin S=vss B=vss",
             "l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", flip=1, note="twice the input current")
"""

MIRROR_NETLIST = """\
.subckt mirror iin iout vss
XMN1 iin iin vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN2 iout iin vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
"""

STACK = """\
nmos = "sg13g2_pr/sg13_lv_nmos.sym"

sheet.port("a", "in")
sheet.port("b", "in")
sheet.port("out", "out")
sheet.port("vss", "inout")
sheet.supply("vss")
sheet.device("MN1", nmos, (0, 0), "D=out G=a S=mid B=vss", "l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X",
             note="stack of 2")
sheet.device("MN2", nmos, (0, 110), "D=mid G=b S=vss B=vss", "l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X",
             note="stack of 2")
"""

STACK_NETLIST = """\
.subckt stack a b out vss
XMN1 out a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN2 mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""

# A grid of devices joined only by labels, as the cells were first typed
LABELLED_INVERTER = """\
v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=a}
C {opin.sym} -400 -570 0 0 {name=p2 lab=y}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {twice the NMOS for equal edges} -20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {least width for one gate load} 180 50 0 0 0.15 0.15 {}
"""


def draw(folder, cell, description, reference, *extra):
    """Run the tool on one description and return its exit code and output."""
    (folder / "drawing").mkdir(exist_ok=True)
    path = folder / "drawing" / f"{cell}.py"
    if description is not None:
        path.write_text(description)
    (folder / f"{cell}_reference.spice").write_text(reference)
    command = [sys.executable, str(TOOL), "draw", cell, "--description", str(path),
               "--reference", str(folder / f"{cell}_reference.spice"), "--target", str(folder / f"{cell}.sch"),
               "--out", str(folder / "work"), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:])
    return result.returncode, result.stdout


def test_inverter_matches(tmp_path):
    print("drawing an inverter and comparing it with its netlist")
    code, output = draw(tmp_path, "inv", INVERTER.format(drain="y"), INVERTER_NETLIST)
    assert code == 0
    assert "netgen: Circuits match uniquely." in output
    sheet = (tmp_path / "inv.sch").read_text()
    assert sheet.count("\nN ") >= 4
    assert "lab=vdd" in sheet
    assert "twice the NMOS for equal edges" in " ".join(sheet.split())
    assert (tmp_path / "work" / "inv.png").stat().st_size > 0


def test_two_device_cell_matches(tmp_path):
    print("drawing a current mirror, one device flipped")
    code, output = draw(tmp_path, "mirror", MIRROR, MIRROR_NETLIST)
    assert code == 0
    assert "netgen: Circuits match uniquely." in output


def test_wrong_net_is_caught(tmp_path):
    print("drawing an inverter whose NMOS drain is on its input")
    code, output = draw(tmp_path, "inv", INVERTER.format(drain="a"), INVERTER_NETLIST)
    assert code == 1
    assert "netgen: Circuits match uniquely." not in output
    assert "FAIL" in output
    assert not (tmp_path / "inv.sch").exists()


def test_wrong_width_and_port_order_are_caught(tmp_path):
    print("drawing an inverter with a wider NMOS, then one with its ports swapped")
    wide = INVERTER.format(drain="y").replace("w=0.5u", "w=0.6u")
    code, output = draw(tmp_path, "inv", wide, INVERTER_NETLIST)
    assert code == 1
    assert "parameters of XMN" in output
    swapped = INVERTER.format(drain="y").replace('sheet.port("a", "in")\nsheet.port("y", "out")',
                                                 'sheet.port("y", "out")\nsheet.port("a", "in")')
    code, output = draw(tmp_path, "inv", swapped, INVERTER_NETLIST)
    assert code == 1
    assert "port order a y vdd vss became y a vdd vss" in output


def test_load_capacitor_on_wrong_net_is_caught(tmp_path):
    print("drawing an inverter with its output load on the input; netgen ignores cparasitic")
    load = ('sheet.device("C1", "sg13g2_pr/cap_cpara.sym", (300, 200), "c0={net} c1=vss", '
            '"model=cparasitic C=20f spiceprefix=X", labelled=True)\n')
    reference = INVERTER_NETLIST.replace(".ends", "XC1 y vss cparasitic C=20f\n.ends")
    code, output = draw(tmp_path, "inv", INVERTER.format(drain="y") + load.format(net="y"), reference)
    assert code == 0
    code, output = draw(tmp_path, "inv", INVERTER.format(drain="y") + load.format(net="a"), reference)
    assert code == 1
    assert "netgen: Circuits match uniquely." in output
    assert "connections of XC1: y vss became a vss" in output


def test_inner_net_keeps_its_name(tmp_path):
    print("drawing a stack of two NMOS whose middle net is wired only")
    code, output = draw(tmp_path, "stack", STACK, STACK_NETLIST)
    assert code == 0
    assert "XMN2 mid b vss vss" in (tmp_path / "work" / "drawn" / "stack.spice").read_text()
    print("renaming the middle net in the reference")
    code, output = draw(tmp_path, "stack", STACK, STACK_NETLIST.replace("mid", "net1"))
    assert code == 1
    assert "netgen: Circuits match uniquely." in output
    assert "connections of XMN1: out a mid vss became out a net1 vss" not in output
    assert "connections of XMN1: out a net1 vss became out a mid vss" in output


def test_missing_description_fails(tmp_path):
    print("drawing a cell that has no description")
    code, output = draw(tmp_path, "inv", None, INVERTER_NETLIST)
    assert code == 1
    assert "FAIL: no description" in output


def test_garbled_descriptions_fail(tmp_path):
    print("drawing descriptions with a syntax error, a bad pin list and an unknown pin")
    cases = {
        "syntax": INVERTER.format(drain="y").replace("sheet.supply(", "sheet.supply(("),
        "pins": INVERTER.format(drain="y").replace("D=y G=a S=vdd B=vdd", "D=y G a S=vdd B=vdd"),
        "unknown": INVERTER.format(drain="y").replace("B=vss", "X=vss"),
        "empty": "",
        "off grid": INVERTER.format(drain="y").replace("(0, 70)", "(0, 75)"),
        "misspelt supply": INVERTER.format(drain="y").replace('sheet.supply("vdd", "vss")', 'sheet.supply("vdd", "gnd")'),
    }
    for name, text in cases.items():
        print(f"  {name}")
        code, output = draw(tmp_path, "inv", text, INVERTER_NETLIST)
        assert code == 1, name
        assert "FAIL" in output, name
        assert not (tmp_path / "inv.sch").exists(), name


def test_start_then_draw(tmp_path):
    print("writing a description from a labelled sheet and drawing it again")
    old = tmp_path / "inv.sch"
    old.write_text(LABELLED_INVERTER)
    description = tmp_path / "drawing" / "inv.py"
    result = subprocess.run([sys.executable, str(TOOL), "start", str(old), "-o", str(description)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = description.read_text()
    assert "'D=y G=a S=vdd B=vdd'" in text
    assert "note='least width for one gate load'" in text
    result = subprocess.run([sys.executable, str(TOOL), "draw", "inv", "--description", str(description),
                             "--target", str(old), "--out", str(tmp_path / "work")], capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-3000:])
    assert result.returncode == 0
    assert "Drawn by tools/schematic/draw.py" in old.read_text()
