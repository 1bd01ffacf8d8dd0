# =============================================================================
# model_bench.py  block simulations and the WHELM model at one corner
# =============================================================================
"""Run as `python3 -m whelm.model_bench` from the project root, as a command bench.

The macro runs first at the tuning point, where it settles before Vtune and
the tail current are stepped.  Its tank waveform drives the block
simulations, whose capacitances, losses and noise feed the relations of
whelm.model.  The model's mid-tune frequency is then set against the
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

def drive_lines(side, node, phasors):
    """Series sine sources that play one side's simulated waveform at F_AC."""
    lines = []
    previous = node
    for order in range(1, len(phasors)):
        following = f"drive_{side}{order}" if order < len(phasors) - 1 else "0"
        value = phasors[order]
        offset = phasors[0].real if order == 1 else 0.0
        phase = math.degrees(np.angle(value)) + 90.0
        lines.append(f"V{side}{order:<6d} {previous:<8s} {following:<8s} "
                     f"sin({offset:.7f} {abs(value):.7f} {order * F_AC:.6g} 0 0 {phase:.4f})")
        previous = following
    return "\n".join(lines)


def ramped_drive(side, node, phasors, rise=RAMP):
    """Drive of one side whose swing grows from zero over rise, about the DC of phasors.

    The varactor gates take their charge at the operating point, so the swing
    must start from the mean tank voltage, as it does in the macro.
    """
    swing = [0.0] + list(phasors[1:])
    return "\n".join([drive_lines(side, f"swing_{side}", swing),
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

    # noise factors
    gamma = model.noise_gamma(inputs["device_noise"], inputs["pair_gm"], temperature)
    pair = model.pair_noise_factor(gamma, inputs["tail_current"], resistance, amplitude)
    tail = model.tail_noise_factor(inputs["tail_2f0_noise"], resistance, temperature)
    raw = model.balanced_noise_ratio(inputs["core_noise"], resistance, temperature)

    def terms(offset, density):
        return {
            "tank":        model.leeson_dbc(1.0 + pair, resistance, amplitude, f_model, q, offset, temperature),
            "tail_2f0":    model.leeson_dbc(tail, resistance, amplitude, f_model, q, offset, temperature),
            "loop_filter": model.loop_filter_dbc(kvco, offset, temperature),
            "pushing":     model.pushing_dbc(inputs["pushing"], density, offset),
        }

    at_offset = terms(OFFSET, inputs["tail_parts"]["total"])
    curve_offsets, curve_density = inputs["tail_sweep"]
    curve = [terms(offset, density) for offset, density in zip(curve_offsets, curve_density)]
    f_transistor = inputs["f_transistor"]

    figures = {
        "pn_1mhz_dbc":        model.power_sum_dbc(at_offset.values()),
        "pn_tank_dbc":        at_offset["tank"],
        "pn_tail_2f0_dbc":    at_offset["tail_2f0"],
        "pn_loop_filter_dbc": at_offset["loop_filter"],
        "lf_pn_dbc":          at_offset["pushing"],
        "noise_factor":       1.0 + pair,
        "tail_noise_factor":  tail,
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
    }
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
    f_transistor, _ = dc_point(run, deck_parameter(macro, "vtune"), settle, hold, step)

    run_blocks(root, folder, positive, negative, bias_levels(run, settle))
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
        "coil":             coil(folder / "model_coil.txt"),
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
