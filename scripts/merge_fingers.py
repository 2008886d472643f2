#!/usr/bin/env python3
# =============================================================================
# merge_fingers.py  parallel MOS fingers of an extraction as one device
# =============================================================================
"""Write an extracted netlist with each set of parallel gate fingers as one device.

Magic gives every finger of a multi-finger MOS as a device of its own, so the
final stage's tails come out as 100 and more instances, and ngspice evaluates
each. Fingers with the same model, length, finger width, gate, bulk and
drain-source pair are merged into one finger with m equal to their count and
their mean junction areas and perimeters. Every other card, capacitors included, is
copied as it is. Where drain or source is the bulk node, it becomes the
source, since the extractor names the two sides of each finger as it finds
them.
"""

import re
import sys
from pathlib import Path

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"cannot read the number {text}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, nodes, model, params) of a MOS card, or None for any other card."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5] not in MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"{words[0]}: cannot read {word}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{words[0]}: no {key}")
    for key in ("ng", "m"):
        if key in params and value(params[key]) != 1:
            raise MergeError(f"{words[0]}: already has {key}={params[key]}")
    return words[0], words[1:5], words[5], params


def merge(text):
    """Netlist text with parallel fingers merged, and the counts before and after."""
    groups, order, out = {}, [], []
    for line in join_lines(text):
        card = parse_mos(line)
        if card is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = card
        key = (model, gate, bulk, frozenset((drain, source)), value(params["l"]), value(params["w"]))
        if key not in groups:
            groups[key] = []
            order.append(key)
            out.append(key)
        groups[key].append(card)

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        fingers = groups[item]
        name, (drain, gate, source, bulk), model, params = fingers[0]
        # the source is the side on the bulk node wherever one side is
        if drain == bulk and source != bulk:
            drain, source = source, drain
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, nodes, _, finger in fingers:
            same = nodes[0] == drain
            for side, other in (("ad", "as"), ("pd", "ps")):
                if side not in finger or other not in finger:
                    raise MergeError(f"{name}: finger without {side} and {other}")
                totals[side] += value(finger[side if same else other])
                totals[other] += value(finger[other if same else side])
        count = len(fingers)
        mean = {key: total / count for key, total in totals.items()}
        rest = " ".join(f"{key}={text}" for key, text in params.items()
                        if key not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps"))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={params['w']} l={params['l']} "
                      f"ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} "
                      f"ps={mean['ps']:.6g} m={count} {rest}".rstrip())
    before = sum(len(fingers) for fingers in groups.values())
    return "\n".join(merged) + "\n", before, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        print(f"merge_fingers: {source} is missing", file=sys.stderr)
        return 1
    try:
        text, before, after = merge(source.read_text())
    except MergeError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_fingers: no MOS finger in {source}", file=sys.stderr)
        return 1
    header = f"* generated by scripts/merge_fingers.py from {source.name}: {before} fingers as {after} devices\n"
    target.write_text(header + text)
    print(f"merge_fingers: {before} fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
