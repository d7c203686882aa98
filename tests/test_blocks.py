# Block measurement tests

import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import blocks
from benches.measure.waves import MeasureError

NETLIST = """* cells
.subckt bias en iref_cp vtail ibuf idiv vmid vdd vss
.ends bias
.subckt vco lp ln vctrl vtail vtemp en
+ vdd vss
.ends vco
"""


def setup_for(text):
    setup = blocks.Setup("tt", 1.2, 27.0, "header.spice", Path("cells.spice"), Path("."))
    setup.ports = blocks.cell_ports(text)
    return setup


def test_ports_and_instances():
    print("instances connect by port name, old names through their shared net")
    setup = setup_for(NETLIST)
    assert setup.ports["vco"] == ["lp", "ln", "vctrl", "vtail", "vtemp", "en", "vdd", "vss"]
    nets = {"en": "e", "presel1": "p1", "presel0": "p0", "iref_cp": "i", "vtail": "t", "ibuf": "b", "idiv": "d",
            "vtemp": "vt", "vpre": "vp", "vdd": "vdd", "vss": "0"}
    assert blocks.instance(setup, "bias", "bias", nets) == "Xbias e i t b d vp vdd 0 bias"
    assert blocks.has_port(setup, "vco", "vtemp")
    assert not blocks.has_port(setup, "bias", "presel0")


def test_instance_failures():
    setup = setup_for(NETLIST)
    with pytest.raises(blocks.SimulationError):
        blocks.instance(setup, "x", "lockdet", {})
    with pytest.raises(blocks.SimulationError):
        blocks.instance(setup, "x", "vco", {"lp": "a"})


def test_results_lines():
    log = "noise\npoint 0\nfound 1 2.5e-3 -4\nfound 2 1 1\n"
    rows = blocks.results(log, "found")
    assert [list(row) for row in rows] == [[1, 2.5e-3, -4], [2, 1, 1]]
    with pytest.raises(blocks.SimulationError):
        blocks.results("found 1 two\n", "found")


def test_control_vectors_keep_negative_values():
    text = blocks.control_vectors({"steps": [0.012, -0.012]})
    assert "let steps[1] = -0.012" in text
    assert "let one = vector(2)" in blocks.control_vectors({"one": [1.0]})


def test_warping_undoes_the_trapezoidal_rule():
    print("a tank at 2 GHz run at 10 ps steps reads low by the bilinear map")
    true, step = 2.0e9, 10e-12
    read = math.atan(math.pi * true * step) / (math.pi * step)
    assert read < 0.9988 * true
    assert blocks.warped(read, np.full(100, step)) == pytest.approx(true, rel=1e-9)
    assert blocks.warped(read, np.full(100, step / 2)) < true


