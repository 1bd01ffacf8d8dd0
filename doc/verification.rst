.. ===========================================================================
.. verification.rst  WHELM benches and what they judge
.. ===========================================================================

==================
WHELM verification
==================

1. Benches
==========

Every bench is a plain ngspice deck in ``benches/`` except ``tune`` and
``model``, which are command benches driven by ``whelm/tune.py`` and
``whelm/model_bench.py``. Each oscillator bench starts from a seeded ``trrandom``
current across the tank, never from an initial condition on the tank. Its
4.4 uA rms in 10 ps samples is the tank's own noise current at the core's
operating point (19.7 pA/rtHz at 1.895 GHz from ``start_noise`` at tt in the
first release) over the 50 GHz bandwidth of the samples. Every corner of a
PWL source sits 5 ps off the grid of that source, because coinciding
breakpoints collapse the time step. The mixer switch pairs, their 1 mA sinks
and the 50 uA reference sink run from the bench supply ``Vbench``, so supply
currents are those of the macro's vdd pin alone. Vtune always comes through
1 kOhm, and en and the band code through 1 kOhm each.

``quad``, ``tune`` and ``model`` run at a 4 ps maximum step with the 10 ps
noise samples, which ngspice then steps exactly every 4 ps. ``macro``,
``startup`` and ``wake`` run at 8 ps with the same noise density in 20 ps
samples (3.11 uA rms), and ``pd`` at 100 ps with 250 ps samples
(0.88 uA rms). A sample period of 2.5 maximum steps keeps ngspice from
cutting its step after every sample. The 8 ps step moves the I/Q phase by
about 0.07 degree and the frequency by about 0.05 %, which only the benches
with wide tolerances can take (section 6).

The vbn_core bypass one-shot of whelm_bias runs for 108 to 150 ns from the
foot of its ramp at the locked corners, and up to about 175 ns after en at
ss_cold. Every bench whose run holds the one-shot reads the release from the
bypass node in its own run and measures only after it. Its script fails
with no figure when a window would open before the release plus a guard
(1 ns for ``macro``, ``startup`` and ``wake``, 5 ns for ``quad``), and prints
the release and the window start. ``macro`` and ``startup`` pause when the bypass falls and stop 13 or 14 ns
later, and the three wakes of ``wake`` 16 ns later. ``quad`` and the settled
run of ``wake`` start with en high at the operating point and the one-shot's
ramp preset to 0.73 and 0.75 V by an initial condition, so the bypass holds
the tail gate while the oscillation builds (26 to 41 ns in ``wake``). In
``quad`` a bench current of 200 uA into the ramp trips the one-shot once the
search has held its Vtune for 4 ns, and is turned off at the release.
Without it the growing swing lifts the filtered tail gate by up to 8.4 mV
(ss_hot) for some 100 us. ``tune`` and ``model`` start unarmed, and their
figures were shown once to lie within a tenth of each row's margin of armed
runs read after the release (section 6).

The varactor gates hang on the tank through MIM and hold their charge for
some 10 us (a 4 MOhm bias from vb, corner near 11 kHz). While the one-shot
bypasses vbn_core, a reset from vb takes their average to vb, so a run that
wakes or is armed reaches the gates' DC state at the release. A run that
starts unarmed, or moves Vtune after the release, leaves the gates off vb:
the build-up rectifies the swing by a few millivolts, and a Vtune step
couples about a fifth of itself onto them. A gates' average delta above vb
acts as Vtune lowered by delta, so ``tune`` and ``model`` take each window as
the point at Vtune less delta and read the curve back at the set Vtunes.
``quad`` searches under the bypass 0.09 % high (the reset path holds the
frequency there) and again after the release within 1 MHz.

