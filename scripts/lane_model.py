#!/usr/bin/env python3
# =============================================================================
# lane_model.py  corner fit and runs of the lane model
# =============================================================================

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_deck as deck  # noqa: E402
import model_eye           # noqa: E402
import model_fit          # noqa: E402
import model_sim           # noqa: E402
import npn_stress          # noqa: E402
import pam4                # noqa: E402

OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
TRAN_NAMES = ["fm_msb", "fm_lsb", "pd_msb_pre", "pd_lsb_pre", "pd_msb_main", "pd_lsb_main",
              "pd_msb_post", "pd_lsb_post", "pd_msb_post2", "pd_lsb_post2", "pad", "far"]
AC_NAMES = ["ac_pad", "ac_far", "ac_end"]
RECORD_SYMBOLS = 140
LONG_SYMBOLS = 8191

# record tail beyond the fitted output network's and channel's bulk delays,
# in UI: the model's own latency with a few UI to spare
RECORD_ALLOWANCE = 19
SETTLE_ALLOWANCE = 4

build = model_sim.build
ModelError = model_sim.ModelError


# -----------------------------------------------------------------------------
# Corner set-up outside the sign-off
# -----------------------------------------------------------------------------

def write_spiceinit(folder):
    """ngspice start-up for runs that the sign-off does not set up."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_vcc(name):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return float(corner["params"]["vcc"])
    raise ModelError(f"no corner {name} in the limits")


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def start_deck(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        write_spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(text)
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    log = open(folder / "deck.log", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_deck(folder, process, log, output):
    status = process.wait()
    log.close()
    text = (folder / "deck.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "model_fit_error" in line]
    if status != 0 or errors or not (folder / output).is_file():
        detail = errors[0] if errors else f"exit {status}"
        raise ModelError(f"{folder.name} deck failed, {detail}, see {folder / 'deck.log'}")
    return text


def fit(run_dir, header, netlist, vcc, code=deck.TRIM_CODE, stress=True):
    """Fit every block at the corner of header, from an ac deck and a transient deck,
    with the transient's device stress unless stress is False."""
    run_dir = Path(run_dir)
    text, pad = deck.build(header, netlist, vcc, code=code)
    saves, stress_lines = [], []
    if stress:
        saves, stress_lines = npn_stress.control_lines(text, netlists=(netlist,), base=run_dir)
    control, names = deck.control(pad, stress_lines, saves)
    if names != TRAN_NAMES:
        raise ModelError("transient probes changed without the fit")
    tran_dir, ac_dir = run_dir / "fit_tran", run_dir / "fit_ac"
    ac = start_deck(ac_dir, deck.build_ac(header, netlist, vcc, code=code))
    finish_deck(ac_dir, *ac, "ac.txt")
    tran = start_deck(tran_dir, text + "\n" + "\n".join(control))
    log = finish_deck(tran_dir, *tran, "tran.txt")

    ac_table = model_fit.read_table(ac_dir / "ac.txt", AC_NAMES, "frequency", complex_values=True)
    tran_table = model_fit.read_table(tran_dir / "tran.txt", TRAN_NAMES, "time")
    if tran_table["time"][-1] < deck.stop_time() * 0.999:
        raise ModelError("fit transient ended early")
    return fit_tables(ac_table, tran_table, vcc, npn_stress.parse(log) if stress else None)


def fit_tables(ac_table, tran_table, vcc, stress=None):
    frequency = ac_table["frequency"]
    network = model_fit.trim_taps(model_fit.step_taps(frequency, ac_table["ac_pad"]))
    channel = model_fit.trim_taps(model_fit.step_taps(frequency, ac_table["ac_far"] / ac_table["ac_pad"]))

    grid = model_fit.model_grid(deck.stop_time())
    window = (grid > model_fit.slot_start(0) - 4 * deck.UI) & (grid < deck.stop_time() - 10e-12)
    measured = {name: model_fit.resample(tran_table["time"], tran_table[name], grid) for name in TRAN_NAMES}
    bits = deck.tap_bits(deck.pattern())

    final_mux = model_fit.fit_final_mux(grid, bits[("msb", "main")], measured["fm_msb"], window)
    final_mux_lsb = model_fit.fit_final_mux(grid, bits[("lsb", "main")], measured["fm_lsb"], window)
    predriver = model_fit.fit_predriver(measured["fm_msb"], measured["pd_msb_main"], window)
    drives = {(bit, tap): measured[f"pd_{bit}_{tap}"] for bit in deck.BITS for tap in deck.TAPS}
    path = model_fit.FarPath(network[:2], channel[:2], len(grid))
    driver = model_fit.fit_driver(drives, deck.FIT_MAP, measured["far"], window, path)

    far_rms = float(np.std(measured["far"][window]))
    parameters = {
        "final_mux_delay_steps": final_mux["delay_steps"],
        "final_mux_swing": final_mux["swing"],
        "final_mux_pole_step": model_fit.pole_step(final_mux["tau"]),
        "predriver_amplitude": predriver["amplitude"],
        "predriver_knee": predriver["knee"],
        "predriver_pole_step": model_fit.pole_step(predriver["tau"]),
        "msb_current": driver["msb_current"],
        "lsb_current": driver["lsb_current"],
        "slice_knee": driver["knee"],
        "slice_pole_step": model_fit.pole_step(driver["tau"]),
        "compression": driver["compression"],
        "vtt": vcc,
    }
    report = {
        "final_mux_delay_ps": final_mux["delay_steps"] * deck.DT * 1e12,
        "final_mux_swing_mv": final_mux["swing"] * 1e3,
        "final_mux_tau_ps": final_mux["tau"] * 1e12,
        "final_mux_lsb_swing_mv": final_mux_lsb["swing"] * 1e3,
        "final_mux_fit_error_mv": final_mux["error"] * 1e3,
        "predriver_amplitude_mv": predriver["amplitude"] * 1e3,
        "predriver_knee_mv": predriver["knee"] * 1e3,
        "predriver_tau_ps": predriver["tau"] * 1e12,
        "predriver_fit_error_mv": predriver["error"] * 1e3,
        "slice_msb_ma": driver["msb_current"] * 1e3,
        "slice_lsb_ma": driver["lsb_current"] * 1e3,
        "slice_knee_mv": driver["knee"] * 1e3,
        "slice_tau_ps": driver["tau"] * 1e12,
        "driver_compression": driver["compression"],
        "driver_fit_error_mv": driver["error"] * 1e3,
        "driver_fit_error_pct": 100 * driver["error"] / far_rms,
        "network_dc_ohm": float(np.real(ac_table["ac_pad"][0])),
        "network_taps": len(network[1]),
        "channel_delay_ps": channel[0] * deck.DT * 1e12,
        "channel_dc_gain": float(np.real(ac_table["ac_far"][0] / ac_table["ac_pad"][0])),
        "channel_taps": len(channel[1]),
        "response_tail_pct": 100 * max(abs(network[2]), abs(channel[2])),
    }
    return {"parameters": parameters, "network": network, "channel": channel,
            "report": report, "stress": stress or {}}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def record_tail(fitted):
    """Symbols after the record that cover its latency, from the fitted bulk delays."""
    delay = (fitted["network"][0] + fitted["channel"][0]) * deck.DT
    return RECORD_ALLOWANCE + int(np.ceil(delay / deck.UI))


