# =============================================================================
# test_ami.py  AMI transmitter model, corner table and AMI lane
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.parser import parse_ami_file_contents

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "ami"))

import ami_lane      # noqa: E402
import make_corners  # noqa: E402
import model_deck    # noqa: E402

CASE = ROOT / "tests" / "cases" / "ami_buffer.ibs"
SAMPLES_PER_BIT = 8


@pytest.fixture(scope="module")
def library():
    done = subprocess.run(["make", "-s", "ami"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"make ami failed: {done.stdout}{done.stderr}")
    return ami_lane.LIBRARY


def weights():
    counts = model_deck.counts_of_map(ROOT / "settings" / "tap_map.txt")
    return np.array(counts) / 16


def signed(counts):
    return " ".join(f"{count:+d}" for count in counts)


def build_with_map(folder, counts):
    """The library compiled as make ami does, with the committed fits and another tap map."""
    folder.mkdir(parents=True, exist_ok=True)
    flags = re.search(r"^AMI_FLAGS\s*:=\s*(.+)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert flags, "Makefile holds no AMI_FLAGS"
    (folder / "corners.h").write_text(make_corners.header_text(make_corners.committed_fits(), counts))
    shutil.copy(ROOT / "ami" / "pamdrv13_tx.cpp", folder)
    library = folder / "pamdrv13_tx.so"
    done = subprocess.run([os.environ.get("CXX", "g++"), *flags.group(1).split(), "-o", str(library),
                           str(folder / "pamdrv13_tx.cpp")], capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"compiling with tap map {counts} failed: {done.stderr}")
    return library


# Maps with a negative post2 and four unequal magnitudes, so a swapped or
# doubled tap shows, with their exact weights
FOUR_TAP_MAPS = {(-2, 10, -3, -1): (-0.125, 0.625, -0.1875, -0.0625),
                 (1, 9, -4, -2):   (0.0625, 0.5625, -0.25, -0.125)}


@pytest.fixture(scope="module", params=list(FOUR_TAP_MAPS), ids=signed)
def four_tap_library(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ami_map")
    return request.param, build_with_map(folder, request.param)


def started(library, corner="typical", impulse=None, samples_per_bit=SAMPLES_PER_BIT):
    """Model initialised on an impulse, sample interval 1 ps."""
    model = ami_lane.load_model(library)
    if impulse is None:
        impulse = np.zeros(64)
        impulse[5] = 1.0
    saved = ami_lane.DT, ami_lane.UI
    ami_lane.DT, ami_lane.UI = 1e-12, samples_per_bit * 1e-12
    try:
        message = ami_lane.initialise(model, corner, impulse)
    finally:
        ami_lane.DT, ami_lane.UI = saved
    return model, message


# -----------------------------------------------------------------------------
# Taps and levels of the library
# -----------------------------------------------------------------------------

def test_init_applies_taps_at_the_bit_spacing(library):
    model, message = started(library)
    out = np.array(model.initOut)
    expected = np.zeros(64)
    for k, weight in enumerate(weights()):
        expected[5 + k * SAMPLES_PER_BIT] = weight
    assert np.allclose(out, expected, atol=1e-12)
    assert out[5] < 0 and out[5 + 2 * SAMPLES_PER_BIT] < 0 and out[5 + SAMPLES_PER_BIT] > 0
    assert "corner typical" in message
    counts = model_deck.counts_of_map(ROOT / "settings" / "tap_map.txt")
    assert f"taps {signed(counts)} of 16 slices" in message
    assert ami_lane.library_taps(message) == counts


def test_getwave_gives_weighted_taps_of_a_pulse(library):
    model, _ = started(library)
    low, high = -0.5, 0.5
    wave = np.full(10 * SAMPLES_PER_BIT, low)
    wave[3 * SAMPLES_PER_BIT:4 * SAMPLES_PER_BIT] = high
    out, _, _ = model.getWave(wave, bits_per_call=2)
    baseline = low * weights().sum()
    per_bit = out.reshape(-1, SAMPLES_PER_BIT)
    assert np.allclose(per_bit, per_bit[:, :1])
    change = per_bit[:, 0] - baseline
    expected = np.zeros(10)
    expected[3:7] = (high - low) * weights()
    assert np.allclose(change, expected, atol=1e-12)


@pytest.mark.parametrize("samples_per_bit", [8, 3])
def test_four_taps_of_an_impulse_at_their_bit_delays(four_tap_library, samples_per_bit):
    counts, library = four_tap_library
    impulse = np.zeros(12 * samples_per_bit)
    impulse[5] = 1.0
    model, message = started(library, impulse=impulse, samples_per_bit=samples_per_bit)
    expected = np.zeros(len(impulse))
    for k, weight in enumerate(FOUR_TAP_MAPS[counts]):
        expected[5 + k * samples_per_bit] = weight
    assert np.allclose(np.array(model.initOut), expected, rtol=0, atol=1e-12)
    assert f"taps {signed(counts)} of 16 slices" in message
    assert ami_lane.library_taps(message) == counts


@pytest.mark.parametrize("samples_per_bit", [8, 3])
def test_four_taps_of_a_pulse_in_getwave(four_tap_library, samples_per_bit):
    counts, library = four_tap_library
    model, _ = started(library, samples_per_bit=samples_per_bit)
    wave = np.full(10 * samples_per_bit, -0.5)
    wave[3 * samples_per_bit:4 * samples_per_bit] = 0.5
    out, _, _ = model.getWave(wave, bits_per_call=2)
    per_bit = out.reshape(-1, samples_per_bit)
    assert np.allclose(per_bit, per_bit[:, :1], rtol=0, atol=1e-12)

    # outer levels are trimmed to exactly -0.5 and 0.5
    baseline = -0.5 * sum(counts) / 16
    expected = np.full(10, baseline)
    expected[3:7] += FOUR_TAP_MAPS[counts]
    assert np.allclose(per_bit[:, 0], expected, rtol=0, atol=1e-12)


def test_each_ideal_level_maps_to_its_trimmed_level(library):
    committed = ami_lane.read_corners()["slow"]["levels"]
    model, _ = started(library, "slow")
    for ideal, level in zip(ami_lane.IDEAL_LEVELS, committed):
        for sample in (ideal, ideal + 0.02):
            out, _, _ = model.getWave(np.full(4 * SAMPLES_PER_BIT, sample), bits_per_call=4)
            assert out[-1] == pytest.approx(level * weights().sum(), abs=1e-12)
    assert committed[0] == -0.5 and committed[3] == 0.5
    assert committed[0] < committed[1] < 0 < committed[2] < committed[3]


def test_unknown_corner_is_refused_with_the_corner_list(library):
    with pytest.raises(ami_lane.AmiError, match=r"unknown corner 'nokit'.*typical, slow, cold, fast"):
        started(library, "nokit")


def test_bit_time_off_the_sample_grid_is_refused(library):
    model = ami_lane.load_model(library)
    saved = ami_lane.DT, ami_lane.UI
    ami_lane.DT, ami_lane.UI = 1e-12, 7.5e-12
    try:
        with pytest.raises(ami_lane.AmiError, match="whole number of sample intervals"):
            ami_lane.initialise(model, "typical", np.ones(32))
    finally:
        ami_lane.DT, ami_lane.UI = saved


def test_a_library_that_does_not_load_fails(tmp_path):
    broken = tmp_path / "pamdrv13_tx.so"
    broken.write_text("not a shared object\n")
    with pytest.raises(ami_lane.AmiError, match="cannot load"):
        ami_lane.load_model(broken)
    with pytest.raises(ami_lane.AmiError, match="make ami"):
        ami_lane.load_model(tmp_path / "missing.so")


def test_parameter_file_reads_in_pyibis_ami():
    errors, _, root, _, reserved, specific = parse_ami_file_contents((ROOT / "ami" / "pamdrv13_tx.ami").read_text())
    assert errors == []
    assert root == "pamdrv13_tx"
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert specific["corner"].pvalue == ["typical", "slow", "cold", "fast"]


# -----------------------------------------------------------------------------
# Levels and the corner table
# -----------------------------------------------------------------------------

def test_trimmed_levels_known_answers():
    exact = ami_lane.trimmed_levels({"msb_current": 2e-3, "lsb_current": 1e-3, "compression": 0.0})
    assert exact == pytest.approx([-0.5, -1 / 6, 1 / 6, 0.5])
    wide = ami_lane.trimmed_levels({"msb_current": 3e-3, "lsb_current": 1e-3, "compression": 0.0})
    assert wide[2] == pytest.approx(0.25)
    squeezed = ami_lane.trimmed_levels({"msb_current": 2e-3, "lsb_current": 1e-3, "compression": 0.1})
    assert squeezed[2] == pytest.approx(0.5 / 3 * (1 - 0.1 / 9) / 0.9)
    with pytest.raises(ami_lane.AmiError):
        ami_lane.trimmed_levels({"msb_current": 1e-3, "lsb_current": 2e-3, "compression": 0.0})


def test_corner_table_reads_back_what_the_generator_writes(tmp_path):
    fits = {"typical": {"trim_code": 32, "parameters": {"msb_current": 2e-3, "lsb_current": 1e-3, "compression": 0.0}},
            "slow": {"trim_code": 30, "parameters": {"msb_current": 3e-3, "lsb_current": 1e-3, "compression": 0.0}}}
    path = tmp_path / "corners.h"
    path.write_text(make_corners.header_text(fits, (-2, 10, -3, -1)))
    table = ami_lane.read_corners(path)
    assert table["typical"]["trim_code"] == 32 and table["slow"]["trim_code"] == 30
    assert table["typical"]["levels"] == pytest.approx([-0.5, -1 / 6, 1 / 6, 0.5], abs=1e-6)
    assert table["slow"]["levels"][1] == pytest.approx(-0.25, abs=1e-6)
    assert ami_lane.read_tap_map(path) == (-2, 10, -3, -1)
    assert "constexpr int POST2_SLICES = -1;" in path.read_text()


def test_generator_rewrites_the_committed_table_unchanged():
    text = make_corners.header_text(make_corners.committed_fits(), ami_lane.read_tap_map())
    assert text == ami_lane.CORNERS_FILE.read_text()


def test_committed_table_holds_the_committed_tap_map():
    assert ami_lane.read_tap_map() == ami_lane.committed_map()


@pytest.mark.parametrize("counts", [(-1, 11, -4), (-2, 10, -3, -2), (2, -10, -3, -1), (-1, 11, -4, 0, 0)])
def test_generator_refuses_a_map_that_is_not_four_taps_of_16_slices(counts):
    fits = {"typical": {"trim_code": 32, "parameters": {"msb_current": 2e-3, "lsb_current": 1e-3, "compression": 0.0}}}
    with pytest.raises(ami_lane.AmiError, match="tap map"):
        make_corners.header_text(fits, counts)


def test_garbled_tap_rows_fail(tmp_path):
    text = ami_lane.CORNERS_FILE.read_text()
    path = tmp_path / "corners.h"
    path.write_text(re.sub(r"^constexpr int POST2_SLICES.*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(ami_lane.AmiError, match="no slice count for post2"):
        ami_lane.read_tap_map(path)
    path.write_text(text.replace("POST2_SLICES = ", "POST2_SLICES = x"))
    with pytest.raises(ami_lane.AmiError, match="unparsed slice count"):
        ami_lane.read_tap_map(path)
    with pytest.raises(ami_lane.AmiError, match="missing"):
        ami_lane.read_tap_map(tmp_path / "none.h")


def test_garbled_fit_rows_fail(tmp_path):
    text = ami_lane.CORNERS_FILE.read_text()
    path = tmp_path / "corners.h"
    path.write_text(re.sub(r"^// slow .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(ami_lane.AmiError, match="no fit row for slow"):
        make_corners.committed_fits(path)
    path.write_text(re.sub(r"^(// cold\s+)\S+", r"\1one", text, flags=re.MULTILINE))
    with pytest.raises(ami_lane.AmiError, match="unparsed fit row"):
        make_corners.committed_fits(path)


def test_library_taps_read_from_the_init_message():
    message = "pamdrv13_tx: corner slow, trim code 32, taps -2 +10 -3 -1 of 16 slices, levels -0.5000"
    assert ami_lane.library_taps(message) == (-2, 10, -3, -1)
    with pytest.raises(ami_lane.AmiError, match="no 4 taps"):
        ami_lane.library_taps("pamdrv13_tx: corner slow, trim code 32, taps -1 +11 -4 of 16 slices")
    with pytest.raises(ami_lane.AmiError, match="add up"):
        ami_lane.library_taps("taps -2 +10 -3 -2 of 16 slices")
    with pytest.raises(ami_lane.AmiError, match="no 4 taps"):
        ami_lane.library_taps("")


def test_library_taps_held_to_the_tap_map(tmp_path):
    path = tmp_path / "tap_map.txt"
    rows = ["0 pre -", "1 pre -"] + [f"{k} main +" for k in range(2, 12)] + \
           ["12 post -", "13 post -", "14 post -", "15 post2 -"]
    path.write_text("\n".join(rows) + "\n")
    assert ami_lane.committed_map(path) == (-2, 10, -3, -1)
    ami_lane.require_map_taps("taps -2 +10 -3 -1 of 16 slices", path)
    with pytest.raises(ami_lane.AmiError, match="make ami-corners"):
        ami_lane.require_map_taps("taps -2 +10 -1 -3 of 16 slices", path)
    path.write_text("\n".join(rows[:-1] + ["15 post3 -"]) + "\n")
    with pytest.raises(ami_lane.AmiError, match="bad tap map line"):
        ami_lane.committed_map(path)
    with pytest.raises(ami_lane.AmiError, match="tap map"):
        ami_lane.committed_map(tmp_path / "none.txt")


def test_committed_corner_table_covers_every_corner():
    assert set(ami_lane.read_corners()) == {"typical", "slow", "cold", "fast"}


def test_garbled_corner_table_fails(tmp_path):
    path = tmp_path / "corners.h"
    path.write_text("// hand written\n")
    with pytest.raises(ami_lane.AmiError, match="not written by"):
        ami_lane.read_corners(path)
    path.write_text(f"// generated by {ami_lane.CORNERS_GENERATOR}, do not edit\n"
                    '    {"typical", 32, {-0.5, -0.16, 0.16}},\n')
    with pytest.raises(ami_lane.AmiError, match="3 levels"):
        ami_lane.read_corners(path)
    with pytest.raises(ami_lane.AmiError, match="missing"):
        ami_lane.read_corners(tmp_path / "none.h")


def test_level_drift_takes_the_largest_difference_either_way():
    base = [-0.5, -0.16, 0.16, 0.5]
    assert ami_lane.level_drift_pct(base, [-0.5, -0.17, 0.165, 0.5]) == pytest.approx(1.0)
    assert ami_lane.level_drift_pct([-0.5, -0.17, 0.165, 0.5], base) == pytest.approx(1.0)
    with pytest.raises(ami_lane.AmiError):
        ami_lane.level_drift_pct(base, base[:3])


# -----------------------------------------------------------------------------
# Buffer from the IBIS file
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, r_out, vcc, swing", [
    ("typical", 40.0, 2.5, 0.46667), ("slow", 60.0, 2.375, 0.51818),
    ("fast", 27.0, 2.625, 0.42078), ("cold", 45.0, 2.375, 0.47368)])
def test_buffer_reads_the_corner_column(corner, r_out, vcc, swing):
    buffer = ami_lane.read_buffer(CASE, corner)
    assert buffer.r_out == pytest.approx(r_out, rel=1e-3)
    assert buffer.vcc == pytest.approx(vcc)
    assert buffer.swing == pytest.approx(swing, abs=1e-5)
    assert buffer.rising.volts[-1] == pytest.approx(vcc)
    assert buffer.falling.volts[-1] == pytest.approx(vcc - swing, abs=1e-5)


def test_waveform_rows_with_the_typical_column_alone(tmp_path):
    path = tmp_path / "typ_only.ibs"
    text = CASE.read_text()
    path.write_text(text.replace("   NA        NA\n", "\n"))
    assert path.read_text() != text
    buffer = ami_lane.read_buffer(path, "cold")
    assert buffer.swing == pytest.approx(0.47368, abs=1e-5)


def test_buffer_pins_and_c_comp():
    assert ami_lane.read_buffer(CASE, "fast").c_comp == pytest.approx(0.20e-12)
    assert ami_lane.read_buffer(CASE, "typical").c_comp == pytest.approx(0.25e-12)
    buffer = ami_lane.read_buffer(CASE, "slow")
    assert buffer.c_comp == pytest.approx(0.30e-12)
    assert buffer.pins["pad_p"] == pytest.approx((0.8, 0.53e-9, 150e-15))
    assert buffer.pins["pad_n"] == pytest.approx((0.9, 0.60e-9, 160e-15))


def clamp_case(tmp_path, keyword, rows):
    """The typed case with one clamp table added to pamdrv13_tx."""
    table = f"[{keyword}]\n" + "".join(f"{v:6.2f}  {i:.6f}  {i:.6f}  {i:.6f}\n" for v, i in rows)
    text = CASE.read_text().replace("[Pullup]\n", table + "|\n[Pullup]\n", 1)
    path = tmp_path / "clamped.ibs"
    path.write_text(text)
    return path


def test_clamp_conducting_over_the_swing_joins_the_output_resistance(tmp_path):
    resistor = [(v, v / 100) for v in (-2.5, 0.0, 2.5, 5.0)]
    buffer = ami_lane.read_buffer(clamp_case(tmp_path, "GND Clamp", resistor), "typical")
    assert buffer.r_out == pytest.approx(1 / (1 / 40 + 1 / 100), rel=1e-3)


def test_clamp_with_its_knee_at_the_high_level_stays_off(tmp_path):
    # 0 V below VCC is the high level, and the segment below it conducts
    knee = [(-2.5, -0.25), (0.0, 0.0), (2.5, 0.0), (5.0, 0.0)]
    buffer = ami_lane.read_buffer(clamp_case(tmp_path, "POWER Clamp", knee), "typical")
    assert buffer.r_out == pytest.approx(40.0, rel=1e-3)


def test_missing_or_garbled_ibis_fails(tmp_path):
    with pytest.raises(ami_lane.AmiError, match="no IBIS file"):
        ami_lane.read_buffer(tmp_path / "none.ibs", "typical")
    text = CASE.read_text()
    garbled = tmp_path / "garbled.ibs"
    garbled.write_text(text.replace("[Model]         pamdrv13_tx_cold", "[Model]         other_cold"))
    with pytest.raises(ami_lane.AmiError, match="pamdrv13_tx_cold"):
        ami_lane.read_buffer(garbled, "cold")
    garbled = tmp_path / "row.ibs"
    garbled.write_text(text.replace("20ps       2.03333   1.85682   2.20422\n", "20ps       2.03333   1.85682   2.2 x\n", 1))
    with pytest.raises(ami_lane.AmiError, match="waveform row"):
        ami_lane.read_buffer(garbled, "typical")
    garbled.write_text(text.replace("20ps       2.03333   1.85682   2.20422\n", "20ps       2.03333   one   2.20422\n", 1))
    with pytest.raises(ami_lane.AmiError, match="not an IBIS number"):
        ami_lane.read_buffer(garbled, "slow")
    with pytest.raises(ami_lane.AmiError, match="no IBIS column"):
        ami_lane.read_buffer(CASE, "nokit")


# -----------------------------------------------------------------------------
# Analog response
# -----------------------------------------------------------------------------

def exponential_buffer(r_out, c_comp, pins, delay=20e-12):
    """Buffer whose waveforms are the exact RC response of a stepped Thevenin source."""
    vcc, current = 2.5, 21e-3
    parallel = r_out * 50 / (r_out + 50)
    swing = current * parallel
    times = np.linspace(0, 400e-12, 801)
    tau = parallel * c_comp
    rise = np.where(times > delay, 1 - np.exp(-(times - delay) / tau), 0.0) if tau else (times > delay) * 1.0
    rising = ami_lane.Waveform("rising", 50.0, [vcc] * 3, times, vcc - swing + swing * rise)
    falling = ami_lane.Waveform("falling", 50.0, [vcc] * 3, times, vcc - swing * rise)
    return ami_lane.Buffer("test", "typ", vcc, r_out, c_comp, pins, rising, falling)


def test_thevenin_source_of_an_rc_waveform_is_a_step():
    buffer = exponential_buffer(40.0, 0.25e-12, {})
    source = ami_lane.thevenin(buffer.rising, buffer.r_out, buffer.c_comp, "typ")
    after = buffer.rising.times > 40e-12
    before = buffer.rising.times < 19e-12
    assert np.allclose(source[before], 2.5 - 21e-3 * 40, atol=1e-9)
    assert np.allclose(source[after], 2.5, atol=2e-3)


def test_resistive_source_into_fifty_ohm_gives_the_divided_step(tmp_path, ngspice):
    pins = {"pad_p": (10.0, 0.0, 0.0), "pad_n": (10.0, 0.0, 0.0)}
    buffer = exponential_buffer(40.0, 0.0, pins)
    step, before = ami_lane.step_response(tmp_path, buffer, load="termination")
    divided = 21e-3 * 40 * 50 / (40 + 10 + 50)
    assert before == pytest.approx(-divided, rel=1e-3)
    assert step[-1] == pytest.approx(2 * divided, rel=1e-3)
    crossing = np.argmax(step > divided) * ami_lane.DT
    assert crossing == pytest.approx(20e-12, abs=2 * ami_lane.DT)


def test_analog_deck_holds_the_pin_parasitics():
    pins = {"pad_p": (0.8, 0.53e-9, 150e-15), "pad_n": (0.9, 0.6e-9, 160e-15)}
    text, _ = ami_lane.analog_deck(exponential_buffer(40.0, 0.25e-12, pins), load="termination")
    assert "Rpin_p die_p pin_p_0 0.8" in text
    assert "Lpin_n pin_n_0 pad_n 6e-10" in text
    assert "Cpin_n pad_n 0 1.6e-13" in text
    assert "Ccomp_p die_p 0 2.5e-13" in text
