# =============================================================================
# records.py  model tuning and phase-noise records for the datasheet
# =============================================================================
"""Run as `python3 -m whelm.records RUN_FOLDER [OUT_FILE]` from the project root.

Writes the model's full tuning curves at every band code and corner and its
phase noise from 10 kHz to 10 MHz as reStructuredText tables, by default to
doc/model_records.rst, from the model bench's output in a sign-off run folder.
"""

import sys
from pathlib import Path

import numpy as np

from whelm import plots

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOISE_CORNERS = ["tt", "ss_cold", "ss_hot"]
HALF_DECADES = [10 ** (k / 2) for k in range(8, 15)]
OUT = "doc/model_records.rst"


def grid_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).rjust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in rows]
    return lines + [rule, ""]


def tuning_section(run, number):
    lines = [f"{number}. Tuning curves", "=" * (len(str(number)) + 15), "",
             "The model's frequency in GHz at every band code against Vtune is listed for",
             "each corner in the following tables. Codes that cover 1.87 to 1.92 GHz over",
             "0.2 to 1.6 V are named below each table.", ""]
    for corner in CORNERS:
        vtune, curves = plots.model_tuning(run, corner)
        covering = [code for code, curve in curves.items() if curve[0] <= 1.87e9 and curve[-1] >= 1.92e9]
        lines += [f"Corner {corner}.", ""]
        header = ["Vtune (V)"] + [f"code {code}" for code in sorted(curves)]
        rows = [[f"{value:.2f}"] + [f"{curves[code][index] / 1e9:.4f}" for code in sorted(curves)]
                for index, value in enumerate(vtune)]
        lines += grid_table(header, rows)
        named = ", ".join(str(code) for code in covering) if covering else "none"
        lines += [f"Codes covering the range at {corner}: {named}.", ""]
    return lines


def noise_section(run, number):
    lines = [f"{number}. Phase noise against offset", "=" * (len(str(number)) + 28), "",
             "The model's phase noise in dBc/Hz, with its terms, is listed for each",
             "corner of the phase-noise row in the following tables.", ""]
    for corner in NOISE_CORNERS:
        noise = plots.load_noise(run, corner)
        lines += [f"Corner {corner}.", ""]
        names = list(noise["terms"])
        header = ["Offset (Hz)", "total"] + names
        rows = []
        for offset in HALF_DECADES:
            index = int(np.argmin(abs(np.log10(noise["offsets"] / offset))))
            if abs(noise["offsets"][index] / offset - 1) > 0.05:
                raise plots.PlotError(f"{corner}: no noise point near {offset:g} Hz")
            rows.append([f"{noise['offsets'][index]:.3g}", f"{noise['total'][index]:.1f}"]
                        + [f"{noise['terms'][term][index]:.1f}" for term in names])
        lines += grid_table(header, rows)
    return lines


def main(argv):
    if not 1 <= len(argv) <= 2:
        print("usage: python3 -m whelm.records RUN_FOLDER [OUT_FILE]", file=sys.stderr)
        return 2
    run = Path(argv[0])
    out = Path(argv[1] if len(argv) == 2 else OUT)
    try:
        body = tuning_section(run, 1) + noise_section(run, 2)
    except plots.PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    banner = [".. " + "=" * 75,
              f".. {out.name}  model records, written by whelm/records.py",
              ".. " + "=" * 75, ""]
    title = ["=" * 19, "WHELM model records", "=" * 19, "",
             f"These tables are written by ``python3 -m whelm.records {run}``",
             "from the model bench of that sign-off run. Every figure comes from the",
             "model, with its inputs from block simulations at the same corner.", ""]
    out.write_text("\n".join(banner + title + body))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
