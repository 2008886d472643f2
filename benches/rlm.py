#!/usr/bin/env python3
# =============================================================================
# rlm.py  level trim and RLM at the pads, main tap only
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import npn_stress  # noqa: E402
import pad_deck    # noqa: E402
import pam4        # noqa: E402
import trim_fit    # noqa: E402
import trim_logic  # noqa: E402
import waveform    # noqa: E402

SLICES = 16
UI = 62.5e-12
EDGE = 18e-12            # final mux 20-80%
START = 100e-12
HIGH = -0.1              # final mux levels against VCC
LOW = -0.4
PHASES = 64
MID_CODE = trim_fit.MID_CODE

# One 16-symbol pattern holds every level pair once. Its last four symbols
# lead it in, so each measured symbol has the same history as in a repeat.
PATTERN = [0, 0, 1, 0, 2, 0, 3, 1, 1, 2, 1, 3, 2, 2, 3, 3]
LEAD = 4
SYMBOLS = PATTERN[-LEAD:] + PATTERN + PATTERN[:1]
MEASURED_FROM = LEAD

# The replica's ladder ratio in the rlm deck must equal the fitted one, or
# the deck holds another mismatch draw than the fit. The ratio does not move
# with the package drop, which shifts the replica's levels by about 1 mV.
RATIO_AGREEMENT = 2e-5

NODES_PER_FILE = 50

# LSB over MSB tail current of slice 1, then of the replica
TAIL_PROBES = ["@n.xs1.xm2.nsg13_hv_nmos[ids]", "@n.xs1.xm1.nsg13_hv_nmos[ids]",
               "@n.xrep.xm2.nsg13_hv_nmos[ids]", "@n.xrep.xm1.nsg13_hv_nmos[ids]"]


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def rlm(levels):
    """Ratio of level mismatch from the four mean levels V0 to V3."""
    values = [float(value) for value in levels]
    if len(values) != 4 or not all(np.isfinite(values)):
        raise BenchError("four finite levels are needed")
    v0, v1, v2, v3 = values
    v_mid = (v0 + v3) / 2
    if abs(v0 - v_mid) < 1e-9:
        raise BenchError("outer levels coincide")
    es1 = (v1 - v_mid) / (v0 - v_mid)
    es2 = (v2 - v_mid) / (v3 - v_mid)
    return min(3 * es1, 3 * es2, 2 - 3 * es1, 2 - 3 * es2)


def level_means(time, volts, symbols, ui, start, first):
    """Mean level of each symbol at the eye centre.

    Symbol k leaves the source over [start + k ui, start + (k+1) ui). The
    phase is searched over two UI for the widest smallest opening, so a pad
    delay of up to one UI is taken up.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    if time.size < 10 or time.size != volts.size or not np.all(np.isfinite(volts)):
        raise BenchError("waveform short or not finite")
    if np.any(np.diff(time) <= 0):
        raise BenchError("waveform time not increasing")
    if set(symbols[first:].tolist()) != {0, 1, 2, 3}:
        raise BenchError("measured symbols do not hold all four levels")
    slots = np.arange(first, symbols.size)
    last = start + (symbols.size + 1) * ui
    if time[0] > start + first * ui or time[-1] < last:
        raise BenchError("waveform does not cover the measured symbols")
    best = None
    for phase in np.arange(PHASES) * 2 * ui / PHASES:
        samples = np.interp(start + slots * ui + phase, time, volts)
        groups = [samples[symbols[slots] == index] for index in range(4)]
        means = [float(np.mean(group)) for group in groups]
        order = np.argsort(means)
        opening = min(float(np.min(groups[order[k + 1]]) - np.max(groups[order[k]]))
                      for k in range(3))
        if best is None or opening > best[0]:
            best = (opening, phase, means)
    if best[0] <= 0:
        raise BenchError("eye closed at every phase")
    return best[2], best[1], best[0]


def read_table(path, columns, min_rows=100):
    try:
        return waveform.read_table(path, columns, min_rows)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def read_wave(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def device_stress(devices, volts_at):
    """(Vbc max, Vce min, Vce max) of each npn13G2 from its node waveforms."""
    values = {}
    for device in devices:
        try:
            c, b, e = (volts_at[node] for node in device[1:])
        except KeyError as missing:
            raise BenchError(f"{device.instance}: node {missing} not written")
        values[device.instance] = (float(np.max(b - c)), float(np.min(c - e)), float(np.max(c - e)))
    if not values:
        raise BenchError("no npn13G2 in the deck")
    return values


def carries_signal(instance):
    """Slices, the enabled main-plus predriver pairs and the replica's pairs."""
    return bool(re.match(r"^(xs\d+\.xq[1-4]|xp[ml]\d+\.xq[56]|xrep\.xq[1-4])$", instance))


