#!/usr/bin/env python3
# =============================================================================
# spice_start.py  ngspice runs and the two-step operating point
# =============================================================================

import os
import re
import subprocess

SELF_HEATING_OFF = "selft=0"
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|run out of memory", re.I)
NODE_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.I)
INCLUDE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(\S+)(.*)$", re.I)
NODESETS_A_LINE = 8
ROOM_TEMPERATURE = 25


class SpiceError(Exception):
    pass


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(folder, deck_name, failure=FAILURE):
    """Run one deck in batch mode, keep its log beside it and return the log."""
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck_name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line.strip() for line in log.splitlines() if failure.search(line)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"ngspice on {deck_name} failed (exit {result.returncode}): {' | '.join(bad[:4])}")
    return log


# -----------------------------------------------------------------------------
# Self-heating off
# -----------------------------------------------------------------------------

def split_comment(line):
    for mark in (";", "$ "):
        if mark in line:
            body, rest = line.split(mark, 1)
            return body, mark + rest
    return line, ""


def without_self_heating(text):
    """Netlist text with selft=0 on every npn13G2 instance, and the count changed."""
    lines = text.splitlines()
    cards = []
    for k, line in enumerate(lines):
        if line.lstrip().startswith("+") and cards:
            cards[-1].append(k)
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append([k])
    count = 0
    for card in cards:
        bodies = [split_comment(lines[k])[0] for k in card]
        words = " ".join(bodies).lower().split()
        if not words or not words[0].startswith("x") or "npn13g2" not in words:
            continue
        if any(word.startswith("selft") for word in words):
            raise SpiceError(f"npn13G2 instance {words[0]} sets selft itself")
        last = card[-1]
        body, comment = split_comment(lines[last])
        lines[last] = f"{body.rstrip()} {SELF_HEATING_OFF}" + (f"  {comment}" if comment else "")
        count += 1
    return "\n".join(lines) + "\n", count


def cool_deck(deck_text, folder, stem):
    """The deck with each included netlist that holds npn13G2 instances replaced by a
    copy in folder with self-heating off, and the number of instances changed."""
    lines = []
    total = 0
    for number, line in enumerate(deck_text.splitlines()):
        match = INCLUDE.match(line)
        if match and number > 0:
            path = match.group(2).strip("\"'")
            if not os.path.isabs(path):
                path = os.path.join(folder, path)
            if not os.path.isfile(path):
                raise SpiceError(f"included netlist {path} does not exist")
            with open(path) as handle:
                text, count = without_self_heating(handle.read())
            if count:
                copy = os.path.join(folder, f"{stem}_{len(lines)}_{os.path.basename(path)}")
                with open(copy, "w") as handle:
                    handle.write(text)
                line = match.group(1) + copy + match.group(3)
                total += count
        lines.append(line)
    if total == 0:
        raise SpiceError("no npn13G2 instance found in the deck's netlists")
    return "\n".join(lines) + "\n", total


# -----------------------------------------------------------------------------
# Operating point start
# -----------------------------------------------------------------------------

def read_nodes(path):
    """{node: volts} from a wrnodev file."""
    if not os.path.isfile(path):
        raise SpiceError(f"{path} was not written")
    nodes = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("*") or not line.strip():
                continue
            match = NODE_LINE.match(line)
            if not match:
                raise SpiceError(f"{path}: garbled line {line.strip()!r}")
            try:
                volts = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{path}: garbled value in {line.strip()!r}") from None
            if volts != volts or abs(volts) > 100:
                raise SpiceError(f"{path}: {match.group(1)} at {volts} V")
            nodes[match.group(1).lower()] = volts
    if not nodes:
        raise SpiceError(f"{path} holds no node")
    return nodes


def nodeset_lines(nodes):
    items = [f"v({node})={volts:.6g}" for node, volts in nodes.items()]
    return [".nodeset " + " ".join(items[k:k + NODESETS_A_LINE])
            for k in range(0, len(items), NODESETS_A_LINE)]


def start_point(folder, stem, body, options=()):
    """.nodeset lines for every node, from an operating point with self-heating off.

    body is the deck without control block or .end. The npn13G2 thermal
    network can stall the operating point of a large deck at 75 C and above,
    while the same deck converges without it. Its solution, thermal nodes
    included, is the start of the real operating point with self-heating on.
    """
    text, _ = cool_deck(body, folder, stem)

    def cool_point(name, extra):
        deck = f"{name}.sp"
        nodes = f"{name}.nodes"
        with open(os.path.join(folder, deck), "w") as handle:
            handle.write(text + "".join(f"{line}\n" for line in list(options) + list(extra))
                         + f".control\nop\nwrnodev {nodes}\n.endc\n.end\n")
        run(folder, deck)
        return read_nodes(os.path.join(folder, nodes))

    # With ff devices at 125 C the point without self-heating can fail too
    # (branch, level shifter and latch together). The solution at 25 C, given
    # as .nodeset, leads it to the corner's temperature.
    try:
        nodes = cool_point(stem, [])
    except SpiceError as first:
        try:
            room = cool_point(f"{stem}_room", [f".temp {ROOM_TEMPERATURE}"])
            nodes = cool_point(f"{stem}_warm", nodeset_lines(room))
        except SpiceError as second:
            raise SpiceError(f"{first}; from the {ROOM_TEMPERATURE} C solution too: {second}") from None
    return nodeset_lines(nodes)
