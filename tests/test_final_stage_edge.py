# =============================================================================
# test_final_stage_edge.py  edge and stress code of the final-stage bench
# =============================================================================

import os
import re
import subprocess

import pytest

from conftest import ROOT

BENCH = os.path.join(ROOT, "benches", "final_stage_edge.sp")
MUXES = ("premsb", "mainmsb", "postmsb", "post2msb", "prelsb", "mainlsb", "postlsb", "post2lsb")
TCK = 100e-12
PERIOD = 125e-12


def control_block():
    text = open(BENCH).read()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end].replace("$ROOT", ROOT)


def output_source(name, rise, fall):
    """q_p of one mux: rises at ck8 edges 6 and 12, falls at 9 and 15, linear ramps."""
    points, level = [(0.0, -0.3)], -0.3
    for edge, ramp in ((6, rise), (9, fall), (12, rise), (15, fall)):
        start = TCK + edge * PERIOD
        target = -level
        points += [(start, level), (start + ramp, target)]
        level = target
    values = " ".join(f"{t * 1e12:.3f}p {v:g}" for t, v in points)
    return f"VQ{name} q_{name}_p 0 PWL({values})\nVQN{name} q_{name}_n 0 0\n"


def stand_in_deck(ramps, vbc_source=0.42, collector_high=1.1, block_ohms=25.0):
    """The bench's control block on resistors and sources named as the block."""
    lines = ["* final stage bench stand-in",
             ".param tck = 100p", ".param tstop = 2.1n",
             ".csparam tck_time = {tck}", ".csparam stop_time = {tstop}",
             ".subckt mux_stand_in",
             *[f"R{node} {node} 0 1k" for node in ("e_buf_n", "e_buf_p", "o_buf_n", "o_buf_p", "e_tail",
                                                   "o_tail", "sel_e", "sel_o", "sel_tail")],
             ".ends mux_stand_in",
             ".subckt block_stand_in drain_high",
             *[f"R{node} {node} 0 1k" for node in ("c8f_n", "c8f_p", "base", "gate_n", "tail", "vbe")],
             "RDRAIN drain drain_high 1",
             *[f"Xfinal{mux} mux_stand_in" for mux in MUXES],
             ".ends block_stand_in",
             "VHIGH high 0 {:g}".format(collector_high),
             "XFS high block_stand_in",
             "VSS vss 0 0", "RCKP ck8_p 0 1k", "RCKN ck8_n 0 1k",
             "VSUPPLY vcc 0 2.5", "VMETER vcc vcc_block 0", f"RBLOCK vcc_block 0 {block_ohms:g}"]
    for mux in MUXES:
        for pin in ("ep", "en", "op", "on"):
            value = vbc_source if (mux, pin) == ("post2lsb", "ep") else 0
            lines.append(f"VIN{mux}{pin} in_{mux}_{pin} 0 {value:g}")
        lines.append(output_source(mux, *ramps[mux]))
    lines += [".tran 0.5p {tstop} 0 1p", control_block(), ".end", ""]
    return "\n".join(lines)


def run(tmp_path, ngspice, deck):
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run([ngspice, "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def ramps_with(slow_rise, slow_fall):
    ramps = {mux: (20e-12, 20e-12) for mux in MUXES}
    ramps[slow_rise] = (30e-12, ramps[slow_rise][1])
    ramps[slow_fall] = (ramps[slow_fall][0], 40e-12)
    return ramps


@pytest.mark.ngspice
@pytest.mark.parametrize("slow_rise, slow_fall", [("premsb", "post2lsb"), ("post2lsb", "premsb")])
def test_worst_edges_of_eight(tmp_path, ngspice, slow_rise, slow_fall):
    code, figures = run(tmp_path, ngspice, stand_in_deck(ramps_with(slow_rise, slow_fall)))
    assert code == 0
    assert figures["output_rise_20_80_ps"] == pytest.approx(18.0, abs=0.3)
    assert figures["output_fall_20_80_ps"] == pytest.approx(24.0, abs=0.3)
    assert figures["output_edge_20_80_ps"] == pytest.approx(24.0, abs=0.3)
    assert figures["output_swing_least_v"] == pytest.approx(0.6, abs=0.01)

    # the slow rise crosses its middle 5 ps after the others
    assert figures["output_crossing_spread_ps"] == pytest.approx(5.0, abs=0.3)


@pytest.mark.ngspice
@pytest.mark.parametrize("block_ohms, current_ma", [(25.0, 100.0), (50.0, 50.0)])
def test_block_current(tmp_path, ngspice, block_ohms, current_ma):
    code, figures = run(tmp_path, ngspice, stand_in_deck(ramps_with("premsb", "post2lsb"), block_ohms=block_ohms))
    assert code == 0
    assert figures["block_vcc_current_ma"] == pytest.approx(current_ma, rel=1e-3)


@pytest.mark.ngspice
def test_worst_stress(tmp_path, ngspice):
    code, figures = run(tmp_path, ngspice, stand_in_deck(ramps_with("premsb", "post2lsb")))
    assert code == 0
    assert figures["vbc_max_v"] == pytest.approx(0.42, abs=1e-3)
    assert figures["vce_max_v"] == pytest.approx(1.1, abs=1e-3)
    # data pair collectors are the outputs, which swing to -0.3 V here
    assert figures["vce_min_v"] == pytest.approx(-0.3, abs=1e-3)


@pytest.mark.ngspice
def test_output_without_edges_fails(tmp_path, ngspice):
    ramps = ramps_with("premsb", "post2lsb")
    deck = stand_in_deck(ramps)
    deck = re.sub(r"VQmainmsb q_mainmsb_p 0 PWL\([^)]*\)", "VQmainmsb q_mainmsb_p 0 0.3", deck)
    code, _ = run(tmp_path, ngspice, deck)
    assert code == 1


def test_bench_holds_every_enable_high():
    cell = open(os.path.join(ROOT, "cells", "final_stage.sp")).read()
    bench = open(BENCH).read()
    header = re.search(r"^\.subckt final_stage\s*\n((?:\+.*\n)+)", cell, re.M).group(1)
    ports = header.replace("+", " ").split()
    instance = re.search(r"^XFS\s*\n((?:\+.*\n)+)", bench, re.M).group(1)
    nodes = instance.replace("+", " ").split()
    assert nodes[-1] == "final_stage"
    assert len(nodes) - 1 == len(ports)
    wiring = dict(zip(ports, nodes))
    assert wiring["vcc"] == "vcc_block"
    for tap in ("pre", "main", "post", "post2"):
        node = wiring[f"on_{tap}"]
        pull_ups = re.findall(rf"^R\w+\s+vcc\s+{node}\s+\S+", bench, re.M)
        assert len(pull_ups) == 1, node
