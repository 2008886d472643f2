# =============================================================================
# test_tap_fit.py  zero-forcing fit, quantiser and worst-case eye
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import coil_model  # noqa: E402
import tap_fit     # noqa: E402

STEPS = 8


def impulse_record(values, at=40, length=16 * STEPS):
    """Record with the given samples at whole UIs, main cursor at index at."""
    y = np.zeros(length)
    for k, value in values.items():
        y[at + k * STEPS] = value
    return y


def triangle_record(peak=0.6, at=40, length=16 * STEPS):
    """Triangle two UI wide at the base, so that each UI holds a linear ramp."""
    n = np.arange(length)
    return peak * np.clip(1 - np.abs(n - at) / STEPS, 0, None)


# -----------------------------------------------------------------------------
# Zero forcing and quantiser
# -----------------------------------------------------------------------------

def test_zero_forcing_known_taps():
    taps = tap_fit.zero_forcing(pre=0.1, main=0.6, post=0.2)
    assert taps == pytest.approx(np.array([-85, 510, -180, 60]) / 271, abs=1e-9)


def test_zero_forcing_swaps_pre_and_post():
    taps = tap_fit.zero_forcing(pre=0.2, main=0.6, post=0.1)
    assert taps == pytest.approx(np.array([-170, 510, -90, 15]) / 271, abs=1e-9)


def test_zero_forcing_nulls_the_neighbours():
    h = {-2: 0.01, -1: 0.08, 0: 0.6, 1: 0.13, 2: 0.04, 3: 0.02}
    taps = tap_fit.zero_forcing(h[-1], h[0], h[1], pre2=h[-2], post2=h[2], post3=h[3])
    for k, want in ((-1, 0.0), (0, 1.0), (1, 0.0), (2, 0.0)):
        got = (taps[0] * h.get(k + 1, 0) + taps[1] * h.get(k, 0) + taps[2] * h.get(k - 1, 0)
               + taps[3] * h.get(k - 2, 0))
        assert got == pytest.approx(want, abs=1e-12)


def test_zero_forcing_rejects_a_dead_pulse():
    with pytest.raises(ValueError):
        tap_fit.zero_forcing(0.0, 0.0, 0.0)


def test_quantise_known_counts():
    assert tap_fit.quantise(np.array([-85, 510, -180, 60]) / 271) == (-2, 10, -3, 1)
    assert tap_fit.quantise([-0.3125, 1.875, -0.625, 0.0]) == (-2, 11, -3, 0)


def test_quantise_keeps_sixteen_slices():
    rng = np.random.default_rng(13)
    for _ in range(500):
        taps = rng.uniform(-0.4, 0.4, 4)
        taps[1] = rng.uniform(0.05, 1.0)
        counts = tap_fit.quantise(taps)
        assert sum(abs(c) for c in counts) == 16
        assert all(c == 0 or np.sign(c) == np.sign(t) for c, t in zip(counts, taps))


@pytest.mark.parametrize("taps", [[0.1, -0.5, 0.1, 0.0], [np.nan, 1, 0, 0], [0.1, 1.0, -0.2],
                                  [0, 0, 0, 0]])
def test_quantise_rejects_bad_taps(taps):
    with pytest.raises(ValueError):
        tap_fit.quantise(taps)


def test_neighbours_keep_signs_and_slices():
    found = tap_fit.neighbours((-1, 11, -3, 1), (-0.07, 0.7, -0.2, 0.03))
    assert (-1, 11, -3, 1) in found and (0, 11, -4, 1) in found and (-2, 12, -2, 0) in found
    assert len(found) == 27
    assert all(sum(abs(c) for c in counts) == 16 and counts[0] <= 0 and counts[2] <= 0 and counts[3] >= 0
               for counts in found)
    # an empty tap loses its lower neighbour
    assert len(tap_fit.neighbours((0, 12, -4, 0), (-0.01, 0.7, -0.2, -0.01))) == 12


# -----------------------------------------------------------------------------
# Equaliser and eye
# -----------------------------------------------------------------------------

def test_pre_tap_lands_one_ui_early():
    y = tap_fit.equalise(impulse_record({0: 1.0}), (-1, 10, -3, 2), steps=STEPS)
    assert y[40] == pytest.approx(10 / 16)
    assert y[40 - STEPS] == pytest.approx(-1 / 16)
    assert y[40 + STEPS] == pytest.approx(-3 / 16)
    assert y[40 + 2 * STEPS] == pytest.approx(2 / 16)


def test_eye_of_a_triangle():
    height, width, phase = tap_fit.worst_eye(triangle_record(), steps=STEPS)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert width == pytest.approx(0.5, abs=1e-6)
    assert phase == 40


@pytest.mark.parametrize("values", [{0: 0.6, 1: 0.1}, {0: 0.6, 1: -0.1},
                                    {0: 0.6, -1: 0.1}, {0: 0.6, 2: -0.1}])
def test_eye_takes_the_worst_isi_in_either_sign_and_place(values):
    height, _, _ = tap_fit.worst_eye(impulse_record(values), steps=STEPS)
    assert height == pytest.approx(2 / 3 * 0.6 - 2 * 0.1, abs=1e-9)


