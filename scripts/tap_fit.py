#!/usr/bin/env python3
# =============================================================================
# tap_fit.py  pulse response, zero-forcing FFE and tap map
# =============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import BenchError, read_complex, read_wrdata, run_ngspice  # noqa: E402

# -----------------------------------------------------------------------------
# Driver, pads and record
# -----------------------------------------------------------------------------

UI             = 62.5e-12
SLICES         = 16
I_TOTAL        = 21e-3
R_FAR          = 50.0
C_PAD          = 150e-15
C_FAR          = 150e-15
TX_POLE        = 12e-12
COIL           = ROOT / "cells" / "out_coil.sp"

# driver node a side, typical and the fast and slow ends, from return_loss
R_BACK         = 40.0
C_DRIVER       = 222e-15
R_BACK_RANGE   = (27.0, 60.0)
C_DRIVER_RANGE = (207e-15, 256e-15)

STEPS_PER_UI = 64
RECORD_UI    = 128
PULSE_START  = 4 * UI
PULSE_EDGE   = 1e-12

# A floating source of half the total current moves the pads as far as all
# 21 mA steered to one side, so this is the full-level drive.
DRIVE = I_TOTAL / 2

TAPS = ("pre", "main", "post", "post2")
ADVANCE = {"pre": 1, "main": 0, "post": -1, "post2": -2}

# Tap choice weighs height and width against the eye rows of the specification.
HEIGHT_FLOOR = 30e-3
WIDTH_FLOOR  = 0.30

# Largest difference of the ac + IFFT pulse from the transient, over the peak.
AGREEMENT = 0.01

SPICEINIT = "set num_threads=1\n"


# -----------------------------------------------------------------------------
# Pulse response
# -----------------------------------------------------------------------------

def record_grid():
    n = STEPS_PER_UI * RECORD_UI
    dt = UI / STEPS_PER_UI
    return n, dt


def driver_deck(channel, r_back, analysis, c_driver=C_DRIVER):
    """Linear driver, coils and pads around the channel. VCC is ac ground here."""
    lines = [
        "* driver pulse through the channel",
        f".include {Path(channel).resolve()}",
        f".include {COIL}",
        "",
        "* back-termination and driver node",
        f"Rback_p  drv_p 0 {r_back:g}",
        f"Rback_n  drv_n 0 {r_back:g}",
        f"Cdrv_p   drv_p 0 {c_driver:g}",
        f"Cdrv_n   drv_n 0 {c_driver:g}",
        "",
        "* output coils and near pads",
        "Xcoil_p  drv_p near_p 0 out_coil",
        "Xcoil_n  drv_n near_n 0 out_coil",
        f"Cpad_p   near_p 0 {C_PAD:g}",
        f"Cpad_n   near_n 0 {C_PAD:g}",
        "",
        "* channel, far pad and termination",
        "Xchannel near_p near_n far_p far_n 0 channel",
        f"Cfar_p   far_p 0 {C_FAR:g}",
        f"Cfar_n   far_n 0 {C_FAR:g}",
        f"Rfar_p   far_p 0 {R_FAR:g}",
        f"Rfar_n   far_n 0 {R_FAR:g}",
        "",
    ]
    n, dt = record_grid()
    if analysis == "ac":
        lines += [
            "* unit differential current, scaled in the script",
            "Idrive   drv_n drv_p dc 0 ac 1",
            "",
            ".control",
            f"ac lin {n // 2 + 1} 0 {1 / (2 * dt):.12g}",
        ]
        output = "transfer.txt"
    else:
        t0, edge = PULSE_START, PULSE_EDGE
        corners = [0, t0 - edge / 2, t0 + edge / 2, t0 + UI - edge / 2, t0 + UI + edge / 2]
        pwl = " ".join(f"{t:.6g} {v}" for t, v in zip(corners, (0, 0, 1, 1, 0)))
        lines += [
            "* full-level pulse through the transmitter pole",
            f"Vpulse   pulse 0 pwl({pwl})",
            "Rpole    pulse pole 1k",
            f"Cpole    pole 0 {TX_POLE / 1e3:g}",
            f"Gdrive   drv_n drv_p pole 0 {DRIVE:g}",
            "",
            ".control",
            f"tran {dt / 2:.6g} {n * dt:.6g} 0 {dt / 2:.6g}",
        ]
        output = "pulse.txt"
    lines += [
        "let far = v(far_p) - v(far_n)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} far",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), output


