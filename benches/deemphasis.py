#!/usr/bin/env python3
# =============================================================================
# deemphasis.py  de-emphasis against post and post2 slices, transistors
# =============================================================================

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_deck    # noqa: E402
import npn_stress    # noqa: E402
import spice_start   # noqa: E402
import waveform      # noqa: E402

UI         = model_deck.UI
SLICES     = 16
POSTS      = range(0, 7)
POST2S     = range(0, 4)
# Device stress is read at both ends of the post range, which hold the pad's
# widest and narrowest settled levels, and at the widest post2 setting, the
# only runs with current in the post2 minus pairs
STRESSED   = ("p0", "p6", "q3")
# Three ngspice sessions at once, one stressed run last in each, where it
# carries the stress save list
SESSIONS   = (("p1", "p2", "q1", "p0"), ("p3", "p4", "p6"), ("p5", "q2", "q3"))
LEAD       = 2
RUN        = 2
MAX_STEP   = 2e-12

# The pattern starts at the clock's first edge, two ck8 periods ahead of the
# model fit's start. Nothing moves before that edge, so ck8 and the tap
# streams start 75 ps earlier than in the model fit, which shortens every run
# by as much.
START       = model_deck.PATTERN_START - 2 * model_deck.CK8_PERIOD
CLOCK_FIRST = 25e-12
SENT        = START + CLOCK_FIRST - model_deck.CK8_FIRST
# A run ends this long after the centre of the last symbol read is sent.
# The far end shows it about 100 ps later at typical. A stressed run goes on
# until 0.1 ns after the last symbol is sent, so that every tap stream's
# edges reach the final muxes in it.
REACH       = 0.14e-9
TAIL        = 0.1e-9
# A far-end edge may sit this far off the grid that the other edges set
EDGE_SLACK = 0.25

# Symbols 0 and 3 switch the MSB and the LSB together
LOW        = (0, 0)
HIGH       = (1, 0)


# A singular matrix met while gmin or source stepping finds the operating
# point is taken back when the stepping completes. Anywhere else it fails.
HARD_FAILURE = re.compile(r"\berror\b|aborted|timestep too small|out of memory", re.I)
SINGULAR     = re.compile(r"singular matrix", re.I)
STEPPED      = re.compile(r"(gmin|source) stepping completed", re.I)
RUN_MARK     = "deemphasis_run"


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Pattern
# -----------------------------------------------------------------------------

def pattern(lead=LEAD, run=RUN):
    """A rising and a falling edge between runs of symbol 0 and symbol 3.

    The leading low run is the operating point itself, so it is settled
    however short it is.
    """
    return [LOW] * lead + [HIGH] * run + [LOW] * run


def runs():
    """(name, signed tap counts) of each transient, in the order printed.

    q = 0 is the deck of p = 0, so it has no run of its own.
    """
    posts = [(f"p{post}", (0, SLICES - post, -post, 0)) for post in POSTS]
    post2s = [(f"q{post2}", (0, SLICES - post2, 0, -post2)) for post2 in POST2S if post2]
    return posts + post2s


def run_name(tap, count):
    """Run that holds count minus slices on post or post2, the rest on main."""
    if tap == "post2" and count == 0:
        return "p0"
    return f"{'p' if tap == 'post' else 'q'}{count}"


def runs_of(highs):
    """(first, last, high) of each run of equal levels."""
    highs = [bool(level) for level in highs]
    runs, first = [], 0
    for n in range(1, len(highs) + 1):
        if n == len(highs) or highs[n] != highs[first]:
            runs.append((first, n - 1, highs[first]))
            first = n
    return runs


def last_read(highs):
    """Index of the last symbol that the figure reads, the last edge's."""
    return runs_of(highs)[-1][0]


