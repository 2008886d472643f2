#!/usr/bin/env python3
# =============================================================================
# corner_header.py  corner model header for the block benches
# =============================================================================

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lane.limits.toml"
SECTIONS = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def header(name, source=LIMITS):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(source).read_text())["corner"]}
    if name not in corners:
        raise SystemExit(f"corner_header: no corner {name} in {source}")
    corner = corners[name]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SystemExit(f"corner_header: no kit models in {models}")
    process = corner["process"]
    passive = {key: corner.get(key, SECTIONS[process]) for key in ("res", "cap", "hbt")}
    lines = [f"* {name}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passive['res']}",
             f".lib {models}/cornerCAP.lib cap_{passive['cap']}",
             f".lib {models}/cornerHBT.lib hbt_{passive['hbt']}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}",
             f".param vcc={corner['params']['vcc']}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="write a corner's model header")
    parser.add_argument("corner", nargs="?", default="typical")
    parser.add_argument("--corners", default=str(LIMITS), help="file holding the [[corner]] tables")
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.corners))
