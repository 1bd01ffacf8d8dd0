# =============================================================================
# test_bias_pn.py  tail noise listing and pushing, known answers and bad input
# =============================================================================
import math

import pytest

from conftest import CASES
from whelm import bias_pn, measure


# -----------------------------------------------------------------------------
# Noise listing
# -----------------------------------------------------------------------------

def test_listing_splits_into_budget_parts():
    values = bias_pn.read_listing(CASES / "bias_pn_noise.log")
    assert values["tail_ma"] == pytest.approx(4.0)
    parts = bias_pn.split_noise(values)
    # by hand: four tail units of 10 pA with 3 and 4 pA of degeneration, sub-terms not counted
    assert parts["tail_device"] == pytest.approx(math.sqrt(400 + 9 + 16) * 1e-12, rel=1e-6)
    assert parts["filter_res"] == pytest.approx(6e-12, rel=1e-6)
    assert parts["bias_chain"] == pytest.approx(math.sqrt(4 + 9) * 1e-12, rel=1e-6)
    assert parts["rest"] == pytest.approx(1e-12, rel=1e-6)
    assert parts["total"] == pytest.approx(21.7945e-12, rel=1e-5)


def test_listing_that_does_not_add_up_fails():
    text = (CASES / "bias_pn_noise.log").read_text()
    values = bias_pn.parse_listing(text.replace("onoise_r.xbias.xrfilt1.rbody = ", "dropped = "))
    with pytest.raises(measure.MeasureError):
        bias_pn.split_noise(values)


def test_garbled_listing_fails():
    with pytest.raises(measure.MeasureError):
        bias_pn.read_listing(CASES / "bias_pn_garbled.log")


def test_missing_listing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bias_pn.read_listing(tmp_path / "bias_pn_noise.log")
    with pytest.raises(measure.MeasureError):
        bias_pn.split_noise(bias_pn.parse_listing("Circuit: empty\n"))


# -----------------------------------------------------------------------------
# Pushing
# -----------------------------------------------------------------------------

def test_pushing_is_signed_slope(simulate, tmp_path):
    # 1.895 GHz, then 1.890 GHz after 0.2 mA more: -25 MHz/mA
    run = simulate("pushing_down")
    base, slope = bias_pn.pushing(run, 200e-6, 70e-9, 90e-9, 12e-9)
    assert base == pytest.approx(1.895e9, rel=1e-5)
    assert slope / 1e9 == pytest.approx(-25.0, abs=0.01)
    # the opposite step gives the opposite sign
    assert bias_pn.pushing(simulate("pushing_up"), 200e-6, 70e-9, 90e-9, 12e-9)[1] / 1e9 == \
        pytest.approx(25.0, abs=0.01)


def test_pushing_window_across_the_step_fails(simulate):
    # a window that straddles the step is still moving
    with pytest.raises(measure.MeasureError):
        bias_pn.pushing(simulate("pushing_down"), 200e-6, 70e-9, 76e-9, 12e-9)


def test_pushing_without_run_fails(tmp_path):
    with pytest.raises(Exception) as error:
        bias_pn.pushing(tmp_path / "model_macro.raw", 200e-6, 70e-9, 90e-9, 12e-9)
    assert isinstance(error.value, (measure.MeasureError, bias_pn.waveform.WaveformError))
