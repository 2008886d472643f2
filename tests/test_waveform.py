# =============================================================================
# test_waveform.py  edge, timing and level measurements
# =============================================================================

import numpy as np
import pytest

import waveform
from waveform import WaveformError


# -----------------------------------------------------------------------------
# Crossings and edges
# -----------------------------------------------------------------------------

def triangle():
    t = np.linspace(0, 1e-9, 1001)
    return t, np.where(t < 0.5e-9, t / 0.5e-9, (1e-9 - t) / 0.5e-9)


def test_crossings_both_directions():
    t, v = triangle()
    assert waveform.crossings(t, v, 0.25, +1)[0] == pytest.approx(0.125e-9, abs=1e-15)
    assert waveform.crossings(t, v, 0.25, -1)[0] == pytest.approx(0.875e-9, abs=1e-15)


def test_crossings_of_bad_waveform_fail():
    t, v = triangle()
    with pytest.raises(WaveformError):
        waveform.crossings([], [], 0.5, 1)
    with pytest.raises(WaveformError):
        waveform.crossings(t, v * np.nan, 0.5, 1)


def ramps(order):
    """Rises of 30 and 45 ps 20-80 % in the given order, one 60 ps fall."""
    t = np.arange(0, 2000e-12, 0.5e-12)
    v = np.zeros_like(t)
    for start, full in zip((200e-12, 1000e-12), order):
        v += np.clip((t - start) / full, 0, 1)
    v -= np.clip((t - 600e-12) / 100e-12, 0, 1)
    return t, v * 1.2


@pytest.mark.parametrize("order", [(50e-12, 75e-12), (75e-12, 50e-12)])
def test_edge_times_in_both_orders(order):
    t, v = ramps(order)
    rise = waveform.edge_times(t, v, 0, 1.2, +1, 0, 2e-9)
    fall = waveform.edge_times(t, v, 0, 1.2, -1, 0, 2e-9)
    assert rise.max() == pytest.approx(45e-12, abs=0.5e-12)
    assert rise.min() == pytest.approx(30e-12, abs=0.5e-12)
    assert fall.max() == pytest.approx(60e-12, abs=0.5e-12)


def test_edge_outside_window_fails():
    t, v = ramps((50e-12, 75e-12))
    with pytest.raises(WaveformError):
        waveform.edge_times(t, v, 0, 1.2, +1, 1.9e-9, 2e-9)


# -----------------------------------------------------------------------------
# Delay, setup and hold
# -----------------------------------------------------------------------------

def test_clock_delay_rise_and_fall():
    rise, fall, mean = waveform.clock_delay([0, 500e-12, 1000e-12], [150e-12], [640e-12])
    assert rise == pytest.approx(150e-12, abs=1e-15)
    assert fall == pytest.approx(140e-12, abs=1e-15)
    assert mean == pytest.approx(145e-12, abs=1e-15)


def test_clock_delay_without_edges_fails():
    with pytest.raises(WaveformError):
        waveform.clock_delay([0], [], [10e-12])
    with pytest.raises(WaveformError):
        waveform.clock_delay([1e-9], [0.5e-9], [1.5e-9])


@pytest.mark.parametrize("transitions, setup, hold", [
    ([150e-12, 700e-12, 1250e-12], 150e-12, 300e-12),
    ([250e-12, 750e-12, 1150e-12], 150e-12, 250e-12),
])
def test_setup_hold_in_both_orders(transitions, setup, hold):
    got = waveform.setup_hold([400e-12, 900e-12, 1400e-12], transitions)
    assert got == pytest.approx((setup, hold), abs=1e-15)


def test_setup_hold_without_transitions_fails():
    with pytest.raises(WaveformError):
        waveform.setup_hold([400e-12, 900e-12], [])


# -----------------------------------------------------------------------------
# Bits, power and resistance
# -----------------------------------------------------------------------------

def test_count_errors():
    expected = [1, 0, 1, 1, 0]
    assert waveform.count_errors([0.3, -0.3, 0.3, 0.3, -0.3], 0, expected) == 0
    assert waveform.count_errors([0.3, -0.3, -0.3, 0.3, -0.3], 0, expected) == 1
    assert waveform.count_errors([-0.3, 0.3, -0.3, -0.3, 0.3], 0, expected) == 5
    with pytest.raises(WaveformError):
        waveform.count_errors([0.3], 0, expected)


def test_sample_outside_run_fails():
    with pytest.raises(WaveformError):
        waveform.sample([0, 1e-9], [0, 1], [2e-9])


def test_supply_power_on_uneven_grid():
    # 1 mA at 1.2 V for 2 ns, then 3 mA for 2 ns, with few points in the first half
    t = np.concatenate((np.linspace(0, 1.999e-9, 7), np.linspace(2.001e-9, 4e-9, 301)))
    i = np.where(t < 2e-9, -1e-3, -3e-3)
    assert waveform.supply_power(t, i, 1.2, 0, 4e-9) == pytest.approx(2.4e-3, abs=0.01e-3)
    with pytest.raises(WaveformError):
        waveform.supply_power(t, -i, 1.2, 0, 4e-9)
    with pytest.raises(WaveformError):
        waveform.supply_power(t, i, 1.2, 0, 5e-9)


def test_output_resistance_either_level():
    assert waveform.output_resistance(1.20, 1.15, 100e-6) == pytest.approx(500, abs=1e-9)
    assert waveform.output_resistance(0.0, 0.05, -100e-6) == pytest.approx(500, abs=1e-9)
    with pytest.raises(WaveformError):
        waveform.output_resistance(1.15, 1.20, 100e-6)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def write_record(path, rows, tail=""):
    path.write_text("time v(a)\n" + "".join(f"{k * 1e-10:g} {k:g}\n" for k in range(rows)) + tail)
    return str(path)


def test_wrdata_read(tmp_path):
    good = write_record(tmp_path / "good.txt", 20)
    assert waveform.read_wrdata(good, ["v(a)"], 1.9e-9)["v(a)"][5] == 5


def test_wrdata_short_or_incomplete_fails(tmp_path):
    good = write_record(tmp_path / "good.txt", 20)
    with pytest.raises(WaveformError, match="stops"):
        waveform.read_wrdata(good, ["v(a)"], 3e-9)
    with pytest.raises(WaveformError, match="lacks"):
        waveform.read_wrdata(good, ["v(b)"], 1e-9)
    with pytest.raises(WaveformError, match="not written"):
        waveform.read_wrdata(good + ".none", ["v(a)"], 1e-9)


def test_wrdata_garbled_fails(tmp_path):
    garbled = write_record(tmp_path / "garbled.txt", 12, "1e-9 x\n")
    with pytest.raises(WaveformError, match="garbled"):
        waveform.read_wrdata(garbled, ["v(a)"], 1e-9)


# -----------------------------------------------------------------------------
# Tables without names
# -----------------------------------------------------------------------------

def test_read_table_known_answer(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" 1.0e-9  2.5\n\n 2.0e-9  -0.5\n")
    table = waveform.read_table(str(path), 2, 2)
    assert table.shape == (2, 2)
    assert table[1, 1] == -0.5 and table[0, 0] == 1.0e-9


@pytest.mark.parametrize("text", ["1 2\n3\n", "1 2\n3 x\n", "1 2\n3 nan\n", "1 2\n"])
def test_read_table_refuses_garbled_or_short(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        waveform.read_table(str(path), 2, 2)


def test_read_table_missing_fails(tmp_path):
    with pytest.raises(WaveformError):
        waveform.read_table(str(tmp_path / "absent.txt"), 2)
