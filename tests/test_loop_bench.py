# Loop bench plumbing

import pytest

from benches import loop


def test_held_start_moves_only_the_filter(tmp_path):
    print("held start: filter nodes moved by 5 mV, the oscillator's left free, the rest kept")
    (tmp_path / "nodes.txt").write_text(
        "* Intermediate Transient Solution\n"
        ".ic v(vctrl) = 0.7\n"
        ".ic v(xpll.mid) = 0.7\n"
        ".ic v(xpll.xlf.xc1a.1) = 0.7\n"
        ".ic v(xpll.xdivider.xpcounter.c0) = 1.2\n"
        ".ic v(xpll.midpoint) = 0.4\n"
        ".ic v(xpll.xvco.sa0) = -0.002\n"
    )
    held = loop.held_operating_point(tmp_path, 0.005).splitlines()
    assert held == [
        ".ic v(vctrl)=0.705",
        ".ic v(xpll.mid)=0.705",
        ".ic v(xpll.xlf.xc1a.1)=0.705",
        ".ic v(xpll.xdivider.xpcounter.c0)=1.2",
        ".ic v(xpll.midpoint)=0.4",
    ]


def test_held_start_missing_or_empty_fails(tmp_path):
    with pytest.raises(loop.SimulationError):
        loop.held_operating_point(tmp_path, 0.0)
    (tmp_path / "nodes.txt").write_text("* nothing\n")
    with pytest.raises(loop.SimulationError):
        loop.held_operating_point(tmp_path, 0.0)
