#!/usr/bin/env python3
# =============================================================================
# channel_fit.py  RLGC ladder values for cells/channel.sp
# =============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# -----------------------------------------------------------------------------
# Line targets
# -----------------------------------------------------------------------------

Z0               = 50.0
DELAY            = 300e-12
SECTIONS         = 48
F_REF            = 8e9
LOSS_TARGET_DB   = 8.2
DIELECTRIC_SHARE = 0.60
R_DC             = 4.0

# Foster branch corners about a decade apart. Their first-order steps hold R
# within 4% of sqrt(f) from 0.1 to 20 GHz and G within 10% of f from 1 to 20 GHz.
SKIN_CORNERS       = (0.1e9, 1e9, 6e9, 40e9)
DIELECTRIC_CORNERS = (0.3e9, 3e9, 30e9)

FIT_BAND = (10e6, 20e9)


def highpass(f, corner):
    x = f / corner
    return x * x / (1 + x * x)


def fit_steps(f, target, scale, corners):
    """Least-squares weights of first-order steps, all of them positive."""
    basis = np.stack([highpass(f, c) for c in corners], axis=1)
    weights, *_ = np.linalg.lstsq(basis / scale[:, None], target / scale,
                                  rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"branch fit gave a non-positive weight: {weights}")
    return weights


# -----------------------------------------------------------------------------
# Ladder
# -----------------------------------------------------------------------------

class Ladder:
    """Whole-line element values of one side, split evenly over SECTIONS."""

    def __init__(self, r_skin, g_diel):
        self.r_skin = np.asarray(r_skin, float)
        self.g_diel = np.asarray(g_diel, float)
        w_skin = 2 * np.pi * np.asarray(SKIN_CORNERS)
        w_diel = 2 * np.pi * np.asarray(DIELECTRIC_CORNERS)
        self.l_skin = self.r_skin / w_skin
        self.c_diel = self.g_diel / w_diel
        w = 2 * np.pi * F_REF
        z_branches = self.skin_impedance(F_REF)[0] - R_DC
        y_branches = self.dielectric_admittance(F_REF)[0]
        self.l_line = Z0 * DELAY - z_branches.imag / w
        self.c_line = DELAY / Z0 - y_branches.imag / w
        if self.l_line <= 0 or self.c_line <= 0:
            raise ValueError("branch reactance exceeds the line's own L or C")

    def skin_impedance(self, f):
        jw = 2j * np.pi * np.atleast_1d(f)[:, None]
        parallel = self.r_skin * jw * self.l_skin / (self.r_skin + jw * self.l_skin)
        return R_DC + parallel.sum(axis=1)

    def dielectric_admittance(self, f):
        jw = 2j * np.pi * np.atleast_1d(f)[:, None]
        series = jw * self.c_diel / (1 + jw * self.c_diel / self.g_diel)
        return series.sum(axis=1)

    def series(self, f):
        jw = 2j * np.pi * np.atleast_1d(f)
        return jw * self.l_line + self.skin_impedance(f)

    def shunt(self, f):
        jw = 2j * np.pi * np.atleast_1d(f)
        return jw * self.c_line + self.dielectric_admittance(f)

    def s21(self, f):
        """S21 of one side between Z0 ports, cascading the lumped sections."""
        z = self.series(f) / SECTIONS
        y = self.shunt(f) / SECTIONS
        section = np.empty((len(z), 2, 2), complex)
        section[:, 0, 0] = 1 + z * y
        section[:, 0, 1] = z
        section[:, 1, 0] = y
        section[:, 1, 1] = 1
        total = np.linalg.matrix_power(section, SECTIONS)
        a, b = total[:, 0, 0], total[:, 0, 1]
        c, d = total[:, 1, 0], total[:, 1, 1]
        return 2 / (a + b / Z0 + c * Z0 + d)

    def loss_db(self, f):
        return -20 * np.log10(np.abs(self.s21(f)))

    def dielectric_share(self, f):
        alpha_conductor = self.skin_impedance(f).real / (2 * Z0)
        alpha_dielectric = self.dielectric_admittance(f).real * Z0 / 2
        return alpha_dielectric / (alpha_conductor + alpha_dielectric)


