#!/usr/bin/env python3
# =============================================================================
# tap_sweep.py  tap map sweep of the fitted model over corners
# =============================================================================

import argparse
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import decoder       # noqa: E402
import model_deck    # noqa: E402
import model_eye     # noqa: E402
import pam4          # noqa: E402

SLICES = 16
RECORD_SYMBOLS = 140
MAP_FILE = ROOT / "settings" / "tap_map.txt"
EXTRACTED = ROOT / "build" / "extracted" / "final_stage_merged.spice"
GENERATOR = "scripts/tap_sweep.py (make tap-sweep)"
CORNER_LINE = re.compile(r"^#\s*corner\s+(\w+)\s+margin\s+(\S+)\s+best\s+(\S+)\s+best_map((?:\s+[-+]?\d+){4})\s*$")
THREE_TAP_LINE = re.compile(r"^#\s*three-tap corner\s+(\w+)\s+margin\s+(\S+)\s*$")


class SweepError(Exception):
    pass


# -----------------------------------------------------------------------------
# Maps
# -----------------------------------------------------------------------------

def all_maps(slices=SLICES):
    """Every (pre, main, post, post2): signed counts off main, the rest on main."""
    maps = []
    for pre in range(slices):
        for post in range(slices - pre):
            for post2 in range(slices - pre - post):
                for pre_sign in ((1, -1) if pre else (1,)):
                    for post_sign in ((1, -1) if post else (1,)):
                        for post2_sign in ((1, -1) if post2 else (1,)):
                            maps.append((pre_sign * pre, slices - pre - post - post2,
                                         post_sign * post, post2_sign * post2))
    return maps


def three_tap(maps):
    """The maps that leave post2 empty."""
    return [counts for counts in maps if counts[3] == 0]


def map_lines(counts):
    """Register lines of a map in the format the lane bench reads."""
    lines = []
    index = 0
    for tap, count in zip(model_deck.TAPS, counts):
        for _ in range(abs(count)):
            lines.append(f"{index:<3}{tap:<6}{'-' if count < 0 else '+'}")
            index += 1
    if index != SLICES:
        raise SweepError(f"map {counts} covers {index} slices")
    return lines


# -----------------------------------------------------------------------------
# Records of every map
# -----------------------------------------------------------------------------
# Slices on one tap and sign carry the same current and a minus slice carries
# its negative, so the driver node current is linear in the signed counts. The
# compression is an odd cubic of that current and the output network and the
# channel are linear, so a model record is exactly a sum of the four counts
# and their twenty cubic products, each times a fixed waveform. The sweep runs
# a spread of maps in the model, solves for those waveforms, orders and bounds
# every map by its record so formed, and decodes each map it needs from a
# model run of that map alone.

BASIS_STRIDE  = 53
CHECK_STRIDE  = 197
CHECK_OFFSET  = 26
FEATURES      = 24
ERROR_SAFETY  = 4.0
IDENTITY_MAX  = 1e-4


def features(counts):
    """The counts over 16 and their cubic products, one row."""
    c = np.asarray(counts, float) / SLICES
    cubic = [c[a] * c[b] * c[d] for a in range(4) for b in range(a, 4) for d in range(b, 4)]
    return np.concatenate((c, cubic))


def spread(maps, stride, offset=0):
    return [maps[k] for k in range(offset, len(maps), stride)]


class DirectRecords:
    """Records that are all at hand, each map's own."""

    def __init__(self, records):
        self.records = records
        self.maps = list(records)
        self.error = 0.0
        self.runs = 0

    def estimate(self, counts):
        return self.records[counts]

    def exact(self, counts, batch=()):
        return self.records[counts]


