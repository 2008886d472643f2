#!/usr/bin/env python3
# =============================================================================
# esd.py  HBM zaps at the pads and rail clamp trigger
# =============================================================================

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import make_lane_top   # noqa: E402
import spice_start     # noqa: E402
import waveform        # noqa: E402

SLICES = 16

# HBM network. The series inductance gives the 2 ns rise, the fastest that
# the HBM standard allows. An ideal step instead lifts the whole die, which
# floats on its package inductance, by hundreds of volts in the first
# picosecond, which no tester does.
HBM_FARAD = 100e-12
HBM_OHM   = 1500.0
HBM_HENRY = 1.36e-6
LEVELS    = (1000, 2000)
PADS      = ("pad_p", "pad_n")
PINS      = ("vss", "vcc")
SIGNS     = (1, -1)
ZAP_STOP  = 40e-9
ZAP_STEP  = 0.2e-9
FIRE_STOP = 400e-9

# package network, per supply, as the lane has it
PACKAGE_SUPPLY = (0.8, 0.8e-9)
PACKAGE_GROUND = (0.2, 0.2e-9)

# An unconnected pin still leaks to the tester, and the deck needs a DC path.
OPEN_PIN_OHM = 100e6

# predriver load seen by each driver base, unpowered
PREDRIVER_TOP_OHM  = 300.0
PREDRIVER_LOAD_OHM = 175.0

# trigger checks
RAMP_TIME   = 20e-6
RAMP_VOLTS  = 2.625
STEP_LOW    = 2.5
STEP_HIGH   = 2.625
STEP_EDGE   = 100e-12
STEP_STOP   = 300e-9

# The trigger checks read the clamp transistor's channel current. The cell's
# own supply current also carries the trigger resistor's charging current and
# the displacement current of the step edge, neither of which is a firing.
CLAMP_SENSE = "i(vclamp)"
CLAMP_CHANNEL = "@n.xclamp.xm3.nsg13_hv_nmos[ids]"


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def driver_devices():
    """(collector, base, emitter) nodes of every driver npn13G2."""
    devices = []
    for s in range(1, SLICES + 1):
        devices += [("drv_n", f"mp{s}", f"xs{s}.em"), ("drv_p", f"mn{s}", f"xs{s}.em"),
                    ("drv_n", f"lp{s}", f"xs{s}.el"), ("drv_p", f"ln{s}", f"xs{s}.el")]
    return devices


def column(data, node):
    name = f"v({node})"
    if name not in data:
        raise BenchError(f"no column {name}")
    return data[name]


def peak_difference(data, pairs):
    """Largest v(first) - v(second) over every pair and time point."""
    if not pairs:
        raise BenchError("no node pair given")
    return max(float((column(data, high) - column(data, low)).max()) for high, low in pairs)


