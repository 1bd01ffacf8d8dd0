# =============================================================================
# post.py  figures of the WHELM benches from their raw files
# =============================================================================
"""Run as `python3 -m whelm.post BENCH [FOLDER]` after a bench deck.

FOLDER defaults to $SIGNOFF_DIR.  Every figure is printed as `name = number`;
any missing file, trace or oscillation, or a window that opens before the bias
one-shot has released vbn_core, ends with a non-zero exit and no figure.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from whelm import gate_state, measure, waveform
from whelm import stress as rating

ROOT = Path(__file__).resolve().parent.parent

LO_NODES = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]

MEASURE_CYCLES = 40      # whole cycles in each phasor

# The phasor grid must be much finer than the simulator's time points. At 64
# points a cycle it beats with the 66 points of an 8 ps step at 1.895 GHz and
# moves the I/Q phase by up to 0.06 degree from window to window.
PHASOR_POINTS = 256

# vbn_core bypass of the bias one-shot, and the supply it is judged against
RELEASE_NODES = ["v(xdut.xbias.bypass)", "v(vdd)"]
RELEASE_GUARD = 1e-9     # window opens this long after the release or later


# Figures are held until the whole bench has been measured, so a failure part
# way through prints none.
FIGURES = []


def emit(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    FIGURES.append((name, value))


def emit_line(text):
    """A comment line among the figures, which the sign-off does not read as one."""
    FIGURES.append((None, "* " + text))


def lo_figures(time, traces, freq, stop=None, cycles=MEASURE_CYCLES, points=64):
    """I and Q phasors at the mixer-switch gates, from their differential voltages."""
    i_diff = traces["v(lo_ip)"] - traces["v(lo_in)"]
    q_diff = traces["v(lo_qp)"] - traces["v(lo_qn)"]
    i_phasor = measure.phasor(time, i_diff, freq, stop, cycles, points)
    q_phasor = measure.phasor(time, q_diff, freq, stop, cycles, points)
    lag, ratio = measure.iq_error(i_phasor, q_phasor)
    return {
        "i_amp_v":      abs(i_phasor),
        "q_amp_v":      abs(q_phasor),
        "lo_amp_v":     min(abs(i_phasor), abs(q_phasor)),
        "iq_phase_deg": lag,
        "amp_ratio_db": 20.0 * math.log10(ratio),
        "irr_db":       measure.image_rejection_db(lag, ratio),
    }


# -----------------------------------------------------------------------------
# Peak device voltages
# -----------------------------------------------------------------------------

STRESS_NODES = TANK_NODES + ["v(xdut.xcore.tail)"]


def stress(time, traces, start, stop):
    """Peak terminal voltages of the pair between start and stop."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise measure.MeasureError(f"no samples between {start:g} and {stop:g} s")
    tank_p, tank_n = traces["v(xdut.tank_p)"][keep], traces["v(xdut.tank_n)"][keep]
    common = traces["v(xdut.xcore.tail)"][keep]
    # cross-coupling makes the pair's peak VGS and peak VDS the same node pair
    pair = max(np.max(tank_p - common), np.max(tank_n - common))
    return {
        "vds_pair":     pair,
        "vgs_pair":     pair,
    }


def merge_peaks(peaks, new):
    for name, value in new.items():
        peaks[name] = max(peaks.get(name, value), value)


def emit_peaks(settled, wake):
    for name in settled:
        emit(f"{name}_settled_max_v", settled[name])
        emit(f"{name}_wake_max_v", wake[name])


# -----------------------------------------------------------------------------
# Bias one-shot
# -----------------------------------------------------------------------------

def supply(traces):
    vdd = traces["v(vdd)"]
    if np.ptp(vdd) > 1e-3 * np.max(np.abs(vdd)):
        raise measure.MeasureError("supply is not constant through the run")
    return float(np.mean(vdd))


def release(time, traces, start=0.0):
    """Release of the vbn_core bypass after start, from the run's own bypass node."""
    return measure.release_time(time, traces["v(xdut.xbias.bypass)"], start, supply(traces))


