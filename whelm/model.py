# =============================================================================
# model.py  WHELM frequency, image rejection and phase noise relations
# =============================================================================
"""Relations of the WHELM model, each with its equation.

Capacitance and conductance are per side of the tank (to the AC ground at the
coil's supply end).  Resistance, amplitude and charge in the phase-noise
relations are differential, across tank_p and tank_n.
"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from whelm import measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(RuntimeError):
    """Inputs that give no physical answer."""


# -----------------------------------------------------------------------------
# Coil
# -----------------------------------------------------------------------------

def coil_admittance(omega, inductance, series_resistance, self_capacitance):
    """Y = 1 / (Rs + jwL) + jw Cself."""
    return 1.0 / (series_resistance + 1j * omega * inductance) + 1j * omega * self_capacitance


def coil_from_admittance(f_low, y_low, f_high, y_high, iterations=8):
    """L, Rs and Cself from the coil's admittance at a low and a high frequency.

    At f_low the series branch dominates and gives Rs; at f_high the rest of
    Y - jw Cself must be that branch, Re(1 / (Y - jw Cself)) = Rs, which sets
    Cself and then L.  Two passes settle the small coupling between them.
    """
    omega_low = 2 * math.pi * f_low
    omega_high = 2 * math.pi * f_high
    capacitance = 0.0
    for _ in range(iterations):
        resistance = (1.0 / (y_low - 1j * omega_low * capacitance)).real
        # Re(1 / (Y - jwC)) = Rs is a quadratic in the susceptance left over
        conductance = y_high.real
        radicand = conductance / resistance - conductance ** 2
        if resistance <= 0.0 or radicand <= 0.0:
            raise ModelError("coil admittance has no series-loss solution")
        remainder = -math.sqrt(radicand)
        capacitance = (y_high.imag - remainder) / omega_high
    series = 1.0 / (y_high - 1j * omega_high * capacitance)
    inductance = series.imag / omega_high
    if inductance <= 0.0 or capacitance < 0.0:
        raise ModelError("coil admittance is not an inductor")
    return inductance, resistance, capacitance


# -----------------------------------------------------------------------------
# Tank frequency
# -----------------------------------------------------------------------------

def lossy_resonance(inductance, series_resistance, capacitance):
    """f where w^2 = 1 / (L C) - (Rs / L)^2, a coil with series loss across C."""
    omega_squared = 1.0 / (inductance * capacitance) - (series_resistance / inductance) ** 2
    if not omega_squared > 0.0:
        raise ModelError("the coil's loss leaves no resonance")
    return math.sqrt(omega_squared) / (2 * math.pi)


def resonant_capacitance(inductance, series_resistance, frequency):
    """Total C of one side that resonates with a lossy coil at f, the inverse of lossy_resonance."""
    omega = 2 * math.pi * frequency
    if inductance <= 0.0 or omega <= 0.0:
        raise ModelError("resonant capacitance needs a positive L and frequency")
    return 1.0 / (inductance * (omega ** 2 + (series_resistance / inductance) ** 2))


def branch_admittance(omega, resistance, capacitance):
    """A switched bank branch, C in series with its switch: Y = jwC / (1 + jwRC)."""
    return 1j * omega * capacitance / (1.0 + 1j * omega * resistance * capacitance)


def series_branch(admittance, omega):
    """R and C of the series branch that has this admittance at w."""
    if admittance == 0:
        return 0.0, 0.0
    impedance = 1.0 / admittance
    if impedance.imag >= 0.0:
        raise ModelError("bank branch is not capacitive")
    return impedance.real, -1.0 / (omega * impedance.imag)


def tank_frequency(coil, capacitance, branch=(0.0, 0.0), iterations=50, tolerance=1e-9):
    """Resonance of the coil with a fixed capacitance and one series R-C branch.

    The branch's capacitance seen at w, Im(Y_branch) / w, joins C, and
    w^2 = 1 / (L C) - (Rs / L)^2 is solved again until w settles.
    """
    inductance, series_resistance, self_capacitance = coil
    resistance, branch_capacitance = branch
    total = self_capacitance + capacitance + branch_capacitance
    frequency = lossy_resonance(inductance, series_resistance, total)
    for _ in range(iterations):
        omega = 2 * math.pi * frequency
        seen = branch_admittance(omega, resistance, branch_capacitance).imag / omega
        updated = lossy_resonance(inductance, series_resistance,
                                  self_capacitance + capacitance + seen)
        if abs(updated - frequency) < tolerance * frequency:
            return updated
        frequency = updated
    raise ModelError("tank frequency did not settle")


def loaded_q(coil, capacitance, conductance, frequency):
    """Q = (w / 2G) dB/dw, with the coil's own susceptance and loss included."""
    inductance, series_resistance, self_capacitance = coil
    omega = 2 * math.pi * frequency
    step = omega * 1e-6

    def susceptance(w):
        return coil_admittance(w, inductance, series_resistance, self_capacitance).imag + w * capacitance

    slope = (susceptance(omega + step) - susceptance(omega - step)) / (2 * step)
    loss = coil_admittance(omega, inductance, series_resistance, self_capacitance).real + conductance
    if loss <= 0.0 or slope <= 0.0:
        raise ModelError("tank has no positive loss or slope")
    return omega * slope / (2 * loss), loss


