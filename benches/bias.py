#!/usr/bin/env python3
# =============================================================================
# bias.py  bias start-up, ready threshold and ready delay
# =============================================================================

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spice_start  # noqa: E402
import waveform     # noqa: E402

IREF             = 100e-6
PACKAGE_SUPPLY   = (0.8, 0.8e-9)        # ohm, henry
PACKAGE_GROUND   = (0.2, 0.2e-9)
SUPPLY_START     = 20e-9
SUPPLY_EDGE      = 200e-9
REFERENCE_START  = 500e-9
REFERENCE_EDGE   = 10e-9
START_STOP       = 1.5e-6
SETTLED_WINDOW   = 200e-9               # end of the start-up run, taken as final
RAMP_TOP         = 150e-6
RAMP_STEP        = 0.25e-6
LOGIC_WIRE       = 20e-15
LINE_GATES       = 30                   # cap_cmim 30u by 30u, about 1.35 pF each

# Every node a sg13_lv device of the cell or its load touches; all of them
# sit in the VDD domain, so the worst pair is the widest spread among them.
LV_NODES = ("vdd_die", "vss_die", "xbias.rb", "ready", "logic_in")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def ready_delay(t, ready, level, t_reference):
    """Time from the reference's arrival to ready's first rise through level."""
    rises = waveform.crossings(t, ready, level, +1)
    early = rises[rises < t_reference]
    if early.size or ready[np.searchsorted(t, t_reference)] >= level:
        raise BenchError("ready is high before the reference arrives")
    late = rises[rises >= t_reference]
    if not late.size:
        raise BenchError("ready never rises after the reference arrives")
    falls = waveform.crossings(t, ready, level, -1)
    if np.any(falls > late[0]):
        raise BenchError("ready falls again after it rose")
    return float(late[0] - t_reference), float(late[0])


def thresholds(up, down, level):
    """Reference currents where ready rises on the upward sweep and falls on the downward one.

    Each sweep is (port current, ready) in sweep order; each must cross once."""
    found = []
    for (current, ready), direction, name in ((up, +1, "upward"), (down, -1, "downward")):
        wanted = waveform.crossings(current, ready, level, direction)
        other = waveform.crossings(current, ready, level, -direction)
        if wanted.size != 1 or other.size:
            raise BenchError(f"ready crossed {wanted.size + other.size} times on the {name} sweep, once expected")
        found.append(float(wanted[0]))
    if not found[1] < found[0]:
        raise BenchError(f"falling threshold {found[1]:.3g} A is not below the rising one {found[0]:.3g} A")
    return found[0], found[1]


