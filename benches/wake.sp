WHELM wake-up from enable, after a short power-down, and settled

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* Vtune for 1.895 GHz at code 3 and tt
.param vtune = 1.0
.param code  = 3

* ============================================================================
* Enable sequence
* ============================================================================
* en starts at en_start (0 or 1 of vdd), goes to en_mid at t_mid and back to 1 at
* t_end. Each run below sets them, so one deck holds the settled reference run and
* the three wakes.
.param en_start = 1
.param en_mid   = 1
* times sit 5 ps off the 10 ps grid of the noise source
.param t_mid    = 5.005n
.param t_end    = 6.005n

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

* band code and enable, CMOS levels through 1 kOhm
Vb0     b0set   0       {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       pwl(0 {vdd * en_start} {t_mid} {vdd * en_start} {t_mid + 0.1n} {vdd * en_mid}
+                           {t_end} {vdd * en_mid} {t_end + 0.1n} {vdd})
Ren     enset   en      1k

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* Arm the filter bypass at the operating point. From the balanced point the tail
* node steps up by about 0.2 V as the oscillation builds, and without the bypass
* this step moves the filtered tail gate by about 15 mV (ss_hot) for some 100 us.
.ic v(xdut.xbias.delay) = {vdd}

* ============================================================================
* Run
* ============================================================================
* Each wake lasts 280 ns from its rising edge, which covers the bypass one-shot
* at its slowest corner (at most 190 ns) and the settling after its release. The
* settled run is measured after its own bypass has released.
.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune)

* settled reference, en high at the operating point
alterparam en_start = 1
alterparam en_mid = 1
reset
tran 2p 250n 0 4p
write wake_settled.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune)

* wake from a power-down held since the operating point
alterparam en_start = 0
alterparam en_mid = 1
reset
tran 2p 285n 0 4p
write wake_cold.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune)

* wake after 20 ns low
alterparam en_start = 1
alterparam en_mid = 0
alterparam t_end = 25.005n
reset
tran 2p 305n 0 4p
write wake_low20.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune)

* wake after 100 ns low
alterparam t_end = 105.005n
reset
tran 2p 385n 0 4p
write wake_low100.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune)
.endc
.end
