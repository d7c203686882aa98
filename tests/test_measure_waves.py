# Waveform reader and edge tests

import numpy as np
import pytest

from benches.measure.waves import MeasureError, average, crossings, edges, read, unwarped


def test_crossing_interpolates_both_directions():
    print("crossings of a triangle")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, values, 0.25, rising=False) == pytest.approx([1.75])


def test_ringing_counts_once():
    print("edges of a step that rings about mid-supply")
    time = np.linspace(0, 10, 10001)
    ramp = 0.7 * np.clip((time - 2) / 0.5, 0, 1)
    ring = 0.3 * np.sin(8 * (time - 2.5)) * np.exp(-(time - 2.5)) * (time > 2.5)
    values = ramp + ring - 0.08 * (time > 2.5) * (1 - np.exp(-(time - 2.5)))
    found = edges(time, values, 1.2)
    assert found.size == 1
    assert found[0] == pytest.approx(2 + 0.5 * 0.6 / 0.7, abs=0.001)
    assert crossings(time, values, 0.6).size > 1


def test_reader_rejects_bad_files(tmp_path):
    print("missing, empty, ragged and reversed files")
    with pytest.raises(MeasureError):
        read(tmp_path / "absent.txt")

    empty = tmp_path / "empty.txt"
    empty.write_text("time v(a)\n")
    with pytest.raises(MeasureError):
        read(empty)

    ragged = tmp_path / "ragged.txt"
    ragged.write_text("time v(a)\n0 1\n1 2 3\n")
    with pytest.raises(MeasureError):
        read(ragged)

    names = tmp_path / "names.txt"
    names.write_text("time v(a) v(b)\n0 1\n1 2\n")
    with pytest.raises(MeasureError):
        read(names)

    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n1 0\n0 1\n")
    with pytest.raises(MeasureError):
        read(backwards)


def test_average_weights_by_time():
    print("checking that the supply current is averaged over time, not over samples")
    time = np.concatenate([np.linspace(0, 1e-9, 101), np.linspace(1.1e-9, 2e-9, 10)])
    values = np.where(time < 1e-9, 1.0, 3.0)
    assert np.mean(values) < 1.3
    assert average(time, values) == pytest.approx(2.0, abs=0.06)


def test_mixed_steps_unwarped_by_their_rms():
    print("checking that a mixed trapezoidal step is taken as its time-weighted rms")
    true = 2.1e9
    steps = np.array([10e-12] * 50 + [20e-12] * 25)
    rms = np.sqrt(np.sum(steps**3) / np.sum(steps))
    read = np.arctan(np.pi * true * rms) / (np.pi * rms)
    assert unwarped(read, steps) == pytest.approx(true, rel=1e-9)
    assert unwarped(read, np.full(10, 10e-12)) < true