def test_edge_delays():
    print("tank crossings every 500 ps, outputs 160 ps behind, retime 420 ps behind")
    period = 500e-12
    tank = np.arange(40) * period
    assert blocks.edge_delay(tank, tank[3:30] + 160e-12, period) == pytest.approx(160e-12)
    clock = tank + 100e-12
    time = np.arange(0, 20e-9, 1e-12)
    # q rises 320 ps after the clock edges at indices 5 and 20, and falls 250 ps after 12 and 30
    q = np.zeros_like(time)
    for start, stop in ((5, 12), (20, 30)):
        q[(time >= clock[start] + 320e-12) & (time < clock[stop] + 250e-12)] = 1.2
    assert blocks.retime_delay(tank, clock, time, q, 1.2, period) == pytest.approx(420e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        blocks.edge_delay(tank, tank[:2], period)


def synthetic_bank(volts, bits=(-2e-21, -4e-21, -8e-21, -16e-21)):
    varactor = 1 / 1.9e9**2 + 3e-21 * (volts - 0.3)
    def frequency(band, volt):
        return 1 / math.sqrt(np.interp(volt, volts, varactor) + sum(bits[bit] * ((band >> bit) & 1) for bit in range(4)))
    return frequency


def test_bank_model_recovers_an_lc_bank():
    print("1/f^2 linear in the bits and in the varactor term: the fit is exact")
    volts = np.linspace(0.3, 0.9, 7)
    truth = synthetic_bank(volts)
    measured = [(band, volts[3], truth(band, volts[3])) for band in blocks.BASIS_BANDS]
    measured += [(9, volt, truth(9, volt)) for volt in volts]
    model = blocks.BankModel(volts)
    assert model.fit(measured) < 1.0
    for band in (3, 6, 9, 14):
        assert model.curve(band) == pytest.approx([truth(band, volt) for volt in volts], rel=1e-9)


def test_bank_model_needs_every_bit():
    volts = np.linspace(0.3, 0.9, 7)
    truth = synthetic_bank(volts)
    measured = [(band, volts[3], truth(band, volts[3])) for band in (0, 1, 2, 4)]
    with pytest.raises(blocks.SimulationError):
        blocks.BankModel(volts).fit(measured)


NOISE_HEADER = (" frequency       frequency       frequency       inoise_spectrum frequency       "
                "onoise_n.xbias.xm1.nsg13_lv_nmos frequency       onoise_n.xbias.xm1.nsg13_lv_nmos_flicker frequency       "
                "onoise_n.xcp.xr1.nr1_body 1/f noise frequency       onoise_spectrum\n")


def write_noise(path, bias=3e-9, pump=4e-9, total=5e-9):
    # the flicker generator repeats part of the device's own total and must not count twice
    rows = [f"{f:.6e} {f:.6e} {f:.6e} 1e-9 {f:.6e} {bias:.6e} {f:.6e} {bias * 0.9:.6e} {f:.6e} {pump:.6e} {f:.6e} {total:.6e}"
            for f in (1e3, 1e6)]
    path.write_text(NOISE_HEADER + "\n".join(rows) + "\n")
    return path


def test_noise_groups(tmp_path):
    print("device densities summed in power, names with spaces")
    frequency, groups = blocks.noise_groups(write_noise(tmp_path / "n"), {"bias": ".xbias."}, "pump")
    assert frequency == pytest.approx([1e3, 1e6])
    assert groups["bias"] == pytest.approx([9e-18, 9e-18])
    assert groups["pump"] == pytest.approx([16e-18, 16e-18])


def test_noise_groups_failures(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.noise_groups(write_noise(tmp_path / "n", total=7e-9), {"bias": ".xbias."}, "pump")
    with pytest.raises(blocks.SimulationError):
        blocks.noise_groups(tmp_path / "missing", {}, "pump")
    bad = tmp_path / "bad"
    bad.write_text(NOISE_HEADER + "1e3 1e3 1e3 1e-9\n")
    with pytest.raises(blocks.SimulationError):
        blocks.noise_groups(bad, {}, "pump")


def write_point(path, frequency=2.0e9, stop=48e-9, step=5e-12, delay=150e-12):
    time = np.arange(0, stop, step)
    lp = 0.45 + 0.35 * np.sin(2 * math.pi * frequency * time)
    ln = 0.45 - 0.35 * np.sin(2 * math.pi * frequency * time)
    clk = 0.6 + 0.6 * np.tanh(8 * np.sin(2 * math.pi * frequency * (time - delay)))
    q = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 62.5e6 * 4 * (time - delay - 300e-12)) + 1e-9)
    current = np.zeros_like(time)
    data = np.column_stack([time, lp, ln, clk, clk, q, current])
    header = "time v(lp) v(ln) v(clk) v(vin_div) v(q) i(vctrl)"
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


def test_measure_point_reads_frequency_and_delay(tmp_path):
    print("a 2 GHz tank sampled at 5 ps; no solver warping in the data, so the reading is high by the map")
    point = blocks.Point(9, 0.6)
    setup = setup_for(NETLIST)
    found = blocks.measure_point(write_point(tmp_path / "p"), point, setup, 48e-9)
    expected = math.tan(math.pi * 2.0e9 * 5e-12) / (math.pi * 5e-12)
    assert found["frequency"] == pytest.approx(expected, rel=2e-5)
    assert found["amplitude"] == pytest.approx(0.7, rel=1e-3)
    assert found["clkbuf_delay"] == pytest.approx(150e-12, abs=1e-12)
    assert abs(found["drift"]) < 1e12


