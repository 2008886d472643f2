#!/usr/bin/env python3
# =============================================================================
# branch.py  CMOS branch into a level shifter and ECL latch
# =============================================================================

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import capture_window  # noqa: E402
import npn_stress     # noqa: E402
import pam4           # noqa: E402
import spice_start    # noqa: E402
import waveform       # noqa: E402
from waveform import (clock_delay, count_errors, crossings, edge_times, mean_over,  # noqa: E402
                      output_resistance, read_wrdata, sample, setup_hold, supply_power)


class BenchError(Exception):
    pass


FAILURES = (BenchError, capture_window.WindowError, npn_stress.StressError, spice_start.SpiceError,
            waveform.WaveformError, OSError, ValueError, IndexError)

# -----------------------------------------------------------------------------
# Time base
# -----------------------------------------------------------------------------

BIT = 500e-12                   # line bit, 2 Gb/s
WORD = 4e-9                     # ck250 period, eight line bits
CK1G_RISE = 0.0                 # ck1g rises at n * 1 ns
CK500_RISE = 0.5e-9             # ck500 rises at 0.5 ns + n * 2 ns
CK250_RISE = 1.5e-9             # ck250 rises at 1.5 ns + n * 4 ns
CK2_RISE = 0.1e-9               # ck2_p over ck2_n at 0.1 ns + n * 0.5 ns
DATA_CHANGE = 3.5e-9            # d[7:0] change at 3.5 ns + n * 4 ns

# Word w enters at the ck250 edge of 1.5 + 4w ns and bit k = 8w + i leaves on
# the line at 6.5 ns + k * 0.5 ns plus the branch delay. Capture n of the latch
# takes bit n - 14 for any delay from ck1g to the latch input between 0.1 and
# 0.6 ns, which holds the branch and level shifter at every corner.
LINE_FIRST = 6.5e-9
LATENCY_EDGES = 14
COMPARED = 64                   # the row's minimum, half a PRBS7 period
SAMPLE_AFTER_CAPTURE = 200e-12  # latch holds for 250 ps after its edge
MAX_STEP = 5e-12

CMOS_EDGE = 60e-12 / 0.6        # 60 ps 20-80 %
DATA_EDGE = 100e-12 / 0.6       # 100 ps 20-80 %
SOURCE_OHM = 50.0

# ck2 at the bench, differential
CK2_COMMON_BELOW_VCC = 0.95
CK2_SWING = 0.6                 # peak to peak, differential
CK2_EDGE = 40e-12 / 0.6         # 40 ps 20-80 %
CK2_LANE_PAIRS = 30             # clock pairs on the lane's ck2 buffer beyond this bench's two
CK2_WIRE = 20e-15               # the lane's wire load estimate a side
FIRST_STAGE_UNITS = 8           # tail units of the lane's first ECL stage

POWER_FROM = 8e-9

# The ck2 buffer drives 32 clock pairs in the lane. With two alone its edges
# were faster than the lane's, and the latch clock pairs read up to 0.408 V
# Vbc where the lane's stay under 0.4 V. The stand-in collectors sit 0.75 V
# under VCC, so no stand-in sets a worst figure. The cell goes in a file of
# its own so that the start copy switches its self-heating off with the rest.
CLOCK_LOAD = """* clock_pair_load  one lane clock pair on the ck2 buffer
.subckt clock_pair_load ck_p ck_n collector vss bias units=8
XQ1  collector  ck_p  tail  vss  npn13G2  Nx=1
XQ2  collector  ck_n  tail  vss  npn13G2  Nx=1
XM1  tail  bias  vss  vss  sg13_hv_nmos  w={units*10u}  l=0.5u  ng={units}
.ends clock_pair_load
"""

# output resistance, both levels in one run, after the first word has
# flushed the pipeline's state at the operating point
ROUT_CURRENT = 100e-6
ROUT_FREE = (7.0e-9, 9.0e-9)
ROUT_STEP = 9.0e-9
ROUT_LOADED = (9.5e-9, 11.5e-9)
ROUT_TSTOP = 11.5e-9
ROUT_MAX_STEP = 20e-12

