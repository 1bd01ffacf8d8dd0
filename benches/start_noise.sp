WHELM tank noise current at the core's operating point

.include benches/fixture.spice

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}
Ven     en      0       {vdd}

* ============================================================================
* Oscillator at code 3, Vtune 1.0 V
* ============================================================================
Xbias   iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd 0 whelm_bias
Xref    iref vbench iref_sink
Xcore   tank_p tank_n vbn_core 0 whelm_core
Xtank   tank_p tank_n vtune vdd vdd 0 vb vmid bypass_n vdd 0 whelm_tank
Xcoil_p tank_p vdd whelm_coil
Xcoil_n tank_n vdd whelm_coil
Vtune   vtune   0       1.0

* Shunt each side with 10 Ohm so the pair cannot latch at its operating
* point. Their own noise is removed below, so the rest is the tank's own.
Rshunt_p tank_p vdd 10
Rshunt_n tank_n vdd 10

* noise input, and a differential test current for the impedance
Vin     input   0       dc 0 ac 1
Rin     input   0       1
Itest_p vdd     tank_p  dc 0 ac 0.5
Itest_n vdd     tank_n  dc 0 ac -0.5

* ============================================================================
* Run
* ============================================================================
.control
op

ac lin 1 1.895g 1.895g
let impedance = 2 * mag(v(tank_p) - v(tank_n))

noise v(tank_p, tank_n) Vin lin 1 1.895g 1.895g 1
setplot noise1
let own = sqrt(onoise_spectrum^2 - onoise_rshunt_p^2 - onoise_rshunt_n^2)
let noise_pa = own / ac1.impedance * 1e12

* rms of a current sampled every 10 ps, 50 GHz of noise bandwidth
let start_noise_ua = noise_pa * 1e-6 * sqrt(5e10)
print noise_pa start_noise_ua
.endc
.end
