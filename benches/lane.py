#!/usr/bin/env python3
# =============================================================================
# lane.py  transistor lane bench, PRBS7 from lines to far end
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import decoder      # noqa: E402
import npn_stress   # noqa: E402
import pam4         # noqa: E402

# -----------------------------------------------------------------------------
# Stimulus and timing
# -----------------------------------------------------------------------------

UI = 62.5e-12
LINE_BIT = 8 * UI
SYMBOLS = 140
BIT_RATE = 32e9

# bench clock phases: time of the first rising crossing of ckX_p over ckX_n,
# on the time base where ck1g rises at n * 1 ns
CK2_PHASE = 100e-12
CK4_PHASE = 245e-12
CK8_PHASE = 70e-12
CK2_EDGE = 40e-12
CK4_EDGE = 25e-12
CK8_EDGE = 15e-12
CLOCK_SWING = 0.6
CLOCK_SOURCE_OHM = 50.0

IREF = 100e-6
RAMP = 0.2e-9
CLOCK_START = 13e-9
SETTLE = 15e-9
STOP = SETTLE + 18 * LINE_BIT + 4.5e-9

# package network, per supply
PACKAGE_SUPPLY = (0.8, 0.8e-9)
PACKAGE_GROUND = (0.2, 0.2e-9)
TRIM_CODE = 32


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"lane: {name} is not set")
    return value


