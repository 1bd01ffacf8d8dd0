WHELM tank cell at code 0 driven by the tank waveform over a Vtune staircase

.include benches/fixture.spice

* ============================================================================
* Drive
* ============================================================================
* The tank nodes play the swing of the transistor run at f_ac, and Vtune
* steps through the loop-filter resistance, so the varactors carry the
* even-harmonic bounce of the vtune node as in the macro. Each step lasts
* cycles periods, and the fundamental of the current over its last four
* gives the tank cell's large-signal admittance at that Vtune.
*
* The gate reset stays open, so the varactor gates hold their charge and
* each step couples part of itself onto them. The model bench reads the
* gates' average in each window and moves the point to the Vtune that puts
* it at vb, which is the DC state.
.param f_ac   = 1.895g
.param swing  = 0.55
.param vtune  = 1.0
.param cycles = 12
.param steps  = 1
.csparam stop = {steps * cycles / f_ac}

* varactor gate and bank references, set by the model bench from the macro run
.param vb   = {0.72 * vdd}
.param vmid = {0.6 * vdd}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}

* loop-filter resistance
Vtset   vtset   0       {vtune}
Rtune   vtset   vtune   1k

* band code 0 through 1 kOhm
Rb0     0       b0      1k
Rb1     0       b1      1k
Rb2     0       b2      1k

* references, and the gate reset held open
Vvb     vb      0       {vb}
Vvmid   vmid    0       {vmid}
Vbypass bypass_n 0      {vdd}

* ============================================================================
* Tank drive and sense
* ============================================================================
Vp      tank_p  0       sin({vdd} {swing} {f_ac})
Vn      tank_n  0       sin({vdd} {-swing} {f_ac})
Vtank_p tank_p  cell_p  0
Vtank_n tank_n  cell_n  0

Xdut    cell_p cell_n vtune b0 b1 b2 vb vmid bypass_n vdd 0 whelm_tank

* ============================================================================
* Run
* ============================================================================
.control
save v(tank_p) i(Vtank_p) v(xdut.gate_p) v(xdut.gate_n) v(vb)
tran 1p $&stop 0 1p
write model_varactor.raw v(tank_p) i(Vtank_p) v(xdut.gate_p) v(xdut.gate_n) v(vb)
.endc
.end
