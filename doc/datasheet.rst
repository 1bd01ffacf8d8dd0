.. ===========================================================================
.. datasheet.rst  WHELM quadrature LO macro datasheet
.. ===========================================================================

===============
WHELM datasheet
===============

1. Design
=========

WHELM is a quadrature LO hard macro on SKY130 with 1.8 V devices, for a
supply of 1.62 to 1.98 V and a temperature range of -40 to 85 C. It is the
high-side LO (1.895 GHz) of the second conversion of a cable tuner, which
mixes the 1.85 GHz first IF down to 45 MHz. A cross-coupled NMOS LC
oscillator drives two source followers, a three-stage RC polyphase filter and
two CML limiter chains, which deliver I and Q to the gates of the mixer
switch pairs.

The filter's poles are staggered at 2.50, 1.89 and 1.34 GHz. The I/Q phase
therefore holds over the RC spread of the resistor and capacitor corners and
temperature, and image rejection needs no trim. The tail's bias line runs
through a 2 MOhm, 21.6 pF low-pass that keeps the bias chain's noise off the
tail. A one-shot bypasses the low-pass for 120 to 175 ns after en rises to
keep the filter from slowing the wake-up. The varactors hang on the tank
through 2.74 pF MIM capacitors, with their gates biased through 4 MOhm from
vb, an always-on reference at 0.72 vdd, and a reset from vb closes while the
one-shot runs, so the gates reach their DC state when it releases. The off
bank nodes sit at vmid (0.6 vdd). Every 1.8 V device therefore stays within
2.05 V between its terminals in the settled oscillation. The followers and
filter (whelm_quad) are drawn common-centroid in Magic from the PDK's
generators.

The signal path and the bias lines are shown below.

::

    iref --> whelm_bias --vbn_core--> whelm_core (pair, degenerated tail, tail cap) <--> tank_p / tank_n <-- whelm_coil x2 (to vdd)
     en  -->    |  (vbn_core low-pass,                 ^
                |   one-shot bypass,                   |
                |   always-on vb, vmid) --vb, vmid-->  +-- whelm_tank (AC-coupled varactors, 3-bit bank) <-- vtune, b0 b1 b2
                +--vbn_sf---> whelm_quad (followers, 3-stage polyphase filter) <-- tank_p / tank_n
                |                  | i_p i_n q_p q_n (AC-coupled, rebiased at vcm)
                +--vbn_cml, vcm--> whelm_cml x3 (I) --> lo_ip lo_in --> mixer switch pair
                                   whelm_cml x3 (Q) --> lo_qp lo_qn --> mixer switch pair

2. Pins
=======

The top cell is ``whelm``. Its pins are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - in
     - 50 uA sunk from the pin
   * - en
     - in
     - enable, active high, CMOS levels, held low until vdd is within 1.62
       to 1.98 V
   * - vtune
     - in
     - 0.2 to 1.6 V, through the loop filter's 1 kOhm
   * - b0, b1, b2
     - in
     - band code, binary (a higher code lowers the frequency)
   * - lo_ip, lo_in
     - out
     - I, differential CML, into one mixer switch pair
   * - lo_qp, lo_qn
     - out
     - Q, differential CML, lagging I by 90 degrees

3. Electrical characteristics
=============================

Every figure below was measured on transistors with whelm_quad extracted
from its layout in the same run, every other block simulated as its
schematic with junction areas and estimated wire loads ("extracted" in the
tables), or comes from the Python model ("model"). The runs that made them
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - CI
     - ``signoff run signoff/whelm.toml``, as ``.ci/run`` runs it
   * - CI, drawn block
     - ``signoff run signoff/whelm_quad.toml``, as ``.ci/run`` runs it
   * - records
     - ``make plots`` and ``make records``, from the output folder of the CI
       run
   * - crossings
     - ``make crossings``, nominal sample at the five crossing corners
   * - crossings mismatch
     - ``make crossings_mismatch``, 30 samples at ff_cold and
       ss_cold_high_vdd

