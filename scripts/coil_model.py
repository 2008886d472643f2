#!/usr/bin/env python3
# =============================================================================
# coil_model.py  output coil element values and cell
# =============================================================================
"""Write cells/out_coil.sp from the drawn geometry of the output coil.

Sources, cited by document title and section:
  SG13G2 Process Specification Rev. 1.2, sections 2.13 (sheet resistance,
  temperature coefficient, substrate resistivity), 2.15 (current density),
  2.16 (layer thickness) and 2.17 (area capacitance).
  SG13G2 Layout Rules Rev. 0.4, sections 5.22, 5.24 and 5.25.
  S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee, "Simple
  Accurate Expressions for Planar Spiral Inductances", IEEE Journal of
  Solid-State Circuits, vol. 34, no. 10, 1999, current-sheet expression.
  C. P. Yue and S. S. Wong, "Physical Modeling of Spiral Inductors on
  Silicon", IEEE Transactions on Electron Devices, vol. 47, no. 3, 2000,
  oxide, substrate and underpass capacitances.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12

# -----------------------------------------------------------------------------
# Geometry, square spiral in TopMetal2 with a TopMetal1 underpass
# -----------------------------------------------------------------------------

TURNS         = 2
WIDTH         = 8e-6      # m, sets Q near 10 at 8 GHz
SPACING       = 5e-6      # m, meets TM2.bR for lines over 5 um wide
OUTER         = 96e-6     # m, outer diameter
UNDERPASS     = 8e-6      # m, TopMetal1 width
CROSSINGS     = 2         # underpass crossings of the spiral

# -----------------------------------------------------------------------------
# Process figures
# -----------------------------------------------------------------------------

SHEET_TM2     = 11e-3     # ohm/sq, RSTM2 target, 2.13
TC1_TM2       = 3800e-6   # 1/K, TC1RSTM2, 2.13
THICK_TM2     = 3000e-9   # m, TTM2, 2.16
JMAX_TM2      = 16e-3     # A/um, JMAXM7, 2.15
JMAX_TM1      = 15e-3     # A/um, JMAXM6, 2.15
JMAX_TV2      = 10e-3     # A per via, JMAXTVIA2, 2.15
SUBSTRATE_RHO = 0.50      # ohm m, RSBLK 50 ohm cm, 2.13
CAP_TM2_TM1   = 13e-6     # F/m^2, CATOPMET2 13 aF/um^2, 2.17
GAP_TM2_TM1   = 2800e-9   # m, TILTM2, 2.16
EPS_SILICON   = 11.9

# TopMetal2 to substrate through the whole stack, field oxide included, 2.16:
# STI, ILD0, Metal1, ILD1 to ILD4 with Metal2 to Metal5, ILDTM1, TopMetal1, ILTM2.
STACK = (400, 640, 420, 540, 490, 540, 490, 540, 490, 540, 490, 850, 2000, 2800)
HEIGHT_TM2 = sum(STACK) * 1e-9

# TopVia2 array, layout rules 5.24 (width, space, enclosure)
VIA_WIDTH     = 0.90e-6
VIA_SPACE     = 1.06e-6
VIA_ENCLOSURE = 0.50e-6
VIA_ROWS      = 2

# design rules the geometry must meet, 5.22 and 5.25
MIN_WIDTH_TM2   = 2.0e-6
MIN_SPACE_TM2   = 2.0e-6
WIDE_SPACE_TM2  = 5.0e-6
MIN_WIDTH_TM1   = 1.64e-6

DC_CURRENT      = 12e-3   # A, all 21 mA on one side at slow, 60 ohm against 50 ohm
TNOM            = 27.0

# skin ladder: corner frequencies of the parallel R-L sections
LADDER_CORNERS  = (1e9, 3e9, 10e9, 30e9, 100e9)
FIT_BAND        = (10e6, 40e9)
ANCHOR          = 8e9

# current-sheet coefficients for a square spiral
SHEET_C = (1.27, 2.07, 0.18, 0.13)


# -----------------------------------------------------------------------------
# Inductance and resistance
# -----------------------------------------------------------------------------

def inner_diameter(turns, width, spacing, outer):
    inner = outer - 2 * turns * width - 2 * (turns - 1) * spacing
    if inner <= 0:
        raise ValueError(f"no room inside: inner diameter {inner * 1e6:.1f} um")
    return inner


def current_sheet(turns, width, spacing, outer, coefficients=SHEET_C):
    """Inductance of a planar spiral, current-sheet expression, henry."""
    if min(turns, width, outer) <= 0 or spacing < 0:
        raise ValueError("turns, width and outer diameter must be positive")
    c1, c2, c3, c4 = coefficients
    inner = inner_diameter(turns, width, spacing, outer)
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def wire_length(turns, width, spacing, outer):
    inner = inner_diameter(turns, width, spacing, outer)
    return 4 * turns * (outer + inner) / 2


def skin_depth(frequency, resistivity=SHEET_TM2 * THICK_TM2):
    return math.sqrt(resistivity / (math.pi * frequency * MU0))


def skin_corner(thickness=THICK_TM2, resistivity=SHEET_TM2 * THICK_TM2):
    """Frequency at which the skin depth equals the metal thickness."""
    return resistivity / (math.pi * MU0 * thickness ** 2)


def series_resistance(frequency, r_dc, corner=None):
    """Rdc below the skin corner, Rdc t / skin depth above it."""
    frequency = np.asarray(frequency, float)
    if np.any(frequency < 0) or r_dc <= 0:
        raise ValueError("frequency and resistance must be positive")
    corner = skin_corner() if corner is None else corner
    return r_dc * (1 + (frequency / corner) ** 2) ** 0.25


def fit_ladder(r_dc, corners=LADDER_CORNERS, band=FIT_BAND, points=400):
    """Resistances of R || L sections whose sum follows series_resistance."""
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    target = series_resistance(frequency, r_dc) - r_dc
    x = frequency[:, None] / np.asarray(corners)[None, :]
    basis = x ** 2 / (1 + x ** 2)
    weight = 1 / series_resistance(frequency, r_dc)
    resistances = nonnegative_least_squares(basis * weight[:, None], target * weight)
    inductances = resistances / (2 * np.pi * np.asarray(corners))
    return resistances, inductances


def nonnegative_least_squares(matrix, vector, sweeps=20000):
    """Projected coordinate descent, enough for a handful of columns."""
    columns = matrix.shape[1]
    solution = np.zeros(columns)
    gram = matrix.T @ matrix
    drive = matrix.T @ vector
    for _ in range(sweeps):
        change = 0.0
        for k in range(columns):
            value = max(0.0, solution[k] + (drive[k] - gram[k] @ solution) / gram[k, k])
            change = max(change, abs(value - solution[k]))
            solution[k] = value
        if change < 1e-12:
            break
    return solution


def ladder_impedance(frequency, r_dc, l_outer, resistances, inductances):
    omega = 2 * np.pi * np.asarray(frequency, float)
    z = r_dc + 1j * omega * l_outer
    for r, l in zip(resistances, inductances):
        if r > 0:
            z = z + 1j * omega * l * r / (r + 1j * omega * l)
    return z


# -----------------------------------------------------------------------------
# Capacitance and substrate
# -----------------------------------------------------------------------------

def oxide_permittivity():
    """Relative permittivity of the back-end oxide from CATOPMET2 and TILTM2."""
    return CAP_TM2_TM1 * GAP_TM2_TM1 / EPS0


def substrate_branch(outer, area_fraction=0.5):
    """Spreading R and C under one end, as a disc of the coil's area on a half-space."""
    radius = outer / math.sqrt(math.pi)
    r_whole = SUBSTRATE_RHO / (4 * radius)
    r_end = r_whole / area_fraction
    c_end = SUBSTRATE_RHO * EPS_SILICON * EPS0 / r_end
    return r_end, c_end


