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
     - ``model`` prints the tail term at 2f0 and the loop-filter term at
       the transistor KVCO of the tuning point (phase_noise row), and
       ``tests/test_model.py`` checks both relations on hand-computed cases.
   * - R3
     - A 1:80 mirror from the reference multiplies its device noise by 80,
       and a bias pole fast enough for wake-up leaves it unfiltered at 1 MHz.
     - serious
     - Every mirror stage of whelm_bias is at most 1:8, with long-L devices.
       A bypassed vbn_core filter is allowed if the total needs it.
     - ``model`` runs the tail-current ``.noise`` of whelm_bias and
       whelm_core at 1 MHz and prints the bias chain's share
       (bias_phase_noise row). Mirror ratios are visible in the cell.
   * - R4
     - The frequency plan used 1/sqrt(LC). The coil's 6.84 Ohm pulls the
       resonance 1.8 % lower, more than one code step, and small-signal
       varactor capacitance costs another 0.4 %.
     - serious
     - Full coil admittance and swing-averaged varactor capacitance in the
       model. The tank is sized on transistors, 2.27 pF per side, nominal
       code 3.
     - ``macro`` prints ``f_ghz``. ``model`` holds the model within 0.5 %
       of its own macro run at every corner (model_agreement row), and
       ``tests/test_model.py`` fails a resonance without the (Rs/L)^2
       term.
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
     - Superseded by W2. ``quad`` now runs the whole macro and prints
       ``h3_filter_in_db`` at the follower outputs. The replica drive stays
       in the ``filter`` bench of the drawn block.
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
     - ``macro``, ``startup`` and ``wake`` print the settled and wake-up
       peaks of the pair and varactors at every corner (W3, W6).
   * - R11
     - The first corners left out the least-gain case (ss, 1.62 V, 85 C) and
       the RC extremes with temperature (0.74 to 1.31 of typical).
     - serious
     - ss_hot is a locked corner. Loop gain and chain gain are sized there,
       and the filter stagger is fitted to RC 0.74 to 1.31.
     - Every row runs at ss_hot in CI. The five crossings run outside CI
       with ``make crossings`` (verification notes, section 4).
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
     - ``signoff/whelm.toml`` gives whelm_quad its layout, so ``macro``,
       ``tune``, ``quad``, ``startup``, ``wake`` and ``pd`` simulate the
       netlist extracted in the same run, and a missing layout leaves every
       row unmeasured. The ``filter`` bench prints each phase's extracted
       output-node capacitance.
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
     - The case holds and was worse than estimated (W4). The vbn_core
       low-pass is now part of whelm_bias, and ``model`` holds the term
       (bias_phase_noise row) and adds it to the estimate (phase_noise
       row).

2. Review of the first release
==============================