def simulate(channel, run_dir, r_back, analysis, c_driver=C_DRIVER):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    text, output = driver_deck(channel, r_back, analysis, c_driver)
    deck = run_dir / f"{analysis}_{r_back:g}.sp"
    deck.write_text(text)
    run_ngspice(deck, [output])
    return run_dir / output


def pulse_from_transfer(frequency, transfer):
    """Far-end pulse for a full-level 1 UI drive, by IFFT of the transfer."""
    n, dt = record_grid()
    expected = np.arange(n // 2 + 1) / (n * dt)
    if len(frequency) != len(expected) or np.max(np.abs(frequency - expected)) > 1.0:
        raise BenchError("ac sweep is not the record's frequency grid")
    shape = UI * np.sinc(frequency * UI) * np.sinc(frequency * PULSE_EDGE)
    delay = np.exp(-2j * np.pi * frequency * (PULSE_START + UI / 2))
    pole = 1 / (1 + 2j * np.pi * frequency * TX_POLE)
    h = np.fft.irfft(transfer * DRIVE * shape * delay * pole, n=n) / dt
    return np.arange(n) * dt, h


def transient_pulse(path):
    table = read_wrdata(path, 2, "time")
    n, dt = record_grid()
    if table[-1, 0] < (n - 1) * dt:
        raise BenchError("transient ended before the record")
    return np.interp(np.arange(n) * dt, table[:, 0], table[:, 1])


def pulse_response(channel, run_dir, r_back=R_BACK, c_driver=C_DRIVER):
    frequency, transfer = read_complex(simulate(channel, run_dir, r_back, "ac", c_driver), "frequency")
    t, h = pulse_from_transfer(frequency, transfer)
    dc_level = DRIVE * transfer[0].real
    return t, h, dc_level


# -----------------------------------------------------------------------------
# Cursors and zero forcing
# -----------------------------------------------------------------------------

def cursors(h, before=2, after=5, steps=STEPS_PER_UI):
    """Peak index and the samples whole UIs either side of it."""
    h = np.asarray(h, float)
    if h.ndim != 1 or not np.all(np.isfinite(h)):
        raise ValueError("pulse is not a finite 1-d record")
    peak = int(np.argmax(h))
    if h[peak] <= 0:
        raise ValueError("pulse has no positive peak")
    index = peak + steps * np.arange(-before, after + 1)
    if index[0] < 0 or index[-1] >= len(h):
        raise ValueError("cursor span leaves the record")
    return peak, h[index]


def zero_forcing(pre, main, post, pre2=0.0, post2=0.0, post3=0.0):
    """Taps (pre, main, post, post2) that null the first precursor and the
    first two postcursors, main = 1."""
    values = {-2: pre2, -1: pre, 0: main, 1: post, 2: post2, 3: post3}

    def cursor(k):
        return values.get(k, 0.0)

    # y[k] = pre h[k + 1] + main h[k] + post h[k - 1] + post2 h[k - 2]
    matrix = np.array([[cursor(k + ADVANCE[tap]) for tap in TAPS] for k in (-1, 0, 1, 2)])
    if not np.all(np.isfinite(matrix)) or np.linalg.cond(matrix) > 1e12:
        raise ValueError("cursors give a singular zero-forcing system")
    return np.linalg.solve(matrix, np.array([0.0, 1.0, 0.0, 0.0]))


def quantise(taps, slices=SLICES):
    """Signed slice counts with sum(|count|) = slices, largest remainder."""
    taps = np.asarray(taps, float)
    if taps.shape != (len(TAPS),) or not np.all(np.isfinite(taps)) or taps[1] <= 0:
        raise ValueError(f"taps must be {len(TAPS)} finite values with main > 0: {taps}")
    share = slices * np.abs(taps) / np.abs(taps).sum()
    counts = np.floor(share).astype(int)
    for k in np.argsort(-(share - counts), kind="stable")[: slices - counts.sum()]:
        counts[k] += 1
    return tuple(int(c) for c in np.sign(taps).astype(int) * counts)


def neighbours(counts, taps, slices=SLICES):
    """The setting and those one slice away on pre, post or post2, signs of the taps."""
    pre, _, post, post2 = counts
    signs = [-1 if value < 0 else 1 for value in taps]
    found = []
    for d_pre in (-1, 0, 1):
        for d_post in (-1, 0, 1):
            for d_post2 in (-1, 0, 1):
                n_pre, n_post, n_post2 = abs(pre) + d_pre, abs(post) + d_post, abs(post2) + d_post2
                n_main = slices - n_pre - n_post - n_post2
                if min(n_pre, n_post, n_post2) < 0 or n_main < 1:
                    continue
                found.append((signs[0] * n_pre, n_main, signs[2] * n_post, signs[3] * n_post2))
    return found


# -----------------------------------------------------------------------------
# Worst-case PAM4 eye
# -----------------------------------------------------------------------------

def equalise(h, counts, slices=SLICES, steps=STEPS_PER_UI):
    """Pulse of one symbol with the taps applied, on the same periodic record."""
    h = np.asarray(h, float)
    y = np.zeros_like(h)
    for tap, count in zip(TAPS, counts):
        # the pre tap carries the next symbol, so its pulse comes one UI early
        y += count / slices * np.roll(h, -ADVANCE[tap] * steps)
    return y


def worst_eye(y, steps=STEPS_PER_UI):
    """Worst-case inner PAM4 eye height, width in UI and best phase index."""
    y = np.asarray(y, float)
    if y.ndim != 1 or len(y) % steps or not np.all(np.isfinite(y)):
        raise ValueError("pulse is not a finite record of whole UIs")
    peak = int(np.argmax(y))
    offsets = np.arange(-steps // 2, steps // 2)
    heights = np.empty(len(offsets))
    for i, d in enumerate(offsets):
        samples = np.roll(y, -(peak + d))[::steps]
        # levels are +-1 and +-1/3 of full scale, every inner eye is 2/3 of main
        heights[i] = 2 / 3 * samples[0] - 2 * np.abs(samples[1:]).sum()
    best = int(np.argmax(heights))
    height = heights[best]
    if height <= 0:
        return height, 0.0, peak + offsets[best]
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    span = right - left
    if left > 0:
        span += heights[left] / (heights[left] - heights[left - 1])
    if right < len(heights) - 1:
        span += heights[right] / (heights[right] - heights[right + 1])
    return height, span / steps, peak + offsets[best]


def merit(height, width):
    return min(height / HEIGHT_FLOOR, width / WIDTH_FLOOR)


def rank(h, candidates, steps=STEPS_PER_UI):
    """Each candidate with its eye, best merit first, ties to the listed order."""
    rows = []
    for counts in candidates:
        height, width, _ = worst_eye(equalise(h, counts, steps=steps), steps)
        rows.append((counts, height, width, merit(height, width)))
    order = sorted(range(len(rows)), key=lambda i: (-rows[i][3], i))
    return [rows[i] for i in order]


# -----------------------------------------------------------------------------
# Tap map
# -----------------------------------------------------------------------------

def tap_map(counts, cursor_values):
    lines = [
        "# generated by scripts/tap_fit.py, do not edit",
        "# cursors pre2 to post5 " + " ".join(f"{c:.4f}" for c in cursor_values)
        + ", counts " + " ".join(f"{tap} {count:+d}" for tap, count in zip(TAPS, counts)),
    ]
    slice_index = 0
    for tap, count in zip(TAPS, counts):
        for _ in range(abs(count)):
            lines.append(f"{slice_index:<3}{tap:<6}{'-' if count < 0 else '+'}")
            slice_index += 1
    if slice_index != SLICES:
        raise ValueError(f"tap map covers {slice_index} slices")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def fit(channel, run_dir, output):
    run_dir = Path(run_dir)
    t, h, dc_level = pulse_response(channel, run_dir)

    # one transient pulse against the IFFT pulse
    h_transient = transient_pulse(simulate(channel, run_dir, R_BACK, "tran"))
    mismatch = np.max(np.abs(h_transient - h)) / np.max(h)
    print(f"pulse, ac + IFFT against transient: largest difference {100 * mismatch:.3f} % of peak")
    if mismatch > AGREEMENT:
        raise BenchError("ac + IFFT pulse and transient pulse disagree")

    peak, values = cursors(h)
    relative = values / dc_level
    print(f"dc level {1e3 * dc_level:.2f} mV, peak at {1e12 * t[peak]:.1f} ps")
    print("cursor      " + " ".join(f"{name:>7}" for name in
                                     ("pre2", "pre1", "main", "post1", "post2", "post3", "post4", "post5")))
    print("mV          " + " ".join(f"{1e3 * v:7.2f}" for v in values))
    print("of dc level " + " ".join(f"{v:7.4f}" for v in relative))

    taps = zero_forcing(values[1], values[2], values[3], pre2=values[0], post2=values[4], post3=values[5])
    weights = taps / np.abs(taps).sum()
    forced = quantise(taps)
    print("zero forcing " + " ".join(f"{tap} {w:+.4f}" for tap, w in zip(TAPS, weights))
          + f", quantised {forced}")

    spread = {r: pulse_response(channel, run_dir / f"back_{r:g}", r, c)[1]
              for r, c in zip(R_BACK_RANGE, C_DRIVER_RANGE)}
    heading = f"{'pre':>4} {'main':>5} {'post':>5} {'post2':>5} {'height mV':>10} {'width UI':>9} {'merit':>6}"
    heading += "".join(f"   {r:g} ohm mV, UI" for r in R_BACK_RANGE)
    print(heading)
    ranked = rank(h, neighbours(forced, taps))
    for counts, height, width, score in ranked:
        row = (f"{counts[0]:>4} {counts[1]:>5} {counts[2]:>5} {counts[3]:>5} "
               f"{1e3 * height:10.2f} {width:9.3f} {score:6.3f}")
        for r in R_BACK_RANGE:
            height_r, width_r, _ = worst_eye(equalise(spread[r], counts))
            row += f"   {1e3 * height_r:7.2f} {width_r:6.3f}"
        print(row + ("  zero forcing" if counts == forced else ""))
    chosen = ranked[0][0]
    if chosen == forced:
        print(f"chosen {chosen}, the zero-forcing setting")
    else:
        print(f"chosen {chosen}, a neighbour beats the zero-forcing setting {forced}")

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(tap_map(chosen, relative))
    print(f"wrote {output}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(ROOT / "build" / "tap_fit" / "tap_map.txt"))
    parser.add_argument("--channel", default=str(ROOT / "cells" / "channel.sp"))
    parser.add_argument("--run-dir")
    args = parser.parse_args(argv)
    try:
        if args.run_dir:
            fit(args.channel, args.run_dir, args.output)
        else:
            with tempfile.TemporaryDirectory(prefix="tap_fit_") as run_dir:
                fit(args.channel, run_dir, args.output)
    except (BenchError, ValueError) as error:
        print(f"tap_fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
