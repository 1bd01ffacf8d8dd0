WHELM varactor gate noise at the tuning point

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
.param vtune    = 0.4
.param code     = 3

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

* band code and enable
Vb0     b0set   0       {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       {vdd}
Ren     enset   en      1k

* ============================================================================
* Sum of the two varactor gates
* ============================================================================
* Noise common to both gates (the vb reference) adds in amplitude and each
* side's Rb as a power, as the two varactors move the frequency together.
Egate_p gate_sum gate_mid xdut.xtank.gate_p 0 1
Egate_n gate_mid 0        xdut.xtank.gate_n 0 1

* noise input
Vin     input   0       dc 0 ac 1

* ============================================================================
* Run
* ============================================================================
* The tank nodes sit at vdd through the coils at these offsets, so the
* operating point without the oscillation is the gates' own bias. The sweep
* has the offsets of the tail sweep in model_tail_noise.sp.
.control
noise v(gate_sum) Vin dec 10 10k 10meg
setplot noise1
let points = length(onoise_spectrum)
echo frequency density > model_gate_noise.txt
let k = 0
while k < points
  let frequency_k = frequency[k]
  let density_k = onoise_spectrum[k]
  echo gate $&frequency_k $&density_k >> model_gate_noise.txt
  let k = k + 1
end
.endc
.end