The first release was rerun in a clean clone, at five crossing corners and
with 30 mismatch samples of the whole macro. Its findings are in the
following table, with the repair and the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - On a fresh machine whose system Python refuses pip installs
       (PEP 668), the set-up command stopped with
       "externally-managed-environment", and ``make macro`` and
       ``make test`` then failed for want of spicelib and pytest.
     - serious
     - The Makefile builds its own environment under ``build/venv`` and
       runs every target from it. The README's two commands are
       ``make macro`` and ``make test``, and ``.ci/run`` calls the same
       targets after installing python3-venv where it is missing.
     - Both commands in a clean clone with an empty HOME and
       ``/usr/bin`` first on PATH (Python 3.13), and ``.ci/run`` in a
       clean clone.
   * - W2
     - The replica-tank drive gave a nominal I/Q phase 0.2 to 1.8 degrees
       away from the whole macro's at the same corner, and 41.7 dB where
       the whole macro gave 39.2 dB (tt, 30 samples).
     - serious
     - ``quad`` runs the whole macro. The deck finds its band code and
       Vtune for 1.895 GHz by secant steps in one paused transient, with a
       new transient at the next code where needed, and the post script
       fails a final frequency more than 5 MHz off.
     - ``quad`` prints ``f_ghz``, ``code`` and ``vtune_v`` in every sample
       (image_rejection row, 30 samples at every corner). At tt the
       nominal sample gives 89.47 degrees against 89.47 degrees from
       ``macro`` (``signoff sim``, extracted whelm_quad).
   * - W3
     - The bias kick overshot at wake-up. The supply current peaked at
       44 mA against 20.6 mA settled (tt), and the varactor VGS reached
       3.13 V and the pair VDS 3.09 V at ff, -40 C, 1.98 V.
     - serious
     - Each kick drives through a resistor and releases as a sense copy of
       its line current rises. ``wake`` takes its settled values from a
       second transient started with en high at the operating point, and
       also wakes after 20 ns and 100 ns low.
     - ``wake`` prints ``idd_overshoot_pct`` (wake_overshoot row, at most
       10 at every corner, 1.01 at tt), and ``macro``, ``startup`` and
       ``wake`` print settled and wake-up peaks apart.
   * - W4
     - The bias chain put 843 pA/rtHz at 1 MHz on the tail, about
       -97 dBc/Hz through pushing. The tail's own noise was later found to
       be 78 pA/rtHz, not 46, once the tail sat at the oscillator's own
       operating point.
     - serious
     - A 2 MOhm and 21.6 pF low-pass on vbn_core, bypassed after en rises
       by a one-shot, and a tail of four 240/4 um units with 74 Ohm of
       res_high_po degeneration.
     - ``model`` (bias_phase_noise row, at most -126 dBc/Hz at tt,
       ss_cold and ss_hot). At tt it gives -129.7 dBc/Hz, of which the
       tail device is -129.9, the filter resistor -144.9 and the bias
       chain -147.2.
   * - W5
     - Two empty files, case_0.sp and case_200u.sp, were committed at the
       project root.
     - minor
     - Removed. The test fixture runs every case deck in its own temporary
       folder.
     - ``git status`` of a clean clone after ``make test`` shows no new
       file.
   * - W6
     - The settled varactor VGS reaches about 2.36 V at 1.98 V and
       Vtune = 0.2 V, above the 1.95 V to which the kit's nfet_01v8 models
       are characterised.
     - minor
     - Not changed, because the topology holds the varactor gates at the
       tank and their channel at Vtune. The figures are stated in the
       verification notes, section 5.
     - ``startup`` prints the settled and wake-up varactor VGS at every
       corner.

3. Review of the revised plan
=============================

The revised plan (bias low-pass and one-shot, kick, phase-noise budget,
whole-macro quad bench, CPU budget, filter resistor units and layout) was
read by one reviewer. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - One slope correction at a fixed code cannot reach 1.895 GHz within
       5 MHz, because a code spans about 105 MHz while the centre moves up
       to 4 % over the corners.
     - serious
     - Secant and false-position steps on Vtune within a kept bracket, read
       in one paused transient, a new transient at the next code where
       1.895 GHz lies outside the code, and a loud failure beyond 5 MHz.
     - ``quad`` prints ``f_ghz``, ``code`` and ``vtune_v`` for every
       corner and sample, and fails beyond 5 MHz (tests in
       ``tests/test_quadrature.py``).
   * - P2
     - The low-frequency split did not add up (-123.1 dBc/Hz, not -126).
     - serious
     - Budget as powers: bias chain at most -133, tail device at most
       -129, filter resistor at most -133 dBc/Hz.
     - ``model`` prints each of the three parts and their sum
       (bias_phase_noise row), and adds the sum to the estimate
       (phase_noise row).
   * - P3
     - About 21 pF on vbn_core needs some 70 ns to settle, so a one-shot
       sized for 50 ns leaves the tail 15 % low for tens of microseconds,
       and a wake bench that reads its final values from the end of its
       own run sees nothing.
     - serious
     - The one-shot is a MIM ramp charged by a copy of the reference
       current into an NMOS detector, 121.6 to 174.7 ns over the locked
       and crossing corners. ``wake`` reads its final values from a
       second transient started with en high.
     - ``wake`` at every corner (wakeup row), and at the five crossings
       with ``make crossings``.
   * - P4
     - A plain RC one-shot discharges through its own resistor when en
       falls, so a short power-down gives no pulse.
     - serious
     - The ramp is reset hard while en is low.
     - ``wake`` also wakes after 20 ns and 100 ns low (``settle_low20_ns``
       and ``settle_low100_ns``), in the wakeup row.
   * - P5
     - In an A B C D D C B A row the straps that join each resistor's
       units differ between phases by up to 42 um, about 0.2 degree at the
       last stage.
     - minor
     - Every phase's met2 track runs the full row, each unit has its own
       guard ring, and vss shields sit at every unit and column boundary.
     - The ``filter`` bench prints each phase's extracted output-node
       capacitance (62.05, 61.82, 61.86 and 61.86 fF at stage 3).

