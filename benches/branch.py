#!/usr/bin/env python3
# =============================================================================
# branch.py  CMOS branch into a level shifter and ECL latch
# =============================================================================

import os
import re
import subprocess
import sys
import tempfile

import numpy as np


class BenchError(Exception):
    pass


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
COMPARED = 127                  # one whole PRBS7 period
SAMPLE_AFTER_CAPTURE = 200e-12  # latch holds for 250 ps after its edge

CMOS_EDGE = 60e-12 / 0.6        # 60 ps 20-80 %
DATA_EDGE = 100e-12 / 0.6       # 100 ps 20-80 %
CK2_EDGE = 40e-12 / 0.6         # 40 ps 20-80 %
SOURCE_OHM = 50.0

POWER_FROM = 8e-9

ROUT_CURRENT = 100e-6

ECL_CELLS = ("lvl_shift", "ecl_latch", "ckbuf", "bias")


# -----------------------------------------------------------------------------
# Pattern
# -----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, one bit per shift."""
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return bits


# -----------------------------------------------------------------------------
# Waveform measurements
# -----------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, direction +1 rising, -1 falling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.size < 2 or t.size != v.size or not np.all(np.isfinite(v)):
        raise BenchError("waveform empty, unequal or not finite")
    if direction > 0:
        hit = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hit = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[hit] / (v[hit] - v[hit + 1])
    return t[hit] + frac * (t[hit + 1] - t[hit])


def edge_times(t, v, low, high, direction, t_from, t_to):
    """20-80 % time of every edge of one direction whose mid point lies in the window."""
    span = high - low
    mid = crossings(t, v, low + 0.5 * span, direction)
    start = crossings(t, v, low + (0.2 if direction > 0 else 0.8) * span, direction)
    stop = crossings(t, v, low + (0.8 if direction > 0 else 0.2) * span, direction)
    times = []
    for tm in mid[(mid >= t_from) & (mid <= t_to)]:
        before = start[start <= tm]
        after = stop[stop >= tm]
        if before.size == 0 or after.size == 0:
            raise BenchError("edge at %.1f ps has no 20 or 80 %% point" % (tm * 1e12))
        times.append(after[0] - before[-1])
    if not times:
        raise BenchError("no edge in the window")
    return np.array(times)


def branch_delay(clock_edges, line_rise, line_fall):
    """Mean delay from the last clock edge to each line edge, rising and falling."""
    clock_edges = np.sort(np.asarray(clock_edges, float))

    def one_direction(edges):
        if len(edges) == 0:
            raise BenchError("no line edge for the delay")
        index = np.searchsorted(clock_edges, edges, side="right") - 1
        if np.any(index < 0):
            raise BenchError("line edge before the first clock edge")
        return float(np.mean(np.asarray(edges) - clock_edges[index]))

    rise = one_direction(line_rise)
    fall = one_direction(line_fall)
    return rise, fall, 0.5 * (rise + fall)


def setup_hold(captures, transitions):
    """Worst setup and hold, each data transition against the capture edges around it."""
    captures = np.sort(np.asarray(captures, float))
    transitions = np.asarray(transitions, float)
    if captures.size == 0 or transitions.size == 0:
        raise BenchError("no capture edge or no data transition")
    setups = []
    holds = []
    for tr in transitions:
        later = captures[captures > tr]
        earlier = captures[captures <= tr]
        if later.size:
            setups.append(later[0] - tr)
        if earlier.size:
            holds.append(tr - earlier[-1])
    if not setups or not holds:
        raise BenchError("transitions do not lie between capture edges")
    return min(setups), min(holds)


def sample(t, v, instants):
    t = np.asarray(t, float)
    instants = np.asarray(instants, float)
    if instants.size == 0 or instants.min() < t[0] or instants.max() > t[-1]:
        raise BenchError("sample instant outside the simulated time")
    return np.interp(instants, t, v)


def count_errors(values, threshold, expected):
    if len(values) != len(expected) or len(values) == 0:
        raise BenchError("sample count differs from the expected bit count")
    got = (np.asarray(values) > threshold).astype(int)
    return int(np.sum(got != np.asarray(expected, int)))


