# =============================================================================
# test_model_eye.py  record, long-pattern and statistical eyes
# =============================================================================

import math

import numpy as np
import pytest

import decoder
import model_eye
import pam4

STEPS = 16
UI = model_eye.UI


def q_inverse(probability):
    low, high = 0.0, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def staircase(symbols, spacing, latency, steps=STEPS, tail=24):
    """Record of ideal levels with a linear quarter-UI ramp at each boundary."""
    levels = [(2 * pam4.level_index(s) - 3) * spacing / 2 for s in symbols]
    held = [levels[0]] * latency + levels + [levels[-1]] * tail
    ramp = steps // 4
    volts = []
    for n in range(len(held)):
        previous = held[n - 1] if n else held[0]
        for k in range(steps):
            fraction = min(1.0, (k + 0.5) / ramp)
            volts.append(previous + (held[n] - previous) * fraction)
    times = np.arange(len(volts)) * UI / steps
    return times, np.array(volts)


# -----------------------------------------------------------------------------
# Margin and record eye
# -----------------------------------------------------------------------------

def test_margin_takes_the_smaller_ratio():
    assert model_eye.margin(0.045, 0.60) == pytest.approx(1.5)
    assert model_eye.margin(0.090, 0.36) == pytest.approx(1.2)
    with pytest.raises(model_eye.EyeError):
        model_eye.margin(float("nan"), 0.5)


def test_record_eye_of_a_staircase():
    symbols = pam4.symbols(140)
    times, volts = staircase(symbols, 0.040, latency=9)
    eye = model_eye.record_eye(times, volts, symbols)
    assert eye["symbol_errors"] == 0
    assert eye["latency_ui"] == 9
    assert eye["eye_height_min_mv"] == pytest.approx(40.0, rel=1e-3)
    assert model_eye.record_margin(eye) == pytest.approx(40 / 30, rel=1e-3)


# -----------------------------------------------------------------------------
# Long pattern
# -----------------------------------------------------------------------------

def test_prbs13_period_and_balance():
    bits = model_eye.prbs13(2 * 8191)
    assert bits[:8191] == bits[8191:]
    assert sum(bits[:8191]) == 4096
    with pytest.raises(ValueError):
        model_eye.prbs13(10, seed=0)


def test_pattern_eye_of_a_staircase():
    symbols = model_eye.long_symbols(1200)
    times, volts = staircase(symbols, 0.050, latency=7)
    eye = model_eye.pattern_eye(times, volts, symbols, latency=7)
    assert eye["symbols"] == 1200 - 64
    assert eye["symbol_errors"] == 0
    assert eye["eye_height_min_mv"] == pytest.approx(50.0, rel=1e-3)
    with pytest.raises(model_eye.EyeError):
        model_eye.pattern_eye(times, volts, symbols, latency=40)


# -----------------------------------------------------------------------------
# Pulse fit and statistical eye
# -----------------------------------------------------------------------------

def test_pulse_fit_recovers_the_cursors():
    symbols = model_eye.long_symbols(2000)
    levels = np.array([2 * pam4.level_index(s) - 3 for s in symbols], float)
    cursors = {-1: 0.004, 0: 0.020, 1: 0.006, 3: -0.002}
    samples = np.full(len(levels) + 8, 0.001)
    for j, h in cursors.items():
        samples[5 + j:5 + j + len(levels)] += h * levels
    grid = np.repeat(samples[:, None], decoder.POINTS_PER_UI, axis=1)
    table, residual = model_eye.pulse_fit(grid, symbols, latency=5, pre=2, post=6)
    assert residual < 1e-9
    assert table[0, 0] == pytest.approx(0.001, abs=1e-9)
    for j, h in cursors.items():
        assert table[0, 1 + 2 + j] == pytest.approx(h, abs=1e-9)
    with pytest.raises(model_eye.EyeError):
        model_eye.pulse_fit(grid[:50], symbols[:50], latency=5, pre=2, post=6)


def flat_table(main, others=()):
    table = np.zeros((decoder.POINTS_PER_UI, 2 + len(others)))
    table[:, 1] = main
    for k, h in enumerate(others):
        table[:, 2 + k] = h
    return table


def test_statistical_eye_with_noise_alone():
    eye = model_eye.stat_eye(flat_table(0.010), 0, noise=1e-3, jitter_ui=0.0)
    expect = 20.0 - 2 * q_inverse(1e-6)
    assert eye["eye_height_mv"] == pytest.approx(expect, abs=0.02)
    assert eye["heights_mv"] == pytest.approx([expect] * 3, abs=0.02)


def test_statistical_eye_with_one_post_cursor():
    # the worst neighbour (level -3 or +3) comes with probability 1/4
    eye = model_eye.stat_eye(flat_table(0.010, [0.002]), 0, noise=1e-3, jitter_ui=0.0)
    expect = 20.0 - 2 * (6.0 + q_inverse(4e-6))
    assert eye["eye_height_mv"] == pytest.approx(expect, abs=0.05)


def test_statistical_eye_best_phase_in_both_orders():
    table = flat_table(0.010)
    phases = np.arange(decoder.POINTS_PER_UI)
    table[:, 1] = 0.010 * (1 - 0.5 * np.abs(phases - 20) / decoder.POINTS_PER_UI)
    forward = model_eye.stat_eye(table, 0, noise=1e-3)
    backward = model_eye.stat_eye(table[::-1], 0, noise=1e-3)
    assert forward["eye_height_mv"] == pytest.approx(backward["eye_height_mv"], abs=1e-9)
    assert forward["phase_ui"] == pytest.approx(20 / 64)
    assert backward["phase_ui"] == pytest.approx(43 / 64)
    no_jitter = model_eye.stat_eye(table, 0, noise=1e-3, jitter_ui=0.0)
    assert forward["eye_height_mv"] < no_jitter["eye_height_mv"]


def test_statistical_eye_refuses_garbled_tables():
    table = flat_table(0.010)
    table[3, 1] = np.nan
    with pytest.raises(model_eye.EyeError):
        model_eye.stat_eye(table, 0)
    with pytest.raises(model_eye.EyeError):
        model_eye.stat_eye(flat_table(0.010)[:10], 0)


# -----------------------------------------------------------------------------
# Agreement with the transistor lane
# -----------------------------------------------------------------------------

def test_eye_error_is_the_largest_in_both_orders():
    import lane_model
    lane = {"eye_height_mv_0": 80.0, "eye_height_mv_1": 70.0, "eye_height_mv_2": 50.0}
    model = {"eye_height_mv_0": 84.0, "eye_height_mv_1": 63.0, "eye_height_mv_2": 55.0}
    assert lane_model.eye_error_pct(model, lane) == pytest.approx(10.0)
    swapped_lane = {f"eye_height_mv_{k}": lane[f"eye_height_mv_{2 - k}"] for k in range(3)}
    swapped_model = {f"eye_height_mv_{k}": model[f"eye_height_mv_{2 - k}"] for k in range(3)}
    assert lane_model.eye_error_pct(swapped_model, swapped_lane) == pytest.approx(10.0)
    with pytest.raises(lane_model.ModelError):
        lane_model.eye_error_pct(model, dict(lane, eye_height_mv_1=-5.0))
