# =============================================================================
# test_rlm.py  RLM arithmetic, eye centre and harness output
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import rlm  # noqa: E402

UI = rlm.UI
START = rlm.START


def waveform(levels, symbols, delay, step=1e-12):
    """Ideal pad voltage holding each symbol's level for one UI after a delay."""
    time = np.arange(0, START + (len(symbols) + 3) * UI, step)
    index = np.clip(((time - START - delay) // UI).astype(int), 0, len(symbols) - 1)
    return time, np.asarray(levels)[np.asarray(symbols)[index]]


# -----------------------------------------------------------------------------
# RLM arithmetic
# -----------------------------------------------------------------------------

def test_equal_spacing_is_one():
    assert rlm.rlm([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0, abs=1e-12)


def test_known_answers_through_each_side():
    # ES1 = 0.4 gives 2 - 1.2, ES2 = 0.4 the same through the other level
    assert rlm.rlm([-0.3, -0.12, 0.1, 0.3]) == pytest.approx(0.8, abs=1e-9)
    assert rlm.rlm([-0.3, -0.1, 0.12, 0.3]) == pytest.approx(0.8, abs=1e-9)


def test_compressed_inner_levels():
    # inner levels at a sixth of the outer ones, ES 1/6, RLM 0.5
    assert rlm.rlm([-3.0, -0.5, 0.5, 3.0]) == pytest.approx(0.5, abs=1e-12)


def test_offset_and_sign_do_not_matter():
    levels = np.array([-0.3, -0.12, 0.1, 0.3])
    assert rlm.rlm(levels + 2.4) == pytest.approx(0.8, abs=1e-9)
    assert rlm.rlm(-levels) == pytest.approx(0.8, abs=1e-9)


def test_swapped_level_is_caught():
    assert rlm.rlm([-0.3, 0.1, -0.1, 0.3]) < 0
    assert rlm.rlm([-0.1, -0.3, 0.1, 0.3]) < 0.5


@pytest.mark.parametrize("levels", [[-0.3, -0.1, 0.1], [-0.3, -0.1, np.nan, 0.3],
                                    [0.2, 0.1, -0.1, 0.2], []])
def test_garbled_levels_fail(levels):
    with pytest.raises(rlm.BenchError):
        rlm.rlm(levels)


# -----------------------------------------------------------------------------
# Eye centre
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.0, 20e-12, 70e-12])
def test_level_means_known_answer(delay):
    levels = [-0.5, -0.16, 0.17, 0.51]
    time, volts = waveform(levels, rlm.SYMBOLS, delay)
    means, _, opening = rlm.level_means(time, volts, rlm.SYMBOLS, UI, START, rlm.MEASURED_FROM)
    assert means == pytest.approx(levels, abs=1e-9)
    assert opening == pytest.approx(0.33, abs=1e-9)


def test_level_means_follow_the_symbol_not_the_sign():
    levels = [0.51, 0.17, -0.16, -0.5]
    time, volts = waveform(levels, rlm.SYMBOLS, 10e-12)
    means, _, _ = rlm.level_means(time, volts, rlm.SYMBOLS, UI, START, rlm.MEASURED_FROM)
    assert means == pytest.approx(levels, abs=1e-9)


def test_level_means_missing_level_fails():
    symbols = [index if index != 2 else 1 for index in rlm.SYMBOLS]
    time, volts = waveform([-0.5, -0.16, 0.17, 0.51], symbols, 0.0)
    with pytest.raises(rlm.BenchError):
        rlm.level_means(time, volts, symbols, UI, START, rlm.MEASURED_FROM)


def test_level_means_short_record_fails():
    time, volts = waveform([-0.5, -0.16, 0.17, 0.51], rlm.SYMBOLS, 0.0)
    keep = time < START + 10 * UI
    with pytest.raises(rlm.BenchError):
        rlm.level_means(time[keep], volts[keep], rlm.SYMBOLS, UI, START, rlm.MEASURED_FROM)


def test_level_means_closed_eye_fails():
    time = np.arange(0, START + (len(rlm.SYMBOLS) + 3) * UI, 1e-12)
    volts = 0.01 * np.sin(2 * np.pi * time / (3.7 * UI))
    with pytest.raises(rlm.BenchError):
        rlm.level_means(time, volts, rlm.SYMBOLS, UI, START, rlm.MEASURED_FROM)


# -----------------------------------------------------------------------------
# Worst device and record files
# -----------------------------------------------------------------------------

def test_npn_worst_in_both_orders():
    first = {"xs1.xq1": (0.30, 0.52, 1.10), "xs2.xq2": (0.35, 0.61, 0.90)}
    second = {"xs1.xq1": (0.20, 0.45, 1.20), "xs2.xq2": (0.10, 0.70, 0.80)}
    for runs in ([first, second], [second, first]):
        vbc, vce_low, vce_high = rlm.npn_worst(runs)
        assert vbc == (pytest.approx(0.35), "xs2.xq2")
        assert vce_low == (pytest.approx(0.45), "xs1.xq1")
        assert vce_high == (pytest.approx(1.20), "xs1.xq1")


def test_npn_worst_empty_fails():
    with pytest.raises(rlm.BenchError):
        rlm.npn_worst([{}])


def test_signal_devices():
    assert rlm.carries_signal("xs16.xq4")
    assert rlm.carries_signal("xpl3.xq5")
    assert rlm.carries_signal("xrep.xq1")
    assert not rlm.carries_signal("xpm1.xq4")
    assert not rlm.carries_signal("xpl3.xq11")


def test_read_wave(tmp_path):
    path = tmp_path / "pad.txt"
    path.write_text("".join(f" {k * 1e-12:.6e}  {0.1 * k:.6e}\n" for k in range(200)))
    time, volts = rlm.read_wave(str(path))
    assert time[10] == pytest.approx(10e-12) and volts[10] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", " 1e-12 0.1 0.2\n" * 200, " 1e-12 x\n" * 200,
                                  " 1e-12 0.1\n" * 20])
