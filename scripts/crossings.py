#!/usr/bin/env python3
# =============================================================================
# crossings.py  setup and hold at the lane's internal crossings
# =============================================================================

from collections import namedtuple
from pathlib import Path

import numpy as np

import waveform

STAGES = ("ck4", "tap", "final")
TAPS = ("pre", "main", "post", "post2")
BITS = ("msb", "lsb")
GROUP = 8                       # columns a wrdata file

# A capture point: data and clock as (p, n) node pairs, and the clock edges,
# +1 rising or -1 falling, that open and close its window. A latch captures
# at one edge, so its window opens and closes there.
Capture = namedtuple("Capture", "stage instance data clock opens closes")
Margin = namedtuple("Margin", "setup setup_time hold hold_time windows")


class CrossingError(Exception):
    pass


# -----------------------------------------------------------------------------
# Capture points of the lane
# -----------------------------------------------------------------------------

def latches(npns, prefix):
    """ECL latches under prefix, found by their cross-coupled hold pair."""
    devices = {}
    for device in npns:
        parent, _, name = device.instance.lower().rpartition(".")
        if parent.startswith(prefix):
            devices.setdefault(parent, {})[name] = device
    found = []
    for parent, named in sorted(devices.items()):
        if not all(f"xq{k}" in named for k in range(1, 7)):
            continue
        hold_p, hold_n = named["xq3"], named["xq4"]
        if hold_p.base != hold_n.collector or hold_n.base != hold_p.collector:
            continue
        data = (named["xq1"].base, named["xq2"].base)
        clock = (named["xq5"].base, named["xq6"].base)
        found.append((parent, data, clock))
    return found


def final_selectors(nodes, top="xlane.xfinal", taps=TAPS):
    """E and O halves of each final mux of the taps given, by net name in the schematic or the extracted block."""
    captures = []
    clock = (f"{top}.c8f_p", f"{top}.c8f_n")
    if not set(clock) <= nodes:
        raise CrossingError(f"no final-stage clock {clock[0]} among the saved nodes")
    for bit in BITS:
        for tap in taps:
            mux = f"xfinal{tap}{bit}"
            for half, opens in (("e", +1), ("o", -1)):
                for separator in (".", "_"):
                    data = (f"{top}.{mux}{separator}{half}_buf_p", f"{top}.{mux}{separator}{half}_buf_n")
                    if set(data) <= nodes:
                        break
                else:
                    raise CrossingError(f"no {half} buffer nets of {mux} among the saved nodes")
                captures.append(Capture("final", f"xfinal.{mux}.{half}", data, clock, opens, -opens))
    return captures


def lane_captures(npns, taps=TAPS):
    """Second ECL stage and tap-chain latches, and the selectors of the final muxes switched on."""
    captures = []
    for stage, prefix in (("ck4", "xlane.xs2"), ("tap", "xlane.xchain")):
        found = latches(npns, prefix)
        if not found:
            raise CrossingError(f"no latch under {prefix}")
        for parent, data, clock in found:
            instance = parent.removeprefix("xlane.")
            captures.append(Capture(stage, instance, data, clock, -1, -1))
    nodes = {node.lower() for device in npns for node in device[1:]}
    return captures + final_selectors(nodes, taps=taps)


# -----------------------------------------------------------------------------
# Saved record
# -----------------------------------------------------------------------------

def difference(pair):
    return f"v({pair[0]})-v({pair[1]})"


def columns(captures):
    return list(dict.fromkeys(difference(pair) for capture in captures for pair in (capture.data, capture.clock)))


def file_name(path, k):
    return path if k == 0 else f"{path}.{k // GROUP}"


def control_lines(captures, path="crossings.txt"):
    """wrdata of the differential data and clock of every capture, one time column a file."""
    names = columns(captures)
    lines = ["set wr_singlescale"]
    lines += [f"wrdata {file_name(path, k)} {' '.join(names[k:k + GROUP])}" for k in range(0, len(names), GROUP)]
    lines.append("unset wr_singlescale")
    return lines, names


def read_record(folder, names, path="crossings.txt"):
    """Time and one array a column, from the files that control_lines wrote."""
    folder = Path(folder)
    table = {}
    time = None
    for k in range(0, len(names), GROUP):
        file = folder / file_name(path, k)
        if not file.is_file():
            raise CrossingError(f"{file}: no such record")
        try:
            data = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise CrossingError(f"{file}: {error}") from None
        group = names[k:k + GROUP]
        if data.shape[1] != len(group) + 1 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
            raise CrossingError(f"{file}: expected {len(group) + 1} finite columns")
        if time is None:
            time = data[:, 0]
        elif data.shape[0] != time.size or not np.allclose(data[:, 0], time):
            raise CrossingError(f"{file}: time column differs from the first file's")
        table.update({column: data[:, j + 1] for j, column in enumerate(group)})
    return time, table


# -----------------------------------------------------------------------------
# Margins
# -----------------------------------------------------------------------------

def all_crossings(times, volts):
    return np.sort(np.concatenate((waveform.crossings(times, volts, 0.0, +1),
                                   waveform.crossings(times, volts, 0.0, -1))))


def margin(times, data, clock, opens, closes):
    """Smallest setup and hold over every window of one capture point.

    Setup runs from the last data crossing before the closing edge to the
    opening edge, and hold from the closing edge to the first data crossing
    after the opening edge, so a crossing inside the window is negative on
    both sides. A window without a data crossing on a side gives no figure
    for that side.
    """
    try:
        opening = waveform.crossings(times, clock, 0.0, opens)
        closing = waveform.crossings(times, clock, 0.0, closes)
        changes = all_crossings(times, data)
    except waveform.WaveformError as error:
        raise CrossingError(str(error)) from None
    if opening.size == 0:
        raise CrossingError("no clock edge in the record")

    setups, holds = [], []
    for opened in opening:
        later = closing[closing >= opened]
        if later.size == 0:
            continue
        closed = later[0]
        before = changes[changes < closed]
        after = changes[changes > opened]
        if before.size:
            setups.append((opened - before[-1], opened))
        if after.size:
            holds.append((after[0] - closed, closed))
    if not setups or not holds:
        raise CrossingError("no window with data crossings on both sides")
    setup, setup_time = min(setups)
    hold, hold_time = min(holds)
    return Margin(setup, setup_time, hold, hold_time, len(setups))


def stage_margins(times, table, captures, start=0.0):
    """Worst setup and hold of each stage with the capture that sets it."""
    keep = times >= start
    worst = {}
    for capture in captures:
        data = table[difference(capture.data)][keep]
        clock = table[difference(capture.clock)][keep]
        try:
            found = margin(times[keep], data, clock, capture.opens, capture.closes)
        except CrossingError as error:
            raise CrossingError(f"{capture.instance}: {error}") from None
        stage = worst.setdefault(capture.stage, {})
        for side, value, at in (("setup", found.setup, found.setup_time), ("hold", found.hold, found.hold_time)):
            if side not in stage or value < stage[side][0]:
                stage[side] = (value, capture.instance, at)
    missing = [stage for stage in STAGES if stage not in worst]
    if missing:
        raise CrossingError(f"no capture point in stage {', '.join(missing)}")
    return worst


def report(worst):
    """Figures in ps and a line naming the instance of each."""
    figures, lines = {}, []
    for stage in STAGES:
        for side in ("setup", "hold"):
            value, instance, at = worst[stage][side]
            figures[f"crossing_{stage}_{side}_ps"] = value * 1e12
            lines.append(f"crossing {stage} {side}: {value * 1e12:.1f} ps at {instance}, edge at {at * 1e9:.4f} ns")
    return figures, lines