The corners of the CI run are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with the passives following
the process direction. Typical is tt, and minimum and maximum are taken over
the four corners or over the corners named in the limit. The LO frequency
comes from the model bench's transistor run at a 4 ps step, because the
macro bench's 8 ps step reads it about 0.06 % low. The characteristics are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 15 7 9 8

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Run
   * - LO frequency, code 3, Vtune 0.4 V
     - 1.8541
     - 1.8944
     - 1.9194
     -
     - GHz
     - extracted
     - CI
   * - I/Q phase at the mixer-switch gates
     - 89.37
     - 89.37
     - 90.15
     - 87 to 93 at tt
     - deg
     - extracted
     - CI
   * - LO amplitude, smaller of I and Q, peak differential
     - 0.675
     - 0.813
     - 0.883
     - at least 0.4
     - V
     - extracted
     - CI
   * - Tank amplitude, peak differential
     - 1.115
     - 1.185
     - 1.203
     -
     - V
     - extracted
     - CI
   * - Supply current, enabled
     - 21.41
     - 23.06
     - 24.23
     - at most 40 at tt
     - mA
     - extracted
     - CI
   * - Start-up, smallest LO amplitude at codes 0 and 7, Vtune 0.2 and 1.6 V
     - 0.673
     - 0.808
     - 0.876
     - at least 0.4
     - V
     - extracted
     - CI
   * - Frequency at Vtune 0.2 V, chosen band code
     - 1.8317
     - 1.8552
     - 1.8552
     - at most 1.87
     - GHz
     - extracted
     - CI
   * - Frequency at Vtune 1.6 V, chosen band code
     - 1.9420
     - 1.9716
     - 1.9745
     - at least 1.92
     - GHz
     - extracted
     - CI
   * - Largest KVCO, DC, 0.2 to 1.6 V
     - 159.7
     - 163.4
     - 176.3
     - at most 250
     - MHz/V
     - extracted
     - CI
   * - Largest tuning slope above the gates' corner
     - 140.7
     - 146.9
     - 160.7
     -
     - MHz/V
     - extracted
     - CI
   * - Varactor gates' corner, 1/(2 pi Rb (Cc + Cv))
     - 9.1
     - 11.3
     - 13.7
     -
     - kHz
     - extracted
     - CI
   * - Image rejection, mean minus three sigma of 30 samples
     - 37.87
     - 40.63
     - 40.63
     - at least 30 (stretch 36)
     - dB
     - extracted
     - CI
   * - Image rejection at the filter outputs, tt, ss_cold and ff_hot
     - 52.31
     - 64.35
     - 64.35
     - at least 30
     - dB
     - extracted
     - CI, drawn block
   * - Wake-up to 0.1 % of frequency and 90 % of amplitude
     - 101.5
     - 117.7
     - 156.3
     - at most 200
     - ns
     - extracted
     - CI
   * - Wake-up at ff_hot and 1.62 V, code 7 at 0.62 V and code 3 at 0.4 V
     - 117.3
     -
     - 120.7
     - at most 200
     - ns
     - extracted
     - CI
   * - Supply overshoot at wake-up
     - 1.60
     - 5.14
     - 7.49
     - at most 10
     - %
     - extracted
     - CI
   * - Varactor gates' offset from vb at the end of a wake, as frequency
     - 0.26
     - 0.41
     - 0.41
     -
     - MHz
     - extracted
     - CI
   * - Varactor gates' DC state less vb
     - -0.115
     - -0.003
     - -0.003
     -
     - mV
     - extracted
     - CI
   * - Power-down current, ff_hot, codes 0 and 7
     -
     -
     - 1.046
     - at most 5 at ff_hot
     - uA
     - extracted
     - CI
   * - Largest settled terminal voltage of a 1.8 V device
     - 1.741
     - 1.915
     - 2.011
     - at most 2.05
     - V
     - extracted
     - CI
   * - Largest settled junction forward bias
     - 0.021
     - 0.022
     - 0.028
     - at most 0.3
     - V
     - extracted
     - CI
   * - Low-frequency tail noise through pushing, 1 MHz, tt, ss_cold and ss_hot
     - -135.10
     - -130.15
     - -130.15
     - at most -126
     - dBc/Hz
     - model
     - CI
   * - Core loop gain, code 7, Vtune 0.2 V, ss_hot
     - 3.20
     -
     -
     - at least 3 at ss_hot
     -
     - extracted
     - CI
   * - Phase noise at 1 MHz, tt, ss_cold and ss_hot
     - -121.20
     - -119.17
     - -119.17
     - at most -118 (stretch -123)
     - dBc/Hz
     - model
     - CI
   * - Model mid-tune frequency error against its macro run
     - 0.012
     - 0.012
     - 0.101
     - at most 0.5
     - %
     - model
     - CI
   * - KVCO at the tuning point above the gates' corner, code 3, Vtune 0.4 V
     - 52.4
     - 110.8
     - 153.7
     -
     - MHz/V
     - extracted
     - CI
   * - KVCO at the tuning point, DC, code 3, Vtune 0.4 V
     - 65.5
     - 130.5
     - 170.4
     -
     - MHz/V
     - extracted
     - CI
   * - Frequency pushing by the tail current, code 3, Vtune 0.4 V
     - -29.35
     - -24.36
     - -15.49
     -
     - MHz/mA
     - extracted
     - CI

