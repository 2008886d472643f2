# =============================================================================
# test_npn_stress.py  npn13G2 and tail listing, worst stress
# =============================================================================

import glob
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
import npn_stress

TOP = os.path.join(CASES, "npn_stress_top.sp")
OUTPUT = os.path.join(CASES, "npn_stress_output.txt")
SCRIPT = os.path.join(ROOT, "scripts", "npn_stress.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
MODELS = os.path.join(KIT, "models")
OSDI = sorted(glob.glob(os.path.join(KIT, "osdi", "*.osdi")))
SECOND = "npn_stress xa.x1.xq2 -0.09 0.95 0.95 3.1e-04 0.35"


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
    assert "let npn_vbc = vecmax(v(in) - 0)" in npn_stress.stress_lines(devices)


def test_control_lines_name_every_device():
    before, after = npn_stress.control_lines(read(TOP), base=CASES, vectors=["v(c1)"])
    assert after[0] == 'echo "npn_stress_count 2 0"'
    assert "let npn_ic_wave = @q.xa.x1.xq1.qnpn13g2[ic]" in after
    assert "let npn_off = npn_ic_wave lt (0.5 * vecmax(npn_ic_wave))" in after
    assert "let npn_vce_min = vecmin((v(c2) - v(xa.x1.emitter)) + 10.0 * (npn_off gt 0))" in after
    assert "let npn_vce_run = vecmin(v(c2) - v(xa.x1.emitter))" in after
    assert "let npn_ic = mean(npn_ic_wave)" in after
    # every device clears the names before it sets them
    assert sum(line.startswith("unlet npn_vbc ") for line in after) == 2
    assert sum(line.startswith('echo "npn_stress ') for line in after) == 2
    saved = " ".join(before).split()
    assert saved.count("v(c1)") == 1
    assert "@q.xa.x1.xq2.qnpn13g2[ic]" in saved and "v(xa.tail)" in saved


TAIL_CELLS = """.subckt tail_cell c b bias en vss
XQ1  c    b     e1   vss  npn13G2 Nx=1
XM1  e1   bias  vss  vss  sg13_hv_nmos w=10u l=0.5u
XQ2  c    b     e2   vss  npn13G2 Nx=1
XM2  e2   en    s2   vss  sg13_hv_nmos w=40u l=0.5u
XM3  s2   bias  vss  vss  sg13_hv_nmos w=10u l=0.5u
XM4  b    bias  vss  vss  sg13_hv_nmos w=1u  l=0.5u
.ends tail_cell
"""


def test_tails_found_through_switches(tmp_path):
    (tmp_path / "cells.sp").write_text(TAIL_CELLS)
    deck = "tail case\n.include cells.sp\nXT c b bias en 0 tail_cell\n.end\n"
    npns, nmos = npn_stress.find_devices(deck, base=str(tmp_path))
    assert [device.instance for device in npns] == ["xt.xq1", "xt.xq2"]
    assert len(nmos) == 4
    tails = npn_stress.find_tails(npns, nmos)
    assert [tail[:4] for tail in tails] == [("xt.xm1", "xt.e1", "0", ()), ("xt.xm3", "xt.s2", "0", ("xt.xm2",))]
    lines = npn_stress.stress_lines(npns, tails)
    assert lines[0] == 'echo "npn_stress_count 2 2"'
    first = lines[lines.index("let tail_ids = @n.xt.xm1.nsg13_hv_nmos[ids]"):]
    first = first[:first.index("unlet tail_ids tail_out tail_margin tail_mean")]
    second = lines[lines.index("let tail_ids = @n.xt.xm3.nsg13_hv_nmos[ids]"):]
    assert "let tail_out = tail_ids lt (0.5 * mean(tail_ids))" in first
    assert "let tail_out = tail_ids lt (0.5 * mean(tail_ids))" in second
    assert "let tail_out = tail_out + (abs(deriv(v(xt.s2))) gt 5e+08)" in second
    assert not any("deriv" in line for line in first)
    assert ("let tail_out = tail_out + (abs(@n.xt.xm2.nsg13_hv_nmos[ids] - tail_ids) "
            "gt (0.1 * tail_ids))") in second
    assert "let tail_margin = vecmin(@n.xt.xm1.nsg13_hv_nmos[vsat] + 10.0 * (tail_out gt 0))" in first
    saved = " ".join(npn_stress.save_lines(npns, tails)).split()
    assert "@n.xt.xm1.nsg13_hv_nmos[vsat]" in saved and "@n.xt.xm3.nsg13_hv_nmos[ids]" in saved
    assert "@n.xt.xm2.nsg13_hv_nmos[ids]" in saved
    assert "@n.xt.xm2.nsg13_hv_nmos[vsat]" not in saved


# -----------------------------------------------------------------------------
# Worst values in both orders
# -----------------------------------------------------------------------------

def test_worst_from_output():
    summary = npn_stress.parse(read(OUTPUT))
    assert summary["vbc_max_v"] == (-0.09, "xa.x1.xq2")
    assert summary["vce_min_v"] == (0.95, "xa.x1.xq2")
    assert summary["vce_min_run_v"] == (0.33, "xa.x1.xq1")
    assert summary["vce_max_v"] == (1.3, "xa.x1.xq1")
    assert summary["tail_margin_min_v"] == (0.21, "xa.xm1")
    assert summary["tail_margin_direct_min_v"] == (0.21, "xa.xm1")
    assert "tail_margin_switched_min_v" not in summary
    assert summary["npn_signal_count"] == (2, None)


def test_idle_devices_only_in_all_device_figures():
    summary = npn_stress.parse(read(OUTPUT))
    assert summary["vbc_max_all_v"] == (0.52, "xa.x1.xq3")
    assert summary["vce_min_all_v"] == (0.31, "xa.x1.xq3")
    assert summary["vce_max_all_v"] == (1.45, "xa.x1.xq3")


def test_worst_with_devices_exchanged():
    text = read(OUTPUT)
    text = text.replace("xa.x1.xq1", "swap").replace("xa.x1.xq2", "xa.x1.xq1").replace("swap", "xa.x1.xq2")
    text = text.replace("xa.xm1 0.21", "xa.xm1 0.33").replace("xa.xm2 -0.40 1.0e-09", "xa.xm2 0.12 2.0e-04")
    summary = npn_stress.parse(text)
    assert summary["vbc_max_v"] == (-0.09, "xa.x1.xq1")
    assert summary["vce_min_v"] == (0.95, "xa.x1.xq1")
    assert summary["vce_min_run_v"] == (0.33, "xa.x1.xq2")
    assert summary["vce_max_v"] == (1.3, "xa.x1.xq2")
    assert summary["tail_margin_min_v"] == (0.12, "xa.xm2")
    assert summary["tail_margin_direct_min_v"] == (0.33, "xa.xm1")
    assert summary["tail_margin_switched_min_v"] == (0.12, "xa.xm2")


def test_conducting_and_run_vce_in_both_orders():
    text = read(OUTPUT).replace("0.95 0.95 3.1e-04 0.35", "0.42 0.95 3.1e-04 0.35")
    summary = npn_stress.parse(text)
    assert summary["vce_min_v"] == (0.42, "xa.x1.xq2")
    assert summary["vce_min_run_v"] == (0.33, "xa.x1.xq1")
    text = read(OUTPUT).replace("1 1.3 4.2e-04 0.33", "0.38 1.3 4.2e-04 0.38")
    summary = npn_stress.parse(text)
    assert summary["vce_min_v"] == (0.38, "xa.x1.xq1")
    assert summary["vce_min_run_v"] == (0.35, "xa.x1.xq2")


def test_signal_device_that_never_conducts_fails():
    with pytest.raises(npn_stress.StressError, match="xa.x1.xq2 has no time point"):
        npn_stress.parse(read(OUTPUT).replace("0.95 0.95 3.1e-04", "10.95 0.95 3.1e-04"))


def test_report_lines_keep_devices_out_of_figures():
    lines = npn_stress.report_lines(npn_stress.parse(read(OUTPUT)))
    assert "vbc_max_v = -0.0900" in lines
    assert "tail_margin_min_v = 0.2100" in lines
    assert "vbc_max_device: xa.x1.xq2" in lines
    assert "tail_margin_min_device: xa.xm1" in lines
    assert not any("=" in line for line in lines if "device" in line)


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

def test_missing_device_value_fails():
    # ngspice prints an empty field when a node vector is missing
    with pytest.raises(npn_stress.StressError, match="garbled"):
        npn_stress.read_output(read(OUTPUT).replace(SECOND, "npn_stress xa.x1.xq2 -0.09"))
    with pytest.raises(npn_stress.StressError, match="garbled"):
        npn_stress.read_output(read(OUTPUT).replace("0.95 0.95", "0.95 $&npn_vce_max_1"))
    with pytest.raises(npn_stress.StressError, match="garbled"):
        npn_stress.read_output(read(OUTPUT).replace("3.1e-04 0.35", "3.1e-04"))
    with pytest.raises(npn_stress.StressError, match="garbled"):
        npn_stress.read_output(read(OUTPUT).replace("0.21 4.0e-04 0", "0.21 0"))


def test_missing_device_line_fails():
    with pytest.raises(npn_stress.StressError, match="2 of 3 devices"):
        npn_stress.read_output(read(OUTPUT).replace(SECOND, ""))


def test_missing_tail_line_fails():
    with pytest.raises(npn_stress.StressError, match="tail margins for 1 of 2"):
        npn_stress.read_output(read(OUTPUT).replace("tail_stress xa.xm1 0.21 4.0e-04 0", ""))


def test_value_not_finite_fails():
    with pytest.raises(npn_stress.StressError, match="not finite"):
        npn_stress.read_output(read(OUTPUT).replace("xa.xm1 0.21", "xa.xm1 nan"))


def test_tail_never_counted_fails():
    with pytest.raises(npn_stress.StressError, match="never carried"):
        npn_stress.parse(read(OUTPUT).replace("xa.xm1 0.21", "xa.xm1 10.3"))


@pytest.mark.parametrize("mean, fails", [(5.4e-06, False), (60e-06, True)])
def test_switched_tail_off_is_left_out(mean, fails):
    # a tail under an off switch carries leakage, one under an on switch must count
    text = read(OUTPUT).replace("tail_stress xa.xm2 -0.40 1.0e-09 1", f"tail_stress xa.xm2 9.76 {mean:.2e} 1")
    if fails:
        with pytest.raises(npn_stress.StressError, match="xa.xm2 never carried"):
            npn_stress.parse(text)
    else:
        summary = npn_stress.parse(text)
        assert summary["tail_margin_min_v"] == (0.21, "xa.xm1")
        assert "tail_margin_switched_min_v" not in summary


def test_no_signal_device_fails():
    text = read(OUTPUT).replace("4.2e-04", "1e-07").replace("3.1e-04", "1e-07")
    with pytest.raises(npn_stress.StressError, match="carries"):
        npn_stress.parse(text)


def test_output_without_count_fails():
    with pytest.raises(npn_stress.StressError, match="npn_stress_count"):
        npn_stress.read_output(read(OUTPUT).replace("npn_stress_count 3 2", ""))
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
    assert "vbc_max_device: xa.x1.xq2" in run.stdout.splitlines()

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
    before, after = npn_stress.control_lines(read(TOP), base=CASES)
    deck = read(TOP).replace(".end\n", ".control\n" + "\n".join(before) + "\ntran 1p 1n\n"
                             + "\n".join(after) + "\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)

    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    summary = npn_stress.parse(run.stdout)
    assert summary["vbc_max_v"] == (pytest.approx(0.86 - 0.95, abs=1e-4), "xa.x1.xq2")
    assert summary["vce_min_v"] == (pytest.approx(0.95, abs=1e-4), "xa.x1.xq2")
    assert summary["vce_max_v"] == (pytest.approx(1.3, abs=1e-4), "xa.x1.xq1")


@pytest.mark.ngspice
def test_ngspice_tail_margin(tmp_path, ngspice):
    # Emitters held by sources: e1 at 0.6 V, the switched tail's top at 0.3 V.
    # The switch is on for the first half only, so the lower tail's margin
    # counts there alone.
    (tmp_path / "cells.sp").write_text(TAIL_CELLS)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                         + "".join(f"osdi {path}\n" for path in OSDI))
    deck = "\n".join([
        "tail margin case",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".include cells.sp",
        "Vc c 0 2.0", "Vb b 0 1.5", "Vbias bias 0 0.9",
        "Ven en 0 PWL(0 2.5 0.49n 2.5 0.51n 0)",
        "XT c b bias en 0 tail_cell",
        "Ve1 xt.e1 0 0.6",
        ".end", ""])
    before, after = npn_stress.control_lines(deck, base=str(tmp_path))
    probes = ["print v(xt.e1) - @n.xt.xm1.nsg13_hv_nmos[vdss]",
              "print v(xt.s2) - @n.xt.xm3.nsg13_hv_nmos[vdss]"]
    control = [".control", "op"] + probes + before + ["tran 5p 1n"] + after + [".endc"]
    (tmp_path / "run.sp").write_text(deck.replace(".end\n", "\n".join(control) + "\n.end\n"))

    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    tails = npn_stress.read_output(run.stdout)[1]
    direct = float(re.search(r"^v\(xt.e1\) - \S+ = (\S+)", run.stdout, re.M)[1])
    switched = float(re.search(r"^v\(xt.s2\) - \S+ = (\S+)", run.stdout, re.M)[1])
    assert 0.2 < direct < 0.55
    assert tails["xt.xm1"][0] == pytest.approx(direct, abs=2e-3)
    assert tails["xt.xm3"][0] == pytest.approx(switched, abs=0.02)
    assert tails["xt.xm3"][1] > 5e-6
    assert (tails["xt.xm1"][2], tails["xt.xm3"][2]) == (0, 1)


@pytest.mark.ngspice
def test_ngspice_vce_while_conducting(tmp_path, ngspice):
    # xq1 conducts with Vce 0.5 V for the first half, then is switched off
    # with Vce 0.15 V. xq2 conducts throughout at Vce 0.3 V, at the edge of
    # saturation, and must be caught.
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck = "\n".join([
        "vce while conducting case",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".temp 25",
        "Vb   b   0  0.9",
        "Ve1  e1  0  PWL(0 0 0.49n 0 0.51n 0.6)",
        "Vc1  c1  0  PWL(0 0.5 0.49n 0.5 0.51n 0.75)",
        "Vc2  c2  0  0.3",
        "Vb2  b2  0  0.85",
        "XQ1  c1  b   e1  0  npn13G2 Nx=1",
        "XQ2  c2  b2  0   0  npn13G2 Nx=1",
        ".end", ""])
    before, after = npn_stress.control_lines(deck, base=str(tmp_path))
    control = [".control"] + before + ["tran 2p 1n"] + after + [".endc"]
    (tmp_path / "run.sp").write_text(deck.replace(".end\n", "\n".join(control) + "\n.end\n"))

    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    npns = npn_stress.read_output(run.stdout)[0]
    # taken on the way off too, while the current is still over half its peak
    assert 0.45 < npns["xq1"][1] <= 0.5
    assert npns["xq1"][4] == pytest.approx(0.15, abs=1e-3)
    assert npns["xq1"][0] == pytest.approx(0.4, abs=1e-3)
    summary = npn_stress.parse(run.stdout)
    assert summary["vce_min_v"] == (pytest.approx(0.3, abs=1e-3), "xq2")
    assert summary["vbc_max_v"] == (pytest.approx(0.55, abs=1e-3), "xq2")
    assert summary["vce_min_run_v"] == (pytest.approx(0.15, abs=1e-3), "xq1")


@pytest.mark.ngspice
def test_ngspice_switched_tail_in_triode_is_caught(tmp_path, ngspice):
    # A long, narrow switch drops most of the emitter voltage, so the tail
    # under it sits in triode for the whole on part and must read negative.
    # The enable falls over 200 ps, as a CMOS edge would.
    cells = TAIL_CELLS.replace("XM2  e2   en    s2   vss  sg13_hv_nmos w=40u l=0.5u",
                               "XM2  e2   en    s2   vss  sg13_hv_nmos w=1u l=8u")
    (tmp_path / "cells.sp").write_text(cells)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                         + "".join(f"osdi {path}\n" for path in OSDI))
    deck = "\n".join([
        "switched tail in triode case",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".include cells.sp",
        "Vc c 0 2.0", "Vb b 0 1.5", "Vbias bias 0 0.9",
        "Ven en 0 PWL(0 2.5 0.4n 2.5 0.6n 0)",
        "XT c b bias en 0 tail_cell",
        "Ve1 xt.e1 0 0.6",
        ".end", ""])
    before, after = npn_stress.control_lines(deck, base=str(tmp_path))
    probe = ["print v(xt.s2) - @n.xt.xm3.nsg13_hv_nmos[vdss]"]
    control = [".control", "op"] + probe + before + ["tran 5p 1n"] + after + [".endc"]
    (tmp_path / "run.sp").write_text(deck.replace(".end\n", "\n".join(control) + "\n.end\n"))

    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    tails = npn_stress.read_output(run.stdout)[1]
    switched = float(re.search(r"^v\(xt.s2\) - \S+ = (\S+)", run.stdout, re.M)[1])
    assert switched < -0.05
    assert tails["xt.xm3"][0] == pytest.approx(switched, abs=0.02)


