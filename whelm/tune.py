# =============================================================================
# tune.py  band-code search and Vtune sweep for the tune bench
# =============================================================================
"""Run as `python3 -m whelm.tune` from the project root, as a command bench.

Each band code is one transient of benches/tune.sp in which Vtune is held at
0.2 V, jumps to 1.6 V and then steps down through the 1 kOhm to 0.3 V, so
the oscillator starts only once per code.  The deck pauses after the two
ends and goes on only for a code that covers the band with room, which
spares the staircase of a code that the search leaves.  The search starts at
the nominal code and moves one code at a time toward the side that misses or
has the least room.

The varactor gates hold their charge over the run, so each window is read
at the Vtune that puts the gates' average at vb, which is the DC tuning
curve.  The raw staircase gives the slope above the gate corner.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from whelm import deck, measure, waveform

F_LOW_LIMIT = 1.87e9
F_HIGH_LIMIT = 1.92e9
NOMINAL_CODE = 3
MAX_RUNS = 4
MARGIN = 10e6
CODE_STEP = 20e6         # both ends move by 18 to 25 MHz a code

VTUNE_STEPS = [round(0.2 + 0.1 * k, 2) for k in range(15)]
FIRST_HOLD = 22.5e-9     # start-up from the operating point and the 0.2 V window
JUMP_HOLD = 15e-9        # 1.6 V after the jump from 0.2 V
HOLD = 14e-9             # each later 0.1 V step down
WINDOW = 12e-9           # measured tail of every hold, over 20 cycles
EDGE = 0.1e-9
OFF_GRID = 5e-12         # keeps step corners off the 10 ps grid of the start-up noise

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
BYPASS = "v(xdut.xbias.bypass)"
GATE_NODES = ["v(xdut.xtank.gate_p)", "v(xdut.xtank.gate_n)"]
REFERENCE = "v(xdut.vb)"

# run order: both ends first, then down the staircase
ORDER = [0, len(VTUNE_STEPS) - 1] + list(range(len(VTUNE_STEPS) - 2, 0, -1))
HOLDS = [FIRST_HOLD, JUMP_HOLD] + [HOLD] * (len(VTUNE_STEPS) - 2)
PROBE_END = FIRST_HOLD + JUMP_HOLD
STOP = sum(HOLDS)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def hold_ends():
    """End of every hold, in run order."""
    return list(np.cumsum(HOLDS))


def vtune_pwl():
    levels = [VTUNE_STEPS[index] for index in ORDER]
    points = [(0.0, levels[0])]
    for previous, value, end in zip(levels, levels[1:], hold_ends()):
        switch = end + OFF_GRID
        points += [(switch, previous), (switch + EDGE, value)]
    return "pwl(" + " ".join(f"{t * 1e12:.0f}p {v:.3g}" for t, v in points) + ")"


def build_deck(root, template, code, complete=False, probe=False):
    write = next(line for line in Path(template).read_text().splitlines() if line.startswith("write "))
    return deck.build(root, template, {
        ".param code":        f".param code  = {code}",
        ".param corner_probe": f".param corner_probe = {int(probe)}",
        "Vtset":              f"Vtset   vtset   0       {vtune_pwl()}",
        ".param low_open":    f".param low_open    = {(FIRST_HOLD - WINDOW) * 1e9:.4g}n",
        ".param high_open":   f".param high_open   = {(PROBE_END - WINDOW) * 1e9:.4g}n",
        ".param low_ceiling": f".param low_ceiling = {(F_LOW_LIMIT - MARGIN) / 1e9:.6g}g",
        ".param high_floor":  f".param high_floor  = {(F_HIGH_LIMIT + MARGIN) / 1e9:.6g}g",
        ".param complete":    f".param complete    = {int(complete)}",
        "stop when":          f"stop when time > {PROBE_END * 1e9:.4g}n",
        "tran ":              f"tran 2p {STOP * 1e9:.4g}n 0 4p",
        "write ":             write.replace("tune.raw", f"tune_code{code}.raw"),
    })


# -----------------------------------------------------------------------------
# Sweep and search
# -----------------------------------------------------------------------------

def supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasureError("SIGNOFF_VDD must be set")
    return float(os.environ["SIGNOFF_VDD"])


def sweep_frequencies(time, tank, bypass, vdd, complete=False):
    """Frequencies in Vtune order from one run's traces.

    A run that paused after the probe gives the 0.2 V and 1.6 V frequencies
    alone.  A run that went on must reach the end of the staircase.  The
    bypass must stay off throughout, because the run starts unarmed.
    """
    measure.check_unarmed(time, bypass, vdd)

    paused = time[-1] < PROBE_END + HOLD
    if complete and paused:
        raise measure.MeasureError("run stopped after the probe")
    if not paused and time[-1] < STOP * (1 - 1e-6):
        raise measure.MeasureError(f"run ends at {time[-1] * 1e9:.1f} ns")
    count = 2 if paused else len(ORDER)
    measured = {ORDER[k]: measure.frequency(time, tank, end - WINDOW, end)
                for k, end in enumerate(hold_ends()[:count])}
    return np.array([measured[index] for index in sorted(measured)])


def sweep(root, folder, code, complete=False):
    """Frequencies of one band code, at every Vtune or at both ends alone."""
    name = f"tune_code{code}"
    probe = code == NOMINAL_CODE
    deck.simulate(folder, name, build_deck(root, root / "benches" / "tune.sp", code, complete, probe))
    time, traces = waveform.read(folder / f"{name}.raw", TANK_NODES + [BYPASS])
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    return sweep_frequencies(time, tank, traces[BYPASS], supply(), complete)


def margins(freqs):
    """Room below 1.87 GHz at Vtune = 0.2 V and above 1.92 GHz at 1.6 V."""
    return F_LOW_LIMIT - freqs[0], freqs[-1] - F_HIGH_LIMIT


def codes_for(miss):
    """Band codes that move an end by miss, at least one."""
    return max(1, round(miss / CODE_STEP))


def search(root, folder):
    """Covering code with the widest margin at its worse end, else the one that misses least.

    A code that misses an end moves by as many codes as the miss and MARGIN
    take at CODE_STEP each.  A covering code with less than MARGIN at one end
    is followed by one more run at the neighbour on that side, because a
    higher code lowers both ends.
    """
    results = {}
    code = NOMINAL_CODE
    for _ in range(MAX_RUNS):
        freqs = sweep(root, folder, code)
        results[code] = freqs
        print(f"code{code}_f_low_ghz = {freqs[0] / 1e9:.6g}")
        print(f"code{code}_f_high_ghz = {freqs[-1] / 1e9:.6g}")
        low_room, high_room = margins(freqs)
        if low_room >= 0 and high_room >= 0:
            if min(low_room, high_room) >= MARGIN:
                break
            step = 1 if low_room < high_room else -1
        elif high_room >= 0:
            step = codes_for(MARGIN - low_room)
        elif low_room >= 0:
            step = -codes_for(MARGIN - high_room)
        else:
            break
        code += step
        if code in results or not 0 <= code <= 7:
            break

    return max(results.items(), key=lambda item: min(margins(item[1])))


def choose(root, folder):
    """Chosen code and its frequencies at every Vtune.

    A code chosen from its ends alone is run again down the whole staircase.
    """
    code, freqs = search(root, folder)
    if len(freqs) != len(VTUNE_STEPS):
        freqs = sweep(root, folder, code, complete=True)
    return code, freqs


# -----------------------------------------------------------------------------
# DC tuning curve
# -----------------------------------------------------------------------------

def gate_offset(time, gates, reference, freq, end, window=WINDOW):
    """Mean of the two gates less vb over the whole cycles of one window that end at end."""
    cycles = math.floor(window * freq)
    if cycles < 4 or end - cycles / freq < time[0] or end > time[-1] + 1e-12:
        raise measure.MeasureError(f"no whole window before {end * 1e9:.2f} ns")
    grid = end - cycles / freq + np.arange(64 * cycles) / (64 * freq)
    gate = 0.5 * (np.interp(grid, time, gates[0]) + np.interp(grid, time, gates[1]))
    return float(np.mean(gate - np.interp(grid, time, reference)))


def sweep_offsets(path, freqs):
    """Gate offsets from vb in Vtune order, each over its hold's measured window."""
    time, traces = waveform.read(path, GATE_NODES + [REFERENCE])
    if len(freqs) != len(VTUNE_STEPS):
        raise measure.MeasureError(f"{len(freqs)} frequencies for {len(VTUNE_STEPS)} steps")
    gates = [traces[name] for name in GATE_NODES]
    offsets = {}
    for index, end in zip(ORDER, hold_ends()):
        offsets[index] = gate_offset(time, gates, traces[REFERENCE], freqs[index], end)
    return np.array([offsets[index] for index in range(len(VTUNE_STEPS))])


