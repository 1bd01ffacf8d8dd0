WHELM pair noise at the balanced operating point

.include benches/fixture.spice

* ============================================================================
* Frequency
* ============================================================================
.param f_ac = 1.895g
.csparam f_ac = {f_ac}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}
Ven     en      0       {vdd}

* noise input
Vin     input   0       dc 0 ac 1

* ============================================================================
* Core with both tank nodes held at vdd
* ============================================================================
* The differential short-circuit current (i_p - i_n) / 2 is the noise that the
* core puts across the tank at its balanced point.
Xbias   iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd 0 whelm_bias
Xref    iref vbench iref_sink
Xcore   tank_p tank_n vbn_core 0 whelm_core
Vsense_p vdd    tank_p  dc 0
Vsense_n vdd    tank_n  dc 0
Hsense_p sense_p 0      Vsense_p 1
Hsense_n sense_n 0      Vsense_n 1
Ediff    sense   0      sense_p sense_n 0.5

* ============================================================================
* One pair device with every terminal held
* ============================================================================
* A bench capacitor holds the copy's tail node at the noise frequency without
* moving its bias, so the sensed drain noise is that device's alone.
Xbias_d iref_d en vbn_core_d vbn_sf_d vbn_cml_d vcm_d vb_d vmid_d bypass_n_d vdd 0 whelm_bias
Xref_d  iref_d vbench iref_sink
Xcore_d drain_p drain_n vbn_core_d 0 whelm_core
Chold   xcore_d.tail 0 1
Vdrain_p vdd    drain_p dc 0
Vdrain_n vdd    drain_n dc 0
Hdrain   drain  0       Vdrain_p 1

* ============================================================================
* Run
* ============================================================================
* Written to files of their own, where no solver note can split a line: the
* operating point and the two noise listings.
.control
op
let tail_ma = @m.xcore.xmtail1.msky130_fd_pr__nfet_01v8[id] * 4e3
let pair_id_ma = @m.xcore_d.xmpair_p.msky130_fd_pr__nfet_01v8[id] * 1e3
let pair_gm_ms = @m.xcore_d.xmpair_p.msky130_fd_pr__nfet_01v8[gm] * 1e3
print tail_ma pair_id_ma pair_gm_ms > model_pair_op.txt

noise v(sense) Vin lin 1 $&f_ac $&f_ac 1
print all > model_pair_core.txt
noise v(drain) Vin lin 1 $&f_ac $&f_ac 1
print all > model_pair_device.txt
.endc
.end