# capture window of the d inputs, searched in rounds of one transient, every
# input changing once near each ck250 edge, half of them rising
WINDOW_EDGES = 4                     # ck250 edges a round, from the first at 1.5 ns
WINDOW_ROUNDS = 2
WINDOW_SPAN = (-500e-12, 500e-12)    # data at the source less the ck250 edge, first round
WINDOW_READ = 3.5e-9                 # slave read while the selector passes it on
WINDOW_MAX_STEP = 5e-12
CROSSING_FILE = ROOT / "flow" / "gearbox_crossing.tcl"

# slave output behind each d input in the 250 MHz stage
CAPTURE_NODE = {0: "xmux04.a", 4: "xmux04.b1", 2: "xmux26.a", 6: "xmux26.b1",
                1: "xmux15.a", 5: "xmux15.b1", 3: "xmux37.a", 7: "xmux37.b1"}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e12:.6g}p {v:.6g}" for t, v in points) + ")"


def data_source(bits, vdd):
    """One data input, bit w of the list valid from word w's change onwards."""
    points = [(0.0, bits[0] * vdd)]
    for w in range(1, len(bits)):
        t_mid = DATA_CHANGE + (w - 1) * WORD
        points.append((t_mid - DATA_EDGE / 2, bits[w - 1] * vdd))
        points.append((t_mid + DATA_EDGE / 2, bits[w] * vdd))
    return pwl(points)


def clock_source(rise, period, low, high, edge):
    """Pulse whose rising mid point lies at rise + n * period, 50 % duty."""
    delay = rise - edge / 2
    while delay < 0:
        delay += period
    return (f"pulse({low} {high} {delay * 1e12:.6g}p {edge * 1e12:.6g}p {edge * 1e12:.6g}p "
            f"{(period / 2 - edge) * 1e12:.6g}p {period * 1e12:.6g}p)")


