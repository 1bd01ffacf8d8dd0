WHELM small-signal loop gain of the core at the balanced operating point

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* lowest frequency and largest tank capacitance
.param vtune = 0.2
.param code  = 7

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
Ven     enset   0       {vdd}
Ren     enset   en      1k

* differential test current into tank_p
Itest   xdut.tank_n xdut.tank_p dc 0 ac 1

* ============================================================================
* Run
* ============================================================================
* The pair gives -gm/2 of differential conductance. Everything else across the
* tank (coil loss, pair output, varactors, bank, followers) is the loss G, found
* from the whole admittance Y at its zero-phase frequency as G = Re(Y) + gm/2.
* The loop gain is then gm / (2 G), and start-up needs more than 1.
.control
op
let gm_p = @m.xdut.xcore.xmpair_p.msky130_fd_pr__nfet_01v8[gm]
let gm_n = @m.xdut.xcore.xmpair_n.msky130_fd_pr__nfet_01v8[gm]
let tail_ma = @m.xdut.xcore.xmpair_p.msky130_fd_pr__nfet_01v8[id] * 2e3
let tail_v = v(xdut.xcore.tail)
ac lin 2001 1.2g 2.4g
let admittance = 1 / (v(xdut.tank_p) - v(xdut.tank_n))
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac f_zero when susceptance = 0 cross = 1
meas ac g_total find conductance at = f_zero
let gm = (op1.gm_p + op1.gm_n) / 2
let g_loss = g_total + gm / 2
let loop_gain = gm / (2 * g_loss)
let f_zero_ghz = f_zero / 1e9
let gm_ms = gm * 1e3
let g_loss_ms = g_loss * 1e3
let r_diff_ohm = 1 / g_loss
let pair_ma = op1.tail_ma
let tail_node_v = op1.tail_v
print loop_gain f_zero_ghz gm_ms g_loss_ms r_diff_ohm pair_ma tail_node_v
.endc
.end
