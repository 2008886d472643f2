# =============================================================================
# test_ibis.py  IBIS file read back and the generator's helpers
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ibis"))

import make_ibis  # noqa: E402

pyibisami = pytest.importorskip("pyibisami", reason="pyibis-ami is in requirements.txt")
from pyibisami.ibis.file import IBISModel  # noqa: E402

COMMITTED = ROOT / "ibis" / "pamdrv13.ibs"

# Figures that make_ibis.py printed for the committed file
C_COMP_FF  = {"typical": 226.3, "slow": 262.6, "fast": 209.9, "cold": 231.7}
R_PIN_OHM  = 2.431
L_PIN_NH   = 0.5345
C_PIN_FF   = 154.6
LOW_LEVEL  = {"typical": 1.9840, "slow": 1.7969, "fast": 2.1769}

# The off pair of a slice keeps a few % of its tail on the 0.15 V predriver
# swing, most at 125 C, so the high level sits under the fixture's VCC.
HIGH_LEVEL = {"typical": 2.4968, "slow": 2.3595, "fast": 2.6246}


# -----------------------------------------------------------------------------
# Helpers of the generator
# -----------------------------------------------------------------------------

def test_sample_table_known_answer_any_order():
    x = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 10.0, 40.0])
    expect = [5.0, 25.0, 40.0]
    assert np.allclose(make_ibis.sample_table(x, y, [0.5, 1.5, 2.0]), expect)
    assert np.allclose(make_ibis.sample_table(x[::-1], y[::-1], [0.5, 1.5, 2.0]), expect)


@pytest.mark.parametrize("x, y, grid", [
    ([0.0, 1.0], [0.0, 1.0], [1.5]),
    ([0.0, 1.0], [0.0, np.nan], [0.5]),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([], [], [0.5]),
])
def test_sample_table_refuses_bad_sweeps(x, y, grid):
    with pytest.raises(make_ibis.IbisError):
        make_ibis.sample_table(x, y, grid)


@pytest.mark.parametrize("vcc", [2.5, 2.375, 2.625])
def test_sweeps_visit_every_table_point_once(vcc):
    down, up = make_ibis.sweep_points(vcc, make_ibis.LOW)
    assert np.all(np.diff(down) < 0) and np.all(np.diff(up) > 0) and down[0] == up[0]
    assert abs(down[0] - vcc) <= 0.025 + 1e-9
    assert np.allclose(np.sort(np.concatenate([down, up[1:]])), make_ibis.table_grid("pulldown"))
    down, up = make_ibis.sweep_points(vcc, make_ibis.HIGH)
    assert down[0] == up[0] == vcc
    assert np.allclose(np.sort(vcc - np.concatenate([down, up[1:]])), make_ibis.table_grid("pullup"))
    assert down[-1] >= make_ibis.DRIVER_LOW - 1e-9


def test_sweep_path_and_table():
    down, up = make_ibis.sweep_points(2.5, make_ibis.LOW)
    path = make_ibis.sweep_path(down, up)
    assert path[0] == up[0] and path[up.size - 1] == up[-1] and path[2 * up.size - 2] == up[0]
    assert path[-1] == down[-1] and path.size == 2 * up.size + down.size - 2

    # 3 mA/V on the first pass and 1 A more on the walk back, which the table must skip
    current = 3e-3 * path
    current[up.size:2 * up.size - 1] += 1.0
    rows = np.column_stack([np.arange(path.size), path, current])
    table = make_ibis.sample_table(*make_ibis.sweep_table(rows, down, up).T, make_ibis.table_grid("pulldown"))
    assert np.allclose(table, 3e-3 * make_ibis.table_grid("pulldown"))

    with pytest.raises(make_ibis.IbisError):
        make_ibis.sweep_table(rows[:-1], down, up)
    swapped = rows.copy()
    swapped[:, 1] = swapped[::-1, 1]
    with pytest.raises(make_ibis.IbisError):
        make_ibis.sweep_table(swapped, down, up)


