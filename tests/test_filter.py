# =============================================================================
# test_filter.py  filter bench figures and extracted node capacitance
# =============================================================================
import math
import shutil

import pytest

from conftest import CASES, ROOT
from whelm import filter as bench
from whelm import measure, waveform


def output_traces(raw):
    return waveform.read(raw, bench.OUT_NODES)


# -----------------------------------------------------------------------------
# I/Q at the filter outputs
# -----------------------------------------------------------------------------

def test_known_filter_outputs(simulate):
    time, traces = output_traces(simulate("filter_known"))
    figures = bench.output_figures(time, traces)
    assert figures["i_amp_v"] == pytest.approx(0.080, rel=1e-3)
    assert figures["q_amp_v"] == pytest.approx(0.072, rel=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(88.0, abs=0.02)
    assert figures["amp_ratio_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)

    # by hand: A = 0.9, sin 88 = 0.99939, wanted 3.60890, image 0.01110
    assert figures["irr_db"] == pytest.approx(25.12, abs=0.05)


def test_swapped_filter_outputs_are_negative(simulate):
    time, traces = output_traces(simulate("filter_swapped"))
    figures = bench.output_figures(time, traces)
    assert figures["iq_phase_deg"] == pytest.approx(-90.0, abs=0.02)

    # by hand: A = 0.95, (1 - A)^2 / (1 + A)^2 = 0.0025 / 3.8025
    assert figures["irr_db"] == pytest.approx(-31.82, abs=0.05)


# -----------------------------------------------------------------------------
# Extracted node capacitance
# -----------------------------------------------------------------------------

def test_known_node_capacitance():
    text = (CASES / "filter_extracted.spice").read_text()
    totals = bench.node_capacitance(text, bench.OUTPUT_NETS)

    # by hand: 000 = 20 + 1.5 + 9.4, 090 = 1.5 + 19, 180 = 20 + 0.3, 270 = 20.5 + 0.3;
    # the other cell's 5 fF, the net's own 1 fF and the kit's devices do not count
    assert totals["stage3_000"] == pytest.approx(30.9e-15, rel=1e-6)
    assert totals["stage3_090"] == pytest.approx(20.5e-15, rel=1e-6)
    assert totals["stage3_180"] == pytest.approx(20.3e-15, rel=1e-6)
    assert totals["stage3_270"] == pytest.approx(20.8e-15, rel=1e-6)
    assert bench.spread(totals) == pytest.approx(10.6e-15, rel=1e-6)


def test_spread_in_both_orders():
    assert bench.spread({"stage3_000": 61e-15, "stage3_090": 62.5e-15}) == pytest.approx(1.5e-15)
    assert bench.spread({"stage3_090": 62.5e-15, "stage3_000": 61e-15}) == pytest.approx(1.5e-15)


def test_spice_values():
    assert bench.spice_value("2.05e-14") == pytest.approx(20.5e-15)
    assert bench.spice_value("20f") == pytest.approx(20e-15)
    assert bench.spice_value("1.2p") == pytest.approx(1.2e-12)
    assert bench.spice_value("3meg") == pytest.approx(3e6)


def test_garbled_capacitor_fails():
    text = (CASES / "filter_garbled.spice").read_text()
    with pytest.raises(measure.MeasureError):
        bench.node_capacitance(text, bench.OUTPUT_NETS)


def test_schematic_netlist_fails():
    text = (ROOT / "cells" / "whelm_quad.spice").read_text()
    with pytest.raises(measure.MeasureError, match="no extracted capacitance"):
        bench.node_capacitance(text, bench.OUTPUT_NETS)


def test_missing_cell_fails():
    text = (CASES / "filter_extracted.spice").read_text()
    with pytest.raises(measure.MeasureError, match="no subcircuit"):
        bench.node_capacitance(text, bench.OUTPUT_NETS, cell="whelm_filter")


# -----------------------------------------------------------------------------
# Whole script
# -----------------------------------------------------------------------------

def bench_folder(raw):
    shutil.copy(raw, raw.parent / "filter.raw")
    return str(raw.parent)


def test_main_prints_every_figure(simulate, capsys):
    folder = bench_folder(simulate("filter_known"))
    assert bench.main(["filter", folder, str(CASES / "filter_extracted.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["irr_db"]) == pytest.approx(25.12, abs=0.05)
    assert float(printed["c_stage3_000_ff"]) == pytest.approx(30.9, rel=1e-6)
    assert float(printed["c_spread_ff"]) == pytest.approx(10.6, rel=1e-6)


def test_main_fails_without_raw(tmp_path, capsys):
    assert bench.main(["filter", str(tmp_path), str(CASES / "filter_extracted.spice")]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_garbled_netlist(simulate, capsys):
    folder = bench_folder(simulate("filter_known"))
    assert bench.main(["filter", folder, str(CASES / "filter_garbled.spice")]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_without_netlist(simulate, monkeypatch, capsys):
    folder = bench_folder(simulate("filter_known"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main(["filter", folder]) == 2
    assert capsys.readouterr().out == ""
