# =============================================================================
# test_trim_logic.py  trim harness output, final state and Icarus run
# =============================================================================

import shutil

import pytest

import trim_fit
import trim_logic

HARNESS = """trim_code = 26
flip_code_normal = 20
flip_code_swapped = 33
final_state = 5
final state: mission
status_mission = 1
status_failed = 0
status_trim_range = 0
status_trim_end = 1
status_prbs_error = 0
cycles_reset = 4
timeout_reset = 64
cycles_bias_wait = 1000
timeout_bias_wait = 2048
cycles_trim = 593
timeout_trim = 8192
cycles_tap_load = 17
timeout_tap_load = 256
cycles_prbs_check = 1100
timeout_prbs_check = 4096
"""

# balance half a step below code 33, as in the trim fit's tests
MODEL = {"vcc": 2.5, "i_fixed": 328.28e-6, "i_msb": 880e-6, "r_lsb": 352.0, "r_msb": 352.0,
         "ratio": 0.5, **{f"i_bit{k}": 3.44e-6 * (1 << k) for k in range(6)}}


# -----------------------------------------------------------------------------
# Harness output
# -----------------------------------------------------------------------------

def test_parse_known_answer():
    figures = trim_logic.parse(HARNESS)
    assert figures["trim_code"] == 26
    assert (figures["flip_code_normal"], figures["flip_code_swapped"]) == (20, 33)
    assert (figures["cycles_trim"], figures["timeout_trim"]) == (593, 8192)
    assert figures["timeout_prbs_check"] == 4096


def test_parse_negative_flip():
    figures = trim_logic.parse(HARNESS.replace("flip_code_normal = 20", "flip_code_normal = -1"))
    assert figures["flip_code_normal"] == -1


@pytest.mark.parametrize("text", [HARNESS.replace("trim_code = 26\n", ""),
                                  HARNESS + "trim_code = 27\n",
                                  HARNESS.replace("trim_code = 26", "trim_code = x"),
                                  HARNESS.replace("cycles_trim = 593", "cycles_trim = 5.93e2"),
                                  HARNESS.replace("timeout_trim = 8192", "timeout_trim ="),
                                  ""])
def test_parse_garbled_fails(text):
    with pytest.raises(trim_logic.TrimError):
        trim_logic.parse(text)


def test_mission_accepted():
    assert trim_logic.require_mission(trim_logic.parse(HARNESS))["trim_code"] == 26


@pytest.mark.parametrize("state, failed", [(7, 1), (2, 0), (5, 1), (6, 0)])
def test_other_final_state_refused(state, failed):
    text = HARNESS.replace("final_state = 5", f"final_state = {state}")
    text = text.replace("status_failed = 0", f"status_failed = {failed}")
    with pytest.raises(trim_logic.TrimError):
        trim_logic.require_mission(trim_logic.parse(text))


# -----------------------------------------------------------------------------
# RTL around a known model
# -----------------------------------------------------------------------------

def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the PATH")


def test_logic_finds_the_model_code(tmp_path):
    icarus()
    figures = trim_logic.require_mission(trim_logic.run(tmp_path, {"params": MODEL, "vos": 0.0}))
    assert figures["trim_code"] == 33
    assert 0 < figures["cycles_trim"] < figures["timeout_trim"]


def test_offset_cancels_in_both_orders(tmp_path):
    # 5 mV is four 1.21 mV steps, and the swapped decision moves the other way
    icarus()
    plus = trim_logic.run(tmp_path / "plus", {"params": MODEL, "vos": 5e-3})
    minus = trim_logic.run(tmp_path / "minus", {"params": MODEL, "vos": -5e-3})
    assert (plus["flip_code_normal"], plus["flip_code_swapped"]) == (37, 29)
    assert (minus["flip_code_normal"], minus["flip_code_swapped"]) == (29, 37)
    assert plus["trim_code"] == minus["trim_code"] == 33


def test_out_of_range_is_refused(tmp_path):
    icarus()
    figures = trim_logic.run(tmp_path, {"params": MODEL, "vos": 0.2})
    assert figures["final_state"] == 7 and figures["status_trim_range"] == 1
    with pytest.raises(trim_logic.TrimError):
        trim_logic.require_mission(figures)


def test_missing_parameter_refused(tmp_path):
    icarus()
    broken = {key: value for key, value in MODEL.items() if key != "ratio"}
    with pytest.raises(trim_logic.TrimError):
        trim_logic.run(tmp_path, {"params": broken, "vos": 0.0})


def test_fit_failure_is_a_trim_error(tmp_path, monkeypatch):
    def refuse(*args):
        raise trim_fit.FitError("netlist holds no replica")
    monkeypatch.setattr(trim_fit, "fit", refuse)
    with pytest.raises(trim_logic.TrimError):
        trim_logic.trim(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
