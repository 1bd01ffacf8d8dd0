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

1.5 Wire loads estimated ten times low. The schematic carried 3 fF on each
filter node and 10 fF on each follower output. The extracted layout gives 62
to 77 fF per stage node (44 to 58 fF of it to vss) and 104 fF on each
follower output, on top of the 12 to 24 fF per resistor end that the
res_high_po model itself holds. The full-length met2 tracks with their vss
shields, the met5 capacitor stubs and the poly contact heads make up the
difference, and two 5.73 um units (11.46 um) carry 31 % more model
capacitance than one 10 um resistor of the same value. The filter output at
tt fell from 0.143 V (schematic) to 0.079 V (extracted), 5.1 dB lower. This
was accepted, because the limiter chains still limit (macro lo_amp_v 0.810 V
at tt and 0.884 V at ss_hot on the extracted whelm_quad).

1.6 Phase order alone did not give equal coupling. The first extraction, with
units abutted in one guard ring per row and no shields, gave 41.3 dB at the
filter outputs at tt against 79.1 dB for the schematic. In an A B C D D C B A
row the neighbours are A-B, B-C, C-D and D-D, never D-A, so the lateral
coupling between neighbouring units differs from phase to phase. Every
resistor unit now has its own guard ring, with met1 vss shields at every unit
boundary, met5 vss shields at every capacitor column boundary, met3 shields
between active capacitor units, and the coupling capacitors under the
resistor block. The filter bench then gives 64.4 dB at tt, 59.9 dB at ss_cold
and 52.3 dB at ff_hot, and the four output-node capacitances lie within
0.23 fF.

1.7 A better filter read as a worse statistic. With the filter resistors
changed to 5.73 um units, the replica-tank bench's phase sigma fell from
0.078 to 0.060 degree, but mean minus three sigma of image rejection fell
from 41.7 to 39.1 dB (tt, 30 samples, schematic). The nominal phase had moved
closer to 90 degrees, and image rejection in dB spreads more the closer it
is to ideal. No change was made. The phase and amplitude sigmas are compared
as well as the dB statistic.

1.8 Follower end dummies kept by LVS. A dummy finger with drain and source on
the vdd strip and its gate at vss is not shorted on every terminal, so LVS
counted one more nfet_01v8 in the layout. The two dummies are now listed in
the schematic.

1.9 Met4 over a MIM top plate. The generator draws the top plate as one
contact under met4, so met4 drawn over it from the parent cell fails Magic's
rule against contacts that partly overlap between cells. The script's met4
only abuts the top plate's edge, and every via4 sits outside the unit.

1.10 The extracted whelm_quad loads the tank more. At the macro bench's fixed
Vtune the frequency moved from 1.8820 to 1.8718 GHz at tt (schematic against
extracted). Together with 2.5 this moved code 3 off its centre, which 2.6
restores.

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

2.5 Frequency moved down by the larger tail. The degenerated tail with three
MIM tail capacitor units and its larger junctions put code 3 at Vtune 1.0 V at
1.8776 GHz instead of 1.8936 GHz (tt, schematic).

2.6 Code 3 off centre. With 2.5 and the extracted filter (1.10), code 3 at tt
tuned 1.8136 to 1.9286 GHz and the tune bench needed a second code. The fixed
tank capacitor was cut from 19.9 to 18.9 um a side, which gives 1.8392 to
1.9581 GHz at code 3 and 1.895 GHz at Vtune 1.00 V (tt, extracted filter).

2.7 Tail noise read low by its own bench. The first tail-noise bench held both
tank nodes at vdd - 0.25 V behind 100 Ohm, so the tail sat at VDS 0.39 V,
near triode, and read 46 pA/rtHz (tt). With the tank at vdd, where the coils
hold it, the same L = 1 um tail gives 78 pA/rtHz, which is -117.6 dBc/Hz
through -23.8 MHz/mA, not -122.3. The bias_pn noise deck now ties the tank
nodes to vdd through a 0 V ammeter.

