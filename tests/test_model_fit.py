# =============================================================================
# test_model_fit.py  block fits of the lane model
# =============================================================================

import numpy as np
import pytest

import model_deck
import model_fit

DT = model_fit.DT


def fit_grid():
    grid = model_fit.model_grid(model_deck.stop_time())
    window = (grid > model_fit.slot_start(0) - 4 * model_deck.UI) & (grid < model_deck.stop_time() - 10e-12)
    return grid, window


# -----------------------------------------------------------------------------
# Sampled responses
# -----------------------------------------------------------------------------

def rc_transfer(resistance, capacitance, points=1025):
    n = 2 * (points - 1)
    frequency = np.arange(points) / (n * DT)
    return frequency, resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def test_rc_step_response_known_answer():
    resistance, capacitance = 50.0, 400e-15
    frequency, transfer = rc_transfer(resistance, capacitance)
    taps = model_fit.step_taps(frequency, transfer)
    assert taps.sum() == pytest.approx(resistance, rel=1e-6)
    tau = resistance * capacitance
    step = np.cumsum(taps)
    at = int(round(tau / DT))
    assert step[at] == pytest.approx(resistance * (1 - np.exp(-at * DT / tau)), rel=0.02)
    # causal: nothing before the step, no ringing wrapped to the record's end
    assert abs(taps[0]) < 1e-3 * resistance
    assert np.max(np.abs(taps[-50:])) < 1e-3 * np.max(taps)


def test_step_taps_refuses_a_wrong_grid():
    frequency, transfer = rc_transfer(50.0, 400e-15)
    with pytest.raises(model_fit.FitError):
        model_fit.step_taps(frequency * 1.01, transfer)
    transfer[3] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.step_taps(frequency, transfer)


def test_trim_taps_finds_the_flight_time():
    taps = np.zeros(2048)
    taps[300:340] = np.hanning(40)
    delay, kept, lost = model_fit.trim_taps(taps)
    assert 296 <= delay <= 300
    assert delay + len(kept) >= 339
    assert abs(lost) < 1e-3


def test_apply_taps_holds_the_first_value():
    out = model_fit.apply_taps(np.full(20, 2.0), 3, np.array([0.5, 0.25]))
    assert out == pytest.approx(np.full(20, 1.5))


# -----------------------------------------------------------------------------
# Stage fits, known answers
# -----------------------------------------------------------------------------

def test_one_pole_fits_back():
    grid, window = fit_grid()
    bits = model_deck.tap_bits(model_deck.pattern())[("msb", "main")]
    square = np.where(model_fit.slot_bits(bits, grid) > 0, 0.15, -0.15)
    driving = model_fit.two_pole(square, model_fit.pole_step(12e-12))
    knee, tau, amplitude = 0.08, 9e-12, 0.21
    measured = amplitude * model_fit.one_pole(np.tanh(driving / knee), model_fit.pole_step(tau)) + 0.003
    result = model_fit.fit_predriver(driving, measured, window)
    assert result["tau"] == pytest.approx(tau, rel=0.05)
    assert result["knee"] == pytest.approx(knee, rel=0.05)
    assert result["amplitude"] == pytest.approx(amplitude, rel=0.02)
    assert result["offset"] == pytest.approx(0.003, abs=1e-4)


def test_two_pole_edge_and_delay_fit_back():
    grid, window = fit_grid()
    bits = model_deck.tap_bits(model_deck.pattern())[("lsb", "main")]
    delay, tau, swing = 6, 7e-12, 0.6
    target = np.where(model_fit.slot_bits(bits, grid - delay * DT) > 0, 0.5, -0.5)
    measured = swing * model_fit.two_pole(target, model_fit.pole_step(tau))
    result = model_fit.fit_final_mux(grid, bits, measured, window)
    assert result["delay_steps"] == delay
    assert result["tau"] == pytest.approx(tau, rel=0.05)
    assert result["swing"] == pytest.approx(swing, rel=0.01)


def test_inverted_output_gives_a_negative_swing():
    grid, window = fit_grid()
    bits = model_deck.tap_bits(model_deck.pattern())[("msb", "pre")]
    target = np.where(model_fit.slot_bits(bits, grid - 4 * DT) > 0, 0.5, -0.5)
    measured = -0.3 * model_fit.two_pole(target, model_fit.pole_step(5e-12))
    assert model_fit.fit_final_mux(grid, bits, measured, window)["swing"] == pytest.approx(-0.3, rel=0.01)


def test_driver_currents_fit_back():
    grid, window = fit_grid()
    drives = {}
    for (bit, tap), values in model_deck.tap_bits(model_deck.pattern()).items():
        square = np.where(model_fit.slot_bits(values, grid - 10 * DT) > 0, 0.2, -0.2)
        drives[(bit, tap)] = model_fit.one_pole(square, model_fit.pole_step(8e-12))
        if model_deck.FIT_MAP[model_deck.TAPS.index(tap)] < 0:
            drives[(bit, tap)] = -drives[(bit, tap)]
    network = (0, model_fit.step_taps(*rc_transfer(45.0, 300e-15))[:64])
    channel = (5, np.array([0.3, 0.4, 0.2]))
    path = model_fit.FarPath(network, channel, len(grid))
    units = model_fit.tap_drive(drives, 0.05, 6e-12)
    far = path.far(model_fit.driver_current(units, model_deck.FIT_MAP, 0.9e-3, 0.47e-3, 0.05))
    result = model_fit.fit_driver(drives, model_deck.FIT_MAP, far, window, path)
    assert result["msb_current"] == pytest.approx(0.9e-3, rel=0.03)
    assert result["lsb_current"] == pytest.approx(0.47e-3, rel=0.03)
    assert result["compression"] == pytest.approx(0.05, abs=0.015)
    assert result["error"] < 1e-2 * np.std(far[window])


