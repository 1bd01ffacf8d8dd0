# =============================================================================
# test_tune.py  band-code search and sweep of the tune bench
# =============================================================================
import numpy as np
import pytest

from conftest import CASES, ROOT
from whelm import measure, tune, waveform


def fake_sweeps(table):
    """Sweeps that pause after the probe as the deck does, unless asked for the whole run."""
    calls = []

    def sweep(root, folder, code, complete=False):
        calls.append((code, complete))
        low, high = table[code]
        covered = low <= tune.F_LOW_LIMIT - tune.MARGIN and high >= tune.F_HIGH_LIMIT + tune.MARGIN
        if complete or covered:
            return np.linspace(low, high, len(tune.VTUNE_STEPS))
        return np.array([low, high])

    return sweep, calls


# -----------------------------------------------------------------------------
# Schedule
# -----------------------------------------------------------------------------

def test_schedule_takes_both_ends_first():
    ends = tune.hold_ends()
    assert len(ends) == 15
    assert ends[0] == pytest.approx(22.5e-9)
    assert ends[1] == pytest.approx(tune.PROBE_END) and tune.PROBE_END == pytest.approx(37.5e-9)
    assert ends[2] - ends[1] == pytest.approx(14e-9)
    assert ends[-1] == pytest.approx(tune.STOP) and tune.STOP == pytest.approx(219.5e-9)
    assert [tune.VTUNE_STEPS[index] for index in tune.ORDER[:4]] == [0.2, 1.6, 1.5, 1.4]
    assert sorted(tune.ORDER) == list(range(15))
    # corners 5 ps off the noise source's 10 ps grid
    pwl = tune.vtune_pwl()
    assert pwl.startswith("pwl(0p 0.2 22505p 0.2 22605p 1.6 37505p 1.6 37605p 1.5 51505p 1.5 51605p 1.4")
    assert pwl.endswith("205505p 0.4 205605p 0.3)")


