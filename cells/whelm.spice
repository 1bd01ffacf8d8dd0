* ============================================================================
* whelm.spice  WHELM quadrature LO macro, top level
* ============================================================================
.subckt whelm vdd vss iref en vtune b0 b1 b2 lo_ip lo_in lo_qp lo_qn

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias    iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd vss  whelm_bias

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------
Xcoil_p  tank_p vdd                                          whelm_coil
Xcoil_n  tank_n vdd                                          whelm_coil
Xcore    tank_p tank_n vbn_core vss                          whelm_core
Xtank    tank_p tank_n vtune b0 b1 b2 vb vmid bypass_n vdd vss    whelm_tank

* ----------------------------------------------------------------------------
* Followers and polyphase filter
* ----------------------------------------------------------------------------
Xquad    tank_p tank_n vbn_sf vcm i_p i_n q_p q_n vdd vss    whelm_quad

* ----------------------------------------------------------------------------
* Limiter chains
* ----------------------------------------------------------------------------
Xcml_i1  i_p   i_n   i1_p  i1_n  vbn_cml vdd vss             whelm_cml
Xcml_i2  i1_p  i1_n  i2_p  i2_n  vbn_cml vdd vss             whelm_cml
Xcml_i3  i2_p  i2_n  lo_ip lo_in vbn_cml vdd vss             whelm_cml

Xcml_q1  q_p   q_n   q1_p  q1_n  vbn_cml vdd vss             whelm_cml
Xcml_q2  q1_p  q1_n  q2_p  q2_n  vbn_cml vdd vss             whelm_cml
Xcml_q3  q2_p  q2_n  lo_qp lo_qn vbn_cml vdd vss             whelm_cml

* ----------------------------------------------------------------------------
* Estimated wiring between blocks
* ----------------------------------------------------------------------------
* tank to core, bank and filter
Cw_tank_p   tank_p   vss  20f
Cw_tank_n   tank_n   vss  20f

* bias lines across the macro
Cw_vbn_core vbn_core vss  20f
Cw_vbn_sf   vbn_sf   vss  30f
Cw_vbn_cml  vbn_cml  vss  60f
Cw_vcm      vcm      vss  20f
Cw_vb       vb       vss  10f
Cw_vmid     vmid     vss  10f
Cw_bypass_n bypass_n vss  10f

* between limiter stages
Cw_i1_p     i1_p     vss  8f
Cw_i1_n     i1_n     vss  8f
Cw_i2_p     i2_p     vss  8f
Cw_i2_n     i2_n     vss  8f
Cw_q1_p     q1_p     vss  8f
Cw_q1_n     q1_n     vss  8f
Cw_q2_p     q2_p     vss  8f
Cw_q2_n     q2_n     vss  8f

* routing to the mixer switch pairs
Cw_lo_ip    lo_ip    vss  30f
Cw_lo_in    lo_in    vss  30f
Cw_lo_qp    lo_qp    vss  30f
Cw_lo_qn    lo_qn    vss  30f

.ends