2.8 Degeneration lost at 1 MHz. With 3.6 pF of MIM on the filtered node the
tail gates followed their own sources through their 20 pF of Cgs, so the
source degeneration hardly acted at 1 MHz (21.2 pA/rtHz against 17.6 pA/rtHz
with the gate held by an ideal capacitor, tt). The filter capacitor must hold
the gate against the source as well as against ground, so it was raised to
21.6 pF of MIM.

2.9 Tail noise budget missed at the tuning point. With 5.4 pF of filter MIM
the tail gave 20.5 pA/rtHz, -129.2 dBc/Hz through the -24.0 MHz/mA of Vtune
1.0 V, but -128.0 dBc/Hz through the -27.5 MHz/mA of the 1.895 GHz point
(Vtune 1.12 V at that time, tt). Pushing grows with Vtune, and the budget
had been checked at the old point. The filter MIM was raised to 21.6 pF
(17.6 pA/rtHz, -129.3 dBc/Hz).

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

4.5 One-shot RC spread wider than its window. An RC delay into a plain CMOS
inverter gave 82 to 160 ns over tt, ss_cold, ss_hot, ff_hot and ff at -40 C,
a ratio of 1.95 against 190/120 = 1.58, because the RC itself spans 0.76 to
1.28 of typical there. A PMOS-threshold detector compensated the process but
grew with temperature (122 to 211 ns). The delay node now falls from vdd into
a weak NMOS detector with a resistor load, so the pulse grows as
ln(vdd / Vtrip) and the ff corners' higher supply offsets their low RC (152 to
162 ns in the one-shot trial deck).

4.6 Proportional kick released late. The first proportional kick left the
mirror line 34 mV below its final value at ff_hot (vbn_sf 6 % above final),
because the sense node charged slowly and the falling line coupled into it
through the sense device's Cgd. Each kick now drives through 10 kOhm (5 kOhm
on the core line) and is gone by a fifth of the final sense current, and no
line goes more than 0.2 mV past its final value at ff at -40 C or at ss_hot.

4.7 No headroom for a cascoded core output. With 0.3 V of degeneration the
tail gate sits near 1.35 V at ss_hot, and the cascoded PMOS output of the core
mirror had no room. The core output has no cascode (its reference leg keeps
one), and its VSD is 0.27 V at ss_hot against a VDSAT of 0.20 V. Narrower tail
units (160/4 um) drove it into triode, so the 240/4 um units stay.

4.8 Tail current low at ss_cold. With a 1:2.5 bridge the tail ran 3.64 mA at
ss_cold, because the reference sink delivers 47.7 uA there and the bridge
output loses 4 % at its low VDS. The bridge PMOS is now 1:2.6, which gives
3.76 mA at ss_cold, 4.04 mA at tt and 4.08 mA at ff_hot.

4.9 Filter capacitor too slow to charge. 21.6 pF of filter MIM left the tail
gate 14 mV short at 160 ns (ss_hot) from a 1 mA diode, with 20 mV across the
first bypass switch while charging. The diode is now two tail units at 2 mA
(1.3 mA more supply current at tt) and the bypass PMOS is 100 um wide.

4.10 Settled reference moved by the oscillation onset. A settled run started
with en high at the operating point read 0.5 % more supply current and about
2 MHz lower frequency than the end of every wake at ss_hot. At the balanced
operating point the tail node sits 0.2 V lower, and the step as the
oscillation builds moved the filtered tail gate 15 mV, an offset that would
take some 100 us to decay. In a real wake the oscillation builds while the
bypass holds the gate, so the settled run, the pushing runs and the tune
bench arm the bypass at the operating point with an initial condition on the
one-shot's delay node.