def test_vectors_released_after_their_last_use():
    lines = ["let a = vecmax(v(x1.b) - v(c))",
             "let t = @q.x1.qnpn13g2[ic]",
             "let d = deriv(v(c)) + @n.m1.nsg13_hv_nmos[vsat] + v(x1.b)",
             "echo done"]
    assert make_ibis.release_vectors(lines) == [
        lines[0],
        lines[1], "unlet @q.x1.qnpn13g2[ic]",
        lines[2], "unlet x1.b c @n.m1.nsg13_hv_nmos[vsat]",
        lines[3]]


def test_capacitance_of_an_ac_run():
    freq = np.linspace(0.1e9, 8e9, 80)
    admittance = 1 / 40.0 + 2j * np.pi * freq * 250e-15
    r_side, c_side = make_ibis.capacitance(freq, admittance)
    assert r_side == pytest.approx(40.0, abs=0.01)
    assert c_side == pytest.approx(250e-15, abs=0.5e-15)
    _, c_back = make_ibis.capacitance(freq[::-1], admittance[::-1])
    assert c_back == pytest.approx(c_side, rel=1e-9)


def test_capacitance_refuses_garbled_response():
    freq = np.linspace(0.1e9, 8e9, 4)
    with pytest.raises(Exception):
        make_ibis.capacitance(freq, np.array([1, 1j, np.nan, 1]))


def test_edge_figures_of_both_edges():
    time = np.arange(0, 201) * 1e-12
    ramp = np.clip((time - 50e-12) / 100e-12, 0, 1)
    rising = 2.0 + 0.5 * ramp
    start, end, t2080 = make_ibis.edge_figures(time, rising)
    assert (start, end) == pytest.approx((2.0, 2.5))
    assert t2080 == pytest.approx(60e-12, abs=0.01e-12)
    start, end, t2080 = make_ibis.edge_figures(time, 2.5 - 0.5 * np.clip((time - 50e-12) / 50e-12, 0, 1))
    assert (start, end) == pytest.approx((2.5, 2.0))
    assert t2080 == pytest.approx(30e-12, abs=0.01e-12)
    with pytest.raises(make_ibis.IbisError):
        make_ibis.edge_figures(time, np.full(time.size, 2.5))

    # ripple at the start moves the table's end points but not given DC levels
    ripple = rising + 0.02 * (time < 50e-12)
    assert make_ibis.edge_figures(time, ripple)[2] != pytest.approx(60e-12, abs=1e-12)
    assert make_ibis.edge_figures(time, ripple, 2.0, 2.5)[2] == pytest.approx(60e-12, abs=0.01e-12)


def test_fixture_level_and_slope():
    vcc = 2.5
    volts = np.linspace(-1.0, 3.0, 401)
    pulldown = 0.021 + (volts - vcc) / 40.0
    low = make_ibis.fixture_level(volts, pulldown, vcc)
    assert low == pytest.approx(vcc - 0.021 / (1 / 40.0 + 1 / 50.0), abs=1e-6)
    assert make_ibis.slope_resistance(volts, pulldown, low) == pytest.approx(40.0, rel=1e-6)
    with pytest.raises(make_ibis.IbisError):
        make_ibis.fixture_level(volts, np.full(volts.size, 1.0), vcc)


def test_number_format_is_stable():
    assert make_ibis.number(-0.0) == "0.0000e+00"
    assert make_ibis.number(0.0212346) == "2.1235e-02"
    assert make_ibis.number(-1.5e-12, 3) == "-1.500e-12"


def test_limits_refuse_a_long_table():
    rows = [f"  {0.01 * k:.3f}  1.0e-03" for k in range(make_ibis.MAX_IV_POINTS + 1)]
    with pytest.raises(make_ibis.IbisError):
        make_ibis.check_limits("\n".join(["[Pulldown]"] + rows))
    make_ibis.check_limits("\n".join(["[Pulldown]"] + rows[:make_ibis.MAX_IV_POINTS]))


