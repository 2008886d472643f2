# =============================================================================
# test_pam4.py  PRBS7, Gray map, line order and PWL stimulus
# =============================================================================

import pytest

import pam4


# -----------------------------------------------------------------------------
# PRBS7
# -----------------------------------------------------------------------------

def test_prbs7_first_bits():
    # b[n] = b[n-6] xor b[n-7] with the seven bits before b[0] all ones
    assert pam4.prbs7(20) == [int(b) for b in "00000010000011000010"]


def test_prbs7_period():
    bits = pam4.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[p:p + 127] != bits[:127] for p in range(1, 127))
    assert sum(bits[:127]) == 64


def test_prbs7_bad_seed():
    with pytest.raises(ValueError):
        pam4.prbs7(8, seed=0)


def test_symbols_from_bit_pairs():
    bits = pam4.prbs7(16)
    assert pam4.symbols(8) == [(bits[2 * k], bits[2 * k + 1]) for k in range(8)]
    assert pam4.symbols(4)[3] == (1, 0)
    assert pam4.symbols(254)[:127] == pam4.symbols(254)[127:]


# -----------------------------------------------------------------------------
# Gray map
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("symbol, index, level, msb, lsb", [
    ((0, 0), 0, -3, 0, 0),
    ((0, 1), 1, -1, 0, 1),
    ((1, 1), 2, +1, 1, 0),
    ((1, 0), 3, +3, 1, 1),
])
def test_gray_map(symbol, index, level, msb, lsb):
    assert pam4.level_index(symbol) == index
    assert pam4.level(symbol) == level
    assert pam4.binary_bits(symbol) == (msb, lsb)
    assert pam4.gray_from_index(index) == symbol


# -----------------------------------------------------------------------------
# Line order and tap streams
# -----------------------------------------------------------------------------

def test_line_order():
    symbol_list = pam4.symbols(32)
    lines = pam4.line_bits(symbol_list)
    assert len(lines) == 16
    for j in range(8):
        assert lines[j] == [pam4.binary_bits(symbol_list[k])[0] for k in (j, j + 8, j + 16, j + 24)]
        assert lines[8 + j] == [pam4.binary_bits(symbol_list[k])[1] for k in (j, j + 8, j + 16, j + 24)]


def test_tap_offsets():
    symbol_list = pam4.symbols(20)
    taps = pam4.tap_streams(symbol_list, fill=1)
    msb = [pam4.binary_bits(s)[0] for s in symbol_list]
    lsb = [pam4.binary_bits(s)[1] for s in symbol_list]
    assert taps["msb"]["main"] == msb
    assert taps["lsb"]["main"] == lsb
    for k in range(1, 19):
        assert taps["msb"]["pre"][k] == msb[k + 1]
        assert taps["msb"]["post"][k] == msb[k - 1]
        assert taps["lsb"]["pre"][k] == lsb[k + 1]
        assert taps["lsb"]["post"][k] == lsb[k - 1]
    for k in range(2, 20):
        assert taps["msb"]["post2"][k] == msb[k - 2]
        assert taps["lsb"]["post2"][k] == lsb[k - 2]
    assert taps["msb"]["pre"][-1] == 1 and taps["msb"]["post"][0] == 1
    assert taps["lsb"]["post2"][:2] == [1, 1] and len(taps["lsb"]["post2"]) == 20


# -----------------------------------------------------------------------------
# PWL stimulus
# -----------------------------------------------------------------------------

def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def test_pwl_edges():
    period, start, edge = 500e-12, 150e-12, 60e-12
    points = pam4.pwl_points([0, 1, 1, 0], period, start, edge, 0.0, 1.2)
    times = [t for t, _ in points]
    assert times == sorted(times)

    # Rising 50% at the bit boundary, 20-80% in exactly the edge time
    boundary = start + period
    assert value_at(points, boundary) == pytest.approx(0.6)
    ramp = edge / 0.6
    t20 = boundary - ramp / 2 + 0.2 * ramp
    t80 = boundary - ramp / 2 + 0.8 * ramp
    assert value_at(points, t20) == pytest.approx(0.24)
    assert value_at(points, t80) == pytest.approx(0.96)
    assert t80 - t20 == pytest.approx(edge)

    # Falling edge two bits later
    assert value_at(points, start + 3 * period) == pytest.approx(0.6)
    assert value_at(points, start + 3 * period + ramp) == pytest.approx(0.0)
    assert value_at(points, start + 2 * period) == pytest.approx(1.2)


@pytest.mark.parametrize("bits, edge, start", [([], 60e-12, 150e-12), ([0, 2], 60e-12, 150e-12),
                                               ([0, 1], 400e-12, 150e-12), ([0, 1], 60e-12, 0.0)])
def test_pwl_bad_input(bits, edge, start):
    with pytest.raises(ValueError):
        pam4.pwl_points(bits, 500e-12, start, edge, 0.0, 1.2)


def test_pwl_source_text(tmp_path):
    points = pam4.pwl_points([1, 0], 62.5e-12, 100e-12, 15e-12, -0.15, 0.15)
    text = pam4.pwl_source("VPRE", "pre_p", "0", points)
    lines = text.splitlines()
    assert lines[0] == "VPRE pre_p 0 PWL("
    assert lines[1] == "+ 0.000000e+00 0.150000"
    assert lines[-1] == "+ )"
    inline = pam4.pwl([1, 0], 62.5e-12, 100e-12, 15e-12, -0.15, 0.15).split()
    assert len(inline) == 2 * len(points)
    assert inline[:2] == ["0.000000e+00", "0.150000"]
    path = tmp_path / "pre.inc"
    pam4.write_pwl_file(str(path), "VPRE", "pre_p", "0", points)
    assert path.read_text().splitlines()[0].startswith("* generated by scripts/pam4.py")
