WHELM macro at the nominal code and the 1.895 GHz tuning point

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* Vtune for 1.895 GHz at code 3 and tt
.param vtune = 1.0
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
* en edges sit 5 ps off the 10 ps grid of the noise source, whose breakpoints
* would otherwise collapse the time step
Ven     enset   0       pwl(0 0 2.005n 0 2.105n {vdd})
Ren     enset   en      1k

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* ============================================================================
* Run
* ============================================================================
* The figures come from the last 60 ns, which start after the tail bias has
* settled through its filter bypass (about 130 ns at ss_hot).
.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) vdd#branch
save v(xdut.xcore.tail)
tran 2p 200n 0 4p
write macro.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail) vdd#branch
.endc
.end
