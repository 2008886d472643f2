#!/usr/bin/env python3
# =============================================================================
# training_trace.py  trim code against clock cycles at each corner
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import corner_header  # noqa: E402
import trim_fit       # noqa: E402

CORNERS = ("typical", "slow", "cold", "fast")
CELLS = ("bias", "static_ls", "trim_dac", "replica", "strongarm")
HARNESS = ["rtl/*.sv", "model/trim_dac.sv", "model/replica.sv", "model/strongarm.sv",
           "tb/trim_run.sv"]
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
COLOURS = {"typical": "tab:blue", "slow": "tab:red", "cold": "tab:green", "fast": "tab:purple"}

TRACE_LINE = re.compile(r"^trace cycle (\d+) code (\d+) swap ([01])\s*$", re.M)


class TraceError(Exception):
    pass


# -----------------------------------------------------------------------------
# Harness output
# -----------------------------------------------------------------------------

def read_trace(text):
    """(cycle, code, swap) of every compare, refused when empty or out of order."""
    steps = [(int(cycle), int(code), int(swap)) for cycle, code, swap in TRACE_LINE.findall(text)]
    if not steps:
        raise TraceError("trim_run printed no trace")
    cycles = [step[0] for step in steps]
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise TraceError("trace cycles not increasing")
    if any(not 0 <= step[1] < trim_fit.CODES for step in steps):
        raise TraceError("trace code off the DAC")
    return steps


def read_figure(text, name):
    found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise TraceError(f"trim_run printed {len(found)} lines of {name}")
    return int(found[0])


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(command, folder):
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    (Path(folder) / f"{Path(command[0]).name}.log").write_text(
        done.stdout + "\n---- stderr ----\n" + done.stderr)
    if done.returncode != 0:
        raise TraceError(f"{command[0]} exit {done.returncode} in {folder}")
    return done.stdout


def prepare(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    header = folder / "header.spice"
    header.write_text(corner_header.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    return header, netlist


def build(folder):
    sources = []
    for pattern in HARNESS:
        found = sorted(str(path) for path in ROOT.glob(pattern))
        if not found:
            raise TraceError(f"no {pattern}")
        sources += found
    image = folder / "trim_run.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + sources, folder)
    return image


def corner_trace(folder, corner, image):
    header, netlist = prepare(folder, corner)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    result = trim_fit.fit(str(folder), str(header), str(netlist))
    text = run(["vvp", "-n", str(image)] + trim_fit.plusargs(result["params"], result["vos"])
               + ["+trace"], folder)
    return read_run(text, corner)


def read_run(text, corner):
    """Compares, trim code and the cycle at which the trim step ended."""
    if read_figure(text, "final_state") != 5:
        raise TraceError(f"{corner}: sequencer did not reach mission")
    end = sum(read_figure(text, f"cycles_{step}") for step in ("reset", "bias_wait", "trim"))
    return read_trace(text), read_figure(text, "trim_code"), end


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def plot(traces, output):
    figure, panels = plt.subplots(len(traces), 1, figsize=(6.0, 5.2), dpi=100, sharex=True)
    for axes, (corner, (steps, code, end)) in zip(panels, traces.items()):
        cycles = [step[0] for step in steps] + [end]
        codes = [step[1] for step in steps] + [code]
        axes.step(cycles, codes, where="post", color=COLOURS[corner], linewidth=1.3)
        for marker, swap in (("o", 0), ("x", 1)):
            points = [step for step in steps if step[2] == swap]
            axes.plot([step[0] for step in points], [step[1] for step in points], marker,
                      color=COLOURS[corner], markersize=4, linestyle="none")
        axes.axhline(trim_fit.MID_CODE, color="0.6", linewidth=0.8, linestyle=":")
        axes.set_ylim(trim_fit.MID_CODE - 8, trim_fit.MID_CODE + 8)
        axes.set_ylabel("code", fontsize=8)
        axes.text(0.01, 0.8, f"{corner}, trim code {code}", transform=axes.transAxes, fontsize=8)
        axes.grid(True, linewidth=0.4, alpha=0.5)
        axes.tick_params(labelsize=8)
    panels[-1].set_xlabel("clk125 cycles after reset (o normal, x exchanged inputs)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="trim code against clock cycles at each corner")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "training_trace.png"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "training_trace"))
    parser.add_argument("--from-logs", action="store_true",
                        help="plot the harness logs of the last run in --dir without simulating")
    args = parser.parse_args()
    base = Path(args.dir).resolve()
    base.mkdir(parents=True, exist_ok=True)
    image = None if args.from_logs else build(base)
    traces = {}
    for corner in CORNERS:
        if args.from_logs:
            log = base / corner / "vvp.log"
            if not log.is_file():
                raise TraceError(f"{log} missing")
            traces[corner] = read_run(log.read_text().split("---- stderr ----")[0], corner)
        else:
            traces[corner] = corner_trace(base / corner, corner, image)
        steps, code, end = traces[corner]
        print(f"{corner}: code {code}, {len(steps)} compares, trim step ended at cycle {end}")
    plot(traces, args.output)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TraceError, trim_fit.FitError) as error:
        print(f"training_trace failed: {error}", file=sys.stderr)
        sys.exit(1)
