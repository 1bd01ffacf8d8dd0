<!-- ======================================================================= -->
<!-- README.md  WHELM quadrature LO macro                                    -->
<!-- ======================================================================= -->

# WHELM

WHELM is a quadrature LO hard macro on SKY130 (1.8 V devices, 1.62 to 1.98 V,
-40 to 85 C) for the second conversion of a cable tuner, where it mixes the
1.85 GHz first IF down to 45 MHz with a high-side LO at 1.895 GHz. A
cross-coupled NMOS LC oscillator drives two source followers, a three-stage RC
polyphase filter whose poles are staggered at 2.50, 1.89 and 1.34 GHz, and two
CML limiter chains that deliver I and Q to the gates of the mixer switch pairs.
The staggered filter holds the I/Q phase over the RC spread of the res and cap
corners and temperature, so image rejection needs no trim. The followers and
filter (`whelm_quad`) are drawn common-centroid in Magic from the kit's
generators, and every bench simulates their extracted netlist. The tail's
bias line runs through a 2 MOhm, 21.6 pF low-pass that a one-shot bypasses
for 120 to 175 ns after enable, so the bias chain's noise stays off the tail
without slowing the wake-up. The varactors hang on the tank through MIM with
their gates biased from an always-on reference at 0.72 vdd, and the off bank
nodes sit at 0.6 vdd, so every 1.8 V device stays within 2.05 V between its
terminals in the settled oscillation. A Python model (`whelm/model.py`) gives
the frequency against Vtune and band code, image rejection from I/Q error and
the phase noise at 1 MHz, summed over the oscillation cycle from a measured
impulse sensitivity and `.noise` at frozen points of the cycle. The datasheet
is `doc/datasheet.rst`.

![whelm_quad layout](doc/whelm_quad_layout.png)

## 1. Block diagram

The signal path and the bias lines are shown below.

```
 iref ──► whelm_bias ──vbn_core──► whelm_core (pair, degenerated tail, tail cap) ◄──► tank_p / tank_n ◄── whelm_coil x2 (to vdd)
  en  ──►    │  (vbn_core low-pass,                 ▲
             │   one-shot bypass,                   │
             │   always-on vb, vmid) ──vb, vmid──►  └── whelm_tank (AC-coupled varactors, 3-bit bank) ◄── vtune, b0 b1 b2
             ├──vbn_sf───► whelm_quad (followers, 3-stage polyphase filter) ◄── tank_p / tank_n
             │                  │ i_p i_n q_p q_n (AC-coupled, rebiased at vcm)
             └──vbn_cml, vcm──► whelm_cml x3 (I) ──► lo_ip lo_in ──► mixer switch pair
                                whelm_cml x3 (Q) ──► lo_qp lo_qn ──► mixer switch pair
```

The top cell is `whelm` in `cells/whelm.spice`, with the pins listed in the
following table.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | in | 50 uA sunk from the pin |
| en | in | enable, active high, CMOS levels, held low until vdd is within 1.62 to 1.98 V |
| vtune | in | 0.2 to 1.6 V, through the loop filter's 1 kOhm |
| b0, b1, b2 | in | band code, binary; a higher code lowers the frequency |
| lo_ip, lo_in | out | I, differential CML, into one mixer switch pair |
| lo_qp, lo_qn | out | Q, differential CML, lagging I by 90 degrees |

## 2. Results

The datasheet (`doc/datasheet.rst`) holds every figure with its limit,
source and run. The main figures are repeated below. They come from `signoff
run signoff/whelm.toml`, as `.ci/run` runs it, with whelm_quad extracted from
its layout in the same run and every other block simulated as its schematic
with junction areas and estimated wire loads. The quad figure is mean minus
three sigma of 30 fixed-seed mismatch samples of the whole macro. Tuning is
given at the band code that the tune bench chose, and the LO frequency comes
from the model bench's transistor run at a 4 ps step. The phase noise and the
model's error come from the model, whose inputs are block simulations and a
transistor run of the macro at the same corner. The run ended SIGNOFF PASS,
with every row of `signoff/pending` cleared and both planted circuit faults
caught.

