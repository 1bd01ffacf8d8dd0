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
point (code 3, Vtune 1.0 V), started from its operating point, for 22.5 ns.
It then steps Vtune by 50 mV either side of the tuning point for 14 ns each,
and adds 200 uA to the tail current for 15 ns. The tank waveform before the steps, its DC level and five
harmonics on each side, is the swing that drives the block simulations. No
parameter of the model is fitted, and no result passes between benches, so
every input below is simulated again in the same run and at the same corner.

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
   * - gamma of a pair device, noise of the core at its balanced point
     - ``model_pair_noise.sp``
     - ``.noise`` at 1.895 GHz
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
harmonics also bounce the vtune node through the 1 kOhm, which removes about
12 fF from the varactors at 1.0 V.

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

The estimate is a Leeson sum at 1 MHz offset of four terms. With R and V0
the differential tank resistance and amplitude and Q the loaded Q of the
tank, each thermal term is L = 10 log[(4FkTR/V0^2)(f0/(2Q fm))^2]. The noise
factors follow Rael and Abidi, "Physical processes of phase noise in
differential LC oscillators" (CICC 2000), written with R_side = R/2:

* tank and pair, F = 1 + 4 gamma I R_side / (pi V0). The pair adds noise only
  while both devices conduct, near each zero crossing, where its
  differential transconductance averages I/(pi V0) over the cycle. gamma is
  S_id/(4kT gm) of one pair device with every terminal held, from
  ``.noise`` and the operating point. The raw ratio of the core's noise at
  its balanced point to the tank's own, (S_core + 4kT/R)/(4kT/R), is printed
  beside it and overstates the pair, which is balanced only briefly.
* tail at 2f0, F_tail = (4/9) gamma gm_tail R_side, with gamma gm_tail taken
  as the tail's current noise at 2f0 over 4kT. That noise is read where it
  enters the pair, after the tail capacitor has shunted part of it, from the
  same ``.noise`` deck as the low-frequency term.
* loop filter, L = (KVCO^2 4kT 1 kOhm)/(2 fm^2), with the transistor KVCO at
  the tuning point.
* tail current through pushing, L = (K_push i_n)^2/(2 fm^2), with i_n the
  tail-current noise at fm with whelm_bias and the vbn_core low-pass, and
  K_push the frequency change per ampere of the tail-current step. Its
  three parts (tail device, filter resistor, bias chain) are printed, and the
  project's bias_phase_noise row holds the sum.

The same terms from 10 kHz to 10 MHz give the curve of the datasheet, with the
tail-current noise of the ``.noise`` sweep at each offset. The device flicker
noise of the tank and pair at f0 is inside gamma, but its upconversion near
the carrier is not modelled.

5. Agreement
============

The model's mid-tune frequency is held within 0.5 % of the transistor run at
every corner by the model_agreement row. The tank relations carry pytest
tests with hand-computed answers (``tests/test_model.py``): the lossy
resonance, which fails without the (Rs/L)^2 term, the Leeson term, which
fails for a factor of 2 in power or in Q, the noise factors, the large-signal
capacitance of a quadratic C-V, image rejection from known errors of either
sign, and bench output that is missing or garbled.
