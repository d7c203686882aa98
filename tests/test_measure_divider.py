# Divider period, retime margin and count measurements

import argparse

import numpy as np
import pytest

from benches.measure import divider, waves
from tests.synthetic import VDD, square

PERIOD = 1 / 2.4e9
STEP = 20e-12
PRE = 4 * PERIOD


def write_case(path, moduli):
    """Input clock and a div output whose periods are the given input-period counts."""
    cycles = sum(moduli) + 40
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = square(time, np.arange(cycles) * PERIOD, PERIOD / 2)
    rises = np.cumsum([0] + list(moduli)) * PERIOD + 5 * PERIOD + 60e-12
    div = square(time, rises, 4 * PERIOD)
    np.savetxt(path, np.column_stack([time, clock, div]), header="time v(in) v(div)", comments="")


def write_margins(path, data_delay, frames=4):
    """Sampling clock every input period, pre every four, the frame marker high for one pre cycle
    in four; pre edges lag the sampling edges by data_delay."""
    step = 2e-12
    count = 16 * frames + 4
    time = np.arange(0, count * PERIOD, step)
    ck = square(time, np.arange(count) * PERIOD, PERIOD / 2)
    pre = square(time, np.arange(0, count, 4) * PERIOD + data_delay, 2 * PERIOD)
    frame = square(time, np.arange(2, count, 16) * PERIOD - PERIOD / 2, PRE)
    div = square(time, np.arange(3, count, 16) * PERIOD, 2 * PERIOD)
    np.savetxt(path, np.column_stack([time, ck, pre, frame, div]), header="time ck v(pre) frame v(div)",
               comments="")


def write_count(path, cycles, offset, bits=None, runt=False, taken=None):
    """A gated count run: pre, a gate window of whole pre cycles, the first synchroniser stage, the
    gated clock and the bits. taken gives the synchroniser's window in pre cycles if it differs."""
    step = 10e-12
    time = np.arange(0, (cycles + 20) * PRE, step)
    pre = square(time, np.arange(cycles + 20) * PRE, PRE / 2)
    opened, closed = 5 * PRE + offset, (5 + cycles) * PRE + offset
    gate = square(time, [opened], closed - opened)
    rises = np.arange(cycles + 20) * PRE
    first = rises[rises >= opened][0]
    last = rises[rises >= closed][0] if taken is None else first + taken * PRE
    gate1 = square(time, [first + 150e-12], last - first)
    kept = rises[(rises >= first) & (rises < last)] + 3 * PRE
    gclk = square(time, kept, PRE / 2)
    if runt:
        gclk = np.maximum(gclk, square(time, [kept[-1] + PRE], 60e-12))
    value = cycles if bits is None else bits
    columns = [time, pre, gate, gate1, gclk]
    columns.append(np.full_like(time, 80e-6))
    names = ["time", "v(pre)", "v(gate)", "gate1", "gclk", "supply"]
    for bit in range(11):
        columns.append(np.full_like(time, VDD * ((value >> bit) & 1)))
        names.append(f"v(q{bit})")
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def run(first, second, count, *extra, channels=None):
    """Measure two 2.4 GHz runs; the window runs at the channels are the same two files unless given."""
    parser = argparse.ArgumentParser()
    divider.arguments(parser)
    lower, lowest = channels or (first, second)
    options = ["--file", str(first), "--file31", str(second), "--count-file", str(count), "--vdd", str(VDD),
               "--file-2g0", str(lower), "--file-1g94", str(lowest), *extra]
    return divider.measure(parser.parse_args(options))


@pytest.fixture
def good(tmp_path):
    """Margin columns added to the period files, and a count file of 100 cycles."""
    write_count(tmp_path / "count.txt", 100, 0.4 * PRE)
    return tmp_path


def add_margins(path, data_delay, window_delay=200e-12, clock_delay=0.0):
    """Append retime columns to a period file, on the same time base: the first flip-flop's clock
    ck, pre and the frame marker, the CML clock pair and the CML master's data pair. The pair
    follows the edges of pre while frame is high by window_delay, and ckp rises clock_delay after
    each input period starts."""
    time, columns = waves.read(path)
    count = int(time[-1] / PERIOD) + 1
    ck = square(time, np.arange(count) * PERIOD, PERIOD / 2)
    starts = np.arange(0, count, 4) * PERIOD + data_delay
    pre = square(time, starts, 2 * PERIOD)
    frame_starts = np.arange(2, count, 16) * PERIOD - PERIOD / 2
    frame = square(time, frame_starts, PRE)
    ckp = square(time, np.arange(count) * PERIOD + clock_delay, PERIOD / 2)
    rq = square(time, frame_starts + PERIOD / 2 + data_delay + window_delay, 2 * PERIOD)
    data = np.column_stack([time, columns["v(in)"], columns["v(div)"], pre, frame, ck, ckp, VDD - ckp, rq,
                            VDD - rq])
    np.savetxt(path, data, header="time v(in) v(div) v(pre) frame ck v(ckp) v(ckn) rq rqb", comments="")


