# =============================================================================
# test_measure.py  known answers for the LO measurements
# =============================================================================
import math

import numpy as np
import pytest

from conftest import CASES
from whelm import measure, post, waveform

F_CASE = 1.895e9


def lo_traces(raw):
    return waveform.read(raw, post.LO_NODES)


# -----------------------------------------------------------------------------
# I/Q phase and image rejection
# -----------------------------------------------------------------------------

def test_known_phase_pair(simulate):
    time, traces = lo_traces(simulate("iq_known"))
    i_diff = traces["v(lo_ip)"] - traces["v(lo_in)"]
    freq = measure.frequency(time, i_diff, 2e-9)
    assert freq == pytest.approx(F_CASE, rel=1e-5)

    figures = post.lo_figures(time, traces, freq)
    assert figures["iq_phase_deg"] == pytest.approx(85.0, abs=0.02)
    assert figures["i_amp_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["q_amp_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["lo_amp_v"] == pytest.approx(0.45, rel=1e-3)

    # by hand: sin 85 = 0.99619, wanted 1 + 1.79315 + 0.81, image 1 - 1.79315 + 0.81
    assert figures["irr_db"] == pytest.approx(10 * math.log10(3.60315 / 0.01685), abs=0.05)
    assert figures["irr_db"] == pytest.approx(23.30, abs=0.05)


def test_swapped_iq_is_strongly_negative(simulate):
    time, traces = lo_traces(simulate("iq_swapped"))
    figures = post.lo_figures(time, traces, F_CASE)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=0.02)

    # by hand: A = 0.95, (1 - A)^2 / (1 + A)^2 = 0.0025 / 3.8025
    assert figures["irr_db"] == pytest.approx(-31.82, abs=0.05)


def test_ideal_quadrature_and_small_error():
    assert measure.image_rejection_db(90.0, 1.0) == math.inf
    # 2 degrees of phase error alone: (2 + 2 cos 2) / (2 - 2 cos 2)
    assert measure.image_rejection_db(88.0, 1.0) == pytest.approx(35.16, abs=0.01)
    assert measure.image_rejection_db(92.0, 1.0) == pytest.approx(35.16, abs=0.01)


def test_frequency_needs_twenty_cycles(simulate):
    time, traces = lo_traces(simulate("short_run"))
    i_diff = traces["v(lo_ip)"] - traces["v(lo_in)"]
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, i_diff, 0.0)


def test_third_harmonic_ratio():
    time = np.arange(0, 30e-9, 1e-12)
    omega = 2 * np.pi * F_CASE
    signal = np.cos(omega * time) + 0.03 * np.cos(3 * omega * time + 0.4)
    assert measure.harmonic_ratio(time, signal, F_CASE, 3) == pytest.approx(0.03, rel=1e-3)


# -----------------------------------------------------------------------------
# Worst picks in both orders
# -----------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert measure.worst({"low": 0.41, "high": 0.62}, "min") == ("low", 0.41)
    assert measure.worst({"high": 0.62, "low": 0.41}, "min") == ("low", 0.41)
    assert measure.worst({"fast": 80e-9, "slow": 130e-9}, "max") == ("slow", 130e-9)
    assert measure.worst({"slow": 130e-9, "fast": 80e-9}, "max") == ("slow", 130e-9)
    with pytest.raises(measure.MeasureError):
        measure.worst({}, "min")


def test_lo_amplitude_is_the_smaller_of_i_and_q():
    time = np.arange(0, 30e-9, 1e-12)
    omega = 2 * np.pi * F_CASE
    big, small = 0.6 * np.cos(omega * time), 0.4 * np.sin(omega * time)
    zero = np.zeros_like(time)
    for i_wave, q_wave in ((big, small), (small, big)):
        traces = {"v(lo_ip)": i_wave, "v(lo_in)": zero, "v(lo_qp)": q_wave, "v(lo_qn)": zero}
        assert post.lo_figures(time, traces, F_CASE)["lo_amp_v"] == pytest.approx(0.4, rel=1e-3)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_amplitude_settling():
    time = np.arange(0, 200e-9, 2e-12)
    start, tau = 20e-9, 10e-9
    envelope = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    signal = envelope * np.sin(2 * np.pi * F_CASE * time) + 1e-6
    # 90 % of final at tau ln 10 = 23.03 ns after start
    assert measure.settling_time(time, signal, start) == pytest.approx(23.03e-9, abs=0.7e-9)


def test_frequency_settling_counts_from_start():
    time = np.arange(0, 200e-9, 2e-12)
    step = 80e-9
    freq = np.where(time < step, 1.91e9, 1.895e9)
    phase = 2 * np.pi * np.cumsum(freq) * 2e-12
    signal = np.sin(phase)
    assert measure.settling_time(time, signal, 0.0) == pytest.approx(80e-9, abs=2.5e-9)
    assert measure.settling_time(time, signal, 10e-9) == pytest.approx(70e-9, abs=2.5e-9)


def test_unsettled_trace_fails():
    time = np.arange(0, 60e-9, 2e-12)
    signal = np.sin(2 * np.pi * 1.9e9 * time) * time / 60e-9
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, 0.0)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_raw_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "absent.raw", post.LO_NODES)


def test_garbled_raw_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.read(CASES / "garbled_raw.txt", ["v(lo_ip)"])


def test_truncated_raw_fails(simulate, tmp_path):
    data = simulate("iq_known").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(waveform.WaveformError):
        waveform.read(cut, post.LO_NODES)


def test_missing_trace_fails(simulate):
    with pytest.raises(waveform.WaveformError):
        waveform.read(simulate("iq_known"), ["v(lo_xp)"])


def test_bench_script_fails_without_raw(tmp_path, capsys):
    assert post.main(["post", "macro", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_pushing_is_signed_slope(simulate, tmp_path, capsys):
    # 1.895 GHz, then 1.890 GHz with 0.2 mA more: -25 MHz/mA
    folder = tmp_path / "bench"
    folder.mkdir()
    for index in (0, 1):
        simulate(f"pushing_{index}").rename(folder / f"pushing_{index}.raw")
    assert post.main(["post", "pushing", str(folder)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pushing_mhz_ma"]) == pytest.approx(-25.0, abs=0.01)
    assert float(printed["f_ghz"]) == pytest.approx(1.895, abs=1e-5)
