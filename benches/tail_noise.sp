WHELM tail current noise at 1 MHz with the bias chain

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

* Both tank nodes share one 100 Ohm sense resistor, so the pair carries the
* whole tail current in common mode and the sense voltage is the tail's noise.
Xcore   tank tank vbn_core 0 whelm_core
Rsense  vsense  tank    100
Vsense  vsense  0       dc {vdd - 0.25} ac 1

* ============================================================================
* Run
* ============================================================================
.control
op
let tail_ma = -i(Vsense) * 1e3
print tail_ma
noise v(tank) Vsense lin 1 1meg 1meg
setplot noise1
let tail_noise_pa = onoise_spectrum / 100 * 1e12
print tail_noise_pa
.endc
.end
