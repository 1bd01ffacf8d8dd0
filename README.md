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
corners and temperature, so image rejection needs no trim.

## 1. Block diagram

The signal path and the bias lines are shown below.

```
 iref ──► whelm_bias ──vbn_core──► whelm_core (pair, tail, tail cap) ◄──► tank_p / tank_n ◄── whelm_coil x2 (to vdd)
  en  ──►    │                                      ▲
             │                                      └── whelm_tank (varactors, 3-bit bank) ◄── vtune, b0 b1 b2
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
| en | in | enable, active high, CMOS levels |
| vtune | in | 0.2 to 1.6 V, through the loop filter's 1 kOhm |
| b0, b1, b2 | in | band code, binary; a higher code lowers the frequency |
| lo_ip, lo_in | out | I, differential CML, into one mixer switch pair |
| lo_qp, lo_qn | out | Q, differential CML, lagging I by 90 degrees |

## 2. Results

Every figure below comes from `signoff sim signoff/whelm.toml BENCH --corner C`
on the schematic, with junction areas and estimated wire loads. No block is
drawn yet, so no figure comes from an extracted layout, and the model is not
built. The quad figure is mean minus three sigma of 30 fixed-seed mismatch
samples. Tuning is given at the band code that the tune bench chose.

| Figure | Row limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| LO frequency at code 3, Vtune 1.0 V (GHz) | | 1.8936 | 1.8841 | 1.8555 | 1.9013 |
| I/Q phase, macro (deg) | 87 to 93 at tt | 89.30 | 89.05 | 89.68 | 90.01 |
| LO amplitude, smaller of I and Q (V peak diff.) | >= 0.4 | 0.844 | 0.879 | 0.933 | 0.753 |
| Tank amplitude (V peak diff.) | | 1.115 | 1.074 | 1.059 | 1.123 |
| Supply current (mA) | <= 40 at tt | 20.57 | 19.15 | 19.60 | 21.54 |
| Start-up, smallest LO amplitude (V) | >= 0.4 | 0.841 | 0.876 | 0.930 | 0.751 |
| Band code used for tuning | | 3 | 2 | 1 | 4 |
| Frequency at Vtune 0.2 V (GHz) | <= 1.87 | 1.837 | 1.823 | 1.829 | 1.849 |
| Frequency at Vtune 1.6 V (GHz) | >= 1.92 | 1.957 | 1.945 | 1.950 | 1.962 |
| Largest KVCO (MHz/V) | <= 250 | 149.7 | 159.3 | 146.2 | 151.5 |
| Image rejection, quad bench (dB) | >= 30 (36 stretch) | 41.71 | 42.64 | 42.98 | 41.50 |
| Wake-up to 0.1 % and 90 % (ns) | <= 200 | 40.2 | 38.4 | 43.3 | 41.7 |
| Power-down current (uA) | <= 5 at ff_hot | | | | 0.206 |

Phase noise and the model's agreement with the transistors are not yet
judged, because the model is not built. Both rows stand in `signoff/pending`
with every other part that is still open.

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
`.gds`.

Raw files are read with spicelib (1.6.4 was used), in its ngspice dialect. The
measurements are in `whelm/`: frequency from interpolated zero crossings over
at least 20 cycles, fundamental phasors by DFT over whole cycles, I/Q phase and
amplitude ratio, image rejection with its sign (Q lagging I is the wanted
sequence), and settling time.

## 4. Run time

Every bench runs one ngspice thread. The core-seconds of each bench at tt were
taken from `/usr/bin/time` around `signoff sim signoff/whelm.toml BENCH
--corner tt` and are listed in the following table.

| Bench | Core-seconds at tt | Runs per sign-off |
|---|---|---|
| macro | 17.7 | 4 corners, and once more for the planted fault |
| startup | 44.1 | 4 corners |
| tune | 31.0 (one band code) | 4 corners, one to four codes each |
| quad | 158.1 (30 samples) | 4 corners |
| wake | 33.3 | 4 corners |
| pd | 28.4 | ff_hot |
| start_noise | 1.5 | none, no row uses it |
| tail_noise | 1.6 | none, no row uses it |
| pushing | 35.8 | none, no row uses it |

With up to three band codes at the slow corners the whole sign-off comes to
about 1,330 core-seconds. On 8 cores it is bounded by the longest single run
(a three-code tune, about 90 s) and is estimated at under 5 minutes of wall
time, against a budget of 25 minutes. The benches without a row are run by
hand with `make bench BENCH=NAME`.