def test_measure_point_failures(tmp_path):
    setup = setup_for(NETLIST)
    with pytest.raises(blocks.SimulationError):
        blocks.measure_point(tmp_path / "missing", blocks.Point(9, 0.6), setup, 48e-9)
    flat = tmp_path / "flat"
    write_point(flat, frequency=1e3)
    with pytest.raises(blocks.SimulationError):
        blocks.measure_point(flat, blocks.Point(9, 0.6), setup, 48e-9)


def test_measure_point_refuses_a_stopped_transient(tmp_path):
    print("a run that aborted after 20 ns")
    setup = setup_for(NETLIST)
    short = write_point(tmp_path / "short", stop=20e-9)
    with pytest.raises(blocks.SimulationError, match="stopped"):
        blocks.measure_point(short, blocks.Point(9, 0.6, temp=125.0), setup, 48e-9)


def test_settling_carries_each_point_by_its_drift():
    print("reference 7 MHz short of its settled value, drifting 0.18 MHz/ns: 39 ns")
    reference = {"frequency": 1.9966e9, "settled": 2.0036e9, "drift": 0.18e6 / 1e-9}
    tau, gap = blocks.settling(reference)
    assert gap == pytest.approx(7e6)
    assert tau == pytest.approx(7e6 / 0.18e15)
    points = blocks.settle_all([dict(reference), {"frequency": 1.98e9, "drift": 0.09e15}], tau)
    assert points[0]["frequency"] == pytest.approx(2.0036e9)
    assert points[1]["frequency"] == pytest.approx(1.98e9 + 3.5e6)
    assert points[1]["counted"] == 1.98e9


def test_settling_refuses_a_drift_of_the_wrong_sign():
    assert blocks.settling({"frequency": 2.0e9, "settled": 2.0e9 + 1e5, "drift": 1e14}) == (0.0, pytest.approx(1e5))
    with pytest.raises(blocks.SimulationError):
        blocks.settling({"frequency": 2.0e9, "settled": 2.005e9, "drift": -1e14})


def synthetic_blocks(drift):
    """Falling bands 17 MHz apart, 75 MHz/V, band 8 centred on 2.0 GHz at 0.6 V."""
    from types import SimpleNamespace

    volts = np.linspace(0.3, 0.9, 7)
    curves = np.array([2.0e9 + 17e6 * (band - 8) - 75e6 * (volts - 0.6) for band in range(16)])
    tuning = SimpleNamespace(volts=volts, curves=curves, drift=drift, measured_bands=[6, 8])
    pump = {"volts": volts, "up": np.full(7, 800e-6), "down": np.full(7, 820e-6)}
    setup = setup_for(NETLIST)
    levels = {"mid": 0.6, "low": 0.3, "high": 0.9}
    return SimpleNamespace(setup=setup, tuning=tuning, pump=pump, levels=levels)


def test_lock_points_follow_the_search_at_each_temperature():
    print("a search at 125 C, where the bands sit 20 MHz lower, picks a band above")
    measured = synthetic_blocks({125.0: {6: -20e6, 8: -20e6}})
    points = blocks.lock_points(measured)
    bands = {(point["ratio"], point["label"].split("at ")[1]): point["band"] for point in points}
    assert bands[(32, "27 C")] == 8 and bands[(32, "125 C")] == 9
    here = next(point for point in points if point["ratio"] == 32 and point["band"] == 8)
    assert here["vctrl"] == pytest.approx(0.6, abs=1e-6)
    assert here["kvco"] == pytest.approx(75e6, rel=1e-6)
    assert here["icp"] == pytest.approx(810e-6)
    moved = next(point for point in points if point["ratio"] == 32 and point["band"] == 9)
    assert moved["vctrl"] == pytest.approx(0.6 + 17 / 75, abs=1e-6)


def test_lock_points_leave_out_a_band_that_cannot_hold():
    print("a drift of 60 MHz puts the band searched at 125 C out of reach at 27 C")
    measured = synthetic_blocks({125.0: {6: -60e6, 8: -60e6}})
    points = blocks.lock_points(measured)
    assert all("125 C" not in point["label"] for point in points)
    assert len(points) == 2


