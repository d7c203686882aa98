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