The limits of the supply current, power-down current, I/Q phase, loop gain,
tail noise and low-supply wake-up rows hold at the corners named. Every other
limit holds at every corner.

4. Tuning
=========

The tank tunes over 1.87 to 1.92 GHz with Vtune from 0.2 to 1.6 V at one band
code. The tune bench starts the whole macro from its operating point once
per band code and steps Vtune through the 1 kOhm in 0.1 V steps. The
varactor gates hold their charge over such a step, so each window is taken
at the Vtune that puts the gates' average at vb, and the figures are those
of the DC tuning curve. The search starts at code 3 and moves by as many
codes as an end misses by, at about 20 MHz a code. The code it chose at each
corner is listed in the following table (extracted, CI).

.. list-table::
   :header-rows: 1

   * - Corner
     - Band code
     - f at 0.2 V (GHz)
     - f at 1.6 V (GHz)
     - Largest KVCO, DC (MHz/V)
     - Largest slope above the corner (MHz/V)
   * - tt
     - 4
     - 1.8552
     - 1.9716
     - 163.4
     - 146.9
   * - ss_cold
     - 3
     - 1.8474
     - 1.9550
     - 176.3
     - 160.7
   * - ss_hot
     - 3
     - 1.8317
     - 1.9420
     - 162.7
     - 147.4
   * - ff_hot
     - 6
     - 1.8540
     - 1.9745
     - 159.7
     - 140.7

