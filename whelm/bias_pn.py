# =============================================================================
# bias_pn.py  low-frequency tail noise through frequency pushing
# =============================================================================
"""Run as `python3 -m whelm.bias_pn` from the project root, as a command bench.

The tail current's noise density at 1 MHz comes from `.noise` of whelm_bias,
whelm_core and the reference sink, and the pushing from two transients of the
whole macro, the second with a small extra tail current.  For a single-sided
current density i_n and pushing K the phase noise is L = (K i_n)^2 / (2 fm^2).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from whelm import measure, waveform

OFFSET = 1e6             # fm of the phase-noise figure, and the .noise frequency
PUSH_STEP = 200e-6       # extra tail current of the second pushing run
WINDOW = 60e-9           # measured tail of each pushing run
STEADY_SHARE = 0.05      # allowed frequency drift within the window, share of the step

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]

# command benches get no .spiceinit of their own, so write the project's
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# device totals in the noise listing, by instance path
MOSFET = re.compile(r"^onoise\.m\.(\S+)\.msky130_fd_pr__[np]fet_01v8$")
RESISTOR = re.compile(r"^onoise_r\.(\S+)\.(rbody|rhead)$")

# budget parts, first match wins
PARTS = [
    ("tail_device", ("xcore.xmtail", "xcore.xrsrc")),
    ("filter_res",  ("xbias.xrfilt",)),
    ("bias_chain",  ("xbias.", "xref.")),
]


# -----------------------------------------------------------------------------
# Phase noise through pushing
# -----------------------------------------------------------------------------

def lf_pn_dbc(noise, pushing, offset=OFFSET):
    """SSB phase noise in dBc/Hz of a tail noise density (A/rtHz) through pushing (Hz/A)."""
    if not (math.isfinite(noise) and math.isfinite(pushing)) or noise <= 0.0 or pushing == 0.0:
        raise measure.MeasureError("noise must be positive and pushing non-zero")
    return 10.0 * math.log10((pushing * noise) ** 2 / (2.0 * offset ** 2))


# -----------------------------------------------------------------------------
# Noise listing
# -----------------------------------------------------------------------------

def parse_listing(text):
    """Every `name = value` line of an ngspice log, as floats."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            if name.startswith(("onoise", "inoise", "tail_ma")):
                raise measure.MeasureError(f"unparsed value for {name}: {value}")
            continue
        if not math.isfinite(number):
            raise measure.MeasureError(f"{name} is not finite")
        values[name] = number
    return values


def split_noise(values):
    """Total output noise and its budget parts, each in A/rtHz, from the device totals."""
    if "onoise_spectrum" not in values:
        raise measure.MeasureError("no onoise_spectrum in the noise listing")
    total = values["onoise_spectrum"]
    power = {name: 0.0 for name, _ in PARTS}
    power["rest"] = 0.0
    devices = 0
    for name, value in values.items():
        match = MOSFET.match(name) or RESISTOR.match(name)
        if not match:
            continue
        devices += 1
        path = match.group(1)
        part = next((part for part, prefixes in PARTS if path.startswith(prefixes)), "rest")
        power[part] += value ** 2
    if devices == 0:
        raise measure.MeasureError("no device contributions in the noise listing")

    # the listed devices must account for the whole output
    listed = math.sqrt(sum(power.values()))
    if total <= 0.0 or abs(listed / total - 1.0) > 0.01:
        raise measure.MeasureError(f"device contributions {listed:.4g} do not add up to {total:.4g}")
    parts = {name: math.sqrt(value) for name, value in power.items()}
    parts["total"] = total
    return parts


# -----------------------------------------------------------------------------
# Pushing
# -----------------------------------------------------------------------------

def settled_frequency(path):
    """Tank frequency over the last WINDOW of a run, with both halves of it."""
    time, traces = waveform.read(path, TANK_NODES)
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    start = time[-1] - WINDOW
    middle = time[-1] - WINDOW / 2
    whole = measure.frequency(time, tank, start)
    halves = (measure.frequency(time, tank, start, middle), measure.frequency(time, tank, middle))
    return whole, halves


def pushing(folder, step=PUSH_STEP):
    """Frequency of the first run and the signed pushing in Hz/A."""
    base, base_halves = settled_frequency(folder / "bias_pn_push0.raw")
    pushed, pushed_halves = settled_frequency(folder / "bias_pn_push1.raw")
    slope = (pushed - base) / step
    for first, second in (base_halves, pushed_halves):
        if abs(second - first) > STEADY_SHARE * abs(pushed - base):
            raise measure.MeasureError("frequency still moving in the pushing window")
    return base, slope


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def build_deck(root, template, replace=None):
    """Template deck with the sign-off header and netlist, and project paths made absolute."""
    lines = template.read_text().splitlines()
    deck = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {root / line.split()[1]}"
        for old, new in (replace or {}).items():
            if line.startswith(old):
                line = new
        deck.append(line)
    return "\n".join(deck) + "\n"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {deck.name}")
    return log


def read_listing(log):
    if not Path(log).is_file():
        raise measure.MeasureError(f"{log}: no simulation output")
    return parse_listing(Path(log).read_text(errors="replace"))


def figures(values, parts, base, slope):
    """Every printed figure, in order."""
    if "tail_ma" not in values:
        raise measure.MeasureError("no tail current in the noise listing")
    result = [("tail_ma", values["tail_ma"]),
              ("f_ghz", base / 1e9),
              ("pushing_mhz_ma", slope / 1e9)]
    for part in ("total", "tail_device", "filter_res", "bias_chain", "rest"):
        result.append((f"{part}_noise_pa", parts[part] * 1e12))
    for part in ("tail_device", "filter_res", "bias_chain"):
        result.append((f"lf_{part}_dbc", lf_pn_dbc(parts[part], slope)))
    result.append(("lf_pn_dbc", lf_pn_dbc(parts["total"], slope)))
    return result


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        noise = simulate(folder, "bias_pn_noise",
                         build_deck(root, root / "benches" / "bias_pn_noise.sp"))
        values = read_listing(noise)
        parts = split_noise(values)

        step = f"alterparam extra = {PUSH_STEP * 1e6:g}u"
        push = build_deck(root, root / "benches" / "bias_pn_push.sp", {"alterparam extra": step})
        if step not in push:
            raise measure.MeasureError("pushing deck has no extra-current step")
        simulate(folder, "bias_pn_push", push)
        base, slope = pushing(folder)
        result = figures(values, parts, base, slope)
    except (measure.MeasureError, waveform.WaveformError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
