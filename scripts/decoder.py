#!/usr/bin/env python3
# =============================================================================
# decoder.py  far-end PAM4 decoder and record eye
# =============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pam4  # noqa: E402

UI = 62.5e-12
POINTS_PER_UI = 64
COMPARED = 127
SETTLE = 13
LAG_MIN = 0
LAG_MAX = 100
OPENING_TOLERANCE = 1e-9
SPLIT_PASSES = 2000


class DecoderError(Exception):
    pass


# -----------------------------------------------------------------------------
# Record input
# -----------------------------------------------------------------------------

def read_record(path):
    """Time and differential volts from a two-column wrdata file."""
    if not os.path.isfile(path):
        raise DecoderError(f"{path}: no such record")
    times, volts = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise DecoderError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise DecoderError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not (np.isfinite(time) and np.isfinite(value)):
                raise DecoderError(f"{path}:{number}: non-finite value")
            times.append(time)
            volts.append(value)
    return check_record(np.array(times), np.array(volts), path)


def check_record(times, volts, name="record"):
    if len(times) != len(volts):
        raise DecoderError(f"{name}: {len(times)} times for {len(volts)} values")
    if len(times) < 2:
        raise DecoderError(f"{name}: fewer than two points")
    steps = np.diff(times)
    if np.any(steps < 0):
        at = int(np.argmax(steps < 0)) + 1
        raise DecoderError(f"{name}: time runs backwards at point {at}")
    keep = np.concatenate(([True], steps > 0))
    return times[keep], volts[keep]


def resample(times, volts, ui, start):
    """Uniform grid of POINTS_PER_UI points a UI over the record's full slots.

    A coarse record would be interpolated into a false eye, so any step
    longer than a quarter UI is refused.
    """
    if start < times[0]:
        raise DecoderError(f"record starts at {times[0]:.4g} s, after the grid start {start:.4g} s")
    longest = float(np.max(np.diff(times)))
    if longest > ui / 4:
        raise DecoderError(f"record step {longest * 1e12:.2f} ps exceeds a quarter UI")
    slots = int(np.floor((times[-1] - start) / ui + 1e-9))
    if slots < 1:
        raise DecoderError("record is shorter than one UI")
    grid = start + np.arange(slots * POINTS_PER_UI) * (ui / POINTS_PER_UI)
    return np.interp(grid, times, volts).reshape(slots, POINTS_PER_UI)


# -----------------------------------------------------------------------------
# Level split and slicing
# -----------------------------------------------------------------------------

def four_level_split(samples, passes=SPLIT_PASSES):
    """Sorted level means of a 1-D 4-means split, or None when a level is empty.

    Each pass lowers the split's spread until no sample changes level, so the
    split always ends. On a record whose levels are not yet separated it can
    move one sample a pass, which took 112 passes on one model record.
    """
    samples = np.asarray(samples, dtype=float)
    means = np.quantile(samples, [0.125, 0.375, 0.625, 0.875])
    labels = None
    for _ in range(passes):
        new_labels = slice_levels(samples, thresholds(means))
        if labels is not None and np.array_equal(new_labels, labels):
            return means
        labels = new_labels
        if np.any(np.bincount(labels, minlength=4) == 0):
            return None
        means = np.array([samples[labels == i].mean() for i in range(4)])
    raise DecoderError(f"level split did not converge in {passes} passes")


def cluster_opening(samples):
    """Smallest gap between adjacent levels of the split, -inf when no split."""
    means = four_level_split(samples)
    if means is None:
        return -np.inf
    labels = slice_levels(samples, thresholds(means))
    gaps = [samples[labels == i + 1].min() - samples[labels == i].max() for i in range(3)]
    return min(gaps)


def thresholds(means):
    return (means[1:] + means[:-1]) / 2


def slice_levels(samples, levels_thresholds):
    return np.searchsorted(levels_thresholds, samples, side="right")