4.11 RC one-shot short at a crossing. The one-shot of 4.5 ended 75 ns after
en at ss, 1.62 V, 85 C with res and cap low, while vbn_core needs about
114 ns there, and the 2 MOhm filter then held the tail 6 % low. The macro ran
21 MHz high and the wake bench found no settled window. The same cell gave
237 ns at ss, -40 C, 1.98 V and 297 ns at ff, -40 C, 1.98 V with res and cap
high. Its supply term had been fitted to the locked corners, where a high
supply always comes with a low RC. Taking the pulse each corner needs as its
0.5 % tail settling plus 8 ns, a pulse of k RC needs k of at least 0.403 at
ss_hot_rc_low and at most 0.369 at ss_hot to end by 190 ns, and these two
corners differ only in the passives, so no RC delay fits. The one-shot is now
a 1.8 pF MIM ramp charged by a 14 uA copy of the mirror line into an NMOS
detector near its zero temperature coefficient, a pulse of C Vgs / I with no
resistor or supply in it (121.6 to 174.7 ns over the nine corners).

4.12 Detector choices for the ramp. A PMOS detector on a falling ramp needs
1.1 to 1.5 V of VSG, so at 1.62 V the ramp had to fall into the sink's triode
region before it tripped (ss_cold). A common-gate NMOS detector sensing the
ramp against vdd grew with supply through its body effect (246 ns at
ss, -40 C, 1.98 V against 234 ns at ss_cold). The detector is now an NMOS with
its source at vss on a rising ramp.

4.13 Ramp arming through the old node. The benches arm the bypass with an
initial condition of vdd on ``delay``, while a rising ramp is armed at 0 V.
The node named ``delay`` is now the ramp's reset, high while en is low, so
the same initial condition arms the new one-shot.

## 5. Benches

5.1 Tuning code with little room. The first code search stopped at the first
code that covered 1.87 to 1.92 GHz, which at ff_hot was code 3 with 2.3 MHz
left at the low end and at ss_hot code 2 with 4.6 MHz at the high end. The
search now takes one more code toward the tighter end when either end has
less than 10 MHz, and keeps the code with the widest room (code 4 at ff_hot
with 21 MHz, code 1 at ss_hot with 30 MHz).

5.2 Oscillator start delayed past the tune bench's first hold. With the tail
bias settling in 100 to 150 ns after en, the tune deck (en rising at 2 ns,
first hold ending at 50 ns) had no oscillation in its first window. The tune
deck now starts with en high at the operating point and the bypass armed
(4.10), and the wake bench covers bias settling.

5.3 Time step collapsed at source corners. The tune deck stopped at its first
Vtune step at 50 ns with "timestep too small", and 4 of 120 mismatch runs of
the quad bench stopped the same way. The corners of the Vtune and en PWL
sources fell on the 10 ps sample grid of the trrandom start-up source, so two
breakpoints lay about 1e-23 s apart. Every PWL corner now sits 5 ps off that
grid.

5.4 Coarse Vtune staircase in the quad bench. The tuning curve at one code is
S-shaped (about 15 MHz/V below 0.5 V, 150 MHz/V near 1.0 V and under 20 MHz/V
near 1.6 V at ss_hot), so linear interpolation between five steps 0.35 V
apart left up to 5.2 MHz of error. The staircase has seven steps placed closer
where the curve bends, and the final run is corrected up to twice by false
position when it lands more than 2.5 MHz off.

5.5 First staircase step read during start-up. The start-up time from the
operating point depends on the first noise samples, so a fixed window read
the first step 2.4 MHz low in one ff_hot sample. The first hold is 22 ns and
its window opens 4 ns after the tank first reaches 0.5 V differential.

5.6 Extracted filter slowed the quad bench. The extracted whelm_quad splits
every finger into its own device and adds about 150 capacitors, so the quad
deck took 48.7 core-seconds at tt against 31.1 on the schematic. Seven
staircase steps, 15 ns holds after the first and a 32 ns final run bring it
to about 42 core-seconds. A step limit on the staircase alone was slower
(84 core-seconds).

