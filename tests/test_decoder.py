# =============================================================================
# test_decoder.py  known-answer tests of the far-end decoder
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
import decoder
import pam4

UI = decoder.UI
STEP = UI / decoder.POINTS_PER_UI
SENT = pam4.symbols(140)
LATENCY = 9
TAIL = 4
MV = 1e-3


# -----------------------------------------------------------------------------
# Synthetic records
# -----------------------------------------------------------------------------

def slot_values(level_volts, post_volts=0.0, cursors=None):
    """Flat-top value of every slot, the sent symbols starting at LATENCY.

    Idle slots hold the lowest level. With cursors (pre, main, post...) each
    value is the linear sum over the +-1, +-3 symbol amplitudes.
    """
    index = [0] * LATENCY + [pam4.level_index(s) for s in SENT] + [0] * TAIL
    amplitude = np.array([2 * i - 3 for i in index], dtype=float)
    if cursors is not None:
        values = np.zeros(len(index))
        for j, cursor in enumerate(cursors):
            values += cursor * np.roll(amplitude, j - 1)
        return values
    values = np.array([level_volts[i] for i in index])
    values[1:] += post_volts * amplitude[:-1]
    return values


def waveform(values, ramp_ui=0.5, shift_ui=0.0):
    """Linear ramps centred on the slot boundaries, sampled every 1/64 UI."""
    times = np.arange((len(values) + 1) * decoder.POINTS_PER_UI) * STEP
    position = times / UI - shift_ui
    slot = np.clip(np.floor(position).astype(int), 0, len(values) - 1)
    within = position - np.floor(position)
    previous = values[np.clip(slot - 1, 0, None)]
    following = values[np.clip(slot + 1, None, len(values) - 1)]
    current = values[slot]
    volts = current.copy()
    half = ramp_ui / 2
    rising = within < half
    volts[rising] = (previous + (current - previous) * (within + half) / ramp_ui)[rising]
    falling = within > 1 - half
    volts[falling] = (current + (following - current) * (within - 1 + half) / ramp_ui)[falling]
    return times, volts


def write_record(path, times, volts):
    np.savetxt(path, np.column_stack((times, volts)), fmt="%.9e")
    return str(path)


def heights(result):
    return np.array([result[f"eye_height_mv_{i}"] for i in range(3)])


def widths(result):
    return np.array([result[f"eye_width_ui_{i}"] for i in range(3)])


def means(result):
    return np.array([result[f"level_mean_mv_{i}"] for i in range(4)])


EQUAL_LEVELS = [-0.300, -0.100, 0.100, 0.300]
UNEQUAL_LEVELS = [-0.300, -0.130, 0.080, 0.300]


# -----------------------------------------------------------------------------
# Known heights, phase and latency
# -----------------------------------------------------------------------------

def test_known_heights_centred():
    times, volts = waveform(slot_values(UNEQUAL_LEVELS, post_volts=10 * MV))
    result = decoder.decode(times, volts, SENT)
    assert result["symbol_errors"] == 0
    assert result["symbols_compared"] == 127
    assert result["latency_ui"] == LATENCY
    assert result["phase_ui"] == pytest.approx(0.5, abs=1 / 64)
    assert heights(result) == pytest.approx([110.0, 150.0, 160.0], abs=0.5)
    assert result["eye_height_min_mv"] == pytest.approx(110.0, abs=0.5)

    # The post cursor shifts each level mean by 10 mV times the mean previous symbol
    amplitude = np.array([pam4.level(s) for s in SENT])
    index = np.array([pam4.level_index(s) for s in SENT])
    shift = [10 * amplitude[12:139][index[13:140] == i].mean() for i in range(4)]
    expected = np.array([-300, -130, 80, 300]) + np.array(shift)
    assert means(result) == pytest.approx(expected, abs=0.01)


