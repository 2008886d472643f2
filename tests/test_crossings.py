# =============================================================================
# test_crossings.py  setup and hold at internal crossings
# =============================================================================

import shutil

import numpy as np
import pytest

from conftest import CASES
import crossings

STEP = 0.25e-12
PERIOD = 200e-12
TAU = 3e-12


def data_wave(times, changes):
    """Alternating levels that cross zero at each of the given times."""
    volts = -np.ones_like(times)
    for k, at in enumerate(changes):
        volts += (2 if k % 2 == 0 else -2) * 0.5 * (1 + np.tanh((times - at) / TAU))
    return volts


def clock_wave(times, shift=0.0):
    """Rising crossings at shift + n PERIOD, falling half a period later."""
    return np.tanh(8 * np.sin(2 * np.pi * (times - shift) / PERIOD))


def ps(values):
    return [value * 1e-12 for value in values]


TIMES = np.arange(0, 800e-12, STEP)

# falling edges at 100, 300, 500 and 700 ps
LATCH_CHANGES = ps([70, 120, 280, 340, 460, 530, 690, 760])


# -----------------------------------------------------------------------------
# Latch, one capturing edge
# -----------------------------------------------------------------------------

def test_latch_setup_and_hold_pick_the_worst_edge():
    found = crossings.margin(TIMES, data_wave(TIMES, LATCH_CHANGES), clock_wave(TIMES), -1, -1)
    assert found.setup == pytest.approx(10e-12, abs=0.3e-12)
    assert found.setup_time == pytest.approx(700e-12, abs=0.3e-12)
    assert found.hold == pytest.approx(20e-12, abs=0.3e-12)
    assert found.hold_time == pytest.approx(100e-12, abs=0.3e-12)


def test_latch_worst_edges_in_the_other_order():
    # the record reversed in time and captured on rising edges
    changes = sorted(800e-12 - at for at in LATCH_CHANGES)
    clock = -clock_wave(TIMES, shift=0.0)
    found = crossings.margin(TIMES, data_wave(TIMES, changes), clock, +1, +1)
    assert found.setup == pytest.approx(20e-12, abs=0.3e-12)
    assert found.setup_time == pytest.approx(700e-12, abs=0.3e-12)
    assert found.hold == pytest.approx(10e-12, abs=0.3e-12)
    assert found.hold_time == pytest.approx(100e-12, abs=0.3e-12)


def test_latch_data_after_the_edge_is_a_negative_setup():
    # data crossing 5 ps after the falling edge at 300 ps
    changes = ps([70, 120, 305, 400])
    found = crossings.margin(TIMES, data_wave(TIMES, changes), clock_wave(TIMES), -1, -1)
    assert found.hold == pytest.approx(5e-12, abs=0.3e-12)
    assert found.setup == pytest.approx(30e-12, abs=0.3e-12)


# -----------------------------------------------------------------------------
# Selector, window from the opening to the closing edge
# -----------------------------------------------------------------------------

def test_selector_setup_to_opening_edge_and_hold_from_closing_edge():
    # e half open from each rising edge (0, 200, 400, 600 ps) to the falling edge after it
    changes = ps([180, 330, 385, 520])
    found = crossings.margin(TIMES, data_wave(TIMES, changes), clock_wave(TIMES), +1, -1)
    assert found.setup == pytest.approx(15e-12, abs=0.3e-12)
    assert found.setup_time == pytest.approx(400e-12, abs=0.3e-12)
    assert found.hold == pytest.approx(20e-12, abs=0.3e-12)
    assert found.hold_time == pytest.approx(500e-12, abs=0.3e-12)


def test_selector_other_half_and_crossing_inside_window():
    # o half open from each falling edge to the next rising edge, with a
    # crossing at 350 ps inside the window from 300 to 400 ps
    changes = ps([50, 350, 460])
    found = crossings.margin(TIMES, data_wave(TIMES, changes), clock_wave(TIMES), -1, +1)
    assert found.setup == pytest.approx(-50e-12, abs=0.3e-12)
    assert found.hold == pytest.approx(-50e-12, abs=0.3e-12)


# -----------------------------------------------------------------------------
# Refusals
# -----------------------------------------------------------------------------

def test_no_clock_edge_fails():
    with pytest.raises(crossings.CrossingError, match="no clock edge"):
        crossings.margin(TIMES, data_wave(TIMES, LATCH_CHANGES), np.ones_like(TIMES), -1, -1)


def test_no_data_crossing_fails():
    with pytest.raises(crossings.CrossingError, match="no window"):
        crossings.margin(TIMES, np.ones_like(TIMES), clock_wave(TIMES), -1, -1)


def test_garbled_record_fails(tmp_path):
    shutil.copy(f"{CASES}/crossings_garbled.txt", tmp_path / "crossings.txt")
    with pytest.raises(crossings.CrossingError):
        crossings.read_record(tmp_path, ["a", "b"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no such record"):
        crossings.read_record(tmp_path, ["a", "b"])


def test_stage_without_capture_fails():
    capture = crossings.Capture("ck4", "xs2msb0.xa1", ("d_p", "d_n"), ("c_p", "c_n"), -1, -1)
    table = {"v(d_p)-v(d_n)": data_wave(TIMES, LATCH_CHANGES), "v(c_p)-v(c_n)": clock_wave(TIMES)}
    with pytest.raises(crossings.CrossingError, match="tap, final"):
        crossings.stage_margins(TIMES, table, [capture])


# -----------------------------------------------------------------------------
# Final-mux capture points
# -----------------------------------------------------------------------------

def selector_nodes(separator=".", taps=crossings.TAPS):
    nodes = {"xlane.xfinal.c8f_p", "xlane.xfinal.c8f_n"}
    for bit in ("msb", "lsb"):
        for tap in taps:
            for half in ("e", "o"):
                for side in ("p", "n"):
                    nodes.add(f"xlane.xfinal.xfinal{tap}{bit}{separator}{half}_buf_{side}")
    return nodes


@pytest.mark.parametrize("separator", [".", "_"])
def test_eight_final_muxes_two_halves_each(separator):
    captures = crossings.final_selectors(selector_nodes(separator))
    assert len(captures) == 16
    assert {capture.instance for capture in captures} >= {"xfinal.xfinalpost2msb.e", "xfinal.xfinalpost2lsb.o"}
    post2 = next(capture for capture in captures if capture.instance == "xfinal.xfinalpost2lsb.o")
    assert post2.data == (f"xlane.xfinal.xfinalpost2lsb{separator}o_buf_p",
                          f"xlane.xfinal.xfinalpost2lsb{separator}o_buf_n")
    assert (post2.opens, post2.closes) == (-1, +1)


def test_final_stage_without_post2_mux_fails():
    with pytest.raises(crossings.CrossingError, match="xfinalpost2msb"):
        crossings.final_selectors(selector_nodes(taps=("pre", "main", "post")))


def test_final_muxes_switched_off_are_not_captured():
    captures = crossings.final_selectors(selector_nodes("."), taps=("pre", "main", "post"))
    assert len(captures) == 12
    assert not any("post2" in capture.instance for capture in captures)