5.7 Systematic phase error above budget before re-centring. With code 3
running near Vtune 1.2 V at tt and code 2 at the slow corners, the quad
bench's nominal phase lagged 90 degrees by 1.17 (tt) to 1.86 degrees
(ss_cold), above the 1.0 degree budget, and the error followed the third
harmonic at the follower outputs. With code 3 re-centred (2.6) every corner
runs at code 3, and the mean phase error of 30 samples is 0.54 degree at tt
and 0.47 degree at ss_cold in CI. No low-pass was added to the follower
divider.

5.8 Wake judged at the reset's level. The settled run was read just after
its own release, where the gates sit at the level that the reset leaves,
as in every wake, and no run looked further than 16 ns past the release.
The gates' walk to a DC state away from vb (8.11) was therefore invisible,
and CI held ff only at 1.98 V. The wake bench now finds the gates' DC state
from a tank-cell run at trial gate levels, carries the settled frequency
there through the gates' measured sensitivity, and judges every wake
against that frequency.

5.9 A wider stop held a code at its end. Under the bypass the gates now relax
over 30 ns, so the quad search's points there are still moving, and a 4 MHz
stop cost ff_hot one more point a sample. With a 6 MHz stop, 4 of 30
samples at ff_cold took code 4 at Vtune 0.2 V 5.9 to 6 MHz above the
target, and the search after the release stayed at 0.2 V, 4.4 to 5.8 MHz
above 1895 MHz, and failed with too_many_steps (crossings mismatch run). A
point at an end of the range that needs Vtune beyond it now has to lie
within the final 1 MHz, so the code moves on, and all 30 samples at ff_cold
passed (38.76 dB).

5.10 First tank-cell decks for the gates' DC state. Gates held through
1 uH rang with their 3.4 pF for tens of nanoseconds, and the hold's mean
current read tens of nanoamperes off. Gates forced by voltage sources
carried the full capacitive current, some 18 mA peak, whose mean over whole
cycles read 0.2 to 0.8 uA off at a 2 ps step. A drive that started at the
tank's peak charged each gate some 0.45 V off vb, as in 8.7. The deck now grows
the drive from the tank's DC over 2 ns, starts the floating gates at each
trial level by an initial condition, and reads the mean current from vb,
the gates' only DC path, which is clean to a fraction of a nanoampere.

## 6. Model

6.1 Pure-sine swing put the model 1.4 % low. With every block driven by a
sine of the measured amplitude, the tank capacitance came out 65 fF per side
high and the mid-tune frequency 1.869 GHz against 1.8948 GHz on transistors
(tt). A whole-macro deck driven by the same sine showed the same excess, so
the fault lay in the drive, not in the blocks. The tank carries 42 mV of
second harmonic in common mode and 13 mV of third, which lower the core's
capacitance by about 45 fF. The blocks are now driven by the simulated
waveform, DC and five harmonics on each side.

6.2 Quasi-static sweep of the core and followers. Small-signal AC at
quasi-static tank voltages gave the core a negative capacitance near its
balanced point and 6.9 pF where a pair device sits in triode with the tail
capacitor behind it, and left the AC-coupled followers at their bias point.
The tail node cannot follow a quasi-static sweep at f0. The core and
followers are driven in a transient instead.

6.3 Varactor capacitance without the loop-filter resistance. The swing
average of the quasi-static C-V matched a driven tank cell with Vtune held
ideal (1338.1 fF against 1338.2 fF at 1.0 V), but the macro feeds Vtune
through 1 kOhm, and the even harmonics bounce the vtune node by 77 mV at 2f0.
That removes 11.6 fF at 1.0 V, and the model stayed 0.29 % low at tt and
0.39 % at ss_cold against the 0.5 % row. The varactor and fixed part of the
tank cell now come from a driven run with Vtune stepped through its 1 kOhm,
and the C-V serves the band bank alone. The tt error fell to 0.04 %.

