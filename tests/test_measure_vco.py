# Oscillator band sweep measurement

import argparse

import numpy as np
import pytest

from benches.measure import vco, waves

VDD = 1.2
STEP = 20e-12
DWELL = 7e-9
GAIN = 75e6
BAND_STEP = 17e6


def gray(n):
    return n ^ (n >> 1)


def tuning(band, vctrl, temperature, low=1.80e9, drift=0.0):
    """Linear bands falling with vctrl, plus a drift in Hz per kelvin."""
    return low + band * BAND_STEP - GAIN * (vctrl - 0.3) + drift * (temperature - 27)


CVCTRL = 1.5e-12


def trapezoidal(f, step):
    """Frequency that the trapezoidal rule gives a tank at f."""
    return np.arctan(np.pi * f * step) / (np.pi * step)


def write_run(path, temperature, law, skip=None, count=5, ripple=0.0):
    """One run of the bench's schedule with a sine of the law's frequency in each dwell.

    vctrl is held at each point in turn while every band is visited in Gray order, forwards and backwards.
    """
    points = vco.grid(VDD, count)
    schedule = []
    for level in range(count):
        order = range(vco.BANDS) if level % 2 == 0 else reversed(range(vco.BANDS))
        schedule += [(gray(slot), level) for slot in order]
    samples = int(round(DWELL / STEP))
    rows = []
    phase = 0.0
    start = 0.0
    previous = schedule[0][1]
    for band, point in schedule:
        if (band, point) == skip:
            continue
        time = start + np.arange(samples) * STEP
        f = trapezoidal(law(band, points[point], temperature), STEP)
        vd = 0.6 * np.sin(phase + 2 * np.pi * f * (time - start))

        # the source delivers C dV in the first three samples of a step, plus a ripple at the tank
        charge = np.zeros(samples)
        charge[:3] = -CVCTRL * (points[point] - points[previous]) / (3 * STEP)
        charge += ripple * np.cos(phase + 2 * np.pi * f * (time - start))
        phase += 2 * np.pi * f * DWELL
        previous = point
        rows.append(np.column_stack([time, vd, np.full(samples, points[point]), np.full(samples, band),
                                     charge, np.full(samples, -4e-3), np.full(samples, temperature)]))
        start += DWELL
    header = "time vd v(vsrc) band i(bctl) i(vdd) v(tsense)"
    np.savetxt(path, np.vstack(rows), header=header, comments="")


def run(folder, temperature=27.0):
    parser = argparse.ArgumentParser()
    vco.arguments(parser)
    options = parser.parse_args(["--folder", str(folder), "--vdd", str(VDD), "--temp", str(temperature)])
    return vco.measure(options)


def write_corner(folder, law, temperatures=(27, -40, 125), corner=27):
    """Five points a band at the corner, three at the other temperatures."""
    for temperature in temperatures:
        write_run(folder / f"vco_t{temperature}", temperature, law, count=5 if temperature == corner else 3)


def test_known_range_and_overlap(tmp_path):
    print("checking range, overlap and band step of linear bands")
    write_corner(tmp_path, tuning)
    figures = run(tmp_path)
    assert figures["fmin_ghz"] == pytest.approx(1.80 - 0.075 * 0.6, abs=2e-4)
    assert figures["fmax_ghz"] == pytest.approx(1.80 + 15 * 0.017, abs=2e-4)
    assert figures["overlap_min_mhz"] == pytest.approx(75 * 0.6 - 17, abs=0.3)
    assert figures["band_step_max_mhz"] == pytest.approx(17, abs=0.2)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(75, abs=1.5)
    assert figures["kvco_half_n32_mhz_per_v"] == pytest.approx(75, abs=1.5)
    assert figures["kvco_half_n31_mhz_per_v"] == pytest.approx(75, abs=1.5)
    assert figures["half_span_n32_mhz"] == pytest.approx(75 * 0.3, abs=0.3)
    assert figures["cvctrl_ff"] == pytest.approx(CVCTRL * 1e15, rel=0.05)
    assert figures["cvctrl_min_ff"] == pytest.approx(CVCTRL * 1e15, rel=0.05)


def test_search_and_hold(tmp_path):
    print("checking the bands that the search picks and the hold margin with 0.1 MHz/K of drift")
    law = lambda band, vctrl, temperature: tuning(band, vctrl, temperature, drift=0.1e6)  # noqa: E731
    write_corner(tmp_path, law)
    figures = run(tmp_path)

    # At -40 C band b runs at 1.7708 GHz + 17 MHz b at 0.6 V: band 13 counts 1019 and band 14 counts
    # 1028 against 1024, so the search takes band 14. At 125 C band 14 spans 2.0028 to 2.0478 GHz,
    # 2.8 MHz above the target at its low end.
    assert figures["temp_hold_margin_mhz"] == pytest.approx(-2.8, abs=0.2)
    assert figures["kvco_band_n32"] == 13
    assert figures["drift_mid_mhz"] == pytest.approx(16.5, abs=0.3)


