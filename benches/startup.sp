WHELM start-up at both tuning ends and both extreme band codes

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
.param vtune = 0.2
.param code  = 0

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
* The amplitude and settled peaks come from the last 40 ns of each 150 ns run.
.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail)

alterparam code = 0
alterparam vtune = 0.2
reset
tran 2p 150n 0 4p
write startup_c0_v02.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail)

alterparam code = 0
alterparam vtune = 1.6
reset
tran 2p 150n 0 4p
write startup_c0_v16.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail)

alterparam code = 7
alterparam vtune = 0.2
reset
tran 2p 150n 0 4p
write startup_c7_v02.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail)

alterparam code = 7
alterparam vtune = 1.6
reset
tran 2p 150n 0 4p
write startup_c7_v16.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xcore.tail)
.endc
.end
