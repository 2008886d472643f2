# =============================================================================
# test_ecl_front_measure.py  known answers of the ECL front's measurements
# =============================================================================

import os
import subprocess

import pytest

from conftest import ROOT

SELFTEST = os.path.join(ROOT, "benches", "ecl_front_selftest.sp")


@pytest.mark.ngspice
def test_selftest_deck_passes(tmp_path, ngspice):
    done = subprocess.run([ngspice, "-b", SELFTEST], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert "selftest_failures = 0" in log
    assert "FAIL" not in log


@pytest.mark.ngspice
def test_selftest_deck_fails_on_a_wrong_answer(tmp_path, ngspice):
    text = open(SELFTEST).read().replace("abs(margin_setup_ps - 50)", "abs(margin_setup_ps - 100)")
    deck = tmp_path / "selftest.sp"
    deck.write_text(text.replace(".include ecl_front_measure.sp",
                                 f".include {os.path.join(ROOT, 'benches', 'ecl_front_measure.sp')}"))
    done = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 1
    assert "FAIL: rise_d1_d2 setup" in done.stdout + done.stderr
