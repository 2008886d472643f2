#!/usr/bin/env python3
# =============================================================================
# return_loss.py  differential return loss at the pads, ac
# =============================================================================

import os
import resource
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import pad_deck  # noqa: E402
import waveform  # noqa: E402

SLICES = 16
PORT_OHM = 100.0
FREQ_LOW = 10e6
FREQ_HIGH = 8e9
COIL_FREQ = 8e9

# Static symbols at the operating point, as (MSB on, LSB on) signs. Symbol 3
# loads out_n with both tails and symbol 1 splits them, so both collector
# biases of the pad node are seen.
SYMBOLS = {"symbol3": (1, 1), "symbol1": (-1, 1)}


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def read_table(path, columns, min_rows):
    """Numbers of a wrdata file, refused when short, ragged or not finite."""
    try:
        return waveform.read_table(path, columns, min_rows)
    except waveform.WaveformError as error:
        raise BenchError(str(error)) from None


def side_rc(freq, y_side):
    """R and C of one side from its admittance over the band."""
    band = (freq >= FREQ_LOW * (1 - 1e-9)) & (freq <= FREQ_HIGH * (1 + 1e-9))
    if np.count_nonzero(band) < 2:
        raise BenchError("no points in the band")
    omega = 2 * np.pi * freq[band]
    conductance = np.mean(y_side[band].real)
    if not conductance > 0:
        raise BenchError("side conductance not positive")
    c_side = np.sum(omega * y_side[band].imag) / np.sum(omega * omega)
    return float(1.0 / conductance), float(c_side), band