def mean_over(t, v, t_from, t_to):
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t_from < t[0] or t_to > t[-1] or t_to <= t_from:
        raise BenchError("averaging window outside the simulated time")
    inside = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[inside], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def supply_power(t, i_source, volts, t_from, t_to):
    """Power delivered by a voltage source, from its branch current (negative when delivering)."""
    power = -volts * mean_over(t, i_source, t_from, t_to)
    if not power > 0:
        raise BenchError("supply delivers no power")
    return power


def output_resistance(v_unloaded, v_loaded, current):
    """Resistance from the level change when current is drawn out of the node (sign included)."""
    r = (v_unloaded - v_loaded) / current
    if not np.isfinite(r) or r <= 0:
        raise BenchError("output resistance %.3g is not positive" % r)
    return r


def npn_stress(extremes):
    """Largest Vbc, smallest and largest Vce over every device."""
    if not extremes:
        raise BenchError("no npn13G2 device found")
    values = np.array(extremes, float)
    if values.ndim != 2 or values.shape[1] != 3 or not np.all(np.isfinite(values)):
        raise BenchError("npn extremes garbled")
    return float(values[:, 0].max()), float(values[:, 1].min()), float(values[:, 2].max())


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------

def read_wrdata(path, expected, t_end):
    """Columns written by wrdata with a single scale and vector names."""
    if not os.path.isfile(path):
        raise BenchError("%s was not written" % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError("%s is garbled: %s" % (path, error))
    if not header or header[0] != "time":
        raise BenchError("%s has no header" % path)
    if table.shape[0] < 10 or table.shape[1] != len(header):
        raise BenchError("%s has %d rows of %d columns for %d names"
                         % (path, table.shape[0], table.shape[1], len(header)))
    if not np.all(np.isfinite(table)):
        raise BenchError("%s holds values that are not finite" % path)
    data = {name.lower(): table[:, k] for k, name in enumerate(header)}
    missing = [name for name in expected if name.lower() not in data]
    if missing:
        raise BenchError("%s lacks %s" % (path, ", ".join(missing)))
    if data["time"][-1] < t_end * (1 - 1e-6):
        raise BenchError("%s stops at %.3g s, before %.3g s" % (path, data["time"][-1], t_end))
    return data


def run_ngspice(folder, deck_name):
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck_name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix", line, re.I)]
    if result.returncode != 0 or bad:
        raise BenchError("ngspice on %s failed (exit %d): %s"
                         % (deck_name, result.returncode, " | ".join(bad[:5])))
    return log


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def read_subcircuits(texts):
    """Ports and element lines of every .subckt in the given netlist texts."""
    cells = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        stack = []
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                stack.append((words[1].lower(), ports, []))
            elif keyword == ".ends":
                if not stack:
                    raise BenchError(".ends without .subckt")
                name, ports, body = stack.pop()
                cells[name] = (ports, body)
            elif stack:
                stack[-1][2].append(words)
        if stack:
            raise BenchError("subcircuit %s is not closed" % stack[-1][0])
    return cells


def npn_devices(cells, instance, cell, nets):
    """Hierarchical (c, b, e) node names of every npn13G2 under one instance."""
    if cell not in cells:
        raise BenchError("subcircuit %s is not in the netlist" % cell)
    ports, body = cells[cell]
    if len(ports) != len(nets):
        raise BenchError("%s has %d ports, called with %d" % (cell, len(ports), len(nets)))
    mapping = dict(zip(ports, nets))

    def net(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, "%s.%s" % (instance, node))

    found = []
    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        target = nodes[-1].lower()
        nodes = nodes[:-1]
        child = "%s.%s" % (instance, words[0].lower())
        if target == "npn13g2":
            found.append(tuple(net(n) for n in nodes[:3]))
        elif target in cells:
            found += npn_devices(cells, child, target, [net(n) for n in nodes])
    return found


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pwl(points):
    return "pwl(" + " ".join("%.6gp %.6g" % (t * 1e12, v) for t, v in points) + ")"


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
    return "pulse(%s %s %.6gp %.6gp %.6gp %.6gp %.6gp)" % (
        low, high, delay * 1e12, edge * 1e12, edge * 1e12,
        (period / 2 - edge) * 1e12, period * 1e12)


def deck_common(header, netlist, extra):
    lines = ["* branch bench", ".include %s" % header, ".include %s" % netlist]
    lines += [".include %s" % path for path in extra]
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
        "Xbias    iref   nbias  vcc  0  bias",
        ".nodeset v(nbias)=0.92 v(iref)=0.92 v(shift_p)={vcc-0.15} v(shift_n)={vcc-0.15}",
        "",
        "* CMOS clocks",
        "Vck1g    ck1g_source   0  %s" % clock_source(CK1G_RISE, 1e-9, 0, "{vdd}", CMOS_EDGE),
        "Vck500   ck500_source  0  %s" % clock_source(CK500_RISE, 2e-9, 0, "{vdd}", CMOS_EDGE),
        "Vck250   ck250_source  0  %s" % clock_source(CK250_RISE, 4e-9, 0, "{vdd}", CMOS_EDGE),
        "Rck1g    ck1g_source   ck1g   %g" % SOURCE_OHM,
        "Rck500   ck500_source  ck500  %g" % SOURCE_OHM,
        "Rck250   ck250_source  ck250  %g" % SOURCE_OHM,
        "",
        "* branch and level shifter",
        "Xbranch  d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g line vdd_branch 0  cmos_branch",
        "Xshift   line  vdd_shift  vcc  0  shift_p  shift_n  nbias  lvl_shift",
    ]
    return lines


