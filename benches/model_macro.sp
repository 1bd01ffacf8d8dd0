WHELM macro at the tuning point, with Vtune and tail-current steps

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* Vtune for 1.895 GHz at code 3 and tt
.param vtune = 0.4
.param code  = 3

* The run holds the tuning point until settle, then steps Vtune by -step and
* +step for hold each, which gives the KVCO there. Vtune then returns, and
* push is added to the tail current for push_hold, which gives the pushing.
* The first window opens at 10.5 ns, once the oscillation has built up. Each
* hold is 2 ns of settling and a 12 ns window, and the push needs 3 ns. The
* step corners sit 5 ps off the 10 ps grid of the noise source.
.param settle    = 22.5n
.param step      = 50m
.param hold      = 14n
.param push      = 200u
.param push_hold = 15n
.csparam stop = {settle + 2 * hold + push_hold}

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
Vtset   vtset   0       pwl(0 {vtune} {settle + 5p} {vtune} {settle + 105p} {vtune - step}
+                               {settle + hold + 5p} {vtune - step} {settle + hold + 105p} {vtune + step}
+                               {settle + 2 * hold + 5p} {vtune + step} {settle + 2 * hold + 105p} {vtune})
Rtune   vtset   vtune   1k

* band code, and en high from the operating point so the tail bias is settled
Vb0     b0set   0       {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       {vdd}
Ren     enset   en      1k

* extra tail current
Iextra  xdut.xcore.tail 0 pwl(0 0 {settle + 2 * hold + 5p} 0 {settle + 2 * hold + 105p} {push})

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* No initial condition arms the one-shot, which has run out at the operating
* point, so the bypass stays off and the tail gate sits behind its filter. The
* build-up lifts that gate by a few mV (8 mV at ss_hot), which moves the
* figures by less than a tenth of their margins from an armed run read after
* its release.
*
* The varactor gates start at vb and hold their charge, so the build-up and
* the Vtune steps leave their average off vb. The model bench reads it in
* each window and takes the frequency at the Vtune that puts it at vb.

* ============================================================================
* Run
* ============================================================================
.control
save v(xdut.tank_p) v(xdut.tank_n) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.xbias.bypass)
save v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb) v(xdut.vmid)
tran 2p $&stop 0 4p
write model_macro.raw v(xdut.tank_p) v(xdut.tank_n) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.xbias.bypass) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb) v(xdut.vmid)
.endc
.end