def run_branch(run_dir):
    """Characterise the CMOS branch at this corner with its own bench."""
    branch_dir = run_dir / "branch"
    branch_dir.mkdir(exist_ok=True)
    child = dict(os.environ, SIGNOFF_DIR=str(branch_dir))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "branch.py"), "--bits", "32"],
                            env=child, capture_output=True, text=True, cwd=ROOT)
    (run_dir / "branch.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"lane: branch bench failed, see {run_dir / 'branch.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("rout_ohm", "rise_ps", "fall_ps", "delay_ps", "power_mw", "bit_errors"):
        if name not in figures:
            sys.exit(f"lane: branch bench printed no {name}")
    return figures


def bias_point(run_dir, header, netlist, vcc):
    """DC levels of the bias cell alone, the lane's initial conditions there."""
    nodes = {"iref": "iref", "xlane.nbias": "nbias", "xlane.xbias.pg": "xbias.pg"}
    deck = run_dir / "bias_point.sp"
    deck.write_text("\n".join([
        "bias cell operating point",
        f".include {header}",
        f".include {netlist}",
        f"Vvcc vcc 0 {vcc - 0.15}",
        f"Iref vcc iref {IREF}",
        "Xbias iref nbias vcc 0 bias",
        ".control", "op", *[f"print v({local})" for local in nodes.values()], ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "bias_point.log").write_text(result.stdout + result.stderr)
    levels = {}
    for node, local in nodes.items():
        match = re.search(rf"^v\({re.escape(local)}\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if result.returncode != 0 or not match:
            sys.exit(f"lane: bias operating point gave no v({local})")
        levels[node] = float(match.group(1))
    return levels


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def tap_enables(path):
    """Register bits sel[6s+k] of the tap map, k = 2*tap + (sign is minus)."""
    taps = {"pre": 0, "main": 1, "post": 2}
    bits = [0] * 96
    seen = set()
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in taps or fields[2] not in "+-":
            sys.exit(f"lane: bad tap map line '{line}'")
        slice_index = int(fields[0])
        if not 0 <= slice_index < 16 or slice_index in seen:
            sys.exit(f"lane: bad slice {slice_index} in tap map")
        seen.add(slice_index)
        bits[6 * slice_index + 2 * taps[fields[1]] + (fields[2] == "-")] = 1
    if len(seen) != 16:
        sys.exit("lane: tap map does not cover 16 slices")
    return bits


def clock_source(lines, name, period, phase, edge):
    """Differential bench clock, 50 ohm a side, rising crossing at phase.

    The sources sit on the bench VCC, so their common mode follows it
    through the power-up ramp.
    """
    high, low = -0.95 + CLOCK_SWING / 4, -0.95 - CLOCK_SWING / 4
    ramp = edge / 0.6
    width = period / 2 - ramp
    delay = CLOCK_START + (phase - ramp / 2) % period
    lines.append(f"V{name}p {name}src_p vcc_board PULSE({low:.4f} {high:.4f} {delay:.4e} {ramp:.3e} {ramp:.3e} "
                 f"{width:.4e} {period:.4e})")
    lines.append(f"V{name}n {name}src_n vcc_board PULSE({high:.4f} {low:.4f} {delay:.4e} {ramp:.3e} {ramp:.3e} "
                 f"{width:.4e} {period:.4e})")
    lines.append(f"R{name}p {name}src_p {name}_p {CLOCK_SOURCE_OHM}")
    lines.append(f"R{name}n {name}src_n {name}_n {CLOCK_SOURCE_OHM}")


def build_deck(run_dir, header, netlist, branch, symbols, vcc, vdd, bias):
    lines = ["pamdrv13 lane, PRBS7 from the eighth-rate lines to the far end",
             f".include {header}",
             f".include {netlist}"]
    for parent in ("cells/ecl_mux2.sp", "cells/tap_chain.sp", "benches/lane_top.sp"):
        lines.append(f".include {ROOT / parent}")
    lines.append("")

    lines.append("* supplies through the package")
    lines.append(f"Vvcc vcc_board 0 PWL(0 0 {RAMP:.3e} {vcc})")
    lines.append(f"Vvdd vdd_board 0 PWL(0 0 {RAMP:.3e} {vdd})")
    for supply in ("vcc", "vdd"):
        lines.append(f"Rpkg_{supply} {supply}_board {supply}_pkg {PACKAGE_SUPPLY[0]}")
        lines.append(f"Lpkg_{supply} {supply}_pkg {supply}_die {PACKAGE_SUPPLY[1]}")
    lines.append(f"Rpkg_vss vss_die vss_pkg {PACKAGE_GROUND[0]}")
    lines.append(f"Lpkg_vss vss_pkg 0 {PACKAGE_GROUND[1]}")
    lines.append("")

    lines.append("* reference current, 1 Meg source resistance")
    lines.append(f"Iref vcc_board iref {IREF}")
    lines.append("Rref vcc_board iref 1Meg")
    lines.append("* The slice powers up from zero, as no operating point of some 900 HBTs")
    lines.append("* converged reliably. The tail gate line carries about 40 pF, so the bias")
    lines.append("* nodes start at their DC levels, and clocks and data wait for the rest.")
    lines.append(".ic " + " ".join(f"v({node})={volts:.4f}" for node, volts in bias.items()))
    lines.append("")

    lines.append("* register bits, logic outputs through 1 k")
    lines.append(f"Vreg_high reg_high 0 PWL(0 0 {RAMP:.3e} {vdd})")
    lines.append("Vreg_low reg_low 0 0")
    for k, bit in enumerate(tap_enables(ROOT / "settings" / "tap_map.txt")):
        lines.append(f"Rsel{k} {'reg_high' if bit else 'reg_low'} sel{k} 1k")
    for k in range(6):
        bit = (TRIM_CODE >> k) & 1
        lines.append(f"Rcode{k} {'reg_high' if bit else 'reg_low'} code{k} 1k")
    lines.append("")

    lines.append("* eighth-rate lines, the branch's measured resistance, edges and delay")
    rout = branch["rout_ohm"]
    edge = 0.5 * (branch["rise_ps"] + branch["fall_ps"]) * 1e-12
    start = SETTLE + branch["delay_ps"] * 1e-12
    for j, bits in enumerate(pam4.line_bits(symbols)):
        points = pam4.pwl_points(bits, LINE_BIT, start, edge, 0.0, vdd)
        # low through the power-up, first bit well before the data
        points[0:1] = [(0.0, 0.0), (CLOCK_START, 0.0), (CLOCK_START + edge / 0.6, points[0][1])]
        pwl = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)
        lines.append(f"Vline{j} linesrc{j} 0 PWL({pwl})")
        lines.append(f"Rline{j} linesrc{j} line{j} {rout:.1f}")
    lines.append("")

    lines.append("* bench clocks")
    clock_source(lines, "ck2", LINE_BIT, SETTLE + CK2_PHASE, CK2_EDGE)
    clock_source(lines, "ck4", LINE_BIT / 2, SETTLE + CK4_PHASE, CK4_EDGE)
    clock_source(lines, "ck8", LINE_BIT / 4, SETTLE + CK8_PHASE, CK8_EDGE)
    lines.append("")

    lines.append("* transmitter slice")
    ports = [f"line{j}" for j in range(16)] + ["ck2_p", "ck2_n", "ck4_p", "ck4_n", "ck8_p", "ck8_n"]
    ports += [f"sel{k}" for k in range(96)] + [f"code{k}" for k in range(6)]
    ports += ["iref", "pad_p", "pad_n", "vcc_die", "vdd_die", "vss_die"]
    lines.append("Xlane " + " ".join(ports) + " lane_top")
    lines.append("")

    lines.append("* channel and far end")
    lines.append("Xchannel pad_p pad_n far_p far_n 0 channel")
    lines.append("Xfar_p far_p vcc_board 0 pad_esd")
    lines.append("Xfar_n far_n vcc_board 0 pad_esd")
    lines.append("Rterm_p far_p vtt 50")
    lines.append("Rterm_n far_n vtt 50")
    lines.append(f"Vtt vtt 0 PWL(0 0 {RAMP:.3e} {vcc})")
    lines.append("")
    return lines


# -----------------------------------------------------------------------------
# Run and measure
# -----------------------------------------------------------------------------

SAVED = ["v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_n)", "v(vcc_die)", "i(vvcc)", "i(vvdd)", "i(vtt)"]


def control(lines, saves, stress_lines, window):
    start, stop = window
    lines.append(".options klu")
    lines.append(".control")
    lines.extend(saves)
    lines.append(f"tran 1p {STOP:.4e} {SETTLE:.4e} 2p uic")
    lines.append("if length(time) < 100")
    lines.append("  echo lane_error = transient stopped early")
    lines.append("end")
    lines.append("wrdata far.txt v(far_p)-v(far_n)")
    lines.append("wrdata pad.txt v(pad_p)-v(pad_n)")
    for supply in ("vcc", "vdd", "tt"):
        lines.append(f"meas tran i_{supply} avg i(V{supply}) from={start:.4e} to={stop:.4e}")
        lines.append(f"print i_{supply}")
    lines.append("meas tran vcc_die_min min v(vcc_die) from=0.2n to={0:.4e}".format(stop))
    lines.append("print vcc_die_min")
    lines.extend(stress_lines)
    lines.append(".endc")
    lines.append(".end")


def printed(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        sys.exit(f"lane: ngspice printed no {name}")
    return float(match.group(1))


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vcc, vdd = float(env("SIGNOFF_VCC")), float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")

    branch = run_branch(run_dir)
    symbols = pam4.symbols(SYMBOLS)

    bias = bias_point(run_dir, header, netlist, vcc)
    lines = build_deck(run_dir, header, netlist, branch, symbols, vcc, vdd, bias)
    deck_text = "\n".join(lines)
    saves, stress = npn_stress.control_lines(deck_text, base=run_dir, vectors=SAVED)
    window = (SETTLE + 2e-9, STOP - 0.5e-9)
    control(lines, saves, stress, window)
    deck = run_dir / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "lane.log").write_text(log)
    if result.returncode != 0 or "lane_error" in log:
        sys.exit(f"lane: ngspice failed at {corner}, see {run_dir / 'lane.log'}")

    # supplies: the source currents are negative when they deliver
    power_w = -(vcc * printed(log, "i_vcc") + vdd * printed(log, "i_vdd") + vcc * printed(log, "i_tt"))
    branch_w = 16 * branch["power_mw"] * 1e-3
    energy = (power_w + branch_w) / BIT_RATE * 1e12

    # the record starts at SETTLE; slot 0 begins one UI later
    eye = decoder.decode_file(run_dir / "far.txt", symbols, UI, start=SETTLE + UI)
    stress_figures = npn_stress.parse(log)

    figures = {
        "symbol_errors": eye["symbol_errors"],
        "symbols_compared": eye["symbols_compared"],
        "eye_height_min_mv": eye["eye_height_min_mv"],
        "eye_width_min_ui": eye["eye_width_min_ui"],
        "phase_ui": eye["phase_ui"],
        "latency_ui": eye["latency_ui"],
        "energy_pj_per_bit": energy,
        "lane_power_mw": power_w * 1e3,
        "branch_power_mw": branch["power_mw"],
        "branch_rout_ohm": branch["rout_ohm"],
        "branch_delay_ps": branch["delay_ps"],
        "vcc_die_min_v": printed(log, "vcc_die_min"),
    }
    for k in range(3):
        figures[f"eye_height_mv_{k}"] = eye[f"eye_height_mv_{k}"]
        figures[f"eye_width_ui_{k}"] = eye[f"eye_width_ui_{k}"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(npn_stress.report_lines(stress_figures)))

    import plot_eye
    plot_eye.plot_file(run_dir / "far.txt", run_dir / "eye.png", eye, UI, start=SETTLE + UI,
                       title=f"far-end eye, transistor lane, {corner}")


if __name__ == "__main__":
    main()
