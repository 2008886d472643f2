#!/usr/bin/env python3
# =============================================================================
# lane.py  transistor lane bench, PRBS7 from lines to far end
# =============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ami_lane      # noqa: E402
import crossings     # noqa: E402
import decoder       # noqa: E402
import lane_model    # noqa: E402
import npn_stress    # noqa: E402
import pam4          # noqa: E402
import record_length # noqa: E402
import spice_start   # noqa: E402
import trim_logic    # noqa: E402

# -----------------------------------------------------------------------------
# Stimulus and timing
# -----------------------------------------------------------------------------

UI = 62.5e-12
LINE_BIT = 8 * UI
SYMBOLS = 140
BIT_RATE = 32e9

# The branch run repeats the branch bench for the line's drive, edges, delay
# and power. Its 32 bits average the power over three ck250 words once the
# pipeline has filled; at 16 bits one word reads 10 % lower.
BRANCH_BITS = 32

# bench clocks: time of the first rising crossing of ckX_p over ckX_n, on the
# time base where ck1g rises at n * 1 ns, then the common mode below VCC and
# the differential swing, peak to peak
CK2_PHASE  = 100e-12
CK4_PHASE  = 245e-12
CK8_PHASE  = 70e-12
CK2_EDGE   = 40e-12
CK4_EDGE   = 25e-12
CK8_EDGE   = 15e-12
CK2_COMMON = 0.95
CK4_COMMON = 0.95
CK8_COMMON = 1.1
CK2_SWING  = 0.6
CK4_SWING  = 0.6
CK8_SWING  = 0.6
CLOCK_SOURCE_OHM = 50.0

# The slice starts from its operating point with DC supplies, so clocks run
# from the first edge and the lines wait until SETTLE, a whole number of ck1g
# periods to keep the bench phases. The far end then needs the symbols plus
# the branch delay, the slice's own latency (about 9 UI) and the channel's
# measured delay, so a longer channel lengthens the record.
IREF            = 100e-6
SETTLE          = 2e-9
SLICE_ALLOWANCE = 14
POWER_UP        = 40e-9
POWER_UP_STEP   = 100e-12

# 5 ps steps keep the lane near 10 CPU minutes. Against 2 ps steps they read
# the eye widths 0.02 to 0.03 UI narrower and the heights up to 4 mV higher.
MAX_STEP = 5e-12

# package network, per supply
PACKAGE_SUPPLY = (0.8, 0.8e-9)
PACKAGE_GROUND = (0.2, 0.2e-9)

# AC-coupled far end: a retimer on a 1.2 V rail, whose 50 ohm input
# terminations sit at a common mode of two thirds of its rail
COUPLING_FARAD = 100e-9
RECEIVER_RAIL  = 1.2
RECEIVER_VTT   = 0.8

# slices, taps in enable order, and one enable for each tap and sign
SLICES  = 16
TAPS    = ("pre", "main", "post", "post2")
ENABLES = 2 * len(TAPS)

# VCC groups of benches/lane_top.sp, each through its own ammeter
SUPPLY_GROUPS = ("driver", "predrivers", "final_stage", "tap_chains", "ecl_stages", "level_shifters",
                 "clock_buffers", "trim_dac", "bias", "static_controls", "other")

# The reference current, its 1 Meg and the clock sources also hang on the
# board VCC, so the groups fall short of i_vcc by about 0.1 mA.
SUPPLY_SUM_TOLERANCE = 0.5e-3

# The model and trim fits run beside the branch bench, so the bench holds
# two ngspice processes at once. LANE_JOBS=1 runs them one after the other.
JOBS = int(os.environ.get("LANE_JOBS", "2"))


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"lane: {name} is not set")
    return value


# -----------------------------------------------------------------------------
# Branch, trim and model at this corner
# -----------------------------------------------------------------------------

