# =============================================================================
# test_lane_deck.py  lane and branch bench clocks and timing
# =============================================================================

import importlib.util
import math
import os
import re

import numpy as np
import pytest

from conftest import ROOT


def bench(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = bench("lane")
branch = bench("branch")


def waveform(card):
    """Volts against time of a B-source card, evaluated as ngspice would."""
    expression = card.split("V =", 1)[1]
    return np.vectorize(lambda time: eval(expression, {"tanh": math.tanh, "sin": math.sin, "time": time}))


def edge_20_80(t, v, low, high):
    """First rising 20-80 % time."""
    first = t[np.argmax(v > low + 0.2 * (high - low))]
    last = t[np.argmax(v > low + 0.8 * (high - low))]
    return last - first


# -----------------------------------------------------------------------------
# Bench clocks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("common, swing, edge", [(0.95, 0.6, 15e-12), (1.1, 0.6, 15e-12), (0.95, 0.4, 25e-12)])
def test_lane_clock_levels_and_edge(common, swing, edge):
    lines = []
    lane.clock_source(lines, "ck8", 125e-12, 4e-9 + 70e-12, edge, common, swing)
    assert lines[0].split()[:3] == ["Bck8p", "ck8src_p", "vcc_board"]
    t = np.arange(4.03875e-9, 4.10125e-9, 0.01e-12)
    p, n = waveform(lines[0])(t), waveform(lines[1])(t)
    assert (p.max() + p.min()) / 2 == pytest.approx(-common, abs=1e-4)
    assert (p - n).max() - (p - n).min() == pytest.approx(swing, abs=1e-4)
    assert edge_20_80(t, p - n, -swing / 2, swing / 2) == pytest.approx(edge, abs=0.1e-12)


def test_lane_clock_phase():
    # rising crossing of p over n at 70 ps within each 125 ps period
    lines = []
    lane.clock_source(lines, "ck8", 125e-12, 4e-9 + 70e-12, 15e-12, 0.95, 0.6)
    t = np.arange(0, 250e-12, 0.01e-12)
    difference = waveform(lines[0])(t) - waveform(lines[1])(t)
    rising = t[1:][(difference[:-1] < 0) & (difference[1:] >= 0)]
    assert rising == pytest.approx([70e-12, 195e-12], abs=0.02e-12)


def test_lane_line_source():
    card = lane.line_source("Bline0", "linesrc0", [1, 0, 0, 1, 1, 0], 500e-12, 4.2e-9, 45e-12, 1.2)
    v = waveform(card)
    assert v(0.0) == pytest.approx(0, abs=1e-9)
    centres = 4.2e-9 + (np.arange(6) + 0.5) * 500e-12
    assert v(centres) == pytest.approx(1.2 * np.array([1, 0, 0, 1, 1, 0]), abs=1e-4)
    t = np.arange(5.6e-9, 5.8e-9, 0.01e-12)
    assert edge_20_80(t, v(t), 0, 1.2) == pytest.approx(45e-12, abs=0.1e-12)
    assert v(5.7e-9 - 1e-15) == pytest.approx(0.6, abs=1e-3)


def test_branch_ck2_levels():
    lines = branch.main_deck("header", "netlist", [], [[0] * 8, [1] * 8], 1.2)
    text = "\n".join(lines)
    assert "pulse({vcc-1.1} {vcc-0.8}" in re.search(r"^Vck2p .*$", text, re.M).group(0)
    assert "pulse({vcc-0.8} {vcc-1.1}" in re.search(r"^Vck2n .*$", text, re.M).group(0)


# -----------------------------------------------------------------------------
# Tap enables
# -----------------------------------------------------------------------------

FOUR_TAPS = ["0 pre -"] + [f"{k} main +" for k in range(1, 11)] + [f"{k} post -" for k in range(11, 15)]


def map_file(tmp_path, lines):
    path = tmp_path / "tap_map.txt"
    path.write_text("# four taps\n" + "\n".join(lines) + "\n")
    return path


def test_tap_enables_four_taps(tmp_path):
    bits = lane.tap_enables(map_file(tmp_path, FOUR_TAPS + ["15 post2 -"]))
    assert len(bits) == 128 and sum(bits) == 16
    assert bits[0:8] == [0, 1, 0, 0, 0, 0, 0, 0]
    assert bits[8:16] == [0, 0, 1, 0, 0, 0, 0, 0]
    assert bits[88:96] == [0, 0, 0, 0, 0, 1, 0, 0]
    assert bits[120:128] == [0, 0, 0, 0, 0, 0, 0, 1]


def test_tap_enables_post2_plus_is_not_post_plus(tmp_path):
    post2 = lane.tap_enables(map_file(tmp_path, FOUR_TAPS + ["15 post2 +"]))
    post = lane.tap_enables(map_file(tmp_path, FOUR_TAPS + ["15 post +"]))
    assert [k for k in range(120, 128) if post2[k]] == [126]
    assert [k for k in range(120, 128) if post[k]] == [124]


@pytest.mark.parametrize("last", ["15 post3 -", "15 post2", "15 post2 +-", "16 post2 -", "x post2 -", "14 post -"])
def test_tap_enables_bad_map_fails(tmp_path, last):
    with pytest.raises(SystemExit):
        lane.tap_enables(map_file(tmp_path, FOUR_TAPS + [last]))


def test_tap_enables_missing_slice_fails(tmp_path):
    with pytest.raises(SystemExit, match="16 slices"):
        lane.tap_enables(map_file(tmp_path, FOUR_TAPS))


def test_deck_ports_carry_every_enable(tmp_path):
    branch_figures = {"rout_ohm": 900.0, "rise_ps": 60.0, "fall_ps": 60.0, "delay_ps": 350.0}
    lines = lane.build_deck("header", "netlist", branch_figures, lane.pam4.symbols(16), 2.5, 1.2, 27)
    instance = next(line for line in lines if line.startswith("Xlane "))
    ports = instance.split()[1:-1]
    assert [port for port in ports if port.startswith("sel")] == [f"sel{k}" for k in range(128)]
    registers = [line for line in lines if line.startswith("Rsel")]
    assert len(registers) == 128


def test_final_mux_enables_follow_the_taps_in_use(tmp_path):
    bits = lane.tap_enables(map_file(tmp_path, FOUR_TAPS + ["15 post -"]))
    assert lane.taps_in_use(bits) == [1, 1, 1, 0]
    bits = lane.tap_enables(map_file(tmp_path, FOUR_TAPS + ["15 post2 +"]))
    assert lane.taps_in_use(bits) == [1, 1, 1, 1]
    main_only = [0] * 128
    for s in range(16):
        main_only[8 * s + 2] = 1
    assert lane.taps_in_use(main_only) == [0, 1, 0, 0]
    minus_only = [0] * 128
    minus_only[8 * 3 + 7] = 1
    assert lane.taps_in_use(minus_only) == [0, 0, 0, 1]


def test_deck_drives_the_final_mux_enables(tmp_path):
    branch_figures = {"rout_ohm": 900.0, "rise_ps": 60.0, "fall_ps": 60.0, "delay_ps": 350.0}
    lines = lane.build_deck("header", "netlist", branch_figures, lane.pam4.symbols(16), 2.5, 1.2, 27)
    instance = next(line for line in lines if line.startswith("Xlane "))
    ports = instance.split()[1:-1]
    assert [port for port in ports if port.startswith("mux_on")] == [f"mux_on{t}" for t in range(4)]
    expected = lane.taps_in_use(lane.tap_enables(lane.ROOT / "settings" / "tap_map.txt"))
    for t, bit in enumerate(expected):
        assert f"Rmux_on{t} {'reg_high' if bit else 'reg_low'} mux_on{t} 1k" in lines


# -----------------------------------------------------------------------------
# Lane timing
# -----------------------------------------------------------------------------

def test_settle_keeps_bench_phases():
    periods = (1e-9, lane.LINE_BIT, lane.LINE_BIT / 2, lane.LINE_BIT / 4)
    assert all(abs(lane.SETTLE / p - round(lane.SETTLE / p)) < 1e-9 for p in periods)
    assert lane.SETTLE <= 4e-9


def test_run_covers_symbols_and_latency():
    # branch 0.35 ns and the design channel's 0.31 ns
    stop = lane.record_stop({"delay_ps": 350.0}, 313e-12)
    assert stop - lane.SETTLE >= (lane.SYMBOLS + 18) * lane.UI
    assert stop <= 15e-9


def pwl_points(card):
    """(time, volts) pairs of a pwl source card."""
    body = re.search(r"pwl\(([^)]*)\)", card).group(1).split()
    return [(float(t.rstrip("p")) * 1e-12, float(v)) for t, v in zip(body[::2], body[1::2])]


def test_branch_window_sources_toggle_at_their_offsets():
    offsets = {i: [-100e-12 * (i + 1), 20e-12, -30e-12, 40e-12] for i in range(8)}
    lines = branch.window_deck("header", "netlist", [], offsets, 1.2)
    for i in range(8):
        card = next(line for line in lines if line.startswith(f"Vd{i} "))
        points = pwl_points(card)
        assert points[0] == (0.0, 0.0 if i % 2 == 0 else 1.2)
        for k, offset in enumerate(offsets[i]):
            start, stop = points[1 + 2 * k], points[2 + 2 * k]
            mid = 0.5 * (start[0] + stop[0])
            assert mid == pytest.approx(branch.CK250_RISE + k * branch.WORD + offset, abs=0.01e-12)
            rising = stop[1] > start[1]
            assert rising == (branch.window_direction(i, k) > 0)
            assert stop[0] - start[0] == pytest.approx(branch.DATA_EDGE, abs=0.1e-12)
        assert any(line.startswith(f"Rd{i} ") and line.split()[3] == "50" for line in lines)


def test_branch_window_slots_split_the_inputs_evenly():
    rising = branch.window_slots(+1)
    falling = branch.window_slots(-1)
    assert len(rising) == len(falling) == 4 * branch.WINDOW_EDGES
    assert set(rising).isdisjoint(falling)
    assert sorted(rising + falling) == [(k, i) for k in range(branch.WINDOW_EDGES) for i in range(8)]


def test_supply_groups_match_the_top_level():
    spec = importlib.util.spec_from_file_location("make_lane_top", os.path.join(ROOT, "scripts", "make_lane_top.py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert lane.SUPPLY_GROUPS == tuple(group for group, _ in generator.SUPPLY_GROUPS)
    assert lane.METER_OHM == generator.METER_OHM
    with open(os.path.join(ROOT, "benches", "lane_top.sp")) as handle:
        assert handle.read() == generator.netlist()


def test_branch_first_latch_matches_the_lane_first_stage():
    spec = importlib.util.spec_from_file_location("make_lane_top", os.path.join(ROOT, "scripts", "make_lane_top.py"))
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    units = f"units={generator.FIRST_STAGE_UNITS}"
    first = [line for line in generator.netlist().splitlines() if line.startswith("Xs1")]
    assert len(first) == 8 and all(line.endswith(units) for line in first)
    lines = branch.main_deck("header", "netlist", [], [[0] * 8, [1] * 8], 1.2)
    for name in ("Xlatch ", "Xslave ", "Xck2load0 "):
        assert next(line for line in lines if line.startswith(name)).endswith(units)