def tail_window(time, traces, length, start=0.0):
    """(release, opening) of the last length of the run, which must open after the release."""
    released = release(time, traces, start)
    opening = time[-1] - length
    measure.check_after_release(released, opening, RELEASE_GUARD)
    return released, opening


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# Windows hold at least 21 crossings at the lowest frequency of each bench
# (1.86 GHz for macro, 1.70 GHz for start-up at code 7 and Vtune 0.2 V).
MACRO_WINDOW = 11.5e-9


def macro(folder):
    nodes = LO_NODES + STRESS_NODES + RELEASE_NODES + ["i(vdd)"]
    time, traces = waveform.read(folder / "macro.raw", nodes)
    released, start = tail_window(time, traces, MACRO_WINDOW)
    emit("release_ns", released * 1e9)
    emit("window_ns", start * 1e9)

    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    freq = measure.frequency(time, tank, start)
    cycles = math.floor(MACRO_WINDOW * freq)
    emit("f_ghz", freq / 1e9)
    emit("tank_amp_v", abs(measure.phasor(time, tank, freq, cycles=cycles, points=PHASOR_POINTS)))
    for name, value in lo_figures(time, traces, freq, cycles=cycles, points=PHASOR_POINTS).items():
        emit(name, value)

    # supply current over whole LO cycles
    grid = np.linspace(time[-1] - cycles / freq, time[-1], 64 * cycles + 1)
    emit("idd_ma", -np.mean(np.interp(grid, time, traces["i(vdd)"])) * 1e3)

    emit_peaks(stress(time, traces, start, time[-1]), stress(time, traces, time[0], start))


STARTUP_WINDOW = 12.5e-9


def startup(folder):
    amplitudes, releases, openings, settled, wake = {}, {}, {}, {}, {}
    devices = stress_devices()
    device_settled, device_wake = {}, {}
    for raw in sorted(folder.glob("startup_*.raw")):
        time, traces = waveform.read(raw, STARTUP_TRACES + rating.traces_needed(devices))
        releases[raw.stem], start = tail_window(time, traces, STARTUP_WINDOW)
        run = raw.stem.removeprefix("startup_")
        device_settled[run], device_wake[run] = run_stress(devices, time, traces, releases[raw.stem], start)
        openings[raw.stem] = start
        i_diff = traces["v(lo_ip)"] - traces["v(lo_in)"]
        freq = measure.frequency(time, i_diff, start)
        cycles = math.floor(STARTUP_WINDOW * freq)
        figures = lo_figures(time, traces, freq, cycles=cycles, points=PHASOR_POINTS)
        amplitudes[raw.stem] = figures["lo_amp_v"]
        emit(f"{raw.stem}_release_ns", releases[raw.stem] * 1e9)
        emit(f"{raw.stem}_f_ghz", freq / 1e9)
        emit(f"{raw.stem}_amp_v", figures["lo_amp_v"])
        merge_peaks(settled, stress(time, traces, start, time[-1]))
        merge_peaks(wake, stress(time, traces, time[0], start))
    if len(amplitudes) != 4:
        raise measure.MeasureError(f"{len(amplitudes)} start-up runs found, 4 expected")
    _, latest = measure.worst(releases, "max")
    emit("release_ns", latest * 1e9)
    _, latest = measure.worst(openings, "max")
    emit("window_ns", latest * 1e9)
    _, lowest = measure.worst(amplitudes, "min")
    emit("min_amp_v", lowest)
    emit_peaks(settled, wake)
    emit_stress(device_settled, device_wake)


WAKE_NODES = LO_NODES + STRESS_NODES + RELEASE_NODES + ["v(en)", "i(vdd)"]
WAKES = ("cold", "low20", "low100")   # from power-down, after 20 ns low, after 100 ns low
WAKE_COUNT = re.compile(r"^wakes = (\S+)\s*$")
CHAINS = {"i": LO_NODES[0:2], "q": LO_NODES[2:4]}

SETTLED_WINDOW = 14e-9   # wake: 24 cycles of the settled run and more
FINAL_CYCLES = 20        # wake: cycles at the end of each run that must stay settled


