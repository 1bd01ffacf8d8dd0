# =============================================================================
# plots.py  datasheet plots from a sign-off run folder
# =============================================================================
"""Run as `python3 -m whelm.plots RUN_FOLDER [OUT_FOLDER]` from the project root.

RUN_FOLDER is the output of `signoff run` or `signoff sim --out`, and
OUT_FOLDER defaults to doc/plots.  Every input is read and checked before the
first PNG is drawn, so a missing folder, file or figure ends with a non-zero
exit and no plot.
"""

import argparse
import io
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

from whelm import measure, post, waveform  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOISE_CORNERS = ["tt", "ss_hot"]
GROUPS = ["quad", "wake", "tuning", "phase_noise"]

FREQUENCY_CYCLES = 4
FREQUENCY_BAND_PCT = 0.1
QUAD_SAMPLES = 30
IRR_LIMIT_DB = 30.0
IRR_STRETCH_DB = 36.0
F_LOW_LIMIT_GHZ = 1.87
F_HIGH_LIMIT_GHZ = 1.92
VTUNE_LOW = 0.2
VTUNE_HIGH = 1.6
PN_LIMIT_DBC = -118.0
PN_STRETCH_DBC = -123.0
PN_OFFSET_HZ = 1e6
OFFSET_RANGE_HZ = (1e4, 1e7)
BAND_CODES = [str(code) for code in range(8)]
NOISE_TERMS = {
    "cycle":       "core and tank over the cycle",
    "flicker":     "pair flicker",
    "loop_filter": "loop filter",
    "pushing":     "tail current, pushing",
}
# drawn only when the tank cell has varactor gate bias resistors
OPTIONAL_TERMS = {
    "gate_bias":   "varactor gate noise",
}

FIGURE_SIZE = (7.0, 4.5)   # 700 x 450 px at 100 dpi
DPI = 100

MODEL_SOURCE = "model"
EXTRACTED_SOURCE = "transistors with whelm_quad extracted from layout"
SCHEMATIC_SOURCE = "transistors, schematic"


class PlotError(RuntimeError):
    """An input that is missing, unparsable or too short to plot."""


# -----------------------------------------------------------------------------
# Run folder readers
# -----------------------------------------------------------------------------

def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def read_figure(path, name):
    """The one value printed as `name = number` in a bench log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        left, equals, right = line.partition("=")
        if not equals or left.strip() != name:
            continue
        try:
            values.append(float(right))
        except ValueError:
            raise PlotError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
    if len(values) != 1:
        raise PlotError(f"{path}: {name} printed {len(values)} times, once expected")
    if not math.isfinite(values[0]):
        raise PlotError(f"{path}: {name} is not finite")
    return values[0]


def deck_parameter(path, name):
    """The one numeric `.param name = value` of a bench deck."""
    if not path.is_file():
        raise PlotError(f"{path}: no such deck")
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE)
    values = [match.group(1) for line in path.read_text(errors="replace").splitlines()
              if (match := pattern.match(line))]
    if len(values) != 1:
        raise PlotError(f"{path}: .param {name} set {len(values)} times, once expected")
    try:
        return float(values[0])
    except ValueError:
        raise PlotError(f"{path}: .param {name} = {values[0]} is not a number") from None


def netlist_source(folder):
    """Whether the run simulated whelm_quad as extracted by Magic or as its schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no cell netlist, so the source is unknown")
    text = path.read_text(errors="replace")
    if "* whelm_quad, extracted by magic" in text.lower():
        return EXTRACTED_SOURCE
    if re.search(r"^\.subckt\s+whelm_quad\s", text, re.MULTILINE | re.IGNORECASE):
        return SCHEMATIC_SOURCE
    raise PlotError(f"{path}: no whelm_quad in the cell netlist")


def one_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) != 1:
        raise PlotError(f"runs mix sources: {', '.join(sorted(sources))}")
    return sources.pop()


# -----------------------------------------------------------------------------
# Image rejection samples
# -----------------------------------------------------------------------------

def quad_samples(run, corner):
    """Per-sample irr_db of the quad bench at one corner, in sample order."""
    bench = run / "spec" / "quad"
    if not bench.is_dir():
        raise PlotError(f"{bench}: no quad runs")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    folders = sorted((int(match.group(1)), path) for path in bench.iterdir()
                     if path.is_dir() and (match := pattern.match(path.name)))
    if len(folders) < QUAD_SAMPLES:
        raise PlotError(f"{bench}: {len(folders)} mismatch samples at {corner}, "
                        f"{QUAD_SAMPLES} needed")
    values = np.array([read_figure(path / "post.log", "irr_db") for _, path in folders])
    return values, one_source([path for _, path in folders])