# -----------------------------------------------------------------------------
# Large-signal capacitance over the swing
# -----------------------------------------------------------------------------

def waveform(phasors, points=1024):
    """One cycle v(theta) = Re(sum_h V_h e^(j h theta)), from the DC term up."""
    theta = 2 * math.pi * np.arange(points) / points
    signal = np.zeros(points)
    for order, value in enumerate(phasors):
        signal += (value * np.exp(1j * order * theta)).real
    return theta, signal


def large_signal_capacitance(voltages, capacitances, phasors):
    """C_eff = Q1 / V1 of a quasi-static C(v) driven by the tank waveform.

    The charge q(v) is the integral of the small-signal C-V, and Q1 the
    fundamental of q(v(theta)) over the simulated cycle.  A pure sine of
    amplitude A gives the familiar (2 / pi) integral of C(V0 + A cos t) sin^2 t.
    """
    voltages = np.asarray(voltages, dtype=float)
    theta, signal = waveform(phasors)
    if signal.min() < voltages[0] or signal.max() > voltages[-1]:
        raise ModelError("the swing leaves the simulated C-V range")
    charge = CubicSpline(voltages, capacitances).antiderivative()(signal)
    fundamental = 2.0 * np.mean(charge * np.exp(-1j * theta))
    return fundamental / phasors[1]


def swing_average(voltages, values, phasors):
    """A small-signal quantity weighted by the fundamental's sin^2 over the cycle."""
    theta, signal = waveform(phasors)
    if signal.min() < voltages[0] or signal.max() > voltages[-1]:
        raise ModelError("the swing leaves the simulated range")
    weight = np.sin(theta + np.angle(phasors[1])) ** 2
    return float(np.sum(np.interp(signal, voltages, values) * weight) / np.sum(weight))


# -----------------------------------------------------------------------------
# Image rejection
# -----------------------------------------------------------------------------

def image_rejection_db(phase_error_deg, amplitude_error):
    """Image rejection of I + jQ, with Q lagging I by 90 + phase_error and |Q| / |I| = 1 + amplitude_error.

    The same relation as the measurements: 10 log[(1 + 2g sin(lag) + g^2) /
    (1 - 2g sin(lag) + g^2)], negative for the swapped sequence.
    """
    return measure.image_rejection_db(90.0 + phase_error_deg, 1.0 + amplitude_error)


# -----------------------------------------------------------------------------
# Phase noise over the cycle
# -----------------------------------------------------------------------------