def test_points_shared_out():
    print("oscillator points share out over decks of about equal length, each point once")
    points = [blocks.Point(0, 0.6, long=True), *[blocks.Point(band, 0.6) for band in range(1, 6)], blocks.Point(8, 0.6, long=True)]
    parts = blocks.share_out(points, 3)
    assert sorted(index for part in parts for index in part) == list(range(len(points)))
    assert len(parts) == 3
    # the two long points never share a deck
    assert not any({0, 6} <= set(part) for part in parts)
    assert blocks.share_out(points[:2], 3) == [[0], [1]]


def test_held_nodes(tmp_path):
    print("held nodes keep only the named instances' nodes, and a garbled or empty file fails")
    path = tmp_path / "start.txt"
    path.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.152\n.ic v(xprescaler.a) = 0.31\n"
                    ".ic v(xretime.xm1.d) = 1.1e-3\n.ic v(xdivbuf.o1p) = 0.9\n")
    held = blocks.held_nodes(path, ("xprescaler.", "xretime."))
    assert held.splitlines() == [".ic v(xprescaler.a)=0.31", ".ic v(xretime.xm1.d)=0.0011"]
    with pytest.raises(blocks.SimulationError):
        blocks.held_nodes(path, ("xcounter.",))
    with pytest.raises(blocks.SimulationError):
        blocks.held_nodes(tmp_path / "missing.txt", ("xprescaler.",))
    path.write_text(".ic v(xprescaler.a) = high\n")
    with pytest.raises(blocks.SimulationError):
        blocks.held_nodes(path, ("xprescaler.",))


def fake_oscillator(law, ran):
    """Stand-in for the oscillator runs, from a tuning law; records every point it runs."""
    def oscillator_points(setup, name, points, minutes=15, chain=False, jobs=1):
        found = []
        for point in points:
            ran.append((name, point.band, round(point.vctrl, 6), point.temp))
            frequency = law(point.band, point.vctrl, setup.temp if point.temp is None else point.temp)
            found.append({"frequency": frequency, "drift": 0.0, "settled": frequency, "final_drift": 0.0,
                          "amplitude": 0.8, "common_mode": 0.45, "clkbuf_delay": 30e-12, "divider_delay": 280e-12,
                          "charge_waves": ()})
        return found
    return oscillator_points


def staged_tuning(monkeypatch, shift, loop_only):
    def law(band, vctrl, temp):
        # an LC bank: 1/f^2 falls by the same step for every band and rises with vctrl
        inverse = 2.5e-19 - 4.25e-21 * (band - 8) + 2e-20 * (vctrl - 0.6)
        return (1 + shift / 2.0e9) / math.sqrt(inverse) - 2e3 * (temp - 27)

    ran = []
    monkeypatch.setattr(blocks, "oscillator_points", fake_oscillator(law, ran))
    monkeypatch.setattr(blocks.charge, "step_capacitance", lambda *args, **kwargs: 1.8e-12)
    monkeypatch.setattr(blocks, "pfd_zero", lambda setup, name, vlock, step: ran.append((name, step)) or -10e-12 - 50e-12 * step)
    period = {"tank": np.zeros(128), "clkbuf": np.full(128, 30e-12), "frequency": 2e9}
    monkeypatch.setattr(blocks, "ripple_run", lambda setup, band, vctrl: ran.append(("ripple", band, round(vctrl, 6), None))
                        or {"pushing": 1e6, "last": period, "earlier": period})
    setup = blocks.Setup("tt", 1.2, 27.0, "header.spice", Path("cells.spice"), Path("."))
    points = blocks.basis_points(setup)
    basis = points, blocks.oscillator_points(setup, "tuning_basis", points)
    levels = {"mid": 0.6, "low": 0.3, "high": 0.9}
    tuned = blocks.tuning(setup, levels, basis, loop_only=loop_only, jobs=2)
    measured = SimpleNamespace(setup=setup, tuning=tuned, levels=levels,
                               pump={"volts": tuned.volts, "up": np.full(5, 800e-6), "down": np.full(5, 800e-6)})
    return tuned, blocks.lock_points(measured), ran


