#!/usr/bin/env python3
# =============================================================================
# logic.py  logic bench, reset test and RTL read in Yosys
# =============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cell_netlist  # noqa: E402
import pam4     # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODELS = [ROOT / "model" / name for name in ("trim_dac.sv", "replica.sv", "strongarm.sv", "bias.sv")]
TOP = "lane_logic"
LINE_SYMBOLS = 1024             # 128 bits a line, as tb/logic_bench.sv expects

HARNESS_ARGS = {
    "vcc": 2.5, "i_fixed": 3.3e-4, "i_bit0": 3.44e-6, "i_bit1": 6.9e-6, "i_bit2": 1.38e-5,
    "i_bit3": 2.75e-5, "i_bit4": 5.5e-5, "i_bit5": 1.1e-4, "i_msb": 8.8e-4,
    "r_lsb": 640.0, "r_msb": 640.0, "ratio": 0.5, "vos": 0.0,
}
HARNESS_NAMES = (["trim_code", "flip_code_normal", "flip_code_swapped", "final_state",
                  "status_mission", "status_failed", "status_trim_range", "status_trim_end",
                  "status_prbs_error"]
                 + [f"{kind}_{step}" for step in ("reset", "bias_wait", "trim", "tap_load", "prbs_check")
                    for kind in ("status_timeout", "cycles", "timeout")])


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Output reading
# -----------------------------------------------------------------------------

