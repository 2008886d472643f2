#!/usr/bin/env python3
# =============================================================================
# model_deck.py  transistor back end deck for the model fit
# =============================================================================

import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

import pad_deck  # noqa: E402
import pam4      # noqa: E402

# -----------------------------------------------------------------------------
# Timing and levels
# -----------------------------------------------------------------------------

UI              = 62.5e-12
STEPS_PER_UI    = 16
DT              = UI / STEPS_PER_UI
CK8_PERIOD      = 2 * UI
CK8_FIRST       = 100e-12
CK8_EDGE        = 15e-12
CK8_SWING       = 0.6
CK8_LEVEL       = -0.95
CLOCK_OHM       = 50.0

# Latch outputs feeding the final muxes: VCC high, 0.3 V swing, the
# units = 8 latch load. Each input changes half a clock period away from
# the selector edge that reads it, 20 ps of clock buffer delay included.
LATCH_OHM       = 357.0
LATCH_SWING     = 0.3
LATCH_EDGE      = 25e-12
PREDRIVER_OHM   = 175.0
PREDRIVER_HIGH  = -0.24
PREDRIVER_LOW   = -0.38
BUFFER_DELAY    = 20e-12
WIRE_LATCH      = 20e-15
WIRE_MUX_OUT    = 250e-15
WIRE_SLICE      = 12e-15
WIRE_PAD_BUS    = 15e-15
REGISTER_OHM    = 1e3
TERMINATION_OHM = 50.0

PATTERN_START   = 0.3e-9
PATTERN_SYMBOLS = 20
PATTERN_OFFSET  = 200
TAIL            = 0.4e-9
TRIM_CODE       = 32

# Frequency grid of the ac run, the time grid of the model over 128 UI.
RECORD_UI       = 128
AC_POINTS       = STEPS_PER_UI * RECORD_UI // 2 + 1

# Map of the fit: every tap carries data and both signs appear.
FIT_MAP         = (-2, 10, -3, -1)
PROBE_SLICES    = {"pre": 0, "main": 2, "post": 12, "post2": 15}

TAPS = ("pre", "main", "post", "post2")
ENABLES = 2 * len(TAPS)
BITS = ("msb", "lsb")
ADVANCE = {"pre": 1, "main": 0, "post": -1, "post2": -2}


# Supply network between the board and the die: series R and L of each
# supply and of ground, and the on-die decoupling lines on vcc and vss.
Package = namedtuple("Package", "supply_ohm supply_henry ground_ohm ground_henry decap")


class DeckError(Exception):
    pass


# -----------------------------------------------------------------------------
# Clock as the lane has it
# -----------------------------------------------------------------------------

LANE_BENCH = ROOT.parent / "benches" / "lane.py"


def lane_clock():
    """ck8 common mode below VCC, as the lane bench sets it."""
    common = -CK8_LEVEL
    match = re.search(r"^CK8_COMMON\s*=\s*([0-9.]+)", LANE_BENCH.read_text(), re.MULTILINE)
    if match:
        common = float(match.group(1))
    return common


# -----------------------------------------------------------------------------
# Tap map
# -----------------------------------------------------------------------------

def slice_taps(counts):
    """(tap, sign) of each slice for signed (pre, main, post, post2) counts."""
    if len(counts) != len(TAPS):
        raise DeckError(f"tap counts {counts} do not give one count a tap")
    main = counts[TAPS.index("main")]
    if main < 1 or sum(abs(count) for count in counts) != 16:
        raise DeckError(f"tap counts {counts} do not make 16 slices with main on")
    taps = []
    for tap, count in zip(TAPS, counts):
        taps += [(tap, -1 if count < 0 else 1)] * abs(count)
    return taps


def enabled_bits(counts):
    """Index of the one enable set in each slice's eight for signed counts."""
    return [2 * TAPS.index(tap) + (sign < 0) for tap, sign in slice_taps(counts)]


