#!/usr/bin/env python3
# =============================================================================
# make_ibis.py  IBIS file of the driver from transistor runs
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import cell_netlist   # noqa: E402
import corner_header  # noqa: E402
import lane_model     # noqa: E402
import model_deck     # noqa: E402
import npn_stress     # noqa: E402
import pad_deck       # noqa: E402
import pam4           # noqa: E402
import return_loss    # noqa: E402
import trim_logic     # noqa: E402
import waveform       # noqa: E402

# -----------------------------------------------------------------------------
# File layout
# -----------------------------------------------------------------------------

FILE_NAME   = "pamdrv13.ibs"
OUTPUT      = ROOT / "build" / "ibis" / FILE_NAME
WORK        = ROOT / "build" / "ibis" / "runs"
EXTRACTED   = ROOT / "build" / "extracted" / "final_stage_merged.spice"
CELLS       = ["bias", "static_ls", "predriver", "driver_slice", "trim_dac", "replica",
               "strongarm", "pad_esd"]
MODEL       = "pamdrv13_tx"
COLD_MODEL  = "pamdrv13_tx_cold"
SELECTOR    = "pamdrv13_tx_select"
# IBIS ends Platform_Compiler_Bits with the bits alone, so the x86_64 of the
# usual platform name cannot stand there: pyibis-ami stops at it.
EXECUTABLE  = "Executable Linux_gcc_64 pamdrv13_tx.so pamdrv13_tx.ami"

# typ, min and max columns of the main model, then the cold model's typ
COLUMNS     = ("typical", "slow", "fast")
CORNERS     = COLUMNS + ("cold",)

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

FIXTURE_OHM = 50.0
MAIN_ONLY   = (0, 16, 0, 0)
LOW, HIGH   = 0, 3
EDGE_SPAN   = 8
WAVE_SYMBOLS = [LOW] * 2 + [HIGH] * EDGE_SPAN + [LOW] * EDGE_SPAN
WAVE_TAIL   = 0.1e-9

# The driver's sweeps stop at DRIVER_LOW: below about -1.9 V the forward
# base-collector junctions of the 32 driver HBTs carry over 0.6 A from VCC
# and the sweep finds no operating point with self-heating on (at fast with
# the eight-mux final stage, -2.0 V failed).
DRIVER_LOW  = -1.8
CLAMP_LOW   = -3.1
CLAMP_HIGH  = 5.5
CLAMP_STEP  = 0.025
AC_POINTS   = 80
AC_HIGH     = 8e9
# pad bias for its capacitance: the mean of one side, about half the swing below VCC
PAD_BELOW_VCC = 0.25

# Table voltages: coarse beyond the rails, 0.1 V between them and 50 mV
# where each state works (the pulldown near VCC, the pullup near 0 V below
# VCC). For Pulldown and GND Clamp they are pin volts, for Pullup and POWER
# Clamp volts below VCC.
IV_GRID = np.unique(np.round(np.concatenate([[-2.65, -2.4],
                                             np.arange(-2.2, -0.79, 0.2),
                                             np.arange(-0.6, 3.201, 0.1),
                                             np.arange(-0.25, 0.751, 0.1),
                                             np.arange(1.55, 2.951, 0.1),
                                             np.arange(3.4, 5.401, 0.2)]), 3))

# Waveforms start this long before the typical corner's 50 % crossing and
# share that start at every corner, so the corners keep their own delays.
WAVE_LEAD   = 50e-12
WAVE_LENGTH = 500e-12
WAVE_STEP   = 1e-12

# Every node of the driver decks gets 100 Gohm to ground. Without it each
# operating point starts on a singular matrix at the disabled predriver
# emitters, and its gmin stepping takes about four times as long. The leak
# moves no I-V table value by more than 20 nA.
SHUNT_OHM     = 1e11

SAVED_VECTOR  = re.compile(r"\bv\(([^)]+)\)|(@[^\s\[\]()]+\[\w+\])")
MAX_IV_POINTS = 100
MAX_VT_POINTS = 1000


class IbisError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement helpers
# -----------------------------------------------------------------------------

