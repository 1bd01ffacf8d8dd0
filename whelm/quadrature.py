# =============================================================================
# quadrature.py  figures of the whole-macro quad bench
# =============================================================================
"""Run as `python3 -m whelm.quadrature [FOLDER]` after benches/quad.sp.

FOLDER defaults to $SIGNOFF_DIR.  The deck leaves its run in quad.raw and the
band code and Vtune it chose in quad_search.txt.  A run that ends more than
5 MHz from 1.895 GHz, or whose window opens less than GUARD after the bias
one-shot releases vbn_core, prints no figure and exits non-zero.

`python3 -m whelm.quadrature armed RECORDS` is the command bench of
checks/quad_armed.toml.  It repeats each sample's final point from the search
record under RECORDS with the one-shot armed from the foot of its ramp, and
measures over the same window after the release.
"""

import math
import os
import sys
from pathlib import Path

from whelm import deck, measure, post, waveform

RAW_FILE = "quad.raw"
SEARCH_FILE = "quad_search.txt"

F_TARGET = 1.895e9
F_WINDOW = 5e6

FINAL_CYCLES = 10        # whole cycles in the reported phasors
SETTLE_CYCLES = 5        # each half of the settling check
SETTLE_PHASE_DEG = 0.1
SETTLE_RATIO_DB = 0.05

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
DRIVE_NODES = ["v(xdut.xquad.drive_p)", "v(xdut.xquad.drive_n)"]
NODES = post.LO_NODES + TANK_NODES + DRIVE_NODES + post.RELEASE_NODES

# window start after the bypass release, in step with guard in both decks
GUARD = 5e-9

RECORD_NAMES = ("code", "vtune_v", "f_nominal_mhz", "search_steps", "final_start_ns")

ARMED_TEMPLATE = "benches/quad_armed.sp"
ARMED_RAW = "quad_armed.raw"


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

    for name in RECORD_NAMES:
        if name not in record or not math.isfinite(record[name]):
            raise measure.MeasureError(f"{path}: no {name}")
    code = record["code"]
    if code != int(code) or not 0 <= code <= 7:
        raise measure.MeasureError(f"{path}: band code {code:g} is not 0 to 7")
    if not 0.2 <= record["vtune_v"] <= 1.6:
        raise measure.MeasureError(f"{path}: Vtune {record['vtune_v']:g} V is outside 0.2 to 1.6 V")
    steps = record["search_steps"]
    if steps != int(steps) or steps < 0:
        raise measure.MeasureError(f"{path}: search steps {steps:g} is not a count")
    if not record["final_start_ns"] > 0.0:
        raise measure.MeasureError(f"{path}: final window start {record['final_start_ns']:g} ns")
    return record


# -----------------------------------------------------------------------------
# Final window
# -----------------------------------------------------------------------------

def window_frequency(time, traces, start):
    """Tank frequency from start to the end of the run, and where the last FINAL_CYCLES begin."""
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    freq = measure.frequency(time, tank, start, cycles=FINAL_CYCLES - 1)
    if abs(freq - F_TARGET) > F_WINDOW:
        raise measure.MeasureError(
            f"final window at {freq / 1e9:.6f} GHz, more than {F_WINDOW / 1e6:g} MHz "
            f"from {F_TARGET / 1e9:g} GHz")
    return freq, time[-1] - FINAL_CYCLES / freq


def final_figures(time, traces, freq):
    """I/Q error and third harmonic over the last FINAL_CYCLES of the run."""
    points = post.PHASOR_POINTS
    figures = post.lo_figures(time, traces, freq, cycles=FINAL_CYCLES, points=points)

    # both halves of the window must agree, or the LO is still settling
    middle = time[-1] - SETTLE_CYCLES / freq
    late = post.lo_figures(time, traces, freq, cycles=SETTLE_CYCLES, points=points)
    early = post.lo_figures(time, traces, freq, stop=middle, cycles=SETTLE_CYCLES, points=points)
    if (abs(late["iq_phase_deg"] - early["iq_phase_deg"]) > SETTLE_PHASE_DEG
            or abs(late["amp_ratio_db"] - early["amp_ratio_db"]) > SETTLE_RATIO_DB):
        raise measure.MeasureError(
            f"LO still settling: {early['iq_phase_deg']:.3f} then {late['iq_phase_deg']:.3f} deg, "
            f"{early['amp_ratio_db']:.3f} then {late['amp_ratio_db']:.3f} dB")

    follower = traces["v(xdut.xquad.drive_p)"] - traces["v(xdut.xquad.drive_n)"]
    third = measure.harmonic_ratio(time, follower, freq, 3, cycles=FINAL_CYCLES)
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
    time, traces = waveform.read(folder / RAW_FILE, NODES)

    # the window must lie wholly after the search's last settled point
    start = search["final_start_ns"] * 1e-9
    freq, opening = window_frequency(time, traces, start)
    if opening < start:
        raise measure.MeasureError(f"final window opens at {opening * 1e9:.2f} ns, before the "
                                   f"search settled at {start * 1e9:.2f} ns")
    release = post.release(time, traces)
    measure.check_after_release(release, opening, GUARD)

    result = final_figures(time, traces, freq)
    result["release_ns"] = release * 1e9
    result["code"] = search["code"]
    result["vtune_v"] = search["vtune_v"]
    result["f_nominal_ghz"] = search["f_nominal_mhz"] / 1e3
    result["search_steps"] = search["search_steps"]
    return result


# -----------------------------------------------------------------------------
# Armed comparison
# -----------------------------------------------------------------------------

def record_folder(records, corner, seed):
    """Run folder of the quad bench for this corner and mismatch sample."""
    return Path(records) / (f"{corner}_sample_{seed}" if seed else corner)


def armed_figures(folder):
    """Figures of the armed run, over a window after the bypass release plus the guard."""
    time, traces = waveform.read(Path(folder) / ARMED_RAW, NODES)
    release = post.release(time, traces)
    freq, opening = window_frequency(time, traces, release + GUARD)
    measure.check_after_release(release, opening, GUARD)
    result = final_figures(time, traces, freq)
    result["release_ns"] = release * 1e9
    return result


def armed(root, records):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise measure.MeasureError("SIGNOFF_CORNER must be set")
    search = read_search(record_folder(records, corner, os.environ.get("SIGNOFF_SEED", "")) / SEARCH_FILE)

    text = deck.build(root, root / ARMED_TEMPLATE, {
        ".param code":  f".param code  = {int(search['code'])}",
        ".param vtune": f".param vtune = {search['vtune_v']:.6g}",
    })
    deck.simulate(folder, "quad_armed", text)
    result = armed_figures(folder)
    result["code"] = search["code"]
    result["vtune_v"] = search["vtune_v"]
    return result


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def main(argv):
    armed_run = len(argv) == 3 and argv[1] == "armed"
    if len(argv) > 2 and not armed_run:
        print("usage: python3 -m whelm.quadrature [FOLDER] | armed RECORDS", file=sys.stderr)
        return 2
    try:
        if armed_run:
            result = armed(Path.cwd(), argv[2])
        else:
            result = figures(Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")))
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
