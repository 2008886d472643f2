# =============================================================================
# test_deemphasis.py  de-emphasis measurement of the far-end record
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deemphasis  # noqa: E402

UI = deemphasis.UI
START = 0.41e-9
EDGE = 20e-12


def far_record(post, sign=-1, start=START, unit=0.035, symbols=None):
    """Ideal three-slice-count FFE at the far end with linear edges."""
    symbols = deemphasis.pattern() if symbols is None else symbols
    bits = np.array([1.0 if symbol == deemphasis.HIGH else -1.0 for symbol in symbols])
    before = np.concatenate(([bits[0]], bits[:-1]))
    levels = unit * ((deemphasis.SLICES - post) * bits + sign * post * before)
    times = [0.0]
    volts = [levels[0]]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            edge = start + n * UI
            times += [edge - EDGE / 2, edge + EDGE / 2]
            volts += [levels[n - 1], levels[n]]
    times.append(start + (len(levels) + 2) * UI)
    volts.append(levels[-1])
    grid = np.arange(0.0, times[-1], 0.5e-12)
    return grid, np.interp(grid, times, volts), [symbol == deemphasis.HIGH for symbol in symbols]


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("post", [0, 2, 4, 6])
def test_ideal_ffe_gives_the_formula(post):
    times, volts, highs = far_record(post)
    result = deemphasis.deemphasis(times, volts, highs)
    assert result["db"] == pytest.approx(deemphasis.formula_db(post), abs=0.01)
    assert result["first_mv"] == pytest.approx(2 * 16 * 35, rel=1e-3)
    assert result["settled_mv"] == pytest.approx(2 * (16 - 2 * post) * 35, rel=1e-3)
    assert result["start"] == pytest.approx(START, abs=1e-12)


def test_formula_at_four_post_slices():
    assert deemphasis.formula_db(4) == pytest.approx(6.0206, abs=1e-4)
    assert deemphasis.formula_db(0) == 0


def test_post_slices_that_add_give_a_negative_figure():
    times, volts, highs = far_record(4, sign=+1)
    result = deemphasis.deemphasis(times, volts, highs)
    assert result["db"] == pytest.approx(-6.0206, abs=0.01)


def test_late_far_end_keeps_the_figure():
    times, volts, highs = far_record(3, start=START + 0.3 * UI)
    result = deemphasis.deemphasis(times, volts, highs)
    assert result["db"] == pytest.approx(deemphasis.formula_db(3), abs=0.01)


def test_inverted_record_is_refused():
    times, volts, highs = far_record(2)
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times, -volts, highs)


def test_record_ending_early_is_refused():
    times, volts, highs = far_record(2)
    keep = times < START + 8 * UI
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times[keep], volts[keep], highs)


def test_extra_edge_is_refused():
    times, volts, highs = far_record(2)
    glitch = (times > START + 4.2 * UI) & (times < START + 4.6 * UI)
    volts = volts.copy()
    volts[glitch] = -volts[glitch]
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times, volts, highs)


def test_runs_of_the_pattern():
    assert deemphasis.runs_of([0, 0, 1, 1, 1, 1, 0, 0, 0, 0]) == [(0, 1, False), (2, 5, True), (6, 9, False)]


# -----------------------------------------------------------------------------
# Sweep figures
# -----------------------------------------------------------------------------

def test_monotonic():
    assert deemphasis.monotonic([0.1, 1.2, 2.6, 4.1]) == 1
    assert deemphasis.monotonic([0.1, 2.6, 1.2, 4.1]) == 0
    assert deemphasis.monotonic([0.0, -1.2, -2.6]) == 0
    assert deemphasis.monotonic([1.0, 1.0]) == 0


def test_worst_stress_in_both_orders():
    first = {"vbc_max_v": (0.31, "xa"), "vce_min_v": (0.52, "xa"), "npn_signal_count": (10, None)}
    second = {"vbc_max_v": (0.38, "xb"), "vce_min_v": (0.44, "xc"), "npn_signal_count": (10, None)}
    for order in ([first, second], [second, first]):
        worst = deemphasis.worst_stress(order)
        assert worst["vbc_max_v"] == (0.38, "xb")
        assert worst["vce_min_v"] == (0.44, "xc")


def test_worst_stress_refuses_unlike_runs():
    with pytest.raises(deemphasis.BenchError):
        deemphasis.worst_stress([{"vbc_max_v": (0.3, "xa")}, {"vce_min_v": (0.5, "xa")}])
    with pytest.raises(deemphasis.BenchError):
        deemphasis.worst_stress([])


# -----------------------------------------------------------------------------
# Record files
# -----------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    with pytest.raises(deemphasis.BenchError):
        deemphasis.read_far(tmp_path / "far.txt", 1e-9)


def test_garbled_record_fails():
    with pytest.raises(deemphasis.BenchError):
        deemphasis.read_far(Path(CASES) / "record_garbled.txt", 1e-12)


def test_record_round_trip(tmp_path):
    times, volts, highs = far_record(5)
    path = tmp_path / "far.txt"
    path.write_text("time far\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, volts)) + "\n")
    read_times, read_volts = deemphasis.read_far(path, times[-1])
    result = deemphasis.deemphasis(read_times, read_volts, highs)
    assert result["db"] == pytest.approx(deemphasis.formula_db(5), abs=0.01)
    with pytest.raises(deemphasis.BenchError):
        deemphasis.read_far(path, 2 * times[-1])
    assert math.isfinite(result["db"])


# -----------------------------------------------------------------------------
# ngspice logs
# -----------------------------------------------------------------------------

def test_singular_matrix_inside_completed_stepping_passes():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node mainmsbo_n\n"
           "Note: Dynamic gmin stepping completed\n")
    assert deemphasis.log_failures(log) == []


def test_singular_matrix_elsewhere_fails():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\n"
           "Warning: singular matrix:  check node pad_p\n")
    assert deemphasis.log_failures(log) == ["Warning: singular matrix:  check node pad_p"]
    assert deemphasis.log_failures("Error: no such vector far\n") == ["Error: no such vector far"]
    assert deemphasis.log_failures("doAnalyses: TRAN:  Timestep too small\n")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def test_deck_ends_at_the_pads():
    text, pad = deemphasis.model_deck.build(Path(CASES) / "npn_stress_cells.sp", ROOT / "cells" / "out_coil.sp",
                                            2.5, counts=(0, 12, -4), symbols=deemphasis.pattern(), channel=False)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.split()}
    assert pad == "pad"
    assert "Xchannel" not in lines and "Xfar_p" not in lines
    assert lines["Rterm_p"] == ["pad_p", "vcc", "50"]
    minus_post = [name for name, words in lines.items() if name.startswith("Ren") and name.endswith("_5")
                  and words[1] == "vcc"]
    assert len(minus_post) == 4
