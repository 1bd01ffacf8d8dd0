WHELM tank cell with its varactor gates held at trial DC levels

* ============================================================================
* Drive
* ============================================================================
* The tank nodes play the settled run's waveform, grown from its DC over the
* first 2 ns so that the gates take their charge at the tank's mean, Vtune
* comes through the loop-filter resistance and the gate reset is open, as
* after the one-shot's release. The wake bench's script replaces the lines
* below with that run's frequency, waveform and levels.
.param f_ac   = 1.895g
.param swing  = 0.59
.param vtune  = 0.4
.param vb     = {0.72 * vdd}
.param vmid   = {0.6 * vdd}
.param band0  = {vdd}
.param band1  = {vdd}
.param band2  = 0

* Each run settles for settle and is read over cycles periods.
.param settle = 5n
.param cycles = 16
.csparam read_from = {settle}
.csparam read_to   = {settle + cycles / f_ac}
.csparam stop      = {settle + cycles / f_ac + 0.1n}

* ============================================================================
* Supplies and references
* ============================================================================
Vdd     vdd     0       {vdd}
Vvb     vb      0       {vb}
Vvmid   vmid    0       {vmid}
Vbypass bypass_n 0      {vdd}

* loop-filter resistance
Vtset   vtset   0       {vtune}
Rtune   vtset   vtune   1k

* band code through 1 kOhm
Vb0     b0set   0       {band0}
Vb1     b1set   0       {band1}
Vb2     b2set   0       {band2}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k

* ============================================================================
* Tank cell
* ============================================================================
Vp      tank_p  0       sin({vdd} {swing} {f_ac})
Vn      tank_n  0       sin({vdd} {-swing} {f_ac})

Xdut    tank_p tank_n vtune b0 b1 b2 vb vmid bypass_n vdd 0 whelm_tank

* trial gate level
* Each run starts both gates at vb plus offset and lets them float, as
* after the one-shot's release. They then hold their charge for some 10 us,
* so over a run of a few ns their average stays at that level (less the
* shift of the growing swing), and the mean current from vb, the only DC
* path onto the gates, is the DC current that they draw there. The gates'
* DC state is the level at which it is zero.
.param offset = 0
.ic v(xdut.gate_p) = {vb + offset} v(xdut.gate_n) = {vb + offset}

* ============================================================================
* Run
* ============================================================================
* Trial offsets from vb, in volts, from high to low. The gates' level is the
* sum of the two. A failed measure keeps the 1 V and 1 A it starts from,
* which the script rejects.
.control
set offsets = ( 0.04 0.01 0 -0.01 -0.04 -0.08 -0.16 )
foreach trial $offsets
  alterparam offset = $trial
  reset
  save v(xdut.gate_p) v(xdut.gate_n) i(vvb)
  tran 4p $&stop 0 4p
  let gates = v(xdut.gate_p) + v(xdut.gate_n)
  let level = 1
  let current = 1
  meas tran level avg gates from=$&read_from to=$&read_to
  meas tran current avg i(vvb) from=$&read_from to=$&read_to
  let reference = @vvb[dc]
  echo "trial offset = $trial gates = $&level vb = $&reference current = $&current"
  destroy all
end
.endc
.end