def last_rising_edge(time, enable):
    edges = measure.rising_crossings(time, enable, 0.5 * np.max(enable))
    if edges.size != 1:
        raise measure.MeasureError(f"{edges.size} enable edges, 1 expected")
    return edges[0]


def settled_run(folder):
    """(time, traces, release, window opening) of the settled reference run."""
    time, traces = waveform.read(folder / "wake_settled.raw", WAKE_NODES)
    if np.min(traces["v(en)"]) < 0.5 * np.max(traces["v(en)"]):
        raise measure.MeasureError("en is not high throughout the settled run")
    released, start = tail_window(time, traces, SETTLED_WINDOW)
    return time, traces, released, start


def settled_values(time, traces, start):
    finals = {}
    for name, (plus, minus) in CHAINS.items():
        finals[name] = measure.final_values(time, traces[plus] - traces[minus], start,
                                            final_cycles=FINAL_CYCLES)
    freq = finals["i"][0]
    cycles = math.floor(SETTLED_WINDOW * freq)
    grid = np.linspace(time[-1] - cycles / freq, time[-1], 64 * cycles + 1)
    idd = -np.mean(np.interp(grid, time, traces["i(vdd)"]))
    return finals, idd, stress(time, traces, start, time[-1])


def settled_reference(folder):
    """Final per-cycle frequency and amplitude of I and Q, supply current and peaks."""
    time, traces, _, start = settled_run(folder)
    return settled_values(time, traces, start)


def wake_runs(folder):
    """Names of the wakes that the deck ran, from the count it wrote."""
    path = folder / "wake_runs.txt"
    if not path.is_file():
        raise measure.MeasureError("wake_runs.txt is missing")
    match = WAKE_COUNT.match(path.read_text())
    try:
        count = float(match.group(1)) if match else math.nan
    except ValueError:
        count = math.nan
    if count not in range(1, len(WAKES) + 1):
        raise measure.MeasureError(f"wake_runs.txt: unreadable count '{path.read_text().strip()}'")
    return WAKES[:int(count)]


def unsettled(time, diff, final_freq, period, run):
    """Error that states how far the end of an unsettled wake lies from its final frequency."""
    try:
        end = measure.frequency(time, diff, time[-1] - (FINAL_CYCLES + 0.5) * period, time[-1],
                                FINAL_CYCLES - 2)
    except measure.MeasureError:
        return measure.MeasureError(f"wake {run}: not settled before its final window")
    return measure.MeasureError(f"wake {run}: not settled before its final window, where the frequency "
                                f"lies {100.0 * (end / final_freq - 1.0):+.3f} % from its final value "
                                f"({final_freq / 1e9:.6f} GHz)")


def wake(folder, runs, finals, idd_settled):
    """Settling, supply overshoot and peaks of each wake against the final values."""
    period = 1.0 / finals["i"][0]
    settle, overshoot, wake_peaks = {}, {}, {}
    for run in runs:
        time, traces = waveform.read(folder / f"wake_{run}.raw", WAKE_NODES)
        enable = last_rising_edge(time, traces["v(en)"])

        # the settled cycles at the end of the run must follow the release
        released = release(time, traces, enable)
        opening = time[-1] - (FINAL_CYCLES + 1) * period
        measure.check_after_release(released, opening, RELEASE_GUARD)
        emit(f"release_{run}_ns", (released - enable) * 1e9)
        emit(f"window_{run}_ns", (opening - enable) * 1e9)

        chain_settle = {}
        for name, (plus, minus) in CHAINS.items():
            diff = traces[plus] - traces[minus]
            try:
                chain_settle[name] = measure.settling_time(time, diff, enable, final=finals[name],
                                                           final_cycles=FINAL_CYCLES)
            except measure.MeasureError as error:
                if "not settled" not in str(error):
                    raise
                raise unsettled(time, diff, finals[name][0], period, run) from None
        _, settle[run] = measure.worst(chain_settle, "max")
        emit(f"settle_{run}_ns", settle[run] * 1e9)

        _, per_cycle = measure.cycle_average(time, -traces["i(vdd)"], period, enable)
        overshoot[run] = measure.overshoot_pct(np.max(per_cycle), idd_settled)
        emit(f"idd_peak_{run}_ma", np.max(per_cycle) * 1e3)
        emit(f"idd_overshoot_{run}_pct", overshoot[run])
        merge_peaks(wake_peaks, stress(time, traces, enable, time[-1]))

    _, slowest = measure.worst(settle, "max")
    emit("settle_ns", slowest * 1e9)
    _, largest = measure.worst(overshoot, "max")
    emit("idd_overshoot_pct", largest)
    return wake_peaks


