.. ===========================================================================
.. design_review.rst  WHELM plan review findings and their cover
.. ===========================================================================

=========================
WHELM design review table
=========================

1. Findings
===========

The plan was read against the specification before design work, and each
finding below was worked through a concrete case. The table gives the failing
case, its severity, the fix taken in the design (or the reason for none) and
the test or run that covers it. A finding whose cover belongs to a later
release names that release.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The swing was first taken as (4/pi) I R. A current-limited NMOS pair
       gives (2/pi) I Rdiff, about 0.84 V differential peak at 4 mA into
       330 Ohm, so every level downstream and the phase-noise estimate were
       optimistic.
     - serious
     - Levels rebased on 0.84 V. The tail may run to 4.5 mA, the follower
       divider is 0.8 and the limiter chain is sized for a gain of at least
       10 at ss_hot.
     - ``macro`` prints ``tank_amp_v`` at every corner. function_corners and
       startup rows.
   * - R2
     - ``.noise`` at the balanced point sees tail noise only as common mode,
       so the noise factor leaves out the tail noise commutated at 2f0. The
       loop-filter term was priced at a KVCO below that of the nominal point.
     - serious
     - The model adds the 4/9 gamma gm_tail R term and takes the loop-filter
       term at the KVCO measured at the tuning point.
     - Third release (model tests with a hand-computed case, phase_noise
       row). Pending until then.
   * - R3
     - A 1:80 mirror from the reference multiplies its device noise by 80,
       and a bias pole fast enough for wake-up leaves it unfiltered at 1 MHz.
     - serious
     - Every mirror stage of whelm_bias is at most 1:8, with long-L devices.
       A bypassed vbn_core filter is allowed if the total needs it.
     - Third release (``.noise`` of bias and core in the model bench).
       Mirror ratios are visible in the cell.
   * - R4
     - The frequency plan used 1/sqrt(LC). The coil's 6.84 Ohm pulls the
       resonance 1.8 % lower, more than one code step, and small-signal
       varactor capacitance costs another 0.4 %.
     - serious
     - Full coil admittance and swing-averaged varactor capacitance in the
       model. The tank is sized on transistors, 2.27 pF per side, nominal
       code 3.
     - ``macro`` prints ``f_ghz``. Third release (model_agreement row and a
       lossy-LC model test).
   * - R5
     - Image rejection is taken as mean minus three sigma in dB over 30
       samples. Its long upper tail makes the statistic fall near 24 dB with
       1 degree systematic error and 0.73 degree sigma.
     - serious
     - Budget set in the row's own statistic (1.0 degree systematic and
       0.25 degree random sigma at most). Filter resistors are at least 10 um
       wide.
     - ``quad`` bench, 30 fixed-seed samples at every corner
       (image_rejection row).
   * - R6
     - The tank's third harmonic (about 3 %) passes the filter in one
       sequence and moves the I and Q crossings after limiting. A pure-sine
       drive cannot show it.
     - serious
     - The ``quad`` bench is driven from a replica tank of two coils and a
       fixed capacitance, fed by a trapezoidal current of the tail's value.
     - ``quad`` prints ``h3_filter_in_db`` at the follower outputs (-38.2 dB
       at tt). Its phase at tt (90.26 degrees, nominal sample) lies within
       1 degree of the ``macro`` phase (89.30 degrees), schematic.
   * - R7
     - Pulling the PMOS gates to vdd and the iref pin to vss acts on one node
       and shorts vdd to vss in power-down. Pulling only the gates up leaves
       the reference sink drawing 50 uA from vdd.
     - serious
     - A series switch opens the reference leg. The gate line goes to vdd on
       the mirror side and the pin to vss on the pin side.
     - ``pd`` bench at ff_hot with the reference sink on
       (powerdown_current row).
   * - R8
     - With en low the limiter loads lift every LO output to vdd, the mixer
       switches conduct and their sinks draw about 2 mA through the 500 Ohm
       loads, counted as macro current.
     - serious
     - Mixer loads, their sinks and the reference sink run from a bench
       supply of their own. Supply and power-down currents are the macro's
       vdd pin alone.
     - ``pd`` and ``macro`` benches (``Vbench`` beside ``Vdd``).
   * - R9
     - Bank off nodes biased by resistors to vdd conduct whenever a bit is
       on, in power-down too.
     - minor
     - Each off node is biased only while its bit is low, through a device
       gated by that bit.
     - ``pd`` bench runs at code 7.
   * - R10
     - Varactor gates rise to vdd plus the tank swing while the channel sits
       at Vtune, so VGS reaches about 2.2 V at ff_hot and Vtune = 0.2 V.
     - serious
     - Not changed. AC-coupling the varactors through a bias resistor that
       settles within the wake-up budget adds noise worth the phase-noise
       margin. The peak voltages are reported.
     - ``macro`` and ``startup`` print the peak VGS and VDS of the pair and
       the peak varactor VGS at every corner. At ff_hot ``startup`` reads
       2.90 V varactor VGS and 2.48 V pair VDS (schematic).
   * - R11
     - The first corners left out the least-gain case (ss, 1.62 V, 85 C) and
       the RC extremes with temperature (0.74 to 1.31 of typical).
     - serious
     - ss_hot is a locked corner. Loop gain and chain gain are sized there,
       and the filter stagger is fitted to RC 0.74 to 1.31.
     - Every row runs at ss_hot in CI. The remaining crossings (ff at -40 C,
       ff at 1.62 V, passives against transistors) run in the second release.
   * - R12
     - The CPU budget was added wrongly, and a tune bench that restarts from
       enable for every point needs about 4.4 us of simulated time per
       corner.
     - serious
     - ``tune`` starts once per band code and steps Vtune through the 1 kOhm
       within that transient. The code search starts at the nominal code.
     - Core-seconds table in the README, from ``signoff sim`` at tt.
   * - R13
     - A macro bench at code 4 and Vtune = 0.9 V runs near 1.86 GHz, outside
       the band, so its phase and level are read off frequency.
     - serious
     - ``macro`` runs at code 3 and the Vtune that gives 1.895 GHz at tt.
     - ``macro`` prints ``f_ghz``. function_typical row.
   * - R14
     - The tuning and image-rejection rows are judged in a configuration of
       kind models, on the schematic filter. Drawn routing that puts 10 fF
       more on Q than on I at a 500 Ohm node gives 3.4 degrees of phase
       error, about 30.5 dB before mismatch, and the schematic still passes.
     - serious
     - Once ``whelm_quad`` is drawn, the ``quad``, ``tune`` and ``macro``
       benches must use its netlist extracted in the same CI run, with
       parasitics and device mismatch, and must fail if it is missing.
     - The case holds on the schematic. 10 fF added to the Q filter outputs
       moved the ``quad`` bench at tt from 90.26 to 91.95 degrees and from
       52.5 to 35.3 dB (nominal sample). Second release (layout), listed in
       the pending file until then.
   * - R15
     - The phase-noise plan counts tail noise at 2f0 only. Reference-mirror
       noise at 1 MHz modulates the tail current and the amplitude, which
       the varactors turn into FM. The case gives about -120 dBc/Hz from
       this path alone and -117.1 dBc/Hz in total against -118.
     - serious
     - The model must add a term from the tail-current ``.noise`` at 1 MHz
       with whelm_bias included, times the simulated frequency change per
       ampere of tail current. A bypassed vbn_core filter joins the design
       if the total needs it.
     - The case holds, and is worse than estimated. At tt the
       ``tail_noise`` bench gives 843 pA/rtHz at 1 MHz with whelm_bias
       (``.noise``), and the ``pushing`` bench gives -23.8 MHz/mA, which
       together come to about -97 dBc/Hz. A trial run with the tail gate
       held by a noiseless source gave 45.6 pA/rtHz, so nearly all of it
       is the bias chain. Third release (model and vbn_core filter), listed
       in the pending file until then.
