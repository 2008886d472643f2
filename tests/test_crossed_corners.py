# =============================================================================
# test_crossed_corners.py  crossed corner headers and bench printouts
# =============================================================================

import pytest

import crossed_corners
from crossed_corners import CrossedError

CROSSING = """
[[corner]]
name    = "mixed"
process = "ff"
vdd     = 1.14
temp    = 125
res     = "wcs"
cap     = "bcs"
hbt     = "typ"
params  = {vcc = 2.375}
"""


# -----------------------------------------------------------------------------
# Corner file and header
# -----------------------------------------------------------------------------

def test_header_takes_each_section_from_its_own_field(tmp_path):
    source = tmp_path / "crossed.toml"
    source.write_text(CROSSING)
    corner = crossed_corners.crossings(source)[0]
    text = crossed_corners.spice_header(corner, source)
    assert "cornerMOSlv.lib mos_ff" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerCAP.lib cap_bcs" in text
    assert "cornerHBT.lib hbt_typ" in text
    assert ".temp 125" in text
    assert ".param vdd=1.14" in text
    assert ".param vcc=2.375" in text
    assert "out_coil.sp" in text


def test_missing_passive_follows_the_process(tmp_path):
    source = tmp_path / "crossed.toml"
    source.write_text(CROSSING.replace('hbt     = "typ"\n', ""))
    assert crossed_corners.crossings(source)[0]["hbt"] == "bcs"


def test_missing_supply_is_refused(tmp_path):
    source = tmp_path / "crossed.toml"
    source.write_text(CROSSING.replace("params  = {vcc = 2.375}\n", ""))
    with pytest.raises(CrossedError):
        crossed_corners.crossings(source)


def test_unknown_process_is_refused(tmp_path):
    source = tmp_path / "crossed.toml"
    source.write_text(CROSSING.replace('"ff"', '"nokit"'))
    with pytest.raises(CrossedError):
        crossed_corners.crossings(source)


def test_empty_file_is_refused(tmp_path):
    source = tmp_path / "crossed.toml"
    source.write_text("# nothing\n")
    with pytest.raises(CrossedError):
        crossed_corners.crossings(source)


# -----------------------------------------------------------------------------
# Printout
# -----------------------------------------------------------------------------

def test_figures_places_and_failures():
    text = "\n".join(["min_db = 12.015",
                      "vbc_max_v = 0.403393 at xs2_o.db_n xs2_o.db_p xs2_o.xb2.hold",
                      "margin_time = 8.5e-09",
                      "margin_time = 9.5e-09",
                      "npn_stress = failed",
                      "Error: measure  margin_time  when(WHEN) : out of interval"])
    figures, places, errors = crossed_corners.read_figures(text, "rlm failed: no operating point")
    assert figures["min_db"] == pytest.approx(12.015)
    assert figures["vbc_max_v"] == pytest.approx(0.403393)
    assert places["vbc_max_v"] == "xs2_o.db_n xs2_o.db_p xs2_o.xb2.hold"
    assert figures["margin_time"] == pytest.approx(9.5e-9)
    assert "npn_stress" not in figures
    assert errors[0] == "rlm failed: no operating point"
    assert "npn_stress = failed" in errors
    assert len(errors) == 3


def test_garbled_figure_is_not_read():
    figures, _, _ = crossed_corners.read_figures("min_db = 1x2\nr_ohm = \n")
    assert figures == {}


# -----------------------------------------------------------------------------
# Drawn cells and lane options
# -----------------------------------------------------------------------------

LANE_CONFIG = """
[[bench]]
name    = "lane"
command = "python3 benches/lane.py"
cell    = ["bias", "final_stage"]

[[cell]]
name      = "final_stage"
extracted = "{extracted}"
"""


def test_drawn_cell_comes_from_its_extraction(tmp_path):
    extracted = tmp_path / "final_stage_merged.spice"
    extracted.write_text(".subckt final_stage a b\nR1 a b 1k\n.ends final_stage\n")
    config = tmp_path / "lane.toml"
    config.write_text(LANE_CONFIG.format(extracted=extracted))
    text = crossed_corners.bench_netlist("lane", config)
    assert text.count(".subckt final_stage") == 1
    assert "R1 a b 1k" in text
    assert ".subckt bias " in text


def test_missing_extraction_is_refused(tmp_path):
    config = tmp_path / "lane.toml"
    config.write_text(LANE_CONFIG.format(extracted=tmp_path / "absent.spice"))
    with pytest.raises(CrossedError):
        crossed_corners.bench_netlist("lane", config)