def record_settle(fitted):
    """Symbols before the record that outlast both responses.

    A shorter settle leaves the tail of the start, or of the map run before,
    in the record's first symbols, about 1 mV with 64 symbols.
    """
    steps = sum(fitted[name][0] + len(fitted[name][1]) + 1 for name in ("network", "channel"))
    return SETTLE_ALLOWANCE + int(np.ceil(steps / deck.STEPS_PER_UI))


def record_run(binary, work_dir, fitted, counts):
    """140-symbol record of one map, as times and far-end volts."""
    symbols = pam4.symbols(RECORD_SYMBOLS)
    times, records = model_sim.run(binary, work_dir, fitted, symbols, [counts], name="record",
                                   settle=record_settle(fitted), tail=record_tail(fitted))
    return times, records[tuple(counts)]


def record_latency(binary, work_dir, fitted, counts=deck.FIT_MAP):
    """Latency of the model's record, on an equalised map so that the eye is open."""
    times, volts = record_run(binary, work_dir, fitted, counts)
    eye = model_eye.record_eye(times, volts, pam4.symbols(RECORD_SYMBOLS))
    return int(eye["latency_ui"])


def sweep_records(binary, work_dir, fitted, maps):
    return model_sim.run(binary, work_dir, fitted, pam4.symbols(RECORD_SYMBOLS), maps, name="sweep",
                         settle=record_settle(fitted), tail=record_tail(fitted))


def long_run(binary, work_dir, fitted, counts, count=LONG_SYMBOLS):
    symbols = model_eye.long_symbols(count)
    times, records = model_sim.run(binary, work_dir, fitted, symbols, [counts], name="long",
                                   settle=record_settle(fitted))
    return symbols, times, records[tuple(counts)]


def record_eye(run_dir, header, netlist, vcc, map_path=None, code=deck.TRIM_CODE, with_fit=False,
               stress=True):
    """The model's record eye at the corner of header, for the lane bench.

    It fits the blocks with the trim DAC at code, builds the model and
    decodes its 140-symbol record at the committed map with the lane's decoder.
    With with_fit the fit is returned beside the eye.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    counts = deck.counts_of_map(map_path or ROOT / "settings" / "tap_map.txt")
    fitted = fit(run_dir, header, netlist, vcc, code, stress)
    binary = build(run_dir)
    times, volts = record_run(binary, run_dir, fitted, counts)
    eye = model_eye.record_eye(times, volts, pam4.symbols(RECORD_SYMBOLS))
    return (eye, fitted) if with_fit else eye


def corner_record_eye(run_dir):
    """record_eye with the corner that the sign-off sets in the environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    return record_eye(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                      float(os.environ["SIGNOFF_VCC"]))


def eye_error_pct(model, transistors):
    """Largest relative error of the model's three inner eye heights, in %."""
    errors = []
    for k in range(3):
        name = f"eye_height_mv_{k}"
        if name not in model or name not in transistors:
            raise ModelError(f"no {name} to compare")
        reference, value = transistors[name], model[name]
        if not (np.isfinite(reference) and np.isfinite(value)) or reference <= 0:
            raise ModelError(f"eye {k} of the transistor lane is closed or not finite")
        errors.append(abs(value - reference) / reference)
    return 100 * max(errors)


def eye_width_error_ui(model, transistors):
    """Largest absolute difference of the three eye widths, in UI."""
    errors = []
    for k in range(3):
        name = f"eye_width_ui_{k}"
        if name not in model or name not in transistors:
            raise ModelError(f"no {name} to compare")
        if not (np.isfinite(model[name]) and np.isfinite(transistors[name])):
            raise ModelError(f"eye width {k} is not finite")
        errors.append(abs(model[name] - transistors[name]))
    return max(errors)