def test_read_wave_garbled_fails(tmp_path, text):
    path = tmp_path / "pad.txt"
    path.write_text(text)
    with pytest.raises(rlm.BenchError):
        rlm.read_wave(str(path))


def test_read_wave_missing_fails(tmp_path):
    with pytest.raises(rlm.BenchError):
        rlm.read_wave(str(tmp_path / "absent.txt"))


def test_device_stress_known_answer():
    import npn_stress
    devices = [npn_stress.Npn("xs1.xq1", "c", "b", "e"), npn_stress.Npn("xs1.xq2", "c2", "b", "0")]
    volts = {"0": np.zeros(1), "c": np.array([2.0, 1.8, 1.9]), "b": np.array([2.1, 2.1, 2.1]),
             "e": np.array([1.2, 1.2, 1.3]), "c2": np.array([2.3, 2.3, 2.3])}
    values = rlm.device_stress(devices, volts)
    assert values["xs1.xq1"] == pytest.approx((0.3, 0.6, 0.8))
    assert values["xs1.xq2"] == pytest.approx((-0.2, 2.3, 2.3))
    with pytest.raises(rlm.BenchError):
        rlm.device_stress(devices, {key: value for key, value in volts.items() if key != "e"})


# -----------------------------------------------------------------------------
# Stress groups
# -----------------------------------------------------------------------------

STRESS_RUN = {"xpm1.xq1": (0.43, 0.07, 0.9), "xpm1.xq5": (0.35, 0.46, 1.1),
              "xpl2.xq6": (0.31, 0.52, 1.2), "xs1.xq1": (0.36, 0.47, 1.0),
              "xs2.xq4": (0.30, 0.44, 1.3), "xrep.xq1": (0.50, 0.20, 1.5)}


@pytest.mark.parametrize("order", [1, -1])
def test_predriver_group_counts_its_own_devices(order):
    runs = [dict(list(STRESS_RUN.items())[::order])]
    vbc, vce_low, vce_high = rlm.group_worst(runs, *rlm.STRESS_GROUPS["predriver"])
    assert vbc == (0.43, "xpm1.xq1")
    assert vce_low == (0.46, "xpm1.xq5")
    assert vce_high == (1.2, "xpl2.xq6")


@pytest.mark.parametrize("order", [1, -1])
def test_driver_group_leaves_out_the_replica(order):
    runs = [dict(STRESS_RUN), {"xs1.xq1": (0.38, 0.41, 0.9)}][::order]
    vbc, vce_low, vce_high = rlm.group_worst(runs, *rlm.STRESS_GROUPS["driver"])
    assert vbc == (0.38, "xs1.xq1")
    assert vce_low == (0.41, "xs1.xq1")
    assert vce_high == (1.3, "xs2.xq4")


def test_empty_group_fails():
    with pytest.raises(rlm.BenchError):
        rlm.group_worst([{"xrep.xq1": (0.5, 0.2, 1.5)}], *rlm.STRESS_GROUPS["driver"])