# -----------------------------------------------------------------------------
# Extracted fingers
# -----------------------------------------------------------------------------

FINGER_CELLS = """.subckt finger_cell c b bias en vss
XQ1  c    b     e1   vss  npn13G2 Nx=1
X0   {first}
X1   {second}
X2   e1   bias  vss  vss  sg13_hv_nmos w=10u l=0.5u
XQ2  c    b     e2   vss  npn13G2 Nx=1
X3   e2   en    s2   vss  sg13_hv_nmos w=10u l=0.5u
X4   s2   en    e2   vss  sg13_hv_nmos w=10u l=0.5u
X5   s2   bias  vss  vss  sg13_hv_nmos w=10u l=0.5u
X6   vss  bias  s2   vss  sg13_hv_nmos w=10u l=0.5u
X7   vss  bias  s2   vss  sg13_hv_nmos w=10u l=0.5u
X8   vss  bias  b    vss  sg13_hv_nmos w=10u l=0.5u
.ends finger_cell
"""
RIGHT = "e1   bias  vss  vss  sg13_hv_nmos w=10u l=0.5u"
REVERSED = "vss  bias  e1   vss  sg13_hv_nmos w=10u l=0.5u"


def finger_tails(tmp_path, first, second):
    (tmp_path / "cells.sp").write_text(FINGER_CELLS.format(first=first, second=second))
    deck = "finger case\n.include cells.sp\nXF c b bias en 0 finger_cell\n.end\n"
    npns, nmos = npn_stress.find_devices(deck, base=str(tmp_path))
    return npns, nmos, npn_stress.find_tails(npns, nmos)


