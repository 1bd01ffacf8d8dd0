.. ===========================================================================
.. model.rst  WHELM behavioural model, planned terms
.. ===========================================================================

===========
WHELM model
===========

1. Status
=========

The Python model is not built in this release. Its rows (phase_noise and
model_agreement) stand in the pending list, and no figure in the project
comes from it yet. This page fixes the terms that the model must carry.

2. Frequency
============

The tank is solved with the full coil admittance, so each side resonates
where w^2 = 1/(LC) - (Rs/L)^2. The varactor enters with its large-signal
capacitance averaged over the simulated swing, and the band bank with its
switch resistance at each code. The model is compared with the transistor
``macro`` bench at the same corner on the mid-tune frequency (within 0.5 %).

3. Phase noise
==============

The estimate is a Leeson sum at 1 MHz offset. Its terms are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Term
     - Source of its parameters
   * - tank and pair, noise factor F
     - ``.noise`` at the core's operating point
   * - tail noise commutated at 2f0, 4/9 gamma gm_tail R
     - gm of the tail from the same operating point
   * - loop-filter resistance, 1 kOhm through KVCO
     - KVCO measured by ``tune`` at the tuning point
   * - bias-chain noise at 1 MHz through AM-to-FM conversion
     - tail-current ``.noise`` at 1 MHz with whelm_bias included, times the
       frequency change per ampere of tail current from two transistor runs

The last term must be present before the phase_noise row is judged. Its
inputs come from the ``bias_pn`` bench, which already holds the term on its
own (bias_phase_noise row, at most -126 dBc/Hz). The vbn_core low-pass
(2 MOhm and 21.6 pF, bypassed by a one-shot for about 120 to 175 ns after en
rises) keeps the bias chain's share below -140 dBc/Hz, so the degenerated
tail device is the largest part of this term.
