.. ===========================================================================
.. model.rst  WHELM behavioural model
.. ===========================================================================

===========
WHELM model
===========

1. Structure
============

The model is ``whelm/model.py``, a set of relations in numpy and scipy, and
``whelm/model_bench.py``, the command bench ``model`` that feeds it. At each
corner the bench first runs the whole macro on transistors at the tuning
point (code 3, Vtune 0.4 V), started from its operating point, for 22.5 ns.
It then steps Vtune by 50 mV either side of the tuning point for 14 ns each,
and adds 200 uA to the tail current for 15 ns. The tank waveform before the steps, its DC level and five
harmonics on each side, is the swing that drives the block simulations. No
parameter of the model is fitted, and no result passes between benches, so
every input below is simulated again in the same run and at the same corner.
The varactor gates hold their charge through these steps, so each window is
taken at the Vtune that puts the gates' average at vb, and the transistor
frequency that the model is judged against is that of the DC state.

The inputs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Input
     - Deck
     - Simulation
   * - L, Rs and Cself of the coil
     - ``model_coil.sp``
     - AC admittance at 1 MHz and 1.895 GHz
   * - C-V and loss of the tank cell at every band code
     - ``model_tank.sp``
     - small-signal AC at 1.895 GHz at 41 quasi-static tank voltages
   * - varactor and fixed capacitance against Vtune
     - ``model_varactor.sp``
     - tank cell at code 0 driven by the simulated waveform, Vtune stepped
       through the 1 kOhm from 0.2 to 1.6 V
   * - capacitance and loss of the core, followers and filter
     - ``model_load.sp``
     - core, whelm_quad and two limiter stages per chain driven by the
       simulated waveform
   * - top-cell wiring on the tank
     - ``cells/whelm.spice``
     - capacitors read from the netlist
   * - impulse sensitivity of the tank, differential and common-mode
     - ``model_isf.sp``
     - three transients of the whole macro, one without and two with
       impulses
   * - noise of every device into each tank node over the cycle
     - ``model_frozen_noise.sp``
     - ``.noise`` at 1.895 GHz and 1 MHz with the tank frozen at 16 points
       of the cycle
   * - noise of the two varactor gates
     - ``model_gate_noise.sp``
     - ``.noise`` of the sum of both gates from 10 kHz to 10 MHz, whole
       macro at its operating point at the tuning point
   * - gamma of a pair device, noise of the core at its balanced point
     - ``model_pair_noise.sp``
     - ``.noise`` at 1.895 GHz, for the closed-form comparison only
   * - tail-current noise
     - ``model_tail_noise.sp``
     - ``.noise`` from 10 kHz to 10 MHz and at 2f0, with whelm_bias and its
       vbn_core low-pass
   * - swing, frequency, pushing, KVCO, I/Q error
     - ``model_macro.sp``
     - one transient of the whole macro with the extracted whelm_quad

2. Frequency
============

Each side of the tank is a coil with series loss Rs across a capacitance C
to the AC ground at vdd, so it resonates where w^2 = 1/(LC) - (Rs/L)^2. C is
the sum of the coil's self-capacitance, the tank cell at code 0, the band
bank's branch, the core, the followers and the top-cell wiring. The bank's
branch is taken as a switch resistance in series with a capacitance, from
the difference of the C-V of the code and of code 0 averaged over the swing,
and its capacitance seen at w is solved with the frequency.

Every nonlinear capacitance is the ratio of the fundamental of its charge (or
current) to the fundamental of the tank voltage over the simulated cycle. For
a quasi-static C-V this is the fundamental of q(v(t)), which for a pure sine
of amplitude A reduces to (2/pi) times the integral of C(V0 + A cos t) sin^2 t.
Three effects of the real swing move the frequency by more than the 0.5 %
that the model must meet, so the varactor, core and followers are driven
with the simulated waveform itself. The second harmonic of the tank common
mode (about 40 mV) lowers the core's capacitance by some 45 fF. The even
harmonics also bounce the vtune node through the 1 kOhm, which removed about
12 fF from the varactors at 1.0 V on the first release's tank, whose gates
sat on the tank nodes.