def dc_curve(vtunes, freqs, offsets):
    """Frequencies at vtunes with the gates at vb, and the largest DC slope.

    A gate average delta above vb acts as Vtune lowered by delta, so each
    window stands for Vtune - delta.  The points are put in order of that
    Vtune and read back at vtunes by straight lines, the end segments carried
    on past the last points.
    """
    vtunes, freqs, offsets = (np.asarray(value, dtype=float) for value in (vtunes, freqs, offsets))
    if not (vtunes.shape == freqs.shape == offsets.shape) or vtunes.size < 3:
        raise measure.MeasureError("tuning points, frequencies and offsets differ in number")
    if not np.all(np.isfinite(offsets)) or np.max(np.abs(offsets)) > 0.2:
        raise measure.MeasureError("gate offset beyond 0.2 V")
    standing = vtunes - offsets
    order = np.argsort(standing)
    standing, ordered = standing[order], freqs[order]
    if np.any(np.diff(standing) < 1e-3):
        raise measure.MeasureError("two windows stand for the same Vtune")
    slopes = np.diff(ordered) / np.diff(standing)
    curve = np.interp(vtunes, standing, ordered)
    below, above = vtunes < standing[0], vtunes > standing[-1]
    curve[below] = ordered[0] + slopes[0] * (vtunes[below] - standing[0])
    curve[above] = ordered[-1] + slopes[-1] * (vtunes[above] - standing[-1])
    return curve, float(np.max(np.abs(slopes)))