def cases(tmp_path, moduli32, moduli31, data_delay=150e-12):
    write_case(tmp_path / "a.txt", moduli32)
    write_case(tmp_path / "b.txt", moduli31)
    add_margins(tmp_path / "a.txt", data_delay)
    add_margins(tmp_path / "b.txt", data_delay)
    return tmp_path / "a.txt", tmp_path / "b.txt"


def test_correct_division(good):
    print("checking 70 periods of 32 and 68 of 31")
    figures = run(*cases(good, [32] * 70, [31] * 68), good / "count.txt")
    assert figures["n32_errors"] == 0
    assert figures["n31_errors"] == 0
    assert figures["periods_checked"] == 66


def test_smaller_count_is_reported(good):
    print("checking the smaller period count in both orders")
    assert run(*cases(good, [32] * 50, [31] * 68), good / "count.txt")["periods_checked"] == 48
    assert run(*cases(good, [32] * 70, [31] * 40), good / "count.txt")["periods_checked"] == 38


def test_settling_periods_are_skipped(good):
    print("checking that two settling periods are dropped and a third is judged")
    assert run(*cases(good, [20, 27] + [32] * 68, [31] * 68), good / "count.txt")["n32_errors"] == 0
    assert run(*cases(good, [20, 27, 30] + [32] * 68, [31] * 68), good / "count.txt")["n32_errors"] == 1


def test_one_input_period_off_in_each_run(good):
    print("checking one period of 33 among 32s and one of 30 among 31s")
    moduli32 = [32] * 70
    moduli32[30] = 33
    moduli31 = [31] * 68
    moduli31[40] = 30
    figures = run(*cases(good, moduli32, moduli31), good / "count.txt")
    assert figures["n32_errors"] == 1
    assert figures["n31_errors"] == 1


def test_input_start_up_gap_is_left_out(good):
    print("checking that a clock starting 20 input periods late still gives the right period")
    first, second = cases(good, [32] * 70, [31] * 68)
    for path in (first, second):
        time, columns = waves.read(path)
        late = columns["v(in)"].copy()
        late[time < 20 * PERIOD] = 0.0
        names = [name for name in columns if name != "time"]
        data = np.column_stack([time] + [late if name == "v(in)" else columns[name] for name in names])
        np.savetxt(path, data, header="time " + " ".join(names), comments="")
    figures = run(first, second, good / "count.txt")
    assert figures["n32_errors"] == 0
    assert figures["n31_errors"] == 0


def test_swapped_moduli_fail(good):
    print("checking that 31 where 32 is expected, and 32 where 31 is, both fail")
    figures = run(*cases(good, [31] * 70, [32] * 68), good / "count.txt")
    assert figures["n32_errors"] == 68
    assert figures["n31_errors"] == 66


def test_half_and_double_rate_fail(good):
    print("checking divide by 16 and by 62")
    figures = run(*cases(good, [16] * 140, [62] * 34), good / "count.txt")
    assert figures["n32_errors"] == 138
    assert figures["n31_errors"] == 32


def test_margins_on_both_sides(tmp_path):
    print("checking retime margins with the data 100 ps and 300 ps after a sampling edge")
    write_margins(tmp_path / "m.txt", 100e-12)
    after, before = divider.margins(tmp_path / "m.txt", VDD, 0)
    assert after == pytest.approx(100e-12, abs=3e-12)
    assert before == pytest.approx(PERIOD - 100e-12, abs=3e-12)
    write_margins(tmp_path / "m.txt", 300e-12)
    after, before = divider.margins(tmp_path / "m.txt", VDD, 0)
    assert after == pytest.approx(300e-12, abs=3e-12)
    assert before == pytest.approx(PERIOD - 300e-12, abs=3e-12)