| Figure | Row limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| LO frequency at code 3, Vtune 0.4 V (GHz) | | 1.8944 | 1.8778 | 1.8541 | 1.9194 |
| I/Q phase, macro (deg) | 87 to 93 at tt | 89.37 | 89.76 | 90.15 | 89.98 |
| LO amplitude, smaller of I and Q (V peak diff.) | >= 0.4 | 0.813 | 0.857 | 0.883 | 0.675 |
| Tank amplitude (V peak diff.) | | 1.185 | 1.148 | 1.115 | 1.203 |
| Supply current (mA) | <= 40 at tt | 23.06 | 21.41 | 21.79 | 24.23 |
| Start-up, smallest LO amplitude (V) | >= 0.4 | 0.808 | 0.851 | 0.876 | 0.673 |
| Band code used for tuning | | 4 | 3 | 3 | 6 |
| Frequency at Vtune 0.2 V (GHz) | <= 1.87 | 1.855 | 1.847 | 1.832 | 1.854 |
| Frequency at Vtune 1.6 V (GHz) | >= 1.92 | 1.972 | 1.955 | 1.942 | 1.975 |
| Largest KVCO, DC (MHz/V) | <= 250 | 163.4 | 176.3 | 162.7 | 159.7 |
| Image rejection, quad bench (dB) | >= 30 (36 stretch) | 40.63 | 39.40 | 38.23 | 37.87 |
| Wake-up to 0.1 % and 90 % (ns) | <= 200 | 117.7 | 156.3 | 130.0 | 101.5 |
| Wake-up at 1.62 V, code 7 and Vtune 0.62 V, code 3 and 0.4 V (ns) | <= 200 at ff_hot | | | | 120.7, 117.3 |
| Supply overshoot at wake-up (%) | <= 10 | 5.14 | 6.08 | 7.49 | 1.60 |
| Power-down current, codes 0 and 7 (uA) | <= 5 at ff_hot | | | | 1.046 |
| Phase noise at 1 MHz, model (dBc/Hz) | <= -118 at tt and ss (-123 stretch) | -119.17 | -121.20 | -119.73 | -117.70 |
| Model mid-tune frequency error (%) | <= 0.5 | 0.012 | 0.083 | 0.101 | 0.085 |
| Low-frequency tail noise through pushing (dBc/Hz) | <= -126 at tt and ss | -130.2 | -135.1 | -135.0 | -127.3 |
| Core loop gain, code 7, Vtune 0.2 V | >= 3 at ss_hot | | | 3.20 | |
| Largest settled device voltage (V) | <= 2.05 | 1.915 | 1.741 | 1.746 | 2.011 |
| Largest settled junction forward bias (V) | <= 0.3 | 0.022 | 0.021 | 0.028 | 0.026 |

The image-rejection statistic meets the 36 dB stretch row at every corner,
with 1.87 dB to spare at ff_hot. Every wake is judged against the frequency
at the varactor gates' DC state, which lies within 0.12 mV of vb at every
corner, and the two wake-up rows at ff_hot and 1.62 V are the project's own.

The drawn block's own configuration, `signoff/whelm_quad.toml`, ended SIGNOFF
PASS in the same run. Its figures are listed in the following table.

| Figure | Row limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Image rejection at the filter outputs (dB) | >= 30 | 64.35 | 59.91 | 52.31 |
| DRC (Magic and KLayout), LVS | clean, matched | pass | | |
| Area (um2) | | 40,509 | | |

Phase noise is the model's sum over the oscillation cycle at code 3 and
Vtune 0.4 V, held at tt, ss_cold and ss_hot (ff_hot is printed). The
stretch row of -123 dBc/Hz is missed at every corner, because the core and
tank alone lie between -120.1 and -122.7 dBc/Hz there, most of it the
pair's noise near the peaks of the swing. Every 1.8 V device stays within
2.05 V between its terminals in the settled oscillation and has no junction
forward-biased by more than 0.3 V (rows device_stress and junction_forward,
start-up bench, every corner). The tuning port has a DC slope and, above the
varactor gates' corner near 11 kHz, a slope 0.88 to 0.91 times as large
(datasheet, section 4).

## 3. Set-up and use