def deck_head(header, netlist, extra):
    lines = ["* branch bench", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    lines += [
        "",
        "* supplies",
        "Vbranch  vdd_branch  0  {vdd}",
        "Vshift   vdd_shift   0  {vdd}",
        "Vcc      vcc         0  {vcc}",
        "",
        "* bias reference",
        "Iref     vcc    iref   dc 100u",
        "Rref     vcc    iref   1Meg",
        "Xbias    iref   nbias  bias_ready  vcc  vdd_shift  0  bias",
        "",
        "* CMOS clocks",
        f"Vck1g    ck1g_source   0  {clock_source(CK1G_RISE, 1e-9, 0, '{vdd}', CMOS_EDGE)}",
        f"Vck500   ck500_source  0  {clock_source(CK500_RISE, 2e-9, 0, '{vdd}', CMOS_EDGE)}",
        f"Vck250   ck250_source  0  {clock_source(CK250_RISE, 4e-9, 0, '{vdd}', CMOS_EDGE)}",
        f"Rck1g    ck1g_source   ck1g   {SOURCE_OHM:g}",
        f"Rck500   ck500_source  ck500  {SOURCE_OHM:g}",
        f"Rck250   ck250_source  ck250  {SOURCE_OHM:g}",
    ]
    return lines


def branch_lines(header, netlist, extra, sources, about):
    """Bench head, branch and level shifter, and the eight data inputs through 50 ohm."""
    lines = deck_head(header, netlist, extra)
    lines += [
        "",
        "* branch and level shifter",
        "Xbranch  d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g line vdd_branch 0  cmos_branch",
        "Xshift   line  vdd_shift  vcc  0  shift_p  shift_n  nbias  lvl_shift",
        "",
        f"* data, {about}",
    ]
    for i, source in enumerate(sources):
        lines.append(f"Vd{i}  d{i}_source  0  {source}")
        lines.append(f"Rd{i}  d{i}_source  d{i}  {SOURCE_OHM:g}")
    return lines


def main_deck(header, netlist, extra, words, vdd):
    sources = [data_source([words[w][i] for w in range(len(words))], vdd) for i in range(8)]
    lines = branch_lines(header, netlist, extra, sources, "250 Mb/s")
    high = f"{{vcc-{CK2_COMMON_BELOW_VCC - CK2_SWING / 4:.4g}}}"
    low = f"{{vcc-{CK2_COMMON_BELOW_VCC + CK2_SWING / 4:.4g}}}"
    lines += [
        "",
        "* ck2",
        f"Vck2p  ck2p_source  0  {clock_source(CK2_RISE, BIT, low, high, CK2_EDGE)}",
        f"Vck2n  ck2n_source  0  {clock_source(CK2_RISE, BIT, high, low, CK2_EDGE)}",
        f"Rck2p  ck2p_source  ck2_p  {SOURCE_OHM:g}",
        f"Rck2n  ck2n_source  ck2_n  {SOURCE_OHM:g}",
        "",
        "* first ECL latch, open while ck2 is low",
        "Xclock   ck2_p  ck2_n  ck2_buf_p  ck2_buf_n  vcc  0  nbias  ckbuf",
        f"Xlatch   shift_p  shift_n  ck2_buf_n  ck2_buf_p  q_p  q_n  vcc  0  nbias  ecl_latch units={FIRST_STAGE_UNITS}",
        "",
        "* next stage, two Nx=1 bases like the selector pair it feeds in the lane",
        f"Xslave   q_p  q_n  ck2_buf_p  ck2_buf_n  slave_p  slave_n  vcc  0  nbias  ecl_latch units={FIRST_STAGE_UNITS}",
        "",
        "* the rest of the lane's ck2 load, clock_pair_load from CLOCK_LOAD",
        "Vstand  stand_collector  0  {vcc-0.75}",
        f"Cwck2p  ck2_buf_p  0  {CK2_WIRE:.3g}",
        f"Cwck2n  ck2_buf_n  0  {CK2_WIRE:.3g}",
    ]
    lines += [f"Xck2load{k}  ck2_buf_p  ck2_buf_n  stand_collector  0  nbias  clock_pair_load "
              f"units={FIRST_STAGE_UNITS}" for k in range(CK2_LANE_PAIRS)]
    return lines


# The level shifter's own source gate is set too, because from the default
# start its operating point at 125 C fails even with self-heating off.
SHIFT_GUESS = "v(xshift{0}.source_g)=0.75 v(xshift{0}.src_n)=0.3 v(xshift{0}.src_p)=0.3"

MAIN_GUESS = [
    ".nodeset " + SHIFT_GUESS.format(""),
    ".nodeset v(nbias)=0.92 v(iref)=0.92 v(shift_p)={vcc-0.15} v(shift_n)={vcc-0.15}",
    ".nodeset v(ck2_buf_p)={vcc-0.95} v(ck2_buf_n)={vcc-0.65} v(q_p)={vcc-0.15} v(q_n)={vcc-0.15}",
    "+ v(slave_p)={vcc-0.15} v(slave_n)={vcc-0.15}",
]

WINDOW_GUESS = MAIN_GUESS[:2]


def rout_deck(header, netlist, extra):
    """Two branches, lines held high and low, each with a current step."""
    lines = deck_head(header, netlist, extra)
    step = [(0.0, 0.0), (ROUT_STEP, 0.0), (ROUT_STEP + 0.1e-9, ROUT_CURRENT), (ROUT_TSTOP, ROUT_CURRENT)]
    for level, volts, sign in (("high", "{vdd}", 1), ("low", "0", -1)):
        lines += [
            "",
            f"* line held {level}, test current positive out of the line",
            f"Vd_{level}  d_{level}_source  0  {volts}",
            f"Rd_{level}  d_{level}_source  d_{level}  {SOURCE_OHM:g}",
            f"Xbranch_{level}  " + f"d_{level} " * 8
            + f"ck250 ck500 ck1g line_{level} vdd_branch 0  cmos_branch",
            f"Xshift_{level}   line_{level}  vdd_shift  vcc  0  shift_{level}_p  shift_{level}_n  nbias  lvl_shift",
            f"Iline_{level}  line_{level}  0  " + pwl([(t, sign * i) for t, i in step]),
        ]
    return lines


def window_direction(index, edge):
    """+1 when input index rises at ck250 edge number edge, -1 when it falls."""
    return +1 if (index + edge) % 2 == 0 else -1


def window_source(index, offsets, vdd):
    """One data input toggling once near each ck250 edge."""
    level = 0 if window_direction(index, 0) > 0 else 1
    points = [(0.0, level * vdd)]
    for k, offset in enumerate(offsets):
        t_mid = CK250_RISE + k * WORD + offset
        points.append((t_mid - DATA_EDGE / 2, level * vdd))
        level = 1 - level
        points.append((t_mid + DATA_EDGE / 2, level * vdd))
    return pwl(points)


def window_deck(header, netlist, extra, offsets, vdd):
    sources = [window_source(i, offsets[i], vdd) for i in range(8)]
    return branch_lines(header, netlist, extra, sources, "one transition at a set offset from each ck250 edge")

ROUT_GUESS = [".nodeset v(nbias)=0.92 v(iref)=0.92",
              ".nodeset " + SHIFT_GUESS.format("_high"),
              ".nodeset " + SHIFT_GUESS.format("_low")]


def control(tstop, max_step, saves, vectors, out_name, stress=()):
    lines = [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        *saves,
        f"tran 1p {tstop * 1e12:.6g}p 0 {max_step * 1e12:.6g}p",
        f"wrdata {out_name} {' '.join(vectors)}",
        *stress,
        ".endc",
        ".end",
    ]
    return lines


def run_deck(folder, name, body, guess, tstop, max_step, vectors, stress=False):
    """Two-step start, then the transient; returns the log and the record."""
    nodesets = spice_start.start_point(folder, f"{name}_start", "\n".join(body) + "\n", guess)
    saves = [f"save {' '.join(vectors)}"]
    after = []
    if stress:
        saves, after = npn_stress.control_lines("\n".join(body), base=folder, vectors=vectors)
    deck = body + [""] + nodesets + control(tstop, max_step, saves, vectors, f"{name}.txt", after)
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    log = spice_start.run(folder, f"{name}.sp")
    return log, read_wrdata(os.path.join(folder, f"{name}.txt"), vectors, tstop)


# -----------------------------------------------------------------------------
# Capture window
# -----------------------------------------------------------------------------

def window_slots(direction):
    """(edge, input) pairs of one data direction, edge by edge."""
    return [(k, i) for k in range(WINDOW_EDGES) for i in range(8) if window_direction(i, k) == direction]


def window_round(env, extra, plan, vdd, name):
    """One transient; (scheduled offset, measured offset, outcome) of each test, by direction.

    The measured offset is the data's mid-supply crossing at the d pin less
    that of the ck250 bench source, so the clock's 50 ohm and the branch's
    clock pin load lie inside it.
    """
    folder = env["SIGNOFF_DIR"]
    offsets = {i: [0.0] * WINDOW_EDGES for i in range(8)}
    for direction in (+1, -1):
        slots = window_slots(direction)
        if len(plan[direction]) != len(slots):
            raise BenchError(f"{len(plan[direction])} offsets for {len(slots)} tests")
        for (k, i), offset in zip(slots, plan[direction]):
            offsets[i][k] = offset
    tstop = CK250_RISE + (WINDOW_EDGES - 1) * WORD + WINDOW_READ + 0.1e-9
    nodes = [f"v(xbranch.{CAPTURE_NODE[i]})" for i in range(8)]
    vectors = ["v(ck250_source)"] + [f"v(d{i})" for i in range(8)] + nodes
    body = window_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], extra, offsets, vdd)
    _, data = run_deck(folder, name, body, WINDOW_GUESS, tstop, WINDOW_MAX_STEP, vectors)
    t = data["time"]

    def near(times, nominal, what):
        times = times[np.abs(times - nominal) < WORD / 4]
        if len(times) != 1:
            raise BenchError(f"{name}: {len(times)} {what} crossings near {nominal * 1e9:.2f} ns")
        return times[0]

    clock = crossings(t, data["v(ck250_source)"], vdd / 2, +1)
    results = {+1: [], -1: []}
    for k in range(WINDOW_EDGES):
        nominal = CK250_RISE + k * WORD
        edge = near(clock, nominal, "ck250")
        for i in range(8):
            direction = window_direction(i, k)
            pin = near(crossings(t, data[f"v(d{i})"], vdd / 2, direction), nominal, f"d{i}")
            level = sample(t, data[nodes[i]], [edge + WINDOW_READ])[0]
            outcome = capture_window.outcome(level, direction, vdd)
            results[direction].append((offsets[i][k], pin - edge, outcome))
    return results