def sample_table(x, y, grid):
    """y at the grid points by linear interpolation; the grid must lie inside x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if x.size < 2 or x.size != y.size:
        raise IbisError("sweep and values do not match")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise IbisError("sweep holds a value that is not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise IbisError("sweep repeats a point")
    if grid.min() < x[0] - 1e-9 or grid.max() > x[-1] + 1e-9:
        raise IbisError(f"table {grid.min():g} to {grid.max():g} lies outside the sweep "
                        f"{x[0]:g} to {x[-1]:g}")
    return np.interp(grid, x, y)


def capacitance(freq, admittance):
    """Shunt R and C from an admittance over 10 MHz to 8 GHz, as return_loss fits it."""
    freq, admittance = return_loss.check_response(freq, admittance)
    try:
        r_side, c_side, _ = return_loss.side_rc(freq, admittance)
    except return_loss.BenchError as error:
        raise IbisError(str(error)) from None
    return r_side, c_side


def crossing(time, value, level, rising):
    """First time value passes level in the given direction, interpolated."""
    try:
        hits = waveform.crossings(time, value, level, +1 if rising else -1)
    except waveform.WaveformError as error:
        raise IbisError(str(error)) from None
    if hits.size == 0:
        raise IbisError(f"waveform never {'rises' if rising else 'falls'} through {level:.4f} V")
    return float(hits[0])


def edge_figures(time, value, start=None, end=None):
    """Start and end levels and the 20-80 % time of one edge table.

    The levels default to the table's first and last points. Given DC levels,
    the clock ripple on the low level does not move the thresholds.
    """
    value = np.asarray(value, dtype=float)
    start = float(value[0]) if start is None else float(start)
    end = float(value[-1]) if end is None else float(end)
    swing = end - start
    if abs(swing) < 1e-3:
        raise IbisError("edge table does not change level")
    rising = swing > 0
    t20 = crossing(time, value, start + 0.2 * swing, rising)
    t80 = crossing(time, value, start + 0.8 * swing, rising)
    return start, end, t80 - t20


def slope_resistance(volts, amps, at):
    """Resistance dV/dI of an I-V table at one voltage, from its neighbours."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    k = int(np.searchsorted(volts, at))
    if k <= 0 or k >= volts.size:
        raise IbisError(f"{at:g} V lies outside the table")
    low, high = max(k - 1, 0), min(k + 1, volts.size - 1)
    slope = (amps[high] - amps[low]) / (volts[high] - volts[low])
    if slope == 0:
        raise IbisError("I-V table is flat")
    return float(1.0 / slope)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def netlist_text():
    if not EXTRACTED.is_file():
        raise IbisError(f"{EXTRACTED} missing, run make extract")
    return cell_netlist.netlist(CELLS) + f"* ---- final_stage, extracted ----\n{EXTRACTED.read_text()}"


def symbols_of(indices):
    return [pam4.gray_from_index(index) for index in indices]


def wave_deck(header, netlist, vcc, code):
    """Driver into 50 ohm to VTT at the driver node, ac sense and the edge transient."""
    load = ["* fixture, 50 ohm to VTT at the driver node through ammeters",
            f"Rfix_p vcc fix_p {FIXTURE_OHM:g}",
            f"Rfix_n vcc fix_n {FIXTURE_OHM:g}",
            "Vsense_p fix_p drv_p 0",
            "Vsense_n fix_n drv_n 0",
            "Iac_p 0 fix_p dc 0 ac 1",
            "Iac_n fix_n 0 dc 0 ac 1"]
    symbols = symbols_of(WAVE_SYMBOLS)
    text, _ = model_deck.build(header, netlist, vcc, counts=MAIN_ONLY, symbols=symbols, code=code,
                               title="pamdrv13 IBIS, driver into the fixture", driver_load=load)
    stop = model_deck.PATTERN_START + len(symbols) * model_deck.UI + WAVE_TAIL
    return text, [f"ac lin {AC_POINTS} {AC_HIGH / AC_POINTS:g} {AC_HIGH:g}",
                  "let vdrv = v(drv_p) - v(drv_n)",
                  "let idrv = i(vsense_p) - i(vsense_n)",
                  "wrdata ac.txt vdrv idrv",
                  f"tran 1p {stop:.5e} 0 2p",
                  "wrdata tran.txt v(drv_p) v(drv_n)"], ["v(drv_p)", "v(drv_n)", "vsense_p#branch",
                                                        "vsense_n#branch"]


def sweep_points(vcc, symbol):
    """Pin voltages below and above the state's own operating point.

    The sweep starts at the table point nearest the operating point, because
    a first point at -VCC does not converge. Pulldown points are its table
    voltages, Pullup points VCC less its table voltages.
    """
    if symbol == LOW:
        volts = table_grid("pulldown")
        start = volts[np.argmin(np.abs(volts - vcc))]
    else:
        volts = np.round(vcc - table_grid("pullup"), 6)
        start = vcc
    volts = np.sort(volts)
    if not np.any(np.isclose(volts, start)):
        raise IbisError(f"sweep start {start:g} V is no table point")
    down = volts[volts <= start + 1e-9][::-1]
    up = volts[volts >= start - 1e-9]
    return down, up