def three_sigma(values):
    """Mean minus three sample standard deviations, the statistic of the image_rejection row."""
    return float(np.mean(values) - 3.0 * np.std(values, ddof=1))


def load_quad(run, corners):
    samples, sources = {}, set()
    for corner in corners:
        samples[corner], source = quad_samples(run, corner)
        sources.add(source)
    if len(sources) != 1:
        raise PlotError(f"quad corners mix sources: {', '.join(sorted(sources))}")
    return {"samples": samples, "source": sources.pop()}


# -----------------------------------------------------------------------------
# Wake-up transient
# -----------------------------------------------------------------------------

def load_wake(run, corner):
    folder = bench_folder(run, "wake", corner)
    settle = read_figure(folder / "post.log", "settle_cold_ns") * 1e-9
    final = read_figure(folder / "post.log", "f_final_ghz") * 1e9
    code = deck_parameter(folder / "run.sp", "code")
    vtune = deck_parameter(folder / "run.sp", "vtune")
    finals, idd_settled, _ = post.settled_reference(folder)

    time, traces = waveform.read(folder / "wake_cold.raw", post.WAKE_NODES)
    enable = post.last_rising_edge(time, traces["v(en)"])
    tracks = {}
    for name, (plus, minus) in post.CHAINS.items():
        ends, frequencies, amplitudes = measure.cycle_track(time, traces[plus] - traces[minus],
                                                            enable)
        tracks[name] = (ends - enable, frequencies, amplitudes)

    # Frequency of the I chain is averaged as the settling figure averages it,
    # and set against the frequency at the varactor gates' DC state, as the
    # settling figure is. Cycles below a tenth of the final amplitude are noise
    # crossings and are left blank.
    ends, frequencies, amplitudes = tracks["i"]
    smooth = np.convolve(frequencies, np.ones(FREQUENCY_CYCLES) / FREQUENCY_CYCLES, "valid")
    error = 100.0 * (smooth / final - 1.0)
    error[amplitudes[FREQUENCY_CYCLES - 1:] < 0.1 * finals["i"][1]] = np.nan

    period = 1.0 / finals["i"][0]
    current_time, current = measure.cycle_average(time, -traces["i(vdd)"], period, enable)

    return {
        "corner":      corner,
        "code":        int(code),
        "vtune":       vtune,
        "settle":      settle,
        "envelopes":   {name: (track[0], track[2]) for name, track in tracks.items()},
        "finals":      {name: value[1] for name, value in finals.items()},
        "frequency":   (ends[FREQUENCY_CYCLES - 1:], error),
        "current":     (current_time - enable, current),
        "idd_settled": idd_settled,
        "source":      netlist_source(folder),
    }


# -----------------------------------------------------------------------------
# Model and tune bench
# -----------------------------------------------------------------------------

def finite_list(value, where, length=None, positive=False):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise PlotError(f"{where}: fewer than two values")
    if length is not None and array.size != length:
        raise PlotError(f"{where}: {array.size} values, {length} expected")
    if not np.all(np.isfinite(array)) or (positive and np.any(array <= 0.0)):
        raise PlotError(f"{where}: values that are not finite{' and positive' if positive else ''}")
    return array


def entry(data, keys, where):
    for key in keys:
        if not isinstance(data, dict) or key not in data:
            raise PlotError(f"{where}: no {'.'.join(keys)}")
        data = data[key]
    return data


def read_model(run, corner):
    path = bench_folder(run, "model", corner) / "model.json"
    if not path.is_file():
        raise PlotError(f"{path}: no model output")
    try:
        model = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    if entry(model, ["corner"], path) != corner:
        raise PlotError(f"{path}: written for corner {model['corner']!r}, not {corner}")
    return model, path


def model_tuning(run, corner):
    model, path = read_model(run, corner)
    vtune = finite_list(entry(model, ["tuning", "vtune_v"], path), f"{path}: tuning.vtune_v")
    if np.any(np.diff(vtune) <= 0.0):
        raise PlotError(f"{path}: tuning.vtune_v is not increasing")
    if vtune[0] > VTUNE_LOW or vtune[-1] < VTUNE_HIGH:
        raise PlotError(f"{path}: tuning.vtune_v does not span {VTUNE_LOW} to {VTUNE_HIGH} V")
    curves = {}
    for code in BAND_CODES:
        where = f"{path}: tuning.frequency_hz.{code}"
        values = entry(model, ["tuning", "frequency_hz", code], path)
        curves[int(code)] = finite_list(values, where, vtune.size, positive=True)
    return vtune, curves