The reset leaves the gates within a few millivolts of vb, but their DC state
is set by what the open reset draws from them over the cycle, which they
reach only over some 10 us. ``wake`` therefore finds that state with a run
of the tank cell alone (``benches/wake_gate_dc.sp``): the cell is driven by
the settled run's tank waveform (DC and five harmonics) with the reset
open, both gates start at seven trial levels from 40 mV over to 160 mV
under vb, and the level at which the mean current from vb over 16 cycles
is zero, interpolated between trials, is the DC state. The settled
frequency is carried to that state through the gates' sensitivity from the
Vtune step, and every wake is judged against the result. The benches of
the whelm configuration are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures (rows)
   * - macro
     - whole macro, code 3, Vtune 0.4 V, from en at 0.5 ns to 13 ns after
       the bypass release, figures over the last 11.5 ns
     - f_ghz, iq_phase_deg (function_typical), lo_amp_v (function_corners),
       idd_ma (supply_current), irr_db, tank_amp_v, release_ns, window_ns,
       settled and wake-up peak voltages of the pair
   * - startup
     - whole macro, Vtune 0.2 and 1.6 V at codes 0 and 7, each from en to
       14 ns after its bypass release, figures over the last 12.5 ns
     - min_amp_v (startup), release_ns and window_ns (latest of the four),
       stress_settled_v (device_stress), forward_settled_v
       (junction_forward), wake_excess_v (wake_stress), each device
       group's peaks and the worst device by name (section 5)
   * - tune
     - whole macro from its operating point, one transient per band code:
       Vtune at 0.2 V, then 1.6 V, then down to 0.3 V in 0.1 V steps, each
       read over 20 cycles at the Vtune that the gates' average stands for;
       a code whose ends leave less than 10 MHz of room stops after the two
       ends; an AC probe of the varactor gate
     - f_low_ghz (tuning_low), f_high_ghz (tuning_high), kvco_mhz_v (kvco,
       the DC slope), kvco_hf_mhz_v (the slope above the gates' corner),
       gate_corner_khz, code
   * - quad
     - whole macro from its operating point, bypass armed by the ramp
       preset, code and Vtune searched in one paused transient under the
       bypass, the one-shot tripped by a bench current, a second search
       after the release to within 1 MHz of 1.895 GHz, ten cycles read at
       least 5 ns after the release, 30 samples
     - irr_db (image_rejection and its stretch row), iq_phase_deg, f_ghz,
       code, vtune_v, h3_filter_in_db, release_ns, search_steps
   * - wake
     - whole macro, code 3, Vtune 0.4 V, a settled run from the operating
       point (read from 1.5 ns after its release) and three wakes (from
       power-down, after 20 ns and 100 ns low), each to 16 ns after its
       release, a Vtune step of the settled run for the gates'
       sensitivity, and the tank-cell run for the gates' DC state; at
       ff_hot with vdd at 1.62 V also the wake from power-down alone
       (``wakes = 1``) at code 7, Vtune 0.62 V (1.895 GHz) and at code 3,
       Vtune 0.4 V
     - settle_ns (wakeup, wakeup_low_supply, wakeup_low_supply_nominal),
       idd_overshoot_pct (wake_overshoot), release and window of each run,
       the gates' level in the settled run and their DC state less vb
       (gate_settled_mv, gate_dc_mv), the final frequency (f_final_ghz),
       the gates' average less vb at the end of each wake in mV and MHz
       (gate_offset_mhz), peak voltages of the pair
   * - pd
     - whole macro, en low, codes 0 and 7, Vtune 0.2 V, reference sink on;
       code 0 holds every bank node from the always-on reference
     - idd_ua (powerdown_current, the larger of the two)
   * - model
     - whole macro at code 3 and Vtune 0.4 V from its operating point
       (unarmed, read from 10.5 ns), with Vtune steps of 14 ns and extra
       tail current for 15 ns, then the block simulations of the model
       (coil, tank cell, core, followers, ``.noise`` of the pair at its
       balanced point and of the tail current)
       driven by its tank waveform, the impulse runs for the ISF, the
       frozen-point ``.noise`` of the core and tank, and ``.noise`` of the
       varactor gates (WHELM model, section 4)
     - pn_1mhz_dbc (phase_noise and its stretch row), f_mid_err_pct
       (model_agreement), lf_pn_dbc (bias_phase_noise), each source's share,
       Gamma_rms, F over the cycle beside the closed form and the raw
       balanced-point ratio, model and transistor frequencies, KVCO
   * - loop_gain
     - whole macro at its balanced operating point, code 7, Vtune 0.2 V,
       differential tank admittance by ``.ac``
     - loop_gain (core_loop_gain)
   * - start_noise
     - whelm_bias, whelm_core, whelm_tank and the coils, ``.noise`` at
       1.895 GHz
     - noise_pa, start_noise_ua (no row)

The rows wake_overshoot (at most 10 % at every corner), bias_phase_noise (at
most -126 dBc/Hz at tt, ss_cold and ss_hot), core_loop_gain (at least 3
at ss_hot), device_stress (at most 2.05 V), junction_forward (at most 0.3 V)
and wake_stress (wake-up peaks at most 0.1 V over the settled ones), the last
three at every corner, and wakeup_low_supply and wakeup_low_supply_nominal
(at most 200 ns at ff_hot with vdd at 1.62 V) are the project's own, in
``signoff/whelm.toml``. The others are the specification's locked rows.

Two circuit faults are planted as patches that signoff applies to a copy.
``tests/faults/crossed_q_chain.patch`` crosses the inputs of the first Q
limiter, which turns Q to lead I, and the function_typical row catches it.
``tests/faults/tail_cap_source.patch`` connects the six tail capacitor
units to the degeneration node in place of the tail node. The tail's noise
at f0 and 2f0 then reaches the pair unshunted, the tail's share over the
cycle rises from -128.61 to -119.89 dBc/Hz at tt and the estimate from
-119.17 to -117.72 dBc/Hz, and the phase_noise row catches it at tt. At
ss_cold and ss_hot the faulty core still meets the row (-118.52 and
-118.07 dBc/Hz), so the catch rests on tt alone, by 0.28 dB.

2. Extracted filter
===================

whelm_quad is drawn by ``layout/whelm_quad.tcl`` (``make layout``), which
writes ``build/layout/whelm_quad.gds``. ``signoff/whelm.toml`` gives the cell
that layout with ``parasitics = "c"``, so ``macro``, ``startup``, ``tune``,
``quad``, ``wake``, ``pd``, ``model`` and ``loop_gain`` simulate the
netlist that Magic extracts in the same run, and every row stays unmeasured
when the layout is missing. Every other block is simulated as its schematic,
with estimated wire loads.

The drawn block has its own configuration, ``signoff/whelm_quad.toml``, of
kind analog. It holds DRC in Magic's full rules and in KLayout's deck, LVS
in Magic and netgen, the extraction, and the ``filter`` bench. That bench
drives the extracted whelm_quad from a replica tank (two coils, a fixed
capacitance and a trapezoidal 4 mA current), loads each output pair with the
first limiter stage of its chain, biases it from whelm_bias, and prints
``irr_db`` at the filter outputs (filter_image_rejection row, at least 30 dB
at tt, ss_cold and ff_hot) with each phase's output-node capacitance read
from the extracted netlist. The layout fault
``tests/faults/filter_row_order.patch`` types one phase wrong in the row
order of the script, and LVS catches it.

3. Mismatch
===========

The ``quad`` bench runs the whole macro in each of its 30 fixed-seed samples,
so every sample carries the mismatch of the oscillator, bias, followers,
filter and limiters. The kit's device models take their mismatch from the
sample's seed, and res_high_po and cap_mim_m3_1 carry mismatch terms too. A
run keeps its mismatch across ``alterparam`` and ``reset``, so the search, a
new transient at another band code and the final window see the same
sample. At tt, 30 samples gave a frequency at code 3 and Vtune 1.0 V spread
with a sigma of 1.6 MHz, a chosen Vtune sigma of 16.5 mV and a phase sigma of
0.067 degree (``signoff sim`` of ``quad`` with 30 samples, extracted
whelm_quad, on the first release's tank). On the present tank the frequency
under the bypass at code 3 and Vtune 0.4 V spread with a sigma of 1.5 MHz at
tt (CI).

The statistics of the ``signoff run`` in CI are listed in the following table
(extracted whelm_quad). Every sample landed at code 3, except at ff_hot,
where every sample landed at code 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean phase (deg)
     - Phase sigma (deg)
     - Image rejection, mean (dB)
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

Where the mean phase lies within a few hundredths of a degree of 90, the
image rejection of each sample is set by its random error alone and spreads
widely in dB, so mean minus three sigma falls below the worst sample, as at
ff_hot (sigma 6.05 dB). The stretch row (36 dB) is met at every corner, with
1.87 dB to spare at ff_hot. The systematic error is largest at tt
(0.66 degree), while the third harmonic at the follower outputs is highest at
ss_cold (-28.8 dB against -31.3 dB at tt, in sample 1). The statistics
before the previous step's bench changes and against a
bench armed from the foot of the one-shot's ramp are in section 6.

4. Crossing corners
===================

Each bench that holds a locked row was run once outside CI at the five
crossings that the specification's ranges allow, with ``make crossings``
(``signoff sim crossings/whelm_crossings.toml BENCH --corner ...``, nominal
sample, extracted whelm_quad). The corners are kept in
``crossings/whelm_crossings.toml``, which includes ``signoff/whelm.toml`` and
lies outside ``signoff/`` so that CI does not run it. The corners are defined
in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res and cap
   * - ss_cold_high_vdd
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_cold_rc_high
     - ff
     - 1.98
     - -40
     - high
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low

The benches were run at the five crossings once more on the present tank and
core (``make crossings``, nominal sample, extracted whelm_quad). The figures
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high_vdd
     - ff_hot_low_vdd
     - ff_cold
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - macro I/Q phase (deg)
     - 89.60
     - 90.05
     - 88.97
     - 89.59
     - 89.67
   * - macro LO amplitude (V)
     - 0.939
     - 0.592
     - 0.720
     - 0.943
     - 0.653
   * - macro supply current (mA)
     - 23.37
     - 22.58
     - 23.87
     - 23.61
     - 22.30
   * - startup smallest LO amplitude (V)
     - 0.931
     - 0.589
     - 0.715
     - 0.933
     - 0.651
   * - startup settled stress (V)
     - 1.998
     - 1.768
     - 2.004
     - 2.004
     - 1.773
   * - tune band code
     - 3
     - 7
     - 7
     - 3
     - 7
   * - tune f at Vtune 0.2 V (GHz)
     - 1.8359
     - 1.8433
     - 1.8484
     - 1.8350
     - 1.8491
   * - tune f at Vtune 1.6 V (GHz)
     - 1.9569
     - 1.9523
     - 1.9626
     - 1.9524
     - 1.9569
   * - tune largest KVCO, DC (MHz/V)
     - 165.0
     - 164.4
     - 162.2
     - 164.9
     - 159.8
   * - wake settling (ns)
     - 118.9
     - 117.3
     - 108.4
     - 115.6
     - 120.6
   * - wake supply overshoot (%)
     - 5.92
     - 2.03
     - 1.50
     - 2.75
     - 5.71
   * - wake gates' DC state less vb (mV)
     - 0.05
     - -0.07
     - 0.02
     - 0.02
     - -0.04
   * - wake gate offset (MHz)
     - 0.31
     - 0.57
     - 0.42
     - 0.22
     - 0.59
   * - pd current (uA)
     - 0.671
     - 0.781
     - 0.838
     - 0.628
     - 0.697
   * - quad I/Q phase, nominal (deg)
     - 89.63
     - 90.08
     - 89.09
     - 89.63
     - 89.71
   * - quad image rejection, nominal (dB)
     - 49.68
     - 61.62
     - 41.98
     - 49.64
     - 51.68
   * - quad band code
     - 3
     - 5
     - 5
     - 3
     - 5
   * - quad Vtune (V)
     - 0.739
     - 0.348
     - 0.400
     - 0.783
     - 0.277
   * - model phase noise at 1 MHz (dBc/Hz)
     - -122.35
     - -117.14
     - -118.25
     - -120.45
     - -117.82
   * - model mid-tune frequency error (%)
     - 0.099
     - 0.103
     - 0.095
     - 0.062
     - 0.051
   * - model tail noise through pushing (dBc/Hz)
     - -135.12
     - -127.73
     - -127.06
     - -131.16
     - -128.90
   * - loop_gain, code 7, Vtune 0.2 V
     - 3.90
     - 3.12
     - 4.19
     - 3.86
     - 3.61

Every locked row was met at every crossing except the phase-noise estimate,
which reads -117.14 dBc/Hz at ff_hot_low_vdd and -117.82 dBc/Hz at
ss_hot_rc_low against the -118 dBc/Hz that the row holds at tt, ss_cold and
ss_hot. The model bench takes it at code 3 and Vtune 0.4 V at every corner,
which at these two corners lies at 1.942 and 1.950 GHz, not at
1.895 GHz. The estimate was not run at the code and Vtune that give
1.895 GHz there (code 5 near 0.35 and 0.28 V in the quad bench). At
ff_hot_low_vdd, ff_cold and ss_hot_rc_low the tune search takes code 7, the
last one, which still leaves 21 to 27 MHz under 1.87 GHz at Vtune 0.2 V.
The same run also took the wake from power-down at 1.62 V, code 7, Vtune
0.62 V and code 3, Vtune 0.4 V at each crossing, as the rows
wakeup_low_supply and wakeup_low_supply_nominal do at ff_hot. Every such
wake settled within 117.3 to 156.3 ns, with the gates' DC state within
0.12 mV of vb.

The quad bench ran 30 samples at the lowest and highest RC of the crossings
(``make crossings_mismatch``), where the crossings configuration holds its
own row image_rejection_crossings (at least 30 dB, mean minus three sigma).
On the present tank and core it gave 38.76 dB at ff_cold and 39.69 dB at
ss_cold_high_vdd, both above the 36 dB stretch as well.

The first crossing run found one block that stopped working. At
ss_hot_rc_low the RC one-shot of whelm_bias ended 75 ns after en, before
vbn_core had settled, and the 2 MOhm filter then held the tail 6 % low, so
the macro ran 21 MHz high and the wake bench found no settled window. The
one-shot is now a MIM ramp charged by a copy of the reference current into an
NMOS detector, whose pulse (121.6 to 174.7 ns over the nine corners, trial
deck of bias, core and reference sink) depends on neither the resistor
corner nor the supply. The case stays in the crossings configuration, where
the locked wakeup row holds it whenever ``make crossings`` runs.

5. Device stress
================

The rule for every 1.8 V device (WHELM architecture, section 5) is at most
2.05 V across any two of gate, source and drain in the settled oscillation,
at most 2.05 V from gate to body while no channel is formed, and no junction
forward-biased by more than 0.3 V. The ``startup`` bench reads every MOSFET
of the macro from the netlists (``whelm/stress.py``), saves exactly the nodes
that they need, and takes each device's peaks over the settled window and
over the wake-up (en rising to the bypass release) of its four runs, codes 0
and 7 at Vtune 0.2 and 1.6 V. A channel counts as formed once VGS or VGD
reaches 0.4 V (VSG or VDG for a PMOS), below the kit's thresholds of 0.52 to
0.72 V, so VGB is counted over more of the cycle than the rule needs. The
worst device of each window is listed in the following table (CI run, with
the extracted whelm_quad).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled peak (V)
     - Device and run
     - Settled forward bias (V)
     - Wake-up peak, forward bias (V)
   * - tt
     - 1.915
     - varactor xmvar_n, VGB with the channel off, code 0, 1.6 V
     - 0.022 (bank switch xmb1_p)
     - 1.910, 0.044
   * - ss_cold
     - 1.741
     - varactor xmvar_n, VGB, code 0, 1.6 V
     - 0.021 (xmb0_p)
     - 1.739, 0.049
   * - ss_hot
     - 1.746
     - varactor xmvar_p, VGB, code 0, 1.6 V
     - 0.028 (xmb0_p)
     - 1.742, 0.039
   * - ff_hot
     - 2.011
     - varactor xmvar_p, VGB, code 0, 1.6 V
     - 0.026 (xmb2_p)
     - 2.030 (bias detector xmdet, VGD), 0.047

The largest VGS, VGD and VDS at ff_hot belong to the bank switch of bit 2
with its bit high (1.98 V of VGS, 2.004 V of VGD at code 7, Vtune 1.6 V),
which sees the supply on its gate, and to the bias cell's logic, which sees
it from drain to source. Before the varactors were AC-coupled the varactor
VGS reached 2.363 V at ff_hot and 2.173 V at tt, the off bank switches
2.465 V and the PMOS holders' drains 0.485 V over their n-well (the startup
bench on the previous tank, ff_hot). The wake-up peaks stay within 0.028 V
of the settled ones (the wake_stress row allows 0.1 V).

The same figures at the five crossing corners are listed in the following
table (``make crossings``, extracted whelm_quad).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled peak (V)
     - Device and run
     - Settled forward bias (V)
     - Wake-up peak, forward bias (V)
   * - ss_cold_high_vdd
     - 1.998
     - bank switch xmb0_p, VGD, code 7, 1.6 V
     - 0.020
     - 2.029 (bias detector xmdet, VGD), 0.047
   * - ff_hot_low_vdd
     - 1.768
     - varactor xmvar_n, VGB, code 0, 1.6 V
     - 0.027 (bank switch xmb2_p)
     - 1.762, 0.040
   * - ff_cold
     - 2.004
     - varactor xmvar_n, VGB, code 0, 1.6 V
     - 0.015 (xmb2_p)
     - 2.030 (xmdet, VGD), 0.047
   * - ff_cold_rc_high
     - 2.004
     - varactor xmvar_n, VGB, code 0, 1.6 V
     - 0.015 (bank switch xmb0_n)
     - 2.030 (xmdet, VGD), 0.047
   * - ss_hot_rc_low
     - 1.773
     - varactor xmvar_p, VGB, code 0, 1.6 V
     - 0.028 (xmb2_p)
     - 1.768, 0.039

At 1.98 V the bias cell's one-shot detector reaches 2.03 V from gate to drain
during the wake-up, 0.02 to 0.03 V over the settled peak, within the 0.1 V
that the rule allows a wake-up.

6. Run time and its checks
==========================

The sign-off was brought to under half of its former CPU by shorter runs,
with the circuit unchanged. The runs that wake from en stop a fixed stretch
after their own bypass release. The quad bench searches its code and Vtune
in one transient that it pauses and moves with ``alter``, and reads ten
cycles once the bypass has released. The benches with wide tolerances run
at an 8 ps step, ``tune`` and ``model`` start unarmed with shorter holds, and
every Python script runs with one BLAS thread. The oscillation always starts
from the seeded noise. From the operating point it reaches full swing in 8 to
9 ns, while a kick on the tank slowed the LO's settling (WHELM design
failures, 7.2). Each change was checked against the figures that it must not
move. The CPU of the whole ``.ci/run`` is given in the README, section 4.