The model keeps the swing of the tuning point at every code and Vtune. The
real amplitude rises from 0.569 V to 0.624 V (single-ended, tt, code 3) from
Vtune 0.2 V to 1.6 V, and the core's capacitance and the harmonics follow it,
so the model's tuning range is wider than that of the transistors (see the
datasheet, section 4). The KVCO of the phase-noise estimate is therefore the
transistor slope at the tuning point, and the model's own slope is printed
beside it.

3. Image rejection
==================

Image rejection is the wanted-to-image power ratio of I + jQ, with Q lagging
I by 90 degrees plus the phase error and |Q|/|I| = 1 plus the amplitude
error, 10 log[(1 + 2g sin(lag) + g^2)/(1 - 2g sin(lag) + g^2)]. The relation is
the one the measurements use, and it is negative for the swapped sequence.
The bench applies it to the I/Q error of its own transistor run at the
mixer-switch gates.

4. Phase noise
==============

The estimate follows Hajimiri and Lee, "A general theory of phase noise in
electrical oscillators" (IEEE Journal of Solid-State Circuits, 1998), section
IV. Every noise source k of the core and tank is weighted at each point x of
the cycle by the impulse sensitivity function (ISF) Gamma of the node that it
drives, and the sum is

    L(fm) = 10 log[ sum_k mean_x( Gamma(x)^2 S_k(x) ) / (2 q_max^2 (2 pi fm)^2) ]

with q_max = C_diff V_diff. V_diff is the peak differential fundamental of
the macro run, and C_diff is half of the per-side capacitance that resonates
with the coil at the run's frequency. A charge q into tank_p and out of tank_n
moves the differential voltage by q/C_diff, and the ISF is defined with that
charge. The figure is a ``.noise``-based estimate, because ngspice has no
periodic noise analysis.

4.1 Impulse sensitivity
-----------------------

``model_isf.sp`` runs the whole macro at the tuning point three times from
the same start, a fixed 50 fC kick across the tank: once without impulses,
once with differential impulses (charge into tank_p and out of tank_n) and
once with common-mode impulses (the same charge into both nodes). Each run
carries 16 impulses of 1 % of q_max, 10 ps trapezoids placed 4 1/16 cycles
apart from 5 ns on, so they fall at 16 phases of the settled cycle. The
phase of a perturbed run against the reference is read over the last cycle
before the next impulse, and the rise since the previous reading, divided by
0.01, is Gamma at the impulse's phase. The phase x is that of tank_p's
fundamental (v_p = V cos x), so a linear tank gives Gamma_dm = -sin x. With
the differential and common-mode ISFs h_dm and h_cm, a charge q_p into tank_p
and q_n into tank_n shifts the phase by (h_dm (q_p - q_n)/2 + h_cm (q_p +
q_n)/2)/q_max.

The runs use an 8 ps step. Every run has the same steps as the reference up
to its first impulse, and the bench fails if their phases differ there by
more than 1 urad. The step slows the oscillation by about 0.06 %, so the 16
phases fall slightly closer than a sixteenth of a cycle, and every cycle mean
weights each point by its share of the cycle. At tt, a 4 ps step moved Gamma
by at most 1.0 % of its peak, impulses of 0.5 % of q_max by at most 1.9 %,
and a spacing of 5 1/16 cycles moved Gamma_rms by 0.3 % (model_isf.sp at
each setting, schematic with the extracted whelm_quad).

4.2 Frozen-point noise
----------------------

