WHELM core and tank noise frozen at points of the oscillation cycle

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point and frequencies
* ============================================================================
.param vtune    = 0.4
.param code     = 3
.param f_ac     = 1.895g
.param f_offset = 1meg
.csparam f_ac = {f_ac} f_offset = {f_offset}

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
* Held tank and tail
* ============================================================================
* Each tank node is held at its value at one point of the cycle, and the
* current into the holding source is the noise that the circuit puts into
* that node. The tail's DC is held through 1 H, which is open at f_ac and at
* f_offset, so the tail node keeps its own impedance and noise.
Vhold_p hold_p  0       dc {vdd}
Vhold_n hold_n  0       dc {vdd}
Vsense_p hold_p xdut.tank_p dc 0
Vsense_n hold_n xdut.tank_n dc 0
Vhold_t hold_t  0       dc 1.1
Lhold_t hold_t  xdut.xcore.tail 1

* node currents, and their differential and common-mode halves
Hsense_p sense_p 0      Vsense_p 1
Hsense_n sense_n 0      Vsense_n 1
Edm     dm      0       sense_p sense_n 0.5
Ecm_p   cm      cm_n    sense_p 0 0.5
Ecm_n   cm_n    0       sense_n 0 0.5

* noise input
Vin     input   0       dc 0 ac 1

* ============================================================================
* Run
* ============================================================================
* The model bench writes the held values, one a point. Each listing in
* model_frozen.txt follows a line: point, index, frequency (f0 or fm) and
* output (dm, cm, p or n).
.control
compose hold_p values 2.2 1.4
compose hold_n values 1.4 2.2
compose hold_t values 1.15 1.15
let points = length(hold_p)
echo frozen > model_frozen.txt

let j = 0
while j < points
  let value_p = hold_p[j]
  let value_n = hold_n[j]
  let value_t = hold_t[j]
  alter vhold_p dc = $&value_p
  alter vhold_n dc = $&value_n
  alter vhold_t dc = $&value_t

  echo point $&j f0 dm >> model_frozen.txt
  noise v(dm) Vin lin 1 $&f_ac $&f_ac 1
  print all >> model_frozen.txt
  echo point $&j f0 cm >> model_frozen.txt
  noise v(cm) Vin lin 1 $&f_ac $&f_ac 1
  print all >> model_frozen.txt
  echo point $&j f0 p >> model_frozen.txt
  noise v(sense_p) Vin lin 1 $&f_ac $&f_ac 1
  print all >> model_frozen.txt

  echo point $&j fm dm >> model_frozen.txt
  noise v(dm) Vin lin 1 $&f_offset $&f_offset 1
  print all >> model_frozen.txt
  echo point $&j fm p >> model_frozen.txt
  noise v(sense_p) Vin lin 1 $&f_offset $&f_offset 1
  print all >> model_frozen.txt
  echo point $&j fm n >> model_frozen.txt
  noise v(sense_n) Vin lin 1 $&f_offset $&f_offset 1
  print all >> model_frozen.txt

  destroy all
  let j = j + 1
end
echo end >> model_frozen.txt
.endc
.end