The quad bench was checked against a slow bench armed from the foot of the
ramp (``benches/quad_armed.sp``, run by ``checks/quad_armed.toml`` outside CI)
at the code and Vtune that the quad bench chose for each sample, over the
same ten cycles 5 ns after the release. The nominal I/Q phase is listed in
the following table (``signoff sim``, extracted whelm_quad). The bench of the
previous release started unarmed and landed 0.1 to 2.6 MHz off 1.895 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Previous bench (deg)
     - Armed from the foot (deg)
     - Present bench (deg)
     - Present minus armed (deg)
   * - tt
     - 89.4667
     - 89.4735
     - 89.4732
     - -0.0003
   * - ss_cold
     - 89.5302
     - 89.5678
     - 89.5666
     - -0.0012
   * - ss_hot
     - 90.0284
     - 90.0534
     - 90.0515
     - -0.0019
   * - ff_hot
     - 90.0421
     - 90.0461
     - 90.0467
     - +0.0006

Mean minus three sigma of image rejection over the 30 samples is listed in
the following table. Each sample's phase in the present bench lies within
0.0022 degree of the slow bench's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Previous bench (dB)
     - Present bench, unarmed start (dB)
     - Armed from the foot (dB)
     - Present bench (dB)
     - Present minus armed (dB)
   * - tt
     - 40.43
     - 40.41
     - 40.456
     - 40.455
     - -0.001
   * - ss_cold
     - 38.95
     - 38.93
     - 38.934
     - 38.930
     - -0.004
   * - ss_hot
     - 33.42
     - 33.52
     - 33.119
     - 33.164
     - +0.045
   * - ff_hot
     - 30.44
     - 31.96
     - 32.026
     - 32.058
     - +0.032