def choose_phase(grid, slots):
    """Phase index that opens the worst eye widest, centred on a plateau."""
    openings = np.array([cluster_opening(grid[slots, p]) for p in range(POINTS_PER_UI)])
    best = openings.max()
    if not np.isfinite(best):
        raise DecoderError("no sampling phase splits into four levels")
    good = openings >= best - OPENING_TOLERANCE

    # Longest circular run of best phases
    if good.all():
        return POINTS_PER_UI // 2
    first = int(np.argmin(good))
    rolled = np.roll(good, -first)
    run_start, run_length, k = 0, 0, 0
    while k < POINTS_PER_UI:
        if rolled[k]:
            length = 0
            while k + length < POINTS_PER_UI and rolled[k + length]:
                length += 1
            if length > run_length:
                run_start, run_length = k, length
            k += length
        else:
            k += 1
    return (first + run_start + (run_length - 1) // 2) % POINTS_PER_UI


# -----------------------------------------------------------------------------
# Latency alignment
# -----------------------------------------------------------------------------

def align(received_levels, sent_levels, first, lags):
    """Lag with the largest correlation of compared symbols, ties refused."""
    scores = {}
    for lag in lags:
        window = received_levels[first + lag:first + lag + COMPARED]
        scores[lag] = int(np.dot(window, sent_levels[first:first + COMPARED]))
    best = max(scores.values())
    winners = [lag for lag, score in scores.items() if score == best]
    if len(winners) > 1:
        raise DecoderError(f"latency is ambiguous, lags {winners} correlate equally")
    return winners[0]


# -----------------------------------------------------------------------------
# Eye measures
# -----------------------------------------------------------------------------

def eye_margins(samples, sent_index, levels_thresholds):
    """Margin of each eye to its threshold, every symbol above against every one below.

    Grouping by every symbol on each side, not only the two adjacent levels,
    makes a level that crosses another close the eye between them.
    """
    margins = []
    for i, threshold in enumerate(levels_thresholds):
        above = samples[sent_index > i]
        below = samples[sent_index <= i]
        margins.append(min(above.min() - threshold, threshold - below.max()))
    return np.array(margins)


def eye_heights(samples, sent_index):
    heights = []
    for i in range(3):
        heights.append(samples[sent_index > i].min() - samples[sent_index <= i].max())
    return np.array(heights)


def eye_widths(grid, slots, phase, sent_index, levels_thresholds):
    """Width in UI of the open phase interval around the chosen phase."""
    flat = grid.reshape(-1)
    centres = slots * POINTS_PER_UI + phase
    if centres.min() - POINTS_PER_UI < 0 or centres.max() + POINTS_PER_UI >= flat.size:
        raise DecoderError("record has no full UI either side of the compared symbols")

    def margins(offset):
        return eye_margins(flat[centres + offset], sent_index, levels_thresholds)

    widths = []
    for i in range(3):
        if margins(0)[i] <= 0:
            widths.append(0.0)
            continue
        edges = []
        for direction in (1, -1):
            inside = 0
            outside = None
            for step in range(1, POINTS_PER_UI + 1):
                margin = margins(direction * step)[i]
                if margin <= 0:
                    outside = margin
                    break
                inside = step
            if outside is None:
                edges.append(float(POINTS_PER_UI))
                continue
            last = margins(direction * inside)[i]
            edges.append(inside + last / (last - outside))
        widths.append(min(1.0, sum(edges) / POINTS_PER_UI))
    return np.array(widths)


def peak_distortion_eye(pulse, main):
    """PAM4 eye height from a pulse response sampled once a UI.

    The pulse is the response to one symbol at level +1 of the -3, -1, +1, +3
    scale, so adjacent levels are two pulses apart and the worst neighbours
    sit at three.
    """
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size == 0 or not np.all(np.isfinite(pulse)):
        raise DecoderError("pulse response must be a non-empty list of numbers")
    if not 0 <= main < pulse.size:
        raise DecoderError(f"main cursor {main} is outside the pulse response")
    others = np.abs(np.delete(pulse, main)).sum()
    return 2 * abs(pulse[main]) - 6 * others


# -----------------------------------------------------------------------------
# Decoding
# -----------------------------------------------------------------------------

def decode(times, volts, sent, ui=UI, settle=SETTLE, lag_min=LAG_MIN, lag_max=LAG_MAX,
           start=0.0):
    """Decode a far-end record against the sent (g1, g0) symbols.

    Symbols settle to settle + 126 are compared. Latency is the slot of the
    record, counted from start, that carries sent symbol 0.
    """
    times, volts = check_record(np.asarray(times, float), np.asarray(volts, float))
    sent_index = np.array([pam4.level_index(symbol) for symbol in sent])
    if settle < 0 or settle + COMPARED > len(sent_index):
        raise DecoderError(f"{len(sent_index)} sent symbols cannot give {COMPARED} after {settle}")
    if lag_max - lag_min + 1 >= pam4.PRBS7_PERIOD or lag_min < 1 - settle or lag_max < lag_min:
        raise DecoderError(f"lag range {lag_min}..{lag_max} must start at 1 - settle or later "
                           f"and span fewer than {pam4.PRBS7_PERIOD} lags")

    grid = resample(times, volts, ui, start)
    slot_count = grid.shape[0]
    lags = [lag for lag in range(lag_min, lag_max + 1)
            if settle + lag >= 1 and settle + lag + COMPARED + 1 <= slot_count]
    if not lags:
        raise DecoderError(f"record of {slot_count} UI is too short for lags {lag_min}..{lag_max}")
    sent_levels = 2 * sent_index - 3

    # Acquire on the record's tail, then lock on the compared symbols
    slots = np.arange(slot_count - 1 - COMPARED, slot_count - 1)
    window_lag = None
    history = []
    for _ in range(4):
        phase = choose_phase(grid, slots)
        means = four_level_split(grid[slots, phase])
        if means is None:
            raise DecoderError("chosen phase does not split into four levels")
        received_index = slice_levels(grid[:, phase], thresholds(means))
        lag = align(2 * received_index - 3, sent_levels, settle, lags)
        history.append((phase, lag))
        if lag == window_lag:
            break
        window_lag = lag
        slots = np.arange(settle + lag, settle + lag + COMPARED)
    else:
        raise DecoderError(f"phase and latency did not settle, (phase, lag) went {history}")

    compared = sent_index[settle:settle + COMPARED]
    if len(set(compared.tolist())) != 4:
        raise DecoderError("a level never occurs in the compared symbols")
    samples = grid[slots, phase]
    level_thresholds = thresholds(means)
    errors = int(np.count_nonzero(received_index[slots] != compared))
    heights = eye_heights(samples, compared)
    widths = eye_widths(grid, slots, phase, compared, level_thresholds)
    level_means = np.array([samples[compared == i].mean() for i in range(4)])

    result = {
        "symbol_errors": errors,
        "symbols_compared": COMPARED,
        "settle_symbols": settle,
        "latency_ui": lag,
        "phase_ui": phase / POINTS_PER_UI,
    }
    result.update({f"eye_height_mv_{i}": heights[i] * 1e3 for i in range(3)})
    result.update({f"eye_width_ui_{i}": widths[i] for i in range(3)})
    result["eye_height_min_mv"] = heights.min() * 1e3
    result["eye_width_min_ui"] = widths.min()
    result.update({f"level_mean_mv_{i}": level_means[i] * 1e3 for i in range(4)})
    result.update({f"threshold_mv_{i}": level_thresholds[i] * 1e3 for i in range(3)})
    return result


def decode_file(path, sent, ui=UI, **options):
    times, volts = read_record(os.fspath(path))
    return decode(times, volts, sent, ui, **options)


def report_lines(result):
    lines = []
    for name, value in result.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {value}")
        elif name.endswith("_ui"):
            lines.append(f"{name} = {value:.4f}")
        else:
            lines.append(f"{name} = {value:.3f}")
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="decode a far-end PAM4 record")
    parser.add_argument("record", help="two-column wrdata file, time and differential volts")
    parser.add_argument("--sent", type=int, default=140, help="PRBS7 symbols sent from the seed")
    parser.add_argument("--ui", type=float, default=UI)
    parser.add_argument("--settle", type=int, default=SETTLE)
    parser.add_argument("--lag-min", type=int, default=LAG_MIN)
    parser.add_argument("--lag-max", type=int, default=LAG_MAX)
    parser.add_argument("--start", type=float, default=0.0, help="time of slot 0 (s)")
    args = parser.parse_args(argv)

    try:
        times, volts = read_record(args.record)
        result = decode(times, volts, pam4.symbols(args.sent), args.ui, args.settle,
                        args.lag_min, args.lag_max, args.start)
    except DecoderError as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
