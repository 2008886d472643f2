# =============================================================================
# test_logic_bench.py  figure and port reading of the logic bench
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench", f"{ROOT}/benches/logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_figures_known_answer():
    text = "case nominal: flips 32 and 33\nchecks = 469\nfailures = 2\nfinal state: mission\n"
    assert logic.parse_figures(text, ["checks", "failures"]) == {"checks": 469, "failures": 2}


def test_figures_negative_and_other_names():
    text = "flip_code_normal = -1\nline_bits_compared = 2048\n"
    assert logic.parse_figures(text, ["flip_code_normal"]) == {"flip_code_normal": -1}


def test_figures_missing_line():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("checks = 469\n", ["checks", "failures"])


def test_figures_garbled():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("checks = 469\nfailures = 0x\n", ["checks", "failures"])
    with pytest.raises(logic.BenchError):
        logic.parse_figures("failures = 1.5\n", ["failures"])


def test_figures_twice():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("failures = 0\nfailures = 1\n", ["failures"])


# -----------------------------------------------------------------------------
# Netlist and Yosys ports
# -----------------------------------------------------------------------------

NETLIST = """* test cells
.subckt predriver pre_p pre_n en0 en1 en2
+ en3 en4 en5 en6 en7 d_p d_n vcc vss bias ; eight enables
R1 a b 1k
.ends predriver
.subckt trim_dac code0 code1 code2 code3 itail_l bias vcc vss units=2
.ends trim_dac
"""


PREDRIVER = """.subckt predriver4 pre_p pre_n main_p main_n post_p post_n post2_p post2_n
+ en0 en1 en2 en3 en4 en5 en6 en7
+ d_p d_n vcc vss bias
.ends predriver4
"""


def test_ports_continued():
    ports = logic.subcircuit_ports(NETLIST)
    assert logic.numbered_ports(ports["predriver"], "en") == 8
    assert logic.numbered_ports(ports["trim_dac"], "code") == 4
    assert "units=2" not in ports["trim_dac"]


def test_ports_with_gap():
    ports = logic.subcircuit_ports(".subckt nokit code0 code2 vss\n.ends\n")
    with pytest.raises(logic.BenchError):
        logic.numbered_ports(ports["nokit"], "code")


def test_tap_inputs_in_port_order():
    ports = logic.subcircuit_ports(NETLIST + PREDRIVER)["predriver4"]
    assert logic.tap_inputs(ports) == ["pre", "main", "post", "post2"]
    assert logic.tap_inputs(["post_p", "post_n", "pre_p", "pre_n", "d_p", "d_n"]) == ["post", "pre"]


def test_tap_inputs_need_both_sides():
    assert logic.tap_inputs(["pre_p", "main_p", "main_n", "d_p", "d_n", "vcc"]) == ["main"]
    assert logic.tap_inputs([]) == []


def test_port_widths():
    netlist = {"modules": {"top": {"ports": {"trim": {"bits": [2, 3, 4]}, "sel": {"bits": [5]}}}}}
    assert logic.port_widths(netlist, "top") == {"trim": 3, "sel": 1}
    with pytest.raises(logic.BenchError):
        logic.port_widths(netlist, "other")


# -----------------------------------------------------------------------------
# Cells and RTL against each other
# -----------------------------------------------------------------------------

def test_predriver_cell_has_eight_enables():
    ports = logic.subcircuit_ports(Path(ROOT, "cells", "predriver.sp").read_text())
    assert logic.numbered_ports(ports["predriver"], "en") == 8


def test_rtl_widths(tmp_path):
    widths = logic.read_rtl(tmp_path)
    assert widths["sel"] == 128
    assert widths["mux_on"] == 4
    assert widths["trim"] == 6


def test_predriver_cell_taps_match_final_mux_enables():
    ports = logic.subcircuit_ports(Path(ROOT, "cells", "predriver.sp").read_text())
    assert logic.tap_inputs(ports["predriver"]) == ["pre", "main", "post", "post2"]


def test_bench_refuses_six_enable_predriver(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(NETLIST.replace(" en6 en7", "").replace("code3 ", "code3 code4 code5 "))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(logic.BenchError, match="sel has 128 bits, 16 predrivers 96 enables"):
        logic.bench()


def test_bench_refuses_missing_predriver(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt trim_dac code0 code1 code2 code3 code4 code5 vcc vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(logic.BenchError, match="predriver"):
        logic.bench()


FOUR_TAP_CELLS = PREDRIVER.replace("predriver4", "predriver") + \
    ".subckt trim_dac code0 code1 code2 code3 code4 code5 vcc vss\n.ends\n"


def test_bench_refuses_three_tap_predriver(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(FOUR_TAP_CELLS.replace(" post2_p post2_n", ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(logic.BenchError, match="3 tap inputs .pre, main, post. for 8 enables"):
        logic.bench()


@pytest.mark.parametrize("bits", [3, 5, None])
def test_bench_refuses_other_mux_on_width(tmp_path, monkeypatch, bits):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(FOUR_TAP_CELLS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    widths = {"trim": 6, "sel": 128}
    if bits is not None:
        widths["mux_on"] = bits
    monkeypatch.setattr(logic, "read_rtl", lambda folder: widths)
    with pytest.raises(logic.BenchError, match=f"mux_on has {bits} bits, predriver 4 taps"):
        logic.bench()