class ModelRecords:
    """Every map's record from the model: run, or formed and then run on demand.

    run(maps) returns {counts: record} from one model run.
    """

    def __init__(self, run, maps):
        self.run_model = run
        self.maps = list(maps)
        basis = spread(self.maps, BASIS_STRIDE)
        checks = [counts for counts in spread(self.maps, CHECK_STRIDE, CHECK_OFFSET) if counts not in basis]
        matrix = np.array([features(counts) for counts in basis])
        if np.linalg.matrix_rank(matrix) < FEATURES:
            raise SweepError("the basis maps do not span the record identity")
        found = run(basis + checks)
        self.runs = len(basis) + len(checks)
        self.weights, *_ = np.linalg.lstsq(matrix, np.array([found[counts] for counts in basis]), rcond=None)
        self.error = max(float(np.max(np.abs(found[counts] - self.estimate(counts)))) for counts in checks)
        scale = max(float(np.max(np.abs(found[counts]))) for counts in checks)
        if not np.isfinite(self.error) or self.error > IDENTITY_MAX * scale:
            raise SweepError(f"model records miss their identity by {1e3 * self.error:.4f} mV")
        self.found = {}

    def estimate(self, counts):
        return features(counts) @ self.weights

    def exact(self, counts, batch=()):
        """The map's own model record, run with the batch when it is not at hand."""
        if counts not in self.found:
            wanted = [counts] + [other for other in batch if other not in self.found and other != counts]
            self.found.update(self.run_model(wanted))
            self.runs += len(wanted)
        return self.found[counts]


class SubsetRecords:
    """Some of the maps of other records."""

    def __init__(self, records, maps):
        self.source = as_records(records)
        self.maps = list(maps)
        self.error = self.source.error

    def estimate(self, counts):
        return self.source.estimate(counts)

    def exact(self, counts, batch=()):
        return self.source.exact(counts, batch)


def as_records(records):
    return records if hasattr(records, "exact") else DirectRecords(records)


def model_records(binary, work_dir, fitted, maps, every_map=False):
    """Records of the maps in the fitted model at one corner."""
    import lane_model

    def run(wanted):
        return lane_model.sweep_records(binary, work_dir, fitted, wanted)[1]

    return DirectRecords(run(maps)) if every_map else ModelRecords(run, maps)


# -----------------------------------------------------------------------------
# Eye bound and exact margins
# -----------------------------------------------------------------------------

def height_bound(volts, symbols, latency, lags=(-1, 0, 1)):
    """Upper bound of the decoder's smallest eye height on a record.

    At any phase and nearby latency the smallest height, grouped by the
    symbols sent, is at least what the decoder finds at its chosen phase.
    """
    times = np.arange(len(volts)) * model_deck.DT
    grid = decoder.resample(times, np.asarray(volts, float), decoder.UI, 0.0)
    sent = np.array([pam4.level_index(s) for s in symbols])
    compared = sent[decoder.SETTLE:decoder.SETTLE + decoder.COMPARED]
    best = -np.inf
    for lag in lags:
        slots = np.arange(decoder.SETTLE, decoder.SETTLE + decoder.COMPARED) + latency + lag
        if slots[0] < 0 or slots[-1] >= grid.shape[0]:
            continue
        samples = grid[slots, :]
        heights = [samples[compared > i].min(axis=0) - samples[compared <= i].max(axis=0) for i in range(3)]
        best = max(best, float(np.max(np.min(heights, axis=0))))
    if not np.isfinite(best):
        raise SweepError("record too short for the height bound")
    return best


def exact_margin(volts, symbols):
    """Decoder margin of one record, None when the eye does not decode."""
    times = np.arange(len(volts)) * model_deck.DT
    try:
        eye = model_eye.record_eye(times, volts, symbols)
    except decoder.DecoderError:
        return None, None
    if eye["symbol_errors"] != 0:
        return None, eye
    return model_eye.record_margin(eye), eye


