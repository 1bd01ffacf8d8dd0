# =============================================================================
# test_model.py  model relations and bench input, known answers and bad input
# =============================================================================
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT
from whelm import measure, model, model_bench, waveform


# -----------------------------------------------------------------------------
# Tank frequency
# -----------------------------------------------------------------------------

def test_lossy_resonance_hand_computed():
    # by hand: 1/(3n x 2.27p) = 1.468429e20, (6.84 / 3n)^2 = 5.1984e18,
    # w^2 = 1.416445e20, f = 1.894174 GHz
    assert model.lossy_resonance(3e-9, 6.84, 2.27e-12) == pytest.approx(1.894174e9, rel=2e-6)
    # 1/sqrt(LC) alone would read 1.928620 GHz, 1.8 % high
    assert model.lossy_resonance(3e-9, 0.0, 2.27e-12) == pytest.approx(1.928620e9, rel=2e-6)


def test_resonance_without_solution_fails():
    # Rs / L above 1 / sqrt(LC)
    with pytest.raises(model.ModelError):
        model.lossy_resonance(3e-9, 100.0, 2.27e-12)


def test_tank_frequency_with_branch():
    coil = (3e-9, 6.84, 0.41e-12)
    # no branch: the coil's self-capacitance joins C
    assert model.tank_frequency(coil, 1.86e-12) == pytest.approx(1.894174e9, rel=2e-6)
    # a loss-free branch adds its whole C
    assert model.tank_frequency(coil, 1.76e-12, (0.0, 0.1e-12)) == pytest.approx(1.894174e9, rel=2e-6)
    # a switch resistance hides part of it, so the frequency rises
    assert model.tank_frequency(coil, 1.76e-12, (300.0, 0.1e-12)) > 1.8942e9