def design():
    """Fit the branch shapes, then scale both losses to the target."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)
    np_per_db = np.log(10) / 20
    alpha_ref = LOSS_TARGET_DB * np_per_db
    r_ref = 2 * Z0 * alpha_ref * (1 - DIELECTRIC_SHARE)
    g_ref = 2 * alpha_ref * DIELECTRIC_SHARE / Z0
    r_target = np.sqrt(R_DC ** 2 + r_ref ** 2 * f / F_REF)
    g_target = g_ref * f / F_REF
    alpha_target = r_target / (2 * Z0) + g_target * Z0 / 2
    r_skin = fit_steps(f, r_target - R_DC, 2 * Z0 * alpha_target, SKIN_CORNERS)
    g_diel = fit_steps(f, g_target, 2 * alpha_target / Z0, DIELECTRIC_CORNERS)

    # bisection on a common loss scale
    low, high = 0.5, 2.0
    for _ in range(60):
        scale = 0.5 * (low + high)
        loss = Ladder(scale * r_skin, scale * g_diel).loss_db(F_REF)[0]
        if loss > LOSS_TARGET_DB:
            high = scale
        else:
            low = scale
    ladder = Ladder(scale * r_skin, scale * g_diel)
    if abs(ladder.loss_db(F_REF)[0] - LOSS_TARGET_DB) > 1e-3:
        raise ValueError("loss scale did not converge")
    return ladder


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

SUFFIXES = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
            (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))


def spice_value(x):
    for scale, suffix in SUFFIXES:
        if abs(x) >= scale:
            return f"{x / scale:.4g}{suffix}"
    return f"{x:.4g}"


def netlist(ladder):
    n = SECTIONS

    def device(name, a, b, value, note):
        return f"{name:<9}{a:<5}{b:<5}{spice_value(value):<11}; {note}"

    series_rows = [
        device("Lline", "a", "s0", ladder.l_line / n, "50 ohm at 8 GHz with the skin branches"),
        device("Rdc", "s0", "s1", R_DC / n, f"{R_DC:g} ohm dc over the line"),
    ]
    for k, corner in enumerate(SKIN_CORNERS, start=1):
        end = "b" if k == len(SKIN_CORNERS) else f"s{k + 1}"
        note = f"skin step at {corner / 1e9:g} GHz"
        series_rows.append(device(f"Rskin{k}", f"s{k}", end, ladder.r_skin[k - 1] / n, note))
        series_rows.append(device(f"Lskin{k}", f"s{k}", end, ladder.l_skin[k - 1] / n, note))

    shunt_rows = [
        device("Cline", "b", "gnd", ladder.c_line / n, "50 ohm at 8 GHz with the dielectric branches"),
    ]
    for k, corner in enumerate(DIELECTRIC_CORNERS, start=1):
        note = f"dielectric step at {corner / 1e9:g} GHz"
        shunt_rows.append(device(f"Rdiel{k}", "b", f"d{k}", n / ladder.g_diel[k - 1], note))
        shunt_rows.append(device(f"Cdiel{k}", f"d{k}", "gnd", ladder.c_diel[k - 1] / n, note))

    rule = "* " + "=" * 77
    out = [
        "* generated by scripts/channel_fit.py, do not edit",
        rule,
        "* channel.sp  package and trace RLGC ladder, uncoupled pair",
        rule,
        "* The channel stands for a board trace and its package, not for anything",
        "* on die, so it is built from plain R, L and C elements, not kit devices.",
        "",
        f"* one of {n} sections, {DELAY / n * 1e12:.3g} ps each",
        ".subckt channel_section a b gnd",
        "",
        "* series path, skin effect",
        *series_rows,
        "",
        "* shunt path, dielectric loss",
        *shunt_rows,
        "",
        ".ends channel_section",
        "",
        ".subckt channel in_p in_n out_p out_n gnd",
    ]
    for side in ("p", "n"):
        out.append("")
        out.append(f"* {'positive' if side == 'p' else 'negative'} line")
        for k in range(n):
            a = f"in_{side}" if k == 0 else f"{side}{k}"
            b = f"out_{side}" if k == n - 1 else f"{side}{k + 1}"
            out.append(f"X{side}{k + 1:<3} {a:<6} {b:<6} gnd channel_section")
    out += ["", ".ends channel", ""]
    return "\n".join(out)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(ROOT / "cells" / "channel.sp"))
    args = parser.parse_args(argv)

    ladder = design()
    Path(args.output).write_text(netlist(ladder))
    f = np.array([1e9, 4e9, F_REF, 16e9])
    for fk, loss, share in zip(f, ladder.loss_db(f), ladder.dielectric_share(f)):
        print(f"{fk / 1e9:5.1f} GHz  loss {loss:6.3f} dB  dielectric {100 * share:4.1f} %")
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
