# =============================================================================
# post.py  figures of the WHELM benches from their raw files
# =============================================================================
"""Run as `python3 -m whelm.post BENCH [FOLDER]` after a bench deck.

FOLDER defaults to $SIGNOFF_DIR.  Every figure is printed as `name = number`;
any missing file, trace or oscillation ends with a non-zero exit and no figure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from whelm import measure, waveform

LO_NODES = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]

F_DRIVE = 1.895e9        # quad bench drive frequency
MEASURE_CYCLES = 40      # whole cycles in each phasor


def emit(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def lo_figures(time, traces, freq, stop=None, cycles=MEASURE_CYCLES):
    """I and Q phasors at the mixer-switch gates, from their differential voltages."""
    i_diff = traces["v(lo_ip)"] - traces["v(lo_in)"]
    q_diff = traces["v(lo_qp)"] - traces["v(lo_qn)"]
    i_phasor = measure.phasor(time, i_diff, freq, stop, cycles)
    q_phasor = measure.phasor(time, q_diff, freq, stop, cycles)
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
# Benches
# -----------------------------------------------------------------------------

def stress(traces):
    """Peak terminal voltages of the pair and the varactors."""
    tank_p, tank_n = traces["v(xdut.tank_p)"], traces["v(xdut.tank_n)"]
    common = traces["v(xdut.xcore.tail)"]
    vtune = traces["v(vtune)"]
    # cross-coupling makes the pair's peak VGS and peak VDS the same node pair
    pair = max(np.max(tank_p - common), np.max(tank_n - common))
    return {
        "vds_pair_max_v":      pair,
        "vgs_pair_max_v":      pair,
        "vgs_varactor_max_v":  max(np.max(tank_p - vtune), np.max(tank_n - vtune)),
    }


STRESS_NODES = TANK_NODES + ["v(xdut.xcore.tail)", "v(vtune)"]


def macro(folder):
    time, traces = waveform.read(folder / "macro.raw", LO_NODES + STRESS_NODES + ["i(vdd)"])
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    start = time[-1] - 60e-9
    freq = measure.frequency(time, tank, start)
    emit("f_ghz", freq / 1e9)
    emit("tank_amp_v", abs(measure.phasor(time, tank, freq, cycles=MEASURE_CYCLES)))
    for name, value in lo_figures(time, traces, freq).items():
        emit(name, value)

    # supply current over whole LO cycles
    cycles = math.floor(60e-9 * freq)
    grid = np.linspace(time[-1] - cycles / freq, time[-1], 64 * cycles + 1)
    emit("idd_ma", -np.mean(np.interp(grid, time, traces["i(vdd)"])) * 1e3)

    for name, value in stress(traces).items():
        emit(name, value)


def startup(folder):
    amplitudes, peaks = {}, {}
    for raw in sorted(folder.glob("startup_*.raw")):
        time, traces = waveform.read(raw, LO_NODES + STRESS_NODES)
        i_diff = traces["v(lo_ip)"] - traces["v(lo_in)"]
        freq = measure.frequency(time, i_diff, time[-1] - 30e-9)
        figures = lo_figures(time, traces, freq)
        amplitudes[raw.stem] = figures["lo_amp_v"]
        print(f"{raw.stem}_f_ghz = {freq / 1e9:.6g}")
        print(f"{raw.stem}_amp_v = {figures['lo_amp_v']:.6g}")
        for name, value in stress(traces).items():
            peaks[name] = max(peaks.get(name, value), value)
    if len(amplitudes) != 4:
        raise measure.MeasureError(f"{len(amplitudes)} start-up runs found, 4 expected")
    _, lowest = measure.worst(amplitudes, "min")
    emit("min_amp_v", lowest)
    for name, value in peaks.items():
        emit(name, value)


def quad(folder):
    nodes = LO_NODES + ["v(xdut.drive_p)", "v(xdut.drive_n)"]
    time, traces = waveform.read(folder / "quad.raw", nodes)
    for name, value in lo_figures(time, traces, F_DRIVE, cycles=20).items():
        emit(name, value)
    follower = traces["v(xdut.drive_p)"] - traces["v(xdut.drive_n)"]
    third = measure.harmonic_ratio(time, follower, F_DRIVE, 3, cycles=20)
    emit("h3_filter_in_db", 20.0 * math.log10(third))


def wake(folder):
    time, traces = waveform.read(folder / "wake.raw", LO_NODES + ["v(en)"])
    enable = measure.rising_crossings(time, traces["v(en)"], 0.5 * np.max(traces["v(en)"]))
    if enable.size != 1:
        raise measure.MeasureError(f"{enable.size} enable edges, 1 expected")
    settle = {}
    for name, (plus, minus) in {"i": LO_NODES[0:2], "q": LO_NODES[2:4]}.items():
        diff = traces[plus] - traces[minus]
        settle[name] = measure.settling_time(time, diff, enable[0])
        emit(f"settle_{name}_ns", settle[name] * 1e9)
    _, slowest = measure.worst(settle, "max")
    emit("settle_ns", slowest * 1e9)


PUSHING_STEP_MA = 0.2    # extra tail current of the second run in benches/pushing.sp


def pushing(folder):
    freqs = []
    for index in (0, 1):
        time, traces = waveform.read(folder / f"pushing_{index}.raw", TANK_NODES)
        tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
        freqs.append(measure.frequency(time, tank, time[-1] - 60e-9))
    emit("f_ghz", freqs[0] / 1e9)
    emit("pushing_mhz_ma", (freqs[1] - freqs[0]) / 1e6 / PUSHING_STEP_MA)


BENCHES = {"macro": macro, "startup": startup, "quad": quad, "wake": wake, "pushing": pushing}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m whelm.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