Started unarmed, every sample at ss_hot lay 0.018 to 0.027 degree below the
armed run, and the statistic moved by 0.48 dB at ss_hot and 0.25 dB at
ff_hot, above a tenth of the image_rejection margin (0.34 and 0.044 dB). The
quad bench is therefore armed. The rest of the change from the previous
bench is its landing: run at the present bench's Vtune, the previous final
run reproduces the unarmed figures within 0.04 dB at ss_hot and ff_hot and
within 0.0012 degree a sample. At ff_hot one sample lies within a few
thousandths of a degree of 90 degrees, and its fall from 86.0 to 81.8 dB
alone lifts the statistic by more than 1 dB, so the statistic there follows
a few thousandths of a degree.

The benches that wake from en were checked against the previous benches at
every corner (``signoff sim``, extracted whelm_quad). Their figures are
listed in the following table with a tenth of each row's margin, or the
2 ns allowed for the wake-up time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Tolerance
   * - function_typical, macro I/Q phase (deg)
     - 89.4738 to 89.4769
     -
     -
     -
     - 0.247
   * - function_corners, macro LO amplitude (V)
     - 0.8124 to 0.8130
     - 0.8571 to 0.8571
     - 0.8833 to 0.8834
     - 0.6742 to 0.6748
     - 0.027
   * - supply_current (mA)
     - 22.675 to 22.685
     -
     -
     -
     - 1.73
   * - startup, smallest LO amplitude (V)
     - 0.8109 to 0.8102
     - 0.8473 to 0.8527
     - 0.8785 to 0.8791
     - 0.6715 to 0.6717
     - 0.027
   * - wakeup (ns)
     - 102.07 to 102.15
     - 132.60 to 132.54
     - 111.61 to 112.21
     - 86.01 to 86.09
     - 2
   * - wake_overshoot (%)
     - 1.01 to 0.80
     - 0.74 to 0.57
     - 0.93 to 0.75
     - 1.44 to 1.20
     - 0.86