def gate_corner(path):
    """Corner frequency and low-frequency impedance of the varactor gate, from the deck's AC probe."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no gate corner")
    words = path.read_text(errors="replace").split()
    try:
        if len(words) != 3 or words[0] != "corner":
            raise ValueError
        corner, resistance = float(words[1]), float(words[2])
    except ValueError:
        raise measure.MeasureError(f"{path}: garbled gate corner")
    if not (0.0 < corner < 1e7 and resistance > 0.0):
        raise measure.MeasureError(f"{path}: gate corner {corner:g} Hz is not measured")
    return corner, resistance


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        code, freqs = choose(root, folder)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        offsets = sweep_offsets(folder / f"tune_code{code}.raw", freqs)
        curve, dc_slope = dc_curve(VTUNE_STEPS, freqs, offsets)
        corner, _ = gate_corner(folder / "tune_corner.txt")
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    raw_slopes = np.diff(freqs) / np.diff(VTUNE_STEPS)
    print(f"code = {code}")
    print(f"f_low_ghz = {curve[0] / 1e9:.6g}")
    print(f"f_high_ghz = {curve[-1] / 1e9:.6g}")
    print(f"kvco_mhz_v = {dc_slope / 1e6:.6g}")
    print(f"kvco_hf_mhz_v = {np.max(np.abs(raw_slopes)) / 1e6:.6g}")
    print(f"gate_corner_khz = {corner / 1e3:.6g}")
    print(f"gate_offset_low_mv = {offsets[0] * 1e3:.4g}")
    print(f"gate_offset_high_mv = {offsets[-1] * 1e3:.4g}")
    print(f"f_low_raw_ghz = {freqs[0] / 1e9:.6g}")
    print(f"f_high_raw_ghz = {freqs[-1] / 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