def test_read_columns_refuses_garbled_output(tmp_path):
    path = tmp_path / "iv.txt"
    path.write_text(" 1.0 2.0\n 2.0 x\n")
    with pytest.raises(make_ibis.IbisError):
        make_ibis.read_columns(path, 2, 2)
    with pytest.raises(make_ibis.IbisError):
        make_ibis.read_columns(tmp_path / "absent.txt", 2, 2)


# -----------------------------------------------------------------------------
# Committed file read back
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def committed():
    return IBISModel(str(COMMITTED))


def test_far_end_coupling_is_stated():
    notes = COMMITTED.read_text().split("[Notes]", 1)[1].split("[Disclaimer]", 1)[0]
    text = " ".join(notes.split())
    assert "far end is DC-coupled, 50 ohm a side to the slice's own VCC" in text
    assert "AC-coupled" in text


def test_models_and_selector(committed):
    assert set(committed.model_dict["models"]) == {"pamdrv13_tx", "pamdrv13_tx_cold"}
    selector = committed.model_dict["model_selectors"]["pamdrv13_tx_select"]
    assert [name for name, _ in selector] == ["pamdrv13_tx", "pamdrv13_tx_cold"]
    for model in committed.model_dict["models"].values():
        assert model.mtype == "Output"
        assert (model.dll_file, model.ami_file) == ("pamdrv13_tx.so", "pamdrv13_tx.ami")


def test_columns_and_table_sizes(committed):
    main = committed.model_dict["models"]["pamdrv13_tx"]
    cold = committed.model_dict["models"]["pamdrv13_tx_cold"]
    assert main.vrange == pytest.approx([2.5, 2.375, 2.625])
    assert main.trange == pytest.approx([25, 125, -40])
    assert cold.vrange == pytest.approx([2.375])
    assert cold.trange == pytest.approx([-40])
    sizes = {"pulldown": 82, "pullup": 79, "gnd_clamp": 86, "power_clamp": 86}
    for key, size in sizes.items():
        for model in (main, cold):
            assert model.iv_data.curves[key].v.size == size
    curve = main.iv_data.curves["pulldown"]
    assert not np.allclose(curve.i_typ, curve.i_min)
    assert not np.allclose(curve.i_typ, curve.i_max)
    curve = cold.iv_data.curves["pulldown"]
    assert np.array_equal(curve.i_typ, curve.i_min)


def current_at(curve, volts, corner="typ"):
    return float(np.interp(volts, curve.v, curve.current(corner)))


def test_current_signs(committed):
    main = committed.model_dict["models"]["pamdrv13_tx"]
    pulldown, pullup = main.iv_data.curves["pulldown"], main.iv_data.curves["pullup"]
    for corner, vcc in (("typ", 2.5), ("min", 2.375), ("max", 2.625)):
        # the low state sinks the slices' current with the pin at VCC
        assert 0.015 < current_at(pulldown, vcc, corner) < 0.035
        # the high state sources current through the back-termination, pin at 0 V
        assert current_at(pullup, vcc, corner) < -0.03
        assert abs(current_at(pullup, 0.0, corner)) < 1e-3
    gnd, power = main.iv_data.curves["gnd_clamp"], main.iv_data.curves["power_clamp"]
    assert current_at(gnd, -1.5) < -0.01 and abs(current_at(gnd, 1.0)) < 1e-6
    assert current_at(power, -1.5) > 0.01 and abs(current_at(power, 1.0)) < 1e-6


