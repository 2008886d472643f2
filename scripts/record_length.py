#!/usr/bin/env python3
# =============================================================================
# record_length.py  channel delay and the record length it sets
# =============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np

STEP_START = 100e-12
STEP_EDGE  = 20e-12
STEP_STOP  = 6e-9
TERMINATION = 50.0

# The decoder compares settle + 127 symbols and needs one slot beyond them.
DECODER_SLOTS = 2


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Channel delay
# -----------------------------------------------------------------------------

def delay_deck(includes, channel="channel"):
    """Step into one line of the channel, 50 ohm at both ends."""
    lines = ["channel delay, step response", *[f".include {path}" for path in includes], ""]
    lines += [f"Vstep src 0 PWL(0 0 {STEP_START:.4e} 0 {STEP_START + STEP_EDGE:.4e} 1)",
              f"Rsrc_p src in_p {TERMINATION}",
              f"Rsrc_n in_n 0 {TERMINATION}",
              f"Xchannel in_p in_n out_p out_n 0 {channel}",
              f"Rload_p out_p 0 {TERMINATION}",
              f"Rload_n out_n 0 {TERMINATION}",
              "",
              ".control",
              "save v(in_p) v(out_p)",
              f"tran 1p {STEP_STOP:.4e} 0 2p",
              "wrdata step.txt v(in_p) v(out_p)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def half_time(times, volts):
    """First time the waveform reaches half its final value."""
    final = volts[-1]
    if not np.isfinite(final) or final <= 0:
        raise RecordError("step response has no positive final value")
    reached = np.nonzero(volts >= 0.5 * final)[0]
    if reached.size == 0 or reached[0] == 0:
        raise RecordError("step response does not cross its half value")
    k = reached[0]
    fraction = (0.5 * final - volts[k - 1]) / (volts[k] - volts[k - 1])
    return times[k - 1] + fraction * (times[k] - times[k - 1])


def step_delay(path):
    """Delay between the half points of the channel's input and output."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[1] != 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: expected four finite columns")
    return half_time(data[:, 2], data[:, 3]) - half_time(data[:, 0], data[:, 1])


def channel_delay(folder, includes, channel="channel"):
    """Measured delay of the channel cell, from a short step run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "step.sp").write_text(delay_deck(includes, channel))
    (folder / "step.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "step.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "step.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RecordError(f"channel step run failed, see {folder / 'step.log'}")
    return step_delay(folder / "step.txt")


# -----------------------------------------------------------------------------
# Record length
# -----------------------------------------------------------------------------

def record_slots(symbols, delay, ui, allowance):
    """Slots after the first symbol that hold every compared symbol at its latency."""
    if delay < 0 or not math.isfinite(delay):
        raise RecordError(f"delay {delay} s is not a delay")
    return symbols + DECODER_SLOTS + math.ceil(delay / ui) + allowance
