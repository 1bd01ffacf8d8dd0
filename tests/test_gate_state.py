# =============================================================================
# test_gate_state.py  varactor gates' DC state from the trial levels
# =============================================================================
import math
import subprocess

import numpy as np
import pytest

from conftest import CASES
from whelm import deck, gate_state, measure, waveform

VB = 1.15895
TRIALS = (0.04, 0.01, 0.0, -0.01, -0.04, -0.08, -0.16)
SHIFT = -8.6e-3          # the growing swing moves every trial down by this much


def trial_log(path, current, trials=TRIALS, vb=VB):
    """Trial log as the tank-cell deck echoes it, with current(level) in amperes."""
    lines = ["Circuit: WHELM tank cell with its varactor gates held at trial DC levels", ""]
    for trial in trials:
        level = trial + SHIFT
        lines.append(f"trial offset = {trial:g} gates = {2 * (vb + level):.7f} vb = {vb} "
                     f"current = {current(level):.6E}")
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_bias_resistors_alone_put_the_state_at_their_offset(tmp_path):
    # two 4 MOhm resistors from vb with a DC state 1.2 mV below vb
    log = trial_log(tmp_path / "trials.log", lambda level: (level + 1.2e-3) / 2e6)
    levels, currents = gate_state.read_trials(log)
    assert levels[0] == pytest.approx(0.04 + SHIFT, abs=1e-7)
    assert currents[-1] == pytest.approx((-0.16 + SHIFT + 1.2e-3) / 2e6, rel=1e-6)
    assert gate_state.zero_level(levels, currents) == pytest.approx(-1.2e-3, abs=1e-6)


def test_rectifying_leak_puts_the_state_far_below(tmp_path):
    # a leak out of the gates that falls tenfold every 40 mV, 100 nA at vb,
    # against two 4 MOhm resistors; the state is solved by Newton's method
    def net(level):
        return 100e-9 * 10 ** (level / 0.04) + level / 2e6

    log = trial_log(tmp_path / "trials.log", net)
    levels, currents = gate_state.read_trials(log)
    state = gate_state.zero_level(levels, currents)
    exact = 0.0
    for _ in range(60):
        exact -= net(exact) / (100e-9 * math.log(10) / 0.04 * 10 ** (exact / 0.04) + 1 / 2e6)
    assert net(exact) == pytest.approx(0.0, abs=1e-15)
    assert -0.04 < exact < -0.025
    # linear interpolation between trials 30 mV apart reads the state low on
    # the exponential, by 4.1 mV here
    assert exact - 6e-3 < state < exact - 2e-3


def test_zero_level_in_both_orders():
    levels = np.array([-0.02, -0.01, 0.0, 0.01])
    currents = np.array([-3e-9, -1e-9, 1e-9, 3e-9])
    assert gate_state.zero_level(levels, currents) == pytest.approx(-0.005, abs=1e-9)
    assert gate_state.zero_level(levels[::-1], currents[::-1]) == pytest.approx(-0.005, abs=1e-9)
    # a current of the other sign, as the opposite convention gives
    assert gate_state.zero_level(levels, -currents) == pytest.approx(-0.005, abs=1e-9)


def test_zero_level_takes_an_exact_zero():
    assert gate_state.zero_level([-0.01, 0.0, 0.01], [-1e-9, 0.0, 1e-9]) == 0.0


# -----------------------------------------------------------------------------
# No single state
# -----------------------------------------------------------------------------

def test_no_crossing_fails():
    with pytest.raises(measure.MeasureError, match="0 times"):
        gate_state.zero_level([-0.16, -0.08, 0.0, 0.04], [1e-9, 2e-9, 3e-9, 4e-9])


def test_two_crossings_fail():
    with pytest.raises(measure.MeasureError, match="2 times"):
        gate_state.zero_level([-0.02, -0.01, 0.0, 0.01], [1e-9, -1e-9, -1e-9, 1e-9])


@pytest.mark.parametrize("levels, currents", [
    ([-0.01, 0.01], [1e-9]),
    ([0.0], [1e-9]),
    ([-0.01, math.nan], [1e-9, -1e-9]),
    ([-0.01, -0.01, 0.01], [-1e-9, -2e-9, 1e-9]),
])
def test_zero_level_rejects_garbled_input(levels, currents):
    with pytest.raises(measure.MeasureError):
        gate_state.zero_level(levels, currents)


# -----------------------------------------------------------------------------
# Trial log
# -----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        gate_state.read_trials(tmp_path / "trials.log")


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "trials.log"
    log.write_bytes((CASES / "garbled_raw.txt").read_bytes())
    with pytest.raises(measure.MeasureError, match="0 trials"):
        gate_state.read_trials(log)
    trial_log(log, lambda level: level / 2e6)
    log.write_text(log.read_text().replace("current = ", "current = x", 1))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        gate_state.read_trials(log)


