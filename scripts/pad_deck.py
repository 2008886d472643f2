#!/usr/bin/env python3
# =============================================================================
# pad_deck.py  instance lines of the driver at the pad
# =============================================================================


def pair(name):
    """The (p, n) nets of a differential name."""
    return (f"{name}_p", f"{name}_n")


def nets(*groups):
    """Net names of single nets and (p, n) pairs, in order."""
    names = []
    for group in groups:
        names += [group] if isinstance(group, str) else list(group)
    return " ".join(names)


# -----------------------------------------------------------------------------
# Bias and trim
# -----------------------------------------------------------------------------

def reference(supply, iref="iref", current="100u"):
    """100 uA reference current into the bias cell's input.

    ngspice reads 100u and 0.0001 as two doubles one step apart, and the
    IBIS sweeps move in their fifth digit between them, so the model decks
    keep their 0.0001.
    """
    return [f"Iref {supply} {iref} {current}",
            f"Rref {supply} {iref} 1meg"]


def bias(iref, nbias, vcc, vss, vdd=None, ready="bias_ready", name="Xbias"):
    """A deck without VDD ties the ready stage's supply to ground."""
    return f"{name} {iref} {nbias} {ready} {vcc} {vdd or vss} {vss} bias"


def trim_dac(codes, itail, nbias, vcc, vss, name="Xdac"):
    return f"{name} {nets(*codes)} {itail} {nbias} {vcc} {vss} trim_dac"


# -----------------------------------------------------------------------------
# Predriver and slice
# -----------------------------------------------------------------------------

def predriver(name, pre, main, post, post2, enables, out, vcc, vss, nbias):
    if len(enables) != 8:
        raise ValueError(f"predriver {name} takes 8 enables, not {len(enables)}")
    return f"{name} {nets(pre, main, post, post2, *enables, out)} {vcc} {vss} {nbias} predriver"


def driver_slice(name, msb, lsb, out, nbias, itail, vcc, vss):
    return f"{name} {nets(msb, lsb, out)} {nbias} {itail} {vcc} {vss} driver_slice"


# -----------------------------------------------------------------------------
# Coil and pad
# -----------------------------------------------------------------------------

def out_coil(name, inner, outer, vss):
    return f"{name} {inner} {outer} {vss} out_coil"


def pad_esd(name, pad, vcc, vss):
    return f"{name} {pad} {vcc} {vss} pad_esd"


def coils_and_pads(inner, outer, vcc, vss, names=("Xcoilp", "Xcoiln", "Xpadp", "Xpadn")):
    """Both output coils from the (p, n) inner nodes and the pad cells at the outer ones."""
    return [out_coil(names[0], inner[0], outer[0], vss),
            out_coil(names[1], inner[1], outer[1], vss),
            pad_esd(names[2], outer[0], vcc, vss),
            pad_esd(names[3], outer[1], vcc, vss)]
