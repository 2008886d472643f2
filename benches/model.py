#!/usr/bin/env python3
# =============================================================================
# model.py  model bench, block fits, eyes and tap sweep
# =============================================================================

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

PORT_OHM       = 50.0
SOURCE_DIFF    = 1.0
LOSS_FREQUENCY = 8e9
UI_SECONDS     = 62.5e-12


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def run_ngspice(deck_path, outputs, ngspice="ngspice"):
    """Run one deck in its own folder and insist on every output file."""
    deck_path = Path(deck_path)
    run_dir = deck_path.parent
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    log_path = deck_path.with_suffix(".log")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run([ngspice, "-b", deck_path.name], cwd=run_dir,
                                    stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"cannot start {ngspice}: {error}") from error
    log_text = log_path.read_text(errors="replace")
    errors = [line for line in log_text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{deck_path.name}: ngspice failed, {detail}")
    missing = [name for name in outputs if not (run_dir / name).is_file()]
    if missing:
        raise BenchError(f"{deck_path.name}: ngspice wrote no {', '.join(missing)}")


def read_wrdata(path, columns, scale):
    """Numeric table written by wrdata with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != scale or len(lines[0]) != columns:
        raise BenchError(f"{path.name}: unexpected header {lines[:1]}")
    if len(lines) < 2:
        raise BenchError(f"{path.name}: no data rows")
    try:
        table = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: unparsed row, {error}") from error
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path.name}: ragged or non-finite table")
    return table


def read_complex(path, scale):
    table = read_wrdata(path, 3, scale)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# -----------------------------------------------------------------------------
# Channel insertion loss
# -----------------------------------------------------------------------------

def insertion_loss_deck(includes, sweep, subckt="channel"):
    lines = [f"* {subckt} differential insertion loss"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += [
        "",
        "* 100 ohm differential source and load",
        f"Vsource_p  source_p 0 dc 0 ac {SOURCE_DIFF / 2:g}",
        f"Vsource_n  source_n 0 dc 0 ac {SOURCE_DIFF / 2:g} 180",
        f"Rsource_p  source_p in_p  {PORT_OHM:g}",
        f"Rsource_n  source_n in_n  {PORT_OHM:g}",
        f"Xdut       in_p in_n out_p out_n 0 {subckt}",
        f"Rload_p    out_p 0 {PORT_OHM:g}",
        f"Rload_n    out_n 0 {PORT_OHM:g}",
        "",
        ".control",
        f"ac {sweep}",
        "let far = v(out_p) - v(out_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loss.txt far",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def insertion_loss(run_dir, includes, sweep=f"lin 1 {LOSS_FREQUENCY:g} {LOSS_FREQUENCY:g}",
                   subckt="channel", ngspice="ngspice"):
    """Frequencies and differential insertion loss in positive dB."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "loss.sp"
    deck.write_text(insertion_loss_deck(includes, sweep, subckt))
    run_ngspice(deck, ["loss.txt"], ngspice)
    frequency, far = read_complex(run_dir / "loss.txt", "frequency")
    gain = np.abs(far) / (SOURCE_DIFF / 2)
    if np.any(gain <= 0):
        raise BenchError("zero transmission, the ports are not connected")
    return frequency, -20 * np.log10(gain)


def channel_loss(run_dir, includes):
    frequency, loss = insertion_loss(run_dir, includes)
    if len(frequency) != 1 or abs(frequency[0] - LOSS_FREQUENCY) > 1.0:
        raise BenchError(f"loss sweep did not land on {LOSS_FREQUENCY:g} Hz")
    return float(loss[0])


# -----------------------------------------------------------------------------
# Channel pulse against its S21
# -----------------------------------------------------------------------------

PULSE_POINTS = 1024
PULSE_STOP   = 3e-9
PULSE_START  = 20e-12
PULSE_EDGE   = 1e-12


def channel_pulse_deck(includes, step, points, analysis):
    """Channel between 50 ohm ports, ac on the model grid or a 1 UI pulse."""
    lines = ["* channel pulse between 50 ohm ports"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    if analysis == "ac":
        lines += [f"Vsource_p source_p 0 dc 0 ac {SOURCE_DIFF / 2:g}",
                  f"Vsource_n source_n 0 dc 0 ac {SOURCE_DIFF / 2:g} 180"]
    else:
        corners = [0, PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + UI_SECONDS,
                   PULSE_START + UI_SECONDS + PULSE_EDGE]
        levels = [0, 0, SOURCE_DIFF / 2, SOURCE_DIFF / 2, 0]
        pwl = " ".join(f"{t:.6g} {v:g}" for t, v in zip(corners, levels))
        lines += [f"Vsource_p source_p 0 pwl({pwl})",
                  f"Vsource_n source_n 0 pwl({' '.join(f'{t:.6g} {-v:g}' for t, v in zip(corners, levels))})"]
    lines += [f"Rsource_p source_p in_p {PORT_OHM:g}",
              f"Rsource_n source_n in_n {PORT_OHM:g}",
              "Xdut in_p in_n out_p out_n 0 channel",
              f"Rload_p out_p 0 {PORT_OHM:g}",
              f"Rload_n out_n 0 {PORT_OHM:g}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    if analysis == "ac":
        lines += [f"ac lin {points // 2 + 1} 0 {1 / (2 * step):.10g}", "let far = v(out_p) - v(out_n)",
                  "wrdata s21.txt far"]
    else:
        lines += [f"tran 0.25p {PULSE_STOP:.4g} 0 0.5p", "let far = v(out_p) - v(out_n)", "wrdata pulse.txt far"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def channel_pulse_error(run_dir, includes, step, points=8 * PULSE_POINTS):
    """Largest difference of the transient pulse from the IFFT of S21, % of its peak."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for analysis, output in (("ac", "s21.txt"), ("tran", "pulse.txt")):
        deck = run_dir / f"pulse_{analysis}.sp"
        deck.write_text(channel_pulse_deck(includes, step, points, analysis))
        run_ngspice(deck, [output])
    frequency, s21 = read_complex(run_dir / "s21.txt", "frequency")
    n = 2 * (len(frequency) - 1)
    if n != points or abs(frequency[1] - 1 / (n * step)) > 1e-6 * frequency[1]:
        raise BenchError("S21 sweep is not on the pulse grid")
    shape = UI_SECONDS * np.sinc(frequency * UI_SECONDS) * np.sinc(frequency * PULSE_EDGE)
    delay = np.exp(-2j * np.pi * frequency * (PULSE_START + (UI_SECONDS + PULSE_EDGE) / 2))
    from_s21 = np.fft.irfft(s21 * shape * delay, n=n) / step
    table = read_wrdata(run_dir / "pulse.txt", 2, "time")
    times = np.arange(n) * step
    keep = times <= PULSE_STOP
    transient = np.interp(times[keep], table[:, 0], table[:, 1])
    peak = np.max(np.abs(transient))
    if peak <= 0:
        raise BenchError("channel pulse is zero")
    return float(100 * np.max(np.abs(transient - from_s21[keep])) / peak)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------

def model_figures(run_dir, header, netlist, vcc, corner):
    import lane_model
    import model_eye
    import pam4
    import plot_eye
    import tap_sweep

    figures = {}
    fitted = lane_model.fit(run_dir, header, netlist, vcc)
    figures.update(fitted["report"])
    stress = fitted["stress"]
    figures.update({name: value for name, (value, _) in stress.items()})
    for line in lane_model.npn_stress.report_lines(stress):
        if ": " in line:
            print(line)
    binary = lane_model.build(run_dir)

    # record eye at the committed map
    counts, recorded = tap_sweep.read_map_file()
    symbols = pam4.symbols(lane_model.RECORD_SYMBOLS)
    times, volts = lane_model.record_run(binary, run_dir, fitted, counts)
    eye = model_eye.record_eye(times, volts, symbols)
    for k in range(3):
        figures[f"eye_height_mv_{k}"] = eye[f"eye_height_mv_{k}"]
        figures[f"eye_width_ui_{k}"] = eye[f"eye_width_ui_{k}"]
    figures["eye_height_min_mv"] = eye["eye_height_min_mv"]
    figures["eye_width_min_ui"] = eye["eye_width_min_ui"]
    figures["symbol_errors"] = eye["symbol_errors"]
    figures["symbols_compared"] = eye["symbols_compared"]
    figures["latency_ui"] = eye["latency_ui"]
    write_record(run_dir / "model_far.txt", times, volts)
    plot_eye.plot_eye(times, volts, eye, str(run_dir / "model_eye.png"), UI_SECONDS, 0.0,
                      title=f"far-end eye, real-number model, {corner}, 127 of 140 PRBS7 symbols")

    # long pattern and the statistical estimate
    long_symbols, long_times, long_volts = lane_model.long_run(binary, run_dir, fitted, counts)
    long_eye = model_eye.pattern_eye(long_times, long_volts, long_symbols, eye["latency_ui"])
    figures["long_symbols"] = long_eye["symbols"]
    figures["long_symbol_errors"] = long_eye["symbol_errors"]
    figures["long_eye_height_min_mv"] = long_eye["eye_height_min_mv"]
    figures["long_eye_width_min_ui"] = long_eye["eye_width_min_ui"]
    grid = model_eye.decoder.resample(long_times, long_volts, UI_SECONDS, 0.0)
    cursors, residual = model_eye.pulse_fit(grid, long_symbols, eye["latency_ui"])
    statistical = model_eye.stat_eye(cursors, model_eye.PRE_CURSORS)
    figures["eye_height_ser1e6_mv"] = statistical["eye_height_mv"]
    figures["ser1e6_pulse_residual_mv"] = 1e3 * residual

    # tap sweep at this corner against the committed file
    maps = tap_sweep.all_maps()
    three = tap_sweep.read_three_tap()
    records = tap_sweep.model_records(binary, run_dir, fitted, maps)
    _, margins, best = tap_sweep.best_maps({corner: records}, symbols, {corner: eye["latency_ui"]},
                                           wanted=[counts, three])
    margin = margins[counts][corner]
    best_margin, best_counts = best[corner]
    figures["tap_maps_swept"] = len(maps)
    figures["tap_maps_run"] = records.runs
    figures["tap_sweep_identity_error_mv"] = 1e3 * records.error
    figures["tap_map_margin"] = margin
    figures["tap_map_best_margin"] = best_margin
    figures["tap_map_best_pre"] = best_counts[0]
    figures["tap_map_best_main"] = best_counts[1]
    figures["tap_map_best_post"] = best_counts[2]
    figures["tap_map_best_post2"] = best_counts[3]
    figures["tap_map_three_tap_margin"] = margins[three][corner]
    if corner in recorded:
        figures["tap_map_drift_pct"] = tap_sweep.drift_pct(recorded[corner], margin, best_margin)
    return figures


# -----------------------------------------------------------------------------
# Trim loop around the fitted replica, comparator and DAC
# -----------------------------------------------------------------------------

def trim_figures(run_dir, header, netlist):
    """Code, final state and cycles that the RTL reaches around the fitted trim models."""
    import trim_fit
    import trim_logic

    fitted, printed = trim_logic.trim(run_dir, header, netlist)
    trim_logic.require_mission(printed)
    figures = {f"trim_{name}" if not name.startswith("trim") else name: value for name, value in printed.items()}
    figures["trim_offset_sigma_mv"] = 1e3 * fitted["sigma"]
    figures["trim_step_mv"] = 1e3 * fitted["step"]
    figures["trim_code_margin"] = trim_fit.code_margin(printed["trim_code"], fitted["sigma"], fitted["step"])
    figures["trim_circuit_code"] = fitted["circuit_code"]
    return figures


def write_record(path, times, volts):
    Path(path).write_text("\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, volts)) + "\n")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    import lane_model
    import model_deck
    from tap_sweep import SweepError
    from trim_fit import FitError
    from trim_logic import TrimError

    started = time.process_time()
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    includes = [header, netlist]
    for path in includes:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    vcc = float(env("SIGNOFF_VCC"))
    corner = env("SIGNOFF_CORNER")

    figures = {"channel_loss_db": channel_loss(run_dir / "channel", includes),
               "channel_pulse_error_pct": channel_pulse_error(run_dir / "pulse", includes, model_deck.DT)}
    try:
        figures.update(model_figures(run_dir, header, netlist, vcc, corner))
    except (lane_model.ModelError, lane_model.model_fit.FitError, lane_model.model_eye.EyeError,
            lane_model.deck.DeckError, lane_model.model_eye.decoder.DecoderError, SweepError,
            FitError) as error:
        raise BenchError(str(error)) from None
    try:
        figures.update(trim_figures(run_dir, header, netlist))
    except (FitError, TrimError) as error:
        raise BenchError(f"trim loop around the model: {error}") from None
    children = os.times()
    figures["cpu_minutes"] = (time.process_time() - started + children.children_user
                              + children.children_system) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A corner that the tap map does not record gets every other figure
    # printed and still fails, because its drift has no reference.
    if "tap_map_drift_pct" not in figures:
        raise BenchError(f"settings/tap_map.txt records no margin at {corner}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