def tune_points(run, corner):
    """Band code the tune bench chose and its transistor frequencies at 0.2 and 1.6 V."""
    folder = bench_folder(run, "tune", corner)
    log = folder / "command.log"
    code = read_figure(log, "code")
    if code != int(code) or not 0 <= code <= 7:
        raise PlotError(f"{log}: band code {code:g} is not 0 to 7")
    low = read_figure(log, "f_low_ghz")
    high = read_figure(log, "f_high_ghz")
    return int(code), (low, high), netlist_source(folder)


def load_tuning(run, corners, typical):
    tuning = {"corners": {}, "typical": typical}
    for corner in dict.fromkeys([typical] + corners):
        vtune, curves = model_tuning(run, corner)
        code, points, source = tune_points(run, corner)
        tuning["corners"][corner] = {"vtune": vtune, "curves": curves, "code": code,
                                     "points": points, "source": source}
    tuning["order"] = corners
    sources = {tuning["corners"][corner]["source"] for corner in tuning["corners"]}
    if len(sources) != 1:
        raise PlotError(f"tune corners mix sources: {', '.join(sorted(sources))}")
    tuning["source"] = sources.pop()
    return tuning


def load_noise(run, corner):
    model, path = read_model(run, corner)
    offsets = finite_list(entry(model, ["phase_noise", "offset_hz"], path),
                          f"{path}: phase_noise.offset_hz", positive=True)
    if np.any(np.diff(offsets) <= 0.0):
        raise PlotError(f"{path}: phase_noise.offset_hz is not increasing")
    if offsets[0] > OFFSET_RANGE_HZ[0] * 1.001 or offsets[-1] < OFFSET_RANGE_HZ[1] * 0.999:
        raise PlotError(f"{path}: phase_noise.offset_hz does not span 10 kHz to 10 MHz")
    terms = {}
    for term in NOISE_TERMS:
        values = entry(model, ["phase_noise", "terms_dbc", term], path)
        terms[term] = finite_list(values, f"{path}: phase_noise.terms_dbc.{term}", offsets.size)
    for term in OPTIONAL_TERMS:
        if term in model["phase_noise"]["terms_dbc"]:
            values = model["phase_noise"]["terms_dbc"][term]
            terms[term] = finite_list(values, f"{path}: phase_noise.terms_dbc.{term}", offsets.size)
    total = finite_list(entry(model, ["phase_noise", "total_dbc"], path),
                        f"{path}: phase_noise.total_dbc", offsets.size)
    at_1mhz = entry(model, ["figures", "pn_1mhz_dbc"], path)
    if not isinstance(at_1mhz, (int, float)) or not math.isfinite(at_1mhz):
        raise PlotError(f"{path}: figures.pn_1mhz_dbc is not a number")
    return {"corner": corner, "offsets": offsets, "terms": terms, "total": total,
            "at_1mhz": float(at_1mhz)}


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

def new_figure(rows=1, sharex=False):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=sharex)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.93, bottom=0.2, hspace=0.15)
    return figure, axes


def save(figure, path, footnote):
    figure.text(0.01, 0.012, footnote, fontsize=7.5, color="0.3", ha="left", va="bottom",
                wrap=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 256-colour palette keeps each picture near a third of its RGBA size
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, format="PNG", optimize=True)
    return path


def plot_quad(quad, run, out):
    figure, axis = new_figure()
    generator = np.random.default_rng(1)
    corners = list(quad["samples"])
    for index, corner in enumerate(corners):
        values = quad["samples"][corner]
        jitter = generator.uniform(-0.15, 0.15, values.size)
        axis.plot(index + jitter, values, "o", ms=4, color="tab:blue", alpha=0.7,
                  label="sample" if index == 0 else None)
        statistic = three_sigma(values)
        axis.plot([index - 0.3, index + 0.3], [statistic] * 2, color="tab:red", lw=2,
                  label="mean - 3 sigma" if index == 0 else None)
        axis.annotate(f"{statistic:.2f}", (index + 0.32, statistic), fontsize=8,
                      color="tab:red", va="center")

    axis.axhline(IRR_LIMIT_DB, color="black", ls="--", lw=1, label="limit, 30 dB")
    axis.axhline(IRR_STRETCH_DB, color="0.5", ls=":", lw=1, label="stretch, 36 dB")
    axis.set_xticks(range(len(corners)),
                    [f"{corner}\n{quad['samples'][corner].size} samples" for corner in corners])
    axis.set_xlim(-0.6, len(corners) - 0.1)
    axis.set_ylabel("image rejection (dB)")
    axis.set_title("Image rejection at the mixer-switch gates, 1.895 GHz, with mismatch",
                   fontsize=10)
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    footnote = (f"Source: {quad['source']}, whole macro (quad bench). Run folder {run}.")
    return save(figure, out / "quad_irr.png", footnote)