def via_count(width):
    across = int((width - 2 * VIA_ENCLOSURE + VIA_SPACE) // (VIA_WIDTH + VIA_SPACE))
    return across * VIA_ROWS


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def model(turns=TURNS, width=WIDTH, spacing=SPACING, outer=OUTER):
    if width < MIN_WIDTH_TM2 or spacing < MIN_SPACE_TM2 or UNDERPASS < MIN_WIDTH_TM1:
        raise ValueError("geometry breaks the minimum width or space")
    if width > 5e-6 and spacing < WIDE_SPACE_TM2:
        raise ValueError("lines over 5 um wide need 5 um of space")
    length = wire_length(turns, width, spacing, outer)
    r_dc = SHEET_TM2 * length / width
    l_outer = current_sheet(turns, width, spacing, outer)
    resistances, inductances = fit_ladder(r_dc)
    eps_oxide = oxide_permittivity()
    c_oxide = EPS0 * eps_oxide * length * width / HEIGHT_TM2 / 2
    c_underpass = CROSSINGS * width * UNDERPASS * CAP_TM2_TM1
    r_substrate, c_substrate = substrate_branch(outer)
    vias = via_count(min(width, UNDERPASS))
    return {
        "turns": turns, "width": width, "spacing": spacing, "outer": outer,
        "inner": inner_diameter(turns, width, spacing, outer), "length": length,
        "r_dc": r_dc, "l_outer": l_outer, "ladder_r": resistances, "ladder_l": inductances,
        "eps_oxide": eps_oxide, "c_oxide": c_oxide, "c_underpass": c_underpass,
        "r_substrate": r_substrate, "c_substrate": c_substrate, "vias": vias,
        "density_tm2": DC_CURRENT / (width * 1e6), "density_tm1": DC_CURRENT / (UNDERPASS * 1e6),
        "via_current": DC_CURRENT / vias,
    }


def check_current(values):
    """The DC current against the process's limits, refused when over."""
    if values["density_tm2"] > JMAX_TM2:
        raise ValueError(f"TopMetal2 at {values['density_tm2'] * 1e3:.2f} mA/um")
    if values["density_tm1"] > JMAX_TM1:
        raise ValueError(f"TopMetal1 at {values['density_tm1'] * 1e3:.2f} mA/um")
    if values["via_current"] > JMAX_TV2:
        raise ValueError(f"TopVia2 at {values['via_current'] * 1e3:.2f} mA a via")


def cell(values):
    v = values
    ladder = list(zip(v["ladder_r"], v["ladder_l"], LADDER_CORNERS))
    z8 = ladder_impedance(ANCHOR, v["r_dc"], v["l_outer"], v["ladder_r"], v["ladder_l"])
    rule = "* " + "=" * 77
    lines = [
        "* generated by scripts/coil_model.py, do not edit",
        rule,
        "* out_coil.sp  output coil, TopMetal2 square spiral",
        rule,
        "* The kit has no inductor model, so this is the project's own model of a",
        "* passive structure, built from ideal R, L and C elements.",
        f"* {v['turns']} turns, {v['width'] * 1e6:.0f} um wide, {v['spacing'] * 1e6:.0f} um space, "
        f"{v['outer'] * 1e6:.0f} um outer, {v['inner'] * 1e6:.0f} um inner,",
        f"* {v['length'] * 1e6:.0f} um of TopMetal2, TopMetal1 underpass, {v['vias']} TopVia2 at each end.",
        f"* Series branch at 8 GHz {z8.imag / (2 * math.pi * ANCHOR) * 1e9:.3f} nH and {z8.real:.2f} ohm.",
        "",
        ".subckt out_coil a b sub",
        "",
        "* DC resistance, TopMetal2 sheet and temperature coefficient",
        f"Rdc    a     n1    {v['r_dc']:.5g}  tc1={TC1_TM2:g}",
        "",
        "* skin effect, R || L sections",
        "* These take half the coefficient, because above the skin corner R follows",
        "* the square root of resistivity.",
    ]
    node = 1
    for k, (r, l, corner) in enumerate(ladder, start=1):
        if r <= 0:
            continue
        lines.append(f"Rskin{k} n{node}    n{node + 1}    {r:.5g}  tc1={TC1_TM2 / 2:g}   "
                     f"; corner {corner / 1e9:g} GHz")
        lines.append(f"Lskin{k} n{node}    n{node + 1}    {l:.5g}")
        node += 1
    lines += [
        "",
        "* current-sheet inductance",
        f"Lsheet n{node}    b     {v['l_outer']:.5g}",
        "",
        "* underpass overlap",
        f"Cunder a     b     {v['c_underpass']:.4g}",
        "",
        "* oxide and substrate, half at each end",
        f"Coxa   a     sa    {v['c_oxide']:.4g}",
        f"Rsuba  sa    sub   {v['r_substrate']:.5g}",
        f"Csuba  sa    sub   {v['c_substrate']:.4g}",
        f"Coxb   b     sb    {v['c_oxide']:.4g}",
        f"Rsubb  sb    sub   {v['r_substrate']:.5g}",
        f"Csubb  sb    sub   {v['c_substrate']:.4g}",
        "",
        ".ends out_coil",
    ]
    return "\n".join(lines) + "\n"


def report(values):
    v = values
    z8 = ladder_impedance(ANCHOR, v["r_dc"], v["l_outer"], v["ladder_r"], v["ladder_l"])
    r8 = float(series_resistance(ANCHOR, v["r_dc"]))
    rows = [
        ("inner diameter", v["inner"] * 1e6, "um"),
        ("TopMetal2 length", v["length"] * 1e6, "um"),
        ("current-sheet inductance", v["l_outer"] * 1e9, "nH"),
        ("DC resistance at 27 C", v["r_dc"], "ohm"),
        ("skin depth at 8 GHz", skin_depth(ANCHOR) * 1e6, "um"),
        ("skin corner", skin_corner() / 1e9, "GHz"),
        ("strip resistance at 8 GHz", r8, "ohm"),
        ("ladder resistance at 8 GHz", z8.real, "ohm"),
        ("series inductance at 8 GHz", z8.imag / (2 * math.pi * ANCHOR) * 1e9, "nH"),
        ("series Q at 8 GHz", z8.imag / z8.real, ""),
        ("oxide permittivity", v["eps_oxide"], ""),
        ("TopMetal2 height over substrate", HEIGHT_TM2 * 1e6, "um"),
        ("oxide capacitance at each end", v["c_oxide"] * 1e15, "fF"),
        ("substrate R at each end", v["r_substrate"], "ohm"),
        ("substrate C at each end", v["c_substrate"] * 1e15, "fF"),
        ("underpass capacitance", v["c_underpass"] * 1e15, "fF"),
        ("TopMetal2 current density", v["density_tm2"] * 1e3, "mA/um"),
        ("TopMetal1 current density", v["density_tm1"] * 1e3, "mA/um"),
        ("current a TopVia2", v["via_current"] * 1e3, "mA"),
    ]
    return "\n".join(f"{name:<34}{value:10.4g} {unit}" for name, value, unit in rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(ROOT / "cells" / "out_coil.sp"))
    args = parser.parse_args(argv)
    try:
        values = model()
        check_current(values)
    except ValueError as error:
        print(f"coil_model: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(cell(values))
    sys.stdout.write(report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