@pytest.mark.parametrize("shift, ends", [(0.0, []), (8e6, [(4, 0.9), (8, 0.9)])])
def test_loop_only_runs_the_window_ends_that_a_lock_reads(monkeypatch, shift, ends):
    print(f"lock points {shift / 1e6:.0f} MHz off mid-window: loop_only runs the ends {ends} and no other")
    full, full_points, full_ran = staged_tuning(monkeypatch, shift, loop_only=False)
    short, short_points, short_ran = staged_tuning(monkeypatch, shift, loop_only=True)
    run_ends = sorted((band, vctrl) for name, band, vctrl, temp in short_ran if vctrl in (0.3, 0.9))
    assert run_ends == ends
    assert len(short_ran) < len(full_ran) - 2
    assert short.lock_vctrl == full.lock_vctrl and short.lock_band == full.lock_band
    assert [point["label"] for point in short_points] == [point["label"] for point in full_points]
    for mine, theirs in zip(short_points, full_points):
        assert mine["vctrl"] == pytest.approx(theirs["vctrl"], abs=1e-9)
        assert mine["kvco"] == pytest.approx(theirs["kvco"], rel=1e-9)
    assert len(short.estimated) == 2 * len(short.measured_bands) - len(ends)


def test_window_ends_follow_each_lock():
    print("a lock's gain reads its three nearest points; a lock outside the chosen bands asks for every end")
    volts = np.linspace(0.3, 0.9, 5)
    levels = {"mid": 0.6}

    def place(band, vctrl, error=False):
        return {"band": band, "vctrl": vctrl, "band_error": error}
    assert blocks.window_ends(volts, [place(7, 0.585), place(11, 0.668)], [7, 11], levels) == {(11, 4)}
    assert blocks.window_ends(volts, [place(7, 0.40)], [7], levels) == {(7, 0)}
    assert blocks.window_ends(volts, [place(7, None)], [7], levels) == {(7, 0), (7, 4)}
    assert blocks.window_ends(volts, [place(0, 0.5)], [0], levels) == {(0, 4)}
    assert blocks.window_ends(volts, [place(9, 0.5)], [7], levels) is None
    assert blocks.window_ends(volts, [place(7, 0.5, error=True)], [7], levels) is None
    assert blocks.window_ends(volts, [place(7, 0.5)], [7], {"mid": 0.35}) is None


def test_band_curves_carry_a_chosen_band_on_to_its_ends():
    print("a chosen band's ends that were not run follow its nearest measured points in a line")
    volts = np.linspace(0.3, 0.9, 5)
    law = lambda band, volt: 2.0e9 + 17e6 * (band - 8) - 80e6 * (volt - 0.6)  # noqa: E731
    measured = [(band, 0.6, law(band, 0.6)) for band in (0, 1, 2, 4, 8, 15)]
    measured += [(7, volt, law(7, volt)) for volt in volts[1:4]]
    curves, _ = blocks.band_curves(blocks.BankModel(volts), measured, [7], volts)
    assert curves[7] == pytest.approx([law(7, volt) for volt in volts], rel=1e-12)
    assert blocks.unmeasured(measured, [7], volts) == [(7, 0.3), (7, 0.9)]


def test_ripple_source_edges():
    print("the ripple starts low and rises by 24 mV over 100 ps centred on each period's start")
    text = blocks.ripple_source(1.14)
    assert text.startswith("pwl(") and text.endswith(")")
    values = [float(word) for word in text[4:-1].split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    assert volts[0] == pytest.approx(1.128) and set(np.round(volts, 6)) == {1.128, 1.152}
    period = 1 / blocks.RIPPLE_FREQUENCY
    for index in range(blocks.RIPPLE_PERIODS):
        rise = blocks.RIPPLE_START + index * period
        assert np.interp(rise, times, volts) == pytest.approx(1.14)
        assert np.interp(rise + 0.25 * period, times, volts) == pytest.approx(1.152)
        assert np.interp(rise + 0.5 * period, times, volts) == pytest.approx(1.14)
        assert np.interp(rise + 0.75 * period, times, volts) == pytest.approx(1.128)