def parse_figures(text, names):
    """Integer figures printed as 'name = number'; each name exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} = {value} is not an integer")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("no line for " + ", ".join(missing))
    return figures


def subcircuit_ports(text):
    """Port names of every .subckt, continuation lines joined."""
    return {name: cell["ports"] for name, cell in cell_netlist.subcircuits(text).items()}


def numbered_ports(ports, stem):
    """How many of stem0, stem1, ... a port list holds, refused when not contiguous."""
    found = sorted(int(p[len(stem):]) for p in ports if re.fullmatch(rf"{stem}\d+", p))
    if found != list(range(len(found))):
        raise BenchError(f"{stem} ports {found} are not numbered from 0 without gaps")
    return len(found)


def tap_inputs(ports):
    """Taps of the predriver, one input pair each, in port order; d_p/d_n is its output."""
    return [port[:-2] for port in ports
            if port.endswith("_p") and port != "d_p" and port[:-2] + "_n" in ports]


def port_widths(netlist_json, top):
    modules = netlist_json.get("modules", {})
    if top not in modules:
        raise BenchError(f"Yosys wrote no module {top}")
    return {name: len(port["bits"]) for name, port in modules[top]["ports"].items()}


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error}")
    (folder / log_name).write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    return result


def compile_tb(folder, name, sources):
    output = folder / f"{name}.vvp"
    result = run(["iverilog", "-g2012", "-o", str(output)] + [str(s) for s in sources],
                 folder, f"{name}_compile.log")
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed on {name} (exit {result.returncode}), see {name}_compile.log")
    return output


def simulate(folder, name, vvp, plusargs, expect_success=True):
    result = run(["vvp", "-n", str(vvp)] + plusargs, folder, f"{name}.log")
    if expect_success and result.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {result.returncode}), see {name}.log")
    return result


def read_rtl(folder):
    """Yosys reads the RTL through read_slang and gives the top's port widths."""
    script = (f"read_slang {' '.join(str(p) for p in RTL)} --top {TOP}; "
              f"hierarchy -check -top {TOP}; proc; check -assert; write_json rtl.json")
    result = run(["yosys", "-q", "-p", script], folder, "yosys.log")
    if result.returncode != 0:
        raise BenchError(f"Yosys failed to read the RTL (exit {result.returncode}), see yosys.log")
    try:
        return port_widths(json.loads((folder / "rtl.json").read_text()), TOP)
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"Yosys output unreadable: {error}")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench():
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if not folder.is_dir() or not netlist.is_file():
        raise BenchError(f"{folder} or {netlist} does not exist")

    # the cells that the logic drives, against the RTL's ports
    cells = subcircuit_ports(netlist.read_text())
    for cell in ("trim_dac", "predriver"):
        if cell not in cells:
            raise BenchError(f"subcircuit {cell} is not in the netlist")
    widths = read_rtl(folder)
    code_ports = numbered_ports(cells["trim_dac"], "code")
    enable_ports = numbered_ports(cells["predriver"], "en")
    if widths.get("trim") != code_ports:
        raise BenchError(f"RTL trim has {widths.get('trim')} bits, trim_dac {code_ports} code ports")
    if widths.get("sel") != 16 * enable_ports:
        raise BenchError(f"RTL sel has {widths.get('sel')} bits, 16 predrivers {16 * enable_ports} enables")

    # one final-mux enable a tap, and two predriver enables (signs) a tap
    taps = tap_inputs(cells["predriver"])
    if 2 * len(taps) != enable_ports:
        raise BenchError(f"predriver has {len(taps)} tap inputs ({', '.join(taps)}) for {enable_ports} enables")
    if widths.get("mux_on") != len(taps):
        raise BenchError(f"RTL mux_on has {widths.get('mux_on')} bits, predriver {len(taps)} taps")

    # line streams of the lane's sources
    lines = pam4.line_bits(pam4.symbols(LINE_SYMBOLS))
    with open(folder / "lines.txt", "w") as handle:
        handle.write("// generated by benches/logic.py from scripts/pam4.py line_bits\n")
        for bits in lines:
            handle.write("".join(str(bit) for bit in bits) + "\n")

    # self-checking bench
    vvp = compile_tb(folder, "logic_bench", RTL + MODELS + [ROOT / "tb" / "logic_bench.sv"])
    result = simulate(folder, "logic_bench", vvp, [f"+lines={folder / 'lines.txt'}"])
    figures = parse_figures(result.stdout, ["failures", "checks", "trim_fail_flagged", "bias_fail_flagged",
                                            "line_bits_compared", "line_bit_errors"])
    if figures["line_bits_compared"] != 16 * len(lines[0]):
        raise BenchError(f"{figures['line_bits_compared']} line bits compared, {16 * len(lines[0])} written")

    # harness as the model and trim benches run it
    harness = compile_tb(folder, "trim_run", RTL + MODELS + [ROOT / "tb" / "trim_run.sv"])
    plusargs = [f"+{name}={value:g}" for name, value in HARNESS_ARGS.items()]
    nominal = parse_figures(simulate(folder, "trim_run", harness, plusargs).stdout, HARNESS_NAMES)
    short = simulate(folder, "trim_run_missing", harness, plusargs[:-1], expect_success=False)
    wide = [arg.replace("ratio=0.5", "ratio=0.7") for arg in plusargs]
    failed = parse_figures(simulate(folder, "trim_run_failed", harness, wide).stdout, HARNESS_NAMES)
    harness_checks = [
        nominal["final_state"] == 5 and nominal["status_mission"] == 1,
        nominal["trim_code"] == 32,
        short.returncode != 0 and "+vos=<real> is required" in short.stdout + short.stderr,
        failed["final_state"] == 7 and failed["status_trim_range"] == 1,
    ]
    figures["checks"] += len(harness_checks)
    figures["failures"] += harness_checks.count(False)

    # reset test
    vvp = compile_tb(folder, "reset_test", RTL + [ROOT / "tb" / "reset_test.sv"])
    reset = parse_figures(simulate(folder, "reset_test", vvp, []).stdout, ["reset_unknown_outputs"])
    figures.update(reset)
    figures["rtl_trim_bits"] = widths["trim"]
    figures["rtl_enable_bits"] = widths["sel"]
    figures["rtl_final_mux_enables"] = widths["mux_on"]
    return figures


def main():
    try:
        figures = bench()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("failures", "checks", "trim_fail_flagged", "bias_fail_flagged", "reset_unknown_outputs",
                 "line_bits_compared", "line_bit_errors", "rtl_trim_bits", "rtl_enable_bits",
                 "rtl_final_mux_enables"):
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
