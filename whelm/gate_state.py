# =============================================================================
# gate_state.py  DC state of the varactor gates behind the open reset
# =============================================================================
"""The varactor gates hold their charge for some 10 us, so a wake-up judged
within a few hundred nanoseconds must be judged against the frequency at the
gates' DC state, not at the level that the reset leaves them at.  The tank
cell is driven by the settled run's tank waveform with the reset open, the
gates start at trial levels about vb, and the mean current from vb at each
level gives the level at which the gates draw no DC current.
"""

import math
import re
from pathlib import Path

import numpy as np

from whelm import deck, measure, model_bench, waveform

TEMPLATE = "benches/wake_gate_dc.sp"
BENCH = "benches/wake.sp"

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
LEVEL_NODES = ["v(xdut.vb)", "v(xdut.vmid)", "v(vtune)"]
BAND_NODES = ["v(b0)", "v(b1)", "v(b2)"]

TRIAL = re.compile(r"^trial offset = (\S+) gates = (\S+) vb = (\S+) current = (\S+)\s*$")
FAILED = 1.0             # what a trial's measures keep when they do not run


# -----------------------------------------------------------------------------
# Trials
# -----------------------------------------------------------------------------

def read_trials(log):
    """Gates' mean level less vb, and mean current from vb, of every trial in log."""
    path = Path(log)
    if not path.is_file():
        raise measure.MeasureError(f"{path.name} is missing")
    levels, currents = [], []
    for line in path.read_text().splitlines():
        if not line.startswith("trial"):
            continue
        match = TRIAL.match(line)
        if match is None:
            raise measure.MeasureError(f"{path.name}: unreadable trial line '{line}'")
        try:
            _, gates, reference, current = (float(value) for value in match.groups())
        except ValueError:
            raise measure.MeasureError(f"{path.name}: unreadable trial line '{line}'") from None
        if gates == FAILED or current == FAILED:
            raise measure.MeasureError(f"{path.name}: a measure did not run in '{line}'")
        if not all(math.isfinite(value) for value in (gates, reference, current)):
            raise measure.MeasureError(f"{path.name}: value not finite in '{line}'")
        levels.append(0.5 * gates - reference)
        currents.append(current)
    if len(levels) < 2:
        raise measure.MeasureError(f"{path.name}: {len(levels)} trials, at least 2 needed")
    return np.array(levels), np.array(currents)


def zero_level(levels, currents):
    """Level at which the current crosses zero, by linear interpolation.

    The current must change sign exactly once over the trials, in whatever
    order they are given.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.shape != currents.shape or levels.ndim != 1 or levels.size < 2:
        raise measure.MeasureError("levels and currents must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(currents))):
        raise measure.MeasureError("levels and currents must be finite")
    order = np.argsort(levels)
    levels, currents = levels[order], currents[order]
    if np.any(np.diff(levels) <= 0.0):
        raise measure.MeasureError("two trials at the same level")

    signs = np.sign(currents)
    exact = np.nonzero(signs == 0.0)[0]
    changes = np.nonzero(signs[:-1] * signs[1:] < 0.0)[0]
    if exact.size + changes.size != 1:
        low, high = levels[0] * 1e3, levels[-1] * 1e3
        raise measure.MeasureError(f"current changes sign {exact.size + changes.size} times "
                                   f"between {low:.1f} and {high:.1f} mV, once expected")
    if exact.size:
        return levels[exact[0]]
    k = changes[0]
    return levels[k] - currents[k] * (levels[k + 1] - levels[k]) / (currents[k + 1] - currents[k])


# -----------------------------------------------------------------------------
# Block simulation
# -----------------------------------------------------------------------------

def drive(path, stop):
    """Replacement lines of the template from the settled run before stop."""
    frequency, positive, negative = model_bench.tank_waveform(path, stop)
    time, traces = waveform.read(path, LEVEL_NODES + BAND_NODES)
    window = time >= stop - model_bench.CYCLES / frequency
    if np.count_nonzero(window) < 16:
        raise measure.MeasureError("settled run too short for the gate drive")
    level = {node: float(np.mean(traces[node][window])) for node in LEVEL_NODES + BAND_NODES}
    supply = waveform.read(path, ["v(vdd)"])[1]["v(vdd)"][-1]
    bands = [level[node] for node in BAND_NODES]
    if any(min(value, supply - value) > 0.1 * supply for value in bands):
        raise measure.MeasureError("a band pin of the settled run is not at a CMOS level")
    return {
        ".param f_ac":  f".param f_ac   = {frequency:.9g}",
        ".param vtune": f".param vtune  = {level['v(vtune)']:.6f}",
        ".param vb ":   f".param vb     = {level['v(xdut.vb)']:.6f}",
        ".param vmid":  f".param vmid   = {level['v(xdut.vmid)']:.6f}",
        ".param band0": f".param band0  = {bands[0]:.6f}",
        ".param band1": f".param band1  = {bands[1]:.6f}",
        ".param band2": f".param band2  = {bands[2]:.6f}",
        "Vp ":          model_bench.ramped_drive("p", "tank_p", positive, frequency=frequency),
        "Vn ":          model_bench.ramped_drive("n", "tank_n", negative, frequency=frequency),
    }


def dc_level(root, folder, settled, stop):
    """Gates' DC state less vb, in volts, for the tank waveform of the settled run in folder."""
    work = Path(folder) / "gate_dc"
    work.mkdir(exist_ok=True)
    header = deck.run_header(Path(folder) / "run.sp", Path(root) / BENCH, work / "header.spice")
    text = deck.build(root, Path(root) / TEMPLATE, drive(settled, stop), header)
    log = deck.simulate(work, "wake_gate_dc", text)
    levels, currents = read_trials(log)
    return zero_level(levels, currents)
