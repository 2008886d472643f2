# =============================================================================
# test_logic_bench.py  figure and port reading of the logic bench
# =============================================================================

import importlib.util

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
+ en3 en4 en5 d_p d_n vcc vss bias ; six enables
R1 a b 1k
.ends predriver
.subckt trim_dac code0 code1 code2 code3 itail_l bias vcc vss units=2
.ends trim_dac
"""


def test_ports_continued():
    ports = logic.subcircuit_ports(NETLIST)
    assert logic.numbered_ports(ports["predriver"], "en") == 6
    assert logic.numbered_ports(ports["trim_dac"], "code") == 4
    assert "units=2" not in ports["trim_dac"]


def test_ports_with_gap():
    ports = logic.subcircuit_ports(".subckt nokit code0 code2 vss\n.ends\n")
    with pytest.raises(logic.BenchError):
        logic.numbered_ports(ports["nokit"], "code")


def test_port_widths():
    netlist = {"modules": {"top": {"ports": {"trim": {"bits": [2, 3, 4]}, "sel": {"bits": [5]}}}}}
    assert logic.port_widths(netlist, "top") == {"trim": 3, "sel": 1}
    with pytest.raises(logic.BenchError):
        logic.port_widths(netlist, "other")
