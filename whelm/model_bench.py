# =============================================================================
# model_bench.py  block simulations and the WHELM model at one corner
# =============================================================================
"""Run as `python3 -m whelm.model_bench` from the project root, as a command bench.

The macro runs first at the tuning point, where it settles before Vtune and
the tail current are stepped.  Its tank waveform drives the block
simulations, whose capacitances, losses and noise feed the relations of
whelm.model.  The phase noise is summed over the cycle from the ISF runs and
the frozen-point noise of the core and tank.  The model's mid-tune frequency is then set against the
transistor run's.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from whelm import bias_pn, deck, measure, model, tune, waveform
from whelm.filter import node_capacitance, spice_value

F_AC = 1.895e9           # frequency of every block simulation
HARMONICS = 5            # tank harmonics that drive the load blocks
CYCLES = 20              # cycles of the transistor run taken for phasors
OFFSET = 1e6             # fm of the phase-noise figure
LOAD_SETTLE = 8          # cycles of a driven run or step before its phasors
STEP_WINDOW = 12e-9      # measured end of each Vtune step hold
STEP_CYCLES = 12         # cycles of each Vtune step of the varactor run
EDGE = 100e-12           # Vtune step edge
RAMP = 2e-9              # growth of the varactor run's drive from its DC

TUNE_STEPS = [round(0.2 + 0.1 * k, 2) for k in range(15)]

# impulse sensitivity run
ISF_PHASES = 16          # impulses a run, each 1 / ISF_PHASES of a cycle after the last
ISF_CYCLES = 4           # whole cycles between impulses, for the amplitude to recover
ISF_SETTLE = 5e-9        # start of the first impulse, after the kick has grown
ISF_SHARE = 0.01         # impulse charge, share of q_max
PULSE_EDGE = 2e-12       # rise and fall of each impulse
PULSE_TOP = 8e-12        # flat top of each impulse
READ_GUARD = 20e-12      # read window ends this far before the next impulse
MATCH_RAD = 1e-6         # largest phase between the runs before the first impulse
FROZEN_OUTPUTS = [("f0", "dm"), ("f0", "cm"), ("f0", "p"), ("fm", "dm"), ("fm", "p"), ("fm", "n")]

# frozen-point shares, first match of the device path wins
SHARES = [
    ("pair",  ("xdut.xcore.xmpair",)),
    ("tail",  ("xdut.xcore.xmtail",)),
    ("bias",  ("xdut.xcore.", "xdut.xbias.", "xref.")),
    ("coil",  ("xdut.xcoil",)),
    ("tank",  ("xdut.xtank.",)),
    ("quad",  ("xdut.xquad.",)),
]
LOSS_SHARES = ("coil", "tank")
FLICKER_DEVICES = ("xdut.xcore.xmpair",)

TANK_NODES = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
LO_NODES = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
BYPASS = "v(xdut.xbias.bypass)"
GATE_NODES = ["v(xdut.xtank.gate_p)", "v(xdut.xtank.gate_n)"]
LEVEL_NODES = ["v(xdut.vb)", "v(xdut.vmid)"]
TAIL_PARTS = ("tail_device", "filter_res", "bias_chain")

# -----------------------------------------------------------------------------
# Netlist values
# -----------------------------------------------------------------------------

def top_wiring(path):
    """Estimated wiring capacitance on tank_p in the top cell."""
    return node_capacitance(Path(path).read_text(), ["tank_p"], "whelm")["tank_p"]


def deck_parameter(path, name):
    """Value of a `.param NAME = VALUE` line of a deck."""
    for line in Path(path).read_text().splitlines():
        match = re.match(rf"^\.param\s+{name}\s*=\s*(\S+)", line)
        if match:
            return spice_value(match.group(1))
    raise measure.MeasureError(f"{path}: no .param {name}")


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------

def harmonics(time, signal, frequency, stop=None, orders=HARMONICS, cycles=CYCLES, points=256):
    """Phasors from DC to the highest order over whole cycles before stop, on absolute time."""
    stop = time[-1] if stop is None else stop
    start = stop - cycles / frequency
    if start < time[0]:
        raise measure.MeasureError(f"trace shorter than {cycles} cycles")
    grid = start + np.arange(cycles * points) / (points * frequency)
    samples = np.interp(grid, time, signal)
    result = [complex(np.mean(samples))]
    for order in range(1, orders + 1):
        result.append(complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * order * frequency * grid))))
    return result


def tank_waveform(path, stop):
    """Frequency, and the tank_p and tank_n phasors referred to tank_p's fundamental, before stop."""
    time, traces = waveform.read(path, TANK_NODES)
    positive, negative = traces["v(xdut.tank_p)"], traces["v(xdut.tank_n)"]
    frequency = measure.frequency(time, positive - negative, stop - bias_pn.WINDOW, stop)
    sides = [harmonics(time, trace, frequency, stop) for trace in (positive, negative)]
    reference = np.angle(sides[0][1])
    sides = [[value * np.exp(-1j * order * reference) for order, value in enumerate(side)]
             for side in sides]
    return frequency, sides[0], sides[1]