def best_maps(records_by_corner, symbols, latency_by_corner, wanted=None, batch=16):
    """Largest smallest margin over the corners, found by branch and bound.

    Maps are decoded in the order of their smallest height bound, and the
    search stops once the best smallest margin beats the next bound. Maps in
    wanted are decoded at every corner whatever their bound. A bound taken
    from a formed record is widened by twice its error with a safety factor,
    and every decoded margin comes from the map's own record.
    """
    corners = list(records_by_corner)
    sources = {c: as_records(records_by_corner[c]) for c in corners}
    maps = list(sources[corners[0]].maps)
    position = {counts: k for k, counts in enumerate(maps)}
    corner_bounds = {}
    for c in corners:
        slack = 2 * ERROR_SAFETY * sources[c].error
        corner_bounds[c] = {counts: (height_bound(sources[c].estimate(counts), symbols, latency_by_corner[c])
                                     + slack) / model_eye.HEIGHT_FLOOR for counts in maps}
    bounds = {counts: min(corner_bounds[c][counts] for c in corners) for counts in maps}
    order = sorted(maps, key=lambda m: (-bounds[m], position[m]))
    margins = {}
    best = None
    best_by_corner = {c: (-np.inf, None) for c in corners}

    def margin_at(corner, counts, following):
        volts = sources[corner].exact(counts, following)
        value, _ = exact_margin(volts, symbols)
        return -np.inf if value is None else value

    def decode(counts, following=()):
        row = {}
        for corner in corners:
            row[corner] = margin_at(corner, counts, following)
            if row[corner] > best_by_corner[corner][0]:
                best_by_corner[corner] = (row[corner], counts)
        margins[counts] = row
        return min(row.values())

    for k, counts in enumerate(order):
        if best is not None and best[0] >= bounds[counts]:
            break
        worst = decode(counts, order[k + 1:k + batch])
        if best is None or worst > best[0]:
            best = (worst, counts)

    # best at each corner alone, bounded the same way
    for corner in corners:
        single = sorted(maps, key=lambda m: (-corner_bounds[corner][m], position[m]))
        for k, counts in enumerate(single):
            if best_by_corner[corner][0] >= corner_bounds[corner][counts]:
                break
            if counts not in margins:
                value = margin_at(corner, counts, single[k + 1:k + batch])
                if value > best_by_corner[corner][0]:
                    best_by_corner[corner] = (value, counts)
    for counts in wanted or ():
        if counts not in margins:
            decode(counts)
    if best is None or not np.isfinite(best[0]):
        raise SweepError("no map opens the eye at every corner")
    return best[1], margins, best_by_corner


# -----------------------------------------------------------------------------
# Map file
# -----------------------------------------------------------------------------

def map_words(counts):
    return " ".join(f"{tap} {count:+d}" for tap, count in zip(model_deck.TAPS, counts))


def write_map_file(path, chosen, margins, best_by_corner, maps_swept, three=None, final_stage=None):
    """Map file with each corner's margins, and the best three-tap map beside it.

    three is (counts, {corner: margin}) of the best map with post2 empty.
    """
    lines = [f"# generated by {GENERATOR}, do not edit",
             f"# model tap sweep over {maps_swept} maps at every corner, margin the smaller of",
             "# record eye height over 30 mV and width over 0.30 UI, the same decoder as the lane"]
    if final_stage:
        lines.append(f"# model fitted with the {final_stage} final stage")
    lines.append("# chosen map " + map_words(chosen))
    for corner, (best, best_counts) in best_by_corner.items():
        lines.append(f"# corner {corner:<8} margin {margins[chosen][corner]:.4f} best {best:.4f} "
                     "best_map " + " ".join(f"{count:+d}" for count in best_counts))
    if three is not None:
        three_counts, three_margins = three
        lines.append("# best three-tap map " + map_words(three_counts))
        for corner in best_by_corner:
            lines.append(f"# three-tap corner {corner:<8} margin {three_margins[corner]:.4f}")
    lines += map_lines(chosen)
    Path(path).write_text("\n".join(lines) + "\n")


def read_map_file(path=MAP_FILE):
    """Counts of the committed map and each corner's recorded margin and best."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    text = path.read_text()
    if not text.startswith(f"# generated by {GENERATOR}"):
        raise SweepError(f"{path} was not written by the tap sweep")
    corners = {}
    for line in text.splitlines():
        if line.startswith("# corner"):
            match = CORNER_LINE.match(line)
            if not match:
                raise SweepError(f"{path}: unparsed corner line '{line}'")
            corners[match.group(1)] = {"margin": float(match.group(2)), "best": float(match.group(3))}
        elif line.startswith("# three-tap corner") and not THREE_TAP_LINE.match(line):
            raise SweepError(f"{path}: unparsed three-tap line '{line}'")
    if not corners:
        raise SweepError(f"{path} records no corner margins")
    counts = model_deck.counts_of_map(path)
    return counts, corners


def read_three_tap(path=MAP_FILE):
    """Counts of the best three-tap map that the file keeps beside the chosen one."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# best three-tap map"):
            words = line.split()[4:]
            if len(words) != 2 * len(model_deck.TAPS) or tuple(words[0::2]) != model_deck.TAPS:
                break
            try:
                counts = tuple(int(word) for word in words[1::2])
            except ValueError:
                break
            if counts[3] != 0:
                break
            return counts
    raise SweepError(f"{path} records no best three-tap map")


def drift_pct(recorded, margin, best):
    """Largest relative change of the map's margin and the best margin, in %."""
    changes = []
    for old, new in ((recorded["margin"], margin), (recorded["best"], best)):
        if old == 0 or not np.isfinite(old) or not np.isfinite(new):
            raise SweepError("a recorded or new margin is zero or not finite")
        changes.append(abs(new - old) / abs(old))
    return 100 * max(changes)


