#!/usr/bin/env python3
# =============================================================================
# npn_stress.py  worst npn13G2 Vbc, Vce and tail margin of a run
# =============================================================================

import argparse
import glob
import math
import os
import re
import sys
from collections import namedtuple

DEVICE = "npn13g2"
TAIL_DEVICE = "sg13_hv_nmos"
PREFIX = "npn_stress"
TAIL_PREFIX = "tail_stress"
SIGNAL_CURRENT = 5e-6           # ten times a disabled predriver pair's keeper
SWITCHED_CURRENT = 50e-6        # a tail under a switch that passes less is switched off
CARRYING = 0.5                  # share of mean current at which a tail counts
CONDUCTING = 0.5                # share of peak collector current at which Vce counts
SETTLED = 0.1                   # switch and tail currents agree within this share
SETTLED_SLEW = 0.5e9            # V/s, drain slew under which a switched tail counts
UNCOUNTED = 10.0                # volts added where a tail does not count
GROUND = ("0", "gnd")
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
NODE_NAME = re.compile(r"^[a-z0-9_.#]+$")

Npn = namedtuple("Npn", "instance collector base emitter")
Mos = namedtuple("Mos", "instance drain gate source fingers bulk", defaults=(1, "0"))
Tail = namedtuple("Tail", "instance drain source switches fingers switch_fingers", defaults=(1, ()))
Subcircuit = namedtuple("Subcircuit", "ports cards")


class StressError(Exception):
    pass


# -----------------------------------------------------------------------------
# Netlist reading
# -----------------------------------------------------------------------------

def strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    for mark in (";", "//"):
        line = line.split(mark, 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


def tokenize(text):
    """Split on blanks outside braces, parentheses and quotes, joining k = v."""
    tokens, word, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            word += char
            quote = None if char == quote else quote
            continue
        if char in "\"'":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth -= 1
        if char.isspace() and depth == 0:
            if word:
                tokens.append(word)
            word = ""
        else:
            word += char
    if word:
        tokens.append(word)

    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def read_cards(text, source, has_title):
    """Logical lines of netlist text with continuations joined."""
    cards = []
    lines = text.splitlines()
    if has_title:
        lines = lines[1:]
    for line in lines:
        card = strip_comment(line)
        if not card.strip():
            continue
        if card.startswith("+"):
            if not cards:
                raise StressError(f"{source}: continuation line before any card")
            cards[-1] += " " + card[1:]
        else:
            cards.append(card)
    return cards


def include_path(base, argument):
    """Include path as ngspice finds it, beside the including file or in the run folder."""
    argument = argument.strip("\"'")
    beside = os.path.join(base, argument)
    if os.path.isabs(argument) or not os.path.isfile(beside):
        return argument
    return beside


class Netlist:
    def __init__(self):
        self.subcircuits = {}
        self.top = []
        self.globals = set()
        self.read_files = set()

    def load_file(self, path):
        path = os.path.abspath(os.fspath(path))
        if path in self.read_files:
            return
        if not os.path.isfile(path):
            raise StressError(f"{path}: no such netlist")
        self.read_files.add(path)
        with open(path) as handle:
            self.load_text(handle.read(), path, os.path.dirname(path), has_title=False)

    def load_text(self, text, source, base, has_title):
        current = previous = None
        in_control = False
        for card in read_cards(text, source, has_title):
            words = tokenize(card)
            keyword = words[0].lower()
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword in (".include", ".inc"):
                self.load_file(include_path(base, " ".join(words[1:])))
            elif keyword == ".lib":
                if len(words) < 2 or KIT_MODELS not in words[1]:
                    raise StressError(f"{source}: .lib outside the kit models is not read: {card}")
            elif keyword == ".global":
                self.globals.update(word.lower() for word in words[1:])
            elif keyword == ".subckt":
                if current is not None:
                    raise StressError(f"{source}: nested .subckt {words[1]}")
                ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
                current = words[1].lower()
                previous = self.subcircuits.get(current)
                self.subcircuits[current] = Subcircuit(ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise StressError(f"{source}: .ends without .subckt")
                if previous is not None and previous != self.subcircuits[current]:
                    raise StressError(f"{source}: subcircuit {current} is defined twice, differently")
                current = None
            elif keyword.startswith("x"):
                words = [w.lower() for w in words]
                (self.subcircuits[current].cards if current else self.top).append(words)
        if current is not None:
            raise StressError(f"{source}: .subckt {current} has no .ends")


def instance_parts(card):
    """Nodes and subcircuit name of an X card."""
    words = [w for w in card[1:] if w != "params:"]
    names = [i for i, w in enumerate(words) if "=" not in w]
    if not names:
        raise StressError(f"cannot read instance card: {' '.join(card)}")
    return words[:names[-1]], words[names[-1]]


def kit_subcircuits():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    names = set()
    for path in glob.glob(os.path.join(root, KIT_MODELS, "*.lib")):
        with open(path, errors="replace") as handle:
            for line in handle:
                if line[:7].lower() == ".subckt":
                    names.add(line.split()[1].lower())
    if DEVICE not in names:
        raise StressError(f"no {DEVICE} subcircuit in the kit models under {root}")
    return names


# -----------------------------------------------------------------------------
# Hierarchy expansion
# -----------------------------------------------------------------------------

def find_devices(deck_text, netlists=(), base="."):
    """Every npn13G2 and sg13_hv_nmos of a deck with ngspice names of their nodes.

    The deck's first line is its title. Relative includes are found beside
    base or in the current folder, as ngspice run from base finds them.
    """
    netlist = Netlist()
    netlist.load_text(deck_text, "deck", base, has_title=True)
    for path in netlists:
        netlist.load_file(path)
    kit = kit_subcircuits()
    npns, nmos = [], []

    def resolve(node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in netlist.globals:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def walk(cards, prefix, ports, chain):
        for card in cards:
            nodes, name = instance_parts(card)
            nodes = [resolve(node, prefix, ports) for node in nodes]
            instance = prefix + card[0]
            if name == DEVICE:
                if len(nodes) < 3:
                    raise StressError(f"{instance}: {DEVICE} needs c, b and e")
                npns.append(Npn(instance, *nodes[:3]))
            elif name == TAIL_DEVICE:
                if len(nodes) != 4:
                    raise StressError(f"{instance}: {TAIL_DEVICE} needs d, g, s and b")
                nmos.append(Mos(instance, *nodes[:3], 1, nodes[3]))
            elif name in netlist.subcircuits:
                if name in chain:
                    raise StressError(f"{instance}: subcircuit {name} instantiates itself")
                inner = netlist.subcircuits[name]
                if len(nodes) != len(inner.ports):
                    raise StressError(f"{instance}: {len(nodes)} nodes for the "
                                      f"{len(inner.ports)} ports of {name}")
                walk(inner.cards, instance + ".", dict(zip(inner.ports, nodes)), chain + (name,))
            elif name not in kit:
                raise StressError(f"{instance}: subcircuit {name} is not in the netlists or the kit")

    walk(netlist.top, "", {}, ())
    if not npns:
        raise StressError(f"no {DEVICE} instance in the deck or its netlists")
    nmos = merge_fingers(npns, nmos)
    for device in npns + nmos:
        for node in device[1:4]:
            if not NODE_NAME.match(node):
                raise StressError(f"{device.instance}: node {node} cannot be used in an ngspice expression")
    return npns, nmos


def ground_nodes(nmos):
    """Ground and the nMOS bulk nodes, which are the substrate's."""
    return {"0"} | {device.bulk for device in nmos}


def merge_fingers(npns, nmos):
    """One nMOS for each set of fingers that share gate, drain and source.

    An extracted layout gives every finger as a device of its own, and the
    extractor names drain and source of each finger as it finds them, so
    alternate fingers come out reversed. Fingers on the same nodes carry the
    same voltages, so one finger drawn the right way round stands for all of
    them: drain on an npn13G2 emitter, or else off ground.
    """
    ground = ground_nodes(nmos)
    emitters = {device.emitter for device in npns} - ground

    def reversed_rank(device):
        return (device.source in emitters and device.drain not in emitters,
                device.drain in ground and device.source not in ground)

    groups = {}
    for device in nmos:
        key = (device.gate, frozenset((device.drain, device.source)))
        groups.setdefault(key, []).append(device)
    merged = []
    for fingers in groups.values():
        best = min(fingers, key=reversed_rank)
        if len(fingers) > 1 and reversed_rank(best)[0]:
            raise StressError(f"{best.instance}: source on an emitter node in each of its "
                              f"{len(fingers)} fingers, so its current would be read with the wrong sign")
        merged.append(best._replace(fingers=sum(device.fingers for device in fingers)))
    return merged


def find_npn(deck_text, netlists=(), base="."):
    return find_devices(deck_text, netlists, base)[0]


def find_tails(npns, nmos):
    """The nMOS current sources under npn13G2 emitters.

    An nMOS whose drain is an emitter node is a tail, unless its source is the
    drain of another nMOS. It is then a switch in series with a tail, and may
    sit in triode by design, so the nMOS below it is taken as the tail instead.
    """
    ground = ground_nodes(nmos)
    emitters = {device.emitter for device in npns} - ground
    by_drain, by_source = {}, {}
    for device in nmos:
        if device.drain not in ground:
            by_drain.setdefault(device.drain, []).append(device)
        by_source.setdefault(device.source, []).append(device)
    tails = {}
    for device in nmos:
        if device.drain not in emitters:
            continue
        below = [lower for lower in by_drain.get(device.source, []) if lower is not device]
        for tail in below or [device]:
            uppers = by_source.get(tail.drain, []) if below else []
            tails[tail.instance] = Tail(tail.instance, tail.drain, tail.source,
                                        tuple(upper.instance for upper in uppers), tail.fingers,
                                        tuple(upper.fingers for upper in uppers))
    return list(tails.values())


# -----------------------------------------------------------------------------
# Control lines and their output
# -----------------------------------------------------------------------------

def voltage(node):
    return "0" if node == "0" else f"v({node})"


def npn_name(device):
    return f"@q.{device.instance}.q{DEVICE}"


def mos_name(instance):
    return f"@n.{instance}.n{TAIL_DEVICE}"


def save_lines(npns, tails, vectors=()):
    """save commands, to precede the analysis; nothing else is kept."""
    names = list(dict.fromkeys(list(vectors)
                               + [voltage(node) for device in npns for node in device[1:] if node != "0"]
                               + [voltage(node) for device in tails for node in (device.drain, device.source)
                                  if node != "0"]
                               + [f"{npn_name(device)}[ic]" for device in npns]
                               + [f"{mos_name(device.instance)}[{item}]" for device in tails for item in ("vsat", "ids")]
                               + [f"{mos_name(switch)}[ids]" for device in tails for switch in device.switches]))
    return [f"save {' '.join(names[k:k + 16])}" for k in range(0, len(names), 16)]


def stress_lines(npns, tails=()):
    """Lines for a .control block, to follow the transient.

    ngspice binds lt and gt tighter than *, so their operands are bracketed.
    The smallest Vce counts only while the device conducts at least CONDUCTING
    of its peak collector current, since a pair switched off by its clock pair
    sits on its keep-alive with a low Vce and carries no signal. A device that
    saturates while it conducts keeps its current and is still counted, and
    Vbc, Vce at its largest and Vce over the whole run are taken at every point.
    A tail's margin counts only while it carries at least half its mean current.
    A tail under a switch counts only while the switch passes its current
    within a tenth and its drain moves slower than SETTLED_SLEW. Its drain
    rises through triode each time the switch gate ramps up, and those
    instants say nothing about its compliance, while a tail held in triode
    with the switch fully on has a settled drain and still counts.

    Each device reuses the same vector names, cleared first. ngspice slows
    with every new vector name in a plot (five times over 500 devices), and
    the clearing keeps a failed let from echoing the last device's figure.
    """
    lines = [f'echo "{PREFIX}_count {len(npns)} {len(tails)}"']
    for device in npns:
        c, b, e = (voltage(node) for node in device[1:])
        lines += [
            "unlet npn_vbc npn_ic_wave npn_off npn_vce_min npn_vce_max npn_ic npn_vce_run",
            f"let npn_vbc = vecmax({b} - {c})",
            f"let npn_ic_wave = {npn_name(device)}[ic]",
            f"let npn_off = npn_ic_wave lt ({CONDUCTING} * vecmax(npn_ic_wave))",
            f"let npn_vce_min = vecmin(({c} - {e}) + {UNCOUNTED} * (npn_off gt 0))",
            f"let npn_vce_max = vecmax({c} - {e})",
            "let npn_ic = mean(npn_ic_wave)",
            f"let npn_vce_run = vecmin({c} - {e})",
            f'echo "{PREFIX} {device.instance} $&npn_vbc $&npn_vce_min $&npn_vce_max '
            '$&npn_ic $&npn_vce_run"',
        ]
    for device in tails:
        name = mos_name(device.instance)
        lines += ["unlet tail_ids tail_out tail_margin tail_mean",
                  f"let tail_ids = {name}[ids]",
                  f"let tail_out = tail_ids lt ({CARRYING} * mean(tail_ids))"]
        if device.switches:
            counts = device.switch_fingers or (1,) * len(device.switches)
            through = " + ".join(f"{count} * {mos_name(switch)}[ids]" if count > 1 else f"{mos_name(switch)}[ids]"
                                 for switch, count in zip(device.switches, counts))
            tail = f"{device.fingers} * tail_ids" if device.fingers > 1 else "tail_ids"
            lines += [
                f"let tail_out = tail_out + (abs({through} - {tail}) gt ({SETTLED} * {tail}))",
                f"let tail_out = tail_out + (abs(deriv({voltage(device.drain)})) gt {SETTLED_SLEW:g})",
            ]
        lines += [
            f"let tail_margin = vecmin({name}[vsat] + {UNCOUNTED} * (tail_out gt 0))",
            "let tail_mean = mean(tail_ids)",
            f'echo "{TAIL_PREFIX} {device.instance} $&tail_margin $&tail_mean {int(bool(device.switches))}"',
        ]
    return lines


def control_lines(deck_text, netlists=(), base=".", vectors=()):
    """save lines for before the analysis and stress lines for after it."""
    npns, nmos = find_devices(deck_text, netlists, base)
    tails = find_tails(npns, nmos)
    return save_lines(npns, tails, vectors), stress_lines(npns, tails)


def read_output(text):
    """Per-device figures from the ngspice output.

    Returns {npn: (vbc_max, vce_min while conducting, vce_max, ic_mean,
    vce_min over the run)} and
    {tail: (margin, ids_mean, 1 under a switch else 0)}.
    """
    counts = re.findall(rf"^{PREFIX}_count\s+(\d+)\s+(\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise StressError(f"expected one {PREFIX}_count line in the output, found {len(counts)}")
    tables = {PREFIX: {}, TAIL_PREFIX: {}}
    widths = {PREFIX: 7, TAIL_PREFIX: 5}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in tables:
            continue
        values = tables[words[0]]
        if len(words) != widths[words[0]]:
            raise StressError(f"garbled stress line: {line.strip()}")
        if words[1] in values:
            raise StressError(f"{words[1]} is printed twice")
        try:
            values[words[1]] = tuple(float(word) for word in words[2:])
        except ValueError:
            raise StressError(f"garbled stress line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values[words[1]]):
            raise StressError(f"stress line not finite: {line.strip()}")
    npns, tails = tables[PREFIX], tables[TAIL_PREFIX]
    if len(npns) != int(counts[0][0]):
        raise StressError(f"stress values for {len(npns)} of {counts[0][0]} devices")
    if len(tails) != int(counts[0][1]):
        raise StressError(f"tail margins for {len(tails)} of {counts[0][1]} tails")
    return npns, tails


def worst(npns, tails=None):
    """Worst figures with the device that sets each.

    Signal-carrying devices are those whose mean current over the run reaches
    SIGNAL_CURRENT, and their smallest Vce is taken while each conducts. The
    npn extremes over every device and the whole run are given as well. Tails
    are also given apart, straight under an emitter and under a switch.
    """
    if not npns:
        raise StressError("no npn13G2 values")
    carrying = {name: values for name, values in npns.items() if abs(values[3]) >= SIGNAL_CURRENT}
    if not carrying:
        raise StressError(f"no npn13G2 carries {SIGNAL_CURRENT * 1e6:g} uA on average")
    never = sorted(name for name, values in carrying.items() if values[1] >= UNCOUNTED / 2)
    if never:
        raise StressError(f"{never[0]} has no time point at which it conducts")
    summary = {}
    for suffix, group, low in (("", carrying, 1), ("_all", npns, 4)):
        names = sorted(group)
        vbc = max(names, key=lambda name: group[name][0])
        vce_low = min(names, key=lambda name: group[name][low])
        vce_high = max(names, key=lambda name: group[name][2])
        summary[f"vbc_max{suffix}_v"] = (group[vbc][0], vbc)
        summary[f"vce_min{suffix}_v"] = (group[vce_low][low], vce_low)
        summary[f"vce_max{suffix}_v"] = (group[vce_high][2], vce_high)
    run_low = min(sorted(carrying), key=lambda name: carrying[name][4])
    summary["vce_min_run_v"] = (carrying[run_low][4], run_low)
    if tails:
        # A tail under an off switch still carries the switch's leakage, a few uA
        working = {name: values for name, values in tails.items()
                   if values[1] >= (SWITCHED_CURRENT if values[2] else SIGNAL_CURRENT)}
        if not working:
            raise StressError(f"no tail carries {SIGNAL_CURRENT * 1e6:g} uA on average")
        never = [name for name, values in working.items() if values[0] >= UNCOUNTED / 2]
        if never:
            raise StressError(f"tail {never[0]} never carried its settled current")
        for suffix, switched in (("", (0, 1)), ("_direct", (0,)), ("_switched", (1,))):
            group = sorted(name for name, values in working.items() if values[2] in switched)
            if group:
                name = min(group, key=lambda name: working[name][0])
                summary[f"tail_margin{suffix}_min_v"] = (working[name][0], name)
    summary["npn_signal_count"] = (len(carrying), None)
    return summary


def parse(text):
    """Worst figures of the ngspice output with their devices."""
    return worst(*read_output(text))


def device_label(figure):
    return re.sub(r"_v$", "", figure) + "_device"


def report_lines(summary):
    """'name = number' figures, then 'name_device: instance' lines that are no figure."""
    lines = [f"{name} = {value:.4f}" if device else f"{name} = {value:d}"
             for name, (value, device) in summary.items()]
    lines += [f"{device_label(name)}: {device}" for name, (_, device) in summary.items() if device]
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="npn13G2 Vbc, Vce and tail margin of a deck")
    commands = parser.add_subparsers(dest="command", required=True)
    control = commands.add_parser("control", help="print the .control lines for a deck")
    control.add_argument("deck")
    control.add_argument("netlists", nargs="*", help="netlist files the deck does not include")
    report = commands.add_parser("report", help="print the worst figures of an ngspice output")
    report.add_argument("log")
    args = parser.parse_args(argv)

    try:
        if args.command == "control":
            if not os.path.isfile(args.deck):
                raise StressError(f"{args.deck}: no such deck")
            with open(args.deck) as handle:
                text = handle.read()
            before, after = control_lines(text, args.netlists, os.path.dirname(args.deck) or ".")
            print("\n".join(before + ["* after the analysis"] + after))
            return 0
        if not os.path.isfile(args.log):
            raise StressError(f"{args.log}: no such ngspice output")
        with open(args.log, errors="replace") as handle:
            summary = parse(handle.read())
    except StressError as error:
        print(f"npn_stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(summary)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