def window_search(env, extra, vdd):
    """Capture setup, hold and the wider final bracket, in seconds.

    The eight inputs are the same latch on the same clock net, so their tests
    are pooled by data direction. A spread between inputs wider than the test
    spacing shows as a capture that is not monotonic, which fails the bench.
    """
    count = len(window_slots(+1))
    plan = {direction: capture_window.first_offsets(WINDOW_SPAN, count) for direction in (+1, -1)}
    history = {+1: [], -1: []}
    for number in range(WINDOW_ROUNDS):
        results = window_round(env, extra, plan, vdd, f"branch_window{number}")
        for direction in (+1, -1):
            history[direction] += results[direction]
            scheduled = capture_window.bracket([(s, o) for s, _, o in history[direction]])
            if number + 1 < WINDOW_ROUNDS:
                plan[direction] = capture_window.inner_offsets(scheduled, count)
    brackets = [capture_window.bracket([(m, o) for _, m, o in history[direction]])
                for direction in (+1, -1)]
    setup, hold = capture_window.window(brackets)
    return setup, hold, max(high - low for low, high in brackets)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[name]):
            raise BenchError(f"{env[name]} does not exist")
    return env


def bench(compared_count=COMPARED, crossing_window=True):
    """Run the bench, comparing compared_count bits after the latency."""
    tstop = CK2_RISE + (LATENCY_EDGES + compared_count) * BIT + 0.4e-9
    power_words = int((tstop - BIT - POWER_FROM) // WORD)
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    if crossing_window:
        crossing = capture_window.read_crossing(CROSSING_FILE)

    # the branch level, when only its leaf is listed
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist_text = handle.read()
    extra = []
    if ".subckt cmos_branch" not in netlist_text.lower():
        extra.append(str(ROOT / "cells" / "cmos_branch.sp"))
    clock_load = os.path.join(folder, "clock_pair_load.sp")
    with open(clock_load, "w") as handle:
        handle.write(CLOCK_LOAD)

    # pattern, word w input i carries line bit 8w + i
    word_count = int(np.ceil((compared_count + 8) / 8)) + 1
    bits = pam4.prbs7(8 * word_count)
    words = [bits[8 * w:8 * w + 8] for w in range(word_count)]

    # main run
    body = main_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], extra + [clock_load], words, vdd)
    vectors = ["v(ck1g_source)", "v(ck2p_source)", "v(ck2n_source)", "v(line)",
               "v(shift_p)", "v(shift_n)", "v(ck2_buf_p)", "v(ck2_buf_n)",
               "v(q_p)", "v(q_n)", "i(vbranch)"]
    log, data = run_deck(folder, "branch_main", body, MAIN_GUESS, tstop, MAX_STEP, vectors, stress=True)
    t = data["time"]

    # line timing against ck1g
    line = data["v(line)"]
    ck1g = data["v(ck1g_source)"]
    clock_edges = np.concatenate((crossings(t, ck1g, vdd / 2, +1), crossings(t, ck1g, vdd / 2, -1)))
    window = (LINE_FIRST, tstop - BIT)
    line_rise = crossings(t, line, vdd / 2, +1)
    line_fall = crossings(t, line, vdd / 2, -1)
    line_rise = line_rise[(line_rise > window[0]) & (line_rise < window[1])]
    line_fall = line_fall[(line_fall > window[0]) & (line_fall < window[1])]
    delay_rise, delay_fall, delay = clock_delay(clock_edges, line_rise, line_fall)
    rise = edge_times(t, line, 0, vdd, +1, *window).max()
    fall = edge_times(t, line, 0, vdd, -1, *window).max()

    # line bits at the middle of each bit
    centres = LINE_FIRST + delay + (np.arange(compared_count) + 0.5) * BIT
    line_errors = count_errors(sample(t, line, centres), vdd / 2, bits[:compared_count])

    # latch capture, compared while it holds
    ck2 = data["v(ck2p_source)"] - data["v(ck2n_source)"]
    captures = crossings(t, ck2, 0, +1)
    compared = captures[LATENCY_EDGES:LATENCY_EDGES + compared_count]
    if len(compared) != compared_count:
        raise BenchError(f"run holds {len(captures)} capture edges, "
                         f"{LATENCY_EDGES + compared_count} needed")
    latch = data["v(q_p)"] - data["v(q_n)"]
    bit_errors = count_errors(sample(t, latch, compared + SAMPLE_AFTER_CAPTURE), 0, bits[:compared_count])

    # crossing margins, at the line against the bench ck2 and at the latch pins
    transitions = np.sort(np.concatenate((line_rise, line_fall)))
    transitions = transitions[(transitions > compared[0] - BIT) & (transitions < compared[-1])]
    setup, hold = setup_hold(compared, transitions)
    shift = data["v(shift_p)"] - data["v(shift_n)"]
    latch_clock = data["v(ck2_buf_p)"] - data["v(ck2_buf_n)"]
    pin_captures = crossings(t, latch_clock, 0, +1)
    pin_captures = pin_captures[(pin_captures > compared[0] - BIT / 2) & (pin_captures < compared[-1] + BIT / 2)]
    pin_transitions = np.sort(np.concatenate((crossings(t, shift, 0, +1), crossings(t, shift, 0, -1))))
    pin_transitions = pin_transitions[(pin_transitions > pin_captures[0] - BIT)
                                      & (pin_transitions < pin_captures[-1])]
    latch_setup, latch_hold = setup_hold(pin_captures, pin_transitions)

    # supply and device stress
    power = supply_power(t, data["i(vbranch)"], vdd, POWER_FROM, POWER_FROM + power_words * WORD)
    stress = npn_stress.parse(log)

    # output resistance
    body = rout_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], extra)
    _, held = run_deck(folder, "branch_rout", body, ROUT_GUESS, ROUT_TSTOP, ROUT_MAX_STEP,
                       ["v(line_high)", "v(line_low)"])
    level = {}
    for name in ("high", "low"):
        for state, span in (("free", ROUT_FREE), ("loaded", ROUT_LOADED)):
            level[f"{name}_{state}"] = mean_over(held["time"], held[f"v(line_{name})"], *span)
    if not (level["high_free"] > 0.9 * vdd and level["low_free"] < 0.1 * vdd):
        raise BenchError(f"line not held at the rails, {level['high_free']:.3f} V "
                         f"and {level['low_free']:.3f} V")
    rout_high = output_resistance(level["high_free"], level["high_loaded"], ROUT_CURRENT)
    rout_low = output_resistance(level["low_free"], level["low_loaded"], -ROUT_CURRENT)

    figures = [
        ("bit_errors", bit_errors),
        ("bits_compared", compared_count),
        ("line_errors", line_errors),
        ("rout_ohm", max(rout_high, rout_low)),
        ("rout_high_ohm", rout_high),
        ("rout_low_ohm", rout_low),
        ("rise_ps", rise * 1e12),
        ("fall_ps", fall * 1e12),
        ("delay_ps", delay * 1e12),
        ("delay_rise_ps", delay_rise * 1e12),
        ("delay_fall_ps", delay_fall * 1e12),
        ("power_mw", power * 1e3),
        ("setup_margin_ps", setup * 1e12),
        ("hold_margin_ps", hold * 1e12),
        ("latch_setup_ps", latch_setup * 1e12),
        ("latch_hold_ps", latch_hold * 1e12),
    ]

    # capture window of the d inputs and the gearbox output delays over it
    if crossing_window:
        setup, hold, step = window_search(env, extra, vdd)
        setup_margin, hold_margin = capture_window.crossing_margins(setup * 1e12, hold * 1e12, crossing)
        figures += [
            ("capture_setup_ps", setup * 1e12),
            ("capture_hold_ps", hold * 1e12),
            ("capture_step_ps", step * 1e12),
            ("gearbox_setup_margin_ps", setup_margin),
            ("gearbox_hold_margin_ps", hold_margin),
        ]
    return figures, stress


def main():
    try:
        compared_count = COMPARED
        crossing_window = True
        if "--bits" in sys.argv[1:]:
            # a shorter run for a bench that needs only the line's drive and timing
            compared_count = int(sys.argv[sys.argv.index("--bits") + 1])
            crossing_window = False
        figures, stress = bench(compared_count, crossing_window)
    except FAILURES as error:
        print(f"branch bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"branch bench failed: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    print("\n".join(npn_stress.report_lines(stress)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
