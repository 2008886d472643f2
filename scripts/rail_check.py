#!/usr/bin/env python3
# =============================================================================
# rail_check.py  supply drop on the drawn final stage's rails
# =============================================================================

import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np
import klayout.db as db
from scipy import sparse
from scipy.sparse import linalg

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import spice_start  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TYPICAL_FILE = KIT / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
WORST_FILE = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"

# -----------------------------------------------------------------------------
# Layers and resistances
# -----------------------------------------------------------------------------

METALS = {"TopMetal1": (126, 0), "TopMetal2": (134, 0)}
PIN_LAYERS = {"TopMetal1": (126, 2), "TopMetal2": (134, 2)}
JOINING_VIA = ("TopVia2", (133, 0))
TAP_VIA = ("TopVia1", (125, 0))

# The process specification (section 2.13) gives 3700 and 3800 ppm/K for the
# top metals and none for the vias, which take their upper metal's here.
TEMPERATURE_COEFFICIENT = {"TopMetal1": 3700e-6, "TopMetal2": 3800e-6,
                           "TopVia1": 3700e-6, "TopVia2": 3800e-6}
REFERENCE_TEMPERATURE = 25.0

PIXEL = 0.5              # um
DIE_DROP = 0.17          # V, package drop as in the edge bench
TOLERANCE = 1e-9         # relative residual of the solve

SUPPLIES = ("vcc", "vss")


class RailError(Exception):
    pass


def kit_values(entries, pattern, names):
    """Number that pattern finds in each named entry of a kit file."""
    found = {}
    for name in names:
        match = re.search(pattern, entries.get(name, ""))
        if match:
            found[name] = float(match.group(1))
    missing = [name for name in names if name not in found]
    if missing:
        raise RailError(f"kit file lacks {', '.join(missing)}")
    return found