def plot_wake(wake, run, out):
    figure, (amplitude_axis, frequency_axis, current_axis) = new_figure(rows=3, sharex=True)
    for name, color, style in (("i", "tab:blue", "-"), ("q", "tab:orange", "--")):
        ends, amplitudes = wake["envelopes"][name]
        amplitude_axis.plot(ends * 1e9, amplitudes, color=color, ls=style, lw=1,
                            label=name.upper())
        amplitude_axis.axhline(0.9 * wake["finals"][name], color=color, ls=":", lw=1)
    amplitude_axis.set_ylabel("amplitude (V)", fontsize=8)
    amplitude_axis.legend(fontsize=7, loc="lower right")

    ends, error = wake["frequency"]
    frequency_axis.plot(ends * 1e9, error, color="tab:blue", lw=1)
    for bound in (-FREQUENCY_BAND_PCT, FREQUENCY_BAND_PCT):
        frequency_axis.axhline(bound, color="0.4", ls=":", lw=1)
    frequency_axis.set_ylim(-4 * FREQUENCY_BAND_PCT, 4 * FREQUENCY_BAND_PCT)
    frequency_axis.set_ylabel("f error (%)", fontsize=8)

    current_time, current = wake["current"]
    current_axis.plot(current_time * 1e9, current * 1e3, color="tab:green", lw=1)
    current_axis.axhline(wake["idd_settled"] * 1e3, color="0.4", ls=":", lw=1)
    current_axis.set_ylabel("supply (mA)", fontsize=8)
    current_axis.set_xlabel("time from enable (ns)")

    settle_ns = wake["settle"] * 1e9
    for axis in (amplitude_axis, frequency_axis, current_axis):
        axis.axvline(settle_ns, color="tab:red", ls="--", lw=1)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    amplitude_axis.annotate(f"settled {settle_ns:.1f} ns", (settle_ns, 0.08),
                            xycoords=("data", "axes fraction"), xytext=(4, 0),
                            textcoords="offset points", fontsize=8, color="tab:red")
    amplitude_axis.set_title(f"Wake-up from power-down at {wake['corner']}, "
                             f"code {wake['code']}, Vtune {wake['vtune']:.1f} V", fontsize=10)
    footnote = (f"Source: {wake['source']}, whole macro (wake bench, run from power-down). "
                "Per-cycle values of the I and Q differential outputs, frequency averaged "
                "over 4 cycles. Dotted lines: 90 % of settled amplitude, 0.1 % of the "
                "frequency at the varactor gates' DC state, settled current. "
                f"Run folder {run}.")
    return save(figure, out / f"wake_{wake['corner']}.png", footnote)


def limit_lines(axis):
    axis.axhline(F_LOW_LIMIT_GHZ, color="black", ls="--", lw=1)
    axis.axhline(F_HIGH_LIMIT_GHZ, color="black", ls="--", lw=1)
    axis.axvline(VTUNE_LOW, color="0.6", ls=":", lw=1)
    axis.axvline(VTUNE_HIGH, color="0.6", ls=":", lw=1)


def tune_marks(axis, corner_data, color, label=None):
    axis.plot([VTUNE_LOW, VTUNE_HIGH], corner_data["points"], "X", ms=8, color=color,
              markeredgecolor="black", markeredgewidth=0.6, label=label, zorder=5)


def plot_tuning_codes(tuning, run, out):
    corner = tuning["typical"]
    data = tuning["corners"][corner]
    figure, axis = new_figure()
    colors = plt.cm.viridis(np.linspace(0.0, 0.9, len(data["curves"])))
    for (code, curve), color in zip(data["curves"].items(), colors):
        width = 2.0 if code == data["code"] else 1.0
        axis.plot(data["vtune"], curve / 1e9, color=color, lw=width, label=f"code {code}")
    tune_marks(axis, data, colors[data["code"]],
               label=f"tune bench, code {data['code']}, transistors")
    limit_lines(axis)
    axis.set_xlabel("Vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Frequency against Vtune at every band code, {corner}", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="upper left")
    footnote = (f"Curves: model (model bench). Crosses: {tuning['source']} (tune bench). "
                f"Dashed lines: 1.87 and 1.92 GHz. Run folder {run}.")
    return save(figure, out / f"tuning_codes_{corner}.png", footnote)


