#!/usr/bin/env python3
# =============================================================================
# model_sim.py  build and run the SystemVerilog lane model
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_deck as deck  # noqa: E402
import pam4                # noqa: E402

MODEL_DIR = ROOT / "model"
SOURCES = ("ecl_front.sv", "tap_chain.sv", "final_mux.sv", "predriver.sv", "driver_slice.sv",
           "driver.sv", "response_ladder.sv", "output_network.sv", "channel.sv", "far_end.sv",
           "lane_model.sv")
DT = deck.DT
SETTLE_SYMBOLS = 64
TAIL_SYMBOLS = 24
MAX_MAPS = 8192
PARAMETERS = ("final_mux_delay_steps", "final_mux_swing", "final_mux_pole_step",
              "predriver_amplitude", "predriver_knee", "predriver_pole_step",
              "msb_current", "lsb_current", "slice_knee", "slice_pole_step", "compression", "vtt")


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

def build(work_dir):
    """Verilator binary of the lane model in work_dir, path returned."""
    work_dir = Path(work_dir).resolve()
    object_dir = work_dir / "verilated"
    command = ["verilator", "--binary", "--timing", "-O3", "--build-jobs", "1", "-MAKEFLAGS", "OPT_FAST=-O2",
               "-Wno-fatal", "-Wno-TIMESCALEMOD", "-Wno-UNOPTFLAT",
               "--top-module", "lane_model", "-Mdir", str(object_dir)]
    command += [str(MODEL_DIR / name) for name in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=work_dir)
    except OSError as error:
        raise ModelError(f"cannot start verilator: {error}") from None
    (work_dir / "verilator.log").write_text(result.stdout + result.stderr)
    binary = object_dir / "Vlane_model"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"verilator failed, see {work_dir / 'verilator.log'}")
    return binary


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"model parameters miss {', '.join(missing)}")
    lines = []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not np.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
        lines.append(f"{name:<24}{value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_response(path, delay, taps):
    taps = np.asarray(taps, float)
    if delay < 0 or taps.size == 0 or delay + taps.size > 4096 or not np.all(np.isfinite(taps)):
        raise ModelError(f"response for {Path(path).name} does not fit the model's 4096 steps")
    Path(path).write_text(f"{int(delay)} {taps.size}\n" + "\n".join(f"{v:.9e}" for v in taps) + "\n")


def write_symbols(path, symbols):
    lines = []
    for symbol in symbols:
        msb, lsb = pam4.binary_bits(symbol)
        lines.append(f"{msb} {lsb}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_maps(path, maps):
    """Signed (pre, main, post, post2) counts, one map a line."""
    lines = []
    for counts in maps:
        text = " ".join(str(count) for count in counts)
        if len(counts) != len(deck.TAPS) or counts[1] < 1 or sum(abs(count) for count in counts) != 16:
            raise ModelError(f"map {text} does not make 16 slices")
        lines.append(text)
    if len(lines) > MAX_MAPS:
        raise ModelError(f"{len(lines)} maps are more than the model's {MAX_MAPS}")
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def read_records(path, maps, samples):
    """Far-end differential record of each map, refused when short or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} is missing")
    records = {}
    current = None
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] in ("map", "end"):
            if current is not None:
                if len(values) != samples:
                    raise ModelError(f"{path.name}: map {current} has {len(values)} samples, not {samples}")
                records[current] = np.array(values)
            if words[0] == "end":
                current = "end"
                break
            try:
                current = tuple(int(w) for w in words[1:])
            except ValueError:
                raise ModelError(f"{path.name}:{number}: bad map line") from None
            if len(current) != len(deck.TAPS):
                raise ModelError(f"{path.name}:{number}: map line without {len(deck.TAPS)} counts")
            values = []
            continue
        if current is None or len(words) != 1:
            raise ModelError(f"{path.name}:{number}: unexpected line {line[:40]!r}")
        try:
            value = float(words[0])
        except ValueError:
            raise ModelError(f"{path.name}:{number}: not a number") from None
        if not np.isfinite(value):
            raise ModelError(f"{path.name}:{number}: non-finite sample")
        values.append(value)
    if current != "end":
        raise ModelError(f"{path.name}: record ends without its end line")
    if sorted(records) != sorted(tuple(m) for m in maps):
        raise ModelError(f"{path.name}: records do not match the maps run")
    return records


def run(binary, work_dir, fitted, symbols, maps, name="record", settle=SETTLE_SYMBOLS, tail=TAIL_SYMBOLS):
    """Records of every map over the symbols, time 0 at the launch of symbol 0."""
    work_dir = Path(work_dir).resolve()
    write_parameters(work_dir / "parameters.txt", fitted["parameters"])
    write_response(work_dir / "output_network.txt", *fitted["network"][:2])
    write_response(work_dir / "channel.txt", *fitted["channel"][:2])
    write_symbols(work_dir / f"{name}_symbols.txt", symbols)
    write_maps(work_dir / f"{name}_maps.txt", maps)
    record_path = work_dir / f"{name}.txt"
    record_path.unlink(missing_ok=True)
    command = [str(binary), f"+parameters={work_dir / 'parameters.txt'}",
               f"+output_network={work_dir / 'output_network.txt'}",
               f"+channel={work_dir / 'channel.txt'}",
               f"+symbols={work_dir / f'{name}_symbols.txt'}", f"+maps={work_dir / f'{name}_maps.txt'}",
               f"+steps={deck.STEPS_PER_UI}", f"+settle={settle}", f"+tail={tail}", f"+record={record_path}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=work_dir)
    (work_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in (result.stdout + result.stderr).lower():
        raise ModelError(f"lane model failed, see {work_dir / f'{name}.log'}")
    samples = (len(symbols) + tail) * deck.STEPS_PER_UI
    records = read_records(record_path, maps, samples)
    record_path.unlink()
    times = np.arange(samples) * DT
    return times, records