def test_known_heights_quarter_ui_late():
    times, volts = waveform(slot_values(UNEQUAL_LEVELS, post_volts=10 * MV), shift_ui=0.25)
    result = decoder.decode(times, volts, SENT)
    assert result["symbol_errors"] == 0
    assert result["latency_ui"] == LATENCY
    assert result["phase_ui"] == pytest.approx(0.75, abs=1 / 64)
    assert heights(result) == pytest.approx([110.0, 150.0, 160.0], abs=0.5)


def test_known_widths():
    # Half-UI ramps between -300, -100, 100 and 300 mV close the outer eyes to
    # 2/3 UI and the middle one to 3/4 UI.
    times, volts = waveform(slot_values(EQUAL_LEVELS), ramp_ui=0.5)
    result = decoder.decode(times, volts, SENT)
    assert widths(result) == pytest.approx([2 / 3, 0.75, 2 / 3], abs=0.005)
    assert result["eye_width_min_ui"] == pytest.approx(2 / 3, abs=0.005)
    assert heights(result) == pytest.approx([200.0, 200.0, 200.0], abs=0.5)


# -----------------------------------------------------------------------------
# Worst eye in both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("levels, smallest", [
    ([-0.300, -0.100, 0.120, 0.260], 2),
    ([-0.260, -0.120, 0.100, 0.300], 0),
])
def test_smallest_eye_either_end(levels, smallest):
    times, volts = waveform(slot_values(levels, post_volts=10 * MV))
    result = decoder.decode(times, volts, SENT)
    assert int(np.argmin(heights(result))) == smallest
    assert result["eye_height_min_mv"] == pytest.approx(80.0, abs=0.5)
    assert heights(result)[2 - smallest] == pytest.approx(140.0, abs=0.5)


def test_worst_eye_and_width_mirrored():
    levels = [-0.300, -0.090, 0.150, 0.300]
    times, volts = waveform(slot_values(levels, post_volts=12 * MV), ramp_ui=0.6)
    mirrored = [pam4.gray_from_index(3 - pam4.level_index(s)) for s in SENT]
    result = decoder.decode(times, volts, SENT)
    flipped = decoder.decode(times, -volts, mirrored)

    assert result["symbol_errors"] == flipped["symbol_errors"] == 0
    assert heights(flipped) == pytest.approx(heights(result)[::-1], abs=1e-6)
    assert widths(flipped) == pytest.approx(widths(result)[::-1], abs=1e-6)
    assert heights(result) == pytest.approx([138.0, 168.0, 78.0], abs=0.5)
    assert flipped["eye_height_min_mv"] == pytest.approx(78.0, abs=0.5)

    upper = widths(result)[2]
    assert upper < min(widths(result)[:2]) - 0.02
    assert int(np.argmin(widths(flipped))) == 0
    assert result["eye_width_min_ui"] == pytest.approx(upper, abs=1e-9)
    assert flipped["eye_width_min_ui"] == pytest.approx(upper, abs=1e-9)


# -----------------------------------------------------------------------------
# Record eye against peak distortion
# -----------------------------------------------------------------------------

def test_peak_distortion_known_answer():
    assert decoder.peak_distortion_eye([0.1, 1.0, 0.2], 1) == pytest.approx(0.2)
    assert decoder.peak_distortion_eye([-0.1, 1.0, -0.2], 1) == pytest.approx(0.2)
    assert decoder.peak_distortion_eye([0.5, 0.1], 0) == pytest.approx(0.4)


@pytest.mark.parametrize("pulse, main", [([], 0), ([0.1, 1.0], 2), ([0.1, float("nan")], 0)])
def test_peak_distortion_bad_input(pulse, main):
    with pytest.raises(decoder.DecoderError):
        decoder.peak_distortion_eye(pulse, main)