Every end keeps at least 14.8 MHz of room (tt's low end). The tuning port
has two slopes. Below the varactor gates' corner, 1/(2 pi Rb (Cc + Cv)),
which the tune bench measures at 9.1 to 13.7 kHz over the four corners, the
gates sit at vb and the port has its DC slope. Above it the gates hold their
charge, a step of Vtune moves each gate by Cv/(Cc + Cv) of itself, and the
slope falls to 0.88 to 0.91 of the DC value. At code 3 and Vtune 0.4 V the DC
slope is 130 MHz/V and the slope above the corner 111 MHz/V at tt (model
bench, CI). A loop filter whose bandwidth lies above the corner sees the
second slope, and one that holds Vtune for longer than about 100 us sees
the first.

The model's frequency against Vtune at every band code at tt is shown below,
with the tune bench's two transistor points at the chosen code.

.. image:: plots/tuning_codes_tt.png

The model curve of the chosen code at each corner is shown below, with the
tune bench's points at 0.2 and 1.6 V.

.. image:: plots/tuning_corners.png

The model meets the transistors at the tuning point (0.012 to 0.101 %) but
spans a wider range, because it holds the swing and harmonics of the tuning
point at every Vtune. Its ends lie 0.34 to 0.72 % below the transistor
frequency at 0.2 V and 0.49 to 0.73 % above it at 1.6 V at the chosen codes,
and its KVCO at the tuning point is 85 to 206 MHz/V against a DC slope of 65
to 170 MHz/V on transistors. The model's curves therefore show which codes
cover the range but do not replace the tune bench. The full curves at every
code and corner are in "WHELM model records", section 1, written by ``make
records`` from the same run.

At the five crossing corners the chosen codes run from 3 to 7, and every
corner covers the range with at least 20.9 MHz to spare at its worse end
(WHELM verification, section 4).

The varactor gates sit at vb, 0.72 vdd, so the supply moves the frequency as
Vtune does with the opposite sign, by the share of vdd that vb takes. The
macro bench at tt, code 3 and Vtune 0.4 V gives the frequencies listed in
the following table (extracted, ``signoff sim signoff/whelm.toml macro
--corner tt --at vdd=1.62,1.98`` and the CI run at 1.80 V). Its 8 ps step
reads every frequency about 0.06 % low, which leaves the slope unchanged.

.. list-table::
   :header-rows: 1

   * - vdd (V)
     - Frequency (GHz)
     - Supply current (mA)
   * - 1.62
     - 1.9086
     - 22.07
   * - 1.80
     - 1.8930
     - 23.06
   * - 1.98
     - 1.8825
     - 23.83

The supply pushing is therefore about -73 MHz/V (-87 MHz/V below 1.8 V and
-58 MHz/V above), against -118 MHz/V when the varactor gates sat on the tank
at vdd. Noise on vdd still enters the phase noise as noise on Vtune would,
at about 0.6 of the DC slope at the tuning point.

5. Quadrature
=============

Image rejection is measured on the whole macro in the quad bench. The deck
searches the band code and Vtune for 1.895 GHz while the one-shot holds the
bias, trips the one-shot, searches again after the release to within 1 MHz,
and the post script reads the I and Q phasors at the mixer-switch gates over
ten cycles that start at least 5 ns after the vbn_core bypass releases. Each
of the 30 fixed-seed samples carries the mismatch of the oscillator, bias,
followers, filter and limiters. The statistics at each corner are listed in
the following table (extracted, CI). Every sample landed at code 3, except
at ff_hot, where every sample landed at code 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean phase (deg)
     - Phase sigma (deg)
     - Mean (dB)
     - Sigma (dB)
     - Mean minus three sigma (dB)
     - Worst sample (dB)
   * - tt
     - 89.34
     - 0.072
     - 44.06
     - 1.14
     - 40.63
     - 40.32
   * - ss_cold
     - 89.67
     - 0.104
     - 48.01
     - 2.87
     - 39.40
     - 40.71
   * - ss_hot
     - 90.13
     - 0.072
     - 52.76
     - 4.84
     - 38.23
     - 44.82
   * - ff_hot
     - 89.99
     - 0.047
     - 56.03
     - 6.05
     - 37.87
     - 46.60

The stretch row (36 dB) is met at every corner, with 1.87 dB to spare at
ff_hot. At the crossings with the lowest and highest RC the statistic is
38.76 dB (ff_cold) and 39.69 dB (ss_cold_high_vdd), from the crossings
mismatch run.

The samples at each corner are shown below, with mean minus three sigma and
the 30 dB and 36 dB lines.

.. image:: plots/quad_irr.png

6. Phase noise
==============

Phase noise is the model's estimate over the oscillation cycle, a
``.noise``-based figure. ngspice has no periodic noise analysis, so no figure
in this section is a noise simulation of the oscillating circuit. The
estimate follows Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators", section IV: the impulse sensitivity function of the
core and tank is measured by charge impulses at 16 phases of the settled
cycle, differential and common-mode, every device's noise current into the
tank comes from ``.noise`` at f0 with the core and tank frozen at 16 points
of the cycle, and the sum over sources and over the cycle gives the figure.
The terms that frozen points cannot see are added as powers. The sources
are listed in the following table ("WHELM model", section 4).

.. list-table::
   :header-rows: 1

   * - Term
     - Source of its parameters
   * - core and tank over the cycle (pair, tail, degeneration and bias,
       coil, tank cell, followers)
     - impulse runs of the whole macro for Gamma, frozen-point ``.noise``
       at f0 with the tail node's DC held through 1 H
   * - pair flicker through the ISF's DC value
     - frozen-point ``.noise`` at 1 MHz
   * - loop-filter resistance, 1 kOhm through KVCO
     - KVCO of the macro run at the tuning point, above the gates' corner
   * - varactor gate noise through each side's slope
     - ``.noise`` of the two varactor gates at the tuning point, half the
       DC slope a side
   * - tail-current noise through pushing
     - tail-current ``.noise`` with whelm_bias and the vbn_core low-pass,
       times the pushing of the macro run

The estimate at 1 MHz offset, code 3 and Vtune 0.4 V is listed in the
following table (model, CI).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - core and tank over the cycle (dBc/Hz)
     - -120.13
     - -122.73
     - -120.85
     - -118.33
   * - of which the pair (dBc/Hz)
     - -122.35
     - -125.08
     - -122.81
     - -120.49
   * - of which the tail (dBc/Hz)
     - -128.61
     - -132.33
     - -132.83
     - -126.39
   * - of which the coil (dBc/Hz)
     - -126.32
     - -128.10
     - -126.37
     - -124.97
   * - loop filter (dBc/Hz)
     - -129.92
     - -128.18
     - -127.84
     - -135.66
   * - varactor gate noise (dBc/Hz)
     - -133.80
     - -133.63
     - -133.39
     - -137.80
   * - tail current through pushing (dBc/Hz)
     - -130.15
     - -135.10
     - -135.01
     - -127.35
   * - total (dBc/Hz)
     - -119.17
     - -121.20
     - -119.73
     - -117.70
   * - Gamma_rms, differential
     - 0.830
     - 0.764
     - 0.750
     - 0.875
   * - F over the cycle
     - 4.03
     - 3.33
     - 3.42
     - 4.47
   * - F, closed form (Rael and Abidi)
     - 2.63
     - 2.54
     - 2.42
     - 2.72
   * - raw ratio at the balanced point
     - 9.12
     - 9.73
     - 8.48
     - 8.57
   * - differential tank amplitude (V)
     - 1.188
     - 1.155
     - 1.124
     - 1.204

The limit is -118 dBc/Hz at tt, ss_cold and ss_hot, and it is met with
1.17 dB to spare at the worst of them (tt), 3.20 dB at ss_cold and 1.73 dB
at ss_hot. ff_hot is printed but not held. The stretch goal of -123 dBc/Hz
is missed at every corner. The pair, which works in triode into the tail
capacitor near the peaks of the swing, carries the largest share, and the
measured Gamma peaks about 45 degrees from the zero crossings, so
Gamma_rms^2 is about 0.69 at tt rather than the 0.5 of a sinusoid. The
closed form assumes a quiet switched pair and reads the noise factor low,
and the raw balanced-point ratio reads it high. Both are printed beside the
figure and neither is used.

The figure depends on the tuning point through the varactor's
amplitude-to-phase conversion. On the same circuit at tt and code 3 it was
-117.7 dBc/Hz at Vtune 1.0 V, -118.2 at 0.7 V and -119.4 at 0.5 V (model,
scratch runs with 17.7 um of fixed capacitance a side), which is why code 3
holds 1.895 GHz near Vtune 0.4 V at tt. A loop that settles higher on the
tuning curve of its code sees more, 1.4 dB at Vtune 1.0 V. The estimate was
not run above 1.0 V.

The estimate from 10 kHz to 10 MHz is shown below at tt and ss_hot. Below
about 300 kHz the tail-current term takes over with the flicker noise of the
tail device and of the bias chain, and below about 100 kHz the varactor gate
noise rises as fast, because the gate bias resistors' noise flattens below
the gates' corner near 11 kHz. A loop bandwidth above a few hundred
kilohertz suppresses both. The specification sets no limit below 1 MHz. The curve at tt, ss_cold and ss_hot is tabulated in "WHELM model
records", section 2.

.. image:: plots/phase_noise_tt.png

.. image:: plots/phase_noise_ss_hot.png

7. Wake-up and power-down
=========================

Wake-up is timed from the rising edge of en until the frequency stays within
0.1 % and the I and Q amplitudes above 90 % of their final values. The final
amplitudes come from a separate run started with en high at the operating
point, read just after its own bypass release. The final frequency is that
run's frequency carried to the varactor gates' DC state, which the gates
reach only over some 10 us and which the wake bench finds from a run of the
tank cell driven by the settled waveform (WHELM verification, section 1).
The wake bench runs at code 3 and Vtune 0.4 V, and wakes the macro from a
held power-down and after 20 ns and 100 ns low. The slowest of the three is
reported. At ff_hot with vdd at 1.62 V it also wakes the macro from a held
power-down at code 7 and Vtune 0.62 V (1.895 GHz) and at code 3 and Vtune
0.4 V.

The gates' DC state lies within 0.12 mV of vb at every corner run, so the
gates keep the level that the reset leaves them at. While the one-shot holds
the bias, the closed reset holds the frequency 0.06 to 0.12 % above its
final value, and the wake-up ends 7 to 40 ns before the one-shot releases,
at 156.3 ns at most (ss_cold) and at 120.7 and 117.3 ns at ff_hot and
1.62 V (extracted, CI). At the end of each wake the varactor gates' average
lies within 4.4 mV of vb, 0.57 MHz of frequency. The supply current per LO
cycle rises to its settled value with at most 7.49 % overshoot, most of it
the 10.8 pF tail capacitor charging through the pair.

The wake-up time holds from a rising edge of en once vdd is within 1.62 to
1.98 V, so en is held low until the supply has settled. The one-shot's ramp
starts with en, so an en tied to vdd, or raised with it, lets the one-shot
release while the bias is still settling, and the vbn_core low-pass keeps
the remaining error on the tail. The frequency then settles with that
low-pass's time constant, some 85 us (2 MOhm into the 21.6 pF of MIM and
about 21 pF of tail gates), rather than within 200 ns.