def iq_error(path, frequency, stop):
    """Phase by which Q lags I, less 90 degrees, and |Q| / |I| - 1, at the mixer gates."""
    time, traces = waveform.read(path, LO_NODES)
    in_phase = measure.phasor(time, traces["v(lo_ip)"] - traces["v(lo_in)"], frequency, stop)
    quadrature = measure.phasor(time, traces["v(lo_qp)"] - traces["v(lo_qn)"], frequency, stop)
    lag, ratio = measure.iq_error(in_phase, quadrature)
    return lag - 90.0, ratio - 1.0


def check_unarmed(path, supply):
    """Fail unless the vbn_core bypass stays off over the whole macro run."""
    time, traces = waveform.read(path, [BYPASS])
    measure.check_unarmed(time, traces[BYPASS], supply)


def tuning_slope(path, settle, hold, step):
    """KVCO at the tuning point from the two Vtune steps after settle, each measured at its hold's end.

    The varactor gates hold their charge over the steps, so this is the slope
    above the gate corner, the one that the loop filter's noise at 1 MHz sees.
    """
    time, traces = waveform.read(path, TANK_NODES)
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    low, high = (measure.frequency(time, tank, end - STEP_WINDOW, end)
                 for end in (settle + hold, settle + 2 * hold))
    return (high - low) / (2 * step)


def dc_point(path, vtune, settle, hold, step):
    """Frequency at vtune with the varactor gates at vb, and the DC slope there.

    The windows at vtune, vtune - step and vtune + step each stand for the
    Vtune that puts the gates' average at vb, and the frequency is read back
    at vtune along them.
    """
    time, traces = waveform.read(path, TANK_NODES + GATE_NODES + [LEVEL_NODES[0]])
    tank = traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]
    gates = [traces[name] for name in GATE_NODES]
    vtunes = [vtune, vtune - step, vtune + step]
    ends = [settle, settle + hold, settle + 2 * hold]
    freqs = [measure.frequency(time, tank, end - STEP_WINDOW, end) for end in ends]
    offsets = [tune.gate_offset(time, gates, traces[LEVEL_NODES[0]], freq, end, STEP_WINDOW)
               for freq, end in zip(freqs, ends)]
    curve, slope = tune.dc_curve(vtunes, freqs, offsets)
    return float(curve[0]), slope


def bias_levels(path, stop, window=STEP_WINDOW):
    """Mean vb and vmid of the macro run over the window before stop."""
    time, traces = waveform.read(path, LEVEL_NODES)
    if stop - window < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"{path}: no reference window before {stop * 1e9:.2f} ns")
    grid = np.linspace(stop - window, stop, 512)
    return tuple(float(np.mean(np.interp(grid, time, traces[name]))) for name in LEVEL_NODES)


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

def impulse_starts(frequency, phases=ISF_PHASES, cycles=ISF_CYCLES, settle=ISF_SETTLE):
    """Start of each impulse, and the run's end one spacing after the last."""
    spacing = (cycles + 1.0 / phases) / frequency
    starts = settle + spacing * np.arange(phases)
    return starts, starts[-1] + spacing


def pulse_train(starts, charge, switch):
    """PWL of one trapezoid of the given charge at each start, scaled by the parameter switch."""
    height = charge / (PULSE_TOP + PULSE_EDGE)
    points = ["0 0"]
    for start in starts:
        corners = (start, start + PULSE_EDGE, start + PULSE_EDGE + PULSE_TOP,
                   start + 2 * PULSE_EDGE + PULSE_TOP)
        values = ("0", f"{{{switch} * {height:.6g}}}", f"{{{switch} * {height:.6g}}}", "0")
        points += [f"{moment * 1e12:.3f}p {value}" for moment, value in zip(corners, values)]
    return "pwl(" + " ".join(points) + ")"


def impulse_lines(frequency, charge):
    """Deck lines of the impulse trains and the run's end for model_isf.sp."""
    starts, stop = impulse_starts(frequency)
    return {
        ".param stop": f".param stop = {stop * 1e9:.6f}n",
        "Idm ":        f"Idm     xdut.tank_n xdut.tank_p {pulse_train(starts, charge, 'dm')}",
        "Icm_p ":      f"Icm_p   0 xdut.tank_p {pulse_train(starts, charge, 'cm')}",
        "Icm_n ":      f"Icm_n   0 xdut.tank_n {pulse_train(starts, charge, 'cm')}",
    }