def thermal(temperature_c):
    return 4.0 * BOLTZMANN * (temperature_c + KELVIN)


def charge_max(side_capacitance, amplitude):
    """q_max = C_diff V_diff, with C_diff half of one side's capacitance and V_diff the differential peak.

    A differential charge q, into tank_p and out of tank_n, moves the
    differential voltage by q / C_diff, so q / q_max is its share of the swing.
    """
    if side_capacitance <= 0.0 or amplitude <= 0.0:
        raise ModelError("q_max needs a positive capacitance and swing")
    return side_capacitance / 2.0 * amplitude


def cycle_weights(phases):
    """Share of the cycle that each point stands for, from the sorted phases (radians)."""
    phases = np.asarray(phases, dtype=float)
    if phases.size < 3 or np.any(np.diff(phases) <= 0.0) or phases[-1] - phases[0] >= 2 * math.pi:
        raise ModelError("cycle points must be distinct, sorted and within one cycle")
    after = np.roll(phases, -1)
    after[-1] += 2 * math.pi
    before = np.roll(phases, 1)
    before[0] -= 2 * math.pi
    if np.max(after - phases) > 2.0 * 2 * math.pi / phases.size:
        raise ModelError("cycle points leave a gap of more than twice their mean spacing")
    return (after - before) / (4 * math.pi)


def node_isf(isf_dm, isf_cm, node):
    """ISF of a charge into one tank node, theta = h_dm (q_p - q_n) / 2 + h_cm (q_p + q_n) / 2."""
    sign = {"p": 1.0, "n": -1.0}[node]
    return (sign * np.asarray(isf_dm) + np.asarray(isf_cm)) / 2.0


def cycle_power(weights, isf_dm, isf_cm, s_dm, s_cm, s_cross):
    """Cycle mean of h_dm^2 S_dm + h_cm^2 S_cm + 2 h_dm h_cm Re S_x, in A^2/Hz.

    S_dm and S_cm are the densities of (i_p - i_n) / 2 and (i_p + i_n) / 2,
    and S_x their cross-spectrum, at each point of the cycle.
    """
    isf_dm, isf_cm = np.asarray(isf_dm), np.asarray(isf_cm)
    return float(np.sum(np.asarray(weights) * (isf_dm ** 2 * np.asarray(s_dm) + isf_cm ** 2 * np.asarray(s_cm)
                                               + 2.0 * isf_dm * isf_cm * np.asarray(s_cross))))


def node_spectra(s_dm, s_cm, s_p):
    """Re S_x of the differential and common-mode halves, from their densities and tank_p's own.

    i_p = i_dm + i_cm, so S_p = S_dm + S_cm + 2 Re S_x.
    """
    return (np.asarray(s_p) - np.asarray(s_dm) - np.asarray(s_cm)) / 2.0


def cycle_dbc(power, q_max, offset):
    """L = 10 log[ power / (2 q_max^2 (2 pi fm)^2) ], Hajimiri and Lee, section IV."""
    if power <= 0.0 or q_max <= 0.0 or offset <= 0.0:
        raise ModelError("cycle noise needs a positive power, q_max and offset")
    return 10.0 * math.log10(power / (2.0 * q_max ** 2 * (2 * math.pi * offset) ** 2))


def flicker_weight(weights, isf_dm, isf_cm, a_p, a_n, a_dm):
    """Cycle mean of Gamma times the signed low-frequency current of one device, in A/rtHz.

    a_p, a_n and a_dm are the magnitudes of the device's current into tank_p,
    into tank_n and of their differential half.  |a_p - a_n| = 2 a_dm fixes
    the sign between the nodes; the differential half is taken with one sign
    over the cycle.
    """
    a_p, a_n, a_dm = (np.asarray(value, dtype=float) for value in (a_p, a_n, a_dm))
    product = (a_p ** 2 + a_n ** 2 - 4.0 * a_dm ** 2) / 2.0
    signed_n = np.where(product >= 0.0, a_n, -a_n)
    differential = (a_p - signed_n) / 2.0
    common = (a_p + signed_n) / 2.0
    flip = np.where(differential < 0.0, -1.0, 1.0)
    return float(np.sum(np.asarray(weights) * flip * (np.asarray(isf_dm) * differential
                                                      + np.asarray(isf_cm) * common)))


