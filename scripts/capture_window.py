#!/usr/bin/env python3
# =============================================================================
# capture_window.py  capture window search and the gearbox crossing file
# =============================================================================

import math
import re

import numpy as np

CROSSING_NAMES = ("ck250m_phase_ns", "gearbox_output_max_ns", "gearbox_output_min_ns")
SET_LINE = re.compile(r"^set\s+(\w+)\s+(\S+)$")


class WindowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def first_offsets(span, count):
    """Offsets of the first round, both ends of the span included."""
    return list(np.linspace(span[0], span[1], count))


def inner_offsets(bracket, count):
    """count offsets strictly inside (last captured, first kept)."""
    low, high = bracket
    if not high > low:
        raise WindowError(f"bracket {low:.4g} to {high:.4g} is empty")
    return list(np.linspace(low, high, count + 2)[1:-1])


def outcome(level, direction, vdd):
    """"new" or "old" bit at a slave output after a rising (+1) or falling (-1) data edge.

    A level off both rails is a capture still unresolved, None, which counts
    neither as captured nor as kept.
    """
    if direction not in (+1, -1):
        raise WindowError(f"direction {direction} is neither +1 nor -1")
    if not math.isfinite(level):
        raise WindowError("slave level is not finite")
    if 0.1 * vdd <= level <= 0.9 * vdd:
        return None
    return "new" if (level > 0.5 * vdd) == (direction > 0) else "old"


def bracket(results):
    """(last offset that captured the new bit, first offset that kept the old bit).

    results holds (offset, outcome) pairs, outcome "new", "old" or None for a
    level that had not settled to a rail. An offset is the data edge less the
    clock edge, so a negative offset is data ahead of the clock.
    """
    new = [offset for offset, outcome in results if outcome == "new"]
    old = [offset for offset, outcome in results if outcome == "old"]
    if not new:
        raise WindowError("no test captured the new bit, the window lies before the span")
    if not old:
        raise WindowError("no test kept the old bit, the window lies after the span")
    if max(new) >= min(old):
        raise WindowError(f"capture is not monotonic: new bit at {max(new):.4g}, "
                          f"old bit at {min(old):.4g}")
    return max(new), min(old)


def window(brackets):
    """Setup and hold from the brackets of every input and data direction.

    The data must settle no later than the last offset that every input
    captured, and must hold until the first offset that every input kept.
    """
    if not brackets:
        raise WindowError("no bracket")
    setup = max(-last_new for last_new, _ in brackets)
    hold = max(first_old for _, first_old in brackets)
    return setup, hold


# -----------------------------------------------------------------------------
# Gearbox crossing file
# -----------------------------------------------------------------------------

def read_crossing(path):
    """The three values of flow/gearbox_crossing.tcl, in ns."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WindowError(f"{path} cannot be read: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = SET_LINE.match(line)
        if not match:
            raise WindowError(f"{path}:{number}: not a set line: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise WindowError(f"{path}:{number}: {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise WindowError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise WindowError(f"{path}:{number}: {name} set twice")
        values[name] = value
    missing = [name for name in CROSSING_NAMES if name not in values]
    if missing:
        raise WindowError(f"{path} lacks {', '.join(missing)}")
    return {name: values[name] for name in CROSSING_NAMES}


def crossing_margins(setup_ps, hold_ps, crossing):
    """Cover of the output delays over the window, setup and hold, in ps.

    set_output_delay -max D asks the data to arrive D before the capture edge,
    so it covers a setup time up to D. The hold check asks the data to stay
    until -D of -min after the edge, so a hold time up to -D is covered.
    """
    setup_margin = 1000.0 * crossing["gearbox_output_max_ns"] - setup_ps
    hold_margin = -1000.0 * crossing["gearbox_output_min_ns"] - hold_ps
    return setup_margin, hold_margin