def peak_magnitude(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise BenchError("empty waveform")
    low, high = float(min(values)), float(max(values))
    return high if abs(high) >= abs(low) else low


def worst(zaps, figure):
    """The zap with the largest magnitude of one figure."""
    if not zaps:
        raise BenchError("no zap measured")
    return max(zaps, key=lambda zap: abs(zap[figure]))


def time_constant(lag_volts, slope):
    """First-order lag behind a linear ramp, as a time constant."""
    if not slope > 0 or not lag_volts > 0:
        raise BenchError(f"lag {lag_volts} V on slope {slope} V/s gives no time constant")
    return lag_volts / slope


def value_at(data, name, instant):
    times = data["time"]
    if not times[0] <= instant <= times[-1]:
        raise BenchError(f"{instant:.3g} s is outside the record")
    return float(np.interp(instant, times, data[name]))


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def decap_lines():
    """The lane's VCC decap and its damping resistor, on the nets vcc and vss."""
    lines = [line for line in make_lane_top.netlist().splitlines()
             if line.split()[:1] and line.split()[0].lower() in ("xdecap_vcc", "xdamp_vcc")]

    # the lane top hangs the decap on its own supply-group ammeter
    lines = [re.sub(r"\bvcc_\w+", "vcc", line) for line in lines]
    if len(lines) != 2:
        raise BenchError(f"expected the VCC decap and its damping resistor in the lane top, found {len(lines)} lines")
    return lines


def die_lines(header, netlist):
    """Die VCC and VSS behind the package, with decap and rail clamp."""
    return [
        f".include {header}",
        f".include {netlist}",
        "",
        "* package",
        f"Rpkg_vcc vcc_pin vcc_pkg {PACKAGE_SUPPLY[0]}",
        f"Lpkg_vcc vcc_pkg vcc {PACKAGE_SUPPLY[1]}",
        f"Rpkg_vss vss vss_pkg {PACKAGE_GROUND[0]}",
        f"Lpkg_vss vss_pkg vss_pin {PACKAGE_GROUND[1]}",
        "",
        "* decap and rail clamp, clamp current sensed",
        *decap_lines(),
        "Vclamp vcc clamp_vcc 0",
        "Xclamp clamp_vcc vss rail_clamp",
        "",
    ]


def driver_lines():
    """Bias, trim DAC, 16 slices, coils and pads, unpowered."""
    lines = [
        "* bias and trim DAC, reference source off",
        "Rref vcc iref 1Meg",
        "Xbias iref nbias bias_ready vcc vss vss bias",
        ".nodeset v(xbias.sense)=0",
        "Xdac vss vss vss vss vss vss itail_l nbias vcc vss trim_dac",
        "",
        "* driver slices, each base on its predriver's load",
    ]
    for s in range(1, SLICES + 1):
        for bit in ("m", "l"):
            lines.append(f"Rtop{bit}{s} vcc top{bit}{s} {PREDRIVER_TOP_OHM:g}")
            for side in ("p", "n"):
                lines.append(f"R{bit}{side}{s} top{bit}{s} {bit}{side}{s} {PREDRIVER_LOAD_OHM:g}")
        lines.append(f"Xs{s} mp{s} mn{s} lp{s} ln{s} drv_p drv_n nbias itail_l vcc vss driver_slice")
    lines += [
        "",
        "* driver node bus, coils and pads",
        "Cwbp drv_p vss 15f",
        "Cwbn drv_n vss 15f",
        "Xcoil_p drv_p pad_p vss out_coil",
        "Xcoil_n drv_n pad_n vss out_coil",
        "Xpad_p pad_p vcc vss pad_esd",
        "Xpad_n pad_n vcc vss pad_esd",
        "",
    ]
    return lines


def zap_lines(target, pin, volts, open_pin=None):
    """HBM network from target to the grounded pin, any open pin on its tester leakage."""
    lines = [
        "* HBM zap, capacitor charged at the start",
        f"Chbm hbm 0 {HBM_FARAD:g} ic={volts:g}",
        f"Rhbm hbm hbm_l {HBM_OHM:g}",
        f"Lhbm hbm_l {target} {HBM_HENRY:g}",
        f"Vground {pin} 0 0",
    ]
    if open_pin:
        lines.append(f"Ropen {open_pin} 0 {OPEN_PIN_OHM:g}")
    return lines + [""]


def write_zap(folder, header, netlist, pad, pin, volts, stop):
    nodes = sorted({node for device in driver_devices() for node in device} | {pad, "vcc", "vss"})
    lines = [f"* esd zap {pad} to {pin} at {volts:+g} V, slice unpowered"]
    other = "vcc" if pin == "vss" else "vss"
    lines += die_lines(header, netlist) + driver_lines()
    lines += zap_lines(pad, f"{pin}_pin", volts, open_pin=f"{other}_pin")
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(f"v({node})" for node in nodes) + f" {CLAMP_SENSE}",
        f"tran {ZAP_STEP:g} {stop:g} 0 {ZAP_STEP:g} uic",
        "let clamp = " + CLAMP_SENSE,
        "wrdata zap.txt " + " ".join(f"v({node})" for node in nodes) + " clamp",
        "quit 0",
        ".endc",
        ".end",
    ]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "zap.sp").write_text("\n".join(lines) + "\n")


