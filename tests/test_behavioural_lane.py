# =============================================================================
# test_behavioural_lane.py  stimulus and decoder through a behavioural lane
# =============================================================================

import os
import subprocess

import pytest

from conftest import CASES, ROOT
import decoder
import pam4

UI = 62.5e-12
SYMBOLS = 140
START = 200e-12
EDGE = 15e-12
TAIL_CURRENT = 21e-3
WEIGHTS = {"pre": -1 / 16, "main": 12 / 16, "post": -3 / 16}

CHANNELS = {
    "rc_ladder": (os.path.join(CASES, "channel_rc.sp"), "channel_rc"),
    "rlgc": (os.path.join(ROOT, "cells", "channel.sp"), "channel"),
}


def lane_deck(channel_file, channel_name):
    taps = pam4.tap_streams(pam4.symbols(SYMBOLS))
    sources = []
    for bit in ("msb", "lsb"):
        for tap in WEIGHTS:
            points = pam4.pwl_points(taps[bit][tap], UI, START, EDGE, -1.0, 1.0)
            sources.append(pam4.pwl_source(f"V{tap}_{bit}", f"{tap}_{bit}", "0", points))

    # Normalised level, -1 to +1, summed over the three taps
    level = " + ".join(f"({weight:.6f})*(2*v({tap}_msb) + v({tap}_lsb))/3"
                       for tap, weight in WEIGHTS.items())
    stop = START + (SYMBOLS + 12) * UI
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
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "lane.sp").write_text(lane_deck(channel_file, channel_name))

    run = subprocess.run([ngspice, "-b", "lane.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "error" not in run.stdout.lower(), run.stdout[-2000:]

    times, volts = decoder.read_record(str(tmp_path / "far.txt"))
    result = decoder.decode(times, volts, pam4.symbols(SYMBOLS))
    print(channel, *decoder.report_lines(result), sep="\n  ")
    assert result["symbols_compared"] == 127
    assert result["symbol_errors"] == 0
    assert result["eye_height_min_mv"] > 0
    assert result["eye_width_min_ui"] > 0
