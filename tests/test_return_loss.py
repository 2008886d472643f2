# =============================================================================
# test_return_loss.py  port, driver node and coil figures
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import return_loss  # noqa: E402

SWEEP = np.linspace(0.1e9, 8e9, 80)


def coil_network(l_series, r_series, c_a, c_b, freq=SWEEP):
    """Y11 and Y21 of a series R-L with shunt capacitors at both ends."""
    omega = 2 * np.pi * freq
    z = r_series + 1j * omega * l_series
    return 1 / z + 1j * omega * c_a, -1 / z


# -----------------------------------------------------------------------------
# Coil
# -----------------------------------------------------------------------------

def test_coil_known_answer():
    y11, y21 = coil_network(0.5e-9, 2.5, 8e-15, 12e-15)
    l_coil, r_coil, q_coil = return_loss.coil_figures(SWEEP, y11, y21)
    assert l_coil == pytest.approx(0.5e-9, rel=1e-6)
    assert r_coil == pytest.approx(2.5, rel=1e-6)
    assert q_coil == pytest.approx(2 * math.pi * 8e9 * 0.5e-9 / 2.5, rel=1e-6)


def test_coil_unequal_values_in_both_orders():
    y11, y21 = coil_network(0.3e-9, 4.0, 20e-15, 5e-15)
    forward = return_loss.coil_figures(SWEEP, y11, y21)
    backward = return_loss.coil_figures(SWEEP[::-1], y11[::-1], y21[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward[0] == pytest.approx(0.3e-9, rel=1e-6)
    assert forward[2] == pytest.approx(2 * math.pi * 8e9 * 0.3e-9 / 4.0, rel=1e-6)


def test_coil_swapped_ports_fail():
    y11, y21 = coil_network(0.5e-9, 2.5, 8e-15, 12e-15)
    with pytest.raises(return_loss.BenchError):
        return_loss.coil_figures(SWEEP, y21, y11)


@pytest.mark.parametrize("case", ["nan", "short", "no 8 GHz", "zero"])
def test_coil_garbled_input_fails(case):
    y11, y21 = coil_network(0.5e-9, 2.5, 8e-15, 12e-15)
    freq = SWEEP.copy()
    if case == "nan":
        y21[5] = np.nan
    elif case == "short":
        y21 = y21[:-1]
    elif case == "no 8 GHz":
        freq = freq * 0.99
    else:
        y21[-1] = 0
    with pytest.raises(return_loss.BenchError):
        return_loss.coil_figures(freq, y11, y21)


# -----------------------------------------------------------------------------
# Driver node and port
# -----------------------------------------------------------------------------

def test_node_known_answer():
    freq = np.logspace(7, np.log10(8e9), 40)
    y_side = 1 / 60.0 + 2j * np.pi * freq * 256e-15
    v_diff = np.full(freq.size, 0.2 - 0.05j)
    r_side, c_side = return_loss.node_figures(freq, v_diff, y_side * v_diff)
    assert r_side == pytest.approx(60.0, rel=1e-6)
    assert c_side == pytest.approx(256e-15, rel=1e-6)


def test_node_refuses_a_missing_current():
    freq = np.logspace(7, np.log10(8e9), 40)
    with pytest.raises(return_loss.BenchError):
        return_loss.node_figures(freq, np.ones(freq.size), np.ones(freq.size - 1))


def test_pad_with_the_coil_matches_a_hand_value():
    # 40 ohm and 220 fF behind 0.5 nH and 2.5 ohm, 150 fF at the pad
    freq = np.array([10e6, 8e9])
    omega = 2 * np.pi * freq
    z_node = 1 / (1 / 40.0 + 1j * omega * 220e-15)
    z_side = 1 / (1j * omega * 150e-15 + 1 / (z_node + 2.5 + 1j * omega * 0.5e-9))
    v_diff = 1 / (1 / (2 * z_side) + 1 / return_loss.PORT_OHM)
    rl, _, _ = return_loss.port_figures(freq, v_diff)
    gamma = (z_side - 50) / (z_side + 50)
    assert rl == pytest.approx(np.min(-20 * np.log10(np.abs(gamma))), abs=1e-9)


def test_bench_self_test_passes():
    return_loss.self_test()