def check_response(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.size < 2 or freq.size != values.size:
        raise BenchError("frequency and response do not match")
    if np.any(values == 0) or not np.all(np.isfinite(values)) or not np.all(np.isfinite(freq)):
        raise BenchError("response not usable")
    return freq, values


def port_figures(freq, v_diff):
    """Return loss and one side's R and C from the differential pad voltage.

    v_diff is the pad response to a 1 A differential ac current with the
    100 ohm port in place, so the port is taken back out of the admittance.
    """
    freq, v_diff = check_response(freq, v_diff)
    y_diff = 1.0 / v_diff - 1.0 / PORT_OHM
    z_diff = 1.0 / y_diff
    gamma = (z_diff - PORT_OHM) / (z_diff + PORT_OHM)
    rl_db = -20.0 * np.log10(np.abs(gamma))
    # one side sees twice the differential admittance
    r_side, c_side, band = side_rc(freq, 2.0 * y_diff)
    return float(np.min(rl_db[band])), r_side, c_side


def node_figures(freq, v_diff, i_diff):
    """One side's R and C of a node from its differential voltage and current.

    i_diff is the current into the p side less that into the n side.
    """
    freq, v_diff = check_response(freq, v_diff)
    _, i_diff = check_response(freq, i_diff)
    r_side, c_side, _ = side_rc(freq, i_diff / v_diff)
    return r_side, c_side


def coil_figures(freq, y11, y21, at=COIL_FREQ):
    """Series L, R and Q of a two-port coil at one frequency, from -1/Y21.

    y11 and y21 are the currents into ports a and b for 1 V ac on a with b
    held at ground, so the shunt capacitances at both ends drop out.
    """
    freq, y11 = check_response(freq, y11)
    _, y21 = check_response(freq, y21)
    hit = np.flatnonzero(np.abs(freq - at) <= 1e-6 * at)
    if hit.size != 1:
        raise BenchError(f"sweep holds no single point at {at:g} Hz")
    z_series = -1.0 / y21[hit[0]]
    omega = 2 * np.pi * at
    if not (z_series.real > 0 and z_series.imag > 0):
        raise BenchError(f"series branch {z_series:.4g} is not a lossy inductor")
    return float(z_series.imag / omega), float(z_series.real), float(z_series.imag / z_series.real)


def worst_case(results):
    """Smallest return loss over operating points, with its R and C."""
    if not results:
        raise BenchError("no operating point measured")
    return min(results, key=lambda item: item[0])


def npn_figures(values):
    """Largest Vbc and the Vce range over (vb, vc, ve) triples."""
    if not values:
        raise BenchError("no npn13G2 node read")
    vbc = [vb - vc for vb, vc, _ in values]
    vce = [vc - ve for _, vc, ve in values]
    return max(vbc), min(vce), max(vce)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def synthetic_response(freq, r_side, c_side):
    """Differential pad voltage of a known R and C a side behind the port."""
    omega = 2 * np.pi * np.asarray(freq)
    y_side = 1.0 / r_side + 1j * omega * c_side
    y_total = y_side / 2.0 + 1.0 / PORT_OHM
    return 1.0 / y_total


def self_test():
    freq = np.logspace(np.log10(FREQ_LOW), np.log10(FREQ_HIGH), 41)

    # 33.3 ohm a side is 66.7 ohm across, gamma 0.2 against 100 ohm
    rl, r_side, c_side = port_figures(freq, synthetic_response(freq, 100 / 3, 1e-18))
    if abs(rl - 20 * np.log10(5)) > 0.01 or abs(r_side - 100 / 3) > 0.01 or abs(c_side) > 1e-17:
        raise BenchError(f"known answer 33.3 ohm failed: {rl} dB, {r_side} ohm, {c_side} F")

    # 40 ohm and 280 fF a side, closed form at 8 GHz
    omega = 2 * np.pi * FREQ_HIGH
    z_side = 1.0 / (1 / 40.0 + 1j * omega * 280e-15)
    expect = -20 * np.log10(abs((z_side - 50) / (z_side + 50)))
    rl, r_side, c_side = port_figures(freq, synthetic_response(freq, 40.0, 280e-15))
    if abs(rl - expect) > 0.01 or abs(r_side - 40) > 0.01 or abs(c_side - 280e-15) > 0.5e-15:
        raise BenchError(f"known answer 40 ohm 280 fF failed: {rl} against {expect} dB")

    # driver node of 40 ohm and 220 fF a side, and a coil of 0.5 nH and 2.5 ohm
    y_node = 1 / 40.0 + 2j * np.pi * freq * 220e-15
    v_node = 0.3 + 0.1j * np.ones(freq.size)
    r_node, c_node = node_figures(freq, v_node, y_node * v_node)
    if abs(r_node - 40) > 0.01 or abs(c_node - 220e-15) > 0.5e-15:
        raise BenchError(f"known answer node failed: {r_node} ohm, {c_node} F")
    sweep = np.linspace(0.1e9, COIL_FREQ, 80)
    z_coil = 2.5 + 2j * np.pi * sweep * 0.5e-9
    y11 = 1 / z_coil + 2j * np.pi * sweep * 10e-15
    coil = coil_figures(sweep, y11, -1 / z_coil)
    expect = (0.5e-9, 2.5, 2 * np.pi * COIL_FREQ * 0.5e-9 / 2.5)
    if not np.allclose(coil, expect, rtol=1e-6):
        raise BenchError(f"known answer coil failed: {coil}")

    # the worst point does not depend on the order of frequencies or cases
    rl_back, _, _ = port_figures(freq[::-1], synthetic_response(freq, 40.0, 280e-15)[::-1])
    if abs(rl_back - rl) > 1e-9:
        raise BenchError("frequency order changes the worst return loss")
    cases = [(9.0, 1.0, 2.0), (8.2, 3.0, 4.0)]
    if worst_case(cases) != (8.2, 3.0, 4.0) or worst_case(cases[::-1]) != (8.2, 3.0, 4.0):
        raise BenchError("worst case depends on order")
    triples = [(2.3, 1.9, 1.5), (2.1, 2.0, 1.2)]
    for order in (triples, triples[::-1]):
        if not np.allclose(npn_figures(order), (0.4, 0.4, 0.8)):
            raise BenchError("npn figures depend on order")

    # garbled and missing input must be refused
    for broken in (np.array([1 + 1j, np.nan]), np.array([1 + 1j])):
        try:
            port_figures(freq[: broken.size], broken)
        except BenchError:
            continue
        raise BenchError("garbled response was accepted")
    try:
        npn_figures([])
    except BenchError:
        pass
    else:
        raise BenchError("empty npn list was accepted")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "table.txt")
        with open(path, "w") as handle:
            handle.write(" 1.0e7  2.0  -3.0\n 2.0e7  4.0  -6.0\n")
        if read_table(path, 3, 2)[1, 1] != 4.0:
            raise BenchError("table read wrong")
        for text in (" 1.0e7  2.0  -3.0\n 2.0e7  nan-x  -6.0\n", " 1.0e7  2.0\n 2.0e7  4.0\n",
                     " 1.0e7  2.0  -3.0\n", ""):
            with open(path, "w") as handle:
                handle.write(text)
            try:
                read_table(path, 3, 2)
            except BenchError:
                continue
            raise BenchError(f"broken table {text!r} was accepted")
        try:
            read_table(os.path.join(folder, "absent.txt"), 3, 2)
        except BenchError:
            pass
        else:
            raise BenchError("absent table was accepted")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def npn_nodes():
    """(base, collector, emitter) node names of every npn13G2 in the deck."""
    nodes = []
    for s in range(1, SLICES + 1):
        nodes += [(f"mp{s}", "drvn", f"xs{s}.em"), (f"mn{s}", "drvp", f"xs{s}.em"),
                  (f"lp{s}", "drvn", f"xs{s}.el"), (f"ln{s}", "drvp", f"xs{s}.el")]
    return nodes