``model_frozen_noise.sp`` holds tank_p and tank_n by voltage sources at their
values in the reference run at each impulse's phase, and holds the tail
node's DC through 1 H, which is open at f0 and at fm, so that the tail keeps
its own noise and the impedance that the pair sees. Every other device of the
macro, the coils included, stays in circuit, so the coils' own 4kT Re(Y)
enters with the same Gamma. ``.noise`` at 1.895 GHz gives each device's
density in three outputs: the differential half (i_p - i_n)/2 and the
common-mode half (i_p + i_n)/2 of the currents into the holding sources, and
i_p alone. Because i_p is the sum of the two halves, Re S_x = (S_p - S_dm -
S_cm)/2, and each device contributes the cycle mean of

    h_dm^2 S_dm + h_cm^2 S_cm + 2 h_dm h_cm Re S_x

which equals the node form ((h_dm + h_cm)/2)^2 S for a source into tank_p
alone. Every band of the device noise (near DC, f0, 2f0 and 3f0) is taken at
its f0 level, which is the conservative reading. The tail is inside this sum,
so no separate tail term at 2f0 is added. The bench also prints the sum
without the cross term (pn_squares_dbc), which reads about 2 dB pessimistic
because the conducting device's drain current lands on one node.

The devices are grouped into the shares listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Figure
     - Share
     - Devices
   * - pn_pair_dbc
     - cross-coupled pair
     - xcore.xmpair_p, xcore.xmpair_n
   * - pn_tail_dbc
     - tail devices
     - xcore.xmtail1 to 4
   * - pn_bias_dbc
     - degeneration and bias
     - xcore.xrsrc1 to 8, whelm_bias, reference sink
   * - pn_coil_dbc
     - coil loss
     - both whelm_coil
   * - pn_tank_dbc
     - tank cell loss
     - varactors and band bank
   * - pn_quad_dbc
     - follower load
     - whelm_quad
   * - pn_other_dbc
     - the rest
     - limiter chains, mixer loads, bench resistors

The noise factor F is printed as a ratio, the whole frozen-point sum over the
coil and tank-cell shares. The closed form of Rael and Abidi, 1 + 4 gamma I
R_side/(pi V0) + (4/9) gamma gm_tail R_side (noise_factor_closed), and the
raw ratio of the core's noise at its balanced point to the tank's own
(raw_noise_ratio) are printed beside it for comparison and enter no sum.

4.3 Terms added as powers
-------------------------

The terms that the frozen points cannot see are added as powers:

* pair flicker through the ISF's DC value. ``.noise`` at fm gives the 1/f
  part of each pair device's current into tank_p, into tank_n and their
  differential half at every frozen point. The nodes' relative sign follows
  from |a_p - a_n| = 2 a_dm, the differential half is taken with one sign
  over the cycle, and the device's weight is the cycle mean of h_dm a_dm +
  h_cm a_cm. The tail devices are left out, because the pushing term counts
  them. The term falls as 1/fm^3 along the curve.
* loop filter, L = (KVCO^2 4kT 1 kOhm)/(2 fm^2), with the transistor KVCO at
  the tuning point.
* tail current through pushing, L = (K_push i_n)^2/(2 fm^2), with i_n the
  tail-current noise at fm with whelm_bias and the vbn_core low-pass, and
  K_push the frequency change per ampere of the tail-current step. Its three
  parts (tail device, filter resistor, bias chain) are printed, and the
  project's bias_phase_noise row holds the sum (lf_pn_dbc).
* varactor gate noise. ``.noise`` of the sum of both varactor gates'
  voltages, with the macro at its operating point at the tuning point
  (``benches/model_gate_noise.sp``), over the offsets of the curve. Each
  side's Rb adds to that sum as a power, and noise common to both gates (the
  vb reference) adds in amplitude. It acts through each side's df/dVgate,
  half the DC slope of the macro run, because a step of Vtune moves both
  gates' VGS: L = (K_side v_sum)^2/(2 fm^2). Above the gates' corner near
  11 kHz, v_sum falls as 1/fm.

The same terms from 10 kHz to 10 MHz give the curve of the datasheet. Its
terms are the frozen-point sum (cycle), the pair flicker, the loop filter,
the pushing and the varactor gate noise.

4.4 Results
-----------