def formula_db(post):
    return 20 * math.log10(SLICES / (SLICES - 2 * post))


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def edge_grid(times, volts, highs, ui=UI):
    """Time at which symbol 0 would start, fitted to every far-end edge.

    The record must cross the midpoint of its extremes once at every change
    of level, in the sent direction, and nowhere else.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    runs = runs_of(highs)
    if len(runs) < 3:
        raise BenchError("the pattern needs a rising and a falling edge")
    middle = 0.5 * (volts.max() + volts.min())
    try:
        rising = waveform.crossings(times, volts, middle, 1)
        falling = waveform.crossings(times, volts, middle, -1)
    except waveform.WaveformError as error:
        raise BenchError(f"far-end record: {error}") from None
    found = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    sent = [(first, high) for first, _, high in runs[1:]]
    if [high for _, high in found] != [high for _, high in sent]:
        raise BenchError(f"far-end record has {len(found)} edges for the {len(sent)} sent, "
                         "or they run the wrong way")
    offsets = np.array([t - first * ui for (t, _), (first, _) in zip(found, sent)])
    start = float(np.mean(offsets))
    if np.max(np.abs(offsets - start)) > EDGE_SLACK * ui:
        raise BenchError("far-end edges do not lie on one symbol grid")
    return start


def refine_grid(times, volts, highs, start, ui=UI):
    """Start of symbol 0 from the crossing of each edge's own midpoint.

    With de-emphasis an edge runs from a settled level to a first-UI level of
    another size, so the midpoint of the record's extremes is crossed early.
    Each edge is taken again where it crosses halfway between the symbol
    before it and the symbol after it, sampled on the first grid.
    """
    centres = start + (np.arange(len(highs)) + 0.5) * ui
    sampled = np.interp(centres, times, volts)
    offsets = []
    for first, _, high in runs_of(highs)[1:]:
        level = 0.5 * (sampled[first - 1] + sampled[first])
        window = (times >= start + (first - 0.5) * ui) & (times <= start + (first + 0.5) * ui)
        try:
            found = waveform.crossings(times[window], volts[window], level, 1 if high else -1)
        except waveform.WaveformError as error:
            raise BenchError(f"far-end record: {error}") from None
        if len(found) != 1:
            raise BenchError(f"the edge into symbol {first} crosses its midpoint {len(found)} times")
        offsets.append(found[0] - first * ui)
    return float(np.mean(offsets))


def deemphasis(times, volts, highs, ui=UI):
    """De-emphasis in dB, from the first UI after an edge and the settled level.

    Every symbol is sampled half a UI after the start that refine_grid fits.
    The first-UI swing is the mean of the first symbol of each high run after
    an edge less that of each low run after an edge. The settled swing is
    twice the last symbol of the leading low run, which is the operating
    point, since the differential far end is symmetric. The figure is 20 log10
    of the first-UI swing over the settled swing.
    The record must reach the first symbol of the last run, and the symbols
    after it need not be recorded.
    """
    times = np.asarray(times, float)
    volts = np.asarray(volts, float)
    runs = runs_of(highs)
    if any(last - first < 1 for first, last, _ in runs[1:]):
        raise BenchError("a run after an edge is shorter than two symbols")
    if runs[0][2]:
        raise BenchError("the pattern must lead with a low run")
    read = last_read(highs) + 1
    start = edge_grid(times, volts, highs, ui)
    if start + 0.5 * ui < times[0] or start + (read - 0.5) * ui > times[-1]:
        raise BenchError("the record does not reach every symbol centre read")
    start = refine_grid(times, volts, highs[:read], start, ui)
    centres = start + (np.arange(read) + 0.5) * ui
    if centres[0] < times[0] or centres[-1] > times[-1]:
        raise BenchError("the record does not reach every symbol centre read")
    sampled = np.interp(centres, times, volts)

    first = {True: [], False: []}
    for begin, _, high in runs[1:]:
        first[high].append(sampled[begin])
    first_swing = np.mean(first[True]) - np.mean(first[False])
    settled_swing = -2 * sampled[runs[0][1]]
    if first_swing <= 0 or settled_swing <= 0:
        raise BenchError(f"swings of {first_swing * 1e3:.1f} mV and {settled_swing * 1e3:.1f} mV "
                         "have no de-emphasis in dB")
    return {"db": 20 * math.log10(first_swing / settled_swing),
            "first_mv": first_swing * 1e3,
            "settled_mv": settled_swing * 1e3,
            "start": start}


def monotonic(values):
    """1 when every value exceeds the one before it, else 0."""
    return int(all(later > earlier for earlier, later in zip(values, values[1:])))


def worst_stress(summaries):
    """Worst of several npn_stress summaries, each figure with its device."""
    if not summaries:
        raise BenchError("no device stress to compare")
    names = set(summaries[0])
    if any(set(summary) != names for summary in summaries):
        raise BenchError("device stress runs give different figures")
    worst = {}
    for name in summaries[0]:
        values = [summary[name] for summary in summaries]
        if "_min" in name:
            worst[name] = min(values, key=lambda item: item[0])
        else:
            worst[name] = max(values, key=lambda item: item[0])
    return worst


def read_far(path, stop):
    try:
        data = waveform.read_wrdata(str(path), ["far"], stop)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None
    return data["time"], data["far"]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def log_failures(text):
    """Lines of an ngspice log that void its run."""
    failures, singular = [], []
    for line in text.splitlines():
        if HARD_FAILURE.search(line):
            failures.append(line.strip())
        elif SINGULAR.search(line):
            singular.append(line.strip())
        elif STEPPED.search(line):
            singular = []
    return failures + singular


def stop_time(highs, stressed=False):
    if stressed:
        return SENT + len(highs) * UI + TAIL
    return SENT + (last_read(highs) + 0.5) * UI + REACH


def register_alters(vcc, counts):
    """alter lines that set every tap enable for signed counts."""
    lines = []
    for s, chosen in enumerate(model_deck.enabled_bits(counts)):
        lines += [f"alter ven{s}_{k} dc = {vcc if k == chosen else 0}" for k in range(model_deck.ENABLES)]
    return lines


def control(vcc, saves, stress, stop, names=None, stress_stop=None):
    """One transient a run, each from its own operating point.

    The runs of one session share it, and the runs whose stress is read go
    last, as their save list slows the others. They run until stress_stop.
    """
    chosen = [item for item in runs() if names is None or item[0] in names]
    order = [item for item in chosen if item[0] not in STRESSED] + \
            [item for item in chosen if item[0] in STRESSED]
    # Newton from the cold start ended in NaN in the npn13G2 thermal network
    # in every run tried at typical, so the operating point goes straight to
    # gmin stepping instead of spending its first 100 iterations on it.
    lines = [".options klu noopiter",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "save v(pad_p) v(pad_n)"]
    first_stressed = next((name for name, _ in order if name in STRESSED), None)
    for name, counts in order:
        run_stop = stress_stop if name in STRESSED and stress_stop else stop
        if name == first_stressed:
            lines += saves
        lines += [f"echo {RUN_MARK} {name}",
                  *register_alters(vcc, counts),
                  f"tran 1p {run_stop:.5e} 0 {MAX_STEP:.1e}",
                  "if length(time) < 100",
                  f"  echo deemphasis_error = transient {name} stopped early",
                  "end",
                  "let far = v(pad_p) - v(pad_n)",
                  f"wrdata far_{name}.txt far"]
        if name in STRESSED:
            lines += stress
        lines.append("destroy all")
    return lines + [".endc", ".end", ""]


def split_log(log, names=None):
    """{run name: its part of the log}, each run's part after its mark."""
    parts = {}
    for block in log.split(RUN_MARK)[1:]:
        name, _, text = block.partition("\n")
        parts[name.strip()] = text
    wanted = [name for name, _ in runs()] if names is None else list(names)
    missing = [name for name in wanted if name not in parts]
    if missing:
        raise BenchError(f"the log holds no run {missing[0]}")
    return parts