def write_deck(path, header, netlist, msb, lsb):
    signs = {"m": msb, "l": lsb}
    probe = sorted({name for triple in npn_nodes() for name in triple})
    lines = [
        "* return loss at the pads",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vcc    vcc   0     {vcc}",
        *pad_deck.reference("vcc"),
        pad_deck.bias("iref", "nbias", "vcc", "0"),
        pad_deck.trim_dac(["0"] * 5 + ["vcc"], "itail_l", "nbias", "vcc", "0"),
        "",
        "* static data from each slice's own predriver loads and tail, so the",
        "* base levels follow rppd and the tail mirror as the predriver's do",
    ]
    for s in range(1, SLICES + 1):
        for tap, sign in signs.items():
            low = f"{tap}n{s}" if sign > 0 else f"{tap}p{s}"
            lines += [f"XRt{tap}{s}  vcc       top{tap}{s}  0  rppd w=2u l=1.99u",
                      f"XRp{tap}{s}  top{tap}{s}  {tap}p{s}     0  rppd w=2u l=1.16u",
                      f"XRn{tap}{s}  top{tap}{s}  {tap}n{s}     0  rppd w=2u l=1.16u",
                      f"XMt{tap}{s}  {low}  nbias  0  0  sg13_hv_nmos w=80u l=0.5u ng=8"]
        lines.append(pad_deck.driver_slice(f"Xs{s}", (f"mp{s}", f"mn{s}"), (f"lp{s}", f"ln{s}"), ("drvp", "drvn"),
                                           "nbias", "itail_l", "vcc", "0"))
    lines += [
        "",
        "* driver node bus, coils and pads",
        "Cwbp   drvp  0    15f",
        "Cwbn   drvn  0    15f",
        "Vsensep coilp drvp 0",
        "Vsensen coiln drvn 0",
        *pad_deck.coils_and_pads(("coilp", "coiln"), ("padp", "padn"), "vcc", "0"),
        "",
        "* 100 ohm port and a differential 1 A ac drive",
        "Rtp    padp  vcc  50",
        "Rtn    padn  vcc  50",
        "Iap    0     padp dc 0 ac 1",
        "Ian    padn  0    dc 0 ac 1",
        "",
        ".control",
        "set wr_singlescale",
        "op",
        "wrdata op.txt " + " ".join(f"v({name})" for name in probe) + " i(vsensep) i(vsensen)",
        f"ac dec 40 {FREQ_LOW:g} {FREQ_HIGH:g}",
        "let vd = v(padp) - v(padn)",
        "let vdrv = v(drvp) - v(drvn)",
        "let idrv = i(vsensep) - i(vsensen)",
        "wrdata ac.txt vd vdrv idrv",
        "quit 0",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return probe


def run_case(run_dir, name, header, netlist, msb, lsb):
    case_dir = os.path.join(run_dir, name)
    os.makedirs(case_dir, exist_ok=True)
    deck = os.path.join(case_dir, "deck.sp")
    probe = write_deck(deck, header, netlist, msb, lsb)
    for stale in ("op.txt", "ac.txt"):
        if os.path.exists(os.path.join(case_dir, stale)):
            os.remove(os.path.join(case_dir, stale))
    with open(os.path.join(case_dir, "ngspice.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=case_dir,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {done.returncode}")

    # op row holds the scale, each probed node and the two coil currents
    op = read_table(os.path.join(case_dir, "op.txt"), 1 + len(probe) + 2, 1)
    volts = dict(zip(probe, op[0, 1:]))
    triples = [(volts[b], volts[c], volts[e]) for b, c, e in npn_nodes()]
    coil_dc = float(np.max(np.abs(op[0, -2:])))

    ac = read_table(os.path.join(case_dir, "ac.txt"), 7, 100)
    freq = ac[:, 0]
    v_pad = ac[:, 1] + 1j * ac[:, 2]
    v_drv = ac[:, 3] + 1j * ac[:, 4]
    i_drv = ac[:, 5] + 1j * ac[:, 6]
    rl, _, _ = port_figures(freq, v_pad)
    r_node, c_node = node_figures(freq, v_drv, i_drv)
    return (rl, r_node, c_node), npn_figures(triples), coil_dc


def run_coil(run_dir, header):
    """L, R and Q of one coil alone, 1 V ac on a, b and sub grounded."""
    case_dir = os.path.join(run_dir, "coil")
    os.makedirs(case_dir, exist_ok=True)
    lines = [
        "* output coil alone",
        f".include {header}",
        "Va     a  0  dc 0 ac 1",
        "Vb     b  0  0",
        pad_deck.out_coil("Xcoil", "a", "b", "0"),
        ".control",
        "set wr_singlescale",
        f"ac lin 80 {COIL_FREQ / 80:g} {COIL_FREQ:g}",
        "let y11 = -i(va)",
        "let y21 = -i(vb)",
        "wrdata coil.txt y11 y21",
        "quit 0",
        ".endc",
        ".end",
    ]
    with open(os.path.join(case_dir, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if os.path.exists(os.path.join(case_dir, "coil.txt")):
        os.remove(os.path.join(case_dir, "coil.txt"))
    with open(os.path.join(case_dir, "ngspice.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=case_dir,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"coil: ngspice exit {done.returncode}")
    table = read_table(os.path.join(case_dir, "coil.txt"), 5, 80)
    return coil_figures(table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    self_test()
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    run_dir = os.path.abspath(os.environ["SIGNOFF_DIR"])
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} missing")
    with open(netlist) as handle:
        cells = handle.read().lower()
    for cell in ("bias", "trim_dac", "driver_slice", "pad_esd"):
        if f".subckt {cell} " not in cells:
            raise BenchError(f"netlist holds no {cell}")

    coil_l, coil_r, coil_q = run_coil(run_dir, header)
    ports, devices, currents = [], [], []
    for name, (msb, lsb) in SYMBOLS.items():
        port, npn, coil_dc = run_case(run_dir, name, header, netlist, msb, lsb)
        ports.append(port)
        devices.append(npn)
        currents.append(coil_dc)
    min_db, r_side, c_side = worst_case(ports)
    print(f"min_db = {min_db:.3f}")
    print(f"r_ohm = {r_side:.2f}")
    print(f"c_ff = {c_side * 1e15:.1f}")
    print(f"coil_l_nh = {coil_l * 1e9:.4f}")
    print(f"coil_r_ohm = {coil_r:.3f}")
    print(f"coil_q = {coil_q:.2f}")
    print(f"coil_dc_ma = {max(currents) * 1e3:.2f}")
    print(f"vbc_max_v = {max(item[0] for item in devices):.4f}")
    print(f"vce_min_v = {min(item[1] for item in devices):.4f}")
    print(f"vce_max_v = {max(item[2] for item in devices):.4f}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"return_loss failed: {error}", file=sys.stderr)
        sys.exit(1)
