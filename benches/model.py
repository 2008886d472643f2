#!/usr/bin/env python3
# =============================================================================
# model.py  model bench, channel insertion loss
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PORT_OHM       = 50.0
SOURCE_DIFF    = 1.0
LOSS_FREQUENCY = 8e9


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
# Main
# -----------------------------------------------------------------------------

def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    includes = [env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")]
    for path in includes:
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    loss = channel_loss(run_dir / "channel", includes)
    print(f"channel_loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