# -----------------------------------------------------------------------------
# Four corners
# -----------------------------------------------------------------------------

def final_stage_netlist(schematic=False):
    """The model bench's cells, with the extracted final stage unless schematic."""
    import cell_netlist

    cells = cell_netlist.bench_cells("model")
    if schematic:
        return cell_netlist.netlist(cells), "schematic"
    if not EXTRACTED.is_file():
        raise SweepError(f"{EXTRACTED} is missing, run make extract or sweep with --schematic")
    others = [cell for cell in cells if cell != "final_stage"]
    text = cell_netlist.netlist(others) + f"* ---- final_stage, extracted ----\n{EXTRACTED.read_text()}"
    return text, "extracted"


def fit_corner(work, corner, netlist):
    """Block fit at one corner in its own folder under work."""
    import corner_header
    import lane_model

    corner_dir = Path(work) / corner
    corner_dir.mkdir(exist_ok=True)
    header = corner_dir / "corner.spice"
    header.write_text(corner_header.header(corner))
    lane_model.write_spiceinit(corner_dir)
    return lane_model.fit(corner_dir, header, netlist, lane_model.corner_vcc(corner))


def main(argv=None):
    import lane_model

    parser = argparse.ArgumentParser(description="sweep every tap map in the fitted model at four corners")
    parser.add_argument("--corners", nargs="+", default=["typical", "slow", "cold", "fast"])
    parser.add_argument("--work", default=str(ROOT / "build" / "tap_sweep"))
    parser.add_argument("--output", default=str(MAP_FILE))
    parser.add_argument("--schematic", action="store_true", help="fit with the final stage's schematic")
    parser.add_argument("--every-map", action="store_true", help="run every map in the model, not only those decoded")
    parser.add_argument("--jobs", type=int, default=1, help="corner fits at once, one ngspice each")
    args = parser.parse_args(argv)

    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "netlist.spice"
    text, final_stage = final_stage_netlist(args.schematic)
    netlist.write_text(text)
    symbols = pam4.symbols(RECORD_SYMBOLS)
    maps = all_maps()
    started = time.process_time()

    binary = lane_model.build(work)
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        fits = {corner: pool.submit(fit_corner, work, corner, netlist) for corner in args.corners}
        fits = {corner: future.result() for corner, future in fits.items()}

    records, latencies = {}, {}
    for corner in args.corners:
        corner_dir = work / corner
        fitted = fits[corner]
        latencies[corner] = lane_model.record_latency(binary, corner_dir, fitted)
        records[corner] = model_records(binary, corner_dir, fitted, maps, args.every_map)
        print(f"{corner}: fitted with the {final_stage} final stage, latency {latencies[corner]} UI, "
              f"identity error {1e3 * records[corner].error:.5f} mV", flush=True)

    chosen, margins, best_by_corner = best_maps(records, symbols, latencies)
    three_records = {corner: SubsetRecords(records[corner], three_tap(maps)) for corner in records}
    three, three_margins, _ = best_maps(three_records, symbols, latencies)
    write_map_file(args.output, chosen, margins, best_by_corner, len(maps),
                   three=(three, three_margins[three]), final_stage=final_stage)
    print(f"chosen map {chosen}, smallest margin {min(margins[chosen].values()):.4f}")
    print(f"best three-tap map {three}, smallest margin {min(three_margins[three].values()):.4f}")
    for corner, (best, counts) in best_by_corner.items():
        print(f"{corner}: margin {margins[chosen][corner]:.4f}, best {best:.4f} at {counts}, "
              f"three-tap {three_margins[three][corner]:.4f}")

    # the best map that does use post2, for the record
    used = {corner: SubsetRecords(records[corner], [m for m in maps if m[3] != 0]) for corner in records}
    second, second_margins, _ = best_maps(used, symbols, latencies)
    print(f"best map with post2 in use {second}, margins "
          + ", ".join(f"{corner} {value:.4f}" for corner, value in second_margins[second].items()))
    for corner, source in records.items():
        print(f"{corner}: {source.runs} of {len(maps)} maps run in the model")
    print(f"cpu_minutes = {(time.process_time() - started + children_seconds()) / 60:.3f}")
    print(f"wrote {args.output}")
    return 0


def children_seconds():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    sys.exit(main())