def test_margins_skip_the_settling_periods(tmp_path):
    print("checking that a data edge before the judged periods is left out, and too few periods fail")
    write_margins(tmp_path / "m.txt", 100e-12)
    time, columns = waves.read(tmp_path / "m.txt")
    pre = columns["v(pre)"].copy()
    pre[(time > 1.5 * PERIOD) & (time < 1.5 * PERIOD + 200e-12)] = VDD
    data = np.column_stack([time, columns["ck"], pre, columns["frame"], columns["v(div)"]])
    np.savetxt(tmp_path / "m.txt", data, header="time ck v(pre) frame v(div)", comments="")
    assert divider.margins(tmp_path / "m.txt", VDD, 0)[1] == pytest.approx(PERIOD - 100e-12, abs=3e-12)
    with pytest.raises(waves.MeasureError):
        divider.margins(tmp_path / "m.txt", VDD, 10)


def test_margins_take_the_worst_run(good):
    print("checking that the smaller margin of the two runs is reported, in both orders")
    first, second = cases(good, [32] * 70, [31] * 68, 150e-12)
    add_margins(second, 250e-12)
    figures = run(first, second, good / "count.txt")
    assert figures["first_after_ps_2g4"] == pytest.approx(150, abs=12)
    assert figures["first_before_ps_2g4"] == pytest.approx(PERIOD * 1e12 - 250, abs=12)
    add_margins(first, 250e-12)
    add_margins(second, 150e-12)
    figures = run(first, second, good / "count.txt")
    assert figures["first_after_ps_2g4"] == pytest.approx(150, abs=12)
    assert figures["first_before_ps_2g4"] == pytest.approx(PERIOD * 1e12 - 250, abs=12)


def test_window_known_answer(good):
    print("checking the CML window with the data pair 150 ps and 250 ps after a rising ckp")
    first, second = cases(good, [32] * 70, [31] * 68)
    for delay in (150e-12, 250e-12):
        add_margins(first, 0.0, window_delay=delay)
        add_margins(second, 0.0, window_delay=delay)
        figures = run(first, second, good / "count.txt")
        assert figures["window_after_ps_2g4"] == pytest.approx(delay * 1e12, abs=12)
        assert figures["window_before_ps_2g4"] == pytest.approx((PERIOD - delay) * 1e12, abs=12)
        assert figures["window_after_ps_2g0"] == pytest.approx(delay * 1e12, abs=12)


def test_window_takes_the_rising_crossing_of_ckp(good):
    print("checking that the window is timed from ckp rising over ckn, not from ckn rising")
    first, second = cases(good, [32] * 70, [31] * 68)
    for path in (first, second):
        add_margins(path, 0.0, window_delay=100e-12)
        time, columns = waves.read(path)
        names = ["v(in)", "v(div)", "v(pre)", "frame", "ck", "v(ckn)", "v(ckp)", "rq", "rqb"]
        np.savetxt(path, np.column_stack([time] + [columns[name] for name in names]),
                   header="time v(in) v(div) v(pre) frame ck v(ckp) v(ckn) rq rqb", comments="")
    figures = run(first, second, good / "count.txt")
    assert figures["window_after_ps_2g4"] == pytest.approx(100 + PERIOD / 2 * 1e12, abs=12)


def test_window_takes_the_worst_run(good):
    print("checking that the smaller window of the two 2.4 GHz runs is reported, in both orders")
    first, second = cases(good, [32] * 70, [31] * 68)
    for early, late in ((first, second), (second, first)):
        add_margins(early, 0.0, window_delay=120e-12)
        add_margins(late, 0.0, window_delay=300e-12)
        figures = run(first, second, good / "count.txt")
        assert figures["window_after_ps_2g4"] == pytest.approx(120, abs=25)
        assert figures["window_before_ps_2g4"] == pytest.approx(PERIOD * 1e12 - 300, abs=25)


def test_window_runs_are_judged_each_on_their_own(good):
    print("checking that each channel's window comes from its own run")
    first, second = cases(good, [32] * 70, [31] * 68)
    lower, lowest = good / "c.txt", good / "d.txt"
    write_case(lower, [32] * 8)
    write_case(lowest, [31] * 8)
    add_margins(lower, 0.0, window_delay=90e-12)
    add_margins(lowest, 0.0, window_delay=330e-12)
    figures = run(first, second, good / "count.txt", channels=(lower, lowest))
    assert figures["window_after_ps_2g0"] == pytest.approx(90, abs=12)
    assert figures["window_after_ps_1g94"] == pytest.approx(330, abs=12)
    assert figures["window_before_ps_1g94"] == pytest.approx(PERIOD * 1e12 - 330, abs=12)