def sweep_path(down, up):
    """Pin voltages in the order one sweep visits them.

    The sweep climbs to the top of the table, walks back over the same points
    to the start and then goes down to the bottom. A second dc analysis would
    solve a second operating point, which costs far more than the walk back.
    """
    return np.concatenate([up, up[-2::-1], down[1:]])


def sweep_deck(header, netlist, vcc, code, symbol):
    """Driver held at one symbol, the p side of the driver node swept.

    A behavioural source maps a step index onto the table voltages, so the
    sweep visits exactly the table points and each one starts from the last.
    """
    path = sweep_path(*sweep_points(vcc, symbol))
    mapping = ", ".join(f"{index}, {volt:.4f}" for index, volt in enumerate(path))
    load = ["* p side swept through an ammeter, n side on the fixture",
            "Vstep step 0 dc 0",
            f"Bpin pin 0 V = pwl(v(step), {mapping})",
            "Vpin pin drv_p 0",
            f"Rfix_n vcc drv_n {FIXTURE_OHM:g}"]
    text, _ = model_deck.build(header, netlist, vcc, counts=MAIN_ONLY, symbols=symbols_of([symbol] * 8),
                               code=code, title=f"pamdrv13 IBIS, driver node swept at symbol {symbol}",
                               driver_load=load)
    return text, [f"dc vstep 0 {path.size - 1} 1", "wrdata iv.txt v(pin) i(vpin)"], ["v(pin)", "vpin#branch"]


def sweep_table(rows, down, up):
    """Rows of the sweep in rising pin voltage, each table point once."""
    path = sweep_path(down, up)
    if rows.shape[0] != path.size:
        raise IbisError(f"sweep holds {rows.shape[0]} of its {path.size} points")
    if np.max(np.abs(rows[:, 1] - path)) > 1e-3:
        raise IbisError("sweep did not visit the table voltages")
    falling = rows[2 * up.size - 1:]
    return np.concatenate([falling[::-1, 1:], rows[:up.size, 1:]])