The largest move, startup at ss_cold (+5.5 mV), is the window itself: the
previous window (110 to 150 ns) lay wholly before the 175 ns release. The
8 ps step alone moved no amplitude by more than 0.5 mV and no wake-up time
by more than 0.5 ns. The overshoot falls because the settled reference is
now read just after its own release, where the supply current is 0.1 to
0.25 % higher than 80 to 140 ns later, while the ramp still drifts the
mirror. The settled reference starts with the ramp preset to 0.75 V and
gives wake-up times within 0.13 ns of a reference armed from the foot at
every corner, where an unarmed one read 3.7 ns late at ss_cold and 7 ns late
at ss_hot.

``tune`` and ``model`` start unarmed. Their figures against runs armed from
the foot of the ramp and read after the release (3 ns guard) are listed in
the following table, as unarmed minus armed, with a tenth of each row's
margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Tolerance (tt, ss_cold, ss_hot, ff_hot)
   * - tuning_low (MHz)
     - -0.07
     - -0.10
     - -0.40
     - +0.05
     - 3.1, 4.5, 5.7, 1.7
   * - tuning_high (MHz)
     - -0.17
     - -0.50
     - -0.92
     - +0.06
     - 3.8, 2.8, 1.24, 4.3
   * - kvco (MHz/V)
     - -0.53
     - -1.36
     - -0.70
     - +0.05
     - 10.6, 9.7, 10.8, 10.5
   * - phase_noise (dB)
     - +0.004
     - -0.007
     - -0.044
     - +0.009
     - 0.27, 0.41, 0.29, no row
   * - model_agreement (%)
     - +0.0060
     - +0.0233
     - +0.0252
     - -0.0000
     - 0.046, 0.040, 0.037, 0.048
   * - bias_phase_noise (dB)
     - +0.12
     - +0.42
     - +0.42
     -
     - 0.37, 0.69, 0.73, no row

