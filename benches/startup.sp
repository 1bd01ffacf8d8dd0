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
* Each run ends a fixed stretch after the bias one-shot releases vbn_core, and
* the amplitude and settled peaks come from its last cycles.
.csparam half_vdd = {vdd / 2}
.csparam stretch  = 14n

.control
set names = ( c0_v02 c0_v16 c7_v02 c7_v16 )
set codes = ( 0      0      7      7 )
set tunes = ( 0.2    1.6    0.2    1.6 )

foreach run 1 2 3 4
  alterparam code = $codes[$run]
  alterparam vtune = $tunes[$run]
  reset

  * The saves are given again in every run, after the reset, because reset
  * and delete all both drop them and ngspice then keeps every node.
  * device nodes, typed out by python3 -m whelm.stress --save DECK
  save v(b0) v(b1) v(b2) v(en) v(iref)
  save v(lo_in) v(lo_ip) v(lo_qn) v(lo_qp) v(vdd)
  save v(vtune) v(xdut.bypass_n) v(xdut.i1_n) v(xdut.i1_p) v(xdut.i2_n)
  save v(xdut.i2_p) v(xdut.i_n) v(xdut.i_p) v(xdut.q1_n) v(xdut.q1_p)
  save v(xdut.q2_n) v(xdut.q2_p) v(xdut.q_n) v(xdut.q_p) v(xdut.tank_n)
  save v(xdut.tank_p) v(xdut.vb) v(xdut.vbn_cml) v(xdut.vbn_core) v(xdut.vbn_sf)
  save v(xdut.vcm) v(xdut.vmid) v(xdut.xbias.bridge) v(xdut.xbias.bridge_mid) v(xdut.xbias.bypass)
  save v(xdut.xbias.cascode) v(xdut.xbias.cascode_top) v(xdut.xbias.cml_mid) v(xdut.xbias.core_kick) v(xdut.xbias.core_ksrc)
  save v(xdut.xbias.core_mirror) v(xdut.xbias.core_ref_mid) v(xdut.xbias.core_sense) v(xdut.xbias.delay) v(xdut.xbias.det)
  save v(xdut.xbias.det_n) v(xdut.xbias.diode_src) v(xdut.xbias.divider) v(xdut.xbias.en_buf) v(xdut.xbias.en_n)
  save v(xdut.xbias.kick) v(xdut.xbias.kick_src) v(xdut.xbias.mid_bot) v(xdut.xbias.mid_top) v(xdut.xbias.mirror)
  save v(xdut.xbias.nor_mid) v(xdut.xbias.ramp) v(xdut.xbias.ref_mid) v(xdut.xbias.sense) v(xdut.xbias.sf_mid)
  save v(xdut.xbias.strong_bot) v(xdut.xbias.strong_top) v(xdut.xbias.vbn_diode) v(xdut.xcml_i1.tail) v(xdut.xcml_i2.tail)
  save v(xdut.xcml_i3.tail) v(xdut.xcml_q1.tail) v(xdut.xcml_q2.tail) v(xdut.xcml_q3.tail) v(xdut.xcore.source)
  save v(xdut.xcore.tail) v(xdut.xquad.drive_n) v(xdut.xquad.drive_p) v(xdut.xquad.gate_n) v(xdut.xquad.gate_p)
  save v(xdut.xtank.bank0_n) v(xdut.xtank.bank0_p) v(xdut.xtank.bank1_n) v(xdut.xtank.bank1_p) v(xdut.xtank.bank2_n)
  save v(xdut.xtank.bank2_p) v(xdut.xtank.gate_n) v(xdut.xtank.gate_p) v(xdut.xtank.sw_n) v(xdut.xtank.sw_p)
  * end of device nodes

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
  delete all
  unlet run_end

  write startup_{$names[$run]}.raw
end
.endc
.end