def passive_deck(header, netlist, vcc, common):
    """Pad clamps by terminal, pad capacitance at the output common mode, coil alone."""
    lines = ["pamdrv13 IBIS, pad and coil",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             f"Vvcc vcc 0 {vcc:g}",
             "",
             "* clamps, each terminal's current apart",
             "Vpin pin 0 dc 0",
             "Vpower vcc_pad vcc 0",
             "Vground vss_pad 0 0",
             pad_deck.pad_esd("Xclamp", "pin", "vcc_pad", "vss_pad"),
             "",
             "* pad alone at the output common mode",
             f"Vpad pad 0 dc {common:.4f} ac 1",
             pad_deck.pad_esd("Xpad", "pad", "vcc", "0"),
             "",
             "* coil driven from each end, the other end held",
             "Va a 0 dc 0 ac 1",
             "Vb b 0 0",
             pad_deck.out_coil("Xcoil", "a", "b", "0"),
             "Vc c 0 0",
             "Vd d 0 dc 0 ac 1",
             pad_deck.out_coil("Xcoil_back", "c", "d", "0"),
             "",
             ".control",
             "set wr_singlescale",
             f"dc vpin {CLAMP_LOW:g} {CLAMP_HIGH:g} {CLAMP_STEP:g}",
             "wrdata clamp.txt i(vpin) i(vpower) i(vground)",
             f"ac lin {AC_POINTS} {AC_HIGH / AC_POINTS:g} {AC_HIGH:g}",
             "let ypad = -i(vpad)",
             "let y11 = -i(va)",
             "let y21 = -i(vb)",
             "let y22 = -i(vd)",
             "let y12 = -i(vc)",
             "wrdata passive.txt ypad y11 y21 y22 y12",
             "quit 0",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def release_vectors(lines):
    """Control lines with each saved vector unlet after the line that last reads it.

    Each line of the stress print takes longer the more vectors the plot
    holds, so freeing them as they fall out of use halves its time.
    """
    last = {}
    for k, line in enumerate(lines):
        for match in SAVED_VECTOR.finditer(line):
            last[match.group(1) or match.group(2)] = k
    free = defaultdict(list)
    for name, k in last.items():
        free[k].append(name)
    released = []
    for k, line in enumerate(lines):
        released.append(line)
        if free[k]:
            released.append("unlet " + " ".join(free[k]))
    return released


def circuit_control(text, netlist, folder, analyses, vectors):
    """Deck with its analyses, the npn13G2 stress printed after the last."""
    saves, stress = npn_stress.control_lines(text, netlists=(netlist,), base=folder, vectors=vectors)
    lines = [f".options klu rshunt={SHUNT_OHM:g}", ".control", "set wr_singlescale", *saves,
             *analyses, *release_vectors(stress)]
    return text + "\n" + "\n".join(lines + ["quit 0", ".endc", ".end", ""])


def run_deck(folder, text, outputs):
    """One ngspice run in its own folder; returns its log and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    lane_model.write_spiceinit(folder)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    # stderr goes to its own file, because ngspice's notes would otherwise
    # land inside the buffered stress lines of stdout
    with open(folder / "deck.log", "w") as log, open(folder / "deck.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "deck.log").read_text(errors="replace")
    err = (folder / "deck.err").read_text(errors="replace")
    problems = [line.strip() for line in (log + "\n" + err).splitlines()
                if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower()
                or "no such vector" in line.lower()]
    missing = [name for name in outputs if not (folder / name).is_file()]
    if process.returncode != 0 or problems or missing:
        detail = problems[0] if problems else (f"no {missing[0]}" if missing else f"exit {process.returncode}")
        raise IbisError(f"{folder}: {detail}")
    return log, usage.ru_utime + usage.ru_stime


def read_columns(path, columns, min_rows):
    try:
        return return_loss.read_table(str(path), columns, min_rows)
    except return_loss.BenchError as error:
        raise IbisError(str(error)) from None


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def corner_setup(name, work, netlist):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(corner_header.header(name))
    lane_model.write_spiceinit(folder)
    return {"name": name, "folder": folder, "header": header, "netlist": netlist,
            "vcc": lane_model.corner_vcc(name)}


def trim_code(corner):
    """Code that the RTL trim loop settles on around the corner's fitted replica."""
    try:
        _, figures = trim_logic.trim(corner["folder"], corner["header"], corner["netlist"])
        trim_logic.require_mission(figures)
    except trim_logic.TrimError as error:
        raise IbisError(f"{corner['name']} trim: {error}") from None
    corner["code"] = figures["trim_code"]
    return corner


def children_seconds():
    times = os.times()
    return times.children_user + times.children_system


def stress_of(log, label):
    """Worst Vbc, smallest conducting Vce and largest Vce of a run, with devices."""
    try:
        summary = npn_stress.parse(log)
    except npn_stress.StressError as error:
        raise IbisError(f"{label}: {error}") from None
    return summary["vbc_max_v"], summary["vce_min_v"], summary["vce_max_v"]


def wave_run(corner):
    folder = corner["folder"] / "wave"
    text, analyses, vectors = wave_deck(corner["header"], corner["netlist"], corner["vcc"], corner["code"])
    log, seconds = run_deck(folder, circuit_control(text, corner["netlist"], folder, analyses, vectors),
                            ["ac.txt", "tran.txt"])
    ac = read_columns(folder / "ac.txt", 5, AC_POINTS)
    tran = read_columns(folder / "tran.txt", 3, 200)
    return {"ac": ac, "tran": tran, "stress": stress_of(log, "wave"), "seconds": seconds}


def sweep_run(corner, symbol, label):
    """Pin voltage and current into the pin, in rising voltage."""
    folder = corner["folder"] / label
    text, analyses, vectors = sweep_deck(corner["header"], corner["netlist"], corner["vcc"],
                                         corner["code"], symbol)
    log, seconds = run_deck(folder, circuit_control(text, corner["netlist"], folder, analyses, vectors),
                            ["iv.txt"])
    down, up = sweep_points(corner["vcc"], symbol)
    rows = read_columns(folder / "iv.txt", 3, 2)
    return {"iv": sweep_table(rows, down, up), "stress": stress_of(log, label), "seconds": seconds}


def passive_run(corner, common):
    folder = corner["folder"] / "passive"
    log, seconds = run_deck(folder, passive_deck(corner["header"], corner["netlist"], corner["vcc"], common),
                            ["clamp.txt", "passive.txt"])
    rows = int(round((CLAMP_HIGH - CLAMP_LOW) / CLAMP_STEP)) + 1
    return {"clamp": read_columns(folder / "clamp.txt", 4, rows),
            "passive": read_columns(folder / "passive.txt", 11, AC_POINTS),
            "seconds": seconds}


# -----------------------------------------------------------------------------
# Figures of one corner
# -----------------------------------------------------------------------------

def complex_column(table, first):
    return table[:, first] + 1j * table[:, first + 1]


def table_grid(key):
    """Table voltages of one I-V keyword, inside every corner's sweep."""
    if key == "pulldown":
        return IV_GRID[IV_GRID >= DRIVER_LOW - 1e-9]
    if key == "pullup":
        lowest_vcc = min(lane_model.corner_vcc(name) for name in CORNERS)
        return IV_GRID[IV_GRID <= lowest_vcc - DRIVER_LOW + 1e-9]
    return IV_GRID


def corner_figures(corner, wave, pulldown, pullup, passive):
    vcc = corner["vcc"]
    figures = {"vcc": vcc, "code": corner["code"]}

    # driver node from the ac sense
    ac = wave["ac"]
    r_drv, c_drv = capacitance(ac[:, 0], complex_column(ac, 3) / complex_column(ac, 1))

    # coil from both ends, pad at the common mode
    table = passive["passive"]
    freq = table[:, 0]
    y_pad, y11, y21 = complex_column(table, 1), complex_column(table, 3), complex_column(table, 5)
    y22, y12 = complex_column(table, 7), complex_column(table, 9)
    try:
        coil_l, coil_r, coil_q = return_loss.coil_figures(freq, y11, y21)
    except return_loss.BenchError as error:
        raise IbisError(str(error)) from None
    _, c_coil_a = capacitance(freq, y11 + y21)
    _, c_coil_b = capacitance(freq, y22 + y12)
    _, c_pad = capacitance(freq, y_pad)
    figures.update(r_drv=r_drv, c_drv=c_drv, c_comp=c_drv + c_coil_a, coil_l=coil_l, coil_r=coil_r,
                   coil_q=coil_q, c_pad=c_pad, c_pin=c_pad + c_coil_b)

    # I-V into the pin
    pin_volts, pin_amps = pulldown["iv"][:, 0], pulldown["iv"][:, 1]
    up_volts, up_amps = pullup["iv"][:, 0], pullup["iv"][:, 1]
    figures["pulldown"] = sample_table(pin_volts, pin_amps, table_grid("pulldown"))
    figures["pullup"] = sample_table(vcc - up_volts, up_amps, table_grid("pullup"))
    clamp = passive["clamp"]
    figures["gnd_clamp"] = sample_table(clamp[:, 0], clamp[:, 3], IV_GRID)
    figures["power_clamp"] = sample_table(vcc - clamp[:, 0], clamp[:, 2], IV_GRID)

    # fixture levels and output resistance from the tables
    low = fixture_level(pin_volts, pin_amps, vcc)
    high = fixture_level(up_volts, up_amps, vcc)
    figures.update(level_low=low, level_high=high, r_pulldown=slope_resistance(pin_volts, pin_amps, low),
                   r_pullup=slope_resistance(up_volts, up_amps, high))

    tran = wave["tran"]
    figures["time"] = tran[:, 0]
    figures["wave"] = tran[:, 1]
    figures["stress"] = {"wave": wave["stress"], "pulldown": pulldown["stress"], "pullup": pullup["stress"]}
    figures["seconds"] = {"wave": wave["seconds"], "pulldown": pulldown["seconds"],
                          "pullup": pullup["seconds"], "passive": passive["seconds"]}
    return figures


def fixture_level(volts, amps, vcc):
    """Pin voltage where the driver's current equals the fixture's, 50 ohm to VCC."""
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    inside = (volts >= 0) & (volts <= vcc + 0.3)
    volts, amps = volts[inside], amps[inside]
    if volts.size < 2:
        raise IbisError("I-V sweep does not cover 0 V to VCC")
    fixture = (vcc - volts) / FIXTURE_OHM
    difference = amps - fixture
    order = np.argsort(volts, kind="stable")
    volts, difference = volts[order], difference[order]
    signs = np.flatnonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))
    if signs.size != 1:
        raise IbisError(f"fixture line crosses the I-V curve {signs.size} times")
    k = signs[0]
    return float(volts[k] - difference[k] * (volts[k + 1] - volts[k]) / (difference[k + 1] - difference[k]))