@pytest.mark.parametrize("first, second", [(REVERSED, RIGHT), (RIGHT, REVERSED)])
def test_fingers_merge_to_one_tail_the_right_way_round(tmp_path, first, second):
    npns, nmos, tails = finger_tails(tmp_path, first, second)
    assert len(nmos) == 4
    tail = next(tail for tail in tails if tail.drain == "xf.e1")
    assert tail.source == "0" and tail.fingers == 3 and not tail.switches
    assert tail.instance == ("xf.x1" if first == REVERSED else "xf.x0")


def test_switched_tail_compares_all_fingers(tmp_path):
    npns, nmos, tails = finger_tails(tmp_path, RIGHT, RIGHT)
    tail = next(tail for tail in tails if tail.drain == "xf.s2")
    assert tail.instance == "xf.x5" and tail.fingers == 3
    assert tail.switches == ("xf.x3",) and tail.switch_fingers == (2,)
    lines = npn_stress.stress_lines(npns, tails)
    own = lines[lines.index("let tail_ids = @n.xf.x5.nsg13_hv_nmos[ids]"):]
    assert ("let tail_out = tail_out + (abs(2 * @n.xf.x3.nsg13_hv_nmos[ids] - "
            "3 * tail_ids) gt (0.1 * 3 * tail_ids))") in own[:own.index('let tail_mean = mean(tail_ids)')]
    # the bias finger reversed onto ground is no switch of any tail
    assert all("xf.x8" not in tail.switches for tail in tails)


