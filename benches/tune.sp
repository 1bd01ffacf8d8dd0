WHELM tuning sweep at one band code

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
.param vtune = 0.2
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

* loop-filter resistance, stepped by the tune driver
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

* tank noise start, 4.4 uA rms in 10 ps samples (19.7 pA/rtHz from start_noise at tt)
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 10p 0 4.4u 0)

* Start with en high at the operating point, where the one-shot has run out
* and the bypass stays off. The build-up lifts the filtered tail gate by a few
* mV (8 mV at ss_hot), which moves the figures by less than a tenth of their
* margins from an armed run read after its release. Waking from power-down
* would spend the first hold on bias settling, which the wake bench covers.
*
* The varactor gates start at vb and then hold their charge, so the build-up
* and every Vtune step leave their average off vb. The tune driver reads that
* average in each window and moves the point to the Vtune that it stands for.

* ============================================================================
* Gate corner
* ============================================================================
* A unit AC current into one varactor gate at the operating point gives its
* impedance, Rb against Cc + Cv, whose -3 dB point is the tuning port's corner.
Iprobe  0       xdut.xtank.gate_p  dc 0 ac 1
.param corner_probe = 0
.csparam corner_probe = {corner_probe}

* ============================================================================
* Probe
* ============================================================================
* The run pauses after the 0.2 V and 1.6 V holds, and goes on down the
* staircase only when both ends clear the band edges by the search margin or
* when the driver asks for the whole sweep. The windows open 12 ns before the
* end of each hold.
.param low_open    = 10.5n
.param high_open   = 25.5n
.param low_ceiling = 1.86g
.param high_floor  = 1.93g
.param complete    = 0
.csparam low_open = {low_open} high_open = {high_open}
.csparam low_ceiling = {low_ceiling} high_floor = {high_floor} complete = {complete}

* ============================================================================
* Run
* ============================================================================
.control
if corner_probe
  ac dec 20 100 100meg
  let impedance = mag(v(xdut.xtank.gate_p))
  let corner_level = impedance[0] / sqrt(2)
  let f_corner = 0
  meas ac f_corner when impedance = corner_level fall = 1
  let rb_ohm = impedance[0]
  echo "corner $&f_corner $&rb_ohm" > tune_corner.txt
  destroy all
end
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xbias.bypass)
save v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)
stop when time > 37.5n
tran 2p 219.5n 0 4p

* end frequencies over 20 cycles, zero when a measure fails
let low_first  = 0
let low_last   = 0
let high_first = 0
let high_last  = 0
meas tran low_first  when v(xdut.tank_p)=v(xdut.tank_n) rise=1  td=$&low_open
meas tran low_last   when v(xdut.tank_p)=v(xdut.tank_n) rise=21 td=$&low_open
meas tran high_first when v(xdut.tank_p)=v(xdut.tank_n) rise=1  td=$&high_open
meas tran high_last  when v(xdut.tank_p)=v(xdut.tank_n) rise=21 td=$&high_open
let f_low  = 0
let f_high = 0
if low_last gt low_first
  let f_low = 20 / (low_last - low_first)
end
if high_last gt high_first
  let f_high = 20 / (high_last - high_first)
end

* rest of the staircase
let covered = (f_low gt 0) and (f_high gt 0) and (f_low le low_ceiling) and (f_high ge high_floor)
if complete or covered
  delete all
  resume
end
write tune.raw v(xdut.tank_p) v(xdut.tank_n) v(xdut.xbias.bypass) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)
.endc
.end