# -----------------------------------------------------------------------------
# Waveform tables
# -----------------------------------------------------------------------------

def edge_windows(typical):
    """Absolute start times of the rising and falling tables, from the typical run."""
    time, wave = typical["time"], typical["wave"]
    middle = (typical["level_low"] + typical["level_high"]) / 2
    rise = crossing(time, wave, middle, rising=True)
    fall_from = time >= rise + EDGE_SPAN * model_deck.UI / 2
    fall = crossing(time[fall_from], wave[fall_from], middle, rising=False)
    return {"rising": rise - WAVE_LEAD, "falling": fall - WAVE_LEAD}


def low_ripple(figures, windows):
    """Peak-to-peak of the low level over the last 200 ps of the falling table."""
    grid, table = wave_table(figures, windows["falling"])
    return float(np.ptp(table[grid >= grid[-1] - 200e-12]))


def wave_table(figures, start):
    grid = np.arange(int(round(WAVE_LENGTH / WAVE_STEP)) + 1) * WAVE_STEP
    return grid, sample_table(figures["time"], figures["wave"], start + grid)


# -----------------------------------------------------------------------------
# File text
# -----------------------------------------------------------------------------

def number(value, digits=4):
    """Fixed significant digits, no negative zero."""
    return f"{float(value) + 0.0:.{digits}e}"