def tank_difference(path):
    time, traces = waveform.read(path, TANK_NODES)
    return time, traces["v(xdut.tank_p)"] - traces["v(xdut.tank_n)"]


def phase_steps(reference, perturbed, frequency, starts, stop):
    """Phase that each impulse adds, read against the reference before the next impulse.

    The phase of the perturbed run against the reference is read over the
    last cycle before each following impulse (or the run's end), and each
    impulse's share is the rise since the previous reading.
    """
    time_ref, ref = reference
    time_hit, hit = perturbed

    def shift(end):
        stop_read = end - READ_GUARD
        ratio = (measure.phasor(time_hit, hit, frequency, stop_read, cycles=1)
                 / measure.phasor(time_ref, ref, frequency, stop_read, cycles=1))
        return float(np.angle(ratio))

    if time_hit[-1] < stop - READ_GUARD or time_ref[-1] < stop - READ_GUARD:
        raise measure.MeasureError("impulse run ends before its last reading")
    if abs(shift(starts[0])) > MATCH_RAD:
        raise measure.MeasureError("impulse run differs from its reference before the first impulse")
    readings = [shift(end) for end in list(starts[1:]) + [stop]]
    return np.diff([0.0] + readings)


def impulse_sensitivity(folder, drive_frequency, share=ISF_SHARE):
    """ISF of the tank, differential and common-mode, and the frozen waveform at each impulse.

    The impulses were placed from drive_frequency, the macro run's.  The
    phase x of each impulse is that of tank_p's fundamental in the reference
    run, v_p = V cos(x), and Gamma is the phase added over the impulse's
    share of q_max.  The 8 ps step runs about 0.06 % slow, so the phases
    fall a little closer than a sixteenth of a cycle and the cycle means
    weight them by the spacing.  Returned sorted by phase.
    """
    folder = Path(folder)
    time, traces = waveform.read(folder / "model_isf_ref.raw",
                                 TANK_NODES + ["v(xdut.xcore.tail)", BYPASS])
    positive, negative = traces["v(xdut.tank_p)"], traces["v(xdut.tank_n)"]
    reference = (time, positive - negative)
    frequency = measure.frequency(time, positive - negative, ISF_SETTLE, time[-1])
    starts, stop = impulse_starts(drive_frequency)
    if abs(stop - time[-1]) > 1e-12:
        raise measure.MeasureError("impulse run does not end where its impulses were placed")
    centres = starts + PULSE_EDGE + PULSE_TOP / 2
    cycles = int((stop - ISF_SETTLE) * frequency) - 1
    fundamental = measure.phasor(time, positive, frequency, stop, cycles)
    phase = np.mod(2 * np.pi * frequency * centres + np.angle(fundamental), 2 * np.pi)

    result = {"phase": phase, "frequency": frequency,
              "amplitude": abs(measure.phasor(time, positive - negative, frequency, stop, cycles))}
    for mode in ("dm", "cm"):
        perturbed = tank_difference(folder / f"model_isf_{mode}.raw")
        result[mode] = phase_steps(reference, perturbed, frequency, starts, stop) / share
    for name, trace in (("tank_p", positive), ("tank_n", negative),
                        ("tail", traces["v(xdut.xcore.tail)"])):
        result[name] = np.interp(centres, time, trace)
    result["bypass"] = (time, traces[BYPASS])

    order = np.argsort(phase)
    return {name: (value[order] if isinstance(value, np.ndarray) and value.shape == phase.shape else value)
            for name, value in result.items()}


def frozen_lines(isf):
    """Held tank and tail values of model_frozen_noise.sp, one a point of the cycle."""
    def compose(name, values):
        return f"compose {name} values " + " ".join(f"{value:.6f}" for value in values)

    return {
        ".param f_ac":     f".param f_ac     = {F_AC:.6g}",
        ".param f_offset": f".param f_offset = {OFFSET:.6g}",
        "compose hold_p":  compose("hold_p", isf["tank_p"]),
        "compose hold_n":  compose("hold_n", isf["tank_n"]),
        "compose hold_t":  compose("hold_t", isf["tail"]),
    }


# -----------------------------------------------------------------------------
# Frozen-point noise listings
# -----------------------------------------------------------------------------

SUB_ENTRY = re.compile(r"(\.msky130_fd_pr__\w+\.\w+|_1overf|_thermal)$")
DEVICE = re.compile(r"^onoise(?:\.m\.|_r\.|_)(\S+?)(?:\.msky130_fd_pr__\w+)?$")
FLICKER = re.compile(r"^onoise\.m\.(\S+)\.msky130_fd_pr__\w+\.1overf$")
SKIPPED = re.compile(r"(\.msky130_fd_pr__\w+\.\w+|_1overf|_thermal) =")