6.4 Model KVCO above the transistors. With the swing and harmonics of the
tuning point held at every Vtune, the model's slope at 1.0 V is 178 MHz/V
against 143 MHz/V on transistors (tt), because the real amplitude grows from
0.569 V to 0.624 V across the range and the core's capacitance follows it.
The loop-filter term now uses the transistor KVCO at the tuning point, from
two 50 mV steps at the end of the model bench's macro run, and the model's
own slope is printed beside it.

6.5 A planted fault that nothing caught. The 12 MIM units of the vbn_core
low-pass were first moved to the diode side of the 2 MOhm string as the
model's fault. The four tail gates bring about 21 pF of their own to
vbn_core, so the filter still worked and the phase noise hardly moved. The
planted fault is the tail capacitor moved to the degeneration node, which
gives -117.2 dBc/Hz at tt against -118.

## 7. Sign-off run time

7.1 A longer time step gave more points. With the start-up noise in 10 ps
samples, raising the quad final run's maximum step from 4 ps to 6, 8 or
10 ps made ngspice cut its step after every sample (0.6, 1.2, 2.4 ps ...),
and the run took 14,300 to 16,000 points instead of 8,000 (tt, 32 ns). A
sample period of exactly 2.5 maximum steps keeps every step whole (20 ps
samples at 8 ps), while ratios of 2, 4 and 5 do not. The 8 ps step moves the
I/Q phase by about 0.07 degree and the frequency by 0.05 %, so only macro,
startup and wake use it.

7.2 A kick on the tank slowed the LO. An initial condition of plus and minus
0.1 V on the tank nodes started the oscillation near its full swing, but the
large first cycles shifted the follower gate bias (50 kOhm into about
0.6 pF) and the output coupling, and the I/Q phase wandered by 0.05 degree
for more than 80 ns (tt). From the operating point the seeded noise start
reaches full swing in 8 to 9 ns and settles within 0.002 degree by 11 ns, so
no bench uses a kick.

7.3 Unarmed quad bench off the settled state. Started unarmed, the growing
swing lifts the filtered tail gate by up to 8.4 mV (ss_hot), and the I/Q
phase of every sample there came out 0.018 to 0.027 degree below a run armed
from the foot of the ramp and measured after its release. Mean minus three
sigma moved by 0.48 dB at ss_hot and 0.25 dB at ff_hot, more than a tenth of
the image_rejection margin. The quad bench now arms the bypass with the ramp
preset to 0.73 V, so it holds vbn_core for 28 to 45 ns.

7.4 Ramp preset above the detector's trip. A preset of 0.95 V left the
bypass off at ff_hot, whose detector trips at 0.93 to 0.94 V at its
operating point. The quad and wake benches preset 0.73 and 0.75 V, and both
fail when the bypass is not conducting at the start.

7.5 Bypass released before vbn_core had settled. With the ramp preset to
0.85 V the bypass released 27 ns into the run at ss_hot, and the I/Q phase
was 0.003 degree below the run armed from the foot of the ramp, because the
tail gate settles through the bypass with a time constant of about 10 ns.
From 0.70 V (release at 32 to 49 ns) the two agree within 0.001 degree at
every corner.

7.6 Unarmed wake reference. A settled reference run started unarmed read the
wake-up 3.7 ns late at ss_cold and 7 ns late at ss_hot, because its tail gate
kept the step of the growing swing. With the ramp preset to 0.75 V it agrees
with a reference armed from the foot of the ramp within 0.13 ns at every
corner.

7.7 Phasor grid beating with the step. At an 8 ps step the 64-point phasor
grid beat with the 66 time points of each LO cycle, and the I/Q phase moved
by up to 0.06 degree from window to window. The phasors of macro, startup,
wake and quad now use 256 points a cycle (at 4 ps the change is at most
0.0007 degree).