def write_fire(folder, header, netlist, volts):
    lines = [f"* esd zap VCC to VSS at {volts:+g} V, slice unpowered"]
    lines += die_lines(header, netlist) + driver_lines() + zap_lines("vcc_pin", "vss_pin", volts)
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(vcc) v(vss) {CLAMP_SENSE}",
        f"tran {ZAP_STEP:g} {FIRE_STOP:g} 0 1n uic",
        "let clamp = " + CLAMP_SENSE,
        "let rail = v(vcc) - v(vss)",
        "wrdata fire.txt rail clamp",
        "quit 0",
        ".endc",
        ".end",
    ]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "fire.sp").write_text("\n".join(lines) + "\n")


def write_supply(folder, header, netlist, name, source, analysis):
    """Clamp, decap and package on a driven VCC pin, VSS pin grounded."""
    lines = [f"* rail clamp trigger, {name}"]
    lines += die_lines(header, netlist)
    lines += [
        "* supply at the board",
        f"Vsupply vcc_pin 0 {source}",
        "Vground vss_pin 0 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(vcc) v(vss) v(xclamp.trigger) {CLAMP_CHANNEL}",
        analysis,
        "let clamp = " + CLAMP_CHANNEL,
        "let die = v(vcc) - v(vss)",
        "let lag = v(vcc) - v(xclamp.trigger)",
        f"wrdata {name}.txt die lag clamp",
        "quit 0",
        ".endc",
        ".end",
    ]
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{name}.sp").write_text("\n".join(lines) + "\n")


def run(folder, deck, table, expected, stop):
    path = Path(folder) / table
    if path.exists():
        path.unlink()
    try:
        spice_start.run(str(folder), deck)
        return waveform.read_wrdata(str(path), expected, stop)
    except (spice_start.SpiceError, waveform.WaveformError) as error:
        raise BenchError(f"{Path(folder).name}: {error}") from None


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def zap_figures(path, pad, devices, stop):
    """Peak reverse Vcb and Veb, Vce, pad voltage and clamp current of one zap record."""
    nodes = sorted({node for device in devices for node in device} | {pad})
    try:
        data = waveform.read_wrdata(str(path), [f"v({node})" for node in nodes] + ["clamp"], stop)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return {
        "vcb": peak_difference(data, [(c, b) for c, b, _ in devices]),
        "veb": peak_difference(data, [(e, b) for _, b, e in devices]),
        "vce": peak_difference(data, [(c, e) for c, _, e in devices]),
        "pad_v": peak_magnitude(data[f"v({pad})"]),
        "clamp_a": peak_magnitude(data["clamp"]),
    }


def zap(run_dir, header, netlist, pad, pin, volts):
    folder = run_dir / f"{pad}_{pin}_{'pos' if volts > 0 else 'neg'}_{abs(volts) // 1000}kv"
    write_zap(folder, header, netlist, pad, pin, volts, ZAP_STOP)
    table = folder / "zap.txt"
    if table.exists():
        table.unlink()
    try:
        spice_start.run(str(folder), "zap.sp")
        figures = zap_figures(table, pad, driver_devices(), ZAP_STOP)
    except (spice_start.SpiceError, BenchError) as error:
        raise BenchError(f"{folder.name}: {error}") from None
    return {"pad": pad, "pin": pin, "volts": volts, **figures}


def fire(run_dir, header, netlist, volts):
    folder = run_dir / "fire"
    write_fire(folder, header, netlist, volts)
    data = run(folder, "fire.sp", "fire.txt", ["rail", "clamp"], FIRE_STOP)
    return {
        "clamp_a": peak_magnitude(data["clamp"]),
        "rail_v": peak_magnitude(data["rail"]),
        "clamp_at_tau_a": value_at(data, "clamp", HBM_FARAD * HBM_OHM),
    }


def ramp(run_dir, header, netlist):
    stop = 1.5 * RAMP_TIME
    write_supply(run_dir / "ramp", header, netlist, "ramp", f"pwl(0 0 {RAMP_TIME:g} {RAMP_VOLTS:g})",
                 f"tran 10n {stop:g} 0 20n uic")
    data = run(run_dir / "ramp", "ramp.sp", "ramp.txt", ["die", "lag", "clamp"], stop)
    slope = RAMP_VOLTS / RAMP_TIME
    tau = time_constant(value_at(data, "lag", RAMP_TIME), slope)
    return {"clamp_a": peak_magnitude(data["clamp"]), "tau": tau}