def device_noise(values):
    """Noise density (A/rtHz) of each device, and of each MOSFET's flicker, in one listing.

    The device totals must account for the listed total within 1 %.
    """
    if "onoise_spectrum" not in values:
        raise measure.MeasureError("no onoise_spectrum in a frozen-point listing")
    devices, flicker = {}, {}
    for name, value in values.items():
        if name in ("onoise_spectrum", "onoise_total") or not name.startswith("onoise"):
            continue
        match = FLICKER.match(name)
        if match:
            flicker[match.group(1)] = value
            continue
        if SUB_ENTRY.search(name):
            continue
        match = DEVICE.match(name)
        if match:
            devices[match.group(1)] = value
    total = values["onoise_spectrum"]
    listed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not devices or total <= 0.0 or abs(listed / total - 1.0) > 0.01:
        raise measure.MeasureError(f"frozen-point devices {listed:.4g} do not add up to {total:.4g}")
    return devices, flicker


def frozen_noise(path, points):
    """Densities of every device at each frozen point, by frequency and output.

    Returns {(band, output): {device: array over points}} for the totals, and
    the same for the MOSFETs' flicker at fm.
    """
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no simulation output")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[-1].strip() != "end":
        raise measure.MeasureError(f"{path}: frozen-point run did not finish")
    blocks, key = {}, None
    for line in lines[:-1]:
        words = line.split()
        if words and words[0] == "point":
            try:
                index = int(words[1])
            except (IndexError, ValueError):
                raise measure.MeasureError(f"{path}: unparsed line '{line}'")
            key = (index, *words[2:])
            if len(key) != 3 or key in blocks:
                raise measure.MeasureError(f"{path}: garbled line '{line}'")
            blocks[key] = []
        elif key is not None and not (SKIPPED.search(line) and ".1overf " not in line):
            blocks[key].append(line)

    totals, flickers = {}, {}
    for band, output in FROZEN_OUTPUTS:
        for index in range(points):
            if (index, band, output) not in blocks:
                raise measure.MeasureError(f"{path}: no {band} {output} listing at point {index}")
            devices, flicker = device_noise(bias_pn.parse_listing("\n".join(blocks[(index, band, output)])))
            for target, found in ((totals, devices), (flickers, flicker)):
                table = target.setdefault((band, output), {})
                for device, value in found.items():
                    table.setdefault(device, np.zeros(points))[index] = value
    if len(blocks) != points * len(FROZEN_OUTPUTS):
        raise measure.MeasureError(f"{path}: {len(blocks)} listings for {points} points")
    return totals, flickers


def share(device):
    return next((name for name, prefixes in SHARES if device.startswith(prefixes)), "other")


# -----------------------------------------------------------------------------
# Block simulation output
# -----------------------------------------------------------------------------

def echo_rows(log, tag, width):
    """Numbers of every line that starts with tag, each row of the given width."""
    if not Path(log).is_file():
        raise measure.MeasureError(f"{log}: no simulation output")
    rows = []
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise measure.MeasureError(f"{log}: unparsed line '{line}'")
        if len(row) != width or not all(math.isfinite(value) for value in row):
            raise measure.MeasureError(f"{log}: garbled line '{line}'")
        rows.append(row)
    if not rows:
        raise measure.MeasureError(f"{log}: no '{tag}' lines")
    return np.array(rows)


def required(values, name, where):
    if name not in values:
        raise measure.MeasureError(f"no {name} in {where}")
    return values[name]


def spectrum(path):
    """Total output noise density of one noise listing."""
    return required(bias_pn.read_listing(path), "onoise_spectrum", path)


def tank_cell(log, grid_width=5):
    """C-V (F) and loss (S) of one side of the tank cell, by band code."""
    rows = echo_rows(log, "tank", grid_width)
    cells = {}
    for code, _, volts, farads, siemens in rows:
        cells.setdefault(int(code), []).append((volts, farads * 1e-15, siemens * 1e-6))
    if sorted(cells) != list(range(8)):
        raise measure.MeasureError(f"{log}: C-V missing for codes {sorted(set(range(8)) - set(cells))}")
    for code, points in cells.items():
        points.sort()
        volts = [point[0] for point in points]
        if len(volts) < 8 or len(set(volts)) != len(volts):
            raise measure.MeasureError(f"{log}: C-V of code {code} is incomplete")
        cells[code] = tuple(np.array(column) for column in zip(*points))
    return cells


