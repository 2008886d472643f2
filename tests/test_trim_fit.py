# =============================================================================
# test_trim_fit.py  trim model fit, comparator search and planted offset
# =============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import corner_header  # noqa: E402
import trim_fit       # noqa: E402

# balance at 440 uA falls half a step below code 33
TRUE = {"vcc": 2.5, "i_fixed": 328.28e-6, "i_msb": 880e-6, "r_lsb": 352.0, "r_msb": 352.0,
        "ratio": 0.5, **{f"i_bit{k}": 3.44e-6 * (1 << k) for k in range(6)}}


def synthetic_points(params):
    """Sweep rows as the blocks deck writes them, from a known model."""
    rows = []
    for code in range(trim_fit.CODES):
        i_lsb = trim_fit.lsb_current(params, code)
        v_msb = params["vcc"] - params["r_msb"] * params["i_msb"]
        v_mid = params["vcc"] - params["ratio"] * (params["vcc"] - v_msb)
        rows.append([code, i_lsb, params["i_msb"], params["vcc"],
                     params["vcc"] - params["r_lsb"] * i_lsb, v_msb, v_mid])
    return np.array(rows)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_known_model():
    params, misfit, _ = trim_fit.fit_points(synthetic_points(TRUE))
    for key, value in TRUE.items():
        assert params[key] == pytest.approx(value, rel=1e-9), key
    assert misfit < 1e-9


def test_fit_separates_bits():
    # a DAC whose bit 5 is twice its weight must be seen as such
    broken = dict(TRUE, i_bit5=2 * TRUE["i_bit5"])
    params, _, _ = trim_fit.fit_points(synthetic_points(broken))
    assert params["i_bit5"] == pytest.approx(2 * TRUE["i_bit5"], rel=1e-9)
    assert params["i_bit4"] == pytest.approx(TRUE["i_bit4"], rel=1e-9)


def test_flip_code_known_answer():
    params, _, circuit = trim_fit.fit_points(synthetic_points(TRUE))
    codes = np.arange(trim_fit.CODES)
    assert trim_fit.flip_code(circuit, codes) == 33
    # a 3.44 uA step is 1.21 mV, so 5 mV of offset moves the flip 4 codes
    assert trim_fit.flip_code(circuit, codes, offset=5e-3) == 29
    assert trim_fit.flip_code(circuit, codes, offset=-5e-3) == 37
    assert trim_fit.flip_code(circuit[::-1], codes[::-1]) == 33


def test_step_and_margin():
    step = trim_fit.step_volts(TRUE)
    assert step == pytest.approx(352.0 * 3.44e-6, rel=1e-9)
    assert trim_fit.code_margin(32, 5e-3, step) == pytest.approx(31 - 15e-3 / step)
    assert trim_fit.code_margin(10, 5e-3, step) == pytest.approx(10 - 15e-3 / step)
    with pytest.raises(trim_fit.FitError):
        trim_fit.code_margin(32, 5e-3, 0.0)


def test_plusargs():
    args = trim_fit.plusargs(TRUE, -1.5e-3)
    assert args[0].startswith("+vcc=2.5") and args[-1] == "+vos=-1.500000000e-03"
    assert len(args) == 13
    broken = dict(TRUE)
    del broken["ratio"]
    with pytest.raises(trim_fit.FitError):
        trim_fit.plusargs(broken, 0.0)


def test_fit_refuses_garbled_points():
    points = synthetic_points(TRUE)
    points[3, 1] = np.nan
    with pytest.raises(trim_fit.FitError):
        trim_fit.fit_points(points)
    with pytest.raises(trim_fit.FitError):
        trim_fit.fit_points(synthetic_points(TRUE)[:, :6])
    with pytest.raises(trim_fit.FitError):
        trim_fit.fit_points(synthetic_points(TRUE)[[0, 1, 2, 4, 8, 16, 32, 63]][[0, 1, 2, 3]])


@pytest.mark.parametrize("text", ["", "0 1 2\n", "x\n" * 64])
def test_read_points_garbled_fails(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    with pytest.raises(trim_fit.FitError):
        trim_fit.read_points(str(path))


def test_read_points_missing_fails(tmp_path):
    with pytest.raises(trim_fit.FitError):
        trim_fit.read_points(str(tmp_path / "absent.txt"))


# -----------------------------------------------------------------------------
# Comparator search
# -----------------------------------------------------------------------------

def test_search_flip_known_answer_both_orders():
    steps = [(0.0, True), (-0.03, False), (-0.015, True), (-0.0225, False), (-0.01875, False)]
    flip, width = trim_fit.search_flip(steps)
    assert flip == pytest.approx(-0.016875)
    assert width == pytest.approx(0.00375)
    assert trim_fit.search_flip(steps[::-1]) == (flip, width)


@pytest.mark.parametrize("steps", [[(0.0, True), (0.01, True)], [(0.0, False)],
                                   [(0.0, True), (0.01, False)]])
def test_search_flip_refuses(steps):
    with pytest.raises(trim_fit.FitError):
        trim_fit.search_flip(steps)


def test_offset_sigma_from_the_kit():
    header = corner_header.header("typical")
    netlist = (ROOT / "cells" / "strongarm.sp").read_text()
    # pair 64 um2, latch nMOS and pMOS 16 um2, four precharge pMOS 32 um2
    expect = np.sqrt(2 * 7e-3 ** 2 / 64 + 2 * 7e-3 ** 2 / 16 + 2 * 4.5e-3 ** 2 / 16
                     + 4 * 4.5e-3 ** 2 / 32)
    assert trim_fit.offset_sigma(header, netlist) == pytest.approx(expect, rel=1e-6)
    assert 3.5e-3 < expect < 3.6e-3
    with pytest.raises(trim_fit.FitError):
        trim_fit.offset_sigma(header, netlist.replace("inp", "in1"))


def test_header_param():
    assert trim_fit.header_param(".param vcc=2.375\n", "vcc") == 2.375
    with pytest.raises(trim_fit.FitError):
        trim_fit.header_param(".param vdd=1.2\n", "vcc")


# -----------------------------------------------------------------------------
# Planted offset, transistors and RTL
# -----------------------------------------------------------------------------

def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def code_found(folder, cells_dir):
    import trim_logic
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(corner_header.header("typical") + ".option seed=1\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((cells_dir / f"{cell}.sp").read_text()
                               for cell in ("bias", "static_ls", "trim_dac", "replica", "strongarm")))
    result = trim_fit.fit(str(folder), str(header), str(netlist))
    return trim_logic.run(str(folder), result)


@pytest.mark.ngspice
def test_planted_replica_offset_moves_the_code(tmp_path, ngspice, monkeypatch):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on the PATH")
    spiceinit(tmp_path)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))

    copy = tmp_path / "copy"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "replica.sp", copy / "cells" / "replica.sp")
    for cell in ("bias", "static_ls", "trim_dac", "strongarm"):
        shutil.copy(ROOT / "cells" / f"{cell}.sp", copy / "cells" / f"{cell}.sp")
    patch = ROOT / "tests" / "cases" / "replica_offset.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    assert (copy / "cells" / "replica.sp").read_text() != (ROOT / "cells" / "replica.sp").read_text()

    clean = code_found(tmp_path / "clean", ROOT / "cells")
    planted = code_found(tmp_path / "planted", copy / "cells")
    assert clean["final_state"] == 5 and planted["final_state"] == 5

    # a 20 percent heavier LSB-side load reads as too much LSB current
    assert planted["trim_code"] <= clean["trim_code"] - 6
