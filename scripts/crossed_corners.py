#!/usr/bin/env python3
# =============================================================================
# crossed_corners.py  short benches once at the crossed corners
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_netlist  # noqa: E402
import corner_header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ROOT / "settings" / "crossed_corners.toml"
BUILD = ROOT / "build" / "crossed"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

COMMAND_BENCHES = ["return_loss", "rlm", "model", "branch", "lane"]
BLOCK_BENCHES   = ["ecl_front", "driver"]
DEFAULT_BENCHES = ["return_loss", "ecl_front", "driver", "rlm", "model", "branch"]
MAX_WORKERS     = 2

# figures of the summary table, by bench
KEY_FIGURES = {
    "return_loss": ["min_db", "r_ohm", "c_ff", "vbc_max_v", "vce_min_v", "vce_max_v"],
    "rlm":         ["trimmed", "untrimmed", "code", "flip_code_normal", "flip_code_swapped",
                    "vbc_max_v", "vce_min_signal_v", "vce_max_v"],
    "model":       ["channel_loss_db", "eye_height_min_mv", "eye_width_min_ui", "symbol_errors",
                    "symbols_compared", "tap_map_margin", "tap_map_best_margin", "trim_code",
                    "trim_status_failed", "vbc_max_v", "vce_min_v", "vce_max_v"],
    "branch":      ["bit_errors", "bits_compared", "latch_setup_ps", "latch_hold_ps",
                    "vbc_max_v", "vce_min_v", "vce_max_v"],
    "lane":        ["symbol_errors", "symbols_compared", "eye_height_min_mv", "eye_width_min_ui",
                    "vbc_max_v", "vce_min_v", "vce_max_v"],
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                    r"(?:\s+at\s+(.+?))?\s*$")
FAILED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed\b")


class CrossedError(Exception):
    pass


# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