def varactor_admittance(path, steps=TUNE_STEPS):
    """Large-signal admittance of the tank cell at code 0 at each Vtune, gates at vb.

    Each step is read over its last cycles together with the gates' average,
    and the admittances are read back at the steps along the Vtune that each
    window stands for.
    """
    names = ["v(tank_p)", "i(vtank_p)", "v(xdut.gate_p)", "v(xdut.gate_n)", "v(vb)"]
    time, traces = waveform.read(path, names)
    cycles = STEP_CYCLES - LOAD_SETTLE
    measured, offsets = [], []
    for index, vtune in enumerate(steps):
        stop = (index + 1) * STEP_CYCLES / F_AC
        if stop > time[-1] + 1e-3 / F_AC:
            raise measure.MeasureError(f"{path}: run ends before the step at {vtune} V")
        voltage = measure.phasor(time, traces["v(tank_p)"], F_AC, stop, cycles)
        measured.append(measure.phasor(time, traces["i(vtank_p)"], F_AC, stop, cycles) / voltage)
        offsets.append(tune.gate_offset(time, [traces["v(xdut.gate_p)"], traces["v(xdut.gate_n)"]],
                                        traces["v(vb)"], F_AC, stop, (cycles + 0.5) / F_AC))
    measured = np.array(measured)
    real, _ = tune.dc_curve(steps, measured.real, offsets)
    imaginary, _ = tune.dc_curve(steps, measured.imag, offsets)
    return {vtune: complex(re, im) for vtune, re, im in zip(steps, real, imaginary)}


def coil(log):
    rows = echo_rows(log, "coil", 3)
    if len(rows) != 2:
        raise measure.MeasureError(f"{log}: expected two coil points")
    (f_low, re_low, im_low), (f_high, re_high, im_high) = rows
    return model.coil_from_admittance(f_low, complex(re_low, im_low), f_high, complex(re_high, im_high))


def load_admittance(path):
    """Large-signal admittance of the core and of the followers on the p side, at F_AC."""
    time, traces = waveform.read(path, ["v(tank_p)", "i(vcore_p)", "i(vquad_p)"])
    stop = time[-1]
    cycles = int(round(stop * F_AC)) - LOAD_SETTLE
    if cycles < 4:
        raise measure.MeasureError(f"{path}: run too short for the load phasors")
    voltage = measure.phasor(time, traces["v(tank_p)"], F_AC, stop, cycles)
    return {block: measure.phasor(time, traces[f"i(v{block}_p)"], F_AC, stop, cycles) / voltage
            for block in ("core", "quad")}


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def drive_lines(side, node, phasors, frequency=F_AC):
    """Series sine sources that play one side's simulated waveform at frequency."""
    lines = []
    previous = node
    for order in range(1, len(phasors)):
        following = f"drive_{side}{order}" if order < len(phasors) - 1 else "0"
        value = phasors[order]
        offset = phasors[0].real if order == 1 else 0.0
        phase = math.degrees(np.angle(value)) + 90.0
        lines.append(f"V{side}{order:<6d} {previous:<8s} {following:<8s} "
                     f"sin({offset:.7f} {abs(value):.7f} {order * frequency:.6g} 0 0 {phase:.4f})")
        previous = following
    return "\n".join(lines)


def ramped_drive(side, node, phasors, rise=RAMP, frequency=F_AC):
    """Drive of one side whose swing grows from zero over rise, about the DC of phasors.

    The varactor gates take their charge at the operating point, so the swing
    must start from the mean tank voltage, as it does in the macro.
    """
    swing = [0.0] + list(phasors[1:])
    return "\n".join([drive_lines(side, f"swing_{side}", swing, frequency),
                      f"B{side}      {node:<8s} 0        V = {phasors[0].real:.7f} + v(swing_{side}) * min(time / {rise:.4g}, 1)"])


def staircase(steps=TUNE_STEPS):
    """Vtune PWL that holds each step for STEP_CYCLES periods of F_AC."""
    points = [(0.0, steps[0])]
    for index, value in enumerate(steps[1:]):
        switch = (index + 1) * STEP_CYCLES / F_AC
        points += [(switch, steps[index]), (switch + EDGE, value)]
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v:.3g}" for t, v in points) + ")"


def run_blocks(root, folder, positive, negative, levels=None):
    """Every block simulation, each at F_AC whatever its deck's default.

    levels are the macro run's vb and vmid, which bias the tank cell.
    """
    benches = root / "benches"
    frequency = {".param f_ac": f".param f_ac = {F_AC:.6g}"}
    drive = {"Vp ": drive_lines("p", "tank_p", positive), "Vn ": drive_lines("n", "tank_n", negative)}
    references = {}
    if levels is not None:
        references = {".param vb ": f".param vb   = {levels[0]:.6f}", ".param vmid ": f".param vmid = {levels[1]:.6f}"}
    runs = {
        "model_tank":       {**references},
        "model_varactor":   {"Vp ": ramped_drive("p", "tank_p", positive),
                             "Vn ": ramped_drive("n", "tank_n", negative),
                             **references, ".param steps": f".param steps  = {len(TUNE_STEPS)}",
                             "Vtset ": f"Vtset   vtset   0       {staircase()}"},
        "model_coil":       {},
        "model_load":       drive,
        "model_pair_noise": {},
        "model_tail_noise": {},
    }
    for name, replace in runs.items():
        deck.simulate(folder, name, deck.build(root, benches / f"{name}.sp", {**frequency, **replace}))