def start_branch(run_dir):
    """Characterise the CMOS branch at this corner with its own bench, in the background."""
    branch_dir = run_dir / "branch"
    branch_dir.mkdir(exist_ok=True)
    child = dict(os.environ, SIGNOFF_DIR=str(branch_dir))
    log = open(run_dir / "branch.log", "w")
    process = subprocess.Popen([sys.executable, str(ROOT / "benches" / "branch.py"), "--bits", str(BRANCH_BITS)],
                               env=child, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    return process, log


def finish_branch(run_dir, process, log):
    status = process.wait()
    log.close()
    if status != 0:
        sys.exit(f"lane: branch bench failed, see {run_dir / 'branch.log'}")
    figures = {}
    for line in (run_dir / "branch.log").read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    for name in ("rout_ohm", "rise_ps", "fall_ps", "delay_ps", "power_mw", "bit_errors"):
        if name not in figures:
            sys.exit(f"lane: branch bench printed no {name}")
    return figures


def trim_step(run_dir, header, netlist):
    """Code that the RTL trim loop finds around the replica, DAC and comparator fitted here."""
    _, logic = trim_logic.trim(run_dir, header, netlist)
    trim_logic.require_mission(logic)
    return logic


def model_step(run_dir, header, netlist, vcc, code):
    """Record eye and fit of the lane model at this corner and trim code, at the committed tap map."""
    # The model bench prints the fit's device stress, and this bench prints
    # the whole lane's, so the fit here runs without its stress print.
    return lane_model.record_eye(run_dir / "model", header, netlist, vcc, code=code, with_fit=True, stress=False)


def ami_step(run_dir, header, netlist, corner, fitted, transistors):
    """IBIS-AMI eye of the same record, its agreement and the drift of its committed levels."""
    committed = ami_lane.read_corners()
    if corner not in committed:
        raise ami_lane.AmiError(f"ami/corners.h has no corner {corner}")
    fitted_levels = ami_lane.trimmed_levels(fitted["parameters"])
    eye, buffer, _ = ami_lane.run(run_dir / "ami", corner, header, netlist)
    figures = {f"ami_eye_height_mv_{k}": eye[f"eye_height_mv_{k}"] for k in range(3)}
    figures.update({f"ami_eye_width_ui_{k}": eye[f"eye_width_ui_{k}"] for k in range(3)})
    figures.update({
        "ami_symbol_errors": eye["symbol_errors"],
        "ami_eye_error_pct": lane_model.eye_error_pct(eye, transistors),
        "ami_level_drift_pct": ami_lane.level_drift_pct(committed[corner]["levels"], fitted_levels),
        "ami_trim_code": committed[corner]["trim_code"],
        "ami_rout_ohm": buffer.r_out,
        "ami_swing_mv": buffer.swing * 1e3,
    })
    return figures


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def tap_enables(path):
    """Register bits sel[8s+k] of the tap map, k = 2*tap + (sign is minus)."""
    bits = [0] * (SLICES * ENABLES)
    seen = set()
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in TAPS or fields[2] not in ("+", "-") or not fields[0].isdigit():
            sys.exit(f"lane: bad tap map line '{line}'")
        slice_index = int(fields[0])
        if not 0 <= slice_index < SLICES or slice_index in seen:
            sys.exit(f"lane: bad slice {slice_index} in tap map")
        seen.add(slice_index)
        bits[ENABLES * slice_index + 2 * TAPS.index(fields[1]) + (fields[2] == "-")] = 1
    if len(seen) != SLICES:
        sys.exit(f"lane: tap map does not cover {SLICES} slices")
    return bits


def taps_in_use(enables):
    """Final-mux enables mux_on[t] as the logic sets them: tap t carries a slice."""
    return [int(any(enables[ENABLES * s + 2 * t + sign] for s in range(SLICES) for sign in (0, 1)))
            for t in range(len(TAPS))]


# The clocks and lines are smooth functions of time rather than PULSE and PWL
# sources. Every corner of a PULSE or PWL waveform is a breakpoint at which the
# simulator restarts with a tiny step, and the lane's 38 sources put one about
# every 8 ps, which set its run time.

def tanh_shape(edge, period):
    """Sharpness k of tanh(k sin) whose 20-80 % time is edge in the given period."""
    crossing = math.pi * edge / period
    low, high = 1e-3, 100.0
    for _ in range(100):
        k = 0.5 * (low + high)
        if math.tanh(k * math.sin(crossing)) / math.tanh(k) > 0.6:
            high = k
        else:
            low = k
    return k


def clock_source(lines, name, period, phase, edge, common, swing):
    """Differential bench clock on the board VCC, 50 ohm a side, rising crossing at phase."""
    k = tanh_shape(edge, period)
    wave = (f"tanh({k:.5f} * sin({2 * math.pi / period:.6e} * (time - {phase:.6e}))) "
            f"/ {math.tanh(k):.6f}")
    for side, sign in (("p", "+"), ("n", "-")):
        lines.append(f"B{name}{side} {name}src_{side} vcc_board V = {-common:.4f} {sign} {swing / 4:.4f} * {wave}")
    lines.append(f"R{name}p {name}src_p {name}_p {CLOCK_SOURCE_OHM}")
    lines.append(f"R{name}n {name}src_n {name}_n {CLOCK_SOURCE_OHM}")


def line_source(name, node, bits, period, start, edge, high):
    """One line: low until a bit before start, then bit k between start + k period and the next."""
    tau = edge / (2 * math.atanh(0.6))
    level = [0] + list(bits)
    times = [start - period] + [start + k * period for k in range(1, len(bits))]
    steps = [(time, level[k + 1] - level[k]) for k, time in enumerate(times) if level[k + 1] != level[k]]
    terms = " ".join(f"{'+' if step > 0 else '-'} tanh((time - {time:.6e}) / {tau:.4e})" for time, step in steps)
    total = sum(step for _, step in steps)
    return f"{name} {node} 0 V = {high / 2:.4f} * ({total} {terms})"


def far_end(lines, vcc, coupling, precharge=None):
    """DC-coupled to VCC, AC-coupled to a receiver, or open for the pre-charge run."""
    lines.append("* channel and far end")
    lines.append("Xchannel pad_p pad_n far_p far_n 0 channel")
    if coupling == "dc":
        lines.append("Xfar_p far_p vcc_board 0 pad_esd")
        lines.append("Xfar_n far_n vcc_board 0 pad_esd")
        lines.append("Rterm_p far_p vtt 50")
        lines.append("Rterm_n far_n vtt 50")
        lines.append(f"Vtt vtt 0 {vcc}")
    elif coupling == "ac":
        lines.append("* The coupling capacitors are board parts, off chip, so they are plain")
        lines.append("* capacitors. The power-up starts every capacitor empty, so each one's")
        lines.append("* DC value, measured with the far end open, is a source in series.")
        for side in ("p", "n"):
            lines.append(f"Vcharge_{side} far_{side} couple_{side} {precharge[side]:.6f}")
            lines.append(f"Ccouple_{side} couple_{side} rx_{side} {COUPLING_FARAD:g}")
            lines.append(f"Xfar_{side} rx_{side} vrx 0 pad_esd")
            lines.append(f"Rterm_{side} rx_{side} vtt 50")
        lines.append(f"Vtt vtt 0 {RECEIVER_VTT}")
        lines.append(f"Vrx vrx 0 {RECEIVER_RAIL}")
    elif coupling != "open":
        raise ValueError(f"no far-end coupling {coupling}")
    lines.append("")


def build_deck(header, netlist, branch, symbols, vcc, vdd, code, coupling="dc", precharge=None):
    lines = ["pamdrv13 lane, PRBS7 from the eighth-rate lines to the far end",
             f".include {header}",
             f".include {netlist}"]
    for parent in ("cells/ecl_mux2.sp", "cells/tap_chain.sp", "benches/lane_top.sp"):
        lines.append(f".include {ROOT / parent}")
    lines.append("")

    lines.append("* supplies through the package")
    lines.append(f"Vvcc vcc_board 0 {vcc}")
    lines.append(f"Vvdd vdd_board 0 {vdd}")
    for supply in ("vcc", "vdd"):
        lines.append(f"Rpkg_{supply} {supply}_board {supply}_pkg {PACKAGE_SUPPLY[0]}")
        lines.append(f"Lpkg_{supply} {supply}_pkg {supply}_die {PACKAGE_SUPPLY[1]}")
    lines.append(f"Rpkg_vss vss_die vss_pkg {PACKAGE_GROUND[0]}")
    lines.append(f"Lpkg_vss vss_pkg 0 {PACKAGE_GROUND[1]}")
    lines.append("")

    lines.append("* reference current, 1 Meg source resistance")
    lines.append(f"Iref vcc_board iref {IREF}")
    lines.append("Rref vcc_board iref 1Meg")
    lines.append("")

    lines.append("* register bits, logic outputs through 1 k")
    lines.append(f"Vreg_high reg_high 0 {vdd}")
    lines.append("Vreg_low reg_low 0 0")
    enables = tap_enables(ROOT / "settings" / "tap_map.txt")
    for k, bit in enumerate(enables):
        lines.append(f"Rsel{k} {'reg_high' if bit else 'reg_low'} sel{k} 1k")
    for t, bit in enumerate(taps_in_use(enables)):
        lines.append(f"Rmux_on{t} {'reg_high' if bit else 'reg_low'} mux_on{t} 1k")
    for k in range(6):
        bit = (code >> k) & 1
        lines.append(f"Rcode{k} {'reg_high' if bit else 'reg_low'} code{k} 1k")
    lines.append("")

    lines.append("* eighth-rate lines, the branch's measured resistance, edges and delay")
    rout = branch["rout_ohm"]
    edge = 0.5 * (branch["rise_ps"] + branch["fall_ps"]) * 1e-12
    start = SETTLE + branch["delay_ps"] * 1e-12
    for j, bits in enumerate(pam4.line_bits(symbols)):
        lines.append(line_source(f"Bline{j}", f"linesrc{j}", bits, LINE_BIT, start, edge, vdd))
        lines.append(f"Rline{j} linesrc{j} line{j} {rout:.1f}")
    lines.append("")

    lines.append("* bench clocks")
    clock_source(lines, "ck2", LINE_BIT, SETTLE + CK2_PHASE, CK2_EDGE, CK2_COMMON, CK2_SWING)
    clock_source(lines, "ck4", LINE_BIT / 2, SETTLE + CK4_PHASE, CK4_EDGE, CK4_COMMON, CK4_SWING)
    clock_source(lines, "ck8", LINE_BIT / 4, SETTLE + CK8_PHASE, CK8_EDGE, CK8_COMMON, CK8_SWING)
    lines.append("")

    lines.append("* transmitter slice")
    ports = [f"line{j}" for j in range(16)] + ["ck2_p", "ck2_n", "ck4_p", "ck4_n", "ck8_p", "ck8_n"]
    ports += [f"sel{k}" for k in range(SLICES * ENABLES)] + [f"mux_on{t}" for t in range(len(TAPS))]
    ports += [f"code{k}" for k in range(6)]
    ports += ["iref", "pad_p", "pad_n", "vcc_die", "vdd_die", "vss_die"]
    lines.append("Xlane " + " ".join(ports) + " lane_top")
    # The power-up steps the supplies far faster than any real ramp, so the
    # clamp's trigger starts charged, at board VCC, or it would fire throughout.
    lines.append(f".ic v(xlane.xclamp.trigger)={vcc} v(xlane.xclamp.xc1.1)={vcc}")
    lines.append("")

    far_end(lines, vcc, coupling, precharge)
    return lines


# -----------------------------------------------------------------------------
# Run and measure
# -----------------------------------------------------------------------------

SAVED = ["v(far_p)", "v(far_n)", "v(pad_p)", "v(pad_n)", "v(vcc_die)", "i(vvcc)", "i(vvdd)", "i(vtt)",
         "@n.xlane.xclamp.xm3.nsg13_hv_nmos[ids]"]
METER_OHM = 1e-3
METERS = {group: f"v(xlane.vcc_{group})" for group in SUPPLY_GROUPS}


def control(saves, stress_lines, window, stop, crossing_lines=()):
    # The operating point is found by a power-up with static clocks, in coarse
    # steps long enough for the npn13G2 thermal nodes (about 5 ns) to settle.
    # Newton iteration, gmin and source stepping take minutes on this deck and
    # fail under KLU. Steps of 200 ps failed at fast with trim code 22 (a NaN
    # in a slice's self-heating), so the power-up takes 100 ps steps. It lasts
    # 40 ns, the sequencer's bias wait in short: the trim DAC's pMOS gates
    # charge from its 110 uA reference for over 20 ns, and after 16 ns the
    # cold lane's levels still moved through the record.
    start, end = window
    lines = [".options klu", ".control", *saves]
    lines.append(f"optran 0 0 0 {POWER_UP_STEP:.1e} {POWER_UP:.1e} 0")
    lines.append(f"tran 1p {stop:.4e} {SETTLE:.4e} {MAX_STEP:.1e}")
    lines.append("if length(time) < 100")
    lines.append("  echo lane_error = transient stopped early")
    lines.append("end")
    lines.append("wrdata far.txt v(far_p)-v(far_n)")
    lines.append("wrdata pad.txt v(pad_p)-v(pad_n)")
    lines.extend(crossing_lines)

    # supplies and block groups
    for supply in ("vcc", "vdd", "tt"):
        lines.append(f"meas tran i_{supply} avg i(V{supply}) from={start:.4e} to={end:.4e}")
        lines.append(f"print i_{supply}")
    for group, meter in METERS.items():
        lines.append(f"let i_{group}_wave = (v(vcc_die) - {meter}) / {METER_OHM:g}")
        lines.append(f"meas tran i_{group} avg i_{group}_wave from={start:.4e} to={end:.4e}")
        lines.append(f"print i_{group}")
    for side in ("p", "n"):
        lines.append(f"meas tran pad_{side}_mean avg v(pad_{side}) from={start:.4e} to={end:.4e}")
        lines.append(f"print pad_{side}_mean")
    lines.append(f"meas tran vcc_die_min min v(vcc_die) from={SETTLE:.4e} to={end:.4e}")
    lines.append("print vcc_die_min")
    lines.append(f"meas tran clamp_max max @n.xlane.xclamp.xm3.nsg13_hv_nmos[ids] from={SETTLE:.4e} to={stop:.4e}")
    lines.append("print clamp_max")
    lines.extend(stress_lines)
    lines += [".endc", ".end"]
    return lines


def printed(log, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        sys.exit(f"lane: ngspice printed no {name}")
    if re.search(rf"^\s*{name}\s*=\s*failed", log, re.MULTILINE | re.IGNORECASE):
        sys.exit(f"lane: measure {name} failed")
    return float(match.group(1))


def record_stop(branch, channel_delay, symbols=SYMBOLS):
    """End of the transient: the symbols after SETTLE at their measured latency."""
    slots = record_length.record_slots(symbols, branch["delay_ps"] * 1e-12 + channel_delay, UI, SLICE_ALLOWANCE)
    return SETTLE + (slots + 1) * UI


def precharge(run_dir, header, netlist, branch, symbols, vcc, vdd, code):
    """Pad voltages after the power-up with the far end open, the coupling capacitors' DC side."""
    folder = run_dir / "precharge"
    folder.mkdir(exist_ok=True)
    lines = build_deck(header, netlist, branch, symbols, vcc, vdd, code, coupling="open")
    lines += [".options klu", ".control", "save v(pad_p) v(pad_n)",
              f"optran 0 0 0 {POWER_UP_STEP:.1e} {POWER_UP:.1e} 0", "op",
              "print v(pad_p) v(pad_n)", ".endc", ".end"]
    (folder / "precharge.sp").write_text("\n".join(lines) + "\n")
    try:
        log = spice_start.run(folder, "precharge.sp")
    except spice_start.SpiceError as error:
        sys.exit(f"lane: pre-charge run, {error}")
    pads = {side: printed(log, rf"v\(pad_{side}\)") for side in ("p", "n")}

    # PRBS data holds each pad at the pair's common mode on average
    common = 0.5 * (pads["p"] + pads["n"])
    return {side: common - RECEIVER_VTT for side in ("p", "n")}, pads


def transistor_lane(run_dir, header, netlist, branch, symbols, vcc, vdd, code, stop, coupling="dc",
                    charge=None):
    """The slice from the lines to the far end; returns its figures, stress and record."""
    lines = build_deck(header, netlist, branch, symbols, vcc, vdd, code, coupling, charge)
    body = "\n".join(lines) + "\n"
    saves, stress = npn_stress.control_lines(body, base=run_dir, vectors=SAVED + list(METERS.values()))
    npns, _ = npn_stress.find_devices(body, base=run_dir)
    in_use = taps_in_use(tap_enables(ROOT / "settings" / "tap_map.txt"))
    captures = crossings.lane_captures(npns, taps=[tap for tap, on in zip(TAPS, in_use) if on])
    crossing_lines, columns = crossings.control_lines(captures)
    window = (SETTLE + 2e-9, stop - 0.5e-9)
    deck = run_dir / "lane.sp"
    deck.write_text(body + "\n".join(control(saves, stress, window, stop, crossing_lines)) + "\n")
    try:
        log = spice_start.run(run_dir, deck.name)
    except spice_start.SpiceError as error:
        sys.exit(f"lane: {error}")
    if "lane_error" in log:
        sys.exit(f"lane: transient stopped early, see {run_dir / 'lane.log'}")
    if "IC on non-existent node" in log:
        sys.exit(f"lane: an .ic names a node that the deck lacks, see {run_dir / 'lane.sp.log'}")

    # supplies: the source currents are negative when they deliver
    vtt = vcc if coupling == "dc" else RECEIVER_VTT
    i_vcc, i_vdd, i_tt = (printed(log, f"i_{supply}") for supply in ("vcc", "vdd", "tt"))
    power_w = -(vcc * i_vcc + vdd * i_vdd + vtt * i_tt)
    branch_w = 16 * branch["power_mw"] * 1e-3
    energy = (power_w + branch_w) / BIT_RATE * 1e12
    groups = {group: printed(log, f"i_{group}") for group in SUPPLY_GROUPS}
    supplies = supply_figures(groups, -i_vcc, -i_vdd, branch_w)
    supplies["i_termination_ma"] = -i_tt * 1e3

    # the record starts at SETTLE; slot 0 begins one UI later
    eye = decoder.decode_file(run_dir / "far.txt", symbols, UI, start=SETTLE + UI)
    figures = eye_figures(eye)
    figures.update({
        "energy_pj_per_bit": energy,
        "lane_power_mw": power_w * 1e3,
        "vcc_die_min_v": printed(log, "vcc_die_min"),
        "clamp_current_max_ua": printed(log, "clamp_max") * 1e6,
        "pad_common_mode_v": 0.5 * (printed(log, "pad_p_mean") + printed(log, "pad_n_mean")),
    })

    # internal crossings, from the record's own waveforms
    times, table = crossings.read_record(run_dir, columns)
    crossing_figures, crossing_lines = crossings.report(crossings.stage_margins(times, table, captures))
    return figures, supplies, crossing_figures, crossing_lines, npn_stress.parse(log), eye


def eye_figures(eye):
    figures = {name: eye[name] for name in ("symbol_errors", "symbols_compared", "eye_height_min_mv",
                                            "eye_width_min_ui", "phase_ui", "latency_ui")}
    for k in range(3):
        figures[f"eye_height_mv_{k}"] = eye[f"eye_height_mv_{k}"]
        figures[f"eye_width_ui_{k}"] = eye[f"eye_width_ui_{k}"]
    return figures


def supply_figures(groups, i_vcc, i_vdd, branch_w):
    """VCC current of each block group in mA, their sum against the lane's, and VDD power."""
    figures = {f"vcc_{group}_ma": current * 1e3 for group, current in groups.items()}
    total = sum(groups.values())
    figures["vcc_groups_sum_ma"] = total * 1e3
    figures["i_vcc_ma"] = i_vcc * 1e3
    if abs(i_vcc - total) > SUPPLY_SUM_TOLERANCE:
        sys.exit(f"lane: the block groups draw {total * 1e3:.2f} mA of the {i_vcc * 1e3:.2f} mA from VCC")
    figures["i_vdd_ma"] = i_vdd * 1e3
    figures["branches_vdd_power_mw"] = branch_w * 1e3
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def cpu_seconds():
    """This process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def options(argv=None):
    coupling = os.environ.get("LANE_COUPLING", "dc")
    skip = os.environ.get("LANE_SKIP_AMI", "")
    if coupling not in ("dc", "ac"):
        sys.exit(f"lane: LANE_COUPLING is {coupling}, not dc or ac")
    parser = argparse.ArgumentParser(description="transistor lane at the corner that sign-off sets")
    parser.add_argument("--ac-coupled", action="store_true", default=coupling == "ac",
                        help="far end through coupling capacitors to a receiver's own common mode (LANE_COUPLING=ac)")
    parser.add_argument("--skip-ami", action="store_true", default=skip == "1",
                        help="leave out the AMI step at a corner that ami/corners.h does not hold (LANE_SKIP_AMI=1)")
    return parser.parse_args(argv)


def model_agreement(model_record, figures):
    """Height error in % and width error in UI of the model's record eye."""
    try:
        return lane_model.eye_error_pct(model_record, figures), lane_model.eye_width_error_ui(model_record, figures)
    except lane_model.ModelError as error:
        sys.exit(f"lane: model agreement, {error}")


def ami_refusal(corner, skip):
    """Why the AMI step is not run, or None when it runs."""
    held = corner in ami_lane.read_corners()
    if skip and held:
        sys.exit(f"lane: --skip-ami refused, ami/corners.h holds corner {corner}")
    if skip:
        return f"ami/corners.h holds no corner {corner}, and --skip-ami was given"
    return None


def main(argv=None):
    args = options(argv)
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vcc, vdd = float(env("SIGNOFF_VCC")), float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    symbols = pam4.symbols(SYMBOLS)
    coupling = "ac" if args.ac_coupled else "dc"
    refusal = ami_refusal(corner, args.skip_ami)

    # branch, trim code and channel delay at this corner
    branch_run = start_branch(run_dir)
    if JOBS < 2:
        branch = finish_branch(run_dir, *branch_run)
    try:
        started = cpu_seconds()
        logic = trim_step(run_dir, header, netlist)
        step_minutes = {"cpu_trim_minutes": (cpu_seconds() - started) / 60}
        channel_delay = record_length.channel_delay(run_dir / "channel", [header, netlist])
    except trim_logic.TrimError as error:
        sys.exit(f"lane: trim loop, {error}")
    except record_length.RecordError as error:
        sys.exit(f"lane: channel delay, {error}")
    finally:
        if JOBS >= 2:
            branch = finish_branch(run_dir, *branch_run)
    code = logic["trim_code"]
    stop = record_stop(branch, channel_delay)
    sizing = {"channel_delay_ps": channel_delay * 1e12, "record_ui": (stop - SETTLE) / UI}

    # The model is fitted beside the transistor lane, but its figures follow
    # the lane's, so a refusal there leaves the lane's figures printed.
    pool = ThreadPoolExecutor(max_workers=1)
    model_run = None
    if coupling == "dc":
        model_call = (model_step, run_dir, header, netlist, vcc, code)
        model_run = pool.submit(*model_call) if JOBS >= 2 else None

    # transistor lane
    charge = None
    try:
        if coupling == "ac":
            charge, pads = precharge(run_dir, header, netlist, branch, symbols, vcc, vdd, code)
            sizing.update({"precharge_pad_p_v": pads["p"], "precharge_pad_n_v": pads["n"],
                           "coupling_charge_v": charge["p"]})
        figures, supplies, crossing_figures, crossing_lines, stress, eye = transistor_lane(
            run_dir, header, netlist, branch, symbols, vcc, vdd, code, stop, coupling, charge)
    except (npn_stress.StressError, spice_start.SpiceError, decoder.DecoderError,
            crossings.CrossingError) as error:
        sys.exit(f"lane: {error}")
    figures.update({"trim_code": code, "trim_final_state": logic["final_state"]})
    if coupling == "ac":
        print(f"far end: AC-coupled, {COUPLING_FARAD * 1e9:g} nF, 50 ohm a side to {RECEIVER_VTT} V")
    else:
        print("far end: DC-coupled, 50 ohm a side to VCC")
    print_figures(figures)
    print_figures(sizing)
    print_figures(supplies)
    print_figures(crossing_figures)
    print("\n".join(crossing_lines))
    print(f"trim final state: {trim_logic.state_name(logic['final_state'])}")
    print("\n".join(npn_stress.report_lines(stress)))
    print(f"cpu_transistor_minutes = {cpu_seconds() / 60:.2f}")
    sys.stdout.flush()

    import plot_eye
    plot_eye.plot_file(run_dir / "far.txt", run_dir / "eye.png", eye, UI, start=SETTLE + UI,
                       title=f"far-end eye, transistor lane, {corner}")

    # trim loop and branch
    later = {"cycles_trim": logic["cycles_trim"], "timeout_trim": logic["timeout_trim"]}
    for step in trim_logic.STEPS:
        if step != "trim":
            later[f"cycles_{step}"] = logic[f"cycles_{step}"]
            later[f"timeout_{step}"] = logic[f"timeout_{step}"]
    later.update({
        "branch_power_mw": branch["power_mw"],
        "branch_rout_ohm": branch["rout_ohm"],
        "branch_delay_ps": branch["delay_ps"],
        "branch_bit_errors": branch["bit_errors"],
    })
    print_figures(later)

    # model and IBIS-AMI model
    if coupling == "ac":
        print("model and AMI steps: not run, both model the DC-coupled far end")
    else:
        try:
            model_record, model_fitted = model_run.result() if model_run else model_step(*model_call[1:])
        except (lane_model.ModelError, lane_model.model_fit.FitError, lane_model.model_eye.EyeError,
                lane_model.deck.DeckError, decoder.DecoderError, npn_stress.StressError) as error:
            sys.exit(f"lane: model, {error}")
        model_figures = {f"model_eye_height_mv_{k}": model_record[f"eye_height_mv_{k}"] for k in range(3)}
        model_figures.update({f"model_eye_width_ui_{k}": model_record[f"eye_width_ui_{k}"] for k in range(3)})
        model_figures["model_latency_ui"] = model_record["latency_ui"]
        print_figures(model_figures)
        error_pct, width_error = model_agreement(model_record, figures)
        print_figures({"model_eye_error_pct": error_pct, "model_width_error_ui": width_error})

        if refusal:
            print(f"AMI step: not run, {refusal}")
        else:
            before_ami = cpu_seconds()
            try:
                ami_figures = ami_step(run_dir, header, netlist, corner, model_fitted, figures)
            except (ami_lane.AmiError, lane_model.ModelError) as error:
                sys.exit(f"lane: IBIS-AMI, {error}")
            step_minutes["cpu_ami_minutes"] = (cpu_seconds() - before_ami) / 60
            print_figures(ami_figures)
    pool.shutdown()

    for name, value in step_minutes.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
