# =============================================================================
# test_supply.py  package network and eye-width loss of the supply bench
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pam4    # noqa: E402
import supply  # noqa: E402

UI = supply.UI


def far_file(path, symbols, latency=5, edge=20e-12, step=1e-12):
    """Ideal PAM4 far end with linear edges, written as wrdata writes it."""
    levels = 0.1 * np.array(pam4.levels(symbols), float)
    start = supply.model_deck.PATTERN_START + latency * UI
    times, volts = [0.0], [levels[0]]
    for n in range(1, len(levels)):
        times += [start + n * UI - edge / 2, start + n * UI + edge / 2]
        volts += [levels[n - 1], levels[n]]
    stop = supply.stop_time(len(symbols))
    times.append(stop)
    volts.append(levels[-1])
    grid = np.arange(0.0, stop + step / 2, step)
    wave = np.interp(grid, times, volts)
    Path(path).write_text("time far\n" + "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(grid, wave)) + "\n")
    return stop


def result(width, errors=0):
    return {"eye_width_min_ui": width, "symbol_errors": errors}


# -----------------------------------------------------------------------------
# Eye-width loss
# -----------------------------------------------------------------------------

def test_loss_is_ideal_less_package():
    assert supply.width_loss(result(0.46), result(0.43)) == pytest.approx(0.03)
    assert supply.width_loss(result(0.43), result(0.46)) == pytest.approx(-0.03)


def test_loss_refuses_symbol_errors():
    with pytest.raises(supply.BenchError):
        supply.width_loss(result(0.46), result(0.40, errors=2))
    with pytest.raises(supply.BenchError):
        supply.width_loss(result(0.46, errors=1), result(0.40))


def test_eye_of_an_ideal_record(tmp_path):
    symbols = pam4.symbols(supply.SYMBOLS)
    stop = far_file(tmp_path / "far.txt", symbols)
    figures = supply.eye(tmp_path / "far.txt", symbols, stop)
    assert figures["symbol_errors"] == 0
    assert figures["symbols_compared"] == 127
    assert figures["eye_height_min_mv"] == pytest.approx(200, rel=0.02)
    # linear 20 ps edges close each eye over 2/3 of the edge on either side
    assert figures["eye_width_min_ui"] == pytest.approx(1 - 20e-12 / UI * 2 / 3, abs=0.03)


def test_slower_edges_give_a_narrower_eye(tmp_path):
    symbols = pam4.symbols(supply.SYMBOLS)
    stop = far_file(tmp_path / "fast.txt", symbols, edge=10e-12)
    far_file(tmp_path / "slow.txt", symbols, edge=40e-12)
    fast = supply.eye(tmp_path / "fast.txt", symbols, stop)
    slow = supply.eye(tmp_path / "slow.txt", symbols, stop)
    assert supply.width_loss(fast, slow) == pytest.approx(30e-12 / UI * 2 / 3, abs=0.03)


def test_missing_or_short_record_fails(tmp_path):
    symbols = pam4.symbols(supply.SYMBOLS)
    with pytest.raises(supply.BenchError):
        supply.eye(tmp_path / "far.txt", symbols, supply.stop_time())
    stop = far_file(tmp_path / "far.txt", symbols)
    with pytest.raises(supply.BenchError):
        supply.eye(tmp_path / "far.txt", symbols, 2 * stop)


def test_garbled_record_fails():
    with pytest.raises(supply.BenchError):
        supply.eye(Path(CASES) / "record_garbled.txt", pam4.symbols(supply.SYMBOLS), 1e-12)


# -----------------------------------------------------------------------------
# Package network
# -----------------------------------------------------------------------------

def test_package_is_the_specification_network():
    network = supply.package()
    assert (network.supply_ohm, network.supply_henry) == (0.8, 0.8e-9)
    assert (network.ground_ohm, network.ground_henry) == (0.2, 0.2e-9)
    assert [line.split()[0] for line in network.decap] == ["Xdecap_vcc", "Xdamp_vcc"]


def test_decap_lines_refuses_a_top_without_them():
    with pytest.raises(supply.BenchError):
        supply.decap_lines("Xdecap_vdd vdd decap_vdd cap_cmim w=30u l=30u m=50\n")


def test_package_deck_keeps_the_far_end_on_the_board():
    text, pad = supply.model_deck.build(Path(CASES) / "npn_stress_cells.sp", ROOT / "cells" / "out_coil.sp",
                                        2.375, counts=(-1, 10, -4, -1), package=supply.package())
    lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.split()}
    assert lines["Rterm_p"][1] == "vcc_board"
    assert lines["Xslice0"][-2:] == ["vss", "driver_slice"]
    assert lines["Lpkg_vss"] == ["vss_pkg", "0", "2e-10"]