def plot_tuning_corners(tuning, run, out):
    figure, axis = new_figure()
    colors = plt.cm.tab10(np.arange(len(tuning["order"])))
    for corner, color in zip(tuning["order"], colors):
        data = tuning["corners"][corner]
        axis.plot(data["vtune"], data["curves"][data["code"]] / 1e9, color=color, lw=1.2,
                  label=f"{corner}, code {data['code']}")
        tune_marks(axis, data, color)
    axis.plot([], [], "X", ms=8, color="0.7", markeredgecolor="black", markeredgewidth=0.6,
              label="tune bench, transistors")
    limit_lines(axis)
    axis.set_xlabel("Vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Frequency against Vtune at the band code of each corner", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    footnote = (f"Curves: model (model bench). Crosses: {tuning['source']} (tune bench, "
                f"Vtune 0.2 and 1.6 V). Dashed lines: 1.87 and 1.92 GHz. Run folder {run}.")
    return save(figure, out / "tuning_corners.png", footnote)


def plot_noise(noise, run, out):
    figure, axis = new_figure()
    axis.semilogx(noise["offsets"], noise["total"], color="black", lw=2, label="total")
    for term, label in {**NOISE_TERMS, **OPTIONAL_TERMS}.items():
        if term in noise["terms"]:
            axis.semilogx(noise["offsets"], noise["terms"][term], lw=1, label=label)
    axis.plot(PN_OFFSET_HZ, noise["at_1mhz"], "o", color="black", ms=5)
    axis.annotate(f"{noise['at_1mhz']:.1f} dBc/Hz", (PN_OFFSET_HZ, noise["at_1mhz"]),
                  xytext=(6, 6), textcoords="offset points", fontsize=8)
    axis.plot(PN_OFFSET_HZ, PN_LIMIT_DBC, "v", color="tab:red", ms=8,
              label="limit at 1 MHz, -118 dBc/Hz")
    axis.plot(PN_OFFSET_HZ, PN_STRETCH_DBC, "v", color="0.5", ms=6,
              label="stretch at 1 MHz, -123 dBc/Hz")
    axis.set_xlim(*OFFSET_RANGE_HZ)
    axis.set_xlabel("offset from carrier (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise at {noise['corner']}, the model's .noise-based estimate",
                   fontsize=10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    footnote = ("Source: model (ISF over the cycle with frozen-point .noise, model bench), "
                f"not a periodic noise analysis. Run folder {run}.")
    return save(figure, out / f"phase_noise_{noise['corner']}.png", footnote)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def corner_list(text):
    corners = [name.strip() for name in text.split(",") if name.strip()]
    if not corners:
        raise argparse.ArgumentTypeError("no corner given")
    return corners


def group_list(text):
    groups = corner_list(text)
    unknown = [group for group in groups if group not in GROUPS]
    if unknown:
        raise argparse.ArgumentTypeError(f"unknown plot {', '.join(unknown)}")
    return groups


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m whelm.plots")
    parser.add_argument("run", type=Path, help="output folder of signoff run or signoff sim")
    parser.add_argument("out", type=Path, nargs="?", default=Path("doc/plots"))
    parser.add_argument("--only", type=group_list, default=GROUPS,
                        help=f"plots to draw, from {','.join(GROUPS)} (default all)")
    parser.add_argument("--corners", type=corner_list, default=CORNERS,
                        help="corners of the quad and tuning plots")
    parser.add_argument("--typical", default="tt",
                        help="corner of the wake-up and all-code tuning plots")
    parser.add_argument("--noise-corners", type=corner_list, default=NOISE_CORNERS)
    return parser.parse_args(argv)


def main(argv):
    options = parse(argv[1:])
    run = options.run
    if not run.is_dir():
        print(f"error: {run}: no such run folder", file=sys.stderr)
        return 1

    # read everything before drawing anything
    try:
        data = {}
        if "quad" in options.only:
            data["quad"] = load_quad(run, options.corners)
        if "wake" in options.only:
            data["wake"] = load_wake(run, options.typical)
        if "tuning" in options.only:
            data["tuning"] = load_tuning(run, options.corners, options.typical)
        if "phase_noise" in options.only:
            data["phase_noise"] = [load_noise(run, corner) for corner in options.noise_corners]
    except (PlotError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    written = []
    if "quad" in data:
        written.append(plot_quad(data["quad"], run, options.out))
    if "wake" in data:
        written.append(plot_wake(data["wake"], run, options.out))
    if "tuning" in data:
        written.append(plot_tuning_codes(data["tuning"], run, options.out))
        written.append(plot_tuning_corners(data["tuning"], run, options.out))
    for noise in data.get("phase_noise", []):
        written.append(plot_noise(noise, run, options.out))

    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
