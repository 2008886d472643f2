#!/usr/bin/env python3
# =============================================================================
# model_fit.py  block fits of the real-number model
# =============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

import model_deck as deck  # noqa: E402

DT           = deck.DT
UI           = deck.UI
HISTORY      = 8e-9
RESPONSE_MAX = 4e-9
TAIL_FLOOR   = 1e-4
DELAY_FLOOR  = 1e-3

# search grids
POLE_TAUS   = np.geomspace(1e-12, 40e-12, 60)
KNEES       = np.geomspace(0.01, 0.3, 30)
COMPRESSION = np.linspace(-0.2, 0.4, 61)
DELAYS      = range(-10, 11)


class FitError(Exception):
    pass


# -----------------------------------------------------------------------------
# ngspice tables
# -----------------------------------------------------------------------------

def read_table(path, names, scale, complex_values=False):
    """Columns of a wrdata file with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path.name} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    width = 1 + len(names) * (2 if complex_values else 1)
    expected = [scale] + [name for name in names for _ in range(2 if complex_values else 1)]
    if not rows or [word.lower() for word in rows[0]] != [word.lower() for word in expected]:
        raise FitError(f"{path.name}: header {rows[:1]} is not {expected}")
    try:
        table = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise FitError(f"{path.name}: unparsed row, {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != width or not np.all(np.isfinite(table)):
        raise FitError(f"{path.name}: short, ragged or non-finite table")
    columns = {scale: table[:, 0]}
    for i, name in enumerate(names):
        if complex_values:
            columns[name] = table[:, 1 + 2 * i] + 1j * table[:, 2 + 2 * i]
        else:
            columns[name] = table[:, 1 + i]
    return columns


# -----------------------------------------------------------------------------
# Sampled responses
# -----------------------------------------------------------------------------

def step_taps(frequency, transfer, dt=DT):
    """Response to each held step of the input, from a transfer on the FFT grid.

    Tap k is the output k steps after a one-step pulse, so tap 0 is zero for a
    causal block. A transfer that falls as 1/f has a jump at t = 0 that a
    truncated spectrum would ring around, so a one-pole term carrying the jump
    is taken out, transformed exactly and put back.
    """
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    n = 2 * (len(frequency) - 1)
    expected = np.arange(len(frequency)) / (n * dt)
    if n < 8 or np.max(np.abs(frequency - expected)) > 1e-6 * expected[-1]:
        raise FitError("ac sweep is not on the record's frequency grid")
    if not np.all(np.isfinite(transfer)):
        raise FitError("transfer is not finite")

    omega = 2 * np.pi * frequency
    hold = np.ones(len(frequency), complex)
    hold[1:] = (1 - np.exp(-1j * omega[1:] * dt)) / (1j * omega[1:] * dt)

    # jump at t = 0 and its pole from the two top points of the band, taking
    # j w H = A j w / (j w + a), which is exact for a single pole
    y1, y2 = 1j * omega[-2] * transfer[-2], 1j * omega[-1] * transfer[-1]
    jump, pole = 0.0, omega[-1] / 4
    if abs(y1) > 0 and abs(y2) > 0:
        ratio = (1 / y1 - 1 / y2) / (1 / (1j * omega[-2]) - 1 / (1j * omega[-1]))
        inverse = 1 / y2 - ratio / (1j * omega[-1])
        if abs(inverse) > 0 and np.isfinite(inverse) and np.isfinite(ratio):
            jump = float(np.real(1 / inverse))
            estimate = float(np.real(ratio * jump))
            if estimate > 0:
                pole = estimate
    asymptote = jump / (1j * omega + pole)
    rest = np.fft.irfft((transfer - asymptote) * hold, n=n)
    k = np.arange(n)
    exact = np.where(k >= 1, jump / pole * (np.exp(-pole * (k - 1) * dt) - np.exp(-pole * k * dt)), 0.0)
    return rest + exact


def trim_taps(taps, dt=DT, longest=RESPONSE_MAX):
    """Bulk delay in steps and the taps that carry the response after it."""
    taps = np.asarray(taps, float)
    peak = np.max(np.abs(taps))
    if peak == 0:
        raise FitError("response is zero")
    delay = int(np.argmax(np.abs(taps) > DELAY_FLOOR * peak))
    delay = max(delay - 2, 0)
    limit = min(len(taps) - delay, int(round(longest / dt)))
    body = taps[delay:delay + limit]
    weight = np.cumsum(np.abs(body))
    length = int(np.searchsorted(weight, (1 - TAIL_FLOOR) * weight[-1])) + 1
    kept = body[:length]
    lost = float(np.sum(taps) - np.sum(kept))
    return delay, kept, lost / float(np.sum(taps)) if np.sum(taps) else 0.0


def apply_taps(signal, delay, taps):
    """Output of a held-step response on a signal, history before it held."""
    signal = np.asarray(signal, float)
    padded = np.concatenate((np.full(delay + len(taps), signal[0]), signal))
    out = np.convolve(padded, np.concatenate((np.zeros(delay), taps)))[:len(padded)]
    return out[delay + len(taps):]


# -----------------------------------------------------------------------------
# Stage equations, one step of latency each
# -----------------------------------------------------------------------------

def pole_step(tau, dt=DT):
    return 1 - np.exp(-dt / tau)


def lag_kernel(step, poles):
    """Impulse response of equal one-step poles, long enough to settle."""
    length = int(np.ceil(40 / step)) + 2
    k = np.arange(length)
    single = np.where(k >= 1, step * (1 - step) ** np.maximum(k - 1, 0), 0.0)
    kernel = single
    for _ in range(poles - 1):
        kernel = np.convolve(kernel, single)[:length]
    return kernel


def lag(target, step, poles=1):
    """Equal poles with one step of latency each, started settled."""
    target = np.asarray(target, float)
    kernel = lag_kernel(step, poles)
    moved = np.convolve(target - target[0], kernel)[:len(target)]
    return target[0] + moved


def one_pole(target, step):
    return lag(target, step, 1)


def two_pole(target, step):
    return lag(target, step, 2)


def refine(evaluate, value, lower, upper, passes=24):
    """Golden-section search of evaluate in log space between lower and upper."""
    a, b = np.log(lower), np.log(upper)
    ratio = (np.sqrt(5) - 1) / 2
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = evaluate(np.exp(c)), evaluate(np.exp(d))
    for _ in range(passes):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = evaluate(np.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = evaluate(np.exp(d))
    best = np.exp(c) if fc < fd else np.exp(d)
    return best if min(fc, fd) < evaluate(value) else value


def neighbours(grid, value):
    """The grid points either side of value, for a refining search."""
    index = int(np.argmin(np.abs(np.asarray(grid) - value)))
    return grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]


def least_squares_scale(shape, measured):
    """Gain and offset of shape that best fit measured, with the residual rms."""
    design = np.column_stack((shape, np.ones_like(shape)))
    solution, *_ = np.linalg.lstsq(design, measured, rcond=None)
    residual = measured - design @ solution
    return solution[0], solution[1], float(np.sqrt(np.mean(residual ** 2)))


# -----------------------------------------------------------------------------
# Grids and stimulus
# -----------------------------------------------------------------------------

def slot_start(k):
    """Bench ck8 crossing that opens output slot k of the final muxes."""
    first_period = int(round(deck.PATTERN_START / deck.CK8_PERIOD))
    return deck.CK8_FIRST + first_period * deck.CK8_PERIOD + k * UI


def model_grid(stop):
    """Model time grid from HISTORY before t = 0 to stop, slot 0 on a step."""
    origin = slot_start(0)
    first = -int(np.ceil((origin + HISTORY) / DT))
    last = int(np.floor((stop - origin) / DT))
    return origin + np.arange(first, last + 1) * DT


def slot_bits(bits, times):
    """Data bit at the selector for each time, with the deck's held ends.

    Before its first clock edge the selector shows O of period 0, between
    that edge and slot 0 E and O of period 0 alternate, and after the last
    slot E and O of the last period alternate.
    """
    bits = list(bits)
    if len(bits) < 2 or len(bits) % 2:
        raise FitError("the fit needs an even number of symbols")
    slots = np.floor((np.asarray(times) - slot_start(0)) / UI).astype(int)
    first_edge = int(np.floor((deck.CK8_FIRST - slot_start(0)) / UI))
    out = np.empty(len(slots), int)
    for i, k in enumerate(slots):
        if k < first_edge:
            out[i] = bits[1]
        elif k < 0:
            out[i] = bits[k % 2]
        elif k >= len(bits):
            out[i] = bits[len(bits) - 2 + (k % 2)]
        else:
            out[i] = bits[k]
    return out


def resample(times, values, grid):
    """Measured waveform on the model grid, its first value held before t = 0."""
    return np.interp(grid, times, values, left=values[0], right=values[-1])


# -----------------------------------------------------------------------------
# Block fits
# -----------------------------------------------------------------------------

def fit_final_mux(grid, bits, measured, window):
    """Clock-to-output delay in steps, swing and two-pole edge."""
    best = None
    for delay in range(0, 40):
        shifted = slot_bits(bits, grid - delay * DT)
        target = np.where(shifted > 0, 0.5, -0.5)
        for tau in POLE_TAUS:
            shape = two_pole(target, pole_step(tau))
            gain, offset, error = least_squares_scale(shape[window], measured[window])
            if best is None or error < best[0]:
                best = (error, delay, tau, gain, offset)
    error, delay, tau, gain, offset = best
    target = np.where(slot_bits(bits, grid - delay * DT) > 0, 0.5, -0.5)

    def evaluate(value):
        return least_squares_scale(two_pole(target, pole_step(value))[window], measured[window])[2]

    tau = refine(evaluate, tau, *neighbours(POLE_TAUS, tau))
    gain, offset, error = least_squares_scale(two_pole(target, pole_step(tau))[window], measured[window])
    return {"delay_steps": delay, "swing": gain, "tau": tau, "offset": offset, "error": error}


def fit_predriver(driving, measured, window):
    """Output amplitude, tanh knee of the input and one-pole edge."""
    best = None
    for knee in KNEES:
        shaped = np.tanh(driving / knee)
        for tau in POLE_TAUS:
            shape = one_pole(shaped, pole_step(tau))
            gain, offset, error = least_squares_scale(shape[window], measured[window])
            if best is None or error < best[0]:
                best = (error, knee, tau, gain, offset)
    error, knee, tau, gain, offset = best

    def evaluate(knee_value, tau_value):
        shape = one_pole(np.tanh(driving / knee_value), pole_step(tau_value))
        return least_squares_scale(shape[window], measured[window])

    for _ in range(2):
        knee = refine(lambda value: evaluate(value, tau)[2], knee, *neighbours(KNEES, knee))
        tau = refine(lambda value: evaluate(knee, value)[2], tau, *neighbours(POLE_TAUS, tau))
    gain, offset, error = evaluate(knee, tau)
    return {"amplitude": gain, "knee": knee, "tau": tau, "offset": offset, "error": error}


def tap_drive(drives, knee, tau, delay=0):
    """Slice currents of each tap and bit for unit tail currents.

    A pair that steers its whole tail to one side moves half of it into each
    node of the pair, so a unit tail is half a unit of differential current.
    A negative delay moves the drives earlier, to take up the one-step
    latencies of the model's blocks.
    """
    step = pole_step(tau)
    out = {}
    for key, value in drives.items():
        if delay >= 0:
            moved = np.concatenate((np.full(delay, value[0]), value[:len(value) - delay]))
        else:
            moved = np.concatenate((value[-delay:], np.full(-delay, value[-1])))
        out[key] = 0.5 * one_pole(np.tanh(moved / knee), step)
    return out


def driver_current(units, counts, msb, lsb, compression):
    """Driver node current of the map's slices, compressed on its full scale."""
    total = 0.0
    for tap, count in zip(deck.TAPS, counts):
        total = total + abs(count) * (msb * units[("msb", tap)] + lsb * units[("lsb", tap)])
    fraction = total / (8 * (msb + lsb))
    return total * (1 - compression * fraction ** 2)