7.8 Stop conditions are levels. A `stop when` on the bypass falling fired
at t = 0, where the bypass of a run from power-down is still low, and a
`resume` stopped again at once while the old condition still held. The decks
stop on the rise first and delete every condition before resuming. A
`resume` after the run has reached its end restarts it, so every pause lies
before the end time.

7.9 Band code changed in mid-run. Switching the band code with `alter`
inside the quad search left a bank node that turns off settling through its
37 kOhm holder for tens of nanoseconds, still 0.7 MHz and 0.009 degree off
20 ns later. A new code starts a new transient from its own operating point.

## 8. Tank inside its ratings

8.1 Varactor C-V transition moved down. With the gates at vb = 0.72 vdd the
varactor's inversion-to-depletion transition centres near Vtune 0.55 V at tt
and 0.4 V at ss_cold, and the curve is flat above 1.2 V. The first AC-coupled
varactor (W = 150 um, Cc = 2.8 pF) spanned only about 97 MHz at ss_cold. The
varactor was sized by the span at ss_cold (W = 145 um with Cc = 2.74 pF, after
a trial at 165 um that brought the largest KVCO to 215 MHz/V there) and the
fixed capacitance moved so that code 3 holds 1.895 GHz near 0.7 V at tt.

8.2 Two gate levels flattened nothing. Half of each varactor on vb and half
on vmid gave a larger peak slope for its span (0.148 against 0.142 of the
span a 0.1 V step at tt), because vmid put the second transition below
Vtune 0.4 V. One level at 0.72 vdd was kept. KVCO at the nominal point stays
near 155 MHz/V, above the 120 MHz/V aim, since the span that ss_cold needs
sets it.

8.3 Gate reset rectified the swing. A PMOS reset switch of W = 4 um behind
2.2 kOhm left the gates' average 4 to 7 mV under vb while closed, and 20 mV
with no resistor, because the switch's square law rectifies the coupled swing.
A switch of W = 20 um behind 3 kOhm of res_high_po holds the average within
2 mV at tt, but at ss_cold, where vb is 1.17 V and the body sits at vdd, the
standard-threshold switch had so little overdrive that the gates sat 40 to
56 mV under vb and the wake bench never settled. A pfet_01v8_lvt switch
(W = 20 um, L = 0.35 um) holds them within 2 mV at ss_cold and 0.5 mV at
ff_hot, and its channel charge adds 2 to 6 mV at the release.

8.4 Slow release made it worse. Opening the switches through 100 kOhm, to
average the release over some ten cycles, left the gates 18 to 24 mV under vb,
because the switch passed through weak inversion with the whole swing across
it. Driven from bypass_n directly, the release leaves 2 to 4 mV that depend
on the phase of the swing at that instant.

8.5 Reset path seen by the frequency. While closed, the reset path's loss and
the switch node's capacitance pull the frequency 0.2 to 0.45 % off its open value,
so the wake-up now settles at the one-shot's release. A larger resistor or a
smaller switch trades this against the reset's 12 ns time constant and the
rectification of 8.3.

8.6 Stiff reference shorted its own taps. One stiff string with both taps put
its 0.7 kOhm middle resistor across the always-on string's vb to vmid section,
so in power-down vmid sat at vb (1.23 V at tt). vb and vmid now have stiff
strings of their own, switched at both ends.

8.7 Driven varactor started off its mean. The model's varactor run played the
tank waveform from a sine at its peak, so the operating point charged the
gates with the tank 0.59 V off its mean: gate_p averaged vb - 0.51 V, gate_n
vb + 0.51 V, and the model read 0.98 % high. The drive now grows from the
tank's DC over 2 ns.

8.8 Slow corners out of codes. Raising vb by 47 mV (8.6) and the fixed
capacitance by 23 fF moved both slow corners to code 0, the last one. The
fixed capacitance was cut to 17.7 um a side.

