# =============================================================================
# test_tap_sweep.py  tap maps, branch and bound choice, map file and drift
# =============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

import model_deck
import pam4
import tap_sweep
from test_model_eye import staircase

ROOT = Path(__file__).resolve().parent.parent
SYMBOLS = pam4.symbols(140)
LATENCY = 9


def lane_bench():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Maps
# -----------------------------------------------------------------------------

def test_every_map_once():
    maps = tap_sweep.all_maps()
    assert len(maps) == 4991
    assert len(set(maps)) == 4991
    assert all(len(counts) == 4 and counts[1] >= 1 and sum(abs(c) for c in counts) == 16 for counts in maps)
    for counts in ((0, 16, 0, 0), (-1, 11, -4, 0), (-1, 10, -4, -1), (15, 1, 0, 0), (0, 1, 0, -15),
                   (-5, 1, 5, -5)):
        assert counts in maps


def test_three_tap_maps_are_the_old_sweep():
    three = tap_sweep.three_tap(tap_sweep.all_maps())
    assert len(three) == 481
    assert all(counts[3] == 0 for counts in three)
    assert (-1, 11, -4, 0) in three and (-1, 10, -4, -1) not in three


def test_map_lines_read_back_by_the_lane(tmp_path):
    path = tmp_path / "map.txt"
    path.write_text("# map\n" + "\n".join(tap_sweep.map_lines((-2, 10, 3, -1))) + "\n")
    assert model_deck.counts_of_map(path) == (-2, 10, 3, -1)
    bits = lane_bench().tap_enables(path)
    # slice 0 on pre minus, slice 2 on main plus, slice 12 on post plus and
    # slice 15 on post2 minus, eight enables a slice
    assert len(bits) == 128
    assert bits[0:8] == [0, 1, 0, 0, 0, 0, 0, 0]
    assert bits[16:24] == [0, 0, 1, 0, 0, 0, 0, 0]
    assert bits[96:104] == [0, 0, 0, 0, 1, 0, 0, 0]
    assert bits[120:128] == [0, 0, 0, 0, 0, 0, 0, 1]


# -----------------------------------------------------------------------------
# Choice over corners
# -----------------------------------------------------------------------------

def records(spacings_mv):
    return {counts: staircase(SYMBOLS, 1e-3 * spacing, LATENCY, steps=model_deck.STEPS_PER_UI)[1]
            for counts, spacing in spacings_mv.items()}


# map A is best at typical, map B at slow, and B has the larger smallest margin
CORNERS = {
    "typical": {(0, 16, 0, 0): 30.0, (-1, 11, -4, 0): 60.0, (0, 11, -4, -1): 45.0},
    "slow":    {(0, 16, 0, 0): 20.0, (-1, 11, -4, 0): 35.0, (0, 11, -4, -1): 40.0},
}


def test_max_min_choice_in_both_orders():
    ordered = {corner: records(spacings) for corner, spacings in CORNERS.items()}
    chosen, margins, best = tap_sweep.best_maps(ordered, SYMBOLS, {c: LATENCY for c in ordered})
    assert chosen == (0, 11, -4, -1)
    assert margins[chosen]["slow"] == pytest.approx(40 / 30, rel=1e-3)
    assert best["typical"][1] == (-1, 11, -4, 0)
    assert best["typical"][0] == pytest.approx(60 / 30, rel=1e-3)
    assert best["slow"][1] == (0, 11, -4, -1)

    reversed_corners = {}
    for corner in reversed(list(CORNERS)):
        spacings = dict(reversed(list(CORNERS[corner].items())))
        reversed_corners[corner] = records(spacings)
    again, _, best_again = tap_sweep.best_maps(reversed_corners, SYMBOLS, {c: LATENCY for c in CORNERS})
    assert again == chosen
    assert best_again["typical"] == best["typical"]


def test_wanted_map_is_decoded_even_when_bounded_out():
    ordered = {"typical": records(CORNERS["typical"])}
    _, margins, _ = tap_sweep.best_maps(ordered, SYMBOLS, {"typical": LATENCY}, wanted=[(0, 16, 0, 0)])
    assert margins[(0, 16, 0, 0)]["typical"] == pytest.approx(1.0, rel=1e-3)


def test_bound_is_above_the_decoded_height():
    volts = records({(0, 16, 0, 0): 40.0})[(0, 16, 0, 0)]
    assert tap_sweep.height_bound(volts, SYMBOLS, LATENCY) >= 0.040 - 1e-9


# -----------------------------------------------------------------------------
# Records formed from the model's identity
# -----------------------------------------------------------------------------

def cubic_records(maps, samples=64, compression=0.3, seed=5):
    """Records that obey the model's identity: linear in counts, compressed as a cubic."""
    rng = np.random.default_rng(seed)
    units = rng.normal(0.0, 0.02, (4, samples))
    records = {}
    for counts in maps:
        current = np.asarray(counts, float) @ units
        records[counts] = current * (1 - compression * current ** 2)
    return records


def counting_run(records):
    calls = []

    def run(wanted):
        calls.append(list(wanted))
        return {counts: records[counts] for counts in wanted}

    return run, calls