def crossings(source=CROSSINGS):
    corners = tomllib.loads(Path(source).read_text()).get("corner", [])
    if not corners:
        raise CrossedError(f"{source} holds no [[corner]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CrossedError(f"corner {corner.get('name', '?')} lacks {key}")
        if corner["process"] not in corner_header.SECTIONS:
            raise CrossedError(f"corner {corner['name']} has no process {corner['process']}")
        if "vcc" not in corner.get("params", {}):
            raise CrossedError(f"corner {corner['name']} lacks params.vcc")
        for key in ("res", "cap", "hbt"):
            corner.setdefault(key, corner_header.SECTIONS[corner["process"]])
    return corners


def spice_header(corner, source=CROSSINGS):
    """The corner's header as sign-off writes it, with the bond pad, seed and coil."""
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [corner_header.header(corner["name"], source).rstrip("\n"),
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1"]
    lines += [f'.include "{ROOT / path}"' for path in cell_netlist.spice_includes()]
    return "\n".join(lines) + "\n"


def drawn_cells(config=cell_netlist.CONFIG):
    """Extracted netlists of the drawn cells, which every bench holding them simulates."""
    entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    return {entry["name"]: ROOT / entry["extracted"] for entry in entries if "extracted" in entry}


def bench_netlist(bench, config=cell_netlist.CONFIG):
    """A bench's cells as sign-off gives them, drawn cells from their extraction."""
    cells = cell_netlist.bench_cells(bench, config)
    drawn = drawn_cells(config)
    parts = [cell_netlist.netlist([cell for cell in cells if cell not in drawn], includes=[])]
    for cell in cells:
        if cell in drawn:
            if not drawn[cell].is_file():
                raise CrossedError(f"{drawn[cell]} missing, make extract writes it")
            parts.append(f"* ---- {cell}, extracted ----\n" + drawn[cell].read_text())
    return "\n".join(parts) + "\n"


def spice_init():
    osdi = sorted((PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise CrossedError(f"no OSDI models under {PDK_ROOT}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Jobs
# -----------------------------------------------------------------------------

def prepare(corner, bench, source=CROSSINGS, lane_options=()):
    """Folder, command and environment of one bench at one crossing."""
    name = corner["name"]
    folder = BUILD / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    if bench in BLOCK_BENCHES:
        command = ["make", "--no-print-directory", f"block-{bench}", f"CORNER={name}",
                   f"CORNERS={source}"]
        return folder, command, dict(os.environ), ROOT / "build" / "blocks" / f"{bench}-{name}" / "run.log"

    (BUILD / name / "spice").mkdir(parents=True, exist_ok=True)
    (BUILD / name / "spice" / ".spiceinit").write_text(spice_init())
    header = BUILD / name / "header.spice"
    header.write_text(spice_header(corner, source))
    netlist = folder / "netlist.sp"
    netlist.write_text(bench_netlist(bench))
    run_dir = folder / "run"
    run_dir.mkdir(exist_ok=True)
    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_DIR":        str(run_dir),
        "SIGNOFF_HEADER":     str(header),
        "SIGNOFF_NETLIST":    str(netlist),
        "SIGNOFF_CORNER":     name,
        "SIGNOFF_PROCESS":    corner["process"],
        "SIGNOFF_VDD":        str(corner["vdd"]),
        "SIGNOFF_VCC":        str(corner["params"]["vcc"]),
        "SIGNOFF_TEMP":       str(corner["temp"]),
        "SIGNOFF_RES":        corner["res"],
        "SIGNOFF_CAP":        corner["cap"],
        "SIGNOFF_HBT":        corner["hbt"],
        "SIGNOFF_SEED":       "",
        "SPICE_USERINIT_DIR": str(BUILD / name / "spice"),
        "OPENBLAS_NUM_THREADS": "1",
    })
    command = [sys.executable, f"benches/{bench}.py"]
    if bench == "lane":
        command += ["--skip-ami"] + [option for option in lane_options if option != "--skip-ami"]
    return folder, command, environment, None


def read_figures(text, errors_text=""):
    """Figures, their places and the failure lines of a bench's printout; a repeated figure keeps its last value."""
    figures, places = {}, {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
            if match[3]:
                places[match[1]] = match[3]
    errors = [line.strip() for line in errors_text.splitlines() + text.splitlines()
              if FAILED.match(line) or re.match(r"\s*error\b", line, re.I)
              or re.search(r"\b(failed|not converge|singular|timestep too small)\b", line, re.I)]
    return figures, places, errors


def run(corner, bench, source, lock, lane_options=()):
    folder, command, environment, block_log = prepare(corner, bench, source, lane_options)
    if block_log is not None and block_log.is_file():
        block_log.unlink()
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "stdout.txt").read_text()
    if block_log is not None and block_log.is_file():
        text = block_log.read_text()
    figures, places, errors = read_figures(text, (folder / "stderr.txt").read_text())
    result = {"corner": corner["name"], "bench": bench, "exit": process.returncode,
              "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60, "figures": figures, "places": places,
              "errors": errors[-6:], "folder": folder}
    with lock:
        state = "ok" if process.returncode == 0 else f"exit {process.returncode}"
        print(f"{corner['name']:24s} {bench:12s} {state:8s} {result['cpu_minutes']:6.2f} CPU min", flush=True)
    return result


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def write_results(results, path):
    lines = []
    for result in results:
        lines.append(f"[{result['corner']} {result['bench']}]")
        lines.append(f"exit        = {result['exit']}")
        lines.append(f"cpu_minutes = {result['cpu_minutes']:.3f}")
        for name, value in result["figures"].items():
            place = result["places"].get(name)
            lines.append(f"{name} = {value:.6g}" + (f" at {place}" if place else ""))
        for error in result["errors"]:
            lines.append(f"# {error}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def write_summary(results, path):
    lines = [f"{'crossing':24s} {'bench':12s} {'exit':>4s} {'CPU min':>7s}  figures"]
    for result in results:
        keys = KEY_FIGURES.get(result["bench"], sorted(result["figures"]))
        shown = ", ".join(f"{key} {result['figures'][key]:.4g}" for key in keys if key in result["figures"])
        lines.append(f"{result['corner']:24s} {result['bench']:12s} {result['exit']:4d} "
                     f"{result['cpu_minutes']:7.2f}  {shown}")
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="run the short benches once at each crossed corner")
    parser.add_argument("--corners", default=str(CROSSINGS))
    parser.add_argument("--only", nargs="*", help="crossings to run, all when left out")
    parser.add_argument("--benches", nargs="*", default=DEFAULT_BENCHES)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--lane-options", default="", help="options passed on to the lane bench")
    args = parser.parse_args(argv)

    corners = crossings(args.corners)
    if args.only:
        unknown = set(args.only) - {corner["name"] for corner in corners}
        if unknown:
            raise CrossedError(f"no crossing {', '.join(sorted(unknown))} in {args.corners}")
        corners = [corner for corner in corners if corner["name"] in args.only]
    unknown = set(args.benches) - set(COMMAND_BENCHES) - set(BLOCK_BENCHES)
    if unknown:
        raise CrossedError(f"no bench {', '.join(sorted(unknown))}")
    workers = max(1, min(args.workers, MAX_WORKERS))

    # bench by bench, so each crossing gets its short benches first
    jobs = [(corner, bench) for bench in args.benches for corner in corners]
    lock = threading.Lock()
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], args.corners, lock,
                                                 args.lane_options.split()), jobs))

    order = {corner["name"]: index for index, corner in enumerate(corners)}
    results.sort(key=lambda item: (order[item["corner"]], args.benches.index(item["bench"])))
    tag = "all" if not args.only else "_".join(args.only)
    if args.benches != DEFAULT_BENCHES:
        tag += "-" + "_".join(args.benches)
    write_results(results, BUILD / f"results_{tag}.txt")
    write_summary(results, BUILD / f"summary_{tag}.txt")
    print((BUILD / f"summary_{tag}.txt").read_text())
    failed = [f"{item['corner']} {item['bench']}" for item in results if item["exit"] != 0]
    if failed:
        print("failed: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossedError as error:
        print(f"crossed_corners: {error}", file=sys.stderr)
        sys.exit(1)