def main_deck(header, netlist, extra, words, vdd):
    lines = deck_common(header, netlist, extra)
    lines += ["", "* data, 250 Mb/s"]
    for i in range(8):
        bits = [words[w][i] for w in range(len(words))]
        lines.append("Vd%d  d%d_source  0  %s" % (i, i, data_source(bits, vdd)))
        lines.append("Rd%d  d%d_source  d%d  %g" % (i, i, i, SOURCE_OHM))
    lines += [
        "",
        "* ck2, differential at VCC - 0.95 V",
        "Vck2p  ck2p_source  0  %s" % clock_source(CK2_RISE, 2e-9 / 4, "{vcc-1.1}", "{vcc-0.8}", CK2_EDGE),
        "Vck2n  ck2n_source  0  %s" % clock_source(CK2_RISE, 2e-9 / 4, "{vcc-0.8}", "{vcc-1.1}", CK2_EDGE),
        "Rck2p  ck2p_source  ck2_p  %g" % SOURCE_OHM,
        "Rck2n  ck2n_source  ck2_n  %g" % SOURCE_OHM,
        "",
        "* first ECL latch, open while ck2 is low",
        "Xclock   ck2_p  ck2_n  ck2_buf_p  ck2_buf_n  vcc  0  nbias  ckbuf",
        "Xlatch   shift_p  shift_n  ck2_buf_n  ck2_buf_p  q_p  q_n  vcc  0  nbias  ecl_latch",
        "",
        "* next stage, two Nx=1 bases like the selector pair it feeds in the lane",
        "Xslave   q_p  q_n  ck2_buf_p  ck2_buf_n  slave_p  slave_n  vcc  0  nbias  ecl_latch",
        ".nodeset v(ck2_buf_p)={vcc-0.95} v(ck2_buf_n)={vcc-0.65} v(q_p)={vcc-0.15} v(q_n)={vcc-0.15}",
        "+ v(slave_p)={vcc-0.15} v(slave_n)={vcc-0.15}",
    ]
    return lines


ECL_INSTANCES = [
    ("xshift", "lvl_shift", ["line", "vdd_shift", "vcc", "0", "shift_p", "shift_n", "nbias"]),
    ("xclock", "ckbuf", ["ck2_p", "ck2_n", "ck2_buf_p", "ck2_buf_n", "vcc", "0", "nbias"]),
    ("xlatch", "ecl_latch", ["shift_p", "shift_n", "ck2_buf_n", "ck2_buf_p", "q_p", "q_n", "vcc", "0", "nbias"]),
    ("xslave", "ecl_latch", ["q_p", "q_n", "ck2_buf_p", "ck2_buf_n", "slave_p", "slave_n", "vcc", "0", "nbias"]),
]