def block_taps(delay, taps):
    """Taps of a block with its bulk delay and the step its register adds."""
    return np.concatenate((np.zeros(delay + 1), taps))


class FarPath:
    """Driver node current to far-end voltage, network then channel."""

    def __init__(self, network, channel, length):
        combined = np.convolve(block_taps(*network), block_taps(*channel))
        self.gain = float(np.sum(combined))
        self.size = 1 << int(np.ceil(np.log2(length + len(combined))))
        self.spectrum = np.fft.rfft(combined, self.size)
        self.length = length

    def far(self, current):
        current = np.asarray(current, float)
        if len(current) != self.length:
            raise FitError("current is not on the fit grid")
        moved = np.fft.irfft(np.fft.rfft(current - current[0], self.size) * self.spectrum, self.size)
        return self.gain * current[0] + moved[:self.length]


def solve_currents(units, counts, compression, far, window, path, start):
    """Tail currents by least squares, with Gauss-Newton steps for the compression."""
    msb, lsb = start
    passes = 1 if compression == 0.0 else 4
    for _ in range(passes):
        if compression == 0.0:
            base = np.zeros(len(far))
            columns = [path.far(driver_current(units, counts, 1.0, 0.0, 0.0)),
                       path.far(driver_current(units, counts, 0.0, 1.0, 0.0))]
        else:
            base = path.far(driver_current(units, counts, msb, lsb, compression))
            columns = []
            for d_msb, d_lsb in ((1e-6, 0.0), (0.0, 1e-6)):
                moved = path.far(driver_current(units, counts, msb + d_msb, lsb + d_lsb, compression))
                columns.append((moved - base) / 1e-6)
        matrix = np.column_stack(columns + [np.ones(len(far))])[window]
        update, *_ = np.linalg.lstsq(matrix, (far - base)[window], rcond=None)
        if compression == 0.0:
            msb, lsb = update[0], update[1]
        else:
            msb, lsb = msb + update[0], lsb + update[1]
    model = path.far(driver_current(units, counts, msb, lsb, compression))
    residual = (far - model)[window]
    residual = residual - residual.mean()
    return msb, lsb, float(np.sqrt(np.mean(residual ** 2)))


