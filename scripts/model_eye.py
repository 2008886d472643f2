#!/usr/bin/env python3
# =============================================================================
# model_eye.py  record, long-pattern and statistical eyes of the model
# =============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decoder  # noqa: E402
import pam4     # noqa: E402

UI             = decoder.UI
HEIGHT_FLOOR   = 30e-3
WIDTH_FLOOR    = 0.30
PRE_CURSORS    = 4
POST_CURSORS   = 60
TARGET_SER     = 1e-6
JITTER_UI      = 0.01
NOISE_V        = 1e-3
PDF_POINTS     = 1 << 13


class EyeError(Exception):
    pass


# -----------------------------------------------------------------------------
# Margin
# -----------------------------------------------------------------------------

def margin(height_v, width_ui):
    """Normalised margin, the smaller of height over 30 mV and width over 0.30 UI."""
    if not (np.isfinite(height_v) and np.isfinite(width_ui)):
        raise EyeError("eye figure is not finite")
    return min(height_v / HEIGHT_FLOOR, width_ui / WIDTH_FLOOR)


def record_eye(times, volts, symbols, ui=UI):
    """Decoder figures of a model record whose slot 0 starts at t = 0."""
    return decoder.decode(times, volts, symbols, ui, start=0.0)


def record_margin(eye):
    return margin(eye["eye_height_min_mv"] * 1e-3, eye["eye_width_min_ui"])


# -----------------------------------------------------------------------------
# Long pattern
# -----------------------------------------------------------------------------

def prbs13(count, seed=0x1FFF):
    """First count bits of x^13 + x^12 + x^2 + x + 1."""
    if not 0 < seed < 1 << 13:
        raise ValueError(f"PRBS13 seed {seed:#x} must be a non-zero 13-bit value")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 12) ^ (state >> 11) ^ (state >> 1) ^ state) & 1
        state = ((state << 1) | bit) & 0x1FFF
        bits.append(bit)
    return bits


def long_symbols(count=8191):
    """(g1, g0) pairs of successive PRBS13 bits, g1 first."""
    bits = prbs13(2 * count)
    return [(bits[2 * k], bits[2 * k + 1]) for k in range(count)]


def pattern_eye(times, volts, symbols, latency, skip=64, ui=UI):
    """Eye of every symbol after skip, by the decoder's sampling rule.

    The latency comes from the record run of the same model, so no symbols
    are spent on finding it.
    """
    times, volts = decoder.check_record(np.asarray(times, float), np.asarray(volts, float))
    grid = decoder.resample(times, volts, ui, 0.0)
    sent = np.array([pam4.level_index(symbol) for symbol in symbols])
    slots = np.arange(skip, len(sent)) + latency
    if latency < 0 or slots[-1] + 1 >= grid.shape[0] or skip < 1:
        raise EyeError("record does not hold every compared symbol with a UI either side")
    compared = sent[skip:]
    phase = decoder.choose_phase(grid, slots)
    means = decoder.four_level_split(grid[slots, phase])
    if means is None:
        raise EyeError("long pattern does not split into four levels")
    levels_thresholds = decoder.thresholds(means)
    samples = grid[slots, phase]
    errors = int(np.count_nonzero(decoder.slice_levels(samples, levels_thresholds) != compared))
    heights = decoder.eye_heights(samples, compared)
    widths = decoder.eye_widths(grid, slots, phase, compared, levels_thresholds)
    return {"symbols": len(compared), "symbol_errors": errors, "phase_ui": phase / decoder.POINTS_PER_UI,
            "eye_height_min_mv": 1e3 * heights.min(), "eye_width_min_ui": float(widths.min()),
            "heights_mv": 1e3 * heights, "widths_ui": widths}


# -----------------------------------------------------------------------------
# Statistical eye
# -----------------------------------------------------------------------------