def sessions():
    """The session groups, which must hold every run once."""
    names = [name for group in SESSIONS for name in group]
    if sorted(names) != sorted(name for name, _ in runs()):
        raise BenchError("the sessions do not hold every run exactly once")
    return SESSIONS


def run_session(folder, text, vcc, saves, stress, stops, names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / f"far_{name}.txt").unlink(missing_ok=True)
    deck = folder / "deemphasis.sp"
    deck.write_text(text + "\n" + "\n".join(control(vcc, saves, stress, stops[0], names, stops[1])))
    try:
        log = spice_start.run(folder, deck.name, failure=HARD_FAILURE)
    except spice_start.SpiceError as error:
        raise BenchError(str(error)) from None
    failures = log_failures(log)
    if failures:
        raise BenchError(f"ngspice failed, {failures[0]}")
    if "deemphasis_error" in log:
        raise BenchError(f"a transient stopped early, see {deck}.log")
    return split_log(log, names)


def run_all(run_dir, header, netlist, vcc):
    """De-emphasis of every run and the device stress of the stressed ones."""
    symbols = pattern()
    first_counts = runs()[0][1]
    text, pad = model_deck.build(header, netlist, vcc, counts=first_counts, symbols=symbols,
                                 title="pamdrv13 de-emphasis, post and post2 slices", channel=False, start=START,
                                 register_sources=True, clock_first=CLOCK_FIRST)
    if pad != "pad":
        raise BenchError("the output coil is not defined, so the pads are not the far end")
    saves, stress = npn_stress.control_lines(text, netlists=(netlist,), base=run_dir,
                                             vectors=["v(pad_p)", "v(pad_n)"])
    highs = [symbol == HIGH for symbol in symbols]
    stops = (stop_time(highs), stop_time(highs, stressed=True))
    groups = {run_dir / f"session{k}": group for k, group in enumerate(sessions())}
    folders = {name: folder for folder, group in groups.items() for name in group}
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        pending = [pool.submit(run_session, folder, text, vcc, saves, stress, stops, group)
                   for folder, group in groups.items()]
        parts = {}
        for future in pending:
            parts.update(future.result())

    results, stresses = {}, []
    for name, _ in runs():
        times, volts = read_far(folders[name] / f"far_{name}.txt", stops[name in STRESSED])
        try:
            results[name] = deemphasis(times, volts, highs)
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        if name in STRESSED:
            stresses.append(npn_stress.parse(parts[name]))
    return results, stresses


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    vcc = float(env("SIGNOFF_VCC"))

    results, stresses = run_all(run_dir, header, netlist, vcc)
    measured = {}
    for tap, letter, counts in (("post", "p", POSTS), ("post2", "q", POST2S)):
        measured[tap] = []
        for count in counts:
            result = results[run_name(tap, count)]
            measured[tap].append(result["db"])
            print(f"deemphasis_{letter}{count}_db = {result['db']:.4f}")
            print(f"deemphasis_{letter}{count}_formula_db = {formula_db(count):.4f}")
            print(f"swing_{letter}{count}_first_mv = {result['first_mv']:.2f}")
            print(f"swing_{letter}{count}_settled_mv = {result['settled_mv']:.2f}")

    print(f"monotonic = {monotonic(measured['post'])}")
    print(f"max_db = {max(measured['post']):.4f}")
    print(f"post2_monotonic = {monotonic(measured['post2'])}")
    print(f"post2_max_db = {max(measured['post2']):.4f}")
    print("\n".join(npn_stress.report_lines(worst_stress(stresses))))
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, npn_stress.StressError, model_deck.DeckError) as error:
        print(f"deemphasis: {error}", file=sys.stderr)
        sys.exit(1)
