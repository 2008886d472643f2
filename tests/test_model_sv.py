# =============================================================================
# test_model_sv.py  SystemVerilog lane model in Icarus
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import model_sim

ROOT = Path(__file__).resolve().parent.parent

# fast stages and a single-tap network and channel give plain levels
PARAMETERS = {"final_mux_delay_steps": 2, "final_mux_swing": 0.6, "final_mux_pole_step": 0.9,
              "predriver_amplitude": 0.2, "predriver_knee": 0.02, "predriver_pole_step": 0.9,
              "msb_current": 1.0e-3, "lsb_current": 0.5e-3, "slice_knee": 0.01,
              "slice_pole_step": 0.9, "compression": 0.0, "vtt": 2.5}
NETWORK_OHM = 40.0
CHANNEL_GAIN = 0.5
STEPS = 8


@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on the PATH")


def run_model(tmp_path, symbols, maps, parameters=PARAMETERS, settle=12, tail=4):
    binary = tmp_path / "lane.vvp"
    sources = [str(model_sim.MODEL_DIR / name) for name in model_sim.SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + sources, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    model_sim.write_parameters(tmp_path / "parameters.txt", parameters)
    model_sim.write_response(tmp_path / "network.txt", 0, [NETWORK_OHM])
    model_sim.write_response(tmp_path / "channel.txt", 3, [CHANNEL_GAIN])
    (tmp_path / "symbols.txt").write_text("".join(f"{m} {l}\n" for m, l in symbols))
    model_sim.write_maps(tmp_path / "maps.txt", maps)
    result = subprocess.run(["vvp", "-n", str(binary), f"+parameters={tmp_path / 'parameters.txt'}",
                             f"+output_network={tmp_path / 'network.txt'}", f"+channel={tmp_path / 'channel.txt'}",
                             f"+symbols={tmp_path / 'symbols.txt'}", f"+maps={tmp_path / 'maps.txt'}",
                             f"+steps={STEPS}", f"+settle={settle}", f"+tail={tail}",
                             f"+record={tmp_path / 'record.txt'}"], capture_output=True, text=True)
    return result, tmp_path / "record.txt"


def settled_level(tmp_path, msb, lsb, counts):
    result, record = run_model(tmp_path, [(msb, lsb)] * 4, [counts])
    assert result.returncode == 0, result.stdout + result.stderr
    records = model_sim.read_records(record, [counts], (4 + 4) * STEPS)
    return records[counts][-1]


def test_levels_from_the_tail_currents(icarus, tmp_path):
    # every slice on main: 16 slices move half their tails into the node
    full = 16 * 0.5 * (1.0e-3 + 0.5e-3) * NETWORK_OHM * CHANNEL_GAIN
    inner = 16 * 0.5 * (1.0e-3 - 0.5e-3) * NETWORK_OHM * CHANNEL_GAIN
    assert settled_level(tmp_path, 1, 1, (0, 16, 0, 0)) == pytest.approx(full, rel=1e-3)
    assert settled_level(tmp_path, 1, 0, (0, 16, 0, 0)) == pytest.approx(inner, rel=1e-3)
    assert settled_level(tmp_path, 0, 1, (0, 16, 0, 0)) == pytest.approx(-inner, rel=1e-3)
    assert settled_level(tmp_path, 0, 0, (0, 16, 0, 0)) == pytest.approx(-full, rel=1e-3)


def test_minus_taps_subtract(icarus, tmp_path):
    # a steady symbol on every tap: 12 main minus 4 post leaves 8 sixteenths
    full = 16 * 0.5 * (1.0e-3 + 0.5e-3) * NETWORK_OHM * CHANNEL_GAIN
    assert settled_level(tmp_path, 1, 1, (0, 12, -4, 0)) == pytest.approx(full * 8 / 16, rel=1e-3)
    assert settled_level(tmp_path, 1, 1, (-2, 12, 2, 0)) == pytest.approx(full * 12 / 16, rel=1e-3)
    assert settled_level(tmp_path, 1, 1, (0, 11, -2, -3)) == pytest.approx(full * 6 / 16, rel=1e-3)
    assert settled_level(tmp_path, 1, 1, (1, 10, 0, 5)) == pytest.approx(full, rel=1e-3)


def test_compression_lowers_the_outer_level(icarus, tmp_path):
    parameters = dict(PARAMETERS, compression=0.1)
    result, record = run_model(tmp_path, [(1, 1)] * 4, [(0, 16, 0, 0)], parameters)
    assert result.returncode == 0
    level = model_sim.read_records(record, [(0, 16, 0, 0)], 8 * STEPS)[(0, 16, 0, 0)][-1]
    full = 16 * 0.5 * (1.0e-3 + 0.5e-3) * NETWORK_OHM * CHANNEL_GAIN
    assert level == pytest.approx(0.9 * full, rel=1e-3)


def test_pre_tap_leads_post_taps(icarus, tmp_path):
    # one raised symbol: the pre tap answers it one UI before main, post one
    # after and post2 two after
    symbols = [(0, 0)] * 8 + [(1, 1)] + [(0, 0)] * 8
    maps = [(4, 12, 0, 0), (0, 12, 4, 0), (0, 12, 0, 4)]
    result, record = run_model(tmp_path, symbols, maps, tail=12)
    assert result.returncode == 0
    records = model_sim.read_records(record, maps, (len(symbols) + 12) * STEPS)
    first = np.flatnonzero(records[(4, 12, 0, 0)] > records[(4, 12, 0, 0)][0] + 1e-3)[0]
    middles = first + STEPS // 2 + STEPS * np.arange(-1, 5)
    raised = {counts: (volts[middles] > volts[0] + 1e-3).tolist() for counts, volts in records.items()}
    assert raised[(4, 12, 0, 0)] == [False, True, True, False, False, False]
    assert raised[(0, 12, 4, 0)] == [False, False, True, True, False, False]
    assert raised[(0, 12, 0, 4)] == [False, False, True, False, True, False]


def test_minus_post2_dips_two_ui_after_main(icarus, tmp_path):
    symbols = [(0, 0)] * 8 + [(1, 1)] + [(0, 0)] * 8
    counts = (0, 12, 0, -4)
    result, record = run_model(tmp_path, symbols, [counts], tail=12)
    assert result.returncode == 0
    volts = model_sim.read_records(record, [counts], (len(symbols) + 12) * STEPS)[counts]
    full = 16 * 0.5 * (1.0e-3 + 0.5e-3) * NETWORK_OHM * CHANNEL_GAIN
    low = volts[0]
    first = np.flatnonzero(volts > low + 1e-3)[0]
    middles = first + STEPS // 2 + STEPS * np.arange(0, 3)
    # steady low is -(12 - 4)/16 of full; a lone high symbol lifts main by
    # 2 x 12/16 and pulls post2 down by 2 x 4/16 two UI later
    assert low == pytest.approx(-full * 8 / 16, rel=1e-3)
    assert volts[middles] == pytest.approx([full, low, low - 2 * full * 4 / 16], rel=1e-2)


def test_garbled_inputs_fail(icarus, tmp_path):
    broken = dict(PARAMETERS)
    del broken["compression"]
    with pytest.raises(model_sim.ModelError):
        model_sim.write_parameters(tmp_path / "parameters.txt", broken)
    with pytest.raises(model_sim.ModelError):
        model_sim.write_maps(tmp_path / "maps.txt", [(1, 14, 2, 0)])
    with pytest.raises(model_sim.ModelError):
        model_sim.write_maps(tmp_path / "maps.txt", [(1, 13, 2)])
    result, _ = run_model(tmp_path, [(1, 1), (2, 0)], [(0, 16, 0, 0)])
    assert result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower()


def test_record_reader_refuses_short_and_garbled(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("map 0 16 0 0\n1.0\n2.0\nend\n")
    assert model_sim.read_records(path, [(0, 16, 0, 0)], 2)[(0, 16, 0, 0)] == pytest.approx([1.0, 2.0])
    with pytest.raises(model_sim.ModelError):
        model_sim.read_records(path, [(0, 16, 0, 0)], 3)
    path.write_text("map 0 16 0 0\n1.0\nnan\nend\n")
    with pytest.raises(model_sim.ModelError):
        model_sim.read_records(path, [(0, 16, 0, 0)], 2)
    path.write_text("map 0 16 0 0\n1.0\n2.0\n")
    with pytest.raises(model_sim.ModelError):
        model_sim.read_records(path, [(0, 16, 0, 0)], 2)
    with pytest.raises(model_sim.ModelError):
        model_sim.read_records(tmp_path / "missing.txt", [(0, 16, 0, 0)], 2)
