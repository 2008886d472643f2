#!/usr/bin/env python3
# =============================================================================
# plot_eye.py  far-end eye diagram at the decoder's phase
# =============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decoder  # noqa: E402
import pam4  # noqa: E402


def plot_eye(times, volts, result, path, ui=decoder.UI, start=0.0, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = decoder.POINTS_PER_UI
    grid = decoder.resample(*decoder.check_record(times, volts), ui, start).reshape(-1)
    phase = int(round(result["phase_ui"] * points))
    first = result["settle_symbols"] + result["latency_ui"]
    offsets = np.arange(-points, points + 1)
    axis = offsets / points

    figure, plot = plt.subplots(figsize=(8, 5), dpi=100)
    for slot in range(first, first + result["symbols_compared"]):
        centre = slot * points + phase
        if centre - points < 0 or centre + points >= grid.size:
            raise decoder.DecoderError("record has no full UI either side of a compared symbol")
        plot.plot(axis, grid[centre + offsets] * 1e3, color="tab:blue", linewidth=0.6, alpha=0.35)

    # Slicer thresholds and sampling instant
    for i in range(3):
        plot.axhline(result[f"threshold_mv_{i}"], color="tab:red", linewidth=0.8, linestyle="--")
    plot.axvline(0.0, color="black", linewidth=0.8)

    heights = ", ".join(f"{result[f'eye_height_mv_{i}']:.1f}" for i in range(3))
    widths = ", ".join(f"{result[f'eye_width_ui_{i}']:.3f}" for i in range(3))
    plot.set_title(title or f"eye heights {heights} mV, widths {widths} UI", fontsize=10)
    plot.set_xlabel("time from sampling instant (UI)")
    plot.set_ylabel("far-end differential (mV)")
    plot.set_xlim(-1.0, 1.0)
    plot.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # a small palette keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def plot_file(record, png, result, ui=decoder.UI, start=0.0, title=None):
    times, volts = decoder.read_record(os.fspath(record))
    plot_eye(times, volts, result, os.fspath(png), ui, start, title)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the far-end eye of a record")
    parser.add_argument("record", help="two-column wrdata file, time and differential volts")
    parser.add_argument("png")
    parser.add_argument("--sent", type=int, default=140, help="PRBS7 symbols sent from the seed")
    parser.add_argument("--ui", type=float, default=decoder.UI)
    parser.add_argument("--settle", type=int, default=decoder.SETTLE)
    parser.add_argument("--start", type=float, default=0.0, help="time of slot 0 (s)")
    parser.add_argument("--title")
    args = parser.parse_args(argv)

    try:
        times, volts = decoder.read_record(args.record)
        result = decoder.decode(times, volts, pam4.symbols(args.sent), args.ui, args.settle,
                                start=args.start)
        plot_eye(times, volts, result, args.png, args.ui, args.start, args.title)
    except decoder.DecoderError as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