def step(run_dir, header, netlist):
    source = f"pwl(0 {STEP_LOW:g} 10n {STEP_LOW:g} {10e-9 + STEP_EDGE:g} {STEP_HIGH:g})"
    write_supply(run_dir / "step", header, netlist, "step", source, f"tran 10p {STEP_STOP:g} 0 50p")
    data = run(run_dir / "step", "step.sp", "step.txt", ["die", "lag", "clamp"], STEP_STOP)
    return {"clamp_a": peak_magnitude(data["clamp"]), "die_v": float(data["die"].max())}


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} missing")
    cells = netlist.read_text().lower()
    for cell in ("bias", "trim_dac", "driver_slice", "pad_esd", "rail_clamp"):
        if f".subckt {cell} " not in cells:
            raise BenchError(f"netlist holds no {cell}")

    # zaps
    zaps = []
    print(f"{'pad':6} {'pin':4} {'zap V':>6} {'Vcb peak V':>11} {'Veb peak V':>11} {'Vce peak V':>11} "
          f"{'pad peak V':>11} {'clamp peak A':>13}")
    for volts in LEVELS:
        for pad in PADS:
            for pin in PINS:
                for sign in SIGNS:
                    result = zap(run_dir, header, netlist, pad, pin, sign * volts)
                    zaps.append(result)
                    print(f"{pad:6} {pin:4} {sign * volts:+6d} {result['vcb']:11.3f} {result['veb']:11.3f} "
                          f"{result['vce']:11.3f} {result['pad_v']:11.3f} {result['clamp_a']:13.3f}")
    for volts in LEVELS:
        level = [item for item in zaps if abs(item["volts"]) == volts]
        kv = volts // 1000
        print(f"vcb_max_{kv}kv_v = {worst(level, 'vcb')['vcb']:.4f}")
        print(f"veb_max_{kv}kv_v = {worst(level, 'veb')['veb']:.4f}")
        print(f"vce_max_{kv}kv_v = {worst(level, 'vce')['vce']:.4f}")
        print(f"pad_peak_{kv}kv_v = {abs(worst(level, 'pad_v')['pad_v']):.4f}")
        print(f"clamp_peak_{kv}kv_a = {abs(worst(level, 'clamp_a')['clamp_a']):.4f}")

    # trigger
    fired = fire(run_dir, header, netlist, LEVELS[-1])
    ramped = ramp(run_dir, header, netlist)
    stepped = step(run_dir, header, netlist)
    print(f"fire_clamp_peak_a = {abs(fired['clamp_a']):.4f}")
    print(f"fire_clamp_at_150ns_a = {fired['clamp_at_tau_a']:.4f}")
    print(f"fire_rail_peak_v = {fired['rail_v']:.4f}")
    print(f"trigger_tau_us = {ramped['tau'] * 1e6:.4f}")
    print(f"ramp_time_us = {RAMP_TIME * 1e6:.4f}")
    print(f"ramp_time_constants = {RAMP_TIME / ramped['tau']:.2f}")
    print(f"ramp_clamp_peak_ua = {abs(ramped['clamp_a']) * 1e6:.4g}")
    print(f"step_clamp_peak_ua = {abs(stepped['clamp_a']) * 1e6:.4g}")
    print(f"step_die_peak_v = {stepped['die_v']:.4f}")
    print(f"clamp_off_max_ua = {max(abs(ramped['clamp_a']), abs(stepped['clamp_a'])) * 1e6:.4g}")
    print("npn13G2 device rule: not applied, every zap strikes an unpowered slice and the "
          "trigger decks hold no npn13G2; the zap's reverse Vcb against BVcbo is the figure, "
          "and its reverse Veb and Vce are printed beside it")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"esd failed: {error}", file=sys.stderr)
        sys.exit(1)
