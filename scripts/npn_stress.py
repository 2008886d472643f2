#!/usr/bin/env python3
# =============================================================================
# npn_stress.py  worst npn13G2 Vbc and Vce of a transient
# =============================================================================

import argparse
import glob
import os
import re
import sys
from collections import namedtuple

DEVICE = "npn13g2"
PREFIX = "npn_stress"
GROUND = ("0", "gnd")
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
NODE_NAME = re.compile(r"^[a-z0-9_.#]+$")

Npn = namedtuple("Npn", "instance collector base emitter")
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

def find_npn(deck_text, netlists=(), base="."):
    """Every npn13G2 of a deck with ngspice names of its c, b and e nodes.

    The deck's first line is its title. Relative includes are found beside
    base or in the current folder, as ngspice run from base finds them.
    """
    netlist = Netlist()
    netlist.load_text(deck_text, "deck", base, has_title=True)
    for path in netlists:
        netlist.load_file(path)
    kit = kit_subcircuits()
    devices = []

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
                devices.append(Npn(instance, *nodes[:3]))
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
    if not devices:
        raise StressError(f"no {DEVICE} instance in the deck or its netlists")
    for device in devices:
        for node in device[1:]:
            if not NODE_NAME.match(node):
                raise StressError(f"{device.instance}: node {node} cannot be used in an ngspice expression")
    return devices


# -----------------------------------------------------------------------------
# Control lines and their output
# -----------------------------------------------------------------------------

def voltage(node):
    return "0" if node == "0" else f"v({node})"


def stress_lines(devices):
    """Lines for a .control block, to follow the transient."""
    lines = [f'echo "{PREFIX}_count {len(devices)}"']
    for i, device in enumerate(devices):
        c, b, e = (voltage(node) for node in device[1:])
        lines += [
            f"let npn_vbc_{i} = vecmax({b} - {c})",
            f"let npn_vce_min_{i} = vecmin({c} - {e})",
            f"let npn_vce_max_{i} = vecmax({c} - {e})",
            f'echo "{PREFIX} {device.instance} $&npn_vbc_{i} $&npn_vce_min_{i} $&npn_vce_max_{i}"',
        ]
    return lines


def control_lines(deck_text, netlists=(), base="."):
    return stress_lines(find_npn(deck_text, netlists, base))


def read_output(text):
    """Per-device (vbc_max, vce_min, vce_max) from the ngspice output."""
    counts = re.findall(rf"^{PREFIX}_count\s+(\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise StressError(f"expected one {PREFIX}_count line in the output, found {len(counts)}")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != PREFIX:
            continue
        if len(words) != 5:
            raise StressError(f"garbled stress line: {line.strip()}")
        if words[1] in values:
            raise StressError(f"{words[1]} is printed twice")
        try:
            values[words[1]] = tuple(float(word) for word in words[2:])
        except ValueError:
            raise StressError(f"garbled stress line: {line.strip()}") from None
    if len(values) != int(counts[0]):
        raise StressError(f"stress values for {len(values)} of {counts[0]} devices")
    return values


def worst(values):
    names = list(values)
    vbc = max(names, key=lambda name: values[name][0])
    vce_low = min(names, key=lambda name: values[name][1])
    vce_high = max(names, key=lambda name: values[name][2])
    return {
        "vbc_max_v": (values[vbc][0], vbc),
        "vce_min_v": (values[vce_low][1], vce_low),
        "vce_max_v": (values[vce_high][2], vce_high),
    }


def parse(text):
    """Worst figures of the ngspice output, without the instance names."""
    return {name: value for name, (value, _) in worst(read_output(text)).items()}


def report_lines(summary):
    lines = [f"{name} = {value:.4f}" for name, (value, _) in summary.items()]
    lines += [f"{name} at {instance}" for name, (_, instance) in summary.items()]
    return lines


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="npn13G2 Vbc and Vce stress of a deck")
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
            print("\n".join(control_lines(text, args.netlists, os.path.dirname(args.deck) or ".")))
            return 0
        if not os.path.isfile(args.log):
            raise StressError(f"{args.log}: no such ngspice output")
        with open(args.log, errors="replace") as handle:
            summary = worst(read_output(handle.read()))
    except StressError as error:
        print(f"npn_stress: {error}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(summary)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