def test_record_eye_differs_from_peak_distortion():
    cursors = [0.020, 0.250, 0.040, 0.015]
    values = slot_values(None, cursors=cursors)
    times, volts = waveform(values)
    result = decoder.decode(times, volts, SENT)

    compared = np.array([pam4.level_index(s) for s in SENT[13:140]])
    centre = values[LATENCY + 13:LATENCY + 140]
    expected = [centre[compared > i].min() - centre[compared <= i].max() for i in range(3)]
    peak = decoder.peak_distortion_eye(cursors, 1)

    assert result["symbol_errors"] == 0
    assert heights(result) == pytest.approx(np.array(expected) / MV, abs=0.5)
    assert peak == pytest.approx(0.5 - 6 * 0.075)
    assert result["eye_height_min_mv"] > peak / MV + 10


# -----------------------------------------------------------------------------
# Errors, sign and bad input
# -----------------------------------------------------------------------------

def test_planted_errors_counted_exactly():
    values = slot_values(EQUAL_LEVELS)
    for symbol in (5, 20, 50, 139):
        slot = LATENCY + symbol
        index = pam4.level_index(SENT[symbol])
        values[slot] = EQUAL_LEVELS[(index + 2) % 4]
    times, volts = waveform(values)
    result = decoder.decode(times, volts, SENT)
    # Symbol 5 sits in the settling symbols and is not compared
    assert result["symbol_errors"] == 3
    assert result["latency_ui"] == LATENCY


def test_inverted_record_fails():
    times, volts = waveform(slot_values(EQUAL_LEVELS))
    result = decoder.decode(times, -volts, SENT)
    assert result["symbol_errors"] > 60


def test_missing_record(tmp_path):
    with pytest.raises(decoder.DecoderError, match="no such record"):
        decoder.read_record(str(tmp_path / "absent.txt"))


def test_garbled_record():
    with pytest.raises(decoder.DecoderError, match=":4: not a number"):
        decoder.read_record(os.path.join(CASES, "record_garbled.txt"))


def test_short_record():
    times, volts = waveform(slot_values(EQUAL_LEVELS))
    keep = times < 100 * UI
    with pytest.raises(decoder.DecoderError, match="too short"):
        decoder.decode(times[keep], volts[keep], SENT)


def test_coarse_record():
    times, volts = waveform(slot_values(EQUAL_LEVELS))
    with pytest.raises(decoder.DecoderError, match="quarter UI"):
        decoder.decode(times[::32], volts[::32], SENT)


def test_command_line(tmp_path):
    times, volts = waveform(slot_values(UNEQUAL_LEVELS, post_volts=10 * MV))
    good = write_record(tmp_path / "good.txt", times, volts)
    script = os.path.join(ROOT, "scripts", "decoder.py")

    run = subprocess.run([sys.executable, script, good], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert int(figures["symbol_errors"]) == 0
    assert int(figures["symbols_compared"]) == 127
    assert float(figures["eye_height_min_mv"]) == pytest.approx(110.0, abs=0.5)

    for bad in (str(tmp_path / "absent.txt"), os.path.join(CASES, "record_garbled.txt")):
        run = subprocess.run([sys.executable, script, bad], capture_output=True, text=True)
        assert run.returncode != 0
        assert run.stdout == ""
        assert "decoder:" in run.stderr


def test_level_split_that_creeps():
    # an exponential spread moves a few samples a pass and ends after 18 passes
    samples = np.exp(4 * np.linspace(0, 1, 200))
    means = decoder.four_level_split(samples)
    assert means is not None
    assert np.all(np.diff(means) > 0)
    assert means == pytest.approx([3.494, 13.671, 27.651, 44.988], abs=1e-3)
    with pytest.raises(decoder.DecoderError):
        decoder.four_level_split(samples, passes=10)


def test_level_split_known_levels_either_order():
    levels = np.array([-0.3, -0.1, 0.1, 0.3])
    samples = np.repeat(levels, 5) + np.tile([-0.01, -0.005, 0, 0.005, 0.01], 4)
    for order in (samples, samples[::-1]):
        assert decoder.four_level_split(order) == pytest.approx(levels)
