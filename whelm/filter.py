# =============================================================================
# filter.py  filter bench figures and extracted node capacitance
# =============================================================================
"""Run as `python3 -m whelm.filter [FOLDER [NETLIST]]` after benches/filter.sp.

FOLDER defaults to $SIGNOFF_DIR and NETLIST to $SIGNOFF_NETLIST, which must
hold the extracted whelm_quad.  Any missing trace, cell or capacitor ends
with a non-zero exit and no figure.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from whelm import measure, waveform

OUT_NODES = ["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)"]
OUTPUT_NETS = ["stage3_000", "stage3_090", "stage3_180", "stage3_270"]
CELL = "whelm_quad"

F_DRIVE = 1.895e9
CYCLES = 20

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


# -----------------------------------------------------------------------------
# I/Q at the filter outputs
# -----------------------------------------------------------------------------

def output_figures(time, traces, freq=F_DRIVE, cycles=CYCLES):
    """Phasors of the differential I and Q filter outputs over the last whole cycles."""
    i_phasor = measure.phasor(time, traces["v(i_p)"] - traces["v(i_n)"], freq, cycles=cycles)
    q_phasor = measure.phasor(time, traces["v(q_p)"] - traces["v(q_n)"], freq, cycles=cycles)
    lag, ratio = measure.iq_error(i_phasor, q_phasor)
    return {
        "i_amp_v":      abs(i_phasor),
        "q_amp_v":      abs(q_phasor),
        "iq_phase_deg": lag,
        "amp_ratio_db": 20.0 * math.log10(ratio),
        "irr_db":       measure.image_rejection_db(lag, ratio),
    }


# -----------------------------------------------------------------------------
# Extracted capacitance
# -----------------------------------------------------------------------------

def spice_value(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise measure.MeasureError(f"'{word}' is not a SPICE number")
    scale = SUFFIX[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def cell_lines(text, cell):
    """Lines of one subcircuit, with continuation lines joined."""
    lines, inside, found = [], False, False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell.lower()
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    return lines


def node_capacitance(text, nets, cell=CELL):
    """Total capacitance of each net to every other net, from the capacitors of the netlist.

    Capacitor devices of the kit (X lines) are circuit elements and are not
    counted; a net with no capacitor at all means the netlist is not extracted.
    """
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    for words in cell_lines(text, cell):
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise measure.MeasureError(f"unparsed capacitor line: {' '.join(words)}")
        first, second, value = words[1], words[2], spice_value(words[3])
        if first == second:
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += value
                counts[net] += 1
    missing = [net for net in nets if counts[net] == 0]
    if missing:
        raise measure.MeasureError(f"no extracted capacitance on {', '.join(missing)}")
    return totals


def spread(values):
    """Largest minus smallest of named values."""
    _, high = measure.worst(values, "max")
    _, low = measure.worst(values, "min")
    return high - low


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def figures(folder, netlist):
    time, traces = waveform.read(folder / "filter.raw", OUT_NODES)
    result = output_figures(time, traces)
    path = Path(netlist)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such netlist")
    capacitance = node_capacitance(path.read_text(errors="replace"), OUTPUT_NETS)
    for net, value in capacitance.items():
        result[f"c_{net}_ff"] = value * 1e15
    result["c_spread_ff"] = spread(capacitance) * 1e15
    return result


def main(argv):
    if len(argv) > 3:
        print("usage: python3 -m whelm.filter [FOLDER [NETLIST]]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    netlist = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        print("error: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    try:
        result = figures(folder, netlist)
        for name, value in result.items():
            if not np.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