The project needs ngspice, Magic, netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT`, the sign-off command `signoff`, and a Python 3 with the venv
module (Debian's python3-venv). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

The Makefile builds its own Python environment under `build/venv` from
`requirements.txt` and runs every script from it, because a system Python may
refuse pip installs (PEP 668). On a fresh machine the main job (the macro
bench at tt, printing frequency, I/Q phase, LO amplitude and image rejection)
runs with

```
make macro
```

and the measurement tests pass with

```
make test
```

`bash .ci/run` installs what is missing, runs the tests, draws the layout
from source, runs `signoff run` on every configuration in `signoff/`, and
prints the pending list. `make bench BENCH=quad CORNER=ss_hot` runs one bench
at one corner, and `make layout` writes `build/layout/whelm_quad.mag` and
`.gds` (`make layout_plot` redraws `doc/whelm_quad_layout.png` from it).
`make crossings` and `make crossings_mismatch` run the benches at the five
crossing corners of `crossings/whelm_crossings.toml`, outside CI. After `make
signoff`, `make plots` redraws the datasheet's PNGs in `doc/plots/` and `make
records` writes the model's full tuning curves and phase noise against
offset to `doc/model_records.rst`, both from `build/signoff/whelm` (or from
`RUN=FOLDER`).

Raw files are read with spicelib (1.6.4 was used), in its ngspice dialect. The
measurements are in `whelm/`: frequency from interpolated zero crossings over
at least 20 cycles, fundamental phasors by DFT over whole cycles, I/Q phase and
amplitude ratio, image rejection with its sign (Q lagging I is the wanted
sequence), and settling time.

## 4. Run time

Every bench runs one ngspice thread, and every Python script one BLAS thread.
The whole of `.ci/run` was timed with `/usr/bin/time` (user plus system) in a
clean clone with an empty HOME, on one host (AMD EPYC, CPU family 25 model 1,
8 cores under KVM), before and after the sign-off was shortened, and again
once the tank was AC-coupled and the phase noise taken over the cycle. The
varactor gate reset's change was timed on another host of the same kind,
where the previous landing ran twice for comparison. The figures are listed
in the following table.

| Run | Host | Core-seconds | Wall time on 8 cores |
|---|---|---|---|
| `.ci/run` before the shortening | first | 7,929 | 20 min 25 s |
| `.ci/run` after the shortening | first | 3,118 (39.3 %) | 8 min 34 s |
| `.ci/run` with the AC-coupled tank | first | 3,229 (103.6 % of 3,118) | 8 min 45 s |
| the same, run again | second | 4,145 and 4,453 | 11 min 26 s, 12 min 21 s |
| `.ci/run` now | second | 4,086 and 4,269 (91.8 to 103.0 % of the two above) | 11 min 43 s, 12 min 33 s |

The time of each bench was measured before the shortening and after it as
the sum of its runs' times in the CI runs. Now it was measured with
`signoff sim` of that bench at its corners in the clean clone of the CI run,
four runs side by side and two benches at a time, and a planted fault's
reruns are taken as the same bench's share of its corners. The figures are
listed in the following table.

| Bench | Before (s) | After the shortening (s) | Now (s) | Runs per sign-off |
|---|---|---|---|---|
| quad | 4,473 | 1,688 | 1,536 | 30 samples at 4 corners |
| wake | 1,231 | 361 | 394 | 4 corners |
| startup | 563 | 329 | 378 | 4 corners |
| tune | 495 | 275 | 307 | 4 corners, one to three codes each |
| model | 706 | 245 | 272 + about 204 | 4 corners, and at tt, ss_cold and ss_hot once more for its planted fault |
| macro | 266 | 114 | 107 + about 27 | 4 corners, and once more at tt for its planted fault |
| pd | 89 | 2 | 6 | ff_hot, codes 0 and 7 |
| loop_gain | 1 | 1 | 4 | ss_hot |
| filter | 45 | 40 | about 40 | tt, ss_cold, ff_hot, drawn block |

The tank-cell run that finds the varactor gates' DC state adds about 4
core-seconds to each wake run, and the two wakes at 1.62 V about 33
core-seconds each (`signoff sim` on the second host). The quad bench is
about half of the sign-off, at some 13 s a sample (20 to 45 ns of transient
at a 4 ps step). It now trips the bias one-shot with a
bench current once its search has held Vtune for 4 ns, which paid for the
model bench's phase noise over the cycle. The budget is at most 110 % of the
3,118 core-seconds after the shortening, on the same host, and the second
host ran the previous landing 1.33 to 1.43 times slower than the first. A slower host of
this kind took 21,883 core-seconds for the version before the shortening,
2.8 times this host's, so the present sign-off needs about 9,000
core-seconds there, some 75 minutes on two cores against CI's 120. `start_noise`
holds no row and is run by hand with `make bench BENCH=start_noise`, and
the crossings and the armed quad comparison (`checks/quad_armed.toml`) run
outside CI.
