# =============================================================================
# test_merge_fingers.py  parallel fingers of an extraction as one device
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted
.subckt cell a b vss
X0 vss g a vss sg13_hv_nmos ad=1p pd=3u as=2p ps=5u w=10u l=0.5u pre_layout=0
X1 a g vss vss sg13_hv_nmos ad=4p pd=7u as=8p ps=11u w=10u l=0.5u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=1p pd=3u as=1p ps=3u w=5u l=0.5u pre_layout=0
X3 b vss vss rppd l=1u w=2u b=0
Cw0 a b 1.5e-15
.ends cell
"""


def merged_cards(text):
    out, before, after = merge_fingers.merge(text)
    return out, before, after, {line.split()[0]: line.split() for line in out.splitlines()
                                if "sg13_hv_nmos" in line}


def test_fingers_merge_with_sides_kept_apart():
    out, before, after, cards = merged_cards(EXTRACTED)
    assert (before, after) == (3, 2)
    words = cards["X0"]
    # drain on a, source on the bulk node, although the first finger came reversed
    assert words[1:6] == ["a", "g", "vss", "vss", "sg13_hv_nmos"]
    params = dict(word.split("=") for word in words[6:])
    assert params["w"] == "10u" and params["m"] == "2" and params["l"] == "0.5u"
    assert params["pre_layout"] == "0" and "ng" not in params
    # X0 reversed: its source side (2p, 5u) is the drain a; areas are the mean of a finger
    assert float(params["ad"]) == pytest.approx((2e-12 + 4e-12) / 2)
    assert float(params["as"]) == pytest.approx((1e-12 + 8e-12) / 2)
    assert float(params["pd"]) == pytest.approx((5e-6 + 7e-6) / 2)
    assert float(params["ps"]) == pytest.approx((3e-6 + 11e-6) / 2)


def test_other_widths_and_cards_stay():
    out, before, after, cards = merged_cards(EXTRACTED)
    assert dict(word.split("=") for word in cards["X2"][6:])["m"] == "1"
    assert "X3 b vss vss rppd l=1u w=2u b=0" in out
    assert "Cw0 a b 1.5e-15" in out
    assert out.index("X0 ") < out.index("X2 ") < out.index("X3 ")


def test_continuation_lines_are_joined():
    text = EXTRACTED.replace(" w=10u l=0.5u pre_layout=0\nX1", "\n+ w=10u l=0.5u pre_layout=0\nX1")
    assert merged_cards(text)[1:3] == (3, 2)


@pytest.mark.parametrize("bad, match", [("ad=4p pd=7u as=8p", "cannot read"),
                                        ("ad=4p pd=7u as=8p ps=11u w=10u", "no l"),
                                        ("ad=4p pd=7u as=8p ps=11u w=1x0u l=0.5u", "cannot read the number")])
def test_garbled_card_fails(bad, match):
    text = EXTRACTED.replace("ad=4p pd=7u as=8p ps=11u w=10u l=0.5u pre_layout=0",
                             bad + (" junk" if match == "cannot read" else ""))
    with pytest.raises(merge_fingers.MergeError, match=match):
        merge_fingers.merge(text)


def test_missing_file_and_no_fingers_fail(tmp_path):
    assert merge_fingers.main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "plain.spice").write_text(".subckt p a b\nR1 a b 1k\n.ends p\n")
    assert merge_fingers.main(["merge", str(tmp_path / "plain.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
