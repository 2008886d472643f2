# =============================================================================
# test_bias_bench.py  ready delay, thresholds and settling of the bias bench
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bias     # noqa: E402
import waveform  # noqa: E402

LEVEL = 0.6


def step(t, at, low=0.0, high=1.2, edge=2e-9):
    return np.clip((t - at) / edge, 0.0, 1.0) * (high - low) + low


# -----------------------------------------------------------------------------
# Ready delay
# -----------------------------------------------------------------------------

def test_delay_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    delay, instant = bias.ready_delay(t, step(t, 600e-9), LEVEL, 505e-9)
    assert delay == pytest.approx(96e-9, abs=0.2e-9)
    assert instant == pytest.approx(601e-9, abs=0.2e-9)


def test_delay_refuses_early_ready():
    t = np.linspace(0, 1e-6, 10001)
    with pytest.raises(bias.BenchError, match="before the reference"):
        bias.ready_delay(t, step(t, 400e-9), LEVEL, 505e-9)


def test_delay_refuses_ready_that_falls_again():
    t = np.linspace(0, 1e-6, 10001)
    ready = step(t, 600e-9) - step(t, 800e-9)
    with pytest.raises(bias.BenchError, match="falls again"):
        bias.ready_delay(t, ready, LEVEL, 505e-9)


def test_delay_refuses_missing_ready():
    t = np.linspace(0, 1e-6, 10001)
    with pytest.raises(bias.BenchError, match="never rises"):
        bias.ready_delay(t, np.zeros_like(t), LEVEL, 505e-9)


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------

def sweep(current, edge, rising):
    ready = np.where(current >= edge, 1.2, 0.0) if rising else np.where(current > edge, 1.2, 0.0)
    return current, ready


def test_thresholds_known_answer():
    up = sweep(np.linspace(0, 150e-6, 601), 52e-6, True)
    down = sweep(np.linspace(150e-6, 0, 601), 44e-6, False)
    rise, fall = bias.thresholds(up, down, LEVEL)
    assert rise == pytest.approx(52e-6, abs=0.3e-6)
    assert fall == pytest.approx(44e-6, abs=0.3e-6)


def test_thresholds_refuse_swapped_sweeps():
    up = sweep(np.linspace(0, 150e-6, 601), 52e-6, True)
    down = sweep(np.linspace(150e-6, 0, 601), 44e-6, False)
    with pytest.raises(bias.BenchError):
        bias.thresholds(down, up, LEVEL)


def test_thresholds_refuse_fall_above_rise():
    up = sweep(np.linspace(0, 150e-6, 601), 44e-6, True)
    down = sweep(np.linspace(150e-6, 0, 601), 52e-6, False)
    with pytest.raises(bias.BenchError, match="not below"):
        bias.thresholds(up, down, LEVEL)


def test_thresholds_refuse_chatter():
    current = np.linspace(0, 150e-6, 601)
    ready = np.where((current > 50e-6) & ((current < 51e-6) | (current > 52e-6)), 1.2, 0.0)
    down = sweep(np.linspace(150e-6, 0, 601), 44e-6, False)
    with pytest.raises(bias.BenchError, match="3 times"):
        bias.thresholds((current, ready), down, LEVEL)


def test_sweep_file_known_answer():
    current, ready = bias.read_sweep(CASES / "bias_sweep_good.txt")
    up_rise = waveform.crossings(current, ready, LEVEL, +1)
    assert up_rise.size == 1
    assert up_rise[0] == pytest.approx(57e-6, abs=0.1e-6)


def test_sweep_file_garbled_or_missing_fails():
    with pytest.raises(bias.BenchError):
        bias.read_sweep(CASES / "bias_sweep_garbled.txt")
    with pytest.raises(bias.BenchError):
        bias.read_sweep(CASES / "bias_sweep_absent.txt")


# -----------------------------------------------------------------------------
# Settling and spread
# -----------------------------------------------------------------------------

def test_settled_share_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    current = 100e-6 * (1 - np.exp(-np.clip(t - 500e-9, 0, None) / 10e-9))
    share = bias.settled_share(t, current, 520e-9, 200e-9)
    assert share == pytest.approx(1 - np.exp(-2), abs=2e-3)


def test_settled_share_refuses_no_current():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(bias.BenchError):
        bias.settled_share(t, -np.ones_like(t), 500e-9, 200e-9)


def test_widest_spread_both_orders():
    high = np.array([1.2, 1.25, 1.2])
    low = np.array([0.0, -0.05, 0.01])
    assert bias.widest_spread([high, low]) == pytest.approx(1.30)
    assert bias.widest_spread([low, high]) == pytest.approx(1.30)
    assert bias.widest_spread([low, high, np.array([0.5, 0.5, 1.33])]) == pytest.approx(1.32)


def test_widest_spread_refuses_garbled():
    with pytest.raises(bias.BenchError):
        bias.widest_spread([np.array([1.0, np.nan])])
    with pytest.raises(bias.BenchError):
        bias.widest_spread([np.array([1.0, np.nan]), np.array([0.0, 0.0])])