# predriver pairs, all of them for Vbc and the enabled ones for Vce, and the slices' pairs
STRESS_GROUPS = {
    "predriver": (r"^xp[ml]\d+\.xq\d+$", r"^xp[ml]\d+\.xq[56]$"),
    "driver":    (r"^xs\d+\.xq[1-4]$", r"^xs\d+\.xq[1-4]$"),
}


def group_worst(runs, vbc_pattern, vce_pattern):
    """Largest Vbc over one set of devices and the Vce range over another."""
    pick = [{name: value for name, value in values.items() if re.match(vbc_pattern, name)}
            for values in runs]
    vbc, _, _ = npn_worst(pick)
    pick = [{name: value for name, value in values.items() if re.match(vce_pattern, name)}
            for values in runs]
    _, vce_low, vce_high = npn_worst(pick)
    return vbc, vce_low, vce_high


def npn_worst(runs):
    """Largest Vbc and the Vce range, each with its device, over several runs."""
    merged = {}
    for values in runs:
        for name, (vbc, vce_low, vce_high) in values.items():
            old = merged.get(name, (-np.inf, np.inf, -np.inf))
            merged[name] = (max(old[0], vbc), min(old[1], vce_low), max(old[2], vce_high))
    if not merged:
        raise BenchError("no npn13G2 figures")
    names = sorted(merged)
    vbc = max(names, key=lambda name: merged[name][0])
    vce_low = min(names, key=lambda name: merged[name][1])
    vce_high = max(names, key=lambda name: merged[name][2])
    return (merged[vbc][0], vbc), (merged[vce_low][1], vce_low), (merged[vce_high][2], vce_high)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def self_test():
    if abs(rlm([-3, -1, 1, 3]) - 1.0) > 1e-12:
        raise BenchError("equal levels must give RLM 1")

    # levels -300, -120, 100, 300 mV and their mirror both give 0.8
    for levels in ([-0.3, -0.12, 0.1, 0.3], [-0.3, -0.1, 0.12, 0.3]):
        if abs(rlm(levels) - 0.8) > 1e-9:
            raise BenchError(f"known answer {levels} failed: {rlm(levels)}")
    if rlm([-0.3, 0.1, -0.1, 0.3]) > 0:
        raise BenchError("swapped inner levels were not caught")

    # eye centre on a synthetic waveform with a 20 ps pad delay
    symbols = SYMBOLS
    levels = [-0.3, -0.12, 0.1, 0.3]
    time = np.arange(0, START + (len(symbols) + 2) * UI, 1e-12)
    index = np.clip(((time - START - 20e-12) // UI).astype(int), 0, len(symbols) - 1)
    volts = np.array(levels)[np.array(symbols)[index]]
    means, _, _ = level_means(time, volts, symbols, UI, START, MEASURED_FROM)
    if not np.allclose(means, levels, atol=1e-6):
        raise BenchError(f"eye centre levels wrong: {means}")
    for broken in ([0, 1, 2], [0, 1, 2, np.nan]):
        try:
            rlm(broken)
        except BenchError:
            continue
        raise BenchError(f"broken levels {broken} were accepted")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def bit_streams(symbols):
    return [index >> 1 for index in symbols], [index & 1 for index in symbols]


def source_lines(name, bits):
    """A final mux stand-in: 50 ohm a side, real edges, levels on die VCC."""
    lines = []
    for side, polarity in (("p", 1), ("n", 0)):
        values = [bit if polarity else 1 - bit for bit in bits]
        points = pam4.pwl_points(values, UI, START, EDGE, LOW, HIGH)
        lines.append(pam4.pwl_source(f"V{name}{side}", f"s{name}{side}", "vcc", points).rstrip())
        lines.append(f"R{name}{side}   s{name}{side}  {name}_{side}  50")
        lines.append(f"Cw{name}{side}  {name}_{side}  vss  250f   ; wire load estimate")
    return lines


def start_values(vcc):
    """Rough operating point of the bias lines and the replica in trim."""
    high, low = vcc - 0.25, vcc - 0.64
    return [("nbias", 0.92), ("itail_l", 0.93), ("xrep.high", high), ("xrep.low", low),
            ("xrep.em", high - 0.85), ("xrep.el", high - 0.85), ("rep_p", vcc - 0.45),
            ("rep_n", vcc - 0.24), ("mid", vcc - 0.24)]


def rlm_deck(header, netlist, vdd, vcc, code, symbols):
    msb, lsb = bit_streams(symbols)
    stop = START + (len(symbols) + 2) * UI
    lines = ["* RLM at the pads, main tap only"]
    lines += trim_fit.block_lines(header, netlist, vdd, code)
    lines += [
        "",
        "* package, supplies and decap",
        "Vccp   vcc_pkg  0        dc {vcc}",
        "Lcc    vcc_pkg  vcc_l    0.8n",
        "Rcc    vcc_l    vcc      0.8",
        "Vddp   vdd_pkg  0        dc {vdd}",
        "Ldd    vdd_pkg  vdd_l    0.8n",
        "Rdd    vdd_l    vdd      0.8",
        "Lss    0        vss_l    0.2n",
        "Rss    vss_l    vss      0.2",
        "Xdecap_vcc vcc decap_vcc cap_cmim w=30u l=30u m=200",
        "Xdamp_vcc  decap_vcc vss vss rppd w=10u l=1u m=14",
        "Xdecap_vdd vdd decap_vdd cap_cmim w=30u l=30u m=50",
        "Xdamp_vdd  decap_vdd vss vss rppd w=10u l=1u m=6",
        "Vclk   clk   vss   dc 0",
        "",
        "* tap enables, main plus",
    ]
    for k in range(8):
        rail = "vdd" if k == 2 else "vss"
        lines.append(f"Ren{k}   {rail}  r{k}  1k")
        lines.append(f"Xlen{k}  r{k} vdd vcc vss en{k} static_ls")
    lines += ["", "* main tap sources and idle pre, post and post2 inputs"]
    lines += source_lines("mm", msb)
    lines += source_lines("lm", lsb)
    lines += ["Vidlep sidlep vcc dc -0.1", "Vidlen sidlen vcc dc -0.4",
              "Ridlep sidlep idle_p 50", "Ridlen sidlen idle_n 50"]
    lines += ["", "* slices"]
    enables = [f"en{k}" for k in range(8)]
    idle = ("idle_p", "idle_n")
    for s in range(1, SLICES + 1):
        msb, lsb = (f"dmp{s}", f"dmn{s}"), (f"dlp{s}", f"dln{s}")
        lines.append(pad_deck.predriver(f"Xpm{s}", idle, ("mm_p", "mm_n"), idle, idle, enables, msb, "vcc", "vss", "nbias"))
        lines.append(pad_deck.predriver(f"Xpl{s}", idle, ("lm_p", "lm_n"), idle, idle, enables, lsb, "vcc", "vss", "nbias"))
        lines.append(pad_deck.driver_slice(f"Xs{s}", msb, lsb, ("drv_p", "drv_n"), "nbias", "itail_l", "vcc", "vss"))
    lines += [
        "",
        "* driver bus, coils, pads and far end",
        "Cwdp   drv_p  vss  15f   ; wire load estimate",
        "Cwdn   drv_n  vss  15f   ; wire load estimate",
        *pad_deck.coils_and_pads(("drv_p", "drv_n"), ("pad_p", "pad_n"), "vcc", "vss"),
        "Vtt    vtt    0    dc {vcc}",
        "Rfp    pad_p  vtt  50",
        "Rfn    pad_n  vtt  50",
        "",
        "* KLU takes the operating point in a fifth of the time here, but at slow",
        "* it lost the replica's pairs without these starting values. The 1e12 ohm",
        "* shunt on every node, a few pA, saves two thirds of the gmin steps at cold.",
        ".options klu rshunt=1e12",
        ".nodeset " + " ".join(f"v({node})={volts:.3f}" for node, volts in start_values(vcc)),
        ".control",
        "set noaskquit",
        "set wr_singlescale",
    ]
    control = []
    for name, run_code in (("trimmed", code), ("untrimmed", MID_CODE)):
        for k, bit in enumerate(trim_fit.code_bits(run_code)):
            control.append(f"alter vq{k} dc = {vdd if bit else 0}")
        control += [
            "save all " + " ".join(TAIL_PROBES),
            f"tran 5p {stop:.4e}",
            f"echo \"run {name}\"",
            "let tails = (" + "[0] / ".join(TAIL_PROBES[:2]) + "[0]) / ("
            + "[0] / ".join(TAIL_PROBES[2:]) + "[0])",
            "echo \"slice_over_replica $&tails\"",
            "let replica_difference = v(mid)[0] - v(rep_n)[0]",
            "let replica_ratio = (v(vcc)[0] - v(mid)[0]) / (v(vcc)[0] - v(rep_p)[0])",
            "echo \"replica_difference $&replica_difference\"",
            "echo \"replica_ratio $&replica_ratio\"",
            f"__stress_{name}__",
            "let pad = v(pad_p) - v(pad_n)",
            f"wrdata {name}.txt pad",
            "destroy all",
        ]
    lines += control + ["quit 0", ".endc", ".end"]
    return lines


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name):
    """Output of a tool run; warnings on stderr stay out of the parsed text."""
    done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(done.stdout + "\n---- stderr ----\n" + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exit {done.returncode}, see {log_name}")
    for line in (done.stdout + "\n" + done.stderr).splitlines():
        if re.search(r"\berror\b|timestep too small", line, re.I):
            raise BenchError(f"{command[0]}: {line.strip()}")
    return done.stdout


def driver_runs(run_dir, header, netlist, vdd, vcc, code):
    folder = os.path.join(run_dir, "driver")
    os.makedirs(folder, exist_ok=True)
    symbols = SYMBOLS
    lines = rlm_deck(header, netlist, vdd, vcc, code, symbols)
    deck_text = "\n".join(lines)
    devices = npn_stress.find_npn(re.sub(r"\n__stress_\w+__", "", deck_text),
                                  netlists=[netlist], base=folder)
    nodes = sorted({node for device in devices for node in device[1:] if node != "0"})
    chunks = [nodes[k:k + NODES_PER_FILE] for k in range(0, len(nodes), NODES_PER_FILE)]
    for name in ("trimmed", "untrimmed"):
        writes = [f"wrdata {name}_nodes{k}.txt " + " ".join(f"v({node})" for node in chunk)
                  for k, chunk in enumerate(chunks)]
        deck_text = deck_text.replace(f"__stress_{name}__", "\n".join(writes))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck_text + "\n")
    for stale in os.listdir(folder):
        if stale.endswith(".txt"):
            os.remove(os.path.join(folder, stale))
    text = run(["ngspice", "-b", "deck.sp"], folder, "ngspice.log")

    found = re.findall(r"^replica_difference\s+(\S+)\s*$", text, re.M)
    ratios = re.findall(r"^replica_ratio\s+(\S+)\s*$", text, re.M)
    if len(found) != 2 or len(ratios) != 2:
        raise BenchError("replica difference or ratio not printed")
    replica = float(found[0])

    parts = re.split(r"^run (trimmed|untrimmed)\s*$", text, flags=re.M)
    if len(parts) != 5:
        raise BenchError("driver runs incomplete")
    tails = re.findall(r"^slice_over_replica\s+(\S+)\s*$", text, re.M)
    if len(tails) != 2:
        raise BenchError("tail currents not printed")
    figures = {"replica_difference": replica, "replica_ratio": float(ratios[0]),
               "tail_tracking": float(tails[0])}
    for name, part in zip(parts[1::2], parts[2::2]):
        time, volts = read_wave(os.path.join(folder, f"{name}.txt"))
        means, phase, opening = level_means(time, volts, symbols, UI, START, MEASURED_FROM)
        volts_at = {"0": np.zeros(1)}
        for k, chunk in enumerate(chunks):
            table = read_table(os.path.join(folder, f"{name}_nodes{k}.txt"), 1 + len(chunk))
            volts_at.update(zip(chunk, table[:, 1:].T))
        figures[name] = {"rlm": rlm(means), "levels": means, "phase": phase,
                         "opening": opening, "stress": device_stress(devices, volts_at)}
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    self_test()
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    with open(netlist) as handle:
        cells = handle.read().lower()
    for cell in ("bias", "static_ls", "trim_dac", "replica", "strongarm", "predriver",
                 "driver_slice", "pad_esd"):
        if f".subckt {cell} " not in cells:
            raise BenchError(f"netlist holds no {cell}")
    with open(header) as handle:
        header_text = handle.read()
    vdd = trim_fit.header_param(header_text, "vdd")
    vcc = trim_fit.header_param(header_text, "vcc")

    result, logic = trim_logic.trim(run_dir, header, netlist)
    fit_cpu = child_cpu()
    trim_logic.require_mission(logic)
    code = logic["trim_code"]

    figures = driver_runs(run_dir, header, netlist, vdd, vcc, code)
    fitted = float(trim_fit.model_difference(result["params"], [code])[0])
    circuit = float(np.asarray(result["points"])[code, 6] - np.asarray(result["points"])[code, 4])
    if abs(figures["replica_ratio"] - result["params"]["ratio"]) > RATIO_AGREEMENT:
        raise BenchError(f"replica ladder ratio {figures['replica_ratio']:.6f} in the driver deck, "
                         f"{result['params']['ratio']:.6f} in the fit")

    trimmed, untrimmed = figures["trimmed"], figures["untrimmed"]
    vbc, vce_low, vce_high = npn_worst([trimmed["stress"], untrimmed["stress"]])
    active = [{name: value for name, value in item["stress"].items() if carries_signal(name)}
              for item in (trimmed, untrimmed)]
    _, active_low, _ = npn_worst(active)

    print(f"trimmed = {trimmed['rlm']:.4f}")
    print(f"untrimmed = {untrimmed['rlm']:.4f}")
    print(f"code = {code}")
    print(f"circuit_code = {result['circuit_code']}")
    print(f"flip_code_normal = {logic['flip_code_normal']}")
    print(f"flip_code_swapped = {logic['flip_code_swapped']}")
    print(f"offset_mv = {result['vos'] * 1e3:.3f}")
    print(f"offset_sigma_mv = {result['sigma'] * 1e3:.3f}")
    print(f"step_mv = {result['step'] * 1e3:.4f}")
    print(f"code_margin = {trim_fit.code_margin(code, result['sigma'], result['step']):.2f}")
    print(f"ratio = {result['params']['ratio']:.5f}")
    print(f"lsb_over_msb = {trim_fit.lsb_current(result['params'], code) / result['params']['i_msb']:.5f}")
    print(f"misfit_mv = {result['misfit'] * 1e3:.4f}")
    print(f"tail_tracking = {figures['tail_tracking']:.5f}")
    print(f"model_difference_mv = {fitted * 1e3:.4f}")
    print(f"circuit_difference_mv = {circuit * 1e3:.4f}")
    print(f"package_shift_mv = {(figures['replica_difference'] - circuit) * 1e3:.4f}")
    print(f"cycles_trim = {logic['cycles_trim']}")
    print(f"timeout_trim = {logic['timeout_trim']}")
    for name, item in (("trimmed", trimmed), ("untrimmed", untrimmed)):
        for index, level in enumerate(item["levels"]):
            print(f"{name}_v{index}_mv = {level * 1e3:.2f}")
    print(f"vbc_max_v = {vbc[0]:.4f}")
    print(f"vce_min_v = {vce_low[0]:.4f}")
    print(f"vce_max_v = {vce_high[0]:.4f}")
    print(f"vce_min_signal_v = {active_low[0]:.4f}")
    print(f"vbc_max at {vbc[1]}")
    print(f"vce_min at {vce_low[1]}")
    print(f"vce_max at {vce_high[1]}")
    print(f"vce_min_signal at {active_low[1]}")
    for group, patterns in STRESS_GROUPS.items():
        worst = group_worst([trimmed["stress"], untrimmed["stress"]], *patterns)
        for (value, device), figure in zip(worst, ("vbc_max", "vce_min", "vce_max")):
            print(f"{group}_{figure}_v = {value:.4f}")
            print(f"{group}_{figure} at {device}")
    print(f"cpu_fit_minutes = {fit_cpu / 60:.2f}")
    print(f"cpu_minutes = {child_cpu() / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, trim_fit.FitError, trim_logic.TrimError, npn_stress.StressError) as error:
        print(f"rlm failed: {error}", file=sys.stderr)
        sys.exit(1)
