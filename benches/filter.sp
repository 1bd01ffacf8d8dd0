WHELM polyphase filter outputs from a replica tank into the first limiter stages

.include cells/whelm_bias.spice
.include cells/whelm_cml.spice
.include cells/whelm_coil.spice
.include benches/fixture.spice

* ============================================================================
* Drive
* ============================================================================
.param f_lo   = 1.895g
.param period = {1 / f_lo}
.param edge   = 60p

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}

* ============================================================================
* Replica tank
* ============================================================================
* Two coils and a fixed capacitance resonate at 1.897 GHz with the filter's
* own input load, and a trapezoidal current of the tail's 4 mA is steered
* between the sides, so the drive carries the tank's impedance and harmonics.
* Rloss stands for the pair and varactor loss and brings Rdiff to 330 Ohm.
Xcoil_p  tank_p  vdd     whelm_coil
Xcoil_n  tank_n  vdd     whelm_coil
Cfix_p   tank_p  0       1.845p
Cfix_n   tank_n  0       1.845p
Rloss    tank_p  tank_n  2.5k
Itail_p  tank_p  0    pulse(0  4m 0 {edge} {edge} {period / 2 - edge} {period})
Itail_n  tank_n  0    pulse(4m 0  0 {edge} {edge} {period / 2 - edge} {period})

* ============================================================================
* Bias and filter
* ============================================================================
Xbias   iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd 0 whelm_bias
Xref    iref vbench iref_sink
Ven     en   0      {vdd}

Xdut    tank_p tank_n vbn_sf vcm i_p i_n q_p q_n vdd 0 whelm_quad

* ============================================================================
* First limiter stage of each chain
* ============================================================================
* Each first stage drives the second stage of its chain, so its input sees
* the Miller load of a stage that is itself loaded as in the macro.
Xcml_i1 i_p   i_n   i1_p  i1_n  vbn_cml vdd 0 whelm_cml
Xcml_i2 i1_p  i1_n  i2_p  i2_n  vbn_cml vdd 0 whelm_cml
Xcml_q1 q_p   q_n   q1_p  q1_n  vbn_cml vdd 0 whelm_cml
Xcml_q2 q1_p  q1_n  q2_p  q2_n  vbn_cml vdd 0 whelm_cml

* estimated wiring as in the top cell
Cw_i1p  i1_p  0 8f
Cw_i1n  i1_n  0 8f
Cw_i2p  i2_p  0 8f
Cw_i2n  i2_n  0 8f
Cw_q1p  q1_p  0 8f
Cw_q1n  q1_n  0 8f
Cw_q2p  q2_p  0 8f
Cw_q2n  q2_n  0 8f

* ============================================================================
* Run
* ============================================================================
* The 20 kOhm output bias and 200 fF coupling settle in about 5 ns, so the
* last 20 cycles are taken after 25 ns.
.control
save v(i_p) v(i_n) v(q_p) v(q_n)
tran 1p 36n 0 2p
write filter.raw v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
