# Loop bench plumbing

import pytest

from benches import loop


def test_held_start_keeps_only_the_counters(tmp_path):
    print("held start: divider and fcount kept, the rest left to the operating point")
    (tmp_path / "nodes.txt").write_text(
        "* Intermediate Transient Solution\n"
        ".ic v(vctrl) = 0.7\n"
        ".ic v(xpll.mid) = 0.7\n"
        ".ic v(xpll.xdivider.xpcounter.c0) = 1.2\n"
        ".ic v(xpll.xfcount.q3) = 0\n"
        ".ic v(xpll.xvco.sa0) = -0.002\n"
        ".ic v(xpll.xdividerx.n1) = 0.3\n"
    )
    held = loop.held_operating_point(tmp_path).splitlines()
    assert held == [".ic v(xpll.xdivider.xpcounter.c0)=1.2", ".ic v(xpll.xfcount.q3)=0"]


def test_held_start_missing_or_empty_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.held_operating_point(tmp_path)
    (tmp_path / "nodes.txt").write_text(".ic v(vctrl) = 0.7\n")
    with pytest.raises(loop.SimulationError):
        loop.held_operating_point(tmp_path)


def test_held_oscillator_keeps_its_bias_in_the_loop(tmp_path):
    print("oscillator state: bias nodes kept and renamed, tank and coupling nodes left out")
    (tmp_path / "nodes.txt").write_text(
        "* Intermediate Transient Solution\n"
        ".ic v(lp) = 0.5\n"
        ".ic v(xvco.vcg) = 0.567538\n"
        ".ic v(xvco.xcva0.1) = 0.508\n"
        ".ic v(xvco.sa0) = 0.106394\n"
        ".ic v(xbank.a0) = 1.31247\n"
        ".ic v(xbias.x3) = 1.09\n"
        ".ic v(vtemp) = 0.431478\n"
        ".ic v(xvco.xr1.dt) = 0\n"
    )
    held = loop.held_oscillator(tmp_path).splitlines()
    assert held == [".ic v(xpll.xvco.vcg)=0.567538", ".ic v(xpll.xvco.sa0)=0.106394",
                    ".ic v(xpll.xbank.a0)=1.31247", ".ic v(xpll.vtemp)=0.431478"]


def test_held_oscillator_missing_or_empty_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.held_oscillator(tmp_path)
    (tmp_path / "nodes.txt").write_text(".ic v(lp) = 0.5\n.ic v(xvco.xcva0.1) = 0.5\n")
    with pytest.raises(loop.SimulationError):
        loop.held_oscillator(tmp_path)
