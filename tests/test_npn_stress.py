# =============================================================================
# test_npn_stress.py  npn13G2 listing and worst Vbc and Vce
# =============================================================================

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
import npn_stress

TOP = os.path.join(CASES, "npn_stress_top.sp")
OUTPUT = os.path.join(CASES, "npn_stress_output.txt")
SCRIPT = os.path.join(ROOT, "scripts", "npn_stress.py")
SECOND = "npn_stress xa.x1.xq2 -0.09 0.95 0.95"


def read(path):
    with open(path) as handle:
        return handle.read()


def top_devices():
    return npn_stress.find_npn(read(TOP), base=CASES)


# -----------------------------------------------------------------------------
# Hierarchy and node names
# -----------------------------------------------------------------------------

def test_names_through_two_levels():
    assert top_devices() == [
        ("xa.x1.xq1", "c1", "b1", "xa.tail"),
        ("xa.x1.xq2", "c2", "b2", "xa.x1.emitter"),
    ]


def test_netlist_given_beside_the_deck():
    deck = read(TOP).replace(".include npn_stress_cells.sp", "")
    devices = npn_stress.find_npn(deck, [os.path.join(CASES, "npn_stress_cells.sp")])
    assert devices == top_devices()


def test_ground_and_global_names(tmp_path):
    (tmp_path / "cells.sp").write_text(".global vee\n.subckt cell c b\nXQ1 c b vee 0 npn13G2 Nx=2\n.ends\n")
    deck = "ground case\n.include cells.sp\nXT out in cell\nXQ9 gnd in 0 0 npn13G2\n.end\n"
    devices = npn_stress.find_npn(deck, base=str(tmp_path))
    assert devices == [("xt.xq1", "out", "in", "vee"), ("xq9", "0", "in", "0")]
    assert "let npn_vbc_1 = vecmax(v(in) - 0)" in npn_stress.stress_lines(devices)


def test_control_lines_name_every_device():
    lines = npn_stress.control_lines(read(TOP), base=CASES)
    assert lines[0] == 'echo "npn_stress_count 2"'
    assert "let npn_vce_min_1 = vecmin(v(c2) - v(xa.x1.emitter))" in lines
    assert sum(line.startswith('echo "npn_stress ') for line in lines) == 2


# -----------------------------------------------------------------------------
# Worst values in both orders
# -----------------------------------------------------------------------------

def test_worst_from_output():
    summary = npn_stress.worst(npn_stress.read_output(read(OUTPUT)))
    assert summary["vbc_max_v"] == (-0.09, "xa.x1.xq2")
    assert summary["vce_min_v"] == (0.95, "xa.x1.xq2")
    assert summary["vce_max_v"] == (1.3, "xa.x1.xq1")
    assert npn_stress.parse(read(OUTPUT)) == {"vbc_max_v": -0.09, "vce_min_v": 0.95, "vce_max_v": 1.3}


def test_worst_with_devices_exchanged():
    text = read(OUTPUT)
    text = text.replace("xa.x1.xq1", "swap").replace("xa.x1.xq2", "xa.x1.xq1").replace("swap", "xa.x1.xq2")
    summary = npn_stress.worst(npn_stress.read_output(text))
    assert summary["vbc_max_v"] == (-0.09, "xa.x1.xq1")
    assert summary["vce_min_v"] == (0.95, "xa.x1.xq1")
    assert summary["vce_max_v"] == (1.3, "xa.x1.xq2")


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_missing_device_value_fails():
    # ngspice prints an empty field when a node vector is missing
    with pytest.raises(npn_stress.StressError, match="garbled"):
        npn_stress.read_output(read(OUTPUT).replace(SECOND, "npn_stress xa.x1.xq2 -0.09"))
    with pytest.raises(npn_stress.StressError, match="garbled"):
        npn_stress.read_output(read(OUTPUT).replace("0.95 0.95", "0.95 $&npn_vce_max_1"))


def test_missing_device_line_fails():
    with pytest.raises(npn_stress.StressError, match="1 of 2 devices"):
        npn_stress.read_output(read(OUTPUT).replace(SECOND, ""))


def test_output_without_count_fails():
    with pytest.raises(npn_stress.StressError, match="npn_stress_count"):
        npn_stress.read_output(read(OUTPUT).replace("npn_stress_count 2", ""))
    with pytest.raises(npn_stress.StressError, match="npn_stress_count"):
        npn_stress.parse("")


def test_deck_without_npn_fails():
    with pytest.raises(npn_stress.StressError, match="no npn13g2"):
        npn_stress.find_npn("no devices\nR1 a 0 1k\n.end\n")


def test_undefined_subcircuit_fails():
    with pytest.raises(npn_stress.StressError, match="absent_cell"):
        npn_stress.find_npn("missing cell\nXA a b c absent_cell\n.end\n")


def test_missing_include_fails(tmp_path):
    with pytest.raises(npn_stress.StressError, match="no such netlist"):
        npn_stress.find_npn("missing include\n.include nowhere.sp\n.end\n", base=str(tmp_path))


def test_command_line():
    run = subprocess.run([sys.executable, SCRIPT, "report", OUTPUT], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "vbc_max_v = -0.0900" in run.stdout.splitlines()
    assert "vbc_max_v at xa.x1.xq2" in run.stdout.splitlines()

    run = subprocess.run([sys.executable, SCRIPT, "report", "absent.log"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "npn_stress:" in run.stderr


# -----------------------------------------------------------------------------
# Names as ngspice makes them
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_ngspice_run(tmp_path, ngspice):
    for name in ("npn_stress_top.sp", "npn_stress_cells.sp"):
        (tmp_path / name).write_text(read(os.path.join(CASES, name)))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    lines = npn_stress.control_lines(read(TOP), base=CASES)
    deck = read(TOP).replace(".end\n", ".control\ntran 1p 1n\n" + "\n".join(lines) + "\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)

    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    summary = npn_stress.worst(npn_stress.read_output(run.stdout))
    assert summary["vbc_max_v"] == (pytest.approx(0.86 - 0.95, abs=1e-4), "xa.x1.xq2")
    assert summary["vce_min_v"] == (pytest.approx(0.95, abs=1e-4), "xa.x1.xq2")
    assert summary["vce_max_v"] == (pytest.approx(1.3, abs=1e-4), "xa.x1.xq1")
