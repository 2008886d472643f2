#!/usr/bin/env python3
# =============================================================================
# waveform.py  edge, timing and level measurements of wrdata records
# =============================================================================

import os

import numpy as np


class WaveformError(Exception):
    pass


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------

def read_wrdata(path, expected, t_end):
    """Columns written by wrdata with a single scale and vector names."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveformError(f"{path} is garbled: {error}") from None
    if not header or header[0] != "time":
        raise WaveformError(f"{path} has no header")
    if table.shape[0] < 10 or table.shape[1] != len(header):
        raise WaveformError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns "
                            f"for {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path} holds values that are not finite")
    data = {name.lower(): table[:, k] for k, name in enumerate(header)}
    missing = [name for name in expected if name.lower() not in data]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    if data["time"][-1] < t_end * (1 - 1e-6):
        raise WaveformError(f"{path} stops at {data['time'][-1]:.3g} s, before {t_end:.3g} s")
    return data


def read_table(path, columns, min_rows=1):
    """Numbers of a wrdata file without names, refused when short, ragged or not finite."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path} missing")
    rows = []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text:
                continue
            try:
                values = [float(field) for field in text.split()]
            except ValueError:
                raise WaveformError(f"{path}: unparsed line {text[:60]!r}") from None
            if len(values) != columns:
                raise WaveformError(f"{path}: {len(values)} columns, {columns} expected")
            rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} expected")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: value not finite")
    return table


# -----------------------------------------------------------------------------
# Edges and timing
# -----------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, direction +1 rising, -1 falling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise WaveformError("waveform empty, unequal or not finite")
    if direction > 0:
        hit = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hit = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[hit] / (v[hit] - v[hit + 1])
    return t[hit] + frac * (t[hit + 1] - t[hit])


def edge_times(t, v, low, high, direction, t_from, t_to):
    """20-80 % time of every edge of one direction whose mid point lies in the window."""
    span = high - low
    mid = crossings(t, v, low + 0.5 * span, direction)
    start = crossings(t, v, low + (0.2 if direction > 0 else 0.8) * span, direction)
    stop = crossings(t, v, low + (0.8 if direction > 0 else 0.2) * span, direction)
    times = []
    for tm in mid[(mid >= t_from) & (mid <= t_to)]:
        before = start[start <= tm]
        after = stop[stop >= tm]
        if before.size == 0 or after.size == 0:
            raise WaveformError(f"edge at {tm * 1e12:.1f} ps has no 20 or 80 % point")
        times.append(after[0] - before[-1])
    if not times:
        raise WaveformError("no edge in the window")
    return np.array(times)


def clock_delay(clock_edges, rising, falling):
    """Mean delay from the last clock edge to each output edge, rising and falling."""
    clock_edges = np.sort(np.asarray(clock_edges, float))

    def one_direction(edges):
        if len(edges) == 0:
            raise WaveformError("no output edge for the delay")
        index = np.searchsorted(clock_edges, edges, side="right") - 1
        if np.any(index < 0):
            raise WaveformError("output edge before the first clock edge")
        return float(np.mean(np.asarray(edges) - clock_edges[index]))

    rise = one_direction(rising)
    fall = one_direction(falling)
    return rise, fall, 0.5 * (rise + fall)


def setup_hold(captures, transitions):
    """Worst setup and hold, each data transition against the capture edges around it."""
    captures = np.sort(np.asarray(captures, float))
    transitions = np.asarray(transitions, float)
    if captures.size == 0 or transitions.size == 0:
        raise WaveformError("no capture edge or no data transition")
    setups = []
    holds = []
    for tr in transitions:
        later = captures[captures > tr]
        earlier = captures[captures <= tr]
        if later.size:
            setups.append(later[0] - tr)
        if earlier.size:
            holds.append(tr - earlier[-1])
    if not setups or not holds:
        raise WaveformError("transitions do not lie between capture edges")
    return min(setups), min(holds)


# -----------------------------------------------------------------------------
# Levels and bits
# -----------------------------------------------------------------------------

def sample(t, v, instants):
    t = np.asarray(t, float)
    instants = np.asarray(instants, float)
    if instants.size == 0 or instants.min() < t[0] or instants.max() > t[-1]:
        raise WaveformError("sample instant outside the simulated time")
    return np.interp(instants, t, v)


def count_errors(values, threshold, expected):
    if len(values) != len(expected) or len(values) == 0:
        raise WaveformError("sample count differs from the expected bit count")
    got = (np.asarray(values) > threshold).astype(int)
    return int(np.sum(got != np.asarray(expected, int)))


def mean_over(t, v, t_from, t_to):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise WaveformError("averaging window outside the simulated time")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def supply_power(t, i_source, volts, t_from, t_to):
    """Power delivered by a voltage source, from its branch current (negative when delivering)."""
    power = -volts * mean_over(t, i_source, t_from, t_to)
    if not power > 0:
        raise WaveformError("supply delivers no power")
    return power


def output_resistance(v_unloaded, v_loaded, current):
    """Resistance from the level change when current is drawn out of the node (sign included)."""
    r = (v_unloaded - v_loaded) / current
    if not np.isfinite(r) or r <= 0:
        raise WaveformError(f"output resistance {r:.3g} is not positive")
    return r
