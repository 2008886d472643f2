#!/usr/bin/env python3
# =============================================================================
# cell_netlist.py  netlist of a bench's cells from cells/
# =============================================================================

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lane.toml"


def bench_cells(bench, config=CONFIG):
    """Cells that the configuration gives a bench, in its own order."""
    text = Path(config).read_text()
    for entry in tomllib.loads(text).get("bench", []):
        if entry.get("name") == bench:
            cells = entry.get("cell", [])
            return [cells] if isinstance(cells, str) else list(cells)
    raise SystemExit(f"cell_netlist: no bench {bench} in {config}")


def spice_includes(config=CONFIG):
    """Model files that the configuration gives every simulation."""
    return tomllib.loads(Path(config).read_text()).get("spice", {}).get("include", [])


def netlist(cells, folder=ROOT / "cells", includes=None):
    parts = []
    for name in spice_includes() if includes is None else includes:
        parts.append(f"* ---- {name} ----\n" + (ROOT / name).read_text())
    for cell in cells:
        path = Path(folder) / f"{cell}.sp"
        if not path.is_file():
            raise SystemExit(f"cell_netlist: no schematic {path}")
        parts.append(f"* ---- {cell} ----\n" + path.read_text())
    return "\n".join(parts) + "\n"


def subcircuits(text):
    """Ports and instances (nodes, cell) of every .subckt, continuation lines joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells = {}
    current = None
    for line in lines:
        words = [word.lower() for word in line.split()]
        if words[0] == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1], {"ports": [w for w in words[2:] if "=" not in w],
                                                  "instances": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) >= 2:
                current["instances"].append((nodes[:-1], nodes[-1]))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the netlist of a bench's cells")
    parser.add_argument("bench")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    Path(args.output).write_text(netlist(bench_cells(args.bench)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