@pytest.mark.parametrize("field", ["gates", "current"])
def test_failed_measure_fails(tmp_path, field):
    # a measure that does not run leaves the 1 V or 1 A that the deck starts from
    values = {"gates": 2.3, "current": 1e-9}
    values[field] = 1
    log = tmp_path / "trials.log"
    log.write_text(f"trial offset = 0.01 gates = 2.32 vb = {VB} current = 2e-9\n"
                   f"trial offset = 0 gates = {values['gates']} vb = {VB} current = {values['current']}\n")
    with pytest.raises(measure.MeasureError, match="did not run"):
        gate_state.read_trials(log)


# -----------------------------------------------------------------------------
# Header of the block deck
# -----------------------------------------------------------------------------

RUN_DECK = """* run at ff, 1.62 V, 85 C, res low, cap low
.param MC_MM_SWITCH=0
.include /kit/models_fet.spice
.option seed=1
.temp 85
.param vdd=1.62
.param code=7.0
.param wakes=1.0
.include cells.spice
.subckt whelm vdd vss
.ends
.param code=7.0
"""

BENCH_DECK = """WHELM wake-up
.param vtune = 0.4
.param code  = 3
.param wakes = 3
"""


def test_run_header_keeps_the_models_and_drops_the_bench_parameters(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    (tmp_path / "wake.sp").write_text(BENCH_DECK)
    header = deck.run_header(tmp_path / "run.sp", tmp_path / "wake.sp", tmp_path / "header.spice")
    lines = header.read_text().splitlines()
    assert lines == ["* run at ff, 1.62 V, 85 C, res low, cap low", ".param MC_MM_SWITCH=0",
                     ".include /kit/models_fet.spice", ".option seed=1", ".temp 85", ".param vdd=1.62"]


@pytest.mark.parametrize("cut", [".include cells.spice\n", ".temp 85\n", ".param vdd=1.62\n",
                                 ".include /kit/models_fet.spice\n"])
def test_run_header_needs_models_temperature_supply_and_cells(tmp_path, cut):
    (tmp_path / "run.sp").write_text(RUN_DECK.replace(cut, "", 1))
    (tmp_path / "wake.sp").write_text(BENCH_DECK)
    with pytest.raises(measure.MeasureError):
        deck.run_header(tmp_path / "run.sp", tmp_path / "wake.sp", tmp_path / "header.spice")


# -----------------------------------------------------------------------------
# Drive of the block deck
# -----------------------------------------------------------------------------

def test_drive_plays_the_settled_run(simulate):
    raw = simulate("wake_settled")
    lines = gate_state.drive(raw, 150e-9)
    assert float(lines[".param f_ac"].split("=")[1]) == pytest.approx(1.895e9, rel=1e-4)
    assert float(lines[".param vb "].split("=")[1]) == pytest.approx(1.3, abs=1e-4)
    assert float(lines[".param vmid"].split("=")[1]) == pytest.approx(1.08, abs=1e-4)
    assert float(lines[".param vtune"].split("=")[1]) == pytest.approx(1.0, abs=1e-4)
    bands = [float(lines[f".param band{k}"].split("=")[1]) for k in range(3)]
    assert bands == pytest.approx([1.8, 1.8, 0.0], abs=1e-4)
    # tank at 1.8 V with 0.55 V a side, grown from its DC, p and n in antiphase
    fundamentals = {}
    for side in ("p", "n"):
        first = lines[f"V{side} "].splitlines()[0]
        values = first[first.index("sin(") + 4:first.index(")")].split()
        fundamentals[side] = (float(values[1]), float(values[5]))
        assert "V = 1.8000" in lines[f"V{side} "]
    assert fundamentals["p"] == pytest.approx((0.55, 90.0), abs=1e-3)
    assert fundamentals["n"] == pytest.approx((0.55, -90.0), abs=1e-3)


def test_drive_needs_cmos_band_pins_and_its_traces(simulate, tmp_path):
    # b1 halfway between the rails
    case = (CASES / "wake_settled.sp").read_text()
    (tmp_path / "half_band.sp").write_text(case.replace("Vb1  b1 0 1.8", "Vb1  b1 0 0.9"))
    subprocess.run(["ngspice", "-b", "half_band.sp"], cwd=tmp_path, capture_output=True, check=True)
    with pytest.raises(measure.MeasureError, match="CMOS"):
        gate_state.drive(tmp_path / "case.raw", 150e-9)
    with pytest.raises(waveform.WaveformError):
        gate_state.drive(simulate("wake_cold"), 120e-9)