def volts(value):
    return f"{float(value) + 0.0:.3f}"


def columns(values, width=12):
    return "".join(f"{value:>{width}}" for value in values).rstrip()


def iv_section(keyword, grid, tables):
    lines = [f"[{keyword}]",
             "|" + columns(["voltage"] + [f"I({name})" for name in ("typ", "min", "max")[:len(tables)]])[1:]]
    for k, volt in enumerate(grid):
        lines.append(columns([volts(volt)] + [number(table[k]) for table in tables]))
    return lines


def wave_section(keyword, vccs, grid, tables):
    names = ("typ", "min", "max")[:len(tables)]
    lines = [f"[{keyword}]", f"R_fixture = {FIXTURE_OHM:g}", f"V_fixture = {vccs[0]:g}"]
    if len(vccs) == 3:
        lines += [f"V_fixture_min = {vccs[1]:g}", f"V_fixture_max = {vccs[2]:g}"]
    lines.append("|" + columns(["time"] + [f"V({name})" for name in names])[1:])
    for k, moment in enumerate(grid):
        lines.append(columns([number(moment, 3)] + [number(table[k], 4) for table in tables]))
    return lines


def ramp_lines(edges):
    """dV/dt of 20 to 80 % of each edge, typ, min and max columns."""
    lines = ["[Ramp]", f"| {'variable':<8}" + columns([name for name in ("typ", "min", "max")[:len(edges)]], 20)]
    for label, key in (("dV/dt_r", "rising"), ("dV/dt_f", "falling")):
        cells = []
        for edge in edges:
            start, end, t2080 = edge[key]
            cells.append(f"{abs(end - start) * 0.6:.4f}/{t2080:.3e}")
        lines.append(f"{label:<10}" + columns(cells, 20))
    lines.append(f"R_load = {FIXTURE_OHM:g}")
    return lines


def model_lines(name, corners, figures, windows):
    """One [Model] from one to three corners, typ first."""
    data = [figures[corner] for corner in corners]
    vccs = [item["vcc"] for item in data]
    temps = [corner_temperature(corner) for corner in corners]
    edges, tables = [], {"rising": [], "falling": []}
    for item in data:
        edge = {}
        for key in ("rising", "falling"):
            grid, table = wave_table(item, windows[key])
            tables[key].append(table)
            levels = (item["level_low"], item["level_high"])
            edge[key] = edge_figures(grid, table, *(levels if key == "rising" else levels[::-1]))
        edges.append(edge)
    lines = [f"[Model] {name}",
             "Model_type Output",
             "C_comp " + " ".join(number(value, 3) for value in by_value([item["c_comp"] for item in data]))
             + " NA" * (3 - len(data)),
             "",
             "[Voltage Range] " + " ".join(f"{vcc:g}" for vcc in vccs) + " NA" * (3 - len(data)),
             "[Temperature Range] " + " ".join(f"{temp:g}" for temp in temps) + " NA" * (3 - len(data)),
             "",
             "[Algorithmic Model]",
             EXECUTABLE,
             "[End Algorithmic Model]",
             ""]
    for keyword, key in (("Pulldown", "pulldown"), ("Pullup", "pullup"), ("GND Clamp", "gnd_clamp"),
                         ("POWER Clamp", "power_clamp")):
        lines += iv_section(keyword, table_grid(key), [item[key] for item in data]) + [""]
    lines += ramp_lines(edges) + [""]
    for keyword, key in (("Rising Waveform", "rising"), ("Falling Waveform", "falling")):
        lines += wave_section(keyword, vccs, grid, tables[key]) + [""]
    return lines, edges


def by_value(values):
    """typ, then the smaller and the larger of the other two, as IBIS orders
    C_comp and package values."""
    return [values[0]] + sorted(values[1:])


def corner_temperature(name):
    return float(corner_header.header(name).split(".temp ", 1)[1].split()[0])


def pin_value(value, unit, scale, digits):
    return f"{value * scale:.{digits}f}{unit}"