4. Review of the third release
==============================

The release with every row built was read and rerun: a clean-clone CI, the
netlists and benches against the device ratings, the model against its
equations, the layout, and the core's noise over the cycle. Its findings are
V1 to V12. Those that concern the device ratings, the phase-noise estimate,
the benches' windows and the sign-off's run time are covered below. The
others (V4 to V6 and V8 to V11) are open and are taken by the later steps of
this release.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The varactor gates sat on the tank and their channel on vtune, so
       the settled VGS reached 2.36 V at ff_hot, code 0, Vtune 0.2 V (2.17 V
       at tt) on every cycle, above the 1.95 V to which nfet_01v8 is
       characterised.
     - serious
     - Each varactor gate hangs on its tank node through a 2.74 pF MIM and
       is biased through 4 MOhm from vb, an always-on string at 0.72 vdd in
       whelm_bias. A reset switch from vb, closed while the one-shot
       bypasses vbn_core, puts the gates' average at vb when it releases.
       The varactor was resized (W = 145 um) and the fixed capacitance
       re-centred so that every tuning end keeps at least 10 MHz.
     - ``startup`` prints every 1.8 V device's peak terminal voltages and
       junction bias, settled and at wake-up, naming the device. The
       project's rows device_stress (at most 2.05 V) and junction_forward
       (at most 0.3 V) hold them at every corner, and the crossings are in
       the WHELM verification, section 5.
   * - V2
     - Off bank nodes held at vdd swung to 2.43 V at ff_hot, so the off
       switches saw 2.43 V from drain to gate and source, and the PMOS
       holders' drains rose 0.45 V above their n-well.
     - serious
     - Each off node is held at vmid (0.6 vdd, from the same always-on
       string) through a PMOS whose gate is its own bit, so it swings about
       mid-rail and no code draws static current.
     - The same rows, whose device table holds every bank switch and
       holder. ``pd`` runs codes 0 and 7 at ff_hot.
   * - V3
     - The phase-noise row rested on a closed-form noise factor that
       assumes a tail of high impedance at f0, while the core's tail held
       5.4 pF. Weighted over the cycle, the estimate was at or over
       -118 dBc/Hz at tt.
     - serious
     - The model sums every source's frozen-point ``.noise`` at f0 over the
       cycle, weighted by the measured ISF (WHELM model, section 4). The
       core was redesigned against that sum: the tail capacitor doubled to
       10.8 pF, and the nominal point moved to Vtune 0.4 V, where the
       varactor's amplitude-to-phase conversion is least (WHELM failures,
       section 9).
     - ``model`` bench, phase_noise row at tt, ss_cold and ss_hot, and the
       hand-computed cases of ``tests/test_model.py``. The breakdown is in
       the WHELM verification, section 7.
   * - V7
     - At ss_cold the bypass one-shot releases up to 175 ns after en, while
       ``macro`` measured from 140 ns and ``startup`` from 110 ns, so their
       settled figures came from before the release. The ``quad`` bench did
       not arm the one-shot.
     - minor
     - Every bench whose run holds the one-shot reads the release from the
       bypass node in its own run, opens its window after it and fails
       with no figure otherwise. ``macro``, ``startup`` and ``wake`` stop
       13 or 14 ns after the release. ``quad`` arms the bypass with the
       ramp preset to 0.73 V and reads ten cycles 5 ns after the release.
       ``tune`` and ``model`` start unarmed.
     - ``macro``, ``startup``, ``wake`` and ``quad`` print the release and
       the window start, and their scripts' tests fail a window before the
       release. The unarmed and the short-armed starts against runs armed
       from the foot of the ramp are in the WHELM verification, section 6.
   * - V12
     - The whole of ``.ci/run`` took 52 min 37 s and 21,883 core-seconds on
       an idle slow host of this kind, about three hours on two such cores
       against CI's 120 minutes.
     - serious
     - Runs that stop soon after the release, windows no longer than each
       measurement needs, the ``quad`` search in one paused transient, an
       8 ps step for ``macro``, ``startup`` and ``wake``, unarmed starts for
       ``tune`` and ``model``, and one BLAS thread a script.
     - ``/usr/bin/time`` on ``.ci/run`` before and after on one host
       (7,929 and 3,118 core-seconds, 39.3 %), in the README's run-time
       table. The figures each change had to keep are in the WHELM
       verification, section 6.