def finish_deck(lines, tstop, vectors, out_name, devices=()):
    # The transient's own operating point fails on the level-shifter cascodes
    # at some corners, where a separate op converges and seeds it.
    lines += [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "op",
        "tran 1p %.6gp 0 2p" % (tstop * 1e12),
        "wrdata %s %s" % (out_name, " ".join(vectors)),
    ]
    lines += stress_commands(devices)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stress_commands(devices):
    """Per-device extremes, reduced inside the simulator to keep the output small."""
    def v(node):
        return "0" if node == "0" else "v(%s)" % node

    commands = []
    for k, (c, b, e) in enumerate(devices):
        commands += ["let npn%d_vbc_max = vecmax(%s - %s)" % (k, v(b), v(c)),
                     "let npn%d_vce_min = vecmin(%s - %s)" % (k, v(c), v(e)),
                     "let npn%d_vce_max = vecmax(%s - %s)" % (k, v(c), v(e)),
                     "print npn%d_vbc_max npn%d_vce_min npn%d_vce_max" % (k, k, k)]
    return commands


def read_stress(log, count):
    """(Vbc max, Vce min, Vce max) of each device from the printed extremes."""
    found = {}
    for match in re.finditer(r"^npn(\d+)_(vbc_max|vce_min|vce_max)\s*=\s*(\S+)\s*$", log, re.M):
        try:
            found[(int(match.group(1)), match.group(2))] = float(match.group(3))
        except ValueError:
            raise BenchError("npn extreme %s is garbled" % match.group(0).strip())
    devices = []
    for k in range(count):
        try:
            devices.append(tuple(found[(k, key)] for key in ("vbc_max", "vce_min", "vce_max")))
        except KeyError:
            raise BenchError("npn device %d has no printed extremes" % k)
    return devices


def rout_deck(header, netlist, extra, vdd):
    """Line held high, then low, each with a current step drawn out or pushed in."""
    lines = deck_common(header, netlist, extra)
    ones = "pwl(0 {vdd} %.6gp {vdd} %.6gp 0)" % ((DATA_CHANGE + 3 * WORD - DATA_EDGE / 2) * 1e12,
                                                 (DATA_CHANGE + 3 * WORD + DATA_EDGE / 2) * 1e12)
    lines += ["", "* data, ones for four words, then zeros"]
    for i in range(8):
        lines.append("Vd%d  d%d_source  0  %s" % (i, i, ones))
        lines.append("Rd%d  d%d_source  d%d  %g" % (i, i, i, SOURCE_OHM))
    step = [(0, 0), (10.45e-9, 0), (10.55e-9, ROUT_CURRENT), (13.95e-9, ROUT_CURRENT),
            (14.05e-9, 0), (26.45e-9, 0), (26.55e-9, -ROUT_CURRENT), (30e-9, -ROUT_CURRENT)]
    lines += ["", "* test current, positive out of the line",
              "Iline  line  0  " + pwl(step)]
    return lines


ROUT_WINDOWS = {
    "high_free": (8e-9, 10e-9),
    "high_loaded": (11.5e-9, 13.5e-9),
    "low_free": (24e-9, 26e-9),
    "low_loaded": (27.5e-9, 29.5e-9),
}
ROUT_TSTOP = 30e-9


# -----------------------------------------------------------------------------
# Self-test of the measurements
# -----------------------------------------------------------------------------

