# =============================================================================
# test_measure.py  known answers for the LO measurements
# =============================================================================
import math

import numpy as np
import pytest

from conftest import CASES
from whelm import gate_state, measure, post, stress, waveform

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


def test_final_values_from_a_separate_run_catch_a_flat_offset():
    # the wake trace is steady but 2 MHz (0.11 %) above the settled run, so it never settles
    time = np.arange(0, 200e-9, 2e-12)
    wake = np.sin(2 * np.pi * 1.897e9 * time)
    settled = np.sin(2 * np.pi * 1.895e9 * time)
    final = measure.final_values(time, settled, 100e-9)
    assert final[0] == pytest.approx(1.895e9, rel=1e-5)
    assert final[1] == pytest.approx(1.0, rel=1e-3)
    assert measure.settling_time(time, wake, 0.0) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, wake, 0.0, final=final)


def test_amplitude_settling_against_given_final():
    time = np.arange(0, 200e-9, 2e-12)
    start, tau = 20e-9, 10e-9
    envelope = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    signal = envelope * np.sin(2 * np.pi * F_CASE * time) + 1e-6
    # final amplitude 1.1 puts 90 % of it at 0.99, tau ln 100 = 46.05 ns after start
    assert measure.settling_time(time, signal, start, final=(F_CASE, 1.1)) == pytest.approx(
        46.05e-9, abs=0.7e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, signal, start, final=(F_CASE, 0.0))


# -----------------------------------------------------------------------------
# Supply current per cycle
# -----------------------------------------------------------------------------

def supply_with_bump(bump, scale=1.0):
    # 20 mA with 5 mA of ripple at the LO and 2 mA at 2f0, and a bump of 20 LO cycles
    time = np.arange(0, 100e-9, 1e-12)
    omega = 2 * np.pi * F_CASE
    current = 20e-3 + 5e-3 * np.sin(omega * time) + 2e-3 * np.cos(2 * omega * time)
    current += bump * ((time > 40e-9) & (time < 40e-9 + 20 / F_CASE))
    return time, scale * current


def test_cycle_average_known_answer():
    time, current = supply_with_bump(2e-3)
    grid, average = measure.cycle_average(time, current, 1 / F_CASE, 5e-9)
    assert grid[0] == pytest.approx(5e-9 + 1 / F_CASE, rel=1e-9)
    # ripple cancels over whole cycles, so the bump shows at its own height
    assert np.max(average) == pytest.approx(22e-3, rel=2e-3)
    assert np.min(average) == pytest.approx(20e-3, rel=2e-3)
    assert measure.overshoot_pct(np.max(average), 20e-3) == pytest.approx(10.0, abs=0.2)


def test_cycle_average_factor_of_two():
    time, current = supply_with_bump(4e-3)
    _, average = measure.cycle_average(time, current, 1 / F_CASE, 5e-9)
    assert measure.overshoot_pct(np.max(average), 20e-3) == pytest.approx(20.0, abs=0.2)
    # doubling the whole current doubles the figure in mA and keeps the percentage
    time, doubled = supply_with_bump(2e-3, scale=2.0)
    _, average = measure.cycle_average(time, doubled, 1 / F_CASE, 5e-9)
    assert np.max(average) == pytest.approx(44e-3, rel=2e-3)
    assert measure.overshoot_pct(np.max(average), 40e-3) == pytest.approx(10.0, abs=0.2)
    # below the settled value reads negative, not as an overshoot
    assert measure.overshoot_pct(18e-3, 20e-3) == pytest.approx(-10.0)