8.9 Quad search fought the gates' relaxation. With the reset closed through
the search, the gates relax for some 36 ns after every Vtune move, so the
search took points that were still moving: not_monotonic at ff_hot,
too_many_steps at ss_hot, and at tt and ff_hot the window after the release
read 8 MHz under 1.895 GHz. The search under the bypass now aims 0.4 % high,
stops within 4 MHz and takes the guessed slope where a drifting secant turns
negative (6 of 30 samples at ff_hot failed on it with a 2 MHz stop), and a
second search after the release, where a move acts within 3 ns, takes the
frequency within 1 MHz.

8.10 Wake windows too close to the release. Each wake ended 13 ns after the
release, but the release now moves the frequency by about 0.4 % over 3 ns,
so at ss_cold and ff_hot the last 20 cycles were not yet settled. Each wake
now runs 16 ns past its release.

8.11 Gate reset leaked at the low supply. At ff, 1.62 V, 85 C the gates'
swing peaks at vdd (1.618 V against vb = 1.159 V at code 3, Vtune 0.4 V),
and the open reset's sw terminal follows it. The pfet_01v8_lvt switch
(W = 20 um, L = 0.35 um) then conducted near VGS = 0 at every peak and
rectified the swing, 85 nA a side at vb. The wake bench put the gates' DC
state 64 mV under vb at code 7, Vtune 0.604 V and 68 mV at code 3, Vtune
0.4 V, and both wakes ended 0.545 % under the frequency of that state. At
tt, 1.62 V, 85 C it lay 16.7 mV under vb (0.127 %), and at ff_hot, code 3,
19.7 mV (0.083 %, inside the row). The candidates below were tried on the
tank cell alone, driven by a sine of 0.58 V a side and opened after 150 ns
closed:

- L = 1 um, W = 40 um. No measurable leakage, but its channel charge left
  the gates 15 to 24 mV over vb at a 0.1 ns release.
- L = 0.5 um, W = 20 and 28 um. Ten times less leakage, still 13 to 15 nA
  at 3 kOhm and 6.7 nA at 6 kOhm.
- 6 and 12 kOhm in place of 3 kOhm, same switch. The sw node's few fF left
  the swing there almost whole, and the leakage fell only to 106 and 84 nA.
- The lvt switch in series with a standard-threshold one. The node between
  them charged from the gates for some 200 ns (2.6 to 5.2 nA), and closed
  at ss_cold the gates sat 5 to 10 mV low.
- The switch's gate bootstrapped from its sw terminal through 64 fF. Closed
  within 0.4 mV of vb, but the switch's own gate step coupled 22 to 28 mV
  onto the gates at the release.

The reset is now a pfet_01v8 of W = 60 um, L = 0.15 um behind 8.6 kOhm.
Its leakage at ff, 1.62 V, 85 C is 0.6 nA for both gates, which puts their
DC state 1.2 mV under vb in the trial deck and within 0.15 mV of vb in the
wake bench at every corner run. Closed, it gives 360 Ohm at ss_cold, under a
twentieth of the resistor, so the gates settle within 3 mV of vb there,
where the narrower standard-threshold switch of 8.3 had failed. The closed
path's pull on the frequency fell from 0.27 to 0.44 % to 0.06 to 0.12 %,
so the quad search under the bypass now aims 0.09 % high.

8.12 The new reset moved the tuning. The wider switch behind 8.6 kOhm shows
the tank less of its node's capacitance, and every corner ran 2.0 to 2.6 MHz
higher at code 3 and Vtune 0.4 V. At ff_hot some quad samples at code 4 then
needed a Vtune below 0.2 V. The fixed capacitance grew from 16 to 16.09 um a
side, which put the wake bench's settled frequency within 0.6 MHz of its
value before the change at tt and ff_hot.

## 9. Core against the noise over the cycle

