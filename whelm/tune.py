# =============================================================================
# tune.py  band-code search and Vtune sweep for the tune bench
# =============================================================================
"""Run as `python3 -m whelm.tune` from the project root, as a command bench.

Each band code is one transient of benches/tune.sp in which Vtune is stepped
through the 1 kOhm from 0.2 to 1.6 V, so the oscillator starts only once per
code.  The search starts at the nominal code and moves one code at a time
toward the side that misses or has the least room.
"""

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

VTUNE_STEPS = [round(0.2 + 0.1 * k, 2) for k in range(15)]
FIRST_HOLD = 50e-9       # start-up from the operating point and settling at 0.2 V
HOLD = 15e-9             # each later Vtune step
WINDOW = 12e-9           # measured tail of every hold, over 20 cycles
EDGE = 0.1e-9
OFF_GRID = 5e-12         # keeps step corners off the 10 ps grid of the start-up noise
STOP = FIRST_HOLD + HOLD * (len(VTUNE_STEPS) - 1)


def vtune_pwl():
    points = [(0.0, VTUNE_STEPS[0])]
    for k, value in enumerate(VTUNE_STEPS[1:]):
        switch = FIRST_HOLD + HOLD * k + OFF_GRID
        points += [(switch, VTUNE_STEPS[k]), (switch + EDGE, value)]
    return "pwl(" + " ".join(f"{t * 1e12:.0f}p {v:.3g}" for t, v in points) + ")"


def hold_ends():
    return [FIRST_HOLD + HOLD * k for k in range(len(VTUNE_STEPS))]


def build_deck(root, template, code):
    write = next(line for line in Path(template).read_text().splitlines() if line.startswith("write "))
    return deck.build(root, template, {
        ".param code": f".param code  = {code}",
        "Vtset":       f"Vtset   vtset   0       {vtune_pwl()}",
        "tran ":       f"tran 2p {STOP * 1e9:.4g}n 0 4p",
        "write ":      write.replace("tune.raw", f"tune_code{code}.raw"),
    })


def sweep(root, folder, code):
    """Frequencies at every Vtune step of one band code."""
    deck.simulate(folder, f"tune_code{code}", build_deck(root, root / "benches" / "tune.sp", code))
    time, traces = waveform.read(folder / f"tune_code{code}.raw", ["v(xdut.tank_p)", "v(xdut.tank_n)"])
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    return np.array([measure.frequency(time, tank, end - WINDOW, end) for end in hold_ends()])


def margins(freqs):
    """Room below 1.87 GHz at Vtune = 0.2 V and above 1.92 GHz at 1.6 V."""
    return F_LOW_LIMIT - freqs[0], freqs[-1] - F_HIGH_LIMIT


def search(root, folder):
    """Covering code with the widest margin at its worse end, else the one that misses least.

    A covering code with less than MARGIN at one end is followed by one more
    run at the neighbour on that side, because a higher code lowers both ends.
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
            step = 1
        elif low_room >= 0:
            step = -1
        else:
            break
        code += step
        if code in results or not 0 <= code <= 7:
            break

    return max(results.items(), key=lambda item: min(margins(item[1])))


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        code, freqs = search(root, folder)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    slopes = np.diff(freqs) / np.diff(VTUNE_STEPS)
    print(f"code = {code}")
    print(f"f_low_ghz = {freqs[0] / 1e9:.6g}")
    print(f"f_high_ghz = {freqs[-1] / 1e9:.6g}")
    print(f"kvco_mhz_v = {np.max(np.abs(slopes)) / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
