# =============================================================================
# measure.py  LO frequency, phasors, I/Q error and settling
# =============================================================================
"""Measurements on uniformly or non-uniformly sampled transient traces.

Image rejection follows the wanted sequence of the macro, in which Q lags
I by 90 degrees.  For I = cos(wt) and Q = A cos(wt - lag) the wanted and
image powers of I + jQ are 1 + 2 A sin(lag) + A^2 and 1 - 2 A sin(lag) + A^2.
"""

import math

import numpy as np


class MeasureError(RuntimeError):
    """A trace that does not give the asked figure."""


# -----------------------------------------------------------------------------
# Zero crossings and frequency
# -----------------------------------------------------------------------------

def rising_crossings(time, signal, level=0.0):
    """Interpolated times at which signal rises through level."""
    shifted = np.asarray(signal, dtype=float) - level
    below = shifted[:-1] < 0.0
    above = shifted[1:] >= 0.0
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = shifted[index], shifted[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def window(time, signal, start, stop=None):
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return time[keep], np.asarray(signal)[keep]


def frequency(time, signal, start, stop=None, cycles=20):
    """Mean frequency from rising crossings of the mid level over at least cycles periods."""
    time, signal = window(time, signal, start, stop)
    level = 0.5 * (np.max(signal) + np.min(signal))
    crossings = rising_crossings(time, signal, level)
    if crossings.size < cycles + 1:
        raise MeasureError(f"{crossings.size} crossings, fewer than {cycles + 1}")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# -----------------------------------------------------------------------------
# Fundamental phasors
# -----------------------------------------------------------------------------

def phasor(time, signal, freq, stop=None, cycles=20, points=64):
    """Complex fundamental (peak amplitude, cosine phase) over whole cycles ending at stop."""
    stop = time[-1] if stop is None else stop
    start = stop - cycles / freq
    if start < time[0]:
        raise MeasureError(f"trace shorter than {cycles} cycles")
    grid = start + np.arange(cycles * points) / (points * freq)
    samples = np.interp(grid, time, signal)
    basis = np.exp(-2j * np.pi * freq * (grid - grid[0]))
    return 2.0 * np.mean(samples * basis) * np.exp(-2j * np.pi * freq * grid[0])


def harmonic_ratio(time, signal, freq, order, stop=None, cycles=20):
    """Amplitude of harmonic order relative to the fundamental."""
    fundamental = phasor(time, signal, freq, stop, cycles)
    harmonic = phasor(time, signal, order * freq, stop, cycles * order)
    return abs(harmonic) / abs(fundamental)


def iq_error(i_phasor, q_phasor):
    """Return (lag_deg, ratio): the phase by which Q lags I, and |Q| / |I|."""
    if abs(i_phasor) == 0.0 or abs(q_phasor) == 0.0:
        raise MeasureError("zero LO amplitude")
    lag = math.degrees(np.angle(i_phasor / q_phasor))
    return lag, abs(q_phasor) / abs(i_phasor)


def image_rejection_db(lag_deg, ratio):
    """Wanted-to-image power ratio of I + jQ, negative for the swapped sequence."""
    cross = 2.0 * ratio * math.sin(math.radians(lag_deg))
    wanted = 1.0 + cross + ratio * ratio
    image = 1.0 - cross + ratio * ratio
    if image <= 0.0:
        return math.inf
    if wanted <= 0.0:
        return -math.inf
    return 10.0 * math.log10(wanted / image)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def cycle_track(time, signal, start):
    """Per-cycle (end time, frequency, amplitude) from successive rising crossings."""
    time, signal = window(time, signal, start)
    crossings = rising_crossings(time, signal, 0.0)
    if crossings.size < 3:
        raise MeasureError("no oscillation after start")
    ends, freqs, amps = [], [], []
    for first, last in zip(crossings[:-1], crossings[1:]):
        keep = (time >= first) & (time <= last)
        if np.count_nonzero(keep) < 4:
            continue
        piece = signal[keep]
        ends.append(last)
        freqs.append(1.0 / (last - first))
        amps.append(0.5 * (np.max(piece) - np.min(piece)))
    return np.array(ends), np.array(freqs), np.array(amps)


def final_values(time, signal, start, final_cycles=20, average=4, freq_tol=1e-3, final_spread=0.03):
    """Mean per-cycle (frequency, amplitude) over the last final_cycles, which must be steady."""
    ends, freqs, amps = cycle_track(time, signal, start)
    if ends.size < final_cycles + average:
        raise MeasureError(f"{ends.size} cycles, too few to find the final value")
    final_freq = np.mean(freqs[-final_cycles:])
    final_amp = np.mean(amps[-final_cycles:])

    # final window must itself be steady, or a slow ramp reads as settled
    tail_amps = amps[-final_cycles:]
    if (np.max(tail_amps) - np.min(tail_amps)) > final_spread * final_amp:
        raise MeasureError("amplitude still moving in the final window")
    smooth = np.convolve(freqs, np.ones(average) / average, mode="valid")
    if np.any(np.abs(smooth[-final_cycles:] / final_freq - 1.0) > freq_tol):
        raise MeasureError("frequency still moving in the final window")
    return final_freq, final_amp


def settling_time(time, signal, start, freq_tol=1e-3, amp_share=0.9, final_cycles=20, average=4,
                  final_spread=0.03, final=None):
    """Time from start until frequency stays within freq_tol and amplitude above amp_share of final.

    final is (frequency, amplitude) from a separate settled run; without it the
    last final_cycles of this trace are taken as final. Either way the trace must
    end with final_cycles good cycles.

    Frequency is averaged over a few cycles because a single period read from
    interpolated crossings carries the simulator's step noise.
    """
    if final is None:
        final = final_values(time, signal, start, final_cycles, average, freq_tol, final_spread)
    final_freq, final_amp = final
    if not (final_freq > 0.0 and final_amp > 0.0):
        raise MeasureError("final frequency and amplitude must be positive")
    ends, freqs, amps = cycle_track(time, signal, start)
    if ends.size < final_cycles + average:
        raise MeasureError(f"{ends.size} cycles, too few to judge settling")
    smooth = np.convolve(freqs, np.ones(average) / average, mode="valid")
    smooth_ends = ends[average - 1:]

    bad_freq = np.abs(smooth / final_freq - 1.0) > freq_tol
    bad_amp = amps < amp_share * final_amp
    last_bad = start
    if np.any(bad_freq):
        last_bad = max(last_bad, smooth_ends[np.nonzero(bad_freq)[0][-1]])
    if np.any(bad_amp):
        last_bad = max(last_bad, ends[np.nonzero(bad_amp)[0][-1]])
    if last_bad >= ends[-final_cycles]:
        raise MeasureError("not settled before the final window")
    return last_bad - start


# -----------------------------------------------------------------------------
# Trace checks
# -----------------------------------------------------------------------------

def checked_trace(time, signal, what="trace"):
    """Time axis and signal as float arrays, failing on a short, unequal or garbled trace."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 16:
        raise MeasureError(f"{what} too short or unequal to its time axis")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))) or np.any(np.diff(time) < 0):
        raise MeasureError(f"garbled {what}")
    return time, signal


# -----------------------------------------------------------------------------
# Bias one-shot
# -----------------------------------------------------------------------------

def release_time(time, bypass, start, supply):
    """Time at which the vbn_core bypass falls through half supply, after start.

    The bypass must be high at start or rise after it, and must fall before
    the trace ends, or the run holds no release to measure from.
    """
    time, bypass = checked_trace(time, bypass, "bypass trace")
    if not supply > 0.0:
        raise MeasureError("supply must be positive")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no bypass samples after {start:g} s")
    time, bypass = time[keep], bypass[keep]

    level = 0.5 * supply
    high = np.nonzero(bypass >= level)[0]
    if high.size == 0:
        raise MeasureError(f"bypass never high after {start:g} s")
    falls = rising_crossings(time[high[0]:], -bypass[high[0]:], -level)
    if falls.size == 0:
        raise MeasureError("bypass still high at the end of the run")
    return falls[0]


def check_after_release(release, opening, guard=0.0):
    """Fail unless a window opening at opening starts guard or more after release."""
    if not opening >= release + guard:
        raise MeasureError(f"window opens at {opening * 1e9:.1f} ns, before the bypass release "
                           f"at {release * 1e9:.1f} ns plus {guard * 1e9:.1f} ns")
    return opening


# -----------------------------------------------------------------------------
# Supply current
# -----------------------------------------------------------------------------

def cycle_average(time, signal, period, start, stop=None, points=32):
    """Running mean of signal over one period, on a grid from start + period to stop."""
    time, signal = checked_trace(time, signal)
    if not period > 0.0:
        raise MeasureError("period must be positive")
    stop = time[-1] if stop is None else stop
    if start < time[0] or stop - start < 2.0 * period:
        raise MeasureError("window shorter than two periods")
    step = period / points
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    samples = np.interp(grid, time, signal)
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1]) * step)))
    return grid[points:], (integral[points:] - integral[:-points]) / period


def overshoot_pct(peak, settled):
    """Peak above its settled value, in percent of the settled value."""
    if not (math.isfinite(peak) and math.isfinite(settled)) or settled <= 0.0:
        raise MeasureError("settled value must be positive and finite")
    return 100.0 * (peak / settled - 1.0)


def worst(values, pick):
    """Smallest (pick='min') or largest (pick='max') of named values, with its name."""
    if not values:
        raise MeasureError("no values to compare")
    choose = min if pick == "min" else max
    name = choose(values, key=lambda key: values[key])
    return name, values[name]


# -----------------------------------------------------------------------------
# Unarmed start
# -----------------------------------------------------------------------------

def check_unarmed(time, bypass, supply):
    """Fail if the vbn_core bypass reaches half supply anywhere in a run that must start unarmed."""
    time, bypass = checked_trace(time, bypass, "bypass trace")
    if not supply > 0.0:
        raise MeasureError("supply must be positive")
    high = np.nonzero(bypass >= 0.5 * supply)[0]
    if high.size:
        raise MeasureError(f"bypass conducts at {time[high[0]] * 1e9:.1f} ns in an unarmed run")


# -----------------------------------------------------------------------------
# Varactor gate offset
# -----------------------------------------------------------------------------

def cycle_mean(time, signal, freq, start, stop):
    """Mean over the whole cycles at freq that end at stop and start after start."""
    time, signal = checked_trace(time, signal)
    if not freq > 0.0:
        raise MeasureError("frequency must be positive")
    cycles = math.floor((stop - start) * freq + 1e-9)
    if cycles < 1 or stop - cycles / freq < time[0] or stop > time[-1] + 1e-12:
        raise MeasureError(f"no whole cycle between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    grid = stop - cycles / freq + np.arange(64 * cycles) / (64 * freq)
    return float(np.mean(np.interp(grid, time, signal)))


def gate_sensitivity(time, tank, vgs, step_time, settle=1e-9, cycles=10):
    """Frequency change per volt of the varactors' mean VGS, across a Vtune step at step_time.

    The windows before and after the step are equally long; the one after
    opens settle after the step and ends with the trace.
    """
    length = time[-1] - step_time - settle
    if length * 1e9 < 1.0 or step_time - length < time[0]:
        raise MeasureError("no room for the sensitivity windows")
    before = frequency(time, tank, step_time - length, step_time, cycles)
    after = frequency(time, tank, step_time + settle, time[-1], cycles)
    change = (cycle_mean(time, vgs, after, step_time + settle, time[-1])
              - cycle_mean(time, vgs, before, step_time - length, step_time))
    if abs(change) < 1e-3:
        raise MeasureError(f"VGS moved by {change * 1e3:.2f} mV across the step")
    return (after - before) / change