# -----------------------------------------------------------------------------
# Device stress in the start-up bench
# -----------------------------------------------------------------------------

STARTUP_TRACES = LO_NODES + STRESS_NODES + RELEASE_NODES + ["v(en)"]
STRESS_KEYS = ("stress", "forward") + rating.QUANTITIES


def stress_devices():
    try:
        return rating.macro_devices()
    except rating.StressError as error:
        raise measure.MeasureError(f"device table: {error}") from None


def run_stress(devices, time, traces, released, opening):
    """Worst stress of one run in its settled window and in its wake-up, from en rising to the release."""
    enable = last_rising_edge(time, traces["v(en)"])
    if not enable < released:
        raise measure.MeasureError("the bypass releases before en rises")
    try:
        return (rating.window_peaks(devices, time, traces, opening, time[-1]),
                rating.window_peaks(devices, time, traces, enable, released))
    except rating.StressError as error:
        raise measure.MeasureError(f"stress: {error}") from None


def emit_window(window, runs):
    for run, peaks in runs.items():
        emit(f"startup_{run}_stress_{window}_v", peaks["stress"].value)
        emit(f"startup_{run}_forward_{window}_v", peaks["forward"].value)
        for key in STRESS_KEYS:
            emit_line(f"{run} {window} {key}: {rating.describe(peaks[key])}")

    worst = rating.combine(runs)
    for key in STRESS_KEYS:
        peak, run = worst[key]
        emit(f"{key}_{window}_v", peak.value)
        emit_line(f"worst {window} {key}: {rating.describe(peak)} in {run}")
    for key in sorted(worst):
        if key.startswith(("stress_", "forward_")):
            peak, run = worst[key]
            emit(f"{key.split('_', 1)[0]}_{window}_{key.split('_', 1)[1]}_v", peak.value)
    return worst


def emit_stress(settled, wake):
    emit_line(f"channel counted as formed at {rating.CHANNEL_ON_V} V of VGS or VGD (VSG or VDG for a PMOS), "
              f"and VGB read only while it is not")
    settled_worst = emit_window("settled", settled)
    wake_worst = emit_window("wake", wake)
    excess = {}
    for key in ("stress", "forward"):
        excess[key] = wake_worst[key][0].value - settled_worst[key][0].value
        emit(f"{key}_wake_excess_v", excess[key])
        emit_line(f"wake-up {key} peak {excess[key]:+.4f} V over the settled peak "
                  f"(at most {rating.WAKE_EXCESS_V} V)")
    emit("wake_excess_v", max(excess.values()))


# -----------------------------------------------------------------------------
# Varactor gate offset at the end of the wakes
# -----------------------------------------------------------------------------

GATE_NODES = ["v(xdut.xtank.gate_p)", "v(xdut.xtank.gate_n)", "v(xdut.vb)"]
SENSE_STEP_MIN = 0.02    # Vtune step of the sensitivity run, at least


def gate_mean(traces):
    """Mean of the two varactor gates, and the same less vb."""
    mean = 0.5 * (traces[GATE_NODES[0]] + traces[GATE_NODES[1]])
    return mean, mean - traces[GATE_NODES[2]]