def resistances(res_corner, temperature, typical_file=TYPICAL_FILE, worst_file=WORST_FILE):
    """Sheet (ohm/sq) and cut (ohm) resistances at a corner, with their source.

    The typical values are the kit's extraction file's. At wcs the kit's LEF
    values are taken, which are the process specification's maxima.
    """
    metals = list(METALS)
    vias = [JOINING_VIA[0], TAP_VIA[0]]
    source = Path(worst_file if res_corner == "wcs" else typical_file)
    if not source.is_file():
        raise RailError(f"no kit file {source}")
    text = source.read_text()
    if res_corner == "wcs":
        entries = dict(re.findall(r"^LAYER\s+(\w+)\s*$(.*?)^END\s+\1\s*$", text, re.M | re.S))
        values = kit_values(entries, r"RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)", metals)
        values.update(kit_values(entries, r"(?m)^\s*RESISTANCE\s+([\d.eE+-]+)\s*;", vias))
    else:
        entries = dict(re.findall(r"(?:CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text))
        values = kit_values(entries, r"RPSQ=([\d.eE+-]+)", metals)
        values.update(kit_values(entries, r"RPV=([\d.eE+-]+)", vias))
    scaled = {name: value * (1 + TEMPERATURE_COEFFICIENT[name] * (temperature - REFERENCE_TEMPERATURE))
              for name, value in values.items()}
    return scaled, source


# -----------------------------------------------------------------------------
# Rails from the layout
# -----------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RailError(f"layout {path} unreadable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RailError(f"layout {path} has {len(tops)} top cells")
    return layout, tops[0]


def flat_region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def pin_shapes(layout, top, name):
    """Pin boxes labelled name, by metal."""
    pins = {}
    for metal, spec in PIN_LAYERS.items():
        shapes = top.begin_shapes_rec(layout.layer(*spec))
        texts, boxes = [], []
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == name:
                texts.append(db.Point() + shape.text.transformed(shapes.trans()).trans.disp)
            elif shape.is_box() or shape.is_polygon():
                boxes.append(shape.polygon.transformed(shapes.trans()))
            shapes.next()
        found = [box for box in boxes if any(box.inside(point) for point in texts)]
        if texts and not found:
            raise RailError(f"label {name} on {metal} lies on no pin shape")
        if found:
            pins[metal] = db.Region(found)
    if not pins:
        raise RailError(f"no pin labelled {name} on {' or '.join(PIN_LAYERS)}")
    return pins


def net_regions(layout, top, name):
    """Top-metal pieces joined to the pins labelled name through TopVia2."""
    pieces = []
    for metal, spec in METALS.items():
        for polygon in flat_region(layout, top, spec).each():
            pieces.append((metal, polygon))
    parent = list(range(len(pieces)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    cuts = list(flat_region(layout, top, JOINING_VIA[1]).each())
    lower = [k for k, (metal, _) in enumerate(pieces) if metal == "TopMetal1"]
    upper = [k for k, (metal, _) in enumerate(pieces) if metal == "TopMetal2"]
    for cut in cuts:
        centre = cut.bbox().center()
        touched = [k for k in lower + upper if pieces[k][1].inside(centre)]
        for k in touched[1:]:
            parent[root(k)] = root(touched[0])

    pins = pin_shapes(layout, top, name)
    roots = set()
    for metal, region in pins.items():
        for k, (piece_metal, polygon) in enumerate(pieces):
            if piece_metal == metal and not (db.Region(polygon) & region).is_empty():
                roots.add(root(k))
    regions = {metal: db.Region() for metal in METALS}
    for k, (metal, polygon) in enumerate(pieces):
        if root(k) in roots:
            regions[metal].insert(polygon)
    joined = [cut for cut in cuts
              if any(not (db.Region(cut) & regions[metal]).is_empty() for metal in METALS)]
    return regions, pins, joined


# -----------------------------------------------------------------------------
# Network
# -----------------------------------------------------------------------------

class Grid:
    """Pixels of each metal of one net, with the links between them."""

    def __init__(self, layout, regions, sheet):
        self.dbu = layout.dbu
        box = db.Box()
        for region in regions.values():
            box += region.bbox()
        step = int(round(PIXEL / self.dbu))
        self.origin = db.Point(box.left - step, box.bottom - step)
        self.nx = box.width() // step + 3
        self.ny = box.height() // step + 3
        self.step = step
        self.index = {}
        count = 0
        links = []
        # Edge pixels conduct in proportion to their covered share, so a rail
        # whose edge falls between grid lines keeps its drawn width.
        for metal, region in regions.items():
            cover = np.array(region.rasterize(self.origin, db.Vector(step, step), self.nx, self.ny)) / step ** 2
            cover[cover < 0.01] = 0.0
            number = -np.ones(cover.shape, dtype=np.int64)
            filled = cover > 0
            number[filled] = np.arange(count, count + filled.sum())
            count += filled.sum()
            self.index[metal] = number
            conductance = 1.0 / sheet[metal]
            for a, b, ca, cb in ((number[:, :-1], number[:, 1:], cover[:, :-1], cover[:, 1:]),
                                 (number[:-1, :], number[1:, :], cover[:-1, :], cover[1:, :])):
                both = (a >= 0) & (b >= 0)
                links.append((a[both], b[both], conductance * np.minimum(ca[both], cb[both])))
        self.count = count
        self.links = links

    def pixel(self, point):
        return ((point.y - self.origin.y) // self.step, (point.x - self.origin.x) // self.step)

    def node(self, metal, point):
        row, column = self.pixel(point)
        if not (0 <= row < self.ny and 0 <= column < self.nx):
            return -1
        return int(self.index[metal][row, column])

    def add_cut(self, point, conductance):
        lower, upper = self.node("TopMetal1", point), self.node("TopMetal2", point)
        if lower < 0 or upper < 0:
            raise RailError(f"TopVia2 at {point.x * self.dbu:.2f}, {point.y * self.dbu:.2f} um misses a rail")
        self.links.append((np.array([lower]), np.array([upper]), np.array([conductance])))

    def nodes_in(self, metal, region):
        cover = np.array(region.rasterize(self.origin, db.Vector(self.step, self.step), self.nx, self.ny))
        chosen = self.index[metal][(cover > 0) & (self.index[metal] >= 0)]
        return chosen


def solve(grid, fixed, injected):
    """Node potentials with the fixed nodes at zero and currents fed in."""
    first = np.concatenate([a for a, _, _ in grid.links])
    second = np.concatenate([b for _, b, _ in grid.links])
    conductance = np.concatenate([g for _, _, g in grid.links])
    free = np.ones(grid.count, dtype=bool)
    free[fixed] = False
    if free.all():
        raise RailError("the rail has no fed node")
    matrix = sparse.coo_matrix((np.concatenate([conductance, conductance, -conductance, -conductance]),
                                (np.concatenate([first, second, first, second]),
                                 np.concatenate([first, second, second, first]))),
                               shape=(grid.count, grid.count)).tocsr()
    keep = np.flatnonzero(free)
    reduced = matrix[keep][:, keep]
    with warnings.catch_warnings():
        warnings.simplefilter("error", linalg.MatrixRankWarning)
        try:
            values = linalg.spsolve(reduced.tocsc(), injected[keep])
        except linalg.MatrixRankWarning:
            raise RailError("rail network is singular; a tapped piece has no feed") from None
    residual = reduced @ values - injected[keep]
    if not np.all(np.isfinite(values)) or np.linalg.norm(residual) > TOLERANCE * max(np.linalg.norm(injected), 1e-12):
        raise RailError("rail network is singular; a tapped piece has no feed")
    potential = np.zeros(grid.count)
    potential[keep] = values
    return potential


# -----------------------------------------------------------------------------
# Taps
# -----------------------------------------------------------------------------

def instances(layout, top):
    """Boxes of the placed muxes, buffer and bias copy, keyed by group name."""
    labels = []
    spec = layout.layer(50, 2)
    shapes = top.begin_shapes_rec(spec)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            labels.append((shape.text_string, db.Point() + shape.text.transformed(shapes.trans()).trans.disp))
        shapes.next()
    places = {}
    for instance in top.each_inst():
        box = instance.bbox()
        name = instance.cell.name
        if name == "final_mux":
            outputs = [text[:-2] for text, point in labels if text.endswith("_p") and box.contains(point)]
            if len(outputs) != 1:
                raise RailError(f"final_mux at {box} has {len(outputs)} output labels")
            places[outputs[0]] = box
        elif name == "ck8_buffer":
            places["buffer"] = box
        elif name == "bias_copy":
            places["bias copy"] = box
    return places


def rail_drop(layout, top, name, currents, sheet):
    """Worst excursion from the pins at a tap of the net in volts, with its place.

    currents maps each group to the current it draws from (vcc) or returns to
    (vss) the rail; each TopVia1 cut under the rail in the group's box takes an
    equal share. Both are solved as currents into the rail, which gives the
    VCC drop and the VSS rise with one sign.
    """
    regions, pins, cuts = net_regions(layout, top, name)
    grid = Grid(layout, regions, sheet)
    for cut in cuts:
        grid.add_cut(cut.bbox().center(), 1.0 / sheet[JOINING_VIA[0]])
    fixed = np.concatenate([grid.nodes_in(metal, region) for metal, region in pins.items()])

    places = instances(layout, top)
    taps = [cut.bbox().center() for cut in flat_region(layout, top, TAP_VIA[1]).each()]
    injected = np.zeros(grid.count)
    tapped = []
    for group, current in currents.items():
        if group not in places:
            raise RailError(f"{name}: no drawn place for {group}")
        inside = [point for point in taps if places[group].contains(point)]
        nodes = [(grid.node("TopMetal1", point), point) for point in inside]
        nodes = [(node, point) for node, point in nodes if node >= 0]
        if not nodes and current != 0:
            raise RailError(f"{name}: {group} draws {current * 1e3:.2f} mA but has no TopVia1 under the rail")
        share = current / max(len(nodes), 1)
        for node, point in nodes:
            injected[node] += share
            tapped.append((node, share, group, point))
    potential = solve(grid, fixed, injected)
    via = sheet[TAP_VIA[0]]
    worst = max(tapped, key=lambda item: potential[item[0]] + item[1] * via, default=None)
    if worst is None:
        raise RailError(f"{name}: no tap")
    node, share, group, point = worst
    return (potential[node] + share * via, group,
            (point.x * layout.dbu, point.y * layout.dbu), len(tapped), len(cuts))


# -----------------------------------------------------------------------------
# Currents from the extracted block
# -----------------------------------------------------------------------------

MUX_NET = re.compile(r"^xfinal([a-z0-9]+?)_")
BIAS_COPY_NETS = {"bias", "bias_vss", "copy_mirror", "tail_bias"}


def device_terminals(tokens):
    """Terminals of an X card: the tokens before its model name."""
    plain = [token for token in tokens[1:] if "=" not in token]
    return plain[:-1]


def group_of(nets):
    for net in nets:
        match = MUX_NET.match(net)
        if match:
            return match.group(1)
    inner = [net for net in nets if net not in SUPPLIES]
    if inner and all(net in BIAS_COPY_NETS for net in inner):
        return "bias copy"
    return "buffer"


def instrument(text, cell="final_stage"):
    """Netlist with a 0 V ammeter in every vcc and vss terminal of cell.

    Returns the text and the ammeters as (name, supply, group).
    """
    out, meters = [], []
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        lowered = [token.lower() for token in tokens]
        if lowered[:2] == [".subckt", cell]:
            inside = True
        elif lowered[:1] == [".ends"]:
            inside = False
        if not inside or not tokens or not lowered[0].startswith("x"):
            out.append(line)
            continue
        terminals = device_terminals(tokens)
        group = group_of([net.lower() for net in terminals])
        for position, net in enumerate(terminals):
            if net.lower() in SUPPLIES:
                meter = f"vam{len(meters)}"
                node = f"{net.lower()}_{meter}"
                tokens[1 + position] = node
                supply = net.lower()
                ends = f"{supply} {node}" if supply == "vcc" else f"{node} {supply}"
                out.append(f"{meter} {ends} 0")
                meters.append((meter, supply, group))
        out.append(" ".join(tokens))
    if not meters:
        raise RailError(f"no vcc or vss terminal in {cell}")
    return "\n".join(out) + "\n", meters


def ports_of(text, cell="final_stage"):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        tokens = line.split()
        if [token.lower() for token in tokens[:2]] == [".subckt", cell]:
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise RailError(f"no subcircuit {cell}")


def operating_deck(header, netlist_file, ports, vcc):
    """Operating point of the block, driven and loaded as in the edge bench."""
    vdie = vcc - DIE_DROP
    lines = ["* rail check operating point",
             f".include {header}",
             f".include {ROOT / 'cells' / 'bias.sp'}",
             f".include {netlist_file}",
             f"VCC   vcc  0  {vdie:.4f}",
             "VSS   vss  0  0",
             f"VCL   vcl  0  {vdie - 0.3:.4f}",
             "IREF  vcc  iref  100u",
             "RREF  vcc  iref  1Meg",
             "XBIAS iref bias bias_ready vcc vss vss bias",
             ".nodeset v(bias)=0.92 v(iref)=0.92",
             # Without a start for the ready flag the first Newton steps of the
             # whole deck meet a singular matrix. Its nodes at the bias cell's
             # own operating point, VCC on die, set with the reference present.
             f".nodeset v(xbias.pg)={vdie - 1.49:.3f} v(xbias.tg)={vdie - 0.90:.3f} v(xbias.sense)=0.06",
             ".nodeset v(xbias.s1)=0.046 v(xbias.s2)=0.033 v(xbias.s3)=0.022 v(xbias.s4)=0.011",
             f".nodeset v(xbias.extra)={vdie:.4f} v(xbias.ok)={vdie:.4f} v(xbias.xc1.1)={vdie:.4f}",
             ".nodeset v(xbias.rb)=0 v(bias_ready)=0",
             f"VCKP  ck8_p_src 0 {vdie + 0.17 - 0.95:.4f}",
             f"VCKN  ck8_n_src 0 {vdie + 0.17 - 1.25:.4f}",
             "RCKP  ck8_p_src ck8_p 50",
             "RCKN  ck8_n_src ck8_n 50"]
    nets = []
    for port in ports:
        if port in ("vcc", "vss", "bias", "ck8_p", "ck8_n"):
            nets.append(port)
        elif port == "bias_vss":
            nets.append("vss")
        elif re.match(r"^on_(pre|main|post2|post)$", port):
            tap = port[3:]
            lines.append(f"V{port} {port}_src 0 {vdie:.4f}")
            lines.append(f"R{port} {port}_src {port} 50k")
            lines.append(f"Ven_{tap} en_{tap} 0 {vdie:.4f}")
            nets.append(port)
        elif re.match(r"^(pre|main|post2|post)[eo](msb|lsb)_[pn]$", port):
            level = vdie if port.endswith("_p") else vdie - 0.3
            lines.append(f"V{port} {port}_src 0 {level:.4f}")
            lines.append(f"R{port} {port}_src {port} 340")
            nets.append(port)
        elif re.match(r"^(pre|main|post2|post)(msb|lsb)_[pn]$", port):
            nets.append(port)
        else:
            raise RailError(f"final_stage port {port} has no drive in the rail check")
    lines.append("XFS " + " ".join(nets) + " final_stage")

    # predriver bases: 16 running pairs on each output, switched as the
    # predriver switches a pair, so that they can follow their tap off
    lines += [".subckt rail_predriver a b vcl vss bias en",
              "XQA vcl a emitter vss npn13G2 Nx=1",
              "XQB vcl b emitter vss npn13G2 Nx=1",
              "XMS emitter en tail vss sg13_hv_nmos w=40u l=0.5u ng=4",
              "XM1 tail bias vss vss sg13_hv_nmos w=80u l=0.5u ng=8",
              "XMK emitter bias vss vss sg13_hv_nmos w=0.5u l=5u",
              ".ends rail_predriver"]
    for port in ports:
        match = re.match(r"^(pre|main|post2|post)(msb|lsb)_p$", port)
        if match:
            base = port[:-2]
            enable = f"en_{match.group(1)}" if f"on_{match.group(1)}" in ports else "vcc"
            lines.append(f"XP{base} {base}_p {base}_n vcl vss bias {enable} rail_predriver m=16")
    return "\n".join(lines) + "\n"


OFF_TAP = "post2"
OFF_MARK = "second point with the tap off:"


def number(text):
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise RailError(f"operating point printed {text!r} for a number")
    return value


def meter_values(log, meters):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\.xfs\.(vam\d+)#branch\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = number(match.group(2))
    missing = [meter for meter, _, _ in meters if meter not in values]
    if missing:
        raise RailError(f"operating point printed no current for {len(missing)} ammeters")
    currents = {supply: {} for supply in SUPPLIES}
    for meter, supply, group in meters:
        currents[supply][group] = currents[supply].get(group, 0.0) + values[meter]
    return currents


def measure_currents(run_dir, header, netlist, vcc, off_tap=OFF_TAP):
    """Current of each group on each supply from the extracted block's operating point.

    A second point follows with off_tap's enable and its predriver pairs low.
    Returns the currents of both points and the second point's output levels
    over vcl, the Vbc of the disabled predriver pairs.
    """
    text = Path(netlist).read_text()
    ports = ports_of(text)
    if f"on_{off_tap}" not in ports:
        raise RailError(f"final_stage has no enable on_{off_tap}")
    instrumented, meters = instrument(text)
    (run_dir / "rail_netlist.sp").write_text(instrumented)
    deck = operating_deck(header, run_dir / "rail_netlist.sp", ports, vcc)

    # The eight-mux block's point at slow met a singular matrix and a NaN in
    # the self-heating network, so it starts from the point without it.
    cool, _ = spice_start.without_self_heating(deck)
    nodesets = spice_start.start_point(str(run_dir), "rail_start", cool)
    prints = [f"print v.xfs.{meter}#branch" for meter, _, _ in meters]
    outputs = [f"{off_tap}{bit}_{side}" for bit in ("msb", "lsb") for side in ("p", "n")]
    levels = [f"print v({output}) - v(vcl)" for output in outputs]
    deck += "\n".join([*nodesets, ".control", "op", *prints,
                       f"alter von_{off_tap} = 0", f"alter ven_{off_tap} = 0", "op",
                       f"echo {OFF_MARK} {off_tap}", *prints, *levels,
                       "quit 0", ".endc", ".end"]) + "\n"
    (run_dir / "rail_op.sp").write_text(deck)
    return read_points(spice_start.run(str(run_dir), "rail_op.sp"), meters, off_tap)


def read_points(log, meters, off_tap=OFF_TAP):
    """Currents of both points and the highest off output over vcl, from the log."""
    mark = f"{OFF_MARK} {off_tap}"
    if mark not in log:
        raise RailError("the second operating point did not run")
    first, second = log.split(mark, 1)
    vbc = []
    for bit in ("msb", "lsb"):
        for side in ("p", "n"):
            output = f"{off_tap}{bit}_{side}"
            match = re.search(rf"^\s*v\({output}\)\s*-\s*v\(vcl\)\s*=\s*(\S+)", second, re.M)
            if not match:
                raise RailError(f"second operating point printed no level of {output}")
            vbc.append(number(match.group(1)))
    return meter_values(first, meters), meter_values(second, meters), max(vbc)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 2:
        print("usage: rail_check.py LAYOUT.gds", file=sys.stderr)
        return 2
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCC", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"rail_check: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    res_corner = os.environ.get("SIGNOFF_RES", "typ")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    try:
        layout, top = read_layout(ROOT / argv[1])
        sheet, source = resistances(res_corner, temperature)
        currents, off_currents, off_vbc = measure_currents(
            run_dir, Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(), vcc)
        print(f"corner {corner}, {temperature:g} C, resistances from {source} at the corner's temperature:")
        for name, value in sheet.items():
            unit = "ohm/sq" if name in METALS else "ohm a cut"
            print(f"  {name:<10} {value:.4f} {unit}")
        print("currents from the operating point of the extracted block (ammeter in each supply terminal, "
              "driven as in the edge bench):")
        for group in sorted(set(currents["vcc"]) | set(currents["vss"])):
            print(f"  {group:<10} vcc {currents['vcc'].get(group, 0) * 1e3:7.3f} mA  "
                  f"vss {currents['vss'].get(group, 0) * 1e3:7.3f} mA")
        total = sum(currents["vcc"].values())
        print(f"block_vcc_current_ma = {total * 1e3:.3f}")
        figures = {}
        for supply, figure in (("vcc", "vcc_drop_mv"), ("vss", "vss_rise_mv")):
            drop, group, (x, y), taps, joins = rail_drop(layout, top, supply, currents[supply], sheet)
            print(f"{supply}: {taps} TopVia1 taps, {joins} TopVia2 cuts; worst at {group} tap x {x:.2f} um, "
                  f"y {y:.2f} um")
            figures[figure] = drop * 1e3
        for figure, value in figures.items():
            print(f"{figure} = {value:.3f}")

        off_muxes = [f"{OFF_TAP}{bit}" for bit in ("msb", "lsb")]
        missing = [group for group in off_muxes if group not in off_currents["vcc"]]
        if missing:
            raise RailError(f"no vcc ammeter in {', '.join(missing)}")
        print(f"second operating point with {OFF_TAP} off (enable and its predriver pairs low):")
        for group in off_muxes:
            print(f"  {group:<10} vcc {off_currents['vcc'][group] * 1e6:9.4f} uA")
        print(f"block_vcc_current_{OFF_TAP}_off_ma = {sum(off_currents['vcc'].values()) * 1e3:.3f}")
        print(f"disabled predriver pairs on the off tap: Vbc {off_vbc:.3f} V (output over vcl)")
        print(f"off_tap_current_ua = {sum(off_currents['vcc'][group] for group in off_muxes) * 1e6:.4f}")
    except (RailError, spice_start.SpiceError, OSError) as error:
        print(f"rail_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
