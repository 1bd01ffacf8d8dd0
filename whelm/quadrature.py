# =============================================================================
# quadrature.py  figures of the whole-macro quad bench
# =============================================================================
"""Run as `python3 -m whelm.quadrature [FOLDER]` after benches/quad.sp.

FOLDER defaults to $SIGNOFF_DIR.  The deck leaves the final transient in
quad.raw and the band code and Vtune it chose in quad_search.txt.  A run
that ends more than 5 MHz from 1.895 GHz prints no figure and exits non-zero.
"""

import math
import os
import sys
from pathlib import Path

from whelm import measure, post, waveform

RAW_FILE = "quad.raw"
SEARCH_FILE = "quad_search.txt"

F_TARGET = 1.895e9
F_WINDOW = 5e6

FREQUENCY_SPAN = 20e-9   # tank crossings at the end of the final run, 37 cycles
PHASOR_CYCLES = 40       # whole cycles in the reported phasors
SETTLE_CYCLES = 20       # each half of the settling check
SETTLE_PHASE_DEG = 0.1
SETTLE_RATIO_DB = 0.05

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
DRIVE_NODES = ["v(xdut.xquad.drive_p)", "v(xdut.xquad.drive_n)"]


# -----------------------------------------------------------------------------
# Search record
# -----------------------------------------------------------------------------

def read_search(path):
    """Band code and Vtune the deck chose, with the rest of its record."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no search record")

    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if name == "failure":
            raise measure.MeasureError(f"{path}: the deck's search failed ({value})")
        try:
            if not equals or not name:
                raise ValueError(line)
            record[name] = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unparsed line '{line}'") from None

    for name in ("code", "vtune_v"):
        if name not in record or not math.isfinite(record[name]):
            raise measure.MeasureError(f"{path}: no {name}")
    code = record["code"]
    if code != int(code) or not 0 <= code <= 7:
        raise measure.MeasureError(f"{path}: band code {code:g} is not 0 to 7")
    if not 0.2 <= record["vtune_v"] <= 1.6:
        raise measure.MeasureError(f"{path}: Vtune {record['vtune_v']:g} V is outside 0.2 to 1.6 V")
    return record


# -----------------------------------------------------------------------------
# Final run
# -----------------------------------------------------------------------------

def final_figures(time, traces):
    """Frequency, I/Q error and third harmonic at the end of the final transient."""
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    freq = measure.frequency(time, tank, time[-1] - FREQUENCY_SPAN)
    if abs(freq - F_TARGET) > F_WINDOW:
        raise measure.MeasureError(
            f"final run at {freq / 1e9:.6f} GHz, more than {F_WINDOW / 1e6:g} MHz "
            f"from {F_TARGET / 1e9:g} GHz")

    figures = post.lo_figures(time, traces, freq, cycles=PHASOR_CYCLES)

    # the last two 20-cycle windows must agree, or the LO is still settling
    middle = time[-1] - SETTLE_CYCLES / freq
    late = post.lo_figures(time, traces, freq, cycles=SETTLE_CYCLES)
    early = post.lo_figures(time, traces, freq, stop=middle, cycles=SETTLE_CYCLES)
    if (abs(late["iq_phase_deg"] - early["iq_phase_deg"]) > SETTLE_PHASE_DEG
            or abs(late["amp_ratio_db"] - early["amp_ratio_db"]) > SETTLE_RATIO_DB):
        raise measure.MeasureError(
            f"LO still settling: {early['iq_phase_deg']:.3f} then {late['iq_phase_deg']:.3f} deg, "
            f"{early['amp_ratio_db']:.3f} then {late['amp_ratio_db']:.3f} dB")

    follower = traces["v(xdut.xquad.drive_p)"] - traces["v(xdut.xquad.drive_n)"]
    third = measure.harmonic_ratio(time, follower, freq, 3, cycles=PHASOR_CYCLES)
    if third <= 0.0:
        raise measure.MeasureError("no third harmonic at the follower outputs")

    return {
        "f_ghz":           freq / 1e9,
        "iq_phase_deg":    figures["iq_phase_deg"],
        "irr_db":          figures["irr_db"],
        "lo_amp_v":        figures["lo_amp_v"],
        "amp_ratio_db":    figures["amp_ratio_db"],
        "h3_filter_in_db": 20.0 * math.log10(third),
    }


def figures(folder):
    folder = Path(folder)
    search = read_search(folder / SEARCH_FILE)
    nodes = post.LO_NODES + TANK_NODES + DRIVE_NODES
    time, traces = waveform.read(folder / RAW_FILE, nodes)
    result = final_figures(time, traces)
    result["code"] = search["code"]
    result["vtune_v"] = search["vtune_v"]
    if "f_nominal_mhz" in search:
        result["f_nominal_ghz"] = search["f_nominal_mhz"] / 1e3
    for name in ("staircases", "final_runs"):
        if name in search:
            result[name] = search[name]
    return result


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m whelm.quadrature [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(folder)
        for name, value in result.items():
            if not math.isfinite(value):
                raise measure.MeasureError(f"{name} is not finite")
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print only once every figure exists
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
