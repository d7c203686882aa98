# Divider bench plumbing

import math

import pytest

from benches import decks, divider

START = """* Intermediate Transient Solution
* Circuit: * divider at tt
* Recorded at simulation time: 6e-08
.ic v(vdd) = 1.2
.ic v(tank_sp) = 0.6
.ic v(lp) = 0.592485
.ic v(xrtankp.dt) = 0
.ic v(nbias) = 0.551296
.ic v(xdivbuf.gp) = 0.829015
.ic v(p3b) = 0
.ic v(p3) = 1.2
.ic v(s0) = -1.37175e-06
.ic v(pre) = 1.0861
.ic v(xdivider.xpcounter.c0) = 1.2
.ic v(xdivider.xretime.f_b) = 0.768147
.ic v(copy_load1) = 1.2
.ic v(sync1_clock) = 0.1
"""


def test_held_state_keeps_the_shared_nodes(tmp_path):
    print("held start: divider, divbuf and shared nets kept, sources and loads left out")
    (tmp_path / "nodes.txt").write_text(START)
    held = divider.held_state(tmp_path, divider.MODULI[31]).splitlines()
    assert held[:7] == [".ic v(lp)=0.592485", ".ic v(xrtankp.dt)=0", ".ic v(nbias)=0.551296",
                        ".ic v(xdivbuf.gp)=0.829015", ".ic v(pre)=1.0861", ".ic v(xdivider.xpcounter.c0)=1.2",
                        ".ic v(xdivider.xretime.f_b)=0.768147"]
    assert not any(name in line for line in held for name in ("vdd)", "tank_sp", "p3b", "copy_load1", "sync1"))


def test_held_state_sets_the_run_s_own_bits(tmp_path):
    print("held start: P and S nets at the held run's modulus, not the start run's")
    (tmp_path / "nodes.txt").write_text(START)
    held = divider.held_state(tmp_path, divider.MODULI[31]).splitlines()
    assert held[-6:] == [".ic v(p3)={vdd*0}", ".ic v(p2)={vdd*1}", ".ic v(p1)={vdd*1}", ".ic v(p0)={vdd*1}",
                         ".ic v(s1)={vdd*1}", ".ic v(s0)={vdd*1}"]
    held = divider.held_state(tmp_path, divider.MODULI[32]).splitlines()
    assert ".ic v(p3)={vdd*1}" in held and ".ic v(s0)={vdd*0}" in held


def test_held_state_missing_or_empty_fails(tmp_path):
    print("held start: no file, or a file without the divider, fails")
    with pytest.raises(decks.SimulationError):
        divider.held_state(tmp_path, divider.MODULI[32])
    (tmp_path / "nodes.txt").write_text(".ic v(lp) = 0.6\n")
    with pytest.raises(decks.SimulationError):
        divider.held_state(tmp_path, divider.MODULI[32])


def test_long_runs_leave_the_periods_to_judge():
    print("run length: 65 periods judged with the first div edge three and a half periods late")
    edges = 1 + math.floor(divider.LONG_PERIODS - 3.5)
    assert edges - 1 - divider.SKIP >= 65