def self_test():
    failures = []

    def expect(name, got, want, tolerance):
        if not abs(got - want) <= tolerance:
            failures.append("%s: got %.6g, want %.6g" % (name, got, want))

    def expect_error(name, call):
        try:
            call()
        except BenchError:
            return
        failures.append("%s: no error raised" % name)

    # pattern
    bits = prbs7(254)
    expect("prbs7 period", float(bits[:127] == bits[127:]), 1, 0)
    expect("prbs7 ones", sum(bits[:127]), 64, 0)
    expect("prbs7 recurrence", float(all(bits[k] == bits[k - 7] ^ bits[k - 6]
                                         for k in range(7, 254))), 1, 0)

    # crossings, both directions
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, t / 0.5e-9, (1e-9 - t) / 0.5e-9)
    expect("rising crossing", crossings(t, v, 0.25, +1)[0], 0.125e-9, 1e-15)
    expect("falling crossing", crossings(t, v, 0.25, -1)[0], 0.875e-9, 1e-15)
    expect_error("crossing of empty waveform", lambda: crossings([], [], 0.5, 1))
    expect_error("crossing of garbled waveform", lambda: crossings(t, v * np.nan, 0.5, 1))

    # 20-80 %, rise 30 ps and 45 ps in both orders, fall 60 ps
    def ramps(order):
        tt = np.arange(0, 2000e-12, 0.5e-12)
        vv = np.zeros_like(tt)
        starts = [200e-12, 1000e-12]
        for start, full in zip(starts, order):
            vv += np.clip((tt - start) / full, 0, 1)
        vv -= np.clip((tt - 600e-12) / 100e-12, 0, 1)
        return tt, vv * 1.2

    for order in ((50e-12, 75e-12), (75e-12, 50e-12)):
        tt, vv = ramps(order)
        rise = edge_times(tt, vv, 0, 1.2, +1, 0, 2e-9)
        fall = edge_times(tt, vv, 0, 1.2, -1, 0, 2e-9)
        expect("worst rise %s" % str(order), rise.max(), 45e-12, 0.5e-12)
        expect("best rise %s" % str(order), rise.min(), 30e-12, 0.5e-12)
        expect("fall %s" % str(order), fall.max(), 60e-12, 0.5e-12)
    expect_error("edge outside window", lambda: edge_times(tt, vv, 0, 1.2, +1, 1.9e-9, 2e-9))

    # delay, rise 150 ps, fall 140 ps
    rise, fall, mean = branch_delay([0, 500e-12, 1000e-12], [150e-12], [640e-12])
    expect("delay rise", rise, 150e-12, 1e-15)
    expect("delay fall", fall, 140e-12, 1e-15)
    expect("delay mean", mean, 145e-12, 1e-15)
    expect_error("delay without line edge", lambda: branch_delay([0], [], [10e-12]))
    expect_error("line edge before clock", lambda: branch_delay([1e-9], [0.5e-9], [1.5e-9]))

    # setup and hold, unequal margins in both orders
    captures = [400e-12, 900e-12, 1400e-12]
    s, h = setup_hold(captures, [150e-12, 700e-12, 1250e-12])
    expect("setup", s, 150e-12, 1e-15)
    expect("hold", h, 300e-12, 1e-15)
    s, h = setup_hold(captures, [250e-12, 750e-12, 1150e-12])
    expect("setup reversed", s, 150e-12, 1e-15)
    expect("hold reversed", h, 250e-12, 1e-15)
    expect_error("setup without transitions", lambda: setup_hold(captures, []))

    # bit compare
    expected = [1, 0, 1, 1, 0]
    expect("no errors", count_errors([0.3, -0.3, 0.3, 0.3, -0.3], 0, expected), 0, 0)
    expect("one error", count_errors([0.3, -0.3, -0.3, 0.3, -0.3], 0, expected), 1, 0)
    expect("inverted", count_errors([-0.3, 0.3, -0.3, -0.3, 0.3], 0, expected), 5, 0)
    expect_error("short sample list", lambda: count_errors([0.3], 0, expected))

    # power over a non-uniform grid, 1 mA at 1.2 V for 2 ns then 3 mA for 2 ns
    tt = np.concatenate((np.linspace(0, 1.999e-9, 7), np.linspace(2.001e-9, 4e-9, 301)))
    ii = np.where(tt < 2e-9, -1e-3, -3e-3)
    expect("power", supply_power(tt, ii, 1.2, 0, 4e-9), 2.4e-3, 0.01e-3)
    expect_error("power of a sink", lambda: supply_power(tt, -ii, 1.2, 0, 4e-9))
    expect_error("power outside run", lambda: supply_power(tt, ii, 1.2, 0, 5e-9))

    # output resistance, 500 ohm, either level
    expect("rout high", output_resistance(1.20, 1.15, 100e-6), 500, 1e-9)
    expect("rout low", output_resistance(0.0, 0.05, -100e-6), 500, 1e-9)
    expect_error("rout of wrong sign", lambda: output_resistance(1.15, 1.20, 100e-6))

    # npn stress, worst of two devices in both orders
    first = (0.3, 0.7, 1.1)
    second = (0.1, 0.5, 1.6)
    for extremes in ([first, second], [second, first]):
        vbc, ce_min, ce_max = npn_stress(extremes)
        expect("vbc max", vbc, 0.3, 1e-12)
        expect("vce min", ce_min, 0.5, 1e-12)
        expect("vce max", ce_max, 1.6, 1e-12)
    expect_error("no npn", lambda: npn_stress([]))
    log = ("npn0_vbc_max = 3.000000e-01\nnpn0_vce_min = 7.0e-01\nnpn0_vce_max = 1.1e+00\n"
           "npn1_vbc_max = -2.5e-01\nnpn1_vce_min = 4.0e-01\nnpn1_vce_max = 1.3e+00\n")
    expect("printed extremes", npn_stress(read_stress(log, 2))[0], 0.3, 1e-12)
    expect("printed negative", read_stress(log, 2)[1][0], -0.25, 1e-12)
    expect_error("device not printed", lambda: read_stress(log, 3))
    expect_error("extreme garbled", lambda: read_stress(log.replace("1.3e+00", "1.3e+0x"), 2))

    # netlist walk
    cells = read_subcircuits(["""
.subckt inner a b vss
XQ1 a b e1 vss npn13G2 Nx=1
R1 e1 vss 1k
.ends inner
.subckt outer p q vcc vss w=1
Xi p
+ mid vss inner
XQ2 vcc q mid vss npn13G2 Nx=2 ; comment q
.ends outer
"""])
    found = npn_devices(cells, "xo", "outer", ["top_p", "top_q", "vcc", "0"])
    expect("npn count", len(found), 2, 0)
    expect("npn nested", float(("top_p", "xo.mid", "xo.xi.e1") in found), 1, 0)
    expect("npn flat", float(("vcc", "top_q", "xo.mid") in found), 1, 0)
    expect_error("unknown cell", lambda: npn_devices(cells, "x", "nokit", []))
    expect_error("unclosed cell", lambda: read_subcircuits([".subckt a b\nR1 a b 1\n"]))

    # simulator output
    with tempfile.TemporaryDirectory() as folder:
        failures += read_test(folder, expect, expect_error)

    return failures


