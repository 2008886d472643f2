#!/usr/bin/env python3
# =============================================================================
# supply.py  far-end eye width through the package supply network
# =============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import decoder         # noqa: E402
import deemphasis      # noqa: E402
import make_lane_top   # noqa: E402
import model_deck      # noqa: E402
import npn_stress      # noqa: E402
import pam4            # noqa: E402

UI         = model_deck.UI
SYMBOLS    = 140
TAIL       = 0.6e-9
MAX_STEP   = 2e-12
RUNS       = ("ideal", "package")
POWER_UP   = 40e-9
POWER_STEP = 100e-12


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Package as the lane has it
# -----------------------------------------------------------------------------

def lane_module():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decap_lines(netlist_text):
    """The VCC decoupling of the lane's top level, on the nets vcc and vss."""
    lines = [line for line in netlist_text.splitlines()
             if line.split()[:1] and line.split()[0].lower() in ("xdecap_vcc", "xdamp_vcc")]
    if len(lines) != 2:
        raise BenchError(f"expected the VCC decap and its damping resistor in the lane top, found {len(lines)} lines")
    return lines


def package():
    lane = lane_module()
    (supply_ohm, supply_henry), (ground_ohm, ground_henry) = lane.PACKAGE_SUPPLY, lane.PACKAGE_GROUND
    return model_deck.Package(supply_ohm, supply_henry, ground_ohm, ground_henry,
                              decap_lines(make_lane_top.netlist()))


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def stop_time(count=SYMBOLS):
    return model_deck.PATTERN_START + count * UI + TAIL


def eye(path, symbols, stop):
    """The lane decoder's figures of a far-end record, slot 0 at the pattern start."""
    try:
        data = deemphasis.waveform.read_wrdata(str(path), ["far"], stop)
        return decoder.decode(data["time"], data["far"], symbols, UI, start=model_deck.PATTERN_START)
    except (deemphasis.waveform.WaveformError, decoder.DecoderError) as error:
        raise BenchError(f"{Path(path).parent.name}: {error}") from None


def width_loss(ideal, packaged):
    """Smallest far-end eye width with ideal supplies less that through the package."""
    for name, result in (("ideal", ideal), ("package", packaged)):
        if result["symbol_errors"]:
            raise BenchError(f"{name} run has {result['symbol_errors']} symbol errors")
    return ideal["eye_width_min_ui"] - packaged["eye_width_min_ui"]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def control(saves, stress, stop):
    # Both runs use the default solver. Under KLU the ideal-supply deck's
    # operating point at slow fails by gmin and source stepping and by a
    # power-up, while the package deck's converges, and the two runs must
    # start alike to compare. Since the final stage copies its tail bias as
    # a current, the package deck's point at slow fails gmin and source
    # stepping too, so both runs find it by a power-up with static sources.
    return [".control",
            "set wr_singlescale",
            "set wr_vecnames",
            *saves,
            f"optran 0 0 0 {POWER_STEP:.1e} {POWER_UP:.1e} 0",
            f"tran 1p {stop:.5e} 0 {MAX_STEP:.1e}",
            "if length(time) < 100",
            "  echo supply_error = transient stopped early",
            "end",
            "let far = v(far_p) - v(far_n)",
            "wrdata far.txt far",
            f"meas tran vcc_die_min min v(vcc) from={model_deck.PATTERN_START:.4e} to={stop:.4e}",
            "print vcc_die_min",
            *stress,
            ".endc",
            ".end",
            ""]


def start_run(run_dir, header, netlist, vcc, counts, symbols, name, network):
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    title = f"pamdrv13 supply bench, {'package network' if network else 'ideal supplies at the die'}"
    text, pad = model_deck.build(header, netlist, vcc, counts=counts, symbols=symbols, title=title,
                                 package=network)
    if pad != "pad":
        raise BenchError("the output coil is not defined")
    saves, stress = npn_stress.control_lines(text, netlists=(netlist,), base=folder,
                                             vectors=["v(far_p)", "v(far_n)", "v(vcc)"])
    deck = folder / "supply.sp"
    (folder / "far.txt").unlink(missing_ok=True)
    deck.write_text(text + "\n" + "\n".join(control(saves, stress, stop_time(len(symbols)))))
    log = open(folder / "supply.sp.log", "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return folder, process, log


def check_run(folder, status):
    text = (folder / "supply.sp.log").read_text(errors="replace")
    bad = deemphasis.log_failures(text)
    if status != 0 or bad or "supply_error" in text:
        detail = bad[0] if bad else f"exit {status}"
        raise BenchError(f"{folder.name} run failed, {detail}, see {folder / 'supply.sp.log'}")
    values = [line.split("=", 1)[1].split()[0] for line in text.splitlines()
              if line.strip().startswith("vcc_die_min")]
    try:
        die_min = float(values[-1])
    except (IndexError, ValueError):
        raise BenchError(f"{folder.name}: measure vcc_die_min failed") from None
    return die_min, npn_stress.parse(text)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    env = deemphasis.env
    run_dir = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    vcc = float(env("SIGNOFF_VCC"))
    counts = model_deck.counts_of_map(ROOT / "settings" / "tap_map.txt")
    symbols = pam4.symbols(SYMBOLS)

    # both runs at once, one ngspice each
    started = []
    try:
        started.append(start_run(run_dir, header, netlist, vcc, counts, symbols, "ideal", None))
        started.append(start_run(run_dir, header, netlist, vcc, counts, symbols, "package", package()))
    finally:
        statuses = [(folder, process.wait()) for folder, process, _ in started]
        for _, _, log in started:
            log.close()
    finished = [check_run(folder, status) for folder, status in statuses]

    eyes = {name: eye(run_dir / name / "far.txt", symbols, stop_time()) for name in RUNS}
    for name in RUNS:
        result = eyes[name]
        print(f"symbol_errors_{name} = {result['symbol_errors']}")
        print(f"eye_width_{name}_ui = {result['eye_width_min_ui']:.4f}")
        print(f"eye_height_{name}_mv = {result['eye_height_min_mv']:.2f}")
    print(f"symbols_compared = {eyes['ideal']['symbols_compared']}")
    print(f"vcc_die_min_v = {finished[1][0]:.4f}")
    print(f"eye_width_loss_ui = {width_loss(eyes['ideal'], eyes['package']):.4f}")
    print("\n".join(npn_stress.report_lines(deemphasis.worst_stress([stress for _, stress in finished]))))
    print(f"cpu_seconds = {deemphasis.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, deemphasis.BenchError, npn_stress.StressError, model_deck.DeckError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
