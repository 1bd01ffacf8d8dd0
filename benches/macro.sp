WHELM macro at the nominal code and the 1.895 GHz tuning point

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* Vtune for 1.895 GHz at code 3 and tt
.param vtune = 0.4
.param code  = 3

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
* en edges sit 5 ps off the 20 ps grid of the noise source, whose breakpoints
* would otherwise collapse the time step
Ven     enset   0       pwl(0 0 0.505n 0 0.605n {vdd})
Ren     enset   en      1k

* tank noise start, 19.7 pA/rtHz from start_noise at tt
* The samples are 2.5 steps long, a ratio that keeps the 8 ps
* step whole, and 3.11 uA rms in 20 ps keeps the density of 4.4 uA in 10 ps.
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 20p 0 3.11u 0)

* ============================================================================
* Run
* ============================================================================
* The run ends a fixed stretch after the bias one-shot releases vbn_core, and
* the figures come from its last cycles. The release is late at ss_cold
* (about 175 ns from en), so a fixed length would waste the other corners.
.csparam half_vdd = {vdd / 2}
.csparam stretch  = 13n

.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) vdd#branch
save v(xdut.xcore.tail) v(xdut.xbias.bypass) v(vdd)

* one-shot fires and releases
stop when v(xdut.xbias.bypass) > $&half_vdd
tran 2p 300n 0 8p
delete all
stop when v(xdut.xbias.bypass) < $&half_vdd
resume

* settled stretch
let run_end = time[length(time) - 1] + stretch
delete all
stop when time > $&run_end
resume

write macro.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) vdd#branch v(xdut.xcore.tail) v(xdut.xbias.bypass) v(vdd)
.endc
.end