def read_test(folder, expect, expect_error):
    good = os.path.join(folder, "selftest_good.txt")
    with open(good, "w") as handle:
        handle.write("time v(a)\n" + "".join("%g %g\n" % (k * 1e-10, k) for k in range(20)))
    expect("wrdata read", read_wrdata(good, ["v(a)"], 1.9e-9)["v(a)"][5], 5, 0)
    expect_error("wrdata short run", lambda: read_wrdata(good, ["v(a)"], 3e-9))
    expect_error("wrdata missing vector", lambda: read_wrdata(good, ["v(b)"], 1e-9))
    expect_error("wrdata missing file", lambda: read_wrdata(good + ".none", ["v(a)"], 1e-9))
    garbled = os.path.join(folder, "selftest_garbled.txt")
    with open(garbled, "w") as handle:
        handle.write("time v(a)\n" + "".join("%g %g\n" % (k * 1e-10, k) for k in range(12)) + "1e-9 x\n")
    expect_error("wrdata garbled", lambda: read_wrdata(garbled, ["v(a)"], 1e-9))
    return []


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
            raise BenchError("%s does not exist" % env[name])
    return env


def bench(compared_count=COMPARED):
    """Run the bench, comparing compared_count bits after the latency."""
    tstop = CK2_RISE + (LATENCY_EDGES + compared_count) * BIT + 0.4e-9
    power_words = int((tstop - BIT - POWER_FROM) // WORD)
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    # netlist, with the branch level added when only its leaf is listed
    with open(env["SIGNOFF_NETLIST"]) as handle:
        netlist_text = handle.read()
    texts = [netlist_text]
    extra = []
    if "cmos_branch" not in read_subcircuits([netlist_text]):
        extra.append(os.path.join(root, "cells", "cmos_branch.sp"))
        with open(extra[0]) as handle:
            texts.append(handle.read())
    cells = read_subcircuits(texts)
    for cell in ("cmos_branch", "cmos_mux2") + ECL_CELLS:
        if cell not in cells:
            raise BenchError("subcircuit %s is in neither the netlist nor cells/" % cell)

    devices = []
    for instance, cell, nets in ECL_INSTANCES:
        devices += npn_devices(cells, instance, cell, nets)

    # pattern, word w input i carries line bit 8w + i
    word_count = int(np.ceil((compared_count + 8) / 8)) + 1
    bits = prbs7(8 * word_count)
    words = [bits[8 * w:8 * w + 8] for w in range(word_count)]

    # main run
    lines = main_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], extra, words, vdd)
    vectors = ["v(ck1g_source)", "v(ck2p_source)", "v(ck2n_source)", "v(line)",
               "v(shift_p)", "v(shift_n)", "v(ck2_buf_p)", "v(ck2_buf_n)",
               "v(q_p)", "v(q_n)", "i(vbranch)"]
    with open(os.path.join(folder, "branch_main.sp"), "w") as handle:
        handle.write(finish_deck(lines, tstop, vectors, "branch_main.txt", devices))
    log = run_ngspice(folder, "branch_main.sp")
    data = read_wrdata(os.path.join(folder, "branch_main.txt"), vectors, tstop)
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
    delay_rise, delay_fall, delay = branch_delay(clock_edges, line_rise, line_fall)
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
        raise BenchError("run holds %d capture edges, %d needed"
                         % (len(captures), LATENCY_EDGES + compared_count))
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
    pin_transitions = pin_transitions[(pin_transitions > pin_captures[0] - BIT) & (pin_transitions < pin_captures[-1])]
    latch_setup, latch_hold = setup_hold(pin_captures, pin_transitions)

    # supply and device stress
    power = supply_power(t, data["i(vbranch)"], vdd, POWER_FROM, POWER_FROM + power_words * WORD)
    vbc_max, vce_min, vce_max = npn_stress(read_stress(log, len(devices)))

    # output resistance
    lines = rout_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], extra, vdd)
    with open(os.path.join(folder, "branch_rout.sp"), "w") as handle:
        handle.write(finish_deck(lines, ROUT_TSTOP, ["v(line)"], "branch_rout.txt"))
    run_ngspice(folder, "branch_rout.sp")
    held = read_wrdata(os.path.join(folder, "branch_rout.txt"), ["v(line)"], ROUT_TSTOP)
    level = {name: mean_over(held["time"], held["v(line)"], *span) for name, span in ROUT_WINDOWS.items()}
    if not (level["high_free"] > 0.9 * vdd and level["low_free"] < 0.1 * vdd):
        raise BenchError("line not held at the rails, %.3f V and %.3f V"
                         % (level["high_free"], level["low_free"]))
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
        ("vbc_max_v", vbc_max),
        ("vce_min_v", vce_min),
        ("vce_max_v", vce_max),
    ]
    return figures


def main():
    failures = self_test()
    if failures:
        for failure in failures:
            print("self-test failed: " + failure, file=sys.stderr)
        return 1
    if "--self-test" in sys.argv[1:]:
        print("self-test passed")
        return 0
    try:
        compared_count = COMPARED
        if "--bits" in sys.argv[1:]:
            # a shorter run for a bench that needs only the line's drive and timing
            compared_count = int(sys.argv[sys.argv.index("--bits") + 1])
        figures = bench(compared_count)
    except (BenchError, OSError, ValueError, IndexError) as error:
        print("branch bench failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print("branch bench failed: %s is not finite" % name, file=sys.stderr)
            return 1
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