def test_deck_carries_the_schedule_and_probe(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = tune.build_deck(ROOT, ROOT / "benches" / "tune.sp", 4, complete=True)
    lines = text.splitlines()
    assert ".param code  = 4" in lines
    assert ".param low_open    = 10.5n" in lines and ".param high_open   = 25.5n" in lines
    assert ".param low_ceiling = 1.86g" in lines and ".param high_floor  = 1.93g" in lines
    assert ".param complete    = 1" in lines
    assert "stop when time > 37.5n" in lines and "tran 2p 219.5n 0 4p" in lines
    assert any(line.startswith("write tune_code4.raw ") for line in lines)
    assert not any(line.startswith(".ic") for line in lines)


# -----------------------------------------------------------------------------
# Frequencies from a run
# -----------------------------------------------------------------------------

def staircase_run(freqs_by_vtune, stop=None, release=None, step=4e-12):
    """Tank and bypass traces of a run that holds each frequency in the bench's order."""
    stop = tune.STOP if stop is None else stop
    time = np.arange(0.0, stop + step / 2, step)
    frequency = np.full_like(time, freqs_by_vtune[tune.ORDER[-1]])
    start = 0.0
    for index, end in zip(tune.ORDER, tune.hold_ends()):
        frequency[(time >= start) & (time < end)] = freqs_by_vtune[index]
        start = end
    phase = np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    tank = 0.9 * np.sin(2 * np.pi * phase)
    bypass = np.zeros_like(time)
    if release is not None:
        bypass = 1.8 * np.clip((release + 0.1e-9 - time) / 0.2e-9, 0.0, 1.0)
    return time, tank, bypass


def test_sweep_reads_every_step_in_vtune_order():
    # convex curve, steepest between 1.5 and 1.6 V
    vtunes = np.array(tune.VTUNE_STEPS)
    freqs = 1.84e9 + 40e6 * (vtunes - 0.2) + 40e6 * (vtunes - 0.2) ** 2
    time, tank, bypass = staircase_run(freqs)
    measured = tune.sweep_frequencies(time, tank, bypass, 1.8)
    assert measured == pytest.approx(freqs, rel=2e-6)
    slopes = np.diff(measured) / np.diff(vtunes)
    assert np.argmax(slopes) == 13
    assert np.max(slopes) == pytest.approx(40e6 + 40e6 * (1.3 + 1.4), rel=1e-3)


def test_paused_run_gives_both_ends():
    vtunes = np.array(tune.VTUNE_STEPS)
    freqs = 1.88e9 + 80e6 * (vtunes - 0.2)
    time, tank, bypass = staircase_run(freqs, stop=tune.PROBE_END + 4e-12)
    measured = tune.sweep_frequencies(time, tank, bypass, 1.8)
    assert measured == pytest.approx([1.88e9, 1.992e9], rel=2e-6)
    # a run asked for the whole staircase must not stop there
    with pytest.raises(measure.MeasureError):
        tune.sweep_frequencies(time, tank, bypass, 1.8, complete=True)


def test_run_cut_short_fails():
    freqs = np.full(15, 1.9e9)
    time, tank, bypass = staircase_run(freqs, stop=150e-9)
    with pytest.raises(measure.MeasureError):
        tune.sweep_frequencies(time, tank, bypass, 1.8)


def test_armed_run_fails():
    # a bypass that conducts at the start, or never releases, is not an unarmed run
    freqs = np.full(15, 1.9e9)
    time, tank, bypass = staircase_run(freqs, release=5e-9)
    with pytest.raises(measure.MeasureError):
        tune.sweep_frequencies(time, tank, bypass, 1.8)
    with pytest.raises(measure.MeasureError):
        tune.sweep_frequencies(time, tank, np.full_like(time, 1.8), 1.8)
    # 0.8 V is below half of 1.8 V but above half of 1.5 V
    tune.sweep_frequencies(time, tank, np.full_like(time, 0.8), 1.8)
    with pytest.raises(measure.MeasureError):
        tune.sweep_frequencies(time, tank, np.full_like(time, 0.8), 1.5)


def test_garbled_and_missing_run_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(tune.deck, "simulate", lambda folder, name, text: None)
    monkeypatch.setattr(tune, "build_deck", lambda *args: "")
    with pytest.raises(waveform.WaveformError):
        tune.sweep(tmp_path, tmp_path, 3)
    (tmp_path / "tune_code3.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    with pytest.raises(waveform.WaveformError):
        tune.sweep(tmp_path, tmp_path, 3)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

def test_search_moves_up_when_low_end_is_too_high(monkeypatch):
    table = {3: (1.88e9, 2.00e9), 4: (1.84e9, 1.95e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, freqs = tune.choose(None, None)
    assert calls == [(3, False), (4, False)] and code == 4
    assert freqs[0] == pytest.approx(1.84e9) and len(freqs) == 15


def test_search_moves_down_when_high_end_is_too_low(monkeypatch):
    table = {3: (1.80e9, 1.91e9), 2: (1.85e9, 1.96e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.choose(None, None)
    assert calls == [(3, False), (2, False)] and code == 2


@pytest.mark.parametrize("start, table, expected", [
    # low end 41 MHz over 1.87 GHz: 51 MHz with the margin, three codes up
    (3, {3: (1.911e9, 2.035e9), 6: (1.8537e9, 1.969e9)}, 6),
    # high end 42 MHz under 1.92 GHz: 52 MHz with the margin, three codes down
    (4, {4: (1.768e9, 1.878e9), 1: (1.83e9, 1.94e9)}, 1),
])
def test_search_jumps_by_the_miss(monkeypatch, start, table, expected):
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "NOMINAL_CODE", start)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.choose(None, None)
    assert calls == [(start, False), (expected, False)] and code == expected


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_search_keeps_least_miss_in_either_order(monkeypatch, order):
    # neither code covers; code 4 misses by 5 MHz, code 3 by 10 MHz
    first, second = order
    spans = {3: (1.88e9, 1.93e9), 4: (1.84e9, 1.915e9)}
    table = {first: spans[first], second: spans[second]}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "NOMINAL_CODE", first)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, freqs = tune.choose(None, None)
    assert code == 4
    # code 4 was only probed, so it runs again to the end
    assert calls[-1] == (4, True) and len(freqs) == 15


def test_main_fails_without_sign_off_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert tune.main() == 2


def test_search_centres_a_code_with_little_room(monkeypatch):
    # code 3 covers with 2 MHz at the low end, code 4 with 22 MHz
    table = {3: (1.868e9, 1.98e9), 4: (1.848e9, 1.958e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, _ = tune.choose(None, None)
    assert calls == [(3, False), (4, False)] and code == 4


def test_search_keeps_first_code_when_neighbour_misses(monkeypatch):
    table = {3: (1.865e9, 1.93e9), 4: (1.845e9, 1.905e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, freqs = tune.choose(None, None)
    assert calls == [(3, False), (4, False), (3, True)] and code == 3
    assert len(freqs) == 15


def test_code_with_room_runs_once(monkeypatch):
    table = {3: (1.839e9, 1.958e9)}
    sweep, calls = fake_sweeps(table)
    monkeypatch.setattr(tune, "sweep", sweep)
    code, freqs = tune.choose(None, None)
    assert calls == [(3, False)] and code == 3 and len(freqs) == 15


# -----------------------------------------------------------------------------
# DC tuning curve
# -----------------------------------------------------------------------------

def held_offsets():
    """Gate offsets of a staircase that couples 7.4 % of each step onto the gates."""
    offsets, gate = {}, 0.004
    for position, index in enumerate(tune.ORDER):
        if position:
            gate += 0.074 * (tune.VTUNE_STEPS[index] - tune.VTUNE_STEPS[tune.ORDER[position - 1]])
        offsets[index] = gate
    return np.array([offsets[index] for index in range(len(tune.VTUNE_STEPS))])


def test_dc_curve_reads_each_window_at_its_own_vtune():
    # linear DC curve, 150 MHz/V; the windows stand 4 to 108 mV below their Vtune
    vtunes = np.array(tune.VTUNE_STEPS)
    offsets = held_offsets()
    truth = lambda volts: 1.83e9 + 150e6 * (volts - 0.2)
    raw = truth(vtunes - offsets)
    curve, slope = tune.dc_curve(vtunes, raw, offsets)
    assert curve == pytest.approx(truth(vtunes), abs=1.0)
    assert slope == pytest.approx(150e6, rel=1e-9)
    # the raw staircase reads the top end 16 MHz low and the slope 7 % low
    assert truth(1.6) - raw[-1] == pytest.approx(150e6 * offsets[-1])
    assert np.max(np.diff(raw) / np.diff(vtunes)) == pytest.approx(150e6 * (1 - 0.074), rel=1e-6)
    # offsets taken with the wrong sign miss by twice the shift
    wrong, _ = tune.dc_curve(vtunes, raw, -offsets)
    assert truth(1.6) - wrong[-1] > 2 * 150e6 * offsets[-1] * 0.9


@pytest.mark.parametrize("reverse", [False, True])
def test_dc_slope_is_the_largest_in_either_order(reverse):
    # steepest between 0.8 and 0.9 V, 200 MHz/V, against 60 MHz/V elsewhere
    vtunes = np.array(tune.VTUNE_STEPS)
    freqs = 1.84e9 + 60e6 * (vtunes - 0.2) + 140e6 * np.clip(vtunes - 0.8, 0.0, 0.1)
    offsets = np.zeros_like(vtunes)
    if reverse:
        vtunes, freqs, offsets = vtunes[::-1], freqs[::-1], offsets[::-1]
    curve, slope = tune.dc_curve(vtunes, freqs, offsets)
    assert slope == pytest.approx(200e6, rel=1e-9)
    assert curve == pytest.approx(freqs, abs=1.0)


def test_dc_curve_refuses_bad_offsets():
    vtunes = np.array([0.2, 0.3, 0.4])
    freqs = np.array([1.85e9, 1.86e9, 1.87e9])
    with pytest.raises(measure.MeasureError):
        tune.dc_curve(vtunes, freqs, [0.0, 0.3, 0.0])
    with pytest.raises(measure.MeasureError):
        tune.dc_curve(vtunes, freqs, [0.0, 0.1, 0.0])       # 0.3 V and 0.2 V stand together
    with pytest.raises(measure.MeasureError):
        tune.dc_curve(vtunes, freqs, [0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        tune.dc_curve(vtunes, freqs, [0.0, float("nan"), 0.0])


def test_gate_offset_over_whole_cycles():
    # 10 mV above vb; the p gate alone swings 0.4 V, so a part cycle would show
    freq = 1.9e9
    time = np.arange(0.0, 30e-9, 2e-12)
    reference = np.full_like(time, 1.29)
    gates = [1.30 + 0.4 * np.sin(2 * np.pi * freq * time + 0.3), np.full_like(time, 1.30)]
    offset = tune.gate_offset(time, gates, reference, freq, 27.3e-9)
    assert offset == pytest.approx(0.010, abs=2e-5)
    gates = [gates[1] - 0.02, gates[0] - 0.02]
    assert tune.gate_offset(time, gates, reference, freq, 27.3e-9) == pytest.approx(-0.010, abs=2e-5)
    with pytest.raises(measure.MeasureError):
        tune.gate_offset(time, gates, reference, freq, 31e-9)
    with pytest.raises(measure.MeasureError):
        tune.gate_offset(time, gates, reference, freq, 5e-9)


def test_gate_corner_file(tmp_path):
    path = tmp_path / "tune_corner.txt"
    path.write_text("corner 11482.3 4.09e6\n")
    assert tune.gate_corner(path) == pytest.approx((11482.3, 4.09e6))
    for text in ("corner 0 4.09e6\n", "corner 11482.3\n", "corners 11482.3 4.09e6\n", "corner x 1\n", ""):
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            tune.gate_corner(path)
    with pytest.raises(measure.MeasureError):
        tune.gate_corner(tmp_path / "absent.txt")


def test_offsets_need_the_gate_traces(tmp_path):
    with pytest.raises(waveform.WaveformError):
        tune.sweep_offsets(tmp_path / "tune_code3.raw", np.full(15, 1.9e9))
    with pytest.raises(waveform.WaveformError):
        tune.sweep_offsets(CASES / "garbled_raw.txt", np.full(15, 1.9e9))