def gate_noise_dbc(side_slope, density, offset):
    """Varactor gate noise through each side's df/dVgate, L = (K_side v_sum)^2 / (2 fm^2).

    v_sum is the noise of the sum of both gates' voltages, so each side's Rb
    adds as a power and noise common to both gates (the vb reference) adds in
    amplitude, as it moves both varactors together.
    """
    if density <= 0.0 or side_slope == 0.0 or offset <= 0.0:
        raise ModelError("gate noise term needs a noise, a slope and an offset")
    return 10.0 * math.log10((side_slope * density) ** 2 / (2.0 * offset ** 2))


# -----------------------------------------------------------------------------
# Closed-form comparison and low-frequency terms
# -----------------------------------------------------------------------------

def leeson_dbc(noise_factor, resistance, amplitude, frequency, q, offset, temperature_c):
    """L = 10 log[(4 F k T R / V0^2) (f0 / (2 Q fm))^2], R and V0 differential."""
    if min(noise_factor, resistance, amplitude, frequency, q, offset) <= 0.0:
        raise ModelError("Leeson inputs must be positive")
    power = (thermal(temperature_c) * noise_factor * resistance / amplitude ** 2
             * (frequency / (2.0 * q * offset)) ** 2)
    return 10.0 * math.log10(power)


def pair_noise_factor(gamma, tail_current, resistance, amplitude):
    """Rael and Abidi's pair term 4 gamma I R_side / (pi V0), with R_side = R / 2.

    The pair is noisy only while both devices conduct, near each zero crossing,
    where its differential transconductance averages I / (pi V0) over the cycle.
    """
    return 2.0 * gamma * tail_current * resistance / (math.pi * amplitude)


def tail_noise_factor(density, resistance, temperature_c):
    """Rael and Abidi's tail term (4/9) gamma gm_tail R_side, with R_side = R / 2.

    gamma gm_tail is the tail's current noise at 2 f0 over 4kT, taken where the
    tail capacitor has already shunted part of it.
    """
    return (4.0 / 9.0) * density ** 2 / thermal(temperature_c) * resistance / 2.0


def noise_gamma(density, transconductance, temperature_c):
    """gamma = S_id / (4 k T gm) of one device from its drain-current noise."""
    if density <= 0.0 or transconductance <= 0.0:
        raise ModelError("gamma needs a positive noise and gm")
    return density ** 2 / (thermal(temperature_c) * transconductance)


def balanced_noise_ratio(core_density, resistance, temperature_c):
    """(S_core + 4kT / R) / (4kT / R), the core's noise at its balanced point over the tank's."""
    tank = thermal(temperature_c) / resistance
    return (core_density ** 2 + tank) / tank


def loop_filter_dbc(kvco, offset, temperature_c, resistance=1e3):
    """L = (KVCO^2 4kTR) / (2 fm^2), the resistor's noise as frequency modulation."""
    return 10.0 * math.log10(kvco ** 2 * thermal(temperature_c) * resistance / (2.0 * offset ** 2))


def pushing_dbc(pushing, density, offset):
    """L = (K_push i_n)^2 / (2 fm^2), tail-current noise through frequency pushing."""
    if density <= 0.0 or pushing == 0.0:
        raise ModelError("pushing term needs a noise and a pushing")
    return 10.0 * math.log10((pushing * density) ** 2 / (2.0 * offset ** 2))


def power_sum_dbc(terms):
    return 10.0 * math.log10(sum(10.0 ** (term / 10.0) for term in terms))
