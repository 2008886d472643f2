# =============================================================================
# test_rail_check.py  rail network, taps and currents of the rail check
# =============================================================================

import sys
from pathlib import Path

import pytest

klayout_db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import rail_check  # noqa: E402

SHEET = {"TopMetal1": 0.02, "TopMetal2": 0.01, "TopVia1": 0.0, "TopVia2": 1.0}
CURRENT = 10e-3


# -----------------------------------------------------------------------------
# Drawn cases
# -----------------------------------------------------------------------------

def drawing(path, strip, pins, taps, label="vcc", parts=(("ck8_buffer", (0, -5, 100, 7)),)):
    """A TopMetal1 strip with pins and TopVia1 taps, in um, and part cells."""
    db = klayout_db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("final_stage")
    metal = layout.layer(126, 0)
    pin = layout.layer(126, 2)
    cut = layout.layer(125, 0)
    top.shapes(metal).insert(db.DBox(*strip))
    for box in pins:
        top.shapes(pin).insert(db.DBox(*box))
        top.shapes(pin).insert(db.DText(label, db.DTrans((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)))
    for x, y in taps:
        top.shapes(cut).insert(db.DBox(x - 0.21, y - 0.21, x + 0.21, y + 0.21))
    for name, (x1, y1, x2, y2) in parts:
        part = layout.create_cell(name)
        part.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, x2 - x1, y2 - y1))
        top.insert(db.DCellInstArray(part.cell_index(), db.DTrans(db.DVector(x1, y1))))
    layout.write(str(path))
    return rail_check.read_layout(path)


def drop(layout, top, currents, sheet=SHEET, net="vcc"):
    return rail_check.rail_drop(layout, top, net, currents, sheet)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_strip_fed_at_one_end(tmp_path):
    layout, top = drawing(tmp_path / "strip.gds", (0, 0, 100, 0.5), [(0, 0, 0.5, 0.5)], [(99.7, 0.25)])
    value, group, place, taps, _ = drop(layout, top, {"buffer": CURRENT})

    # pixel centres 0.25 and 99.75 um, one pixel wide
    expected = CURRENT * SHEET["TopMetal1"] * 99.5 / 0.5
    assert value == pytest.approx(expected, rel=0.01)
    assert group == "buffer" and taps == 1
    assert place[0] == pytest.approx(99.7)


def test_tap_via_adds_its_share(tmp_path):
    layout, top = drawing(tmp_path / "strip.gds", (0, 0, 100, 0.5), [(0, 0, 0.5, 0.5)],
                          [(99.0, 0.25), (99.7, 0.25)])
    sheet = dict(SHEET, TopVia1=1.0)
    value = drop(layout, top, {"buffer": CURRENT}, sheet)[0]
    # the whole current to 99.25 um, half of it on to 99.75 um and its cut
    expected = SHEET["TopMetal1"] / 0.5 * (CURRENT * 99.0 + CURRENT / 2 * 0.5) + CURRENT / 2 * 1.0
    assert value == pytest.approx(expected, rel=0.01)


def test_strip_fed_at_both_ends(tmp_path):
    layout, top = drawing(tmp_path / "strip.gds", (0, 0, 100, 0.5), [(0, 0, 0.5, 0.5), (99.5, 0, 100, 0.5)],
                          [(25.1, 0.25)])
    value = drop(layout, top, {"buffer": CURRENT})[0]

    # two branches in parallel: 25.0 um to the left pin, 74.5 um to the right
    left, right = 25.0, 74.5
    expected = CURRENT * SHEET["TopMetal1"] / 0.5 * left * right / (left + right)
    assert value == pytest.approx(expected, rel=0.01)
    assert value < CURRENT * SHEET["TopMetal1"] / 0.5 * left


def test_worst_place_follows_the_larger_current(tmp_path):
    parts = (("ck8_buffer", (0, -5, 50, 7)), ("bias_copy", (50, -5, 100, 7)))
    layout, top = drawing(tmp_path / "middle.gds", (0, 0, 100, 0.5), [(49.75, 0, 50.25, 0.5)],
                          [(10.1, 0.25), (89.9, 0.25)], parts=parts)
    first = drop(layout, top, {"buffer": 2 * CURRENT, "bias copy": CURRENT})
    second = drop(layout, top, {"buffer": CURRENT, "bias copy": 2 * CURRENT})
    assert first[1] == "buffer" and first[2][0] == pytest.approx(10.1)
    assert second[1] == "bias copy" and second[2][0] == pytest.approx(89.9)
    assert first[0] == pytest.approx(second[0], rel=0.01)