def fit_driver(drives, counts, far, window, path, start=(0.9e-3, 0.45e-3)):
    """Tail currents, tanh knee, output pole, compression and alignment.

    The currents are solved at each point of a coarse grid of delay, knee and
    pole, and the best point is refined one parameter at a time, first on the
    fine grids, compression included, and then continuously.
    """
    def trial(point, guess):
        units = tap_drive(drives, point["knee"], point["tau"], point["delay_steps"])
        return solve_currents(units, counts, point["compression"], far, window, path, guess)

    best = None
    for delay in DELAYS[::2]:
        for knee in KNEES[::5]:
            for tau in POLE_TAUS[::4]:
                point = {"knee": knee, "tau": tau, "compression": 0.0, "delay_steps": delay}
                msb, lsb, error = trial(point, start)
                if best is None or error < best["error"]:
                    best = dict(point, msb_current=msb, lsb_current=lsb, error=error)
    for name, values in (("delay_steps", DELAYS), ("knee", KNEES), ("tau", POLE_TAUS),
                         ("compression", COMPRESSION)):
        for value in values:
            point = dict(best, **{name: value})
            msb, lsb, error = trial(point, (best["msb_current"], best["lsb_current"]))
            if error < best["error"]:
                best = dict(point, msb_current=msb, lsb_current=lsb, error=error)

    # continuous refinement, compression as an offset so the log search holds
    for _ in range(2):
        for name, grid in (("knee", KNEES), ("tau", POLE_TAUS), ("compression", COMPRESSION)):
            shift = 1.0 - COMPRESSION[0] if name == "compression" else 0.0
            lower, upper = neighbours(grid, best[name])

            def evaluate(value, name=name, shift=shift):
                point = dict(best, **{name: value - shift})
                return trial(point, (best["msb_current"], best["lsb_current"]))[2]

            value = refine(evaluate, best[name] + shift, lower + shift, upper + shift, passes=16) - shift
            point = dict(best, **{name: value})
            msb, lsb, error = trial(point, (best["msb_current"], best["lsb_current"]))
            if error < best["error"]:
                best = dict(point, msb_current=msb, lsb_current=lsb, error=error)
    return best
