#!/usr/bin/env python3
# =============================================================================
# trim_logic.py  RTL trim loop around the fitted trim models
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim_fit  # noqa: E402

SOURCES = ["rtl/*.sv", "model/trim_dac.sv", "model/replica.sv", "model/strongarm.sv",
           "tb/trim_run.sv"]
STEPS   = ("reset", "bias_wait", "trim", "tap_load", "prbs_check")
NAMES   = (["trim_code", "flip_code_normal", "flip_code_swapped", "final_state",
            "status_failed", "status_trim_range"]
           + [f"{kind}_{step}" for step in STEPS for kind in ("cycles", "timeout")])
STATES  = {0: "reset", 1: "bias_wait", 2: "trim", 3: "tap_load", 4: "prbs_check",
           5: "mission", 7: "failed"}
MISSION = 5


class TrimError(Exception):
    pass


# -----------------------------------------------------------------------------
# Harness output
# -----------------------------------------------------------------------------

def parse(text):
    """Figures that trim_run prints, each exactly once and as an integer."""
    figures = {}
    for name in NAMES:
        lines = re.findall(rf"^{name}\s*=(.*)$", text, re.M)
        if len(lines) != 1:
            raise TrimError(f"trim_run printed {len(lines)} lines of {name}")
        match = re.fullmatch(r"\s*(-?\d+)\s*", lines[0])
        if not match:
            raise TrimError(f"trim_run printed {name} as '{lines[0].strip()}'")
        figures[name] = int(match.group(1))
    return figures


def state_name(code):
    return STATES.get(code, f"unknown state {code}")


def require_mission(figures):
    """Refuse a run that did not end in mission, or that flagged a failure."""
    state = figures["final_state"]
    if state != MISSION or figures["status_failed"]:
        raise TrimError(f"sequencer ended in {state_name(state)}, status_failed "
                        f"{figures['status_failed']}, not mission")
    return figures


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def tool(command, folder, log_name):
    """stdout of one Icarus step; the log keeps stdout and stderr apart."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    Path(folder, log_name).write_text(done.stdout + "\n---- stderr ----\n" + done.stderr)
    if done.returncode != 0:
        raise TrimError(f"{command[0]} exit {done.returncode}, see {Path(folder, log_name)}")
    for line in (done.stdout + "\n" + done.stderr).splitlines():
        if re.search(r"\berror\b|\bfatal\b", line, re.I):
            raise TrimError(f"{command[0]}: {line.strip()}")
    return done.stdout


def run(run_dir, fitted):
    """Sequencer and trim loop in Icarus around one fitted replica, DAC and comparator."""
    sources = []
    for pattern in SOURCES:
        found = sorted(str(path) for path in ROOT.glob(pattern))
        if not found:
            raise TrimError(f"no {pattern}")
        sources += found
    folder = Path(run_dir, "trim_run").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_run.vvp"
    image.unlink(missing_ok=True)
    tool(["iverilog", "-g2012", "-o", str(image)] + sources, folder, "iverilog.log")
    if not image.is_file():
        raise TrimError("iverilog wrote no image")
    try:
        args = trim_fit.plusargs(fitted["params"], fitted["vos"])
    except trim_fit.FitError as error:
        raise TrimError(str(error)) from None
    return parse(tool(["vvp", "-n", str(image)] + args, folder, "vvp.log"))


def trim(run_dir, header, netlist):
    """Fit at the corner of header, then run the logic; returns the fit and the figures."""
    try:
        fitted = trim_fit.fit(os.fspath(run_dir), os.fspath(header), os.fspath(netlist))
    except trim_fit.FitError as error:
        raise TrimError(f"trim fit: {error}") from None
    return fitted, run(run_dir, fitted)
