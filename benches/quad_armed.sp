WHELM quadrature with the bias one-shot armed, at one band code and Vtune

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* whelm.quadrature sets the code and Vtune that the quad bench chose for the
* same corner and sample.
.param code  = 3
.param vtune = 1.0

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
Vtset   vtset   0       dc {vtune}
Rtune   vtset   vtune   1k

* band code and enable, CMOS levels through 1 kOhm
Vb0     b0set   0       dc {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       dc {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       {vdd}
Ren     enset   en      1k

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* bypass conducting from the foot of the one-shot's ramp
.ic v(xdut.xbias.delay) = {vdd}

* ============================================================================
* Run
* ============================================================================
* The run pauses when the bypass releases, then goes on for a 5 ns guard
* and ten LO cycles, as the quad bench does. Keep the guard equal to GUARD in
* whelm.quadrature. The ramp's late coupling onto the mirror moves the phase
* again some 80 ns after the release, so the window must not be pushed later.
.control
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n)
save v(xdut.xquad.drive_p) v(xdut.xquad.drive_n) v(xdut.xbias.bypass) v(vdd)

let half = @vdd[dc] / 2
stop when v(xdut.xbias.bypass) < $&half
tran 2p 300n 0 4p

let now = time[length(time) - 1]
if now < 299n
  let closing = now + 5n + 10.25 / 1.895e9
  delete all
  stop when time > $&closing
  resume
end

write quad_armed.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xquad.drive_p) v(xdut.xquad.drive_n) v(xdut.xbias.bypass) v(vdd)
.endc
.end