def test_low_level_from_the_tables(committed):
    main = committed.model_dict["models"]["pamdrv13_tx"]
    volts = main.iv_data.curves["pulldown"].v
    for corner, column, vcc in (("typical", "typ", 2.5), ("slow", "min", 2.375), ("fast", "max", 2.625)):
        amps = main.iv_data.curves["pulldown"].current(column)
        low = make_ibis.fixture_level(volts, amps, vcc)
        assert low == pytest.approx(LOW_LEVEL[corner], abs=0.01)


def test_c_comp_and_pins(committed):
    main = committed.model_dict["models"]["pamdrv13_tx"]
    cold = committed.model_dict["models"]["pamdrv13_tx_cold"]
    # typ, then the smaller and the larger value
    expect = [C_COMP_FF["typical"] * 1e-15] + sorted(C_COMP_FF[name] * 1e-15 for name in ("slow", "fast"))
    assert main.ccomp == pytest.approx(expect, rel=2e-3, abs=0)
    assert cold.ccomp[0] == pytest.approx(C_COMP_FF["cold"] * 1e-15, rel=2e-3, abs=0)
    pins = committed.model_dict["components"]["pamdrv13"].pins
    assert set(pins) == {"pad_p(pad_p)", "pad_n(pad_n)"}
    for model, values in pins.values():
        assert model == "pamdrv13_tx_select"
        assert values["R_pin"] == pytest.approx(R_PIN_OHM, rel=1e-3)
        assert values["L_pin"] == pytest.approx(L_PIN_NH * 1e-9, rel=1e-3, abs=0)
        assert values["C_pin"] == pytest.approx(C_PIN_FF * 1e-15, rel=1e-3, abs=0)


def waveform_rows(text, keyword, model):
    """Numeric rows of one waveform table of one model, read here because
    pyibis-ami skips the waveform keywords."""
    block = text.split(f"[Model] {model}\n", 1)[1]
    block = block.split(f"[{keyword}]\n", 1)[1].split("\n[", 1)[0]
    rows = [line.split() for line in block.splitlines()
            if line.strip() and not line.startswith("|") and "=" not in line]
    return np.array(rows, dtype=float)


def test_waveform_levels_and_direction():
    text = COMMITTED.read_text()
    for keyword, first, last in (("Rising Waveform", "low", "high"), ("Falling Waveform", "high", "low")):
        rows = waveform_rows(text, keyword, "pamdrv13_tx")
        assert rows.shape == (501, 4)
        for column, (corner, vcc) in enumerate((("typical", 2.5), ("slow", 2.375), ("fast", 2.625)), start=1):
            levels = {"low": LOW_LEVEL[corner], "high": HIGH_LEVEL[corner]}
            # the low level carries the final stage's clock ripple, the high level does not
            assert rows[0, column] == pytest.approx(levels[first], abs=0.04 if first == "low" else 0.01)
            assert rows[-1, column] == pytest.approx(levels[last], abs=0.04 if last == "low" else 0.01)
    rows = waveform_rows(text, "Rising Waveform", "pamdrv13_tx_cold")
    assert rows.shape == (501, 2)


def test_waveform_tables_within_limits():
    text = COMMITTED.read_text()
    make_ibis.check_limits(text)
    assert text.count("[Rising Waveform]") == 2 and text.count("[Falling Waveform]") == 2
    assert "Generated by ibis/make_ibis.py" in text


def test_garbled_and_truncated_files_fail(tmp_path):
    text = COMMITTED.read_text()
    truncated = tmp_path / "truncated.ibs"
    truncated.write_text(text[: len(text) // 2])
    with pytest.raises(ValueError):
        IBISModel(str(truncated))
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(text.replace("[Pulldown]", "[Pulldown]\n  1.000 x9.99 1.0 1.0", 1))
    with pytest.raises(ValueError):
        IBISModel(str(garbled))
    no_ramp = tmp_path / "no_ramp.ibs"
    no_ramp.write_text(text.replace("dV/dt_r", "dV/dt_x"))
    with pytest.raises(ValueError):
        IBISModel(str(no_ramp))