The breakdown at 1 MHz at each corner is given in the following table, in
dBc/Hz (model, CI run of ``signoff run signoff/whelm.toml`` with the
schematic core and tank and the extracted whelm_quad). The
specification's phase-noise row holds tt, ss_cold and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pn_1mhz_dbc (total)
     - -119.17
     - -121.20
     - -119.73
     - -117.70
   * - frozen-point sum
     - -120.13
     - -122.73
     - -120.85
     - -118.33
   * - pair
     - -122.35
     - -125.08
     - -122.81
     - -120.49
   * - tail
     - -128.61
     - -132.33
     - -132.83
     - -126.39
   * - degeneration and bias
     - -141.89
     - -146.47
     - -146.20
     - -138.90
   * - coil
     - -126.32
     - -128.10
     - -126.37
     - -124.97
   * - tank cell
     - -141.40
     - -142.71
     - -140.01
     - -139.98
   * - follower load
     - -147.75
     - -149.33
     - -147.48
     - -146.57
   * - the rest
     - -149.42
     - -152.31
     - -150.51
     - -147.62
   * - pair flicker
     - -164.28
     - -164.86
     - -161.97
     - -148.49
   * - loop filter
     - -129.92
     - -128.18
     - -127.84
     - -135.66
   * - varactor gate noise
     - -133.80
     - -133.63
     - -133.39
     - -137.80
   * - pushing (lf_pn_dbc)
     - -130.15
     - -135.10
     - -135.01
     - -127.35
   * - Gamma_rms, differential
     - 0.830
     - 0.764
     - 0.750
     - 0.875
   * - Gamma_rms, common-mode
     - 0.305
     - 0.263
     - 0.257
     - 0.326
   * - F over the cycle
     - 4.03
     - 3.33
     - 3.42
     - 4.47
   * - F, closed form
     - 2.63
     - 2.54
     - 2.42
     - 2.72
   * - raw balanced-point ratio
     - 9.12
     - 9.73
     - 8.48
     - 8.57
   * - KVCO above the gates' corner, DC (MHz/V)
     - 111, 130
     - 154, 170
     - 129, 146
     - 52, 65
   * - differential tank amplitude (V)
     - 1.188
     - 1.155
     - 1.124
     - 1.204

Gamma peaks about 45 degrees from the zero crossings of the tank voltage,
towards the peaks, so Gamma_rms^2 is about 0.69 at tt against the 0.5 of a
sinusoid. The pair carries more noise than the coil at every corner, mostly
near the peaks, where the device that is on works in triode into the tail
capacitor. The estimate depends on the tuning point through the varactor's
amplitude-to-phase conversion (WHELM failures, section 9.7), and the bench
takes it at code 3 and Vtune 0.4 V, where code 3 gives 1.895 GHz at tt. The
pair flicker cancels between the two zero crossings, where the differential
ISF has opposite signs, and stays more than 30 dB below the total.

5. Agreement
============

The model's mid-tune frequency is held within 0.5 % of the transistor run at
every corner by the model_agreement row. The relations carry pytest tests
with hand-computed answers (``tests/test_model.py``): the lossy resonance,
which fails without the (Rs/L)^2 term, the Leeson term, which fails for a
factor of 2 in power or in Q, the noise factors, the large-signal capacitance
of a quadratic C-V and image rejection from known errors of either sign. The
phase-noise sum is tested on cases worked by hand: a stationary white source
with Gamma = -sin x + cos x reads 3.01 dB above Gamma = -sin x, the coil
alone with Gamma = -sin x gives Leeson's figure with F = 1, a tail alone
appears once in the total, twice q_max reads 6.02 dB lower, a source into one
node gives the same total through the node ISF as through the differential,
common-mode and cross terms, the flicker weight takes the ISF's DC value, and
the gate-noise term adds two independent sides as powers and a source common
to both gates in amplitude. The ISF readout recovers a known
Gamma from synthetic runs, the impulses carry their charge, and bench output
that is missing or garbled fails.