def counts_of_map(path):
    """Signed (pre, main, post, post2) counts of a tap map file, main all plus."""
    counts = {tap: [] for tap in TAPS}
    seen = set()
    for line in Path(path).read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3 or fields[1] not in counts or fields[2] not in ("+", "-"):
            raise DeckError(f"{path}: bad tap map line '{text}'")
        index = int(fields[0])
        if not 0 <= index < 16 or index in seen:
            raise DeckError(f"{path}: bad slice {index}")
        seen.add(index)
        counts[fields[1]].append(fields[2])
    if len(seen) != 16:
        raise DeckError(f"{path}: tap map does not cover 16 slices")
    signed = []
    for tap in TAPS:
        signs = set(counts[tap])
        if len(signs) > 1 or (tap == "main" and signs != {"+"}):
            raise DeckError(f"{path}: {tap} slices mix signs or main is negative")
        signed.append(-len(counts[tap]) if signs == {"-"} else len(counts[tap]))
    return tuple(signed)


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def pattern():
    """Symbols of the fit, a PRBS7 stretch away from the lane record's start."""
    return pam4.symbols(PATTERN_OFFSET + PATTERN_SYMBOLS)[PATTERN_OFFSET:]


def tap_bits(symbols):
    """Bit sequence of each (bit, tap) stream, one entry per output slot."""
    streams = pam4.bit_streams(symbols)
    out = {}
    for bit in BITS:
        values = streams[bit]
        for tap in TAPS:
            shifted = []
            for k in range(len(values)):
                j = min(max(k + ADVANCE[tap], 0), len(values) - 1)
                shifted.append(values[j])
            out[(bit, tap)] = shifted
    return out


def latch_points(bits, phase):
    """PWL corners of one latch output, one value per clock period."""
    ramp = LATCH_EDGE / 0.6
    values = [0.0 if bit else -LATCH_SWING for bit in bits]
    points = [(0.0, values[0])]
    for n in range(1, len(values)):
        if values[n] == values[n - 1]:
            continue
        boundary = phase + n * CK8_PERIOD
        points.append((boundary - ramp / 2, values[n - 1]))
        points.append((boundary + ramp / 2, values[n]))
    return points


