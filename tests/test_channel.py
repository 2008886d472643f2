# =============================================================================
# test_channel.py  insertion-loss measurement of the model bench
# =============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


def t_pad(loss_db, z0=50.0):
    """Series and shunt resistors of a matched T attenuator."""
    k = 10 ** (loss_db / 20)
    return z0 * (k - 1) / (k + 1), 2 * z0 * k / (k * k - 1)


def pad_netlist(path, loss_db):
    series, shunt = t_pad(loss_db)
    rows = [".subckt channel in_p in_n out_p out_n gnd"]
    for side in ("p", "n"):
        rows += [
            f"Rin_{side}   in_{side}  mid_{side}  {series:.6g}",
            f"Rout_{side}  mid_{side} out_{side}  {series:.6g}",
            f"Rmid_{side}  mid_{side} gnd         {shunt:.6g}",
        ]
    rows += [".ends channel", ""]
    path.write_text("\n".join(rows))
    return path


@pytest.fixture
def run_dir(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    return tmp_path


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("loss_db", [10.0, 3.0])
def test_attenuator_reads_its_loss(run_dir, loss_db):
    netlist = pad_netlist(run_dir / "pad.sp", loss_db)
    assert model.channel_loss(run_dir, [netlist]) == pytest.approx(loss_db, abs=0.1)


def test_through_reads_zero(run_dir):
    netlist = run_dir / "through.sp"
    netlist.write_text(".subckt channel in_p in_n out_p out_n gnd\n"
                       "Rp in_p out_p 1m\nRn in_n out_n 1m\n.ends channel\n")
    assert model.channel_loss(run_dir, [netlist]) == pytest.approx(0.0, abs=0.01)


def test_sweep_returns_every_point(run_dir):
    netlist = pad_netlist(run_dir / "pad.sp", 6.0)
    frequency, loss = model.insertion_loss(run_dir, [netlist], sweep="dec 5 1e7 1e10")
    assert len(frequency) == 16
    assert frequency[0] == pytest.approx(1e7)
    assert all(math.isclose(x, 6.0, abs_tol=0.1) for x in loss)


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_missing_ngspice_fails(run_dir):
    netlist = pad_netlist(run_dir / "pad.sp", 10.0)
    with pytest.raises(model.BenchError):
        model.insertion_loss(run_dir, [netlist], ngspice="ngspice_not_installed")


def test_missing_subcircuit_fails(run_dir):
    netlist = run_dir / "empty.sp"
    netlist.write_text("* no subcircuit here\n")
    with pytest.raises(model.BenchError):
        model.channel_loss(run_dir, [netlist])


def test_missing_include_fails(run_dir):
    with pytest.raises(model.BenchError):
        model.channel_loss(run_dir, [run_dir / "absent.sp"])


def test_stale_output_is_not_reused(run_dir):
    (run_dir / "loss.txt").write_text(" frequency far far\n 8e9 0.25 0\n")
    netlist = run_dir / "empty.sp"
    netlist.write_text("* no subcircuit here\n")
    with pytest.raises(model.BenchError):
        model.channel_loss(run_dir, [netlist])


@pytest.mark.parametrize("text", [
    "",
    " frequency far far\n",
    " time far\n 0 1\n",
    " frequency far far\n 8e9 0.25\n",
    " frequency far far\n 8e9 0.25 zero\n",
    " frequency far far\n 8e9 nan 0\n",
    "Error: something\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "loss.txt"
    path.write_text(text)
    with pytest.raises(model.BenchError):
        model.read_complex(path, "frequency")


def test_absent_table_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.read_complex(tmp_path / "loss.txt", "frequency")


def test_bench_without_netlist_exits_nonzero(run_dir):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(run_dir)
    env["SIGNOFF_HEADER"] = str(run_dir / "header.spice")
    (run_dir / "header.spice").write_text(".temp 25\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "channel_loss_db" not in result.stdout
