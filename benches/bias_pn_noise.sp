WHELM tail current noise at 1 MHz with the bias chain and its filter

.include benches/fixture.spice

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}
Ven     en      0       {vdd}

* ============================================================================
* Bias and core
* ============================================================================
Xbias   iref en vbn_core vbn_sf vbn_cml vcm vdd 0 whelm_bias
Xref    iref vbench iref_sink
Cw_vbn_core vbn_core 0 20f

* Both tank nodes sit at vdd, where the coils hold them, so the pair carries the
* whole tail current in common mode and the tail sees its operating VDS.
Xcore   tank tank vbn_core 0 whelm_core
Vsense  vdd     tank    dc 0
Hsense  sense   0       Vsense 1

* noise input
Vin     input   0       dc 0 ac 1

* ============================================================================
* Run
* ============================================================================
.control
op
let tail_ma = i(Vsense) * 1e3
print tail_ma
noise v(sense) Vin lin 1 1meg 1meg 1
setplot noise1
print all
.endc
.end