The growing swing lifts the filtered tail gate by 2.6 mV at tt and 8.4 mV
at ss_hot in the unarmed runs, which sets these differences. Against the
previous benches the rows moved by at most 0.89 MHz (tuning_high at ss_hot),
1.15 MHz/V (kvco at ss_cold), 0.055 dB (phase_noise at ss_hot), 0.025 %
(model_agreement at ss_hot) and 0.40 dB (bias_phase_noise at ss_hot), each
within a tenth of its margin. The band codes chosen by ``tune`` are
unchanged.

The AC-coupled tank and the phase-noise estimate over the cycle made the
sign-off heavier: the ``model`` bench runs three impulse transients, the
frozen-point ``.noise`` and the gate noise at every corner and again for
its planted fault, ``tune`` reads the gates in every window, the wake runs
end 16 ns after their release, and the quad search runs again after the
release. To stay within 10 % of the 3,118 core-seconds above, the ``quad``
bench trips the one-shot with a bench current 4 ns after its search's last
move instead of idling until the ramp reaches the detector, and ``tune``
moves by as many codes as an end misses by. Run side by side on the nominal
sample at the four corners (``signoff sim ... quad --samples 0``), the early
trip took 54.8 core-seconds against 76.9, and the shorter hold 50.8, while
the I/Q phase moved by at most 0.003 degree and the image rejection by at
most 0.05 dB at every corner. The whole of ``.ci/run`` then took 3,229
core-seconds and 8 min 45 s in a clean clone on the same host, 103.6 % of
3,118, against 3,941 core-seconds for ``signoff run signoff/whelm.toml``
alone before these two changes (same host, not a clean clone).