# -----------------------------------------------------------------------------
# ngspice tables
# -----------------------------------------------------------------------------

def test_read_table_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time a b\n 0 1 2\n 1e-12 1.5 2.5\n")
    table = model_fit.read_table(good, ["a", "b"], "time")
    assert table["b"][1] == pytest.approx(2.5)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time a b\n 0 1 2\n 1e-12 x 2.5\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(garbled, ["a", "b"], "time")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(good, ["a", "c"], "time")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(tmp_path / "missing.txt", ["a", "b"], "time")


def test_tap_map_counts(tmp_path):
    path = tmp_path / "map.txt"
    lines = (["# comment", "0 pre -"] + [f"{k} main +" for k in range(1, 11)]
             + [f"{k} post -" for k in range(11, 15)] + ["15 post2 +"])
    path.write_text("\n".join(lines) + "\n")
    assert model_deck.counts_of_map(path) == (-1, 10, -4, 1)
    three = ["0 pre -"] + [f"{k} main +" for k in range(1, 12)] + [f"{k} post -" for k in range(12, 16)]
    path.write_text("\n".join(three) + "\n")
    assert model_deck.counts_of_map(path) == (-1, 11, -4, 0)
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(model_deck.DeckError):
        model_deck.counts_of_map(path)
    path.write_text("\n".join(lines[:-1] + ["15 post3 +"]) + "\n")
    with pytest.raises(model_deck.DeckError):
        model_deck.counts_of_map(path)


# -----------------------------------------------------------------------------
# Fit map and its probes
# -----------------------------------------------------------------------------

def test_fit_map_drives_every_tap_with_both_signs():
    counts = model_deck.FIT_MAP
    assert all(count != 0 for count in counts)
    assert {np.sign(count) for count in counts} == {-1, 1}
    assert sum(abs(count) for count in counts) == 16


def test_probe_slices_sit_on_their_tap_and_sign():
    taps = model_deck.slice_taps(model_deck.FIT_MAP)
    assert sorted(model_deck.PROBE_SLICES) == sorted(model_deck.TAPS)
    for tap, s in model_deck.PROBE_SLICES.items():
        sign = -1 if model_deck.FIT_MAP[model_deck.TAPS.index(tap)] < 0 else 1
        assert taps[s] == (tap, sign)


def test_enables_are_two_tap_plus_sign():
    assert model_deck.ENABLES == 8
    bits = model_deck.enabled_bits((-2, 10, -3, -1))
    assert bits == [1, 1] + [2] * 10 + [5, 5, 5] + [7]
    assert model_deck.enabled_bits((1, 12, 2, 1)) == [0] + [2] * 12 + [4, 4] + [6]
    with pytest.raises(model_deck.DeckError):
        model_deck.enabled_bits((-2, 11, -3))
    with pytest.raises(model_deck.DeckError):
        model_deck.enabled_bits((-2, 0, -3, -11))


def test_post2_stream_lags_main_by_two_symbols():
    streams = model_deck.tap_bits(model_deck.pattern())
    for bit in model_deck.BITS:
        main, post, post2 = (streams[(bit, tap)] for tap in ("main", "post", "post2"))
        assert post2[2:] == main[:-2]
        assert post2[1:] == post[:-1]
        assert post2[2:] != post[2:]


def test_fit_deck_enables_and_post2_wiring(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    text, _ = model_deck.build(header, netlist, 2.5)
    final = next(line for line in text.splitlines() if line.startswith("Xfinal "))
    assert "post2msbe_p" in final and "post2lsbo_n" in final and "post2lsb_n" in final
    assert len(final.split()) == 1 + 32 + 2 + 16 + 4 + 4 + 1
    assert final.split()[51:55] == ["on_pre", "on_main", "on_post", "on_post2"]
    for tap in model_deck.TAPS:
        assert f"Ron_{tap} on_{tap} vcc 1000" in text
    for s, chosen in enumerate(model_deck.enabled_bits(model_deck.FIT_MAP)):
        for k in range(8):
            rail = "vcc" if k == chosen else "0"
            assert f"Ren{s}_{k} en{s}_{k} {rail} 1000" in text
    predriver = next(line for line in text.splitlines() if line.startswith("Xpdmsb15 "))
    words = predriver.split()
    assert words[1:9] == ["premsb_p", "premsb_n", "mainmsb_p", "mainmsb_n", "postmsb_p", "postmsb_n",
                          "post2msb_p", "post2msb_n"]
    assert words[9:17] == [f"en15_{k}" for k in range(8)]


def test_every_final_mux_runs_in_the_decks(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* empty\n")
    netlist.write_text("* empty\n")
    for counts in ((-1, 11, -4, 0), (0, 16, 0, 0)):
        text, _ = model_deck.build(header, netlist, 2.5, counts=counts)
        for tap in model_deck.TAPS:
            assert f"Ron_{tap} on_{tap} vcc 1000" in text