def test_cycle_average_rejects_garbled_input():
    time, current = supply_with_bump(2e-3)
    broken = current.copy()
    broken[5000] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.cycle_average(time, broken, 1 / F_CASE, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_average(time[::-1], current, 1 / F_CASE, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_average(time[:10], current[:10], 1 / F_CASE, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.cycle_average(time, current, 1 / F_CASE, 99.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.overshoot_pct(22e-3, 0.0)


# -----------------------------------------------------------------------------
# Wake bench, end to end
# -----------------------------------------------------------------------------

def wake_folder(simulate, tmp_path, monkeypatch, dc_level=-1e-3, runs=("cold", "low20", "low100")):
    # the gates' DC state stands in for the tank-cell run, which needs the PDK
    folder = tmp_path / "bench"
    folder.mkdir()
    for run in ("settled", "sense") + tuple(runs):
        simulate(f"wake_{run}").rename(folder / f"wake_{run}.raw")
    (folder / "wake_runs.txt").write_text(f"wakes = {len(runs)}\n")
    monkeypatch.setattr(gate_state, "dc_level", lambda root, work, settled, stop: dc_level)
    return folder


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if not line.startswith("* "))
    return {name: float(value) for name, value in printed.items()}


def test_wake_bench_figures(simulate, tmp_path, capsys, monkeypatch):
    folder = wake_folder(simulate, tmp_path, monkeypatch)
    assert post.main(["post", "wake", str(folder)]) == 0
    figure = figures(capsys)

    # settled run 1 mV above vb and DC state 1 mV below it, at -151.2 MHz/V:
    # the final frequency lies 0.3024 MHz above the settled run's
    assert figure["gate_settled_mv"] == pytest.approx(1.0, abs=0.01)
    assert figure["gate_dc_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figure["dc_shift_mhz"] == pytest.approx(0.3024, rel=0.01)
    assert figure["f_final_ghz"] - figure["f_settled_ghz"] == pytest.approx(0.3024e-3, rel=0.01)

    # gate offsets of 2, -3 and 1 mV at -151.2 MHz/V; the worst is after 20 ns low
    assert figure["gate_sensitivity_mhz_v"] == pytest.approx(-151.2, rel=0.01)
    assert figure["gate_offset_cold_mv"] == pytest.approx(2.0, abs=0.01)
    assert figure["gate_offset_low20_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figure["gate_offset_low20_mhz"] == pytest.approx(0.4536, rel=0.01)
    assert figure["gate_offset_cold_mhz"] == pytest.approx(-0.3024, rel=0.01)
    assert figure["gate_offset_mhz"] == pytest.approx(0.4536, rel=0.01)

    # by hand: 90 % of the envelope at tau ln 10 after each enable edge
    assert figure["settle_cold_ns"] == pytest.approx(23.03, abs=0.7)
    assert figure["settle_low20_ns"] == pytest.approx(27.63, abs=0.7)
    assert figure["settle_low100_ns"] == pytest.approx(18.42, abs=0.7)
    assert figure["settle_ns"] == pytest.approx(27.63, abs=0.7)

    # releases 60, 70 and 80 ns after each edge; the settled window is the last
    # 21 periods of each run (11.08 ns), from 120, 145 and 220 ns
    assert figure["release_cold_ns"] == pytest.approx(60.0, abs=1e-3)
    assert figure["release_low20_ns"] == pytest.approx(70.0, abs=1e-3)
    assert figure["release_low100_ns"] == pytest.approx(80.0, abs=1e-3)
    assert figure["window_cold_ns"] == pytest.approx(120 - 11.082 - 5.05, abs=0.01)
    assert figure["window_low100_ns"] == pytest.approx(220 - 11.082 - 105.05, abs=0.01)
    assert figure["release_settled_ns"] == pytest.approx(100.05, abs=1e-3)
    assert figure["window_settled_ns"] == pytest.approx(136.0, abs=1e-3)

    # bumps of 1, 2 and 3 mA on 20 mA settled; the worst is the last run
    assert figure["idd_settled_ma"] == pytest.approx(20.0, rel=2e-3)
    assert figure["idd_overshoot_cold_pct"] == pytest.approx(5.0, abs=0.2)
    assert figure["idd_overshoot_low20_pct"] == pytest.approx(10.0, abs=0.2)
    assert figure["idd_overshoot_pct"] == pytest.approx(15.0, abs=0.2)

    # tank 1.8 + 0.55 V settled, tail 1.1 V; during the bumps 0.2 V more, highest
    # as the last run's bump ends 5 tau in: 1.8 + 0.55 (1 - exp(-5)) + 0.2
    assert figure["vds_pair_settled_max_v"] == pytest.approx(1.25, abs=2e-3)
    assert figure["vds_pair_wake_max_v"] == pytest.approx(1.4463, abs=2e-3)
    assert "vgs_varactor_settled_max_v" not in figure


@pytest.mark.parametrize("dc_level", [-20e-3, 22e-3])
def test_wake_bench_fails_against_a_distant_dc_state(simulate, tmp_path, capsys, monkeypatch, dc_level):
    # 21 mV either way at -151.2 MHz/V moves the final frequency by 0.168 %,
    # so wakes that settle on the settled run's frequency never settle
    folder = wake_folder(simulate, tmp_path, monkeypatch, dc_level=dc_level)
    assert post.main(["post", "wake", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    sign = "-" if dc_level < 0 else "+"
    assert f"lies {sign}0.16" in captured.err


def test_wake_bench_runs_one_wake(simulate, tmp_path, capsys, monkeypatch):
    folder = wake_folder(simulate, tmp_path, monkeypatch, runs=("cold",))
    assert post.main(["post", "wake", str(folder)]) == 0
    figure = figures(capsys)
    assert figure["settle_ns"] == pytest.approx(23.03, abs=0.7)
    assert figure["gate_offset_mhz"] == pytest.approx(0.3024, rel=0.01)
    assert "settle_low20_ns" not in figure


@pytest.mark.parametrize("text", [None, "wakes = 4\n", "wakes = two\n", "3\n"])
def test_wake_bench_needs_its_wake_count(simulate, tmp_path, capsys, monkeypatch, text):
    folder = wake_folder(simulate, tmp_path, monkeypatch)
    if text is None:
        (folder / "wake_runs.txt").unlink()
    else:
        (folder / "wake_runs.txt").write_text(text)
    assert post.main(["post", "wake", str(folder)]) == 1
    assert "wake_runs.txt" in capsys.readouterr().err


def test_wake_bench_fails_without_its_settled_run(simulate, tmp_path, capsys, monkeypatch):
    folder = wake_folder(simulate, tmp_path, monkeypatch)
    (folder / "wake_settled.raw").unlink()
    assert post.main(["post", "wake", str(folder)]) == 1
    assert "=" not in capsys.readouterr().out


def test_wake_bench_fails_on_a_garbled_run(simulate, tmp_path, capsys, monkeypatch):
    folder = wake_folder(simulate, tmp_path, monkeypatch)
    (folder / "wake_low20.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    assert post.main(["post", "wake", str(folder)]) == 1
    assert "=" not in capsys.readouterr().out


def test_wake_bench_fails_when_the_release_falls_in_the_settled_cycles(simulate, tmp_path, capsys, monkeypatch):
    folder = wake_folder(simulate, tmp_path, monkeypatch)
    simulate("wake_late").rename(folder / "wake_cold.raw")
    assert post.main(["post", "wake", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "before the bypass release" in captured.err


def bypass_traces(release, stop=60e-9):
    # high from the start, falling over 0.1 ns from release
    time = np.arange(0, stop, 0.05e-9)
    bypass = np.interp(time, [0.0, release, release + 0.1e-9, 1.0], [1.8, 1.8, 0.0, 0.0])
    return time, {"v(xdut.xbias.bypass)": bypass, "v(vdd)": np.full_like(time, 1.8)}


def test_tail_window_follows_the_release():
    # released at 30.05 ns; the last 15 ns of a 60 ns run open at 45 ns
    time, traces = bypass_traces(30e-9)
    released, opening = post.tail_window(time, traces, 15e-9)
    assert released == pytest.approx(30.05e-9, abs=1e-12)
    assert opening == pytest.approx(time[-1] - 15e-9)
    # released inside the window, never released, or never armed fails
    for release in (50e-9, 80e-9):
        time, traces = bypass_traces(release)
        with pytest.raises(measure.MeasureError):
            post.tail_window(time, traces, 15e-9)
    traces["v(xdut.xbias.bypass)"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        post.tail_window(time, traces, 15e-9)


def test_release_needs_a_steady_supply():
    time, traces = bypass_traces(30e-9)
    traces["v(vdd)"] = np.linspace(1.62, 1.8, time.size)
    with pytest.raises(measure.MeasureError):
        post.release(time, traces)


# -----------------------------------------------------------------------------
# Macro and start-up benches, end to end
# -----------------------------------------------------------------------------

def printed_figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if not line.startswith("* "))
    return {name: float(value) for name, value in printed.items()}


def test_macro_bench_measures_after_the_release(simulate, tmp_path, capsys):
    folder = tmp_path / "bench"
    folder.mkdir()
    simulate("macro_known").rename(folder / "macro.raw")
    assert post.main(["post", "macro", str(folder)]) == 0
    figure = printed_figures(capsys)

    # release at 40.05 ns, window the last 11.5 ns of a 56 ns run
    assert figure["release_ns"] == pytest.approx(40.05, abs=1e-3)
    assert figure["window_ns"] == pytest.approx(44.5, abs=1e-3)
    assert figure["f_ghz"] == pytest.approx(1.895, rel=1e-5)

    # the values after the release, not the 80 degrees and 0.3 V before it
    assert figure["iq_phase_deg"] == pytest.approx(88.0, abs=0.01)
    assert figure["lo_amp_v"] == pytest.approx(0.38, rel=1e-3)
    assert figure["i_amp_v"] == pytest.approx(0.4, rel=1e-3)
    assert figure["tank_amp_v"] == pytest.approx(1.1, rel=1e-3)
    assert figure["idd_ma"] == pytest.approx(20.0, rel=1e-3)


def test_macro_bench_fails_when_the_window_opens_before_the_release(simulate, tmp_path, capsys):
    folder = tmp_path / "bench"
    folder.mkdir()
    simulate("macro_late").rename(folder / "macro.raw")
    assert post.main(["post", "macro", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "before the bypass release" in captured.err


def startup_folder(simulate, tmp_path):
    simulate("startup_runs")
    folder = tmp_path / "bench"
    folder.mkdir()
    for raw in tmp_path.glob("startup_*.raw"):
        raw.rename(folder / raw.name)
    return folder


def test_startup_bench_measures_after_each_release(simulate, tmp_path, capsys, monkeypatch):
    # the case holds only the pair's nodes, so the device table is cut to one pair device
    pair = stress.Device("xdut.xcore.xmpair_p", "n", "xdut.tank_p", "xdut.tank_n", "xdut.xcore.tail", "0", "pair")
    monkeypatch.setattr(post, "stress_devices", lambda: [pair])
    folder = startup_folder(simulate, tmp_path)
    assert post.main(["post", "startup", str(folder)]) == 0
    figure = printed_figures(capsys)

    # each amplitude is read after its own release, where it is half its earlier value
    assert figure["startup_c0_v02_amp_v"] == pytest.approx(0.40, rel=1e-3)
    assert figure["startup_c7_v02_amp_v"] == pytest.approx(0.36, rel=1e-3)
    assert figure["startup_c7_v02_f_ghz"] == pytest.approx(1.70, rel=1e-5)
    assert figure["min_amp_v"] == pytest.approx(0.36, rel=1e-3)

    # the latest release is the second run's, and its window is the last 12.5 ns
    assert figure["startup_c0_v16_release_ns"] == pytest.approx(44.05, abs=1e-3)
    assert figure["startup_c7_v16_release_ns"] == pytest.approx(40.05, abs=1e-3)
    assert figure["release_ns"] == pytest.approx(44.05, abs=1e-3)
    assert figure["window_ns"] == pytest.approx(47.5, abs=1e-3)


def test_startup_bench_fails_on_a_late_release(simulate, tmp_path, capsys):
    folder = startup_folder(simulate, tmp_path)
    simulate("macro_late").rename(folder / "startup_c7_v16.raw")
    assert post.main(["post", "startup", str(folder)]) == 1
    assert "=" not in capsys.readouterr().out


def test_startup_bench_fails_on_a_missing_or_garbled_run(simulate, tmp_path, capsys):
    folder = startup_folder(simulate, tmp_path)
    (folder / "startup_c0_v16.raw").unlink()
    assert post.main(["post", "startup", str(folder)]) == 1
    (folder / "startup_c0_v16.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    assert post.main(["post", "startup", str(folder)]) == 1
    assert "=" not in capsys.readouterr().out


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


# -----------------------------------------------------------------------------
# Bypass release
# -----------------------------------------------------------------------------

def bypass_pulse(rise, fall, supply=1.8, edge=0.2e-9):
    time = np.arange(0, 300e-9, 0.05e-9)
    up = np.clip((time - rise) / edge, 0.0, 1.0)
    down = np.clip((time - fall) / edge, 0.0, 1.0)
    return time, supply * (up - down)


def test_release_time_known_edge():
    # falls from 1.8 V over 0.2 ns from 150 ns, so half supply at 150.1 ns
    time, bypass = bypass_pulse(2e-9, 150e-9)
    assert measure.release_time(time, bypass, 0.0, 1.8) == pytest.approx(150.1e-9, abs=1e-12)
    # a pulse at 1.62 V is judged against its own half supply
    time, bypass = bypass_pulse(2e-9, 120e-9, supply=1.62)
    assert measure.release_time(time, bypass, 0.0, 1.62) == pytest.approx(120.1e-9, abs=1e-12)


def test_release_time_takes_the_pulse_after_start():
    # two pulses, as in a wake after a short power-down; the second ends at 180 ns
    time, first = bypass_pulse(0.0, 5e-9)
    _, second = bypass_pulse(25e-9, 180e-9)
    bypass = first + second
    assert measure.release_time(time, bypass, 0.0, 1.8) == pytest.approx(5.1e-9, abs=1e-12)
    assert measure.release_time(time, bypass, 20e-9, 1.8) == pytest.approx(180.1e-9, abs=1e-12)


def test_release_time_rising_edge_is_not_a_release():
    # a bypass that only rises has no release, and swapping the edge must not pass
    time = np.arange(0, 100e-9, 0.05e-9)
    bypass = 1.8 * np.clip((time - 50e-9) / 0.2e-9, 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.release_time(time, bypass, 0.0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.release_time(time, np.zeros_like(time), 0.0, 1.8)


def test_release_time_rejects_garbled_input():
    time, bypass = bypass_pulse(2e-9, 150e-9)
    broken = bypass.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.release_time(time, broken, 0.0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.release_time(time[:10], bypass[:10], 0.0, 1.8)
    with pytest.raises(measure.MeasureError):
        measure.release_time(time, bypass, 0.0, 0.0)


def test_window_before_release_fails():
    assert measure.check_after_release(150e-9, 160e-9, 5e-9) == 160e-9
    with pytest.raises(measure.MeasureError):
        measure.check_after_release(150e-9, 152e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_after_release(175e-9, 140e-9)


# -----------------------------------------------------------------------------
# Varactor gate offset
# -----------------------------------------------------------------------------

def stepped_run(f_before, f_after, vgs_before, vgs_after, step_time=20e-9, stop=30e-9, dt=2e-12):
    time = np.arange(0.0, stop, dt)
    freq = np.where(time < step_time, f_before, f_after)
    phase = np.concatenate(([0.0], np.cumsum(freq[:-1] * dt)))
    tank = 1.2 * np.sin(2 * np.pi * phase)
    vgs = np.where(time < step_time, vgs_before, vgs_after) + 0.3 * np.sin(2 * np.pi * phase)
    return time, tank, vgs


@pytest.mark.parametrize("direction", [1, -1])
def test_gate_sensitivity_known_step(direction):
    # VGS falls by 46 mV and the frequency rises by 7 MHz: -152 MHz/V either way round
    low, high = (0.60, 0.554) if direction > 0 else (0.554, 0.60)
    f_low, f_high = (1.895e9, 1.902e9) if direction > 0 else (1.902e9, 1.895e9)
    time, tank, vgs = stepped_run(f_low, f_high, low, high)
    slope = measure.gate_sensitivity(time, tank, vgs, 20e-9)
    assert slope == pytest.approx(-7e6 / 0.046, rel=2e-3)


def test_gate_sensitivity_needs_a_vgs_step_and_room():
    time, tank, vgs = stepped_run(1.895e9, 1.902e9, 0.6, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.gate_sensitivity(time, tank, vgs, 20e-9)
    time, tank, vgs = stepped_run(1.895e9, 1.902e9, 0.6, 0.55)
    with pytest.raises(measure.MeasureError):
        measure.gate_sensitivity(time, tank, vgs, 29.5e-9)


def test_cycle_mean_whole_cycles():
    time = np.arange(0.0, 10e-9, 1e-12)
    signal = 0.25 + np.sin(2 * np.pi * 1.9e9 * time)
    assert measure.cycle_mean(time, signal, 1.9e9, 2.13e-9, 9.77e-9) == pytest.approx(0.25, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, signal, 1.9e9, 9.5e-9, 9.77e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_mean(time, signal, 1.9e9, 2e-9, 11e-9)


def test_wake_gate_figures_need_their_runs(tmp_path):
    with pytest.raises(waveform.WaveformError):
        post.gate_sensitivity(tmp_path)
    (tmp_path / "wake_sense.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    with pytest.raises(waveform.WaveformError):
        post.gate_sensitivity(tmp_path)
    with pytest.raises(waveform.WaveformError):
        post.gate_offsets(tmp_path, -150e6, 1 / 1.895e9)