5. Review of the revised plan for this release
===============================================

The architecture's sections 5 to 13, revised after V1 to V12, were read by a
reviewer who had no part in them. Its findings are Q1 to Q5, each fixed in
the plan before the circuits changed. Q6 and Q7 were found later by runs of
the built macro.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - An AC-coupled varactor gate settles over microseconds. At wake-up
       the coils' drop and the rectified swing would put the frequency
       0.15 to 0.25 % off past the 200 ns row, and a Vtune step couples a
       fifth of itself onto the gate, so a staircase reads KVCO low and a
       search lands off its DC state.
     - serious
     - The one-shot closes a reset from vb to each gate while the
       amplitude settles. ``tune`` reads each window at the Vtune that puts
       the gates' average at vb (the DC slope) and prints the slope above
       the gates' corner and that corner. ``quad`` searches again after the
       release, where a move acts at once.
     - ``wake`` prints the gates' average less vb at the end of each wake,
       in MHz (gate_offset_mhz), and the wakeup row holds. ``tune`` prints
       kvco_mhz_v (DC), kvco_hf_mhz_v and gate_corner_khz.
   * - Q2
     - A 1.95 V rule cannot pass at ff_hot, where every logic-driven gate
       sees the 1.98 V supply, and a vb that scales with vdd gives the
       depleted varactor a VGB near 2.0 V.
     - serious
     - The rule is 2.05 V, VGB counts only while no channel is formed
       (VGS and VGD both under 0.4 V), and vb is 0.72 vdd. Tuning was
       rechecked at ss_cold, where the C-V transition moves down.
     - device_stress and junction_forward at every corner, the tune rows
       at ss_cold.
   * - Q3
     - Leeson with a ratio F drops the measured ISF, a separate 2f0 tail
       term counts the tail twice, and a source holding the tail node
       shorts its noise.
     - serious
     - The direct sum over sources with the measured Gamma, the
       differential and common-mode ISFs together through each node, no
       separate tail term, and the tail node's DC held through 1 H.
     - ``tests/test_model.py``: a cosine-shifted Gamma reads 3.01 dB
       higher, a tail-only case counts once, the coil alone gives Leeson
       with F = 1, a factor of 2 in q_max moves 6.02 dB, and one node's
       source gives the same total through its node ISF as through the
       differential, common-mode and cross terms.
   * - Q4
     - The core budget did not close: without the tail capacitor the swing
       falls, and a -120 dBc/Hz target at ss_hot needs F near 2.8 where
       the method measured 4 to 8.
     - serious
     - Candidates judged by the estimate (WHELM failures, section 9): a
       4.5 mA tail, no tail capacitor, a larger one, a resistor in series
       with it or in the tail gates, a wider pair. The doubled tail
       capacitor and the lower nominal point were kept.
     - ``model`` at tt, ss_cold and ss_hot. The margins are in the WHELM
       verification, section 7.
   * - Q5
     - ff_hot's image rejection had 0.44 dB of margin on a nominal I/Q
       phase that cancels the tank's third harmonic, which a core or tank
       change reshapes.
     - serious
     - The core and tank that were kept, and the nominal point, were run on
       the whole macro at ff_hot, nominal sample, and kept only with the
       I/Q phase within 0.1 degree of 90.
     - ``quad`` at ff_hot, nominal sample and 30 samples.
   * - Q6
     - At ff, 1.62 V, 85 C the open lvt gate reset rectified the swing, so
       the gates' DC state lay 64 mV under vb, 0.55 % off after the
       wake-up.
     - serious
     - Standard-threshold reset behind 8.6 kOhm.
     - The wakeup_low_supply rows.
   * - Q7
     - With en tied to vdd the one-shot releases before the bias settles,
       and the frequency then settles with the 85 us of the vbn_core
       low-pass, while the datasheet gave the 200 ns wake-up from any
       rising en.
     - moderate
     - en is held low until vdd is in range.
     - Datasheet, sections 2 and 7.