def tuning_point(macro):
    """Code and Vtune lines of the macro run, for every deck of the noise estimate."""
    return {f".param {name} ": f".param {name} = {deck_parameter(macro, name):g}" for name in ("vtune", "code")}


def run_cycle(root, folder, frequency, q_max):
    """ISF runs and frozen-point noise of the core and tank, and the varactor gate noise, at the tuning point."""
    benches = root / "benches"
    point = tuning_point(benches / "model_macro.sp")
    deck.simulate(folder, "model_gate_noise", deck.build(root, benches / "model_gate_noise.sp", point))
    lines = {**impulse_lines(frequency, ISF_SHARE * q_max), **point}
    deck.simulate(folder, "model_isf", deck.build(root, benches / "model_isf.sp", lines))
    isf = impulse_sensitivity(folder, frequency)
    measure.check_unarmed(*isf.pop("bypass"), float(required(os.environ, "SIGNOFF_VDD", "the environment")))
    deck.simulate(folder, "model_frozen_noise",
                  deck.build(root, benches / "model_frozen_noise.sp", {**frozen_lines(isf), **point}))
    return isf, frozen_noise(folder / "model_frozen.txt", len(isf["phase"]))


def gate_noise(log, offsets):
    """Noise density of the sum of both varactor gates' voltages (V/rtHz), at each offset of the curve."""
    rows = echo_rows(log, "gate", 2)
    if len(rows) != len(offsets) or not np.allclose(rows[:, 0], offsets, rtol=1e-6):
        raise measure.MeasureError(f"{log}: gate noise offsets differ from the tail sweep's")
    if not np.all(rows[:, 1] > 0.0):
        raise measure.MeasureError(f"{log}: gate noise is not positive")
    return rows[:, 1]


# -----------------------------------------------------------------------------
# Model at this corner
# -----------------------------------------------------------------------------

def tank_parts(inputs, code, vtune):
    """Capacitance and loss of the tank cell at code 0, and the series branch that the code adds.

    The code-0 part is the driven tank cell at this Vtune.  The branch is the
    difference of the C-V of this code and of code 0, each averaged over the
    swing, taken as a switch resistance in series with a capacitance.
    """
    omega = 2 * math.pi * F_AC
    varactor = inputs["varactor"][vtune]
    capacitance, conductance = varactor.imag / omega, varactor.real
    if code == 0:
        return capacitance, conductance, (0.0, 0.0)

    added = []
    for band in (code, 0):
        volts, farads, siemens = inputs["cells"][band]
        added.append(model.swing_average(volts, siemens, inputs["positive"])
                     + 1j * omega * model.large_signal_capacitance(volts, farads, inputs["positive"]).real)
    return capacitance, conductance, model.series_branch(added[0] - added[1], omega)


def frequency_at(inputs, code, vtune):
    capacitance, _, branch = tank_parts(inputs, code, vtune)
    return model.tank_frequency(inputs["coil"], capacitance + inputs["fixed"], branch)


def cycle_noise(inputs):
    """White noise power of each share over the cycle, the pair's flicker weight, and the ISF figures.

    Each device enters with h_dm^2 S_dm + h_cm^2 S_cm + 2 h_dm h_cm Re S_x at
    every frozen point; squares holds the same sum without the cross term.
    """
    isf, (totals, flickers) = inputs["isf"], inputs["frozen"]
    weights = model.cycle_weights(isf["phase"])
    powers = {name: 0.0 for name, _ in SHARES}
    powers["other"] = 0.0
    squares = 0.0
    s_dm, s_cm, s_p = (totals[("f0", output)] for output in ("dm", "cm", "p"))
    for device in s_dm:
        if device not in s_cm or device not in s_p:
            raise measure.MeasureError(f"frozen-point listings disagree on {device}")
        densities = [s_dm[device] ** 2, s_cm[device] ** 2]
        cross = model.node_spectra(*densities, s_p[device] ** 2)
        powers[share(device)] += model.cycle_power(weights, isf["dm"], isf["cm"], *densities, cross)
        squares += model.cycle_power(weights, isf["dm"], isf["cm"], *densities, 0.0)

    flicker = 0.0
    pair = [device for device in flickers[("fm", "dm")] if device.startswith(FLICKER_DEVICES)]
    if not pair:
        raise measure.MeasureError("no pair devices in the frozen-point flicker listings")
    for device in pair:
        currents = [flickers[("fm", output)][device] for output in ("p", "n", "dm")]
        flicker += model.flicker_weight(weights, isf["dm"], isf["cm"], *currents) ** 2

    return {
        "powers":  powers,
        "squares": squares,
        "flicker": flicker,
        "isf_rms": {mode: math.sqrt(float(np.sum(weights * isf[mode] ** 2))) for mode in ("dm", "cm")},
        "isf_dc":  {mode: float(np.sum(weights * isf[mode])) for mode in ("dm", "cm")},
    }