def test_vss_rise_reads_the_vss_pins(tmp_path):
    layout, top = drawing(tmp_path / "vss.gds", (0, 0, 100, 0.5), [(0, 0, 0.5, 0.5)], [(99.7, 0.25)], label="vss")
    value = drop(layout, top, {"buffer": CURRENT}, net="vss")[0]
    assert value == pytest.approx(CURRENT * SHEET["TopMetal1"] * 99.5 / 0.5, rel=0.01)
    with pytest.raises(rail_check.RailError, match="no pin labelled vcc"):
        drop(layout, top, {"buffer": CURRENT}, net="vcc")


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_layout_fails(tmp_path):
    with pytest.raises(rail_check.RailError, match="no layout"):
        rail_check.read_layout(tmp_path / "absent.gds")


def test_garbled_layout_fails():
    with pytest.raises(rail_check.RailError, match="unreadable"):
        rail_check.read_layout(CASES / "rail_garbled.gds")


def test_part_tapped_only_off_the_fed_rail_fails(tmp_path):
    parts = (("ck8_buffer", (0, -5, 100, 7)), ("bias_copy", (0, 15, 100, 25)))
    layout, top = drawing(tmp_path / "apart.gds", (0, 0, 100, 0.5), [(0, 0, 0.5, 0.5)], [(99.7, 0.25)], parts=parts)
    db = klayout_db
    top.shapes(layout.layer(126, 0)).insert(db.DBox(0, 20, 100, 22))
    top.shapes(layout.layer(125, 0)).insert(db.DBox(49.79, 20.79, 50.21, 21.21))
    value = drop(layout, top, {"buffer": CURRENT})[0]
    assert value == pytest.approx(CURRENT * SHEET["TopMetal1"] * 99.5 / 0.5, rel=0.01)
    with pytest.raises(rail_check.RailError, match="no TopVia1 under the rail"):
        drop(layout, top, {"buffer": CURRENT, "bias copy": CURRENT})


def test_part_not_drawn_fails(tmp_path):
    layout, top = drawing(tmp_path / "strip.gds", (0, 0, 100, 0.5), [(0, 0, 0.5, 0.5)], [(99.7, 0.25)])
    with pytest.raises(rail_check.RailError, match="no drawn place"):
        drop(layout, top, {"premsb": CURRENT})


def test_kit_file_missing_fails(tmp_path):
    with pytest.raises(rail_check.RailError, match="no kit file"):
        rail_check.resistances("typ", 25, typical_file=tmp_path / "none.itf")


def test_kit_values_scale_with_temperature():
    if not rail_check.TYPICAL_FILE.is_file() or not rail_check.WORST_FILE.is_file():
        pytest.fail("kit files for the rail check are missing")
    typical, _ = rail_check.resistances("typ", 25)
    worst, _ = rail_check.resistances("wcs", 125)
    assert typical["TopMetal1"] == pytest.approx(0.018)
    assert typical["TopVia2"] == pytest.approx(1.1)
    assert worst["TopMetal1"] == pytest.approx(0.021 * 1.37)
    assert worst["TopMetal2"] == pytest.approx(0.0145 * 1.38)


# -----------------------------------------------------------------------------
# Ammeters
# -----------------------------------------------------------------------------

NETLIST = """* block
.subckt final_stage a vcc vss bias
X1 xfinalpremsb_q_top vcc vss rppd l=0.5u w=24u b=0
X2 xfinalpremsb_sel_tail tail_bias vss vss sg13_hv_nmos w=10u l=0.5u m=120
X3 tail_g tail_g vss vss sg13_hv_nmos w=10u l=0.5u m=10
X5 xfinalpost2lsb_sel_e tail_bias vss vss sg13_hv_nmos w=10u l=0.5u m=3
X4 tail_bias tail_bias vss vss sg13_hv_nmos w=10u l=0.5u m=6
C1 vcc vss 1f
.ends final_stage
"""


def test_ammeters_group_by_part():
    text, meters = rail_check.instrument(NETLIST)
    groups = [(supply, group) for _, supply, group in meters]
    assert groups == [("vcc", "premsb"), ("vss", "premsb"),
                      ("vss", "premsb"), ("vss", "premsb"),
                      ("vss", "buffer"), ("vss", "buffer"),
                      ("vss", "post2lsb"), ("vss", "post2lsb"),
                      ("vss", "bias copy"), ("vss", "bias copy")]
    assert "vam0 vcc vcc_vam0 0" in text
    assert "vam1 vss_vam1 vss 0" in text
    assert "C1 vcc vss 1f" in text


def test_netlist_without_supplies_fails():
    with pytest.raises(rail_check.RailError, match="no vcc or vss"):
        rail_check.instrument(".subckt final_stage a b\nX1 a b rppd w=1u l=1u\n.ends\n")


# -----------------------------------------------------------------------------
# Operating-point deck
# -----------------------------------------------------------------------------