def test_window_run_without_the_data_pair_fails(good):
    print("checking that a window run without rq and rqb, or without div edges, fails")
    first, second = cases(good, [32] * 70, [31] * 68)
    lower = good / "c.txt"
    write_case(lower, [32] * 8)
    with pytest.raises(waves.MeasureError):
        run(first, second, good / "count.txt", channels=(lower, second))
    add_margins(lower, 0.0)
    with pytest.raises(waves.MeasureError):
        run(first, second, good / "count.txt", "--window-skip", "20", channels=(lower, second))


def test_count_exact(tmp_path):
    print("checking a count of 150 in a 150-cycle window")
    write_count(tmp_path / "c.txt", 150, 0.4 * PRE)
    found, expected, narrowest, power = divider.count(tmp_path / "c.txt", VDD, 150)
    assert (found, expected) == (150, 150)
    assert narrowest == pytest.approx(PRE / 2, abs=20e-12)
    assert power == pytest.approx(96e-6, rel=1e-6)


def test_count_off_by_one_and_high_bit(tmp_path):
    print("checking a count one short, and one with bit 10 wrongly set")
    write_count(tmp_path / "c.txt", 150, 0.4 * PRE, bits=149)
    assert divider.count(tmp_path / "c.txt", VDD, 150)[:2] == (149, 150)
    write_count(tmp_path / "c.txt", 150, 0.4 * PRE, bits=150 + 1024)
    assert divider.count(tmp_path / "c.txt", VDD, 150)[:2] == (1174, 150)


def test_runt_is_reported(tmp_path):
    print("checking that a 60 ps gated pulse is the narrowest")
    write_count(tmp_path / "c.txt", 150, 0.4 * PRE, runt=True)
    assert divider.count(tmp_path / "c.txt", VDD, 150)[2] == pytest.approx(60e-12, abs=20e-12)


def test_gate_on_a_clock_edge_counts_the_synchronised_window(tmp_path):
    print("checking a gate edge 10 ps after a clock edge, which the synchroniser decides")
    write_count(tmp_path / "c.txt", 150, 10e-12)
    assert divider.count(tmp_path / "c.txt", VDD, 150)[:2] == (150, 150)


def test_synchronised_window_two_cycles_off_fails(tmp_path):
    print("checking that a synchronised window two cycles longer or shorter fails")
    for length in (152, 148):
        write_count(tmp_path / "c.txt", 150, 0.4 * PRE, bits=length, taken=length)
        with pytest.raises(waves.MeasureError):
            divider.count(tmp_path / "c.txt", VDD, 150)
    write_count(tmp_path / "c.txt", 150, 0.4 * PRE, bits=151, taken=151)
    assert divider.count(tmp_path / "c.txt", VDD, 150)[:2] == (151, 151)


def test_missing_file_fails(good):
    print("checking a missing file")
    write_case(good / "a.txt", [32] * 70)
    with pytest.raises(waves.MeasureError):
        run(good / "a.txt", good / "none.txt", good / "count.txt")


def test_garbled_file_fails(good):
    print("checking a garbled and an empty file")
    first, _ = cases(good, [32] * 70, [31] * 68)
    (good / "b.txt").write_text("time v(in) v(div)\n1e-9 0.0 zero\n")
    with pytest.raises(waves.MeasureError):
        run(first, good / "b.txt", good / "count.txt")
    (good / "b.txt").write_text("")
    with pytest.raises(waves.MeasureError):
        run(first, good / "b.txt", good / "count.txt")


def test_missing_column_fails(good):
    print("checking files without div and without the frame marker")
    first, second = cases(good, [32] * 70, [31] * 68)
    (good / "b.txt").write_text("time v(in)\n0 0\n1e-9 1.2\n")
    with pytest.raises(waves.MeasureError):
        run(first, good / "b.txt", good / "count.txt")
    write_case(good / "b.txt", [31] * 68)
    with pytest.raises(waves.MeasureError):
        run(first, good / "b.txt", good / "count.txt")


def test_count_file_without_window_fails(tmp_path):
    print("checking a count file whose gate never opens")
    write_count(tmp_path / "c.txt", 150, 0.4 * PRE)
    time, columns = waves.read(tmp_path / "c.txt")
    names = ["time"] + [name for name in columns if name != "time"]
    data = np.column_stack([time] + [np.zeros_like(time) if name == "v(gate)" else columns[name] for name in names[1:]])
    np.savetxt(tmp_path / "c.txt", data, header=" ".join(names), comments="")
    with pytest.raises(waves.MeasureError):
        divider.count(tmp_path / "c.txt", VDD, 150)