def read_sweep(path):
    """Port current and ready of one wrdata sweep file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} unreadable: {error}") from None
    names = [name.lower() for name in header]
    if "v(ready)" not in names or "i(vport)" not in names or table.shape[1] != len(names):
        raise BenchError(f"{path} lacks v(ready) or i(vport)")
    if table.shape[0] < 20 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} is short or holds values that are not finite")
    return table[:, names.index("i(vport)")], table[:, names.index("v(ready)")]


def settled_share(t, current, instant, window):
    """Current at an instant as a share of its mean over the last window."""
    final = waveform.mean_over(t, current, t[-1] - window, t[-1])
    if not final > 0:
        raise BenchError(f"final current {final:.3g} A is not positive")
    return float(waveform.sample(t, current, [instant])[0] / final)


def widest_spread(columns):
    """Largest difference between any two of the columns at any instant."""
    table = np.vstack([np.asarray(column, float) for column in columns])
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise BenchError("fewer than two nodes or a value not finite")
    return float(np.max(table.max(axis=0) - table.min(axis=0)))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(header, netlist, vcc, vdd, reference, analysis):
    lines = [
        "* bias start-up and ready",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies through the package",
        f"Vvcc vcc_board 0 dc {vcc} pwl(0 0 {SUPPLY_START:.3e} 0 {SUPPLY_START + SUPPLY_EDGE:.3e} {vcc})",
        f"Vvdd vdd_board 0 dc {vdd} pwl(0 0 {SUPPLY_START:.3e} 0 {SUPPLY_START + SUPPLY_EDGE:.3e} {vdd})",
    ]
    for supply in ("vcc", "vdd"):
        lines.append(f"Rpkg_{supply} {supply}_board {supply}_pkg {PACKAGE_SUPPLY[0]}")
        lines.append(f"Lpkg_{supply} {supply}_pkg {supply}_sense {PACKAGE_SUPPLY[1]}")
        lines.append(f"Vsense_{supply} {supply}_sense {supply}_die 0")
    lines += [
        f"Rpkg_vss vss_die vss_pkg {PACKAGE_GROUND[0]}",
        f"Lpkg_vss vss_pkg 0 {PACKAGE_GROUND[1]}",
        "",
        "* on-die decoupling as in the lane",
        "Xdecap_vcc vcc_die decap_vcc cap_cmim w=30u l=30u m=200   ; about 270 pF",
        "Xdamp_vcc decap_vcc vss_die vss_die rppd w=10u l=1u m=14",
        "Xdecap_vdd vdd_die decap_vdd cap_cmim w=30u l=30u m=50    ; about 68 pF",
        "Xdamp_vdd decap_vdd vss_die vss_die rppd w=10u l=1u m=6",
        "",
        "* reference current, 1 Meg source resistance",
        f"Iref vcc_board iref_source {reference}",
        "Rref vcc_board iref_source 1Meg",
        "Vport iref_source iref 0",
        "",
        "Xbias iref nbias ready vcc_die vdd_die vss_die bias",
        "",
        "* nbias line, the lane's tail gates and one tail unit",
        f"Xline nbias vss_die cap_cmim w=30u l=30u m={LINE_GATES}   ; about 40 pF of tail gates",
        "Xtail tail nbias vss_die vss_die sg13_hv_nmos w=10u l=0.5u   ; one tail unit, 100 uA",
        "Vtail vcc_die tail 0",
        "",
        "* logic input, one inverter and its wire",
        f"Cw_ready ready vss_die {LOGIC_WIRE:.3g}   ; wire load estimate",
        "Xlogic_p logic_in ready vdd_die vdd_die sg13_lv_pmos w=0.84u l=0.13u",
        "Xlogic_n logic_in ready vss_die vss_die sg13_lv_nmos w=0.42u l=0.13u",
        "",
        "* Trapezoidal integration rang on ready's edge by 60 mV from step to step.",
        ".options method=gear",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient(names, stop, step):
    return [f"tran {step:.3e} {stop:.4e} 0 {step:.3e} uic", "wrdata run.txt " + " ".join(names)]


def run(folder, name, text, names, stop):
    case = folder / name
    case.mkdir(parents=True, exist_ok=True)
    (case / "deck.sp").write_text(text)
    stale = case / "run.txt"
    if stale.exists():
        stale.unlink()
    try:
        spice_start.run(str(case), "deck.sp")
        return waveform.read_wrdata(str(case / "run.txt"), names, stop)
    except (spice_start.SpiceError, waveform.WaveformError) as error:
        raise BenchError(f"{name}: {error}")


def run_sweep(folder, text):
    case = folder / "ramp"
    case.mkdir(parents=True, exist_ok=True)
    (case / "deck.sp").write_text(text)
    for stale in ("up.txt", "down.txt"):
        if (case / stale).exists():
            (case / stale).unlink()
    try:
        spice_start.run(str(case), "deck.sp")
    except spice_start.SpiceError as error:
        raise BenchError(f"ramp: {error}")
    return read_sweep(case / "up.txt"), read_sweep(case / "down.txt")


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCC", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vcc = float(os.environ["SIGNOFF_VCC"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} missing")
    if ".subckt bias iref nbias ready vcc vdd vss" not in " ".join(netlist.read_text().lower().split()):
        raise BenchError("netlist holds no bias cell with ports iref nbias ready vcc vdd vss")
    level = vdd / 2
    figures = {}

    # start-up, reference after the supplies
    names = ["v(ready)", "i(vtail)", "i(vsense_vcc)", "i(vsense_vdd)",
             "@n.xbias.xm3.nsg13_hv_pmos[ids]", "@n.xbias.xm4.nsg13_hv_pmos[ids]"]
    names += [f"v({node})" for node in LV_NODES]
    source = (f"pwl(0 0 {REFERENCE_START:.3e} 0 {REFERENCE_START + REFERENCE_EDGE:.3e} {IREF})")
    start = run(folder, "start", deck(header, netlist, vcc, vdd, source, transient(names, START_STOP, 1e-9)),
                names, START_STOP)
    t = start["time"]
    arrival = REFERENCE_START + REFERENCE_EDGE / 2
    delay, instant = ready_delay(t, start["v(ready)"], level, arrival)
    figures["ready_delay_ns"] = delay * 1e9
    figures["tail_at_ready_pct"] = 100 * settled_share(t, start["i(vtail)"], instant, SETTLED_WINDOW)
    tail_end = t >= t[-1] - SETTLED_WINDOW
    figures["ready_high_v"] = float(np.min(start["v(ready)"][tail_end]))

    def final(name):
        return waveform.mean_over(t, start[name], t[-1] - SETTLED_WINDOW, t[-1])

    # The tail probe's 100 uA is drawn from vcc_die, outside the cell.
    cell = final("i(vsense_vcc)") - final("i(vtail)")
    core = abs(final("@n.xbias.xm3.nsg13_hv_pmos[ids]")) + abs(final("@n.xbias.xm4.nsg13_hv_pmos[ids]"))
    figures["cell_vcc_ma"] = cell * 1e3
    figures["detector_vcc_ua"] = (cell - core) * 1e6
    figures["cell_vdd_ua"] = final("i(vsense_vdd)") * 1e6
    lv_spread = widest_spread([start[f"v({node})"] for node in LV_NODES])

    # supplies without a reference, only the source resistance
    names = ["v(ready)"] + [f"v({node})" for node in LV_NODES]
    absent = run(folder, "absent", deck(header, netlist, vcc, vdd, 0, transient(names, START_STOP, 1e-9)),
                 names, START_STOP)
    figures["ready_without_reference_v"] = float(np.max(absent["v(ready)"]))
    lv_spread = max(lv_spread, widest_spread([absent[f"v({node})"] for node in LV_NODES]))

    # threshold, reference ramped up and then down from the operating point
    # The filter slews sense with the small difference current near the
    # threshold, so a transient ramp overshoots it by microamps; the ramp is a
    # DC sweep, which keeps ready's state from one point to the next.
    sweep = [f"dc Iref 0 {RAMP_TOP} {RAMP_STEP}", "wrdata up.txt v(ready) i(vport)",
             f"dc Iref {RAMP_TOP} 0 {-RAMP_STEP}", "wrdata down.txt v(ready) i(vport)"]
    up, down = run_sweep(folder, deck(header, netlist, vcc, vdd, "dc 0", sweep))
    rise, fall = thresholds(up, down, level)
    figures["threshold_rise_ua"] = rise * 1e6
    figures["threshold_fall_ua"] = fall * 1e6
    figures["lv_max_v"] = lv_spread
    return figures


def main():
    try:
        figures = bench()
    except (BenchError, waveform.WaveformError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("ready_delay_ns", "tail_at_ready_pct", "threshold_rise_ua", "threshold_fall_ua",
                 "ready_high_v", "ready_without_reference_v", "cell_vcc_ma", "detector_vcc_ua",
                 "cell_vdd_ua", "lv_max_v"):
        print(f"{name} = {figures[name]:.4g}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