def test_deck_drives_every_port_of_eight_muxes(tmp_path):
    ports = rail_check.ports_of((ROOT / "cells" / "final_stage.sp").read_text())
    deck = rail_check.operating_deck(tmp_path / "header.spice", tmp_path / "block.sp", ports, 2.5)
    inputs = [line for line in deck.splitlines() if line.startswith("V") and line.split()[0][1:] in ports]
    enables = [line for line in inputs if line.startswith("Von_")]
    loads = [line for line in deck.splitlines() if line.startswith("XP")]
    assert len(inputs) == 36
    assert [line.split()[0] for line in enables] == ["Von_pre", "Von_main", "Von_post", "Von_post2"]
    assert all(line.split()[-1] == "2.3300" for line in enables)
    assert len(loads) == 8
    # each output's predriver pairs follow their own tap's enable
    assert any(line.startswith("XPpost2lsb post2lsb_p post2lsb_n vcl vss bias en_post2 ") for line in loads)
    assert any(line.startswith("XPmainmsb mainmsb_p mainmsb_n vcl vss bias en_main ") for line in loads)
    block = next(line for line in deck.splitlines() if line.startswith("XFS "))
    assert block.split()[1:-1] == [port if port != "bias_vss" else "vss" for port in ports]


def test_deck_refuses_an_unknown_port(tmp_path):
    with pytest.raises(rail_check.RailError, match="post3emsb_p has no drive"):
        rail_check.operating_deck(tmp_path / "header.spice", tmp_path / "block.sp",
                                  ["post3emsb_p", "vcc", "vss"], 2.5)


# -----------------------------------------------------------------------------
# Second operating point
# -----------------------------------------------------------------------------

METERS = [("vam0", "vcc", "post2msb"), ("vam1", "vcc", "post2lsb"), ("vam2", "vcc", "premsb"),
          ("vam3", "vss", "post2msb")]


def point_log(first, second, levels):
    lines = [f"v.xfs.{meter}#branch = {value:.6e}" for (meter, _, _), value in zip(METERS, first)]
    lines.append(f"{rail_check.OFF_MARK} post2")
    lines += [f"v.xfs.{meter}#branch = {value:.6e}" for (meter, _, _), value in zip(METERS, second)]
    for (bit, side), level in zip([(b, s) for b in ("msb", "lsb") for s in ("p", "n")], levels):
        lines.append(f"v(post2{bit}_{side}) - v(vcl) = {level:.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("levels, highest", [((0.29, 0.31, 0.30, 0.30), 0.31), ((0.30, 0.30, 0.31, 0.29), 0.31)])
def test_points_read_apart(levels, highest):
    log = point_log((0.012, 0.011, 0.013, 0.012), (2e-9, 5e-9, 0.013, 3e-9), levels)
    on, off, vbc = rail_check.read_points(log, METERS)
    assert on["vcc"]["post2msb"] == pytest.approx(0.012)
    assert on["vcc"]["post2lsb"] == pytest.approx(0.011)
    assert off["vcc"]["post2msb"] == pytest.approx(2e-9)
    assert off["vcc"]["post2lsb"] == pytest.approx(5e-9)
    assert off["vcc"]["premsb"] == pytest.approx(0.013)
    assert off["vss"]["post2msb"] == pytest.approx(3e-9)
    assert vbc == pytest.approx(highest)


def test_points_without_the_second_fail():
    log = point_log((0.012, 0.011, 0.013, 0.012), (2e-9, 5e-9, 0.013, 3e-9), (0.3,) * 4)
    with pytest.raises(rail_check.RailError, match="second operating point did not run"):
        rail_check.read_points(log.split(rail_check.OFF_MARK)[0], METERS)


def test_points_with_a_missing_meter_fail():
    log = point_log((0.012, 0.011, 0.013, 0.012), (2e-9, 5e-9, 0.013, 3e-9), (0.3,) * 4)
    first, second = log.split(rail_check.OFF_MARK)
    second = "\n".join(line for line in second.splitlines() if not line.startswith("v.xfs.vam1#"))
    with pytest.raises(rail_check.RailError, match="no current for 1 ammeters"):
        rail_check.read_points(first + rail_check.OFF_MARK + second, METERS)


def test_points_with_a_garbled_level_fail():
    log = point_log((0.012, 0.011, 0.013, 0.012), (2e-9, 5e-9, 0.013, 3e-9), (0.3,) * 4)
    log = log.replace("v(post2lsb_n) - v(vcl) = 3.000000e-01", "v(post2lsb_n) - v(vcl) = nan")
    with pytest.raises(rail_check.RailError, match="printed 'nan'"):
        rail_check.read_points(log, METERS)
