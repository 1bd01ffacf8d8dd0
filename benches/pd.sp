WHELM power-down current at codes 0 and 7 with the reference sink on

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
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
Ven     enset   0       0
Ren     enset   en      1k

* tank noise left in so a spurious start would show
* Same density as the 4.4 uA rms in 10 ps of the other benches (19.7 pA/rtHz
* from start_noise at tt), in 250 ps samples. A sample period of 2.5 times the
* 100 ps maximum step keeps ngspice from cutting its step at every sample.
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 250p 0 0.88u 0)

* ============================================================================
* Run
* ============================================================================
* Code 7 turns every bank switch on, and code 0 holds every bank node at
* vmid from the always-on reference, so the figure is the worse of the two.
.control
save vdd#branch
tran 100p 200n 0 100p
meas tran idd_avg avg vdd#branch from=100n to=200n
let idd_code7_ua = -idd_avg * 1e6
set idd_code7 = "$&idd_code7_ua"

* vectors do not survive reset, so code 7's figure waits in a variable
alterparam code = 0
reset
save vdd#branch
tran 100p 200n 0 100p
let idd_avg = 0
meas tran idd_avg avg vdd#branch from=100n to=200n
let idd_code0_ua = -idd_avg * 1e6
let idd_code7_ua = $idd_code7

let idd_ua = idd_code7_ua
if idd_code0_ua gt idd_code7_ua
  let idd_ua = idd_code0_ua
end
print idd_code0_ua idd_code7_ua idd_ua
.endc
.end