def pwl_text(points):
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def stop_time():
    return PATTERN_START + PATTERN_SYMBOLS * UI + TAIL


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def has_coil(*files):
    """True when the header or netlist defines the output coil."""
    pattern = re.compile(r"^\s*\.subckt\s+out_coil\b", re.IGNORECASE | re.MULTILINE)
    for path in files:
        text = Path(path).read_text()
        if pattern.search(text):
            return True
        for include in re.findall(r"^\s*\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
            target = Path(include.strip("'\""))
            if target.name == "out_coil.sp" and target.is_file() and pattern.search(target.read_text()):
                return True
    return False


def supply_lines(vcc, package):
    """VCC at the die, straight or through the package; die ground and board VCC."""
    if package is None:
        return ["* supplies and reference", f"Vvcc vcc 0 {vcc}"], "0", "vcc"
    lines = ["* supplies through the package",
             f"Vvcc vcc_board 0 {vcc}",
             f"Rpkg_vcc vcc_board vcc_pkg {package.supply_ohm:g}",
             f"Lpkg_vcc vcc_pkg vcc {package.supply_henry:g}",
             f"Rpkg_vss vss vss_pkg {package.ground_ohm:g}",
             f"Lpkg_vss vss_pkg 0 {package.ground_henry:g}",
             "",
             "* on-die decoupling",
             *package.decap,
             "",
             "* reference"]
    return lines, "vss", "vcc_board"


def build(header, netlist, vcc, counts=FIT_MAP, symbols=None, code=TRIM_CODE,
          title="pamdrv13 model fit, final muxes to the far end", channel=True, package=None,
          driver_load=None, start=PATTERN_START, register_sources=False, clock_first=CK8_FIRST):
    """Deck text of the tap pattern transient, final muxes to the far end.

    Without channel the 50 ohm far end sits at the pads. With a package the
    die's supplies are vcc and vss, and the bench sources, the reference
    current, the channel and the far end stay on the board's. Lines given as
    driver_load replace the coil, pads and everything behind them, so the
    driver node drv_p, drv_n keeps only its bus wiring. With register_sources
    each register bit is a source Ven{s}_{k} at 0 V or VCC behind its 1 k, so
    a run can alter the tap map, which needs the die's VCC on the source.
    clock_first moves ck8's first crossing and every tap stream with it.
    """
    if register_sources and package is not None:
        raise DeckError("register sources stand for the die's VCC, which a package moves")
    symbols = pattern() if symbols is None else symbols
    coil = has_coil(header, netlist)
    pad = "pad" if coil else "drv"
    lines = [title,
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             ""]

    supplies, ground, board = supply_lines(vcc, package)
    lines += supplies
    lines += [*pad_deck.reference(board, current="0.0001"),
              pad_deck.bias("iref", "nbias", "vcc", ground),
              ""]

    # ck8 crosses at clock_first + n * period
    common = lane_clock()
    high, low = -common + CK8_SWING / 4, -common - CK8_SWING / 4
    ramp = CK8_EDGE / 0.6
    width = CK8_PERIOD / 2 - ramp
    delay = clock_first - ramp / 2
    lines += ["* ck8 through 50 ohm a side into the final stage's buffer",
              f"Vck8p ck8src_p {board} PULSE({low} {high} {delay:.4e} {ramp:.3e} {ramp:.3e} {width:.4e} {CK8_PERIOD:.4e})",
              f"Vck8n ck8src_n {board} PULSE({high} {low} {delay:.4e} {ramp:.3e} {ramp:.3e} {width:.4e} {CK8_PERIOD:.4e})",
              f"Rck8p ck8src_p ck8_p {CLOCK_OHM}",
              f"Rck8n ck8src_n ck8_n {CLOCK_OHM}",
              ""]

    # E shows in the clock-high half of period n, O in the low half
    start_period = start / CK8_PERIOD
    first_high = clock_first + BUFFER_DELAY + int(round(start_period)) * CK8_PERIOD
    streams = tap_bits(symbols)
    lines.append("* tap streams from latch-like sources, E and O of each final mux")
    for (bit, tap), values in streams.items():
        even, odd = values[0::2], values[1::2]
        name = f"{tap}{bit}"
        for side, sub, phase in (("e", even, first_high - UI / 2), ("o", odd, first_high + UI / 2)):
            points = latch_points(sub, phase)
            inverse = [(t, -LATCH_SWING - v) for t, v in points]
            lines.append(f"V{name}{side}p {name}{side}src_p vcc PWL({pwl_text(points)})")
            lines.append(f"V{name}{side}n {name}{side}src_n vcc PWL({pwl_text(inverse)})")
            for half in ("p", "n"):
                lines.append(f"R{name}{side}{half} {name}{side}src_{half} {name}{side}_{half} {LATCH_OHM}")
                lines.append(f"Cw_{name}{side}{half} {name}{side}_{half} {ground} {WIRE_LATCH:.3g}")
        lines.append(f"Cw_{name}_p {name}_p {ground} {WIRE_MUX_OUT:.3g}")
        lines.append(f"Cw_{name}_n {name}_n {ground} {WIRE_MUX_OUT:.3g}")
    inputs = " ".join(f"{tap}{bit}{side}_{half}" for bit in BITS for tap in TAPS
                      for side in ("e", "o") for half in ("p", "n"))
    outputs = " ".join(f"{tap}{bit}_{half}" for bit in BITS for tap in TAPS for half in ("p", "n"))
    enables = " ".join(f"on_{tap}" for tap in TAPS)
    lines.append(f"Xfinal {inputs} ck8_p ck8_n {outputs} {enables} vcc {ground} nbias {ground} final_stage")
    lines.append("")

    # Every final mux runs here, those of unused taps too, which the lane
    # switches off. The pad does not see them, the supply sees a little more
    # switching current, and an operating point with six muxes off (the IBIS
    # decks' main-only map) failed gmin and source stepping.
    lines.append("* final-mux enables, all on")
    for tap in TAPS:
        lines.append(f"Ron_{tap} on_{tap} vcc {REGISTER_OHM:g}")
    lines.append("")

    lines.append("* register bits, logic outputs through 1 k")
    for s, chosen in enumerate(enabled_bits(counts)):
        for k in range(ENABLES):
            if register_sources:
                lines.append(f"Ven{s}_{k} enr{s}_{k} {ground} dc {vcc if k == chosen else 0}")
                lines.append(f"Ren{s}_{k} en{s}_{k} enr{s}_{k} {REGISTER_OHM:g}")
                continue
            rail = "vcc" if k == chosen else ground
            lines.append(f"Ren{s}_{k} en{s}_{k} {rail} {REGISTER_OHM:g}")
    for k in range(6):
        rail = "vcc" if (code >> k) & 1 else ground
        lines.append(f"Rcode{k} code{k} {rail} {REGISTER_OHM:g}")
    codes = [f"code{k}" for k in range(6)]
    lines.append(pad_deck.trim_dac(codes, "itail_l", "nbias", "vcc", ground, name="Xtrim"))
    lines.append("")

    lines.append("* switch matrix and driver slices")
    for s in range(16):
        enables = [f"en{s}_{k}" for k in range(ENABLES)]
        for bit in BITS:
            taps = [pad_deck.pair(f"{tap}{bit}") for tap in TAPS]
            lines.append(pad_deck.predriver(f"Xpd{bit}{s}", *taps, enables, pad_deck.pair(f"d{bit}{s}"),
                                            "vcc", ground, "nbias"))
            lines.append(f"Cw_d{bit}{s}_p d{bit}{s}_p {ground} {WIRE_SLICE:.3g}")
            lines.append(f"Cw_d{bit}{s}_n d{bit}{s}_n {ground} {WIRE_SLICE:.3g}")
        lines.append(pad_deck.driver_slice(f"Xslice{s}", pad_deck.pair(f"dmsb{s}"), pad_deck.pair(f"dlsb{s}"),
                                           pad_deck.pair("drv"), "nbias", "itail_l", "vcc", ground))
    lines.append("")

    if driver_load is not None:
        lines += ["* driver node",
                  f"Cw_drv_p drv_p {ground} {WIRE_PAD_BUS:.3g}",
                  f"Cw_drv_n drv_n {ground} {WIRE_PAD_BUS:.3g}",
                  *driver_load,
                  ""]
        return "\n".join(lines), "drv"
    lines += output_lines(coil, pad, inject=False, channel=channel, ground=ground, board=board)
    return "\n".join(lines), pad


def output_lines(coil, pad, inject, channel=True, ground="0", board="vcc"):
    """Driver node, coil, pads, channel and far end, with the ac probes."""
    lines = ["* driver node, coil and pads",
             f"Cw_drv_p drv_p {ground} {WIRE_PAD_BUS:.3g}",
             f"Cw_drv_n drv_n {ground} {WIRE_PAD_BUS:.3g}"]
    names = ("Xcoil_p", "Xcoil_n", "Xpad_p", "Xpad_n")
    if coil:
        lines += pad_deck.coils_and_pads(pad_deck.pair("drv"), pad_deck.pair("pad"), "vcc", ground, names)
    else:
        lines += [pad_deck.pad_esd(names[2], "drv_p", "vcc", ground),
                  pad_deck.pad_esd(names[3], "drv_n", "vcc", ground)]
    lines.append("")
    if not channel:
        lines += ["* termination to VTT, the corner's VCC, at the pads",
                  f"Rterm_p {pad}_p {board} {TERMINATION_OHM:g}",
                  f"Rterm_n {pad}_n {board} {TERMINATION_OHM:g}",
                  ""]
        return lines
    lines.append("* channel, far pads and termination to VTT, the corner's VCC")
    if inject:
        lines += [f"Xchannel {pad}_p {pad}_n end_p end_n 0 channel",
                  "* zero-volt ammeters give the current into the far end",
                  "Vprobe_p end_p far_p 0",
                  "Vprobe_n end_n far_n 0"]
    else:
        lines.append(f"Xchannel {pad}_p {pad}_n far_p far_n 0 channel")
    lines += [pad_deck.pad_esd("Xfar_p", "far_p", board, "0"),
              pad_deck.pad_esd("Xfar_n", "far_n", board, "0"),
              f"Rterm_p far_p {board} {TERMINATION_OHM:g}",
              f"Rterm_n far_n {board} {TERMINATION_OHM:g}",
              ""]
    if inject:
        lines += ["* unit differential current at the driver node",
                  "Iinject drv_n drv_p dc 0 ac 1",
                  ""]
    return lines


def build_ac(header, netlist, vcc, code=TRIM_CODE):
    """Driver slices held at one inner level, for the ac run from the driver node.

    Each slice input sits at the predriver's levels behind its 175 ohm load,
    MSB high and LSB low, so both pad sides carry tail current.
    """
    coil = has_coil(header, netlist)
    pad = "pad" if coil else "drv"
    lines = ["pamdrv13 model fit, driver node to far end, ac",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             "* supplies and reference",
             f"Vvcc vcc 0 {vcc}",
             *pad_deck.reference("vcc", current="0.0001"),
             pad_deck.bias("iref", "nbias", "vcc", "0"),
             "",
             "* predriver levels through their loads"]
    for name, high, low in (("msb", "p", "n"), ("lsb", "n", "p")):
        lines.append(f"V{name}_high {name}_high vcc {PREDRIVER_HIGH}")
        lines.append(f"V{name}_low {name}_low vcc {PREDRIVER_LOW}")
    for k in range(6):
        rail = "vcc" if (code >> k) & 1 else "0"
        lines.append(f"Rcode{k} code{k} {rail} {REGISTER_OHM:g}")
    lines.append(pad_deck.trim_dac([f"code{k}" for k in range(6)], "itail_l", "nbias", "vcc", "0", name="Xtrim"))
    lines.append("")
    lines.append("* driver slices")
    for s in range(16):
        for name, high in (("msb", "p"), ("lsb", "n")):
            for side in ("p", "n"):
                level = "high" if side == high else "low"
                lines.append(f"R{name}{s}{side} {name}_{level} d{name}{s}_{side} {PREDRIVER_OHM:g}")
        lines.append(pad_deck.driver_slice(f"Xslice{s}", pad_deck.pair(f"dmsb{s}"), pad_deck.pair(f"dlsb{s}"),
                                           pad_deck.pair("drv"), "nbias", "itail_l", "vcc", "0"))
    lines.append("")
    lines += output_lines(coil, pad, inject=True)
    n = STEPS_PER_UI * RECORD_UI
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"ac lin {n // 2 + 1} 0 {1 / (2 * DT):.10g}",
              f"let ac_pad = v({pad}_p) - v({pad}_n)",
              "let ac_far = v(far_p) - v(far_n)",
              "let ac_end = (i(vprobe_p) - i(vprobe_n)) / 2",
              "wrdata ac.txt ac_pad ac_far ac_end",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def control(pad, stress_lines=(), save_lines=()):
    """Transient of the tap pattern with every block's output written."""
    probes = {"fm_msb": "mainmsb", "fm_lsb": "mainlsb"}
    for tap, s in PROBE_SLICES.items():
        probes[f"pd_msb_{tap}"] = f"dmsb{s}"
        probes[f"pd_lsb_{tap}"] = f"dlsb{s}"
    probes["pad"] = pad
    probes["far"] = "far"
    # Saving only the probed and stressed nodes keeps ngspice's vector list
    # short, which the stress print walks once for every device.
    saved = []
    for node in probes.values():
        saved += [f"{node}_p", f"{node}_n"]
    lines = [".options klu",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             *save_lines,
             "save " + " ".join(f"v({node})" for node in sorted(set(saved))),
             f"tran 1p {stop_time():.5e} 0 2p",
             "if length(time) < 100",
             "  echo model_fit_error = transient stopped early",
             "end"]
    names = []
    for name, node in probes.items():
        lines.append(f"let {name} = v({node}_p) - v({node}_n)")
        names.append(name)
    lines.append("wrdata tran.txt " + " ".join(names))
    lines += list(stress_lines)
    lines += [".endc", ".end", ""]
    return lines, names
