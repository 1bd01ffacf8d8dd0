.. ===========================================================================
.. verification.rst  WHELM benches and what they judge
.. ===========================================================================

==================
WHELM verification
==================

1. Benches
==========

Every bench is a plain ngspice deck in ``benches/`` except ``tune``, a command
bench driven by ``whelm/tune.py``. Each oscillator bench starts from a seeded
``trrandom`` current across the tank, never from an initial condition. Its
4.4 uA rms in 10 ps samples is the tank's own noise current at the core's
operating point (19.7 pA/rtHz at 1.895 GHz from the ``start_noise`` bench at
tt, ``.noise``) over the 50 GHz bandwidth of the samples. The
mixer switch pairs, their 1 mA sinks and the 50 uA reference sink run from
the bench supply ``Vbench``, so supply currents are those of the macro's vdd
pin alone. Vtune always comes through 1 kOhm. The benches are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - macro
     - whole macro, code 3, Vtune 1.0 V, 150 ns from enable
     - f_ghz, iq_phase_deg, lo_amp_v, irr_db, idd_ma, tank_amp_v, peak
       voltages
   * - startup
     - whole macro, Vtune 0.2 and 1.6 V at codes 0 and 7, 100 ns each
     - min_amp_v, peak voltages
   * - tune
     - whole macro, one transient per band code with Vtune stepped from 0.2
       to 1.6 V in 0.1 V steps
     - f_low_ghz, f_high_ghz, kvco_mhz_v, code
   * - quad
     - whelm_quad, whelm_bias and both limiter chains into the mixer pairs,
       driven from a replica tank, 30 samples
     - irr_db, iq_phase_deg, lo_amp_v, h3_filter_in_db
   * - wake
     - whole macro, code 3, Vtune 1.0 V, en rising at 5 ns, 260 ns
     - settle_ns
   * - pd
     - whole macro, en low, code 7, reference sink on
     - idd_ua
   * - start_noise
     - whelm_bias, whelm_core, whelm_tank and the coils at their operating
       point, ``.noise`` at 1.895 GHz
     - noise_pa, start_noise_ua (no row)
   * - tail_noise
     - whelm_bias and whelm_core, tank nodes on one sense resistor,
       ``.noise`` at 1 MHz
     - tail_ma, tail_noise_pa (no row yet)
   * - pushing
     - whole macro at code 3, run twice with 0.2 mA added to the tail
     - pushing_mhz_ma (no row yet)

2. Extracted filter
===================

The specification holds tuning, KVCO and image rejection on the extracted
filter. Once ``whelm_quad`` is drawn, the ``quad``, ``tune`` and ``macro``
benches behind the locked rows must include its netlist extracted in the
same CI run, with parasitics and device mismatch, and must fail when that
netlist is missing. Until then these rows are judged on the schematic
filter, and the pending list says so.