Each candidate below was judged by the model bench's estimate over the cycle
(WHELM model, section 4) at tt, on the schematic core and tank as they were
before the varactors were AC-coupled, with the extracted whelm_quad. The
starting point gave -118.27 dBc/Hz, with the pair at -122.75, the tail at
-123.88, the coil at -126.16, the loop filter at -127.77 and pushing at
-129.61.

9.1 A 4.5 mA tail bought nothing. The swing rose by 5.6 % (1.122 to
1.185 V at ss_hot), but the tail's own share rose with its current, and the
total stayed at -118.25 dBc/Hz (-118.42 with the doubled tail capacitor of
9.3). The tail stays at 4 mA.

9.2 No tail capacitor let the tail dominate. The pair fell to -128.6 dBc/Hz,
because it no longer works into a stiff source in triode at the peaks, but
the tail's noise then reached the tank unshunted at -117.8, and the total
rose to -116.0 (-116.4 with 4.5 mA). The swing fell from 1.122 to 1.049 V at
ss_hot and the frequency rose by 20 MHz.

9.3 The tail capacitor doubled. At 10.8 pF the tail fell to -128.4 dBc/Hz
and the pair rose only to -122.5, for -119.08 in all (-120.98 at ss_cold,
-119.45 at ss_hot). At 21.6 pF the tail fell further to -133.3, but the pair
rose to -121.6 and the total stayed at -118.99, so the core keeps 10.8 pF.

9.4 A resistor in series with the tail capacitor traded one share for
another. With about 20 Ohm the pair fell to -127.4 dBc/Hz, but the tail rose
to -123.4, the resistor itself added -128.4 and the swing fell by 4 %, for
-119.02 in all. About 40 Ohm gave -118.09. Not kept.

9.5 A resistor in the tail gates failed the pushing row. About 1 kOhm between
the vbn_core filter and the tail gates lets the gates follow the sources at
f0, which lowered the tail's share by 0.8 dB, but the resistor's own noise
at 1 MHz reaches the tail current, and lf_pn_dbc rose from -129.7 to
-125.2 dBc/Hz, over the -126 row. Not kept.

9.6 A wider pair lost swing. With 300 um a device in place of 200 um, the
swing fell from 1.122 to 1.057 V at ss_hot and the frequency by 70 MHz, so
the pair stays at 200 um, which the loop-gain row needs as it is.

9.7 The varactor set the noise along Vtune. With the AC-coupled tank and the
doubled tail capacitor, code 3 at tt gave -117.7 dBc/Hz at Vtune 1.0 V,
-118.18 at 0.7 V, -119.37 at 0.5 V and -120.4 at 0.3 V. Gamma_rms fell from
0.92 to 0.80 and the pushing from -34 to -20 MHz/mA over that range, because
the varactor's amplitude-to-phase conversion changes sign across its C-V
transition and at low Vtune cancels part of the pair's. The fixed
capacitance was cut from 17.7 to 16 um a side, so code 3 holds 1.895 GHz near
Vtune 0.4 V at tt (-119.12 dBc/Hz there). A first cut at 16.55 um (0.5 V) put
ff_hot's 1.895 GHz on the flat foot of code 3, where 9 of its 30 quad
samples failed the search, one asking for a Vtune below 0.2 V.

9.8 The doubled tail capacitor raised the wake-up current's overshoot. It
charges through the pair as the tail current starts, and the supply's
per-cycle peak during the wake-up rose from under 2 % to 5 to 8 % over its
settled value, against the 10 % row.

9.9 The crossings missed the phase-noise estimate at two corners. At
ff_hot_low_vdd and ss_hot_rc_low the model bench's fixed point (code 3,
Vtune 0.4 V) lies at 1.941 and 1.949 GHz, and the estimate reads -117.13
and -117.82 dBc/Hz, against -118 at the corners that the row holds. The
bench does not yet move to the code and Vtune that give 1.895 GHz at each
corner, so the figure there at 1.895 GHz is not known.
