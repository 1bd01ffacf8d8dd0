WHELM impulse sensitivity of the core and tank at the tuning point

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
.param vtune = 0.4
.param code  = 3

* The impulse trains below are written by the model bench from the tuning
* point's frequency: one small charge every few cycles, each a sixteenth of a
* cycle later than the last. The run goes one spacing past the last impulse.
.param stop = 30.005n
.csparam stop = {stop}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}

* ============================================================================
* Macro and its loads
* ============================================================================
Xdut    vdd 0 iref en vtune b0 b1 b2 lo_ip lo_in lo_qp lo_qn whelm

Xref    iref   vbench         iref_sink
Xmix_i  lo_ip  lo_in  vbench  mixer_pair
Xmix_q  lo_qp  lo_qn  vbench  mixer_pair

* loop-filter resistance
Vtset   vtset   0       {vtune}
Rtune   vtset   vtune   1k

* band code and enable through 1 kOhm
Vb0     b0set   0       {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       {vdd}
Ren     enset   en      1k

* ============================================================================
* Start and impulses
* ============================================================================
* A fixed 50 fC kick starts the tank, so the reference run and the two
* perturbed runs are the same circuit with the same start and differ only by
* the impulses, which keep their breakpoints when scaled to zero.
Ikick   xdut.tank_n xdut.tank_p pwl(0 0 10p 1m 60p 1m 70p 0)

* differential charge into tank_p and out of tank_n
.param dm = 0
Idm     xdut.tank_n xdut.tank_p pwl(0 0 20n 0 20.002n {dm * 1.3m} 20.01n {dm * 1.3m} 20.012n 0)

* common-mode charge into both tank nodes
.param cm = 0
Icm_p   0 xdut.tank_p pwl(0 0 25n 0 25.002n {cm * 1.3m} 25.01n {cm * 1.3m} 25.012n 0)
Icm_n   0 xdut.tank_n pwl(0 0 25n 0 25.002n {cm * 1.3m} 25.01n {cm * 1.3m} 25.012n 0)

* No initial condition arms the one-shot, so the bypass stays off as in the
* macro run of this bench.

* ============================================================================
* Run
* ============================================================================
* An 8 ps step keeps the run cheap. The phase is read against a reference
* run with the same steps up to each impulse, so the step's own phase error
* cancels.
.control
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(xdut.xbias.bypass)
tran 4p $&stop 0 8p
write model_isf_ref.raw v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(xdut.xbias.bypass)

alterparam dm = 1
reset
tran 4p $&stop 0 8p
write model_isf_dm.raw v(xdut.tank_p) v(xdut.tank_n)

alterparam dm = 0
alterparam cm = 1
reset
tran 4p $&stop 0 8p
write model_isf_cm.raw v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