def test_closed_eye_has_no_width():
    h = triangle_record() + triangle_record(0.35, at=48) + triangle_record(0.35, at=32)
    height, width, _ = tap_fit.worst_eye(h, steps=STEPS)
    assert height == pytest.approx(-1.0, abs=1e-9)
    assert width == 0


@pytest.mark.parametrize("record", [np.full(16 * STEPS, np.nan), np.zeros(16 * STEPS - 3)])
def test_eye_rejects_a_garbled_record(record):
    with pytest.raises(ValueError):
        tap_fit.worst_eye(record, steps=STEPS)


def test_rank_picks_the_same_best_in_both_orders():
    h = (triangle_record() + triangle_record(0.05, at=32) + triangle_record(0.1, at=48)
         + triangle_record(0.03, at=56))
    candidates = [(0, 14, -2, 0), (-1, 12, -3, 0), (0, 13, -3, 0), (-1, 13, -2, 0)]
    for order in (candidates, candidates[::-1]):
        ranked = tap_fit.rank(h, order, steps=STEPS)
        assert ranked[0][0] == (-1, 12, -3, 0)
        assert ranked[0][2] == pytest.approx(0.446, abs=0.002)


def test_minus_post2_cancels_a_second_postcursor_in_both_orders():
    h = triangle_record() + triangle_record(0.1, at=40 + 2 * STEPS)
    candidates = [(0, 16, 0, 0), (0, 14, 0, -2), (0, 14, 0, 2)]
    for order in (candidates, candidates[::-1]):
        ranked = tap_fit.rank(h, order, steps=STEPS)
        heights = {counts: height for counts, height, _, _ in ranked}
        assert ranked[0][0] == (0, 14, 0, -2)
        assert heights[(0, 14, 0, -2)] == pytest.approx(0.30, abs=1e-9)
        assert heights[(0, 16, 0, 0)] == pytest.approx(0.20, abs=1e-9)
        assert heights[(0, 14, 0, 2)] == pytest.approx(0.0, abs=1e-9)


# -----------------------------------------------------------------------------
# Cursors and pulse
# -----------------------------------------------------------------------------

def test_cursors_known_values():
    h = impulse_record({-1: 0.08, 0: 0.6, 1: 0.13, 2: 0.04})
    peak, values = tap_fit.cursors(h, before=1, after=2, steps=STEPS)
    assert peak == 40
    assert values == pytest.approx([0.08, 0.6, 0.13, 0.04])


@pytest.mark.parametrize("h", [np.full(64, np.nan), -np.ones(64), np.ones((8, 8))])
def test_cursors_reject_garbled_pulses(h):
    with pytest.raises(ValueError):
        tap_fit.cursors(h, steps=STEPS)


def test_cursors_outside_the_record_fail():
    with pytest.raises(ValueError):
        tap_fit.cursors(impulse_record({0: 0.6}, at=4), before=2, steps=STEPS)


def test_pulse_of_a_flat_transfer():
    n, dt = tap_fit.record_grid()
    frequency = np.arange(n // 2 + 1) / (n * dt)
    t, h = tap_fit.pulse_from_transfer(frequency, np.full(len(frequency), 10.0 + 0j))
    level = tap_fit.I_TOTAL / 2 * 10.0
    settled = 1 - np.exp(-tap_fit.UI / tap_fit.TX_POLE)
    assert np.trapezoid(h, t) == pytest.approx(level * tap_fit.UI, rel=1e-3)
    assert h.max() == pytest.approx(level * settled, rel=0.01)
    assert t[np.argmax(h)] == pytest.approx(tap_fit.PULSE_START + tap_fit.UI, abs=3e-12)


def test_pulse_rejects_a_foreign_grid():
    frequency = np.linspace(0, 100e9, 101)
    with pytest.raises(tap_fit.BenchError):
        tap_fit.pulse_from_transfer(frequency, np.ones(101, complex))


def test_driver_deck_through_a_plain_connection(tmp_path):
    through = tmp_path / "through.sp"
    through.write_text(".subckt channel in_p in_n out_p out_n gnd\n"
                       "Rp in_p out_p 1m\nRn in_n out_n 1m\n.ends channel\n")
    t, h, dc_level = tap_fit.pulse_response(through, tmp_path / "run")
    # the output coil's DC resistance sits in series with the far end
    series = coil_model.model()["r_dc"] + 1e-3 + tap_fit.R_FAR
    side = 1 / (1 / tap_fit.R_BACK + 1 / series)
    assert dc_level == pytest.approx(tap_fit.I_TOTAL * side * tap_fit.R_FAR / series, rel=1e-3)
    assert np.trapezoid(h, t) == pytest.approx(dc_level * tap_fit.UI, rel=1e-3)
    _, values = tap_fit.cursors(h, before=2, after=5)
    assert values.sum() == pytest.approx(dc_level, rel=0.01)


def test_driver_deck_without_a_channel_fails(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no subcircuit here\n")
    with pytest.raises(tap_fit.BenchError):
        tap_fit.pulse_response(empty, tmp_path / "run")