def pulse_fit(grid, symbols, latency, skip=64, pre=PRE_CURSORS, post=POST_CURSORS):
    """Cursors of each sampling phase by least squares over a long record.

    Row p holds the offset and the cursors -pre to post of phase p, for the
    level scale -3, -1, +1, +3. The rms residual shows what the linear pulse
    leaves out.
    """
    levels = np.array([2 * pam4.level_index(symbol) - 3 for symbol in symbols], float)
    rows = np.arange(skip + post, len(levels) - pre)
    if len(rows) < 4 * (pre + post + 2):
        raise EyeError("long record is too short for the pulse fit")
    design = np.column_stack([np.ones(len(rows))] + [levels[rows - j] for j in range(-pre, post + 1)])
    slots = rows + latency
    if slots[-1] >= grid.shape[0]:
        raise EyeError("long record ends before its last symbol")
    solution, *_ = np.linalg.lstsq(design, grid[slots, :], rcond=None)
    residual = grid[slots, :] - design @ solution
    return solution.T, float(np.sqrt(np.mean(residual ** 2)))


def spread_cdf(cursors, main_index, noise, voltage):
    """Cumulative distribution of the other cursors' sum with Gaussian noise.

    The sum over equally likely levels is built as the product of the
    cursors' characteristic functions and taken back to the voltage grid.
    """
    others = np.delete(np.asarray(cursors, float), main_index)
    n = len(voltage)
    step = voltage[1] - voltage[0]
    omega = 2 * np.pi * np.fft.fftfreq(n, d=step)
    characteristic = np.exp(-0.5 * (noise * omega) ** 2)
    for h in others:
        characteristic = characteristic * 0.5 * (np.cos(3 * h * omega) + np.cos(h * omega))
    pmf = np.real(np.fft.fft(characteristic * np.exp(-1j * omega * voltage[0]))) / n
    pmf = np.clip(pmf, 0.0, None)
    return np.cumsum(pmf / pmf.sum())


def stat_eye(cursors_by_phase, main_index, noise=NOISE_V, jitter_ui=JITTER_UI, target=TARGET_SER,
             points_per_ui=decoder.POINTS_PER_UI):
    """Inner eye heights at a symbol error rate, best common phase.

    Each level's samples keep a share target of their distribution beyond the
    eye's edge on the side of the eye. Jitter mixes neighbouring phases with
    Gaussian weights.
    """
    table = np.asarray(cursors_by_phase, float)
    if table.ndim != 2 or table.shape[0] != points_per_ui or not np.all(np.isfinite(table)):
        raise EyeError("cursor table must hold one finite row a phase")
    offsets, cursors = table[:, 0], table[:, 1:]
    reach = 3 * np.abs(cursors).sum(axis=1).max() + 12 * noise
    voltage = np.linspace(-reach, reach, PDF_POINTS, endpoint=False)
    step = voltage[1] - voltage[0]

    sigma = jitter_ui * points_per_ui
    shifts = np.arange(-int(np.ceil(5 * sigma)), int(np.ceil(5 * sigma)) + 1) if sigma > 0 else np.array([0])
    weights = np.exp(-0.5 * (shifts / sigma) ** 2) if sigma > 0 else np.ones(1)
    weights /= weights.sum()

    per_phase = []
    for p in range(points_per_ui):
        spread = spread_cdf(cursors[p], main_index, noise, voltage)
        per_phase.append((offsets[p], cursors[p, main_index], spread))

    heights = np.empty((points_per_ui, 3))
    for p in range(points_per_ui):
        lower = np.zeros((4, len(voltage)))
        for shift, weight in zip(shifts, weights):
            offset, main, spread = per_phase[(p + shift) % points_per_ui]
            for i, level in enumerate((-3, -1, 1, 3)):
                centre = offset + main * level
                lower[i] += weight * np.interp(voltage - centre, voltage, spread, left=0.0, right=1.0)
        for i in range(3):
            top = voltage[np.searchsorted(lower[i + 1], target)]
            bottom = voltage[min(np.searchsorted(lower[i], 1 - target), len(voltage) - 1)]
            heights[p, i] = top - bottom
    worst = heights.min(axis=1)
    best = int(np.argmax(worst))
    return {"eye_height_mv": 1e3 * worst[best], "heights_mv": 1e3 * heights[best],
            "phase_ui": best / points_per_ui, "resolution_mv": 1e3 * step}