The wake from power-down at tt is shown below.

.. image:: plots/wake_tt.png

With en low the bias gates are pulled to vdd, every tail is clamped and the
reference leg is opened. The always-on string that sets vb and vmid stays on
and draws 0.73 uA at 1.98 V. The power-down current is 1.046 uA at ff_hot,
the larger of codes 0 and 7, with Vtune 0.2 V and the reference sink on
(extracted, CI).

8. Device stress
================

Every 1.8 V device stays within 2.05 V across any two of gate, source and
drain in the settled oscillation, within 2.05 V from gate to body while no
channel is formed, and has no junction forward-biased by more than 0.3 V, at
every corner, codes 0 and 7 and Vtune 0.2 and 1.6 V. The limit is 5 % over
the 1.95 V to which the PDK's models are characterised, because every off
CMOS gate already sees the 1.98 V supply. The varactor gates hang on the
tank through MIM and sit at vb (0.72 vdd) on average, and the off bank nodes
at vmid (0.6 vdd), so neither follows the tank's swing about vdd. The peaks
from the start-up bench are listed in the following table (extracted, CI,
WHELM verification, section 5).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled peak (V)
     - Device
     - Settled forward bias (V)
     - Wake-up peak (V)
   * - tt
     - 1.915
     - varactor, VGB with the channel off
     - 0.022
     - 1.910
   * - ss_cold
     - 1.741
     - varactor, VGB
     - 0.021
     - 1.739
   * - ss_hot
     - 1.746
     - varactor, VGB
     - 0.028
     - 1.742
   * - ff_hot
     - 2.011
     - varactor, VGB
     - 0.026
     - 2.030