def ibis_text(figures, windows):
    typical = figures["typical"]
    pin = [pin_value(typical["coil_r"], "", 1, 3), pin_value(typical["coil_l"], "nH", 1e9, 4),
           pin_value(typical["c_pin"], "fF", 1e15, 1)]
    package = {"R_pkg": [(value, "", 1, 3) for value in by_value([figures[c]["coil_r"] for c in COLUMNS])],
               "L_pkg": [(value, "nH", 1e9, 4) for value in by_value([figures[c]["coil_l"] for c in COLUMNS])],
               "C_pkg": [(value, "fF", 1e15, 1) for value in by_value([figures[c]["c_pin"] for c in COLUMNS])]}
    lines = ["[IBIS Ver] 5.1",
             "[Comment Char] |_char",
             f"[File Name] {FILE_NAME}",
             "[File Rev] 1.0",
             "[Source] Generated by ibis/make_ibis.py from ngspice runs of the",
             "         pamdrv13 transistor driver in IHP SG13G2: final stage (extracted",
             "         layout), 32 predrivers, 16 slices on the main tap, trim DAC.",
             "[Notes] Columns: typ typical (tt, 25 C, 2.5 V), min slow (ss, 125 C,",
             "        2.375 V, wcs passives and HBT), max fast (ff, -40 C, 2.625 V, bcs).",
             f"        {COLD_MODEL} is the cold corner (ss, -40 C, 2.375 V, wcs).",
             "        Trim codes, from the trim loop at each corner: " + ", ".join(
                 f"{c} {figures[c]['code']}" for c in CORNERS[:2]) + ",",
             "        " + ", ".join(f"{c} {figures[c]['code']}" for c in CORNERS[2:]) + ".",
             "        The far end is DC-coupled, 50 ohm a side to the slice's own VCC,",
             "        which is an operating condition of the IP. The tables do not hold",
             "        for an AC-coupled far end.",
             "[Disclaimer] Simulated data of SPICE-level IP, not measured silicon.",
             "",
             "[Component] pamdrv13",
             "[Manufacturer] pamdrv13 project",
             "| The IP has no package. [Package] repeats the pin values of the coil",
             "| and pad over the typical, slow and fast corners. Its min and max, like",
             "| those of C_comp, are the smaller and larger value, not a corner.",
             "[Package]",
             f"| {'variable':<8}" + columns(["typ", "min", "max"], 12)]
    for name, values in package.items():
        lines.append(f"{name:<10}" + columns([pin_value(*value) for value in values], 12))
    lines += ["",
              "[Pin]  signal_name  model_name           R_pin     L_pin       C_pin",
              f"pad_p  pad_p        {SELECTOR:<20} {pin[0]:<9} {pin[1]:<11} {pin[2]}",
              f"pad_n  pad_n        {SELECTOR:<20} {pin[0]:<9} {pin[1]:<11} {pin[2]}",
              "vcc    vcc          POWER",
              "vss    vss          GND",
              "",
              "| vdiff is 0 V, as IBIS asks of output-only differential pins.",
              "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
              "pad_p       pad_n    0V     0ns         0ns         0ns",
              "",
              f"[Model Selector] {SELECTOR}",
              f"{MODEL:<20} typical, slow and fast corners as typ, min and max",
              f"{COLD_MODEL:<20} cold corner, ss, -40 C, VCC 2.375 V",
              ""]
    lines += [
        "| The driver node is the node of the 32 collectors and the 16 rsil legs",
        "| of the back-termination. The buffer sits there, and the output coil and",
        "| the pad are R_pin, L_pin and C_pin of each pin.",
        "|",
        "| Pullup, Pulldown and the waveforms come from the driver node with the",
        "| coil and pad removed. Pullup and Pulldown each hold the whole state of",
        "| one side, because the 40 ohm back-termination to VCC conducts in both",
        "| states. The ESD diodes sit at the pad, behind the coil, so they are kept",
        "| out of the driver tables: GND Clamp and POWER Clamp are the pad cell",
        "| alone, its current split by the terminal that carries it, and nothing",
        "| is counted twice.",
        "|",
        f"| The driver tables start at {DRIVER_LOW:.1f} V on the pin, not at -VCC. Below",
        "| about -1.9 V the forward base-collector junctions of the driver HBTs",
        "| carry over 0.6 A from VCC and the transistor model finds no operating",
        "| point with self-heating on.",
        "|",
        "| C_comp is the driver node a side, from its differential admittance over",
        "| 10 MHz to 8 GHz, plus the coil's shunt capacitance at that end. Like the",
        "| package values it lists typ, then the smaller and the larger value.",
        "|",
        "| The waveforms start at the same time in every column, so each corner",
        "| keeps its delay. The low level carries the final stage's 16 GHz clock",
        f"| ripple, up to {max(low_ripple(figures[c], windows) for c in CORNERS) * 1e3:.0f} mV peak to peak, "
        "which the waveforms keep.",
        "| The ramps are 20 to 80 % of the swing between the DC levels of the I-V",
        "| tables.",
        ""]
    main, main_edges = model_lines(MODEL, COLUMNS, figures, windows)
    cold, cold_edges = model_lines(COLD_MODEL, ("cold",), figures, windows)
    lines += main + cold + ["[End]", ""]
    edges = dict(zip(COLUMNS, main_edges))
    edges["cold"] = cold_edges[0]
    return "\n".join(lines), edges