def test_tail_with_every_finger_reversed_fails(tmp_path):
    (tmp_path / "cells.sp").write_text(".subckt lone c b bias vss\nXQ1 c b e1 vss npn13G2 Nx=1\n"
                                       "X0 vss bias e1 vss sg13_hv_nmos w=10u l=0.5u\n"
                                       "X1 vss bias e1 vss sg13_hv_nmos w=10u l=0.5u\n.ends lone\n")
    deck = "lone case\n.include cells.sp\nXL c b bias vss lone\nVss vss 0 0\n.end\n"
    with pytest.raises(npn_stress.StressError, match="wrong sign"):
        npn_stress.find_devices(deck, base=str(tmp_path))


def test_single_device_on_an_emitter_and_ground_emitters_stand(tmp_path):
    # a diode-connected npn puts its emitter on the substrate node, and a
    # lone device with its source on an emitter is no tail
    (tmp_path / "cells.sp").write_text(".subckt bias_like iref vss\nXQ1 iref iref vss vss npn13G2 Nx=1\n"
                                       "XM1 iref iref vss vss sg13_hv_nmos w=10u l=0.5u\n"
                                       "XQ2 vcc iref e2 vss npn13G2 Nx=1\n"
                                       "XM2 out iref e2 vss sg13_hv_nmos w=10u l=0.5u\n.ends bias_like\n")
    deck = "bias case\n.include cells.sp\nXB iref vss bias_like\nVss vss 0 0\n.end\n"
    npns, nmos = npn_stress.find_devices(deck, base=str(tmp_path))
    assert [device.instance for device in nmos] == ["xb.xm1", "xb.xm2"]
    assert npn_stress.find_tails(npns, nmos) == []
