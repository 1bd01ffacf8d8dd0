WHELM core and follower admittance on the tank at the oscillation swing

.include benches/fixture.spice

* ============================================================================
* Drive
* ============================================================================
* The tank nodes are driven in antiphase about vdd at the swing of the
* transistor run, and the fundamental of the current into each block gives
* its large-signal admittance. The tail capacitor and the follower coupling
* settle within the first half of the run.
.param f_ac   = 1.895g
.param swing  = 0.55
.param cycles = 16
.csparam stop = {cycles / f_ac}

* ============================================================================
* Supplies
* ============================================================================
Vdd     vdd     0       {vdd}
Vbench  vbench  0       {vdd}
Ven     en      0       {vdd}

* ============================================================================
* Tank drive and sense
* ============================================================================
Vp      tank_p  0       sin({vdd} {swing} {f_ac})
Vn      tank_n  0       sin({vdd} {-swing} {f_ac})
Vcore_p tank_p  core_p  0
Vcore_n tank_n  core_n  0
Vquad_p tank_p  quad_p  0
Vquad_n tank_n  quad_n  0

* ============================================================================
* Bias, core, followers and filter
* ============================================================================
Xbias   iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd 0 whelm_bias
Xref    iref vbench iref_sink
Xcore   core_p core_n vbn_core 0 whelm_core
Xquad   quad_p quad_n vbn_sf vcm i_p i_n q_p q_n vdd 0 whelm_quad

* first two limiter stages of each chain, wired as in the top cell
Xcml_i1 i_p   i_n   i1_p  i1_n  vbn_cml vdd 0 whelm_cml
Xcml_i2 i1_p  i1_n  i2_p  i2_n  vbn_cml vdd 0 whelm_cml
Xcml_q1 q_p   q_n   q1_p  q1_n  vbn_cml vdd 0 whelm_cml
Xcml_q2 q1_p  q1_n  q2_p  q2_n  vbn_cml vdd 0 whelm_cml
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
.control
save v(tank_p) i(Vcore_p) i(Vquad_p)
tran 1p $&stop 0 1p
write model_load.raw v(tank_p) i(Vcore_p) i(Vquad_p)
.endc
.end
