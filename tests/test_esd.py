# =============================================================================
# test_esd.py  zap and trigger figures of the ESD bench
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import esd  # noqa: E402

DEVICES = [("drv_n", "mp1", "em1"), ("drv_p", "mn1", "em1")]
PAIRS = [(c, b) for c, b, _ in DEVICES]
STOP = 60e-9


def zap_file(path, pad_peak=3.0, vcb_peak=2.3, clamp_peak=1.2, rows=61):
    """An HBM-like record written as wrdata writes it: peaks at 5 ns, then decay."""
    time = np.linspace(0.0, STOP, rows)
    shape = np.exp(-np.abs(time - 5e-9) / 20e-9)
    columns = {
        "v(drv_n)": 1.0 + (vcb_peak - 0.5) * shape,
        "v(drv_p)": 0.8 * shape,
        "v(mp1)": 1.0 - 0.5 * shape,
        "v(mn1)": 0.4 + 0.9 * shape,
        "v(em1)": 0.2 + 0.1 * shape,
        "v(pad_p)": pad_peak * shape,
        "clamp": clamp_peak * shape,
    }
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


# -----------------------------------------------------------------------------
# Zap record
# -----------------------------------------------------------------------------

def test_zap_known_answer(tmp_path):
    figures = esd.zap_figures(zap_file(tmp_path / "zap.txt"), "pad_p", DEVICES, STOP)
    # drv_n - mp1 peaks at 1.0 + 1.8 - 1.0 + 0.5 = 2.3 V
    assert figures["vcb"] == pytest.approx(2.3, abs=1e-6)
    assert figures["pad_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["clamp_a"] == pytest.approx(1.2, abs=1e-6)
    # em1 - mp1 peaks at 0.2 + 0.1 - 1.0 + 0.5 = -0.2 V, drv_n - em1 at 1.0 + 1.8 - 0.3 = 2.5 V
    assert figures["veb"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["vce"] == pytest.approx(2.5, abs=1e-6)


def test_zap_negative_polarity_keeps_sign(tmp_path):
    figures = esd.zap_figures(zap_file(tmp_path / "zap.txt", pad_peak=-7.5, clamp_peak=-0.4),
                              "pad_p", DEVICES, STOP)
    assert figures["pad_v"] == pytest.approx(-7.5, abs=1e-6)
    assert figures["clamp_a"] == pytest.approx(-0.4, abs=1e-6)


def test_reverse_vcb_is_collector_less_base():
    data = {"v(drv_n)": np.array([0.0, 3.0]), "v(mp1)": np.array([0.0, 1.0]),
            "v(drv_p)": np.array([0.0, 0.5]), "v(mn1)": np.array([0.0, 2.5])}
    # a forward-biased pair (base 2 V over its collector) must not count
    assert esd.peak_difference(data, PAIRS) == pytest.approx(2.0)
    assert esd.peak_difference(data, PAIRS[::-1]) == pytest.approx(2.0)


def test_peak_magnitude_both_orders():
    assert esd.peak_magnitude([1.0, -4.0, 3.0]) == -4.0
    assert esd.peak_magnitude([3.0, -4.0, 1.0]) == -4.0
    assert esd.peak_magnitude([-1.0, 5.0, -3.0]) == 5.0


def test_worst_zap_both_orders():
    zaps = [{"vcb": 2.1, "pad_v": -8.0}, {"vcb": 3.4, "pad_v": 4.0}]
    for order in (zaps, zaps[::-1]):
        assert esd.worst(order, "vcb")["vcb"] == 3.4
        assert esd.worst(order, "pad_v")["pad_v"] == -8.0


def test_time_constant_known_answer():
    # 0.2 V behind a 0.2625 V/us ramp is 0.762 us
    assert esd.time_constant(0.2, 0.2625e6) == pytest.approx(0.7619e-6, rel=1e-3)


# -----------------------------------------------------------------------------
# Refused input
# -----------------------------------------------------------------------------

def test_garbled_zap_record_fails():
    with pytest.raises(esd.BenchError):
        esd.zap_figures(os.path.join(CASES, "esd_zap_garbled.txt"), "pad_p", [("drv_n", "mp1", "mp1")], 55e-9)


def test_missing_zap_record_fails(tmp_path):
    with pytest.raises(esd.BenchError):
        esd.zap_figures(tmp_path / "absent.txt", "pad_p", DEVICES, STOP)


def test_short_zap_record_fails(tmp_path):
    with pytest.raises(esd.BenchError):
        esd.zap_figures(zap_file(tmp_path / "zap.txt", rows=31), "pad_p", DEVICES, 2 * STOP)


def test_zap_record_without_base_fails(tmp_path):
    with pytest.raises(esd.BenchError):
        esd.zap_figures(zap_file(tmp_path / "zap.txt"), "pad_p", DEVICES + [("drv_p", "ln1", "em1")], STOP)


@pytest.mark.parametrize("lag, slope", [(0.0, 1e5), (-0.1, 1e5), (0.2, 0.0)])
def test_time_constant_refuses_no_lag(lag, slope):
    with pytest.raises(esd.BenchError):
        esd.time_constant(lag, slope)


def test_empty_inputs_fail():
    with pytest.raises(esd.BenchError):
        esd.peak_magnitude([])
    with pytest.raises(esd.BenchError):
        esd.worst([], "vcb")
    with pytest.raises(esd.BenchError):
        esd.peak_difference({}, [])