The five crossing corners are given in the WHELM verification, section 5.
Before the varactors were AC-coupled, their VGS reached 2.363 V at ff_hot,
the off bank switches 2.465 V and the bank holders' drains 0.485 V over
their n-well.

9. Layout
=========

whelm_quad (the followers and the polyphase filter) is drawn common-centroid
in Magic from the PDK's generators and measures 40,509 um2. It has zero
errors in Magic's full rules and in KLayout's deck, and its extracted netlist
matches the schematic in netgen (CI, drawn block). Every resistor is drawn
in units with their own guard rings, and each phase's met2 track runs the
full row. The extracted output-node capacitances of the four phases at the
last stage lie within 61.82 to 62.05 fF (filter bench). The oscillator core, tank, bias
and limiters are not drawn, and the coil is a lumped model outside the
drawn cell.

.. image:: whelm_quad_layout.png

10. Not verified
================

The following table lists what was not run or not modelled, and what each
gap leaves open.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Status
   * - model and loop_gain at the crossing corners
     - Run once outside CI (WHELM verification, section 4). The model's
       error is at most 0.103 % there. The phase-noise estimate at code 3
       and Vtune 0.4 V reads -117.14 dBc/Hz at ff_hot_low_vdd and
       -117.82 dBc/Hz at ss_hot_rc_low, where that point lies at 1.94 to
       1.95 GHz, and was not run at the code and Vtune that give 1.895 GHz
       there. The loop gain at ff_hot_low_vdd is 3.12, held by no row.
   * - One-shot pulse under mismatch
     - Not run from en. The 121.6 to 174.7 ns pulse after en comes from a
       trial deck of bias, core and reference sink at the nominal sample
       only. Armed at the operating point, the 30 samples of the armed quad
       comparison (``checks/quad_armed.toml``, ``signoff sim``, extracted)
       gave 103.1 to 157.7 ns over the four corners, against 108.2 to
       149.7 ns at the nominal sample.
   * - Start-up noise seed
     - The 4.4 uA rms seed current of every oscillator bench was sized from
       ``start_noise`` at tt in the first release. For the present core the
       bench gives 4.48 uA at tt and 4.11 to 4.83 uA over the four corners
       (``signoff sim`` of ``start_noise``, schematic). The seed was left at
       4.4 uA, and no row judges ``start_noise``.
   * - Varactor gates' DC state
     - Found by the wake bench from a run of the tank cell alone, driven by
       the settled run's tank waveform, at seven trial gate levels, and the
       final frequency is carried there through the gates' measured
       sensitivity. No run of the whole macro lasts the 10 us or more that
       the gates take to reach that state.
   * - Short bypass hold in the quad bench
     - The quad bench presets the one-shot's ramp to 0.73 V and trips it
       with a bench current 4 ns after the search's last move, so the bypass
       holds vbn_core for 11 to 30 ns instead of the 108 to 150 ns that a
       ramp from its foot gives. On the nominal sample the I/Q phase moved
       by at most 0.003 degree against a release left to the ramp at every
       corner. The 30-sample comparison with a run armed from the foot of
       the ramp (``checks/quad_armed.toml``) was made on the previous tank
       and core (within 0.0022 degree a sample) and was not repeated.
   * - Model tuning curves
     - The model holds the swing of the tuning point at every code and
       Vtune, so its curves miss the transistors by up to 0.82 % at the ends
       of the range (section 4). Only the mid-tune frequency is held.
   * - Supply noise
     - The phase-noise estimate takes vdd as noiseless. Supply noise reaches
       the frequency through the supply pushing of section 4.
   * - Flicker noise near the carrier
     - The pair's flicker noise enters through the ISF's DC value from
       ``.noise`` at 1 MHz at the frozen points, and the tail's through
       pushing. Away from 1 MHz the pair's term is scaled as 1/f noise,
       and the tail's comes from a ``.noise`` sweep from 10 kHz to 10 MHz.
   * - Phase noise along the tuning curve
     - The estimate is taken at code 3 and Vtune 0.4 V only. At tt it was
       1.4 dB higher at Vtune 1.0 V (model, scratch run on the same tank
       with 17.7 um of fixed capacitance), and it was not run above 1.0 V
       or at other codes.
   * - Periodic noise
     - ngspice has no periodic noise analysis. Phase noise is a ``.noise``
       based estimate from the model.
   * - Coil
     - The 3 nH coil (Q of 5.22) is a lumped model. No inductance is
       extracted, and the coil is not drawn.
