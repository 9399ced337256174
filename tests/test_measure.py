import math

import numpy as np
import pytest

import measure
from measure import MeasureError


def square(freq, stop, vdd=1.8, edge=2e-9, step=0.1e-9, delay=0.0):
    """Trapezoid clock with slow edges, first rising edge centred at delay + edge/2."""
    time = np.arange(0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    period = 1 / freq
    rise = edge / period
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < 0.5, 1.0,
                              np.where(phase < 0.5 + rise, 1 - (phase - 0.5) / rise, 0.0)))
    value[time < delay] = 0.0
    return time, vdd * value


def test_crossings_of_a_sine_rise_and_fall():
    time = np.linspace(0, 1e-3, 100001)
    value = np.sin(2 * math.pi * 1e3 * time - 0.5)
    rises = measure.crossings(time, value, 0.0, "rise")
    falls = measure.crossings(time, value, 0.0, "fall")
    assert rises[0] == pytest.approx(0.5 / (2 * math.pi * 1e3), abs=1e-9)
    assert falls[0] == pytest.approx((0.5 + math.pi) / (2 * math.pi * 1e3), abs=1e-9)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


def test_frequency_of_8_and_4_mhz():
    time, value = square(8e6, 10e-6)
    assert measure.frequency(time, value, 0.9, 1e-6, 32) == pytest.approx(8e6, rel=1e-4)
    time, value = square(4e6, 10e-6)
    assert measure.frequency(time, value, 0.9, 1e-6, 16) == pytest.approx(4e6, rel=1e-4)


def test_frequency_needs_enough_edges():
    time, value = square(8e6, 2e-6)
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.9, 1e-6, 32)


def test_count_edges_in_a_window():
    time, value = square(8e6, 20e-6)
    # rising mid-points at 1 ns + k * 125 ns
    assert measure.count_edges(time, value, 0.9, 2e-6, 7e-6) == 40
    assert measure.count_edges(time, value, 0.9, 7e-6, 2e-6) == 0


def test_first_crossing_picks_the_earlier_signal_in_either_order():
    time = np.linspace(0, 100e-9, 10001)
    early = np.where(time > 30e-9, 1.8, 0.0)
    late = np.where(time > 50e-9, 0.0, 1.8)
    for order in ([early, late], [late, early]):
        found = measure.first_crossing(time, order, 0.9, 10e-9)
        assert found == pytest.approx(30e-9, abs=0.02e-9)
    found = measure.first_crossing(time, [early, late], 0.9, 40e-9)
    assert found == pytest.approx(50e-9, abs=0.02e-9)


def test_first_crossing_without_one_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, [np.zeros_like(time)], 0.9, 0.0)


def test_average_of_a_ramp():
    time = np.linspace(0, 1.0, 11)
    assert measure.average(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        measure.average(time, time, 0.5, 2.0)


def bits_of(word, vdd=1.8):
    word &= 0xFFF
    return [vdd * ((word >> bit) & 1) for bit in range(11, -1, -1)]


@pytest.mark.parametrize("word", [0, 1, 320, -320, 2047, -2048, -1])
def test_decode_count_round_trip(word):
    assert measure.decode_count(bits_of(word), 1.8) == word


def test_decode_count_reads_msb_first():
    volts = [0.0] * 12
    volts[-1] = 1.8
    assert measure.decode_count(volts, 1.8) == 1
    volts = [0.0] * 12
    volts[0] = 1.8
    assert measure.decode_count(volts, 1.8) == -2048


def test_decode_count_rejects_undecided_and_short_words():
    volts = bits_of(5)
    volts[3] = 0.9
    with pytest.raises(MeasureError):
        measure.decode_count(volts, 1.8)
    with pytest.raises(MeasureError):
        measure.decode_count(bits_of(5)[:11], 1.8)
    with pytest.raises(MeasureError):
        measure.decode_count([float("nan")] * 12, 1.8)


def test_count_error_takes_the_worse_order():
    assert measure.count_error(320, -320, 8e6, 20e-6) == pytest.approx(0.0)
    assert measure.count_error(322, -319, 8e6, 20e-6) == pytest.approx(2.0)
    assert measure.count_error(321, -317, 8e6, 20e-6) == pytest.approx(3.0)
    # a swapped sign is a large error, not a small one
    assert measure.count_error(-320, 320, 8e6, 20e-6) == pytest.approx(640.0)


def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0 1 0 2\n 1e-9 3 1e-9 4\n")
    data = measure.read_wrdata(path, ["x", "y"])
    assert list(data["x"][1]) == [1, 3]
    assert list(data["y"][1]) == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 1 zero 2\n", "0 nan 0 2\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["x", "y"])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["x"])


def test_read_values_keeps_numbers_only(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("qa0 = 1.8\nnoise line\nsupply_a            =  1.2e-05 from= 6e-05 to= 0.00026\nname = word\n")
    values = measure.read_values(path)
    assert values["qa0"] == 1.8
    assert "name" not in values


def test_frequency_within_stays_inside_its_window():
    time, value = square(6.2e6, 10e-6)
    assert measure.frequency_within(time, value, 0.9, 2e-6, 6e-6, 22) == pytest.approx(6.2e6, rel=1e-4)
    # 25 periods need edges past 6 us at 6.2 MHz, which frequency would borrow
    assert measure.frequency(time, value, 0.9, 2e-6, 25) == pytest.approx(6.2e6, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency_within(time, value, 0.9, 2e-6, 6e-6, 25)