def evaluate(inputs, code, vtune):
    """Every figure of the model at the tuning point, with the tuning and noise curves."""
    temperature = inputs["temperature"]
    f_model = frequency_at(inputs, code, vtune)

    # tuning curves and KVCO
    tunes = sorted(inputs["varactor"])
    curves = {str(band): [frequency_at(inputs, band, value) for value in tunes] for band in range(8)}
    slope = CubicSpline(tunes, curves[str(code)]).derivative()
    kvco_model = abs(float(slope(vtune)))
    kvco = abs(inputs["kvco"])

    # tank loss and Q at the model frequency
    capacitance, conductance, branch = tank_parts(inputs, code, vtune)
    omega = 2 * math.pi * f_model
    seen = model.branch_admittance(omega, *branch)
    q, loss = model.loaded_q(inputs["coil"], capacitance + inputs["fixed"] + seen.imag / omega,
                             conductance + seen.real + inputs["quad_conductance"], f_model)
    resistance = 2.0 / loss
    amplitude = abs(inputs["positive"][1] - inputs["negative"][1])

    # closed form and balanced point, for comparison
    gamma = model.noise_gamma(inputs["device_noise"], inputs["pair_gm"], temperature)
    pair = model.pair_noise_factor(gamma, inputs["tail_current"], resistance, amplitude)
    tail = model.tail_noise_factor(inputs["tail_2f0_noise"], resistance, temperature)
    raw = model.balanced_noise_ratio(inputs["core_noise"], resistance, temperature)

    # core and tank over the cycle
    cycle = cycle_noise(inputs)
    q_max = inputs["q_max"]
    white = sum(cycle["powers"].values())
    loss = sum(cycle["powers"][name] for name in LOSS_SHARES)

    def terms(offset, density, gate):
        return {
            "cycle":       model.cycle_dbc(white, q_max, offset),
            "flicker":     model.cycle_dbc(cycle["flicker"] * OFFSET / offset, q_max, offset),
            "loop_filter": model.loop_filter_dbc(kvco, offset, temperature),
            "pushing":     model.pushing_dbc(inputs["pushing"], density, offset),
            "gate_bias":   model.gate_noise_dbc(side_slope, gate, offset),
        }

    # each side's slope is half the DC slope, which moves both gates' VGS at once
    side_slope = inputs["kvco_dc"] / 2.0
    curve_offsets, curve_density = inputs["tail_sweep"]
    gate_density = inputs["gate_noise"]
    at_offset = terms(OFFSET, inputs["tail_parts"]["total"], float(np.interp(OFFSET, curve_offsets, gate_density)))
    curve = [terms(*point) for point in zip(curve_offsets, curve_density, gate_density)]
    f_transistor = inputs["f_transistor"]

    figures = {
        "pn_1mhz_dbc":        model.power_sum_dbc(at_offset.values()),
        "pn_cycle_dbc":       at_offset["cycle"],
    }
    for name, power in cycle["powers"].items():
        figures[f"pn_{name}_dbc"] = model.cycle_dbc(power, q_max, OFFSET)
    figures.update({
        "pn_flicker_dbc":     at_offset["flicker"],
        "pn_loop_filter_dbc": at_offset["loop_filter"],
        "pn_gate_bias_dbc":   at_offset["gate_bias"],
        "gate_noise_nv":      float(np.interp(OFFSET, curve_offsets, gate_density)) * 1e9,
        "kvco_dc_mhz_v":      inputs["kvco_dc"] / 1e6,
        "lf_pn_dbc":          at_offset["pushing"],
        "pn_squares_dbc":     model.cycle_dbc(cycle["squares"], q_max, OFFSET),
        "isf_rms_dm":         cycle["isf_rms"]["dm"],
        "isf_rms_cm":         cycle["isf_rms"]["cm"],
        "isf_dc_dm":          cycle["isf_dc"]["dm"],
        "isf_dc_cm":          cycle["isf_dc"]["cm"],
        "q_max_pc":           q_max * 1e12,
        "noise_factor":       white / loss,
        "noise_factor_closed": 1.0 + pair + tail,
        "raw_noise_ratio":    raw,
        "gamma":              gamma,
        "f_model_ghz":        f_model / 1e9,
        "f_transistor_ghz":   f_transistor / 1e9,
        "f_mid_err_pct":      abs(f_model / f_transistor - 1.0) * 100.0,
        "kvco_mhz_v":         kvco / 1e6,
        "kvco_model_mhz_v":   kvco_model / 1e6,
        "tank_amplitude_v":   amplitude,
        "loaded_q":           q,
        "tank_r_ohm":         resistance,
        "tail_ma":            inputs["tail_current"] * 1e3,
        "pushing_mhz_ma":     inputs["pushing"] / 1e9,
        "irr_db":             model.image_rejection_db(*inputs["iq_error"]),
    })
    for part in TAIL_PARTS:
        figures[f"lf_{part}_dbc"] = model.pushing_dbc(inputs["pushing"], inputs["tail_parts"][part], OFFSET)

    record = {
        "mid": {"code": code, "vtune_v": vtune, "f_model_hz": f_model, "f_transistor_hz": f_transistor},
        "tuning": {"vtune_v": tunes, "frequency_hz": curves},
        "phase_noise": {
            "offset_hz": list(curve_offsets),
            "terms_dbc": {name: [point[name] for point in curve] for name in at_offset},
            "total_dbc": [model.power_sum_dbc(point.values()) for point in curve],
        },
    }
    return figures, record