The gate reset's change added the tank-cell run of the gates' DC state to
every wake and the two wakes at 1.62 V, and the reset's 30 ns relaxation
under the bypass cost the quad search a point a sample at ff_hot until its
stop under the bypass widened from 4 to 6 MHz. On a second host of the same
kind, where the previous landing took 4,145 and 4,453 core-seconds in two
clean-clone runs, the whole of ``.ci/run`` now takes 4,086 and 4,269
core-seconds (11 min 43 s and 12 min 33 s) in two such runs, with the same
figures.

7. Phase noise over the cycle
=============================

The phase_noise row is judged by the model's sum over the cycle (WHELM model,
section 4) at code 3 and Vtune 0.4 V. Its breakdown at 1 MHz is listed in the
following table, in dBc/Hz (model, CI run).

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

The row (at most -118 dBc/Hz at tt, ss_cold and ss_hot) is met with 1.17 dB
to spare at tt, 3.20 dB at ss_cold and 1.73 dB at ss_hot. ff_hot is printed
and not held; it reads -117.70 dBc/Hz, because the swing and Gamma_rms are
largest there. The pair's share is the largest at every corner. Of the core
candidates of WHELM failures, section 9, only the doubled tail capacitor
bought more than a few tenths of a decibel, and the rest came from the
tuning point. The stretch row (-123 dBc/Hz) is missed at every corner.

The estimate moves with the tuning point. On the same circuit at tt, code 3
gave -117.7 dBc/Hz at Vtune 1.0 V, -118.2 at 0.7 V and -119.4 at 0.5 V (with
a fixed capacitance of 17.7 um a side, scratch runs of the model bench), so
the nominal point was put at 0.4 V.