def gate_sensitivity(folder):
    """Frequency change per volt of the varactors' VGS, from the settled run's Vtune step."""
    time, traces = waveform.read(folder / "wake_sense.raw", TANK_NODES + GATE_NODES + ["v(vtune)"])
    # Vtune carries a ripple at twice the LO, so the step is found on its mean
    # over a sliding nanosecond, as the last crossing midway between mid-run
    # and the end.
    grid = np.arange(time[0], time[-1], 2e-12)
    width = 500
    if grid.size < 4 * width:
        raise measure.MeasureError("sensitivity run too short")
    smooth = np.convolve(np.interp(grid, time, traces["v(vtune)"]), np.ones(width) / width, mode="valid")
    centres = grid[width // 2: width // 2 + smooth.size]
    before, after = smooth[smooth.size // 2], smooth[-1]
    if abs(after - before) < SENSE_STEP_MIN:
        raise measure.MeasureError("no Vtune step in the sensitivity run")
    beyond = (smooth - 0.5 * (before + after)) * np.sign(after - before) > 0
    crossing = np.nonzero(~beyond)[0][-1]
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    gate, _ = gate_mean(traces)
    return measure.gate_sensitivity(time, tank, gate - traces["v(vtune)"], centres[crossing])


def end_offset(path, period):
    """Gates' average less vb over the last settled cycles of one run."""
    time, traces = waveform.read(path, GATE_NODES)
    _, offset = gate_mean(traces)
    stop = time[-1]
    return measure.cycle_mean(time, offset, 1.0 / period, stop - FINAL_CYCLES * period, stop)


def gate_offsets(folder, sensitivity, period, runs=WAKES):
    """Gate offset from vb over the last settled cycles of each wake, in volts and in Hz."""
    offsets = {}
    for run in runs:
        volts = end_offset(folder / f"wake_{run}.raw", period)
        offsets[run] = (volts, sensitivity * volts)
    return offsets


def wake_with_gate(folder):
    runs = wake_runs(folder)
    time, traces, released, start = settled_run(folder)
    finals, idd_settled, settled_peaks = settled_values(time, traces, start)
    period = 1.0 / finals["i"][0]
    emit("release_settled_ns", released * 1e9)
    emit("window_settled_ns", start * 1e9)
    emit("f_settled_ghz", finals["i"][0] / 1e9)
    emit("idd_settled_ma", idd_settled * 1e3)

    # The settled run is read just after its own release, where the reset has
    # left the gates. Its frequency is carried to the gates' DC state, which
    # they reach only over some 10 us, and every wake is judged against that.
    sensitivity = gate_sensitivity(folder)
    emit("gate_sensitivity_mhz_v", sensitivity / 1e6)
    settled_level = end_offset(folder / "wake_settled.raw", period)
    dc_level = gate_state.dc_level(ROOT, folder, folder / "wake_settled.raw", time[-1])
    shift = sensitivity * (dc_level - settled_level)
    final = finals["i"][0] + shift
    finals = {name: (final, amplitude) for name, (_, amplitude) in finals.items()}
    emit("gate_settled_mv", settled_level * 1e3)
    emit("gate_dc_mv", dc_level * 1e3)
    emit("dc_shift_mhz", shift / 1e6)
    emit("f_final_ghz", final / 1e9)

    try:
        wake_peaks = wake(folder, runs, finals, idd_settled)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{error}, with the gates' DC state {dc_level * 1e3:+.1f} mV "
                                   f"from vb against {settled_level * 1e3:+.1f} mV in the settled run") from None
    emit_peaks(settled_peaks, wake_peaks)

    offsets = gate_offsets(folder, sensitivity, period, runs)
    for run, (volts, hertz) in offsets.items():
        emit(f"gate_offset_{run}_mv", volts * 1e3)
        emit(f"gate_offset_{run}_mhz", hertz / 1e6)
    _, worst = measure.worst({run: abs(hertz) for run, (_, hertz) in offsets.items()}, "max")
    emit("gate_offset_mhz", worst / 1e6)


BENCHES = {"macro": macro, "startup": startup, "wake": wake_with_gate}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m whelm.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    FIGURES.clear()
    try:
        BENCHES[argv[1]](folder)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in FIGURES:
        print(value if name is None else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