def test_drift_sign_both_ways(tmp_path):
    print("checking that the worst hold is found for drift of either sign")
    results = []
    for drift in (0.12e6, -0.12e6):
        folder = tmp_path / f"drift{drift:+.0f}"
        folder.mkdir()
        law = lambda band, vctrl, temperature, d=drift: tuning(band, vctrl, temperature, drift=d)  # noqa: E731
        write_corner(folder, law)
        results.append(run(folder))
    assert results[0]["drift_mid_mhz"] == pytest.approx(19.8, abs=0.3)
    assert results[1]["drift_mid_mhz"] == pytest.approx(-19.8, abs=0.3)
    for figures in results:
        assert figures["drift_max_mhz"] == pytest.approx(19.8, abs=0.3)
        assert figures["temp_hold_margin_mhz"] < 12


def test_drift_at_a_hot_corner(tmp_path):
    print("checking the drift where the corner is the hot end, five points hot and three cold")
    law = lambda band, vctrl, temperature: tuning(band, vctrl, temperature, drift=0.02e6)  # noqa: E731
    write_corner(tmp_path, law, temperatures=(-40, 125), corner=125)
    figures = run(tmp_path, temperature=125)
    assert figures["drift_mid_mhz"] == pytest.approx(3.3, abs=0.3)
    assert figures["drift_max_mhz"] == pytest.approx(3.3, abs=0.3)


def test_weaker_half_found_on_either_side(tmp_path):
    print("checking that the weaker half of the window is found whether it lies low or high")
    for bend in (-40e6, 40e6):
        folder = tmp_path / f"bend{bend:+.0f}"
        folder.mkdir()
        law = lambda band, vctrl, temperature, k=bend: tuning(band, vctrl, temperature) - k * (vctrl - 0.6) ** 2  # noqa: E731
        write_corner(folder, law)
        figures = run(folder)
        # the halves are 22.5 MHz - 0.09 k below mid-window and 22.5 MHz + 0.09 k above it
        assert figures["half_span_n32_mhz"] == pytest.approx(22.5 - 3.6, abs=0.3)
        assert figures["kvco_half_n32_mhz_per_v"] == pytest.approx((22.5 - 3.6) / 0.3, abs=1.0)


def test_weak_band_found_in_either_position(tmp_path):
    print("checking that the smallest overlap is found wherever the narrow gap lies")
    for gap_band in (3, 11):
        folder = tmp_path / f"gap{gap_band}"
        folder.mkdir()
        law = lambda band, vctrl, temperature, g=gap_band: tuning(band, vctrl, temperature) + (10e6 if band > g else 0)  # noqa: E731,E501
        write_corner(folder, law)
        assert run(folder)["overlap_min_mhz"] == pytest.approx(75 * 0.6 - 27, abs=0.3)


def test_band_error_at_the_low_edge(tmp_path):
    print("checking that a target below band 0 at both window ends fails the hold")
    law = lambda band, vctrl, temperature: tuning(band, vctrl, temperature, low=2.02e9)  # noqa: E731
    write_corner(tmp_path, law)
    assert run(tmp_path)["temp_hold_margin_mhz"] < 0


def test_missing_temperature_end(tmp_path):
    print("checking that a missing run at 125 C is an error")
    write_corner(tmp_path, tuning, temperatures=(27, -40))
    with pytest.raises(waves.MeasureError, match="125"):
        run(tmp_path)


def test_missing_point(tmp_path):
    print("checking that a band point left out of a run is an error")
    write_corner(tmp_path, tuning, temperatures=(-40, 125))
    write_run(tmp_path / "vco_t27", 27, tuning, skip=(5, 3))
    with pytest.raises(waves.MeasureError, match="not measured"):
        run(tmp_path)


def test_garbled_file(tmp_path):
    print("checking that a garbled file is an error")
    write_corner(tmp_path, tuning)
    (tmp_path / "vco_t27").write_text("time vd\n0 1\n1e-9 oops\n")
    with pytest.raises(waves.MeasureError):
        run(tmp_path)


def test_trapezoidal_warping_undone():
    print("checking that the frequency read from a 20 ps trapezoidal run is carried back to the tank's")
    true = 2.1e9
    time = np.arange(0, 5e-9, STEP)
    vd = np.sin(2 * np.pi * trapezoidal(true, STEP) * time + 0.3)
    read = vco.frequency(time, vd, 0, 5e-9)
    assert read == pytest.approx(true, rel=2e-5)
    assert trapezoidal(true, STEP) < 0.995 * true


def test_vctrl_charge_ripple_averaged(tmp_path):
    print("checking that a ripple at the tank frequency in the vctrl current does not move cvctrl")
    for temperature, count in ((27, 5), (-40, 3), (125, 3)):
        write_run(tmp_path / f"vco_t{temperature}", temperature, tuning, count=count, ripple=1e-3)
    figures = run(tmp_path)
    assert figures["cvctrl_min_ff"] == pytest.approx(CVCTRL * 1e15, rel=0.04)
    assert figures["cvctrl_max_ff"] == pytest.approx(CVCTRL * 1e15, rel=0.04)