def check_limits(text):
    """Table sizes against the IBIS limits and line length."""
    section, counts = None, {}
    for line in text.splitlines():
        if len(line) > 80:
            raise IbisError(f"line longer than 80 characters: {line[:40]}")
        if line.startswith("["):
            section = line
            counts[section] = 0
        elif section and line.strip() and not line.startswith("|") and "=" not in line:
            counts[section] += 1
    for section, count in counts.items():
        if any(key in section for key in ("Pulldown", "Pullup", "Clamp")) and count > MAX_IV_POINTS:
            raise IbisError(f"{section} holds {count} points, over {MAX_IV_POINTS}")
        if "Waveform" in section and count > MAX_VT_POINTS:
            raise IbisError(f"{section} holds {count} points, over {MAX_VT_POINTS}")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def report(figures, edges, windows):
    print("corner   code  c_comp_ff  c_drv_ff  r_drv_ohm  c_pin_ff  r_pin_ohm  l_pin_nh  coil_q"
          "  low_v   high_v  swing_v  r_pd_ohm  r_pu_ohm  rise_ps  fall_ps")
    for corner in CORNERS:
        item = figures[corner]
        rise, fall = edges[corner]["rising"][2], edges[corner]["falling"][2]
        print(f"{corner:<8} {item['code']:>4} {item['c_comp'] * 1e15:10.1f} {item['c_drv'] * 1e15:9.1f}"
              f" {item['r_drv']:10.2f} {item['c_pin'] * 1e15:9.1f} {item['coil_r']:10.3f}"
              f" {item['coil_l'] * 1e9:9.4f} {item['coil_q']:7.2f} {item['level_low']:7.4f}"
              f" {item['level_high']:7.4f} {item['level_high'] - item['level_low']:8.4f}"
              f" {item['r_pulldown']:9.2f} {item['r_pullup']:9.2f} {rise * 1e12:8.2f} {fall * 1e12:8.2f}")
    print("low level ripple, peak to peak (mV): " + ", ".join(
        f"{corner} {low_ripple(figures[corner], windows) * 1e3:.1f}" for corner in CORNERS))
    print("npn13G2 stress, worst Vbc, smallest Vce while conducting, largest Vce (V);"
          " the pad and coil runs hold no npn13G2")
    for corner in CORNERS:
        for run, (vbc, vce_min, vce_max) in figures[corner]["stress"].items():
            note = "" if run == "wave" else ", pin swept over the table"
            print(f"{corner:<8} {run:<9} vbc_max_v = {vbc[0]:.4f}  vce_min_v = {vce_min[0]:.4f}"
                  f"  vce_max_v = {vce_max[0]:.4f}  ({vbc[1]}, {vce_min[1]}, {vce_max[1]}{note})")
    for corner in CORNERS:
        seconds = figures[corner]["seconds"]
        runs = ", ".join(f"{run} {value / 60:.3f}" for run, value in seconds.items())
        print(f"{corner}: cpu_minutes = {sum(seconds.values()) / 60:.3f} ({runs})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the IBIS file of the driver")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise IbisError("--jobs must be at least 1")

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "netlist.spice"
    netlist.write_text(netlist_text())
    corners = {name: corner_setup(name, work, netlist) for name in CORNERS}
    os.environ.setdefault("SPICE_USERINIT_DIR", str(work / "typical"))

    started = children_seconds()
    with ThreadPoolExecutor(args.jobs) as pool:
        for corner in pool.map(trim_code, corners.values()):
            print(f"{corner['name']}: trim code {corner['code']}", flush=True)
        trim_seconds = children_seconds() - started
        runs = {}
        for name, corner in corners.items():
            common = corner["vcc"] - PAD_BELOW_VCC
            runs[name] = (pool.submit(wave_run, corner), pool.submit(sweep_run, corner, LOW, "pulldown"),
                          pool.submit(sweep_run, corner, HIGH, "pullup"), pool.submit(passive_run, corner, common))
        figures = {name: corner_figures(corners[name], *(job.result() for job in jobs))
                   for name, jobs in runs.items()}

    windows = edge_windows(figures["typical"])
    text, edges = ibis_text(figures, windows)
    check_limits(text)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    report(figures, edges, windows)
    print(f"trim fits and trim loops, four corners: cpu_minutes = {trim_seconds / 60:.3f}")
    print(f"whole build: cpu_minutes = {(children_seconds() - started) / 60:.3f}")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IbisError as error:
        print(f"make_ibis failed: {error}", file=sys.stderr)
        sys.exit(1)