def test_formed_records_match_the_model_identity():
    maps = tap_sweep.all_maps()
    truth = cubic_records(maps)
    run, calls = counting_run(truth)
    formed = tap_sweep.ModelRecords(run, maps)
    assert formed.error < 1e-12
    assert formed.runs == len(calls[0]) < len(maps) // 30
    for counts in ((-1, 10, -4, -1), (0, 16, 0, 0), (5, 1, -5, 5)):
        assert formed.estimate(counts) == pytest.approx(truth[counts], abs=1e-12)
    assert formed.exact((3, 9, 2, -2), batch=[(0, 16, 0, 0), (3, 9, 2, -2)]) is truth[(3, 9, 2, -2)]
    assert calls[-1] == [(3, 9, 2, -2), (0, 16, 0, 0)]
    formed.exact((0, 16, 0, 0))
    assert len(calls) == 2


def test_records_off_the_identity_are_refused():
    maps = tap_sweep.all_maps()
    truth = cubic_records(maps)
    # a record that also depends on the square of the post2 count
    for counts in maps:
        truth[counts] = truth[counts] + 1e-3 * (counts[3] / 16) ** 2
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.ModelRecords(counting_run(truth)[0], maps)


def test_formed_search_decodes_from_the_maps_own_runs():
    ordered = {corner: records(spacings) for corner, spacings in CORNERS.items()}
    for corner in ordered:
        # the formed estimate of the best map is low; its own run is right
        source = tap_sweep.DirectRecords(ordered[corner])
        wrong = dict(ordered[corner])
        wrong[(0, 11, -4, -1)] = 0.8 * wrong[(0, 11, -4, -1)]
        source.estimate = wrong.__getitem__
        source.error = 0.25 * 0.04 / (2 * tap_sweep.ERROR_SAFETY)
        ordered[corner] = source
    chosen, margins, _ = tap_sweep.best_maps(ordered, SYMBOLS, {c: LATENCY for c in ordered})
    assert chosen == (0, 11, -4, -1)
    assert margins[chosen]["slow"] == pytest.approx(40 / 30, rel=1e-3)


# -----------------------------------------------------------------------------
# Map file and drift
# -----------------------------------------------------------------------------

def test_map_file_round_trip(tmp_path):
    path = tmp_path / "tap_map.txt"
    margins = {(-1, 10, -4, -1): {"typical": 1.60, "slow": 1.20}}
    best = {"typical": (1.70, (-1, 12, -3, 0)), "slow": (1.25, (-2, 9, -4, 1))}
    three = ((-1, 11, -4, 0), {"typical": 1.50, "slow": 1.10})
    tap_sweep.write_map_file(path, (-1, 10, -4, -1), margins, best, 4991, three=three, final_stage="extracted")
    text = path.read_text()
    assert "# best three-tap map pre -1 main +11 post -4 post2 +0" in text
    assert "# three-tap corner slow     margin 1.1000" in text
    assert "best_map -2 +9 -4 +1" in text
    counts, corners = tap_sweep.read_map_file(path)
    assert counts == (-1, 10, -4, -1)
    assert corners["slow"] == {"margin": 1.20, "best": 1.25}
    assert corners["typical"] == {"margin": 1.60, "best": 1.70}
    assert tap_sweep.read_three_tap(path) == (-1, 11, -4, 0)
    assert model_deck.counts_of_map(path) == (-1, 10, -4, -1)


def test_three_tap_map_refused_when_missing_or_garbled(tmp_path):
    path = tmp_path / "tap_map.txt"
    lines = [f"# generated by {tap_sweep.GENERATOR}, do not edit"] + tap_sweep.map_lines((0, 16, 0, 0))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.read_three_tap(path)
    for bad in ("# best three-tap map pre -1 main +11 post -4",
                "# best three-tap map pre -1 main +10 post -4 post2 -1",
                "# best three-tap map pre x main +11 post -4 post2 +0"):
        path.write_text("\n".join(lines[:1] + [bad] + lines[1:]) + "\n")
        with pytest.raises(tap_sweep.SweepError):
            tap_sweep.read_three_tap(path)


def test_drift_is_the_larger_relative_change():
    recorded = {"margin": 1.20, "best": 1.25}
    assert tap_sweep.drift_pct(recorded, 1.26, 1.25) == pytest.approx(5.0)
    assert tap_sweep.drift_pct(recorded, 1.20, 1.00) == pytest.approx(20.0)
    assert tap_sweep.drift_pct(recorded, 1.14, 1.30) == pytest.approx(5.0)
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.drift_pct({"margin": 0.0, "best": 1.0}, 1.0, 1.0)


def test_map_file_refuses_garbled_and_foreign(tmp_path):
    path = tmp_path / "tap_map.txt"
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.read_map_file(path)
    lines = [f"# generated by {tap_sweep.GENERATOR}, do not edit",
             "# corner typical margin 1.5 best"] + tap_sweep.map_lines((0, 16, 0, 0))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.read_map_file(path)
    # a three-count best map is a file of the three-tap sweep
    lines[1] = "# corner typical  margin 1.5000 best 1.6000 best_map -1 11 -4"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.read_map_file(path)
    lines[1] = "# corner typical  margin 1.5000 best 1.6000 best_map -1 +10 -4 -1"
    path.write_text("\n".join(lines + ["# three-tap corner typical margin"]) + "\n")
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.read_map_file(path)
    path.write_text("\n".join(lines) + "\n")
    assert tap_sweep.read_map_file(path)[1]["typical"] == {"margin": 1.5, "best": 1.6}
    path.write_text("\n".join(["# generated by hand"] + tap_sweep.map_lines((0, 16, 0, 0))) + "\n")
    with pytest.raises(tap_sweep.SweepError):
        tap_sweep.read_map_file(path)
