# =============================================================================
# test_bias_pn.py  tail noise through pushing, known answers and bad input
# =============================================================================
import math

import pytest

from conftest import CASES, ROOT
from whelm import bias_pn, measure


# -----------------------------------------------------------------------------
# Phase noise through pushing
# -----------------------------------------------------------------------------

def test_hand_computed_case():
    # by hand: 23.8e9 Hz/A x 843e-12 A/rtHz = 20.063 Hz/rtHz, squared 402.54, over 2e12 Hz^2
    assert bias_pn.lf_pn_dbc(843e-12, -23.8e9) == pytest.approx(-96.96, abs=0.01)
    # the tail's own 46 pA/rtHz: 1.0948^2 / 2e12
    assert bias_pn.lf_pn_dbc(46e-12, -23.8e9) == pytest.approx(-122.22, abs=0.01)


def test_power_factor_and_sign():
    base = bias_pn.lf_pn_dbc(843e-12, -23.8e9)
    # the sign of the pushing does not change the noise, and the figure is below the carrier
    assert bias_pn.lf_pn_dbc(843e-12, 23.8e9) == pytest.approx(base, abs=1e-9)
    assert base < 0.0
    # twice the density is four times the power; twice the offset a quarter
    assert bias_pn.lf_pn_dbc(2 * 843e-12, -23.8e9) - base == pytest.approx(6.02, abs=0.01)
    assert bias_pn.lf_pn_dbc(843e-12, -23.8e9, offset=2e6) - base == pytest.approx(-6.02, abs=0.01)
    # the single-sideband half: K^2 i^2 / fm^2 alone would read 3.01 dB higher
    assert 10 * math.log10((23.8e9 * 843e-12) ** 2 / 1e12) - base == pytest.approx(3.01, abs=0.01)


def test_no_figure_from_zero_or_missing_inputs():
    for noise, pushing in ((0.0, -23.8e9), (843e-12, 0.0), (math.nan, -23.8e9)):
        with pytest.raises(measure.MeasureError):
            bias_pn.lf_pn_dbc(noise, pushing)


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
    # 1.895 GHz, then 1.890 GHz with 0.2 mA more: -25 MHz/mA
    folder = tmp_path / "bench"
    folder.mkdir()
    for index in (0, 1):
        simulate(f"pushing_{index}").rename(folder / f"bias_pn_push{index}.raw")
    base, slope = bias_pn.pushing(folder)
    assert base == pytest.approx(1.895e9, rel=1e-5)
    assert slope / 1e9 == pytest.approx(-25.0, abs=0.01)
    # swapped runs give the opposite sign
    (folder / "bias_pn_push0.raw").rename(folder / "swap.raw")
    (folder / "bias_pn_push1.raw").rename(folder / "bias_pn_push0.raw")
    (folder / "swap.raw").rename(folder / "bias_pn_push1.raw")
    assert bias_pn.pushing(folder)[1] / 1e9 == pytest.approx(25.0, abs=0.01)


def test_pushing_without_runs_fails(tmp_path):
    with pytest.raises(Exception) as error:
        bias_pn.pushing(tmp_path)
    assert isinstance(error.value, (measure.MeasureError, bias_pn.waveform.WaveformError))


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    assert bias_pn.main() != 0
    assert "=" not in capsys.readouterr().out
