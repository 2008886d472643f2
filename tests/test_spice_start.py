# =============================================================================
# test_spice_start.py  self-heating copies and operating point nodes
# =============================================================================

import pytest

import spice_start
from spice_start import SpiceError

CELLS = """* cells
.subckt pair a b c vss
XQ1   c  a  e  vss  npn13G2 Nx=1        ; one emitter
XQ2   c  b
+     e  vss npn13G2 Nx=2
XM1   e  b  vss vss sg13_hv_nmos w=1u l=0.5u
* XQ9 c a e vss npn13G2
.ends pair
"""


# -----------------------------------------------------------------------------
# Self-heating off
# -----------------------------------------------------------------------------

def test_every_npn_instance_changed():
    text, count = spice_start.without_self_heating(CELLS)
    lines = text.splitlines()
    assert count == 2
    assert lines[2] == "XQ1   c  a  e  vss  npn13G2 Nx=1 selft=0  ; one emitter"
    assert lines[4] == "+     e  vss npn13G2 Nx=2 selft=0"
    assert lines[5] == CELLS.splitlines()[5]
    assert lines[6] == "* XQ9 c a e vss npn13G2"


def test_instance_with_own_selft_fails():
    with pytest.raises(SpiceError, match="selft"):
        spice_start.without_self_heating("XQ1 c b e 0 npn13G2 selft=1\n")


def test_cool_deck_replaces_only_netlists_with_npn(tmp_path):
    (tmp_path / "cells.sp").write_text(CELLS)
    (tmp_path / "plain.sp").write_text(".subckt r a b\nR1 a b 1k\n.ends r\n")
    deck = "title\n.include plain.sp\n.include cells.sp\nX1 a b c 0 pair\n"
    text, count = spice_start.cool_deck(deck, str(tmp_path), "cool")
    lines = text.splitlines()
    assert count == 2
    assert lines[1] == ".include plain.sp"
    copy = lines[2].split()[1]
    assert copy.startswith(str(tmp_path)) and copy != str(tmp_path / "cells.sp")
    assert "selft=0" in open(copy).read()
    assert "selft" not in (tmp_path / "cells.sp").read_text()


def test_cool_deck_without_npn_or_netlist_fails(tmp_path):
    (tmp_path / "plain.sp").write_text("R1 a b 1k\n")
    with pytest.raises(SpiceError, match="no npn13G2"):
        spice_start.cool_deck("title\n.include plain.sp\n", str(tmp_path), "cool")
    with pytest.raises(SpiceError, match="does not exist"):
        spice_start.cool_deck("title\n.include absent.sp\n", str(tmp_path), "cool")


# -----------------------------------------------------------------------------
# Node files
# -----------------------------------------------------------------------------

NODES = """* Intermediate Transient Solution
* Circuit: case
.ic v(vcc) = 2.375
.ic v(xa.xq1.t) = 0
.ic v(xa.tail) = -1.5e-03
"""


def test_nodes_read_as_nodesets(tmp_path):
    path = tmp_path / "case.nodes"
    path.write_text(NODES)
    nodes = spice_start.read_nodes(str(path))
    assert nodes == {"vcc": 2.375, "xa.xq1.t": 0.0, "xa.tail": -1.5e-3}
    assert spice_start.nodeset_lines(nodes) == [".nodeset v(vcc)=2.375 v(xa.xq1.t)=0 v(xa.tail)=-0.0015"]


def test_nodesets_split_over_lines():
    lines = spice_start.nodeset_lines({f"n{k}": 1.0 for k in range(20)})
    assert len(lines) == 3
    assert sum(line.count("v(") for line in lines) == 20


def test_garbled_or_missing_node_file_fails(tmp_path):
    path = tmp_path / "case.nodes"
    path.write_text(NODES.replace("= 2.375", "= 2.3x5"))
    with pytest.raises(SpiceError, match="garbled"):
        spice_start.read_nodes(str(path))
    path.write_text(NODES.replace(".ic v(vcc)", "v(vcc)"))
    with pytest.raises(SpiceError, match="garbled"):
        spice_start.read_nodes(str(path))
    path.write_text("* nothing\n")
    with pytest.raises(SpiceError, match="no node"):
        spice_start.read_nodes(str(path))
    with pytest.raises(SpiceError, match="not written"):
        spice_start.read_nodes(str(tmp_path / "absent.nodes"))


def test_node_beyond_any_supply_fails(tmp_path):
    path = tmp_path / "case.nodes"
    path.write_text(NODES.replace("-1.5e-03", "3.2e+07"))
    with pytest.raises(SpiceError, match="xa.tail"):
        spice_start.read_nodes(str(path))


# -----------------------------------------------------------------------------
# Whole start in ngspice
# -----------------------------------------------------------------------------

@pytest.mark.ngspice
def test_start_point_in_ngspice(tmp_path, ngspice):
    import os
    from test_npn_stress import MODELS
    (tmp_path / "cells.sp").write_text(".subckt stage b c vss\nXQ1 c b e vss npn13G2 Nx=1\n"
                                       "RE e vss 1k\n.ends stage\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    body = "\n".join(["start case", f".lib {os.path.join(MODELS, 'cornerHBT.lib')} hbt_typ",
                      ".include cells.sp", "Vcc vcc 0 2.5", "Vb b 0 1.8", "RC vcc c 1k",
                      "XS b c 0 stage", ""])
    lines = spice_start.start_point(str(tmp_path), "case_start", body)
    nodes = dict(item.split("=") for line in lines for item in line.split()[1:])
    # 0.9 V or so on the emitter, so about 0.9 mA and 1.6 V on the collector
    assert 0.75 < float(nodes["v(xs.e)"]) < 1.0
    assert float(nodes["v(c)"]) == pytest.approx(2.5 - float(nodes["v(xs.e)"]), abs=0.05)
    assert float(nodes["v(xs.xq1.t)"]) == 0


@pytest.mark.ngspice
def test_start_point_tries_room_temperature_then_fails(tmp_path, ngspice):
    import os
    from test_npn_stress import MODELS
    (tmp_path / "cells.sp").write_text(".subckt stage b c vss\nXQ1 c b e vss npn13G2 Nx=1\n"
                                       "RE e vss 1k\n.ends stage\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    # the source has no value at 125 C, so neither start can succeed there
    body = "\n".join(["start case", f".lib {os.path.join(MODELS, 'cornerHBT.lib')} hbt_typ",
                      ".include cells.sp", ".temp 125", "Vcc vcc 0 2.5", "Vb b 0 1.8",
                      "RC vcc c 1k", "XS b c 0 stage", "Bbad bad 0 V=1/(temper-125)",
                      "Rbad bad 0 1k", ""])
    with pytest.raises(SpiceError, match="from the 25 C solution too"):
        spice_start.start_point(str(tmp_path), "case_start", body)
    room = (tmp_path / "case_start_room.sp").read_text()
    assert ".temp 25" in room
    assert (tmp_path / "case_start_room.nodes").is_file()
