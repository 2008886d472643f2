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


def test_formula_for_post2():
    assert [round(deemphasis.formula_db(q), 2) for q in deemphasis.POST2S] == [0, 1.16, 2.50, 4.08]


def test_runs_put_post2_slices_on_the_fourth_tap():
    counts = dict(deemphasis.runs())
    assert counts["p4"] == (0, 12, -4, 0)
    assert counts["q3"] == (0, 13, 0, -3)
    assert "q0" not in counts
    assert deemphasis.run_name("post2", 0) == "p0"
    assert deemphasis.run_name("post2", 2) == "q2"
    assert deemphasis.run_name("post", 2) == "p2"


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
    keep = times < START + (len(highs) - 2) * UI
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times[keep], volts[keep], highs)


def test_record_may_end_after_the_last_symbol_read():
    times, volts, highs = far_record(3)
    assert deemphasis.last_read(highs) == 4
    keep = times < START + 4.6 * UI
    result = deemphasis.deemphasis(times[keep], volts[keep], highs)
    assert result["db"] == pytest.approx(deemphasis.formula_db(3), abs=0.01)
    keep = times < START + 4.4 * UI
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times[keep], volts[keep], highs)


def test_run_stops_after_the_last_symbol_read():
    highs = [symbol == deemphasis.HIGH for symbol in deemphasis.pattern()]
    stop = deemphasis.stop_time(highs)
    assert stop == pytest.approx(deemphasis.SENT + 4.5 * UI + deemphasis.REACH)
    assert deemphasis.SENT == pytest.approx(deemphasis.START - 75e-12)
    assert deemphasis.stop_time(highs, stressed=True) == pytest.approx(deemphasis.SENT + 6 * UI + 0.1e-9)


def test_stressed_runs_go_on_to_their_own_stop():
    lines = deemphasis.control(2.5, ["save many"], ["echo stress"], 4e-10, names=("p5", "p6"), stress_stop=5e-10)
    runs = [line for line in lines if line.startswith("tran ")]
    assert runs == ["tran 1p 4.00000e-10 0 2.0e-12", "tran 1p 5.00000e-10 0 2.0e-12"]


def test_extra_edge_is_refused():
    times, volts, highs = far_record(2)
    glitch = (times > START + 4.2 * UI) & (times < START + 4.6 * UI)
    volts = volts.copy()
    volts[glitch] = -volts[glitch]
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times, volts, highs)


def test_runs_of_the_pattern():
    assert deemphasis.runs_of([0, 0, 1, 1, 1, 1, 0, 0, 0, 0]) == [(0, 1, False), (2, 5, True), (6, 9, False)]


def test_settled_level_comes_from_the_leading_run():
    # the runs after the edges sit 3 % short of their level in their second
    # symbol, which the figure must not see
    times, volts, highs = far_record(4)
    late = times > START + 3 * UI
    volts = volts.copy()
    volts[late] *= 0.97
    result = deemphasis.deemphasis(times, volts, highs)
    assert result["settled_mv"] == pytest.approx(2 * 8 * 35, rel=1e-3)
    assert result["first_mv"] == pytest.approx(16 * 35 * (1 + 0.97), rel=1e-3)

    # a leading run at twice the level halves the settled swing's share
    lead = times < START + 2 * UI
    volts[lead] *= 2
    doubled = deemphasis.deemphasis(times, volts, highs)
    assert doubled["settled_mv"] == pytest.approx(2 * result["settled_mv"], rel=1e-3)


def test_pattern_leading_high_is_refused():
    times, volts, highs = far_record(2)
    with pytest.raises(deemphasis.BenchError):
        deemphasis.deemphasis(times, -volts, [not high for high in highs])


# -----------------------------------------------------------------------------
# Runs in one session
# -----------------------------------------------------------------------------

def test_register_alters_set_the_tap_map():
    lines = deemphasis.register_alters(2.5, (0, 12, -4, 0))
    assert len(lines) == 16 * 8
    high = [line.split()[1] for line in lines if line.endswith("= 2.5")]
    assert high == [f"ven{s}_2" for s in range(12)] + [f"ven{s}_5" for s in range(12, 16)]
    assert all(line.endswith("= 0") for line in lines if line.split()[1] not in high)
    lines = deemphasis.register_alters(2.5, (0, 13, 0, -3))
    high = [line.split()[1] for line in lines if line.endswith("= 2.5")]
    assert high == [f"ven{s}_2" for s in range(13)] + [f"ven{s}_7" for s in range(13, 16)]


