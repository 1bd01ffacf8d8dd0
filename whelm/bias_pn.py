# =============================================================================
# bias_pn.py  low-frequency tail noise through frequency pushing
# =============================================================================
"""Tail-current noise listings and frequency pushing, for the model bench.

The tail current's noise density comes from `.noise` of whelm_bias,
whelm_core and the reference sink, split into the parts of the budget, and
the pushing from a transient of the whole macro into which a small extra
tail current is stepped.
"""

import math
import re
from pathlib import Path

from whelm import measure, waveform

WINDOW = 12e-9           # measured end of the settled run before the step
STEADY_SHARE = 0.05      # allowed frequency drift within the window, share of the step
HALF_CYCLES = 8          # least cycles in each half of a window

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]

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

def settled_frequency(path, stop=None, window=WINDOW):
    """Tank frequency over the window before stop (default the run's end), with both halves of it."""
    time, traces = waveform.read(path, TANK_NODES)
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    stop = time[-1] if stop is None else stop
    start = stop - window
    middle = stop - window / 2
    whole = measure.frequency(time, tank, start, stop)
    halves = (measure.frequency(time, tank, start, middle, HALF_CYCLES),
              measure.frequency(time, tank, middle, stop, HALF_CYCLES))
    return whole, halves


def pushing(path, step, base_stop, pushed_stop, pushed_window):
    """Frequency before a tail-current step and the signed pushing in Hz/A, from one run.

    The base frequency is read over WINDOW before base_stop, and the pushed one
    over pushed_window before pushed_stop, once the step has settled.
    """
    base, base_halves = settled_frequency(path, base_stop)
    pushed, pushed_halves = settled_frequency(path, pushed_stop, pushed_window)
    slope = (pushed - base) / step
    for first, second in (base_halves, pushed_halves):
        if abs(second - first) > STEADY_SHARE * abs(pushed - base):
            raise measure.MeasureError("frequency still moving in a pushing window")
    return base, slope


def read_listing(log):
    if not Path(log).is_file():
        raise measure.MeasureError(f"{log}: no simulation output")
    return parse_listing(Path(log).read_text(errors="replace"))
