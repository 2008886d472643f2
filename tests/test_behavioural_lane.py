# =============================================================================
# test_behavioural_lane.py  stimulus and decoder through a behavioural lane
# =============================================================================

import os
import subprocess

import pytest

from conftest import CASES, ROOT
import decoder
import pam4
import record_length

UI = 62.5e-12
SYMBOLS = 140
START = 200e-12
EDGE = 15e-12
TAIL_CURRENT = 21e-3
WEIGHTS = {"pre": -1 / 16, "main": 12 / 16, "post": -3 / 16}

# pads and far-end poles, in UI beyond the channel's measured delay
ALLOWANCE = 5
EXTRA_DELAY = 10 * UI

CHANNELS = {
    "rc_ladder": (os.path.join(CASES, "channel_rc.sp"), "channel_rc"),
    "rlgc": (os.path.join(ROOT, "cells", "channel.sp"), "channel"),
    "rlgc_longer": (os.path.join(ROOT, "cells", "channel.sp"), "channel_longer"),
}


def longer_channel(folder):
    """The design channel with 10 UI of lossless line behind it."""
    path = folder / "channel_longer.sp"
    path.write_text(f""".include {CHANNELS['rlgc'][0]}
.subckt channel_longer in_p in_n out_p out_n gnd
Xch in_p in_n mid_p mid_n gnd channel
Tp  mid_p gnd out_p gnd z0=50 td={EXTRA_DELAY:.4e}
Tn  mid_n gnd out_n gnd z0=50 td={EXTRA_DELAY:.4e}
.ends channel_longer
""")
    return str(path)


def lane_deck(channel_file, channel_name, stop):
    taps = pam4.tap_streams(pam4.symbols(SYMBOLS))
    sources = []
    for bit in ("msb", "lsb"):
        for tap in WEIGHTS:
            points = pam4.pwl_points(taps[bit][tap], UI, START, EDGE, -1.0, 1.0)
            sources.append(pam4.pwl_source(f"V{tap}_{bit}", f"{tap}_{bit}", "0", points))

    # Normalised level, -1 to +1, summed over the three taps
    level = " + ".join(f"({weight:.6f})*(2*v({tap}_msb) + v({tap}_lsb))/3"
                       for tap, weight in WEIGHTS.items())
    return f"""behavioural lane through {channel_name}
.include {channel_file}

{''.join(sources)}
* driver, 40 ohm back-termination and pads
Vcc   vcc  0  2.5
Bp    pad_p  0  I = {TAIL_CURRENT / 2:g} * (1 - ({level}))
Bn    pad_n  0  I = {TAIL_CURRENT / 2:g} * (1 + ({level}))
Rtp   vcc  pad_p  40
Rtn   vcc  pad_n  40
Cnp   pad_p  0  150f
Cnn   pad_n  0  150f

* channel and 50 ohm far end
Xch   pad_p  pad_n  far_p  far_n  0  {channel_name}
Cfp   far_p  0  150f
Cfn   far_n  0  150f
Rfp   vcc  far_p  50
Rfn   vcc  far_n  50

.control
tran 0.5p {stop:.4e} 0 1p
let far = v(far_p) - v(far_n)
wrdata far.txt far
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("channel", sorted(CHANNELS))
def test_behavioural_lane_error_free(tmp_path, ngspice, channel):
    channel_file, channel_name = CHANNELS[channel]
    assert os.path.isfile(channel_file), f"{channel_file} is missing"
    if channel_name == "channel_longer":
        channel_file = longer_channel(tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    delay = record_length.channel_delay(tmp_path / "step", [channel_file], channel_name)
    stop = START + record_length.record_slots(SYMBOLS, delay, UI, ALLOWANCE) * UI
    (tmp_path / "lane.sp").write_text(lane_deck(channel_file, channel_name, stop))

    run = subprocess.run([ngspice, "-b", "lane.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "error" not in run.stdout.lower(), run.stdout[-2000:]

    times, volts = decoder.read_record(str(tmp_path / "far.txt"))
    result = decoder.decode(times, volts, pam4.symbols(SYMBOLS), start=START)
    print(channel, f"delay {delay * 1e12:.1f} ps", *decoder.report_lines(result), sep="\n  ")
    assert result["symbols_compared"] == 127
    assert result["symbol_errors"] == 0
    assert result["eye_height_min_mv"] > 0
    assert result["eye_width_min_ui"] > 0


@pytest.mark.ngspice
def test_longer_channel_delay_measured(tmp_path, ngspice):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    design = record_length.channel_delay(tmp_path / "design", [CHANNELS["rlgc"][0]])
    longer = record_length.channel_delay(tmp_path / "longer", [longer_channel(tmp_path)], "channel_longer")
    assert longer - design == pytest.approx(EXTRA_DELAY, abs=2e-12)
    assert 250e-12 < design < 450e-12


def test_step_record_garbled_fails(tmp_path):
    (tmp_path / "step.txt").write_text("0 0 0\n1e-12 nan 0 0\n")
    with pytest.raises(record_length.RecordError):
        record_length.step_delay(tmp_path / "step.txt")
