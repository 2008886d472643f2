# =============================================================================
# test_branch_window.py  capture window search and crossing file
# =============================================================================

import importlib.util
import os
import sys

import pytest

import capture_window
from capture_window import WindowError
from conftest import CASES, ROOT


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def outcomes(threshold, offsets):
    """New bit captured for data ahead of threshold, old bit kept after it."""
    return [(offset, "new" if offset < threshold else "old") for offset in offsets]


def test_first_offsets_hold_both_ends():
    offsets = capture_window.first_offsets((-500e-12, 500e-12), 5)
    assert offsets[0] == pytest.approx(-500e-12)
    assert offsets[-1] == pytest.approx(500e-12)
    assert offsets[1] - offsets[0] == pytest.approx(250e-12)


def test_inner_offsets_lie_strictly_inside():
    offsets = capture_window.inner_offsets((-40e-12, 40e-12), 3)
    assert offsets == pytest.approx([-20e-12, 0.0, 20e-12], abs=1e-18)
    with pytest.raises(WindowError):
        capture_window.inner_offsets((10e-12, 10e-12), 3)


def test_bracket_finds_the_threshold():
    results = outcomes(-30e-12, [-100e-12, -50e-12, -35e-12, -20e-12, 50e-12])
    assert capture_window.bracket(results) == pytest.approx((-35e-12, -20e-12))


def test_bracket_ignores_unsettled_tests():
    results = outcomes(0.0, [-20e-12, 20e-12]) + [(-10e-12, None), (10e-12, None)]
    assert capture_window.bracket(results) == pytest.approx((-20e-12, 20e-12))


@pytest.mark.parametrize("offsets", [[-100e-12, -50e-12], [50e-12, 100e-12]])
def test_bracket_outside_the_span_fails(offsets):
    with pytest.raises(WindowError):
        capture_window.bracket(outcomes(0.0, offsets))


def test_bracket_that_is_not_monotonic_fails():
    results = [(-50e-12, "new"), (-10e-12, "old"), (20e-12, "new"), (60e-12, "old")]
    with pytest.raises(WindowError):
        capture_window.bracket(results)


def test_bracket_with_swapped_outcomes_fails():
    results = [(offset, "old" if outcome == "new" else "new")
               for offset, outcome in outcomes(0.0, [-50e-12, -10e-12, 10e-12, 50e-12])]
    with pytest.raises(WindowError):
        capture_window.bracket(results)


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------

def test_window_known_answer():
    # rising data captured up to 40 ps ahead of the edge, falling data from 12 ps
    # after it, so 40 ps of setup and 15 ps of hold
    setup, hold = capture_window.window([(-40e-12, -38e-12), (12e-12, 15e-12)])
    assert setup == pytest.approx(40e-12, abs=0.01e-12)
    assert hold == pytest.approx(15e-12, abs=0.01e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_window_takes_the_worst_in_both_orders(order):
    brackets = [(-60e-12, -55e-12), (-20e-12, 25e-12)]
    if order:
        brackets.reverse()
    setup, hold = capture_window.window(brackets)
    assert setup == pytest.approx(60e-12)
    assert hold == pytest.approx(25e-12)


def test_window_of_data_after_the_edge_has_negative_setup():
    setup, hold = capture_window.window([(30e-12, 35e-12)])
    assert setup == pytest.approx(-30e-12)
    assert hold == pytest.approx(35e-12)


def test_window_of_nothing_fails():
    with pytest.raises(WindowError):
        capture_window.window([])


# -----------------------------------------------------------------------------
# Crossing file and margins
# -----------------------------------------------------------------------------

def test_crossing_file_reads():
    values = capture_window.read_crossing(os.path.join(CASES, "crossing_good.tcl"))
    assert values == {"ck250m_phase_ns": 3.0, "gearbox_output_max_ns": 0.25,
                      "gearbox_output_min_ns": -0.15}


@pytest.mark.parametrize("name", ["crossing_missing.tcl", "crossing_no_min.tcl",
                                  "crossing_garbled.tcl", "crossing_not_number.tcl",
                                  "crossing_twice.tcl"])
def test_bad_crossing_file_fails(name):
    with pytest.raises(WindowError):
        capture_window.read_crossing(os.path.join(CASES, name))


def test_margins_known_answer():
    crossing = {"ck250m_phase_ns": 3.0, "gearbox_output_max_ns": 0.25,
                "gearbox_output_min_ns": -0.15}
    setup_margin, hold_margin = capture_window.crossing_margins(100.0, 40.0, crossing)
    assert setup_margin == pytest.approx(150.0)
    assert hold_margin == pytest.approx(110.0)


def test_margins_catch_swapped_setup_and_hold():
    crossing = {"ck250m_phase_ns": 3.0, "gearbox_output_max_ns": 0.25,
                "gearbox_output_min_ns": -0.15}
    setup_margin, hold_margin = capture_window.crossing_margins(40.0, 100.0, crossing)
    assert setup_margin == pytest.approx(210.0)
    assert hold_margin == pytest.approx(50.0)


def test_margins_fall_below_zero_when_the_window_outgrows_the_delays():
    crossing = {"ck250m_phase_ns": 3.0, "gearbox_output_max_ns": 0.05,
                "gearbox_output_min_ns": 0.02}
    setup_margin, hold_margin = capture_window.crossing_margins(60.0, 10.0, crossing)
    assert setup_margin == pytest.approx(-10.0)
    assert hold_margin == pytest.approx(-30.0)


# -----------------------------------------------------------------------------
# Outcome of one test
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level, direction, expected", [
    (1.15, +1, "new"), (0.05, +1, "old"), (0.05, -1, "new"), (1.15, -1, "old"),
    (0.6, +1, None), (0.2, -1, None),
])
def test_outcome_known_answers(level, direction, expected):
    assert capture_window.outcome(level, direction, 1.2) == expected


def test_outcome_of_bad_input_fails():
    with pytest.raises(WindowError):
        capture_window.outcome(1.2, 0, 1.2)
    with pytest.raises(WindowError):
        capture_window.outcome(float("nan"), +1, 1.2)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def branch_bench():
    spec = importlib.util.spec_from_file_location("branch", os.path.join(ROOT, "benches", "branch.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["crossing_missing.tcl", "crossing_garbled.tcl"])
def test_bench_fails_before_simulating_without_a_good_crossing_file(tmp_path, monkeypatch, capsys, name):
    branch = branch_bench()
    for stem in ("header", "netlist"):
        (tmp_path / f"{stem}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    monkeypatch.setattr(branch, "CROSSING_FILE", os.path.join(CASES, name))
    monkeypatch.setattr(sys, "argv", ["branch.py"])
    assert branch.main() == 1
    assert name in capsys.readouterr().err
    assert not any(path.suffix == ".sp" for path in tmp_path.iterdir())
