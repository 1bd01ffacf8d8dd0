<!-- ======================================================================= -->
<!-- failures.md  design failures met, with cause and fix                    -->
<!-- ======================================================================= -->

# WHELM design failures

Each entry names the block, what failed, its cause and the fix. Figures are
from schematic runs of the block's own trial bench at the corner named.

## 1. whelm_quad

1.1 Replica tank off frequency. With 1.76 pF of bench capacitance per side the
tank peaked at 1.924 GHz (tt), because the filter's input load and the coil's
0.41 pF had been underestimated. The bench capacitance was raised to 1.845 pF,
which gives 1.897 GHz.

1.2 Gate divider ratio low. The divider came out at 0.776, because a follower
with a gain of 0.73 bootstraps less of its Cgs than assumed. The shunt MIM was
reduced from 93 to 74 fF, which gives 0.796.

1.3 Replica tank amplitude low. A 2.1 kOhm loss resistor standing for the pair
and varactors gave 0.81 V differential peak (loaded Rdiff 324 Ohm). It was
raised to 2.5 kOhm, which gives 0.83 V.

1.4 Crossing error from the tank's third harmonic. The tank carries 2.2 % third
harmonic, which passes the filter in one sequence and moves the I and Q zero
crossings apart by 0.93 degree at tt and 1.39 degree at ff_hot (filter output,
trapezoidal drive against a sine drive of equal fundamental). A gate resistor
in the divider as a low-pass cut it to 0.62 degree with 300 Ohm but dropped
the output to 0.155 V, below the 0.16 V needed by the limiters, so it was not
adopted. The DFT phase at the filter output is unchanged (89.999 degrees), and
the figure that counts is the phase after limiting, which the ``quad`` bench
measures.

## 2. whelm_core and whelm_tank

2.1 Code 7 span short. With a varactor of W = 90 um code 7 spanned about
97 MHz over Vtune (tt). The varactor was widened to W = 110 um, which gives
109 MHz at code 7 and a peak slope of 153 MHz/V.

2.2 Loop gain short at ss_hot. A pair of W = 120 um gave a small-signal loop
gain of 2.72 at ss_hot, code 7, Vtune = 0.2 V. The pair was widened to
W = 200 um (3.10), and the fixed tank capacitor was cut from 22 to 19.9 um a
side to bring code 3 back to 1.895 GHz.

2.3 Flat varactor C-V. The first C-V run showed a constant 61 fF because the
varactor pins were given out of the kit's d g s b order. With the order
corrected a W = 100 um device moves from 423 to 101 fF.

2.4 Trial decks run before they were written. A parallel batch started the
odd-code decks while the generator was still writing them. The decks are now
written first and run two at a time.

## 3. whelm_cml

3.1 Chain gain short. With an input pair of W = 10 um the three-stage chain
gave a small-signal gain of 8.3 at ss_hot (7.4 at tt), because the pair has
only 4 mS at 1 mA there. The pair was widened to W = 30 um with loads of about
363 Ohm, which gives 19.1 at ss_hot.

3.2 Chain phase sigma high. With one load resistor per side the chain's phase
sigma was about 0.08 degree (tt, 10 seeds), because res_high_po mismatch is
dominated by its heads. Each load is now two w = 5.73 um resistors in
parallel, which gives 0.029 degree.

## 4. whelm_bias

4.1 No PMOS headroom at ss_cold. A self-biased cascode on pfet_01v8 of L = 1 um
(VSG 1.28 to 1.45 V) put the iref pin near 0.1 V. The cascode is now a
low-voltage cascode whose gate comes from a separate tracking leg, so the pin
sits at the mirror line (0.31 V at ss_cold).

4.2 Mirror currents low at ss_cold. A plain cascode gate at 0.2 vdd left only
0.22 V across the mirror and the currents fell 6 to 11 %. The tracking
cascode leg and an L = 2 um NMOS bridge bring them within 10 %.

4.3 Slow wake-up. The bias lines took 62 to 74 ns to settle after en rose,
because 50 uA slews about 4.5 pF of gate from vdd and the first PMOS kick
weakened near its own threshold. A sense copy and inverter now drive an NMOS
kick on each PMOS gate line, and the slowest line (vbn_core) settles in 33 ns.

4.4 Core current low at ss_cold. The core tail runs 9.3 % low at ss_cold,
because the reference sink delivers 47.6 uA and the bridge output loses 3.7 %
at its low VDS. This stays open, inside 10 %.

## 5. Benches

5.1 Tuning code with little room. The first code search stopped at the first
code that covered 1.87 to 1.92 GHz, which at ff_hot was code 3 with 2.3 MHz
left at the low end and at ss_hot code 2 with 4.6 MHz at the high end. The
search now takes one more code toward the tighter end when either end has
less than 10 MHz, and keeps the code with the widest room (code 4 at ff_hot
with 21 MHz, code 1 at ss_hot with 30 MHz).