def test_stressed_runs_go_last_with_their_saves():
    lines = deemphasis.control(2.5, ["save many"], ["echo stress"], 1e-9)
    marks = [line.split()[2] for line in lines if line.startswith(f"echo {deemphasis.RUN_MARK}")]
    assert marks == ["p1", "p2", "p3", "p4", "p5", "q1", "q2", "p0", "p6", "q3"]
    assert lines.index("save many") < lines.index(f"echo {deemphasis.RUN_MARK} p0")
    assert lines.index("save many") > lines.index(f"echo {deemphasis.RUN_MARK} q2")
    assert lines.count("echo stress") == 3
    assert lines.count("destroy all") == 10


def test_session_runs_only_its_own_with_the_stressed_one_last():
    lines = deemphasis.control(2.5, ["save many"], ["echo stress"], 1e-9, names=("p5", "q3", "p6"))
    marks = [line.split()[2] for line in lines if line.startswith(f"echo {deemphasis.RUN_MARK}")]
    assert marks == ["p5", "p6", "q3"]
    assert lines.index(f"echo {deemphasis.RUN_MARK} p5") < lines.index("save many") \
        < lines.index(f"echo {deemphasis.RUN_MARK} p6")
    assert lines.count("save many") == 1
    assert lines.count("echo stress") == 2
    lines = deemphasis.control(2.5, ["save many"], ["echo stress"], 1e-9, names=("p3", "p4", "q2"))
    assert "save many" not in lines and "echo stress" not in lines


def test_sessions_hold_every_run_once(monkeypatch):
    groups = deemphasis.sessions()
    assert sorted(name for group in groups for name in group) == \
        [f"p{post}" for post in range(7)] + ["q1", "q2", "q3"]
    monkeypatch.setattr(deemphasis, "SESSIONS", (("p0", "p1"), ("p1", "p2", "p3", "p4", "p5", "p6")))
    with pytest.raises(deemphasis.BenchError):
        deemphasis.sessions()
    monkeypatch.setattr(deemphasis, "SESSIONS", (("p0", "p1"), ("p2", "p3", "p4", "p5")))
    with pytest.raises(deemphasis.BenchError):
        deemphasis.sessions()


def test_session_log_split_needs_its_own_runs():
    log = f"{deemphasis.RUN_MARK} p3\nfigure 3\n{deemphasis.RUN_MARK} p4\nfigure 4\n"
    assert deemphasis.split_log(log, ("p3", "p4"))["p4"].strip() == "figure 4"
    with pytest.raises(deemphasis.BenchError):
        deemphasis.split_log(log, ("p3", "p5"))


def test_log_split_by_run():
    log = "".join(f"{deemphasis.RUN_MARK} {name}\nfigure {name}\n" for name, _ in deemphasis.runs())
    parts = deemphasis.split_log("header\n" + log)
    assert parts["p3"].strip() == "figure p3"
    assert parts["q2"].strip() == "figure q2"
    with pytest.raises(deemphasis.BenchError):
        deemphasis.split_log(log.replace(f"{deemphasis.RUN_MARK} p5", "p5"))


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
                                            2.5, counts=(0, 12, -4, 0), symbols=deemphasis.pattern(), channel=False)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.split()}
    assert pad == "pad"
    assert "Xchannel" not in lines and "Xfar_p" not in lines
    assert lines["Rterm_p"] == ["pad_p", "vcc", "50"]
    minus_post = [name for name, words in lines.items() if name.startswith("Ren") and name.endswith("_5")
                  and words[1] == "vcc"]
    assert len(minus_post) == 4


def test_register_sources_stand_for_the_rails():
    text, _ = deemphasis.model_deck.build(Path(CASES) / "npn_stress_cells.sp", ROOT / "cells" / "out_coil.sp",
                                          2.5, counts=(0, 12, -4, 0), symbols=deemphasis.pattern(), channel=False,
                                          register_sources=True)
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.split()}
    assert lines["Ren13_5"] == ["en13_5", "enr13_5", "1000"]
    assert lines["Ven13_5"] == ["enr13_5", "0", "dc", "2.5"]
    assert lines["Ven13_2"] == ["enr13_2", "0", "dc", "0"]
    assert lines["Ven0_2"] == ["enr0_2", "0", "dc", "2.5"]
    assert lines["Ven0_7"] == ["enr0_7", "0", "dc", "0"]
    assert not any(name.startswith("Ven0_8") for name in lines)
    package = deemphasis.model_deck.Package(0.1, 1e-9, 0.1, 1e-9, [])
    with pytest.raises(deemphasis.model_deck.DeckError):
        deemphasis.model_deck.build(Path(CASES) / "npn_stress_cells.sp", ROOT / "cells" / "out_coil.sp", 2.5,
                                    package=package, register_sources=True)