def test_series_branch_round_trip():
    omega = 2 * math.pi * 1.895e9
    admittance = model.branch_admittance(omega, 38.0, 60e-15)
    resistance, capacitance = model.series_branch(admittance, omega)
    assert resistance == pytest.approx(38.0, rel=1e-9)
    assert capacitance == pytest.approx(60e-15, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.series_branch(admittance.conjugate(), omega)


def test_coil_from_its_admittance():
    inductance, resistance, capacitance = 3e-9, 6.84, 0.41e-12
    points = [(f, model.coil_admittance(2 * math.pi * f, inductance, resistance, capacitance))
              for f in (1e6, 1.895e9)]
    recovered = model.coil_from_admittance(*points[0], *points[1])
    assert recovered == pytest.approx((inductance, resistance, capacitance), rel=1e-6)


def test_loaded_q_of_plain_tank():
    # by hand: an ideal coil with 2.27 pF and 2.5 mS gives Q = w C / G = 10.81 at 1.894 GHz
    frequency = 1 / (2 * math.pi * math.sqrt(3e-9 * 2.27e-12))
    q, loss = model.loaded_q((3e-9, 0.0, 0.0), 2.27e-12, 2.5e-3, frequency)
    assert loss == pytest.approx(2.5e-3, rel=1e-9)
    assert q == pytest.approx(2 * math.pi * frequency * 2.27e-12 / 2.5e-3, rel=1e-6)


# -----------------------------------------------------------------------------
# Large-signal capacitance
# -----------------------------------------------------------------------------

def test_large_signal_capacitance_of_quadratic_cv():
    # C(v) = C0 + a (v - V0)^2 under V0 + A cos: C_eff = C0 + a A^2 / 4 = 1.025 pF
    volts = np.linspace(0.8, 2.8, 41)
    farads = 1e-12 + 0.4e-12 * (volts - 1.8) ** 2
    phasors = [1.8, 0.5, 0, 0]
    assert model.large_signal_capacitance(volts, farads, phasors).real == pytest.approx(1.025e-12, rel=1e-6)
    # a slope alone averages out
    farads = 1e-12 + 0.3e-12 * (volts - 1.8)
    assert model.large_signal_capacitance(volts, farads, phasors).real == pytest.approx(1e-12, rel=1e-6)


def test_swing_outside_the_grid_fails():
    volts = np.linspace(0.8, 2.8, 41)
    with pytest.raises(model.ModelError):
        model.large_signal_capacitance(volts, np.full(41, 1e-12), [1.8, 1.2])
    with pytest.raises(model.ModelError):
        model.swing_average(volts, np.full(41, 1e-4), [1.8, 1.2])


# -----------------------------------------------------------------------------
# Image rejection
# -----------------------------------------------------------------------------

def test_image_rejection_from_known_errors():
    # by hand: 1 degree alone gives (2 + 2 sin 91) / (2 - 2 sin 91) = 13131, 41.18 dB
    assert model.image_rejection_db(1.0, 0.0) == pytest.approx(41.18, abs=0.01)
    assert model.image_rejection_db(-1.0, 0.0) == pytest.approx(41.18, abs=0.01)
    # 2 % of amplitude alone: 4.0804 / 0.0004 = 40.09 dB, and 3.9204 / 0.0004 = 39.91 dB
    assert model.image_rejection_db(0.0, 0.02) == pytest.approx(40.09, abs=0.01)
    assert model.image_rejection_db(0.0, -0.02) == pytest.approx(39.91, abs=0.01)
    # the swapped sequence is negative
    assert model.image_rejection_db(180.0, 0.0) == -math.inf
    assert model.image_rejection_db(179.0, 0.0) == pytest.approx(-41.18, abs=0.01)


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def test_leeson_hand_computed():
    # by hand at 27 C: 4kT = 1.65761e-20, x 2 x 340 / 1.11^2 = 9.14839e-18,
    # (1.895e9 / (2 x 4.6 x 1e6))^2 = 42427.04, product 3.88139e-13, -124.11 dBc/Hz
    base = model.leeson_dbc(2.0, 340.0, 1.11, 1.895e9, 4.6, 1e6, 27.0)
    assert base == pytest.approx(-124.11, abs=0.01)
    # half the Q is 6 dB, twice the noise factor 3 dB, twice the swing -6 dB
    assert model.leeson_dbc(2.0, 340.0, 1.11, 1.895e9, 2.3, 1e6, 27.0) - base == pytest.approx(6.02, abs=0.01)
    assert model.leeson_dbc(4.0, 340.0, 1.11, 1.895e9, 4.6, 1e6, 27.0) - base == pytest.approx(3.01, abs=0.01)
    assert model.leeson_dbc(2.0, 340.0, 2.22, 1.895e9, 4.6, 1e6, 27.0) - base == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(model.ModelError):
        model.leeson_dbc(2.0, 340.0, 0.0, 1.895e9, 4.6, 1e6, 27.0)


def test_pair_noise_factor_is_gamma_when_current_limited():
    # V0 = (2 / pi) I R across the differential tank, so 2 gamma I R / (pi V0) = gamma
    amplitude = 2 / math.pi * 4e-3 * 340.0
    assert model.pair_noise_factor(1.3, 4e-3, 340.0, amplitude) == pytest.approx(1.3, rel=1e-9)
    # a larger swing for the same current lowers it
    assert model.pair_noise_factor(1.3, 4e-3, 340.0, 2 * amplitude) == pytest.approx(0.65, rel=1e-9)


def test_tail_noise_factor_hand_computed():
    # gamma gm = 10 mS: (4/9) x 10m x 340 / 2 = 0.7556
    density = math.sqrt(model.thermal(27.0) * 10e-3)
    assert model.tail_noise_factor(density, 340.0, 27.0) == pytest.approx(0.75556, rel=1e-4)


def test_gamma_and_balanced_ratio():
    density = math.sqrt(model.thermal(27.0) * 1.4 * 30e-3)
    assert model.noise_gamma(density, 30e-3, 27.0) == pytest.approx(1.4, rel=1e-9)
    # the core at three times the tank's own density gives a ratio of 10
    tank = math.sqrt(model.thermal(27.0) / 340.0)
    assert model.balanced_noise_ratio(3 * tank, 340.0, 27.0) == pytest.approx(10.0, rel=1e-9)


def test_loop_filter_hand_computed():
    # by hand: (150 MHz/V)^2 x 4kT x 1 kOhm = 0.37296 Hz^2/Hz, over 2e12: -127.29 dBc/Hz
    assert model.loop_filter_dbc(150e6, 1e6, 27.0) == pytest.approx(-127.29, abs=0.01)
    assert model.loop_filter_dbc(300e6, 1e6, 27.0) - model.loop_filter_dbc(150e6, 1e6, 27.0) == \
        pytest.approx(6.02, abs=0.01)


def test_pushing_hand_computed():
    # by hand: 23.8e9 Hz/A x 843e-12 A/rtHz = 20.063 Hz/rtHz, squared 402.54, over 2e12 Hz^2
    assert model.pushing_dbc(-23.8e9, 843e-12, 1e6) == pytest.approx(-96.96, abs=0.01)
    assert model.pushing_dbc(23.8e9, 843e-12, 1e6) == pytest.approx(-96.96, abs=0.01)
    # twice the density is four times the power; twice the offset a quarter
    assert model.pushing_dbc(-23.8e9, 2 * 843e-12, 1e6) == pytest.approx(-96.96 + 6.02, abs=0.01)
    assert model.pushing_dbc(-23.8e9, 843e-12, 2e6) == pytest.approx(-96.96 - 6.02, abs=0.01)
    for density, pushing in ((0.0, -23.8e9), (843e-12, 0.0)):
        with pytest.raises(model.ModelError):
            model.pushing_dbc(pushing, density, 1e6)


def test_power_sum():
    # two equal terms add 3.01 dB
    assert model.power_sum_dbc([-125.0, -125.0]) == pytest.approx(-121.99, abs=0.01)
    assert model.power_sum_dbc([-120.0, -140.0]) == pytest.approx(-119.957, abs=0.001)


# -----------------------------------------------------------------------------
# Phase noise over the cycle
# -----------------------------------------------------------------------------

CYCLE = 2 * math.pi * np.arange(32) / 32
WEIGHTS = np.full(32, 1 / 32)


def test_resonant_capacitance_and_charge():
    # the inverse of the lossy resonance of 3 nH, 6.84 Ohm and 2.27 pF at 1.894174 GHz
    assert model.resonant_capacitance(3e-9, 6.84, 1.894174e9) == pytest.approx(2.27e-12, rel=1e-5)
    # q_max = (2.27 pF / 2) x 1.19 V = 1.350650 pC; a single-ended swing would read half
    assert model.charge_max(2.27e-12, 1.19) == pytest.approx(1.350650e-12, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.charge_max(2.27e-12, 0.0)


def test_cycle_weights():
    assert model.cycle_weights(CYCLE) == pytest.approx(WEIGHTS)
    # uneven points: 0, 90 and 180 degrees stand for 135, 90 and 135 degrees of the cycle
    assert model.cycle_weights(np.radians([0.0, 90.0, 180.0])) == pytest.approx([0.375, 0.25, 0.375])
    for phases in (CYCLE[::-1], np.append(CYCLE, 2 * math.pi), np.radians([0.0, 10.0, 20.0, 30.0])):
        with pytest.raises(model.ModelError):
            model.cycle_weights(phases)


def test_stationary_source_with_two_isf_shapes():
    # mean of sin^2 is 1/2, of (cos - sin)^2 is 1: 3.01 dB apart
    density = 1e-22
    sine = model.cycle_power(WEIGHTS, -np.sin(CYCLE), 0.0, density, 0.0, 0.0)
    both = model.cycle_power(WEIGHTS, -np.sin(CYCLE) + np.cos(CYCLE), 0.0, density, 0.0, 0.0)
    assert sine == pytest.approx(0.5e-22, rel=1e-12)
    assert model.cycle_dbc(both, 1.35e-12, 1e6) - model.cycle_dbc(sine, 1.35e-12, 1e6) == \
        pytest.approx(3.0103, abs=1e-4)


def test_coil_alone_reproduces_leeson():
    # Each side's coil loss G = 5.18 mS puts 4kTG into its own node, so the
    # differential half of the two carries S_dm = 2kTG and the common-mode
    # half S_cm = 2kTG, with no cross term. With Gamma_dm = -sin x the cycle
    # mean is kTG. By hand at 27 C with C_diff = 1.135 pF, V = 1.19 V and
    # R = 2 / G = 386.10 Ohm: Q = w0 R C_diff = 5.21779, and Leeson with F = 1
    # gives (4kTR / V^2) (f0 / (2 Q fm))^2 = 4.51952e-18 x 32975.5 = 1.49035e-13.
    kt = model.thermal(27.0) / 4
    conductance = 5.18e-3
    sides = [(1.0, kt * 4 * conductance), (-1.0, kt * 4 * conductance)]
    s_dm = sum(density / 4 for _, density in sides)
    s_cm = sum(density / 4 for _, density in sides)
    s_cross = sum(sign * density / 4 for sign, density in sides)
    power = model.cycle_power(WEIGHTS, -np.sin(CYCLE), 0.0, s_dm, s_cm, s_cross)
    assert power == pytest.approx(kt * conductance, rel=1e-12)
    result = model.cycle_dbc(power, model.charge_max(2.27e-12, 1.19), 1.895e9 / 1.895e3)
    assert result == pytest.approx(10 * math.log10(1.49035e-13), abs=0.01)
    assert model.leeson_dbc(1.0, 2 / conductance, 1.19, 1.895e9, 5.21779, 1e6, 27.0) == \
        pytest.approx(result, abs=0.01)


def test_twice_the_charge_is_six_db_lower():
    assert model.cycle_dbc(1e-22, 2.7e-12, 1e6) - model.cycle_dbc(1e-22, 1.35e-12, 1e6) == \
        pytest.approx(-6.0206, abs=1e-4)
    # by hand: 1e-22 / (2 x 1.35e-12^2 x (2 pi 1e6)^2) = 1e-22 / 1.438988e-10 = 6.94936e-13
    assert model.cycle_dbc(1e-22, 1.35e-12, 1e6) == pytest.approx(-121.5806, abs=0.0002)
    with pytest.raises(model.ModelError):
        model.cycle_dbc(0.0, 1.35e-12, 1e6)


def test_one_node_source_by_node_isf_and_by_halves():
    isf_dm = -np.sin(CYCLE) + 0.3 * np.cos(2 * CYCLE)
    isf_cm = -0.4 * np.sin(CYCLE) + 0.4 * np.cos(CYCLE) - 0.1
    density = 3e-22
    for node, s_p in (("p", density), ("n", 0.0)):
        # i_p = i or i_n = i: each half carries a quarter of the density
        cross = model.node_spectra(density / 4, density / 4, s_p)
        assert cross == pytest.approx(density / 4 if node == "p" else -density / 4)
        by_halves = model.cycle_power(WEIGHTS, isf_dm, isf_cm, density / 4, density / 4, cross)
        by_node = float(np.mean(model.node_isf(isf_dm, isf_cm, node) ** 2 * density))
        assert by_halves == pytest.approx(by_node, rel=1e-12)
        # the two squares alone read differently
        squares = model.cycle_power(WEIGHTS, isf_dm, isf_cm, density / 4, density / 4, 0.0)
        assert abs(squares / by_node - 1.0) > 0.05


def test_flicker_weight_takes_the_dc_of_gamma():
    isf_dm = -np.sin(CYCLE) + 0.1
    isf_cm = 0.2 * np.cos(CYCLE) - 0.05
    current = np.full(32, 2e-12)
    # a differential current, into tank_p and out of tank_n: 0.1 x 2 pA
    assert model.flicker_weight(WEIGHTS, isf_dm, isf_cm, current, current, current) == \
        pytest.approx(0.2e-12, rel=1e-9)
    # a common-mode current into both nodes: -0.05 x 2 pA
    assert model.flicker_weight(WEIGHTS, isf_dm, isf_cm, current, current, 0 * current) == \
        pytest.approx(-0.1e-12, rel=1e-9)


def test_gate_noise_hand_computed():
    # By hand at 27 C: Rb = 8 MOhm with 2.3 pF has 2 pi fm Rb C = 115.611 at 1 MHz,
    # so each gate sees 4kT Rb / (1 + 115.611^2) = 1.32611e-13 / 13366.9 = 9.92090e-18 V^2/Hz.
    # The two sides are independent, so their sum has twice that, 1.98418e-17 V^2/Hz.
    # At 50 MHz/V a side: 2.5e15 x 1.98418e-17 / 2e12 = 2.48023e-14, -136.055 dBc/Hz.
    density = math.sqrt(2 * 9.92090e-18)
    assert model.gate_noise_dbc(50e6, density, 1e6) == pytest.approx(-136.055, abs=0.002)
    assert model.gate_noise_dbc(100e6, density, 1e6) == pytest.approx(-136.055 + 6.021, abs=0.002)
    # a reference common to both gates adds in amplitude: 1 nV on each is 2 nV in the sum
    # (2.5e15 x 4e-18 / 2e12 = 5e-15, -143.010 dBc/Hz), 3 dB over two independent 1 nV sides
    assert model.gate_noise_dbc(50e6, 2e-9, 1e6) == pytest.approx(-143.010, abs=0.002)
    assert model.gate_noise_dbc(50e6, math.sqrt(2) * 1e-9, 1e6) == pytest.approx(-146.021, abs=0.002)
    with pytest.raises(model.ModelError):
        model.gate_noise_dbc(50e6, 0.0, 1e6)
    with pytest.raises(model.ModelError):
        model.gate_noise_dbc(0.0, density, 1e6)


def cycle_inputs(devices):
    """Inputs of cycle_noise: a known ISF and one frozen listing a device, constant over the cycle."""
    isf = {"phase": CYCLE, "dm": -np.sin(CYCLE), "cm": 0.5 * np.cos(2 * CYCLE)}
    totals = {("f0", output): {} for output in ("dm", "cm", "p")}
    flickers = {("fm", output): {} for output in ("dm", "p", "n")}
    for device, (s_dm, s_cm, s_p) in devices.items():
        for output, density in (("dm", s_dm), ("cm", s_cm), ("p", s_p)):
            totals[("f0", output)][device] = np.full(32, math.sqrt(density))
    for output in ("dm", "p", "n"):
        flickers[("fm", output)]["xdut.xcore.xmpair_p"] = np.full(32, 1e-13)
    return {"isf": isf, "frozen": (totals, flickers)}


def test_tail_alone_appears_once():
    # The tail's current splits equally into both nodes: i_cm = i / 2, so
    # S_cm = S / 4 = S_p and S_dm = 0. Mean of (0.5 cos 2x)^2 is 1/8, so the
    # cycle power is S / 32.
    density = 64e-24
    cycle = model_bench.cycle_noise(cycle_inputs({"xdut.xcore.xmtail1": (0.0, density / 4, density / 4)}))
    assert cycle["powers"]["tail"] == pytest.approx(density / 32, rel=1e-9)
    assert sum(cycle["powers"].values()) == pytest.approx(density / 32, rel=1e-9)
    # a pair device and a coil go to their own shares
    cycle = model_bench.cycle_noise(cycle_inputs({
        "xdut.xcore.xmtail1": (0.0, density / 4, density / 4),
        "xdut.xcoil_p.rcoil": (density / 4, density / 4, density),
        "xdut.xcore.xmpair_p": (density, 0.0, density)}))
    assert cycle["powers"]["coil"] == pytest.approx(density / 4 * 0.5 + density / 4 / 8, rel=1e-9)
    assert cycle["powers"]["pair"] == pytest.approx(density * 0.5, rel=1e-9)
    assert cycle["isf_rms"]["dm"] == pytest.approx(math.sqrt(0.5), rel=1e-9)
    assert cycle["isf_dc"]["cm"] == pytest.approx(0.0, abs=1e-12)


# -----------------------------------------------------------------------------
# Bench input
# -----------------------------------------------------------------------------

def test_harmonics_of_known_waveform():
    frequency = 1.9e9
    time = np.arange(0, 30 / frequency, 1e-12)
    signal = (1.78 + 0.6 * np.cos(2 * np.pi * frequency * time + 0.3)
              + 0.04 * np.cos(4 * np.pi * frequency * time + 1.0))
    phasors = model_bench.harmonics(time, signal, frequency)
    assert phasors[0].real == pytest.approx(1.78, abs=1e-4)
    assert abs(phasors[1]) == pytest.approx(0.6, rel=1e-4)
    assert abs(phasors[2]) == pytest.approx(0.04, rel=1e-3)
    assert np.angle(phasors[2]) - 2 * np.angle(phasors[1]) == pytest.approx(1.0 - 0.6, abs=1e-3)
    assert abs(phasors[3]) < 1e-5


def test_top_wiring_and_parameters():
    # the top cell puts 20 fF of estimated wiring on each tank node
    assert model_bench.top_wiring(ROOT / "cells" / "whelm.spice") == pytest.approx(20e-15)
    assert model_bench.deck_parameter(ROOT / "benches" / "model_macro.sp", "settle") == pytest.approx(22.5e-9)
    with pytest.raises(measure.MeasureError):
        model_bench.deck_parameter(ROOT / "benches" / "model_macro.sp", "absent")


def test_tank_cell_output(tmp_path):
    rows = model_bench.tank_cell(CASES / "model_tank.txt")
    volts, farads, siemens = rows[0]
    assert farads[np.argmin(abs(volts - 1.8))] == pytest.approx(1192.52e-15)
    assert volts[0] == pytest.approx(0.8)
    assert siemens[0] == pytest.approx(78.6378e-6)
    volts, farads, _ = rows[3]
    assert farads[np.argmin(abs(volts - 1.8))] == pytest.approx(1381.4e-15)
    # a code left out of the output fails
    partial = tmp_path / "model_tank.txt"
    partial.write_text("".join(line for line in (CASES / "model_tank.txt").open()
                               if not line.startswith("tank 7 ")))
    with pytest.raises(measure.MeasureError):
        model_bench.tank_cell(partial)


def test_staircase_holds_each_step():
    # 12 cycles of 1.895 GHz are 6332.5 ps; the first step edge starts there
    pwl = model_bench.staircase([0.2, 0.3, 0.4])
    assert pwl.startswith("pwl(0.0p 0.2 6332.5p 0.2 6432.5p 0.3 12664.9p 0.3 12764.9p 0.4")


def test_garbled_and_missing_output_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        model_bench.tank_cell(CASES / "model_tank_garbled.txt")
    # a solver note that splits a row
    split = tmp_path / "split.txt"
    split.write_text((CASES / "model_tank.txt").read_text().replace(
        "tank 1 1 0.8 ", "tank 1 Note: Starting dynamic gmin stepping\n1 0.8 ", 1))
    with pytest.raises(measure.MeasureError):
        model_bench.tank_cell(split)
    with pytest.raises(measure.MeasureError):
        model_bench.tank_cell(tmp_path / "model_tank.txt")
    with pytest.raises(measure.MeasureError):
        model_bench.coil(tmp_path / "model_coil.txt")
    with pytest.raises(measure.MeasureError):
        model_bench.spectrum(tmp_path / "model_pair_core.txt")
    with pytest.raises(waveform.WaveformError):
        model_bench.tank_waveform(CASES / "garbled_raw.txt", 250e-9)
    with pytest.raises(waveform.WaveformError):
        model_bench.varactor_admittance(tmp_path / "model_varactor.raw")
    with pytest.raises(waveform.WaveformError):
        model_bench.load_admittance(tmp_path / "model_load.raw")


def test_pulse_train_carries_its_charge():
    starts, stop = model_bench.impulse_starts(2e9)
    # 16 impulses, 4 and 1/16 cycles of 2 GHz apart, the run one spacing past the last
    assert starts[1] - starts[0] == pytest.approx(4.0625 / 2e9)
    assert stop == pytest.approx(5e-9 + 16 * 4.0625 / 2e9)
    pwl = model_bench.pulse_train(starts[:2], 13.5e-15, "dm")
    assert pwl.startswith("pwl(0 0 ")
    points = re.findall(r"(\S+)p (0|\{dm \* (\S+)\})", pwl)
    assert len(points) == 8
    moments = [float(moment) * 1e-12 for moment, _, _ in points]
    heights = [float(height) if height else 0.0 for _, _, height in points]
    # trapezoid area: 13.5 fC each
    for first in (0, 4):
        area = sum((moments[k + 1] - moments[k]) * (heights[k] + heights[k + 1]) / 2
                   for k in range(first, first + 3))
        assert area == pytest.approx(13.5e-15, rel=1e-4)
    assert moments[4] - moments[0] == pytest.approx(4.0625 / 2e9, abs=1e-15)
    lines = model_bench.impulse_lines(2e9, 13.5e-15)
    assert lines["Icm_p "].startswith("Icm_p   0 xdut.tank_p pwl(")
    assert lines["Idm "].startswith("Idm     xdut.tank_n xdut.tank_p pwl(")


def synthetic_isf(monkeypatch, frequency, shapes, offset=0.4, delay=0.0):
    """Fake ISF runs whose phase steps by 0.01 Gamma(x) over half a cycle after each impulse."""
    starts, stop = model_bench.impulse_starts(frequency)
    time = np.arange(0.0, stop + 1e-12, 2e-12)
    centres = starts + model_bench.PULSE_EDGE + model_bench.PULSE_TOP / 2
    phases = 2 * math.pi * frequency * centres + offset

    def run(shape):
        theta = np.zeros_like(time)
        for centre, phase in zip(centres, phases):
            theta += 0.01 * shape(phase) * np.clip((time - centre - delay) * 2 * frequency, 0.0, 1.0)
        return theta

    traces = {"ref": np.zeros_like(time), "dm": run(shapes[0]), "cm": run(shapes[1])}

    def read(path, names):
        theta = traces[Path(path).stem.split("_")[-1]]
        cosine = np.cos(2 * math.pi * frequency * time + offset + theta)
        values = {"v(xdut.tank_p)": 1.8 + 0.6 * cosine, "v(xdut.tank_n)": 1.8 - 0.6 * cosine,
                  "v(xdut.xcore.tail)": 1.1 + 0.05 * cosine ** 2, model_bench.BYPASS: 0 * time}
        return time, {name: values[name] for name in names}

    monkeypatch.setattr(model_bench.waveform, "read", read)
    return np.mod(phases, 2 * math.pi)


def test_isf_of_known_phase_steps(monkeypatch, tmp_path):
    shapes = (lambda x: -np.sin(x) + 0.3 * np.cos(2 * x), lambda x: 0.2 * np.cos(x) - 0.05)
    phases = synthetic_isf(monkeypatch, 1.9e9, shapes)
    isf = model_bench.impulse_sensitivity(tmp_path, 1.9e9)
    assert isf["phase"] == pytest.approx(np.sort(phases), abs=1e-3)
    assert isf["dm"] == pytest.approx(shapes[0](isf["phase"]), abs=2e-3)
    assert isf["cm"] == pytest.approx(shapes[1](isf["phase"]), abs=2e-3)
    assert isf["amplitude"] == pytest.approx(1.2, rel=1e-3)
    assert isf["tank_p"] == pytest.approx(1.8 + 0.6 * np.cos(isf["phase"]), abs=2e-3)
    # a share twice that of the impulses reads half the ISF
    assert model_bench.impulse_sensitivity(tmp_path, 1.9e9, 0.02)["dm"] == pytest.approx(isf["dm"] / 2)


def test_isf_runs_that_differ_or_end_early_fail(monkeypatch, tmp_path):
    shapes = (lambda x: -np.sin(x), lambda x: 0 * x)
    # a perturbed run that has moved before the first impulse
    synthetic_isf(monkeypatch, 1.9e9, shapes, delay=-3e-9)
    with pytest.raises(measure.MeasureError):
        model_bench.impulse_sensitivity(tmp_path, 1.9e9)
    # impulses placed for another frequency than the run's
    synthetic_isf(monkeypatch, 1.9e9, shapes)
    with pytest.raises(measure.MeasureError):
        model_bench.impulse_sensitivity(tmp_path, 1.91e9)


def test_isf_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        model_bench.impulse_sensitivity(tmp_path, 1.9e9)
    for name in ("ref", "dm", "cm"):
        (tmp_path / f"model_isf_{name}.raw").write_bytes((CASES / "garbled_raw.txt").read_bytes())
    with pytest.raises(waveform.WaveformError):
        model_bench.impulse_sensitivity(tmp_path, 1.9e9)


def frozen_listing(points, scale=1.0, drop=None):
    """Frozen-point output with a pair device and a coil at every point and output."""
    lines = ["frozen"]
    for index in range(points):
        for band, output in model_bench.FROZEN_OUTPUTS:
            if (index, band, output) == drop:
                continue
            lines += [f"point {index} {band} {output}",
                      "onoise.m.xdut.xcore.xmpair_p.msky130_fd_pr__nfet_01v8 = 3.0e-12",
                      "onoise.m.xdut.xcore.xmpair_p.msky130_fd_pr__nfet_01v8.1overf = 1.0e-13",
                      "onoise.m.xdut.xcore.xmpair_p.msky130_fd_pr__nfet_01v8.id = 2.9e-12",
                      f"onoise_r.xdut.xcoil_p.rcoil = {4.0e-12 * (index + 1):.6e}",
                      f"onoise_r.xdut.xcoil_p.rcoil_thermal = {4.0e-12 * (index + 1):.6e}",
                      "onoise_rtune = 0.0",
                      f"onoise_spectrum = {scale * math.hypot(3.0e-12, 4.0e-12 * (index + 1)):.6e}"]
    return "\n".join(lines + ["end"]) + "\n"


def test_frozen_listing_known_values(tmp_path):
    path = tmp_path / "model_frozen.txt"
    path.write_text(frozen_listing(2))
    totals, flickers = model_bench.frozen_noise(path, 2)
    assert totals[("f0", "dm")]["xdut.xcoil_p.rcoil"] == pytest.approx([4e-12, 8e-12])
    assert totals[("fm", "n")]["xdut.xcore.xmpair_p"] == pytest.approx([3e-12, 3e-12])
    assert flickers[("fm", "p")]["xdut.xcore.xmpair_p"] == pytest.approx([1e-13, 1e-13])
    assert set(totals[("f0", "cm")]) == {"xdut.xcore.xmpair_p", "xdut.xcoil_p.rcoil", "rtune"}
    assert [model_bench.share(name) for name in ("xdut.xcore.xmpair_n", "xdut.xcore.xmtail3",
                                                 "xdut.xcore.xrsrc1.rbody", "xdut.xcoil_n.rcoil",
                                                 "xdut.xtank.xmvar_p", "xdut.xquad.x12.x0.rb", "rtune")] == \
        ["pair", "tail", "bias", "coil", "tank", "quad", "other"]


def test_frozen_listing_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "model_frozen.txt"
    cases = [
        frozen_listing(2, drop=(1, "fm", "n")),                      # one listing missing
        frozen_listing(2)[:-len("end\n")],                           # run cut short
        frozen_listing(2, scale=1.5),                                # devices do not add up
        frozen_listing(2).replace("onoise_spectrum = 5.0", "onoise_spectrum = nan5.0", 1),
        frozen_listing(2).replace("point 1 f0 cm", "point one f0 cm"),
    ]
    for text in cases:
        path.write_text(text)
        with pytest.raises(measure.MeasureError):
            model_bench.frozen_noise(path, 2)
    # fewer points than asked for
    path.write_text(frozen_listing(2))
    with pytest.raises(measure.MeasureError):
        model_bench.frozen_noise(path, 3)
    with pytest.raises(measure.MeasureError):
        model_bench.frozen_noise(tmp_path / "absent.txt", 2)


def test_gate_noise_reads_the_sweep(tmp_path):
    offsets = [1e4, 1e5, 1e6]
    log = tmp_path / "model_gate_noise.txt"
    log.write_text("frequency density\ngate 1e4 3e-7\ngate 1e5 3e-8\ngate 1e6 3e-9\n")
    assert model_bench.gate_noise(log, offsets) == pytest.approx([3e-7, 3e-8, 3e-9])
    # another grid than the tail sweep's
    with pytest.raises(measure.MeasureError):
        model_bench.gate_noise(log, [1e4, 1e5, 2e6])
    log.write_text("frequency density\ngate 1e4 3e-7\ngate 1e5 -3e-8\ngate 1e6 3e-9\n")
    with pytest.raises(measure.MeasureError):
        model_bench.gate_noise(log, offsets)
    log.write_text("frequency density\ngate 1e4 3e-7\ngate 1e5 nan\ngate 1e6 3e-9\n")
    with pytest.raises(measure.MeasureError):
        model_bench.gate_noise(log, offsets)
    with pytest.raises(measure.MeasureError):
        model_bench.gate_noise(tmp_path / "missing.txt", offsets)


def test_unarmed_run_keeps_the_bypass_off(simulate, tmp_path):
    # the glitch reaches 0.85 V, under half of 1.8 V and over half of 1.62 V
    run = simulate("model_bypass")
    model_bench.check_unarmed(run, 1.8)
    with pytest.raises(measure.MeasureError, match="20.0 ns"):
        model_bench.check_unarmed(run, 1.62)
    with pytest.raises(waveform.WaveformError):
        model_bench.check_unarmed(tmp_path / "model_macro.raw", 1.8)
    with pytest.raises(waveform.WaveformError):
        model_bench.check_unarmed(CASES / "garbled_raw.txt", 1.8)


def test_check_unarmed_known_traces():
    time = np.arange(0, 60e-9, 0.05e-9)
    measure.check_unarmed(time, np.zeros_like(time), 1.8)
    # an armed start: the bypass is high from t = 0 and falls at 12 ns
    armed = 1.8 * np.clip((12e-9 - time) / 0.2e-9, 0.0, 1.0)
    with pytest.raises(measure.MeasureError, match="0.0 ns"):
        measure.check_unarmed(time, armed, 1.8)
    # a one-shot that fires in mid-run, from 30 ns
    late = 1.8 * np.clip((time - 30e-9) / 0.2e-9, 0.0, 1.0)
    with pytest.raises(measure.MeasureError, match="30.1 ns"):
        measure.check_unarmed(time, late, 1.8)


def test_check_unarmed_rejects_garbled_input():
    time = np.arange(0, 60e-9, 0.05e-9)
    low = np.zeros_like(time)
    broken = low.copy()
    broken[100] = np.nan
    for args in ((time, broken, 1.8), (time[:10], low[:10], 1.8), (time, low[:-1], 1.8),
                 (time[::-1], low, 1.8), (time, low, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.check_unarmed(*args)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    assert model_bench.main() != 0
    assert "=" not in capsys.readouterr().out
    assert not (tmp_path / "model.json").exists()


# -----------------------------------------------------------------------------
# Varactor gates in the DC state
# -----------------------------------------------------------------------------

def test_ramped_drive_starts_from_the_dc():
    lines = model_bench.ramped_drive("p", "tank_p", [complex(1.786, 0.0), 0.594 + 0.0j, 0.041j]).splitlines()
    assert lines[0].startswith("Vp1      swing_p  drive_p1 sin(0.0000000 0.5940000 1.895e+09")
    assert lines[1].startswith("Vp2      drive_p1 0        sin(0.0000000 0.0410000 3.79e+09")
    assert lines[2] == "Bp      tank_p   0        V = 1.7860000 + v(swing_p) * min(time / 2e-09, 1)"


def held_macro_run(settle=22.5e-9, hold=14e-9, step=0.05, vtune=0.7, offsets=(0.004, -0.0035, 0.0115)):
    """Tank and gate traces of the macro run's three windows, with a linear DC curve of 150 MHz/V."""
    truth = lambda volts: 1.895e9 + 150e6 * (volts - vtune)
    time = np.arange(0.0, settle + 2 * hold + 1e-9, 2e-12)
    vtunes = np.where(time < settle, vtune, np.where(time < settle + hold, vtune - step, vtune + step))
    offset = np.where(time < settle, offsets[0], np.where(time < settle + hold, offsets[1], offsets[2]))
    freq = truth(vtunes - offset)
    phase = np.concatenate(([0.0], np.cumsum(freq[:-1] * 2e-12)))
    swing = 0.6 * np.sin(2 * np.pi * phase)
    reference = np.full_like(time, 1.29)
    traces = {"v(xdut.tank_p)": 1.8 + swing, "v(xdut.tank_n)": 1.8 - swing,
              "v(xdut.xtank.gate_p)": reference + offset + 0.8 * swing,
              "v(xdut.xtank.gate_n)": reference + offset - 0.8 * swing,
              "v(xdut.vb)": reference, "v(xdut.vmid)": np.full_like(time, 1.07)}
    return time, traces, truth


def test_dc_point_reads_the_frequency_with_the_gates_at_vb(monkeypatch):
    time, traces, truth = held_macro_run()
    monkeypatch.setattr(model_bench.waveform, "read", lambda path, names: (time, {name: traces[name] for name in names}))
    frequency, slope = model_bench.dc_point("run.raw", 0.7, 22.5e-9, 14e-9, 0.05)
    assert frequency == pytest.approx(1.895e9, abs=30e3)
    assert slope == pytest.approx(150e6, rel=2e-3)
    # the held frequency at the tuning point reads 0.6 MHz low
    assert truth(0.7 - 0.004) == pytest.approx(1.895e9 - 0.6e6)
    assert model_bench.bias_levels("run.raw", 22.5e-9) == pytest.approx((1.29, 1.07))
    with pytest.raises(measure.MeasureError):
        model_bench.bias_levels("run.raw", 5e-9)


def test_dc_point_needs_the_gate_traces(tmp_path):
    with pytest.raises(waveform.WaveformError):
        model_bench.dc_point(tmp_path / "model_macro.raw", 0.7, 22.5e-9, 14e-9, 0.05)
    with pytest.raises(waveform.WaveformError):
        model_bench.dc_point(CASES / "garbled_raw.txt", 0.7, 22.5e-9, 14e-9, 0.05)