def gather(root, folder):
    """Simulate everything at this corner and return the model's inputs."""
    benches = root / "benches"
    macro = benches / "model_macro.sp"
    settle, hold, step, push, push_hold = (deck_parameter(macro, name)
                                           for name in ("settle", "hold", "step", "push", "push_hold"))
    deck.simulate(folder, "model_macro", deck.build(root, macro))
    run = folder / "model_macro.raw"
    check_unarmed(run, float(required(os.environ, "SIGNOFF_VDD", "the environment")))
    f_held, positive, negative = tank_waveform(run, settle)
    _, pushing = bias_pn.pushing(run, push, settle, settle + 2 * hold + push_hold, STEP_WINDOW)
    errors = iq_error(run, f_held, settle)
    kvco = tuning_slope(run, settle, hold, step)
    f_transistor, kvco_dc = dc_point(run, deck_parameter(macro, "vtune"), settle, hold, step)

    run_blocks(root, folder, positive, negative, bias_levels(run, settle))
    coil_values = coil(folder / "model_coil.txt")
    q_max = model.charge_max(model.resonant_capacitance(*coil_values[:2], f_transistor),
                             abs(positive[1] - negative[1]))
    isf, frozen = run_cycle(root, folder, f_transistor, q_max)
    loads = load_admittance(folder / "model_load.raw")
    omega = 2 * math.pi * F_AC
    pair_op = bias_pn.read_listing(folder / "model_pair_op.txt")
    tail_op = bias_pn.read_listing(folder / "model_tail_op.txt")
    sweep = echo_rows(folder / "model_tail_sweep.txt", "sweep", 2)

    return {
        "temperature":      float(required(os.environ, "SIGNOFF_TEMP", "the environment")),
        "f_transistor":     f_transistor,
        "positive":         positive,
        "negative":         negative,
        "iq_error":         errors,
        "pushing":          pushing,
        "kvco":             kvco,
        "cells":            tank_cell(folder / "model_tank.txt"),
        "varactor":         varactor_admittance(folder / "model_varactor.raw"),
        "coil":             coil_values,
        "q_max":            q_max,
        "isf":              isf,
        "frozen":           frozen,
        "kvco_dc":          abs(kvco_dc),
        "gate_noise":       gate_noise(folder / "model_gate_noise.txt", sweep[:, 0]),
        "fixed":            (loads["core"].imag + loads["quad"].imag) / omega
                            + top_wiring(root / "cells" / "whelm.spice"),
        "quad_conductance": loads["quad"].real,
        "core_noise":       spectrum(folder / "model_pair_core.txt"),
        "device_noise":     spectrum(folder / "model_pair_device.txt"),
        "pair_gm":          required(pair_op, "pair_gm_ms", "the pair noise run") * 1e-3,
        "tail_current":     required(tail_op, "tail_ma", "the tail noise run") * 1e-3,
        "tail_parts":       bias_pn.split_noise(bias_pn.read_listing(folder / "model_tail_offset.txt")),
        "tail_2f0_noise":   math.sqrt(sum(value ** 2 for name, value in bias_pn.split_noise(
                                bias_pn.read_listing(folder / "model_tail_twice.txt")).items()
                                if name in TAIL_PARTS)),
        "tail_sweep":       (sweep[:, 0], sweep[:, 1]),
    }


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    benches = root / "benches"
    try:
        deck.environment()
        code = int(deck_parameter(benches / "model_macro.sp", "code"))
        vtune = deck_parameter(benches / "model_macro.sp", "vtune")
        inputs = gather(root, folder)
        figures, record = evaluate(inputs, code, vtune)
    except (measure.MeasureError, waveform.WaveformError, model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "figures": figures, **record}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
