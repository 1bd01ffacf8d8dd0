WHELM wake-up from enable, after a short power-down, and settled

.include cells/whelm.spice
.include benches/fixture.spice

* ============================================================================
* Operating point
* ============================================================================
* Vtune for 1.895 GHz at code 3 and tt
.param vtune = 0.4
.param code  = 3

* wakes run: 3 for all three below, 1 for the wake from power-down alone
.param wakes = 3

* ============================================================================
* Enable sequence
* ============================================================================
* en starts at en_start (0 or 1 of vdd), goes to en_mid at t_mid and back to 1 at
* t_end. Each run below sets them, so one deck holds the settled reference run and
* the three wakes.
.param en_start = 1
.param en_mid   = 1
* times sit 5 ps off the 20 ps grid of the noise source
.param t_mid    = 5.005n
.param t_end    = 6.005n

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
Vb0     b0set   0       {vdd * (code - 2 * floor(code / 2))}
Vb1     b1set   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2     b2set   0       {vdd * floor(code / 4)}
Rb0     b0set   b0      1k
Rb1     b1set   b1      1k
Rb2     b2set   b2      1k
Ven     enset   0       pwl(0 {vdd * en_start} {t_mid} {vdd * en_start} {t_mid + 0.1n} {vdd * en_mid}
+                           {t_end} {vdd * en_mid} {t_end + 0.1n} {vdd})
Ren     enset   en      1k

* tank noise start, 19.7 pA/rtHz from start_noise at tt
* The samples are 2.5 steps long, a ratio that keeps the 8 ps
* step whole, and 3.11 uA rms in 20 ps keeps the density of 4.4 uA in 10 ps.
Inoise  xdut.tank_p xdut.tank_n dc 0 trrandom(2 20p 0 3.11u 0)

* One-shot state at the operating point. The wakes after a short power-down arm
* the filter bypass there (armed = 1), as the other benches that start with en
* high do. From the balanced point the tail node steps up by about 0.2 V as the
* oscillation builds, and without the bypass this step moves the filtered tail
* gate by about 15 mV (ss_hot) for some 100 us.
*
* The settled run starts its ramp at 0.75 V instead, so the one-shot holds the
* bypass for only 26 to 41 ns, through the growth of the oscillation, and the
* final values are read just after its release. They match those of a fully
* armed run within 0.15 ns of wake-up time. An unarmed run reads the wake-up
* up to 7 ns late (ss_hot), because its vbn_core keeps the tail step.
.param armed      = 1
.param ramp_start = 0
.ic v(xdut.xbias.delay) = {vdd * armed} v(xdut.xbias.ramp) = {ramp_start}

* ============================================================================
* Run
* ============================================================================
* Every run ends a fixed stretch after its own one-shot releases vbn_core, so
* the cycles that the measurement reads follow the release. The release also
* opens the varactor gate reset, which moves the frequency by up to 0.12 %
* within a few ns, and each wake runs 16 ns past it.
.csparam half_vdd        = {vdd / 2}
.csparam stretch         = 16n
.csparam settled_stretch = 15.5n
.csparam sense_stretch   = 9n
.csparam wake_count      = {wakes}

.control
* settled reference, en high at the operating point
* reset drops the save list, so each run gives it again after its reset
alterparam armed = 0
alterparam ramp_start = 0.75
reset
save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch
save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune) v(xdut.xbias.bypass) v(vdd)
save v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb) v(xdut.vmid) v(b0) v(b1) v(b2)
stop when v(xdut.xbias.bypass) < $&half_vdd
tran 2p 100n 0 8p
let run_end = time[length(time) - 1] + settled_stretch
delete all
stop when time > $&run_end
resume
delete all
write wake_settled.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune) v(xdut.xbias.bypass) v(vdd) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb) v(xdut.vmid) v(b0) v(b1) v(b2)

* gate sensitivity
* A Vtune step of 50 mV moves the varactors' VGS by its share across Cc,
* and the frequency step over that VGS step converts the gate offsets of the
* wakes into MHz.
let vtune_set = @vtset[dc]
let vtune_sense = vtune_set + 0.05
alter vtset dc = $&vtune_sense
let sense_end = time[length(time) - 1] + sense_stretch
stop when time > $&sense_end
resume
delete all
write wake_sense.raw v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)
alter vtset dc = $&vtune_set

* wakes from power-down, after 20 ns low and after 100 ns low
set names  = ( cold    low20    low100 )
set starts = ( 0       1        1 )
set mids   = ( 1       0        0 )
set t_ends = ( 6.005n  25.005n  105.005n )

echo "wakes = $&wake_count" > wake_runs.txt
alterparam armed = 1
alterparam ramp_start = 0
foreach run 1 2 3
  if $run <= wake_count
    alterparam en_start = $starts[$run]
    alterparam en_mid = $mids[$run]
    alterparam t_end = $t_ends[$run]
    reset
    save v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch
    save v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune) v(xdut.xbias.bypass) v(vdd)
    save v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)

    * en rises, the one-shot fires and releases
    stop when time > $t_ends[$run]
    tran 2p 400n 0 8p
    delete all
    stop when v(xdut.xbias.bypass) > $&half_vdd
    resume
    delete all
    stop when v(xdut.xbias.bypass) < $&half_vdd
    resume

    * settled stretch
    let run_end = time[length(time) - 1] + stretch
    delete all
    stop when time > $&run_end
    resume
    delete all

    write wake_{$names[$run]}.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune) v(xdut.xbias.bypass) v(vdd) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)
  end
end
.endc
.end
