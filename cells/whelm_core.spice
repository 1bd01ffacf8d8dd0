* ============================================================================
* whelm_core.spice  cross-coupled NMOS pair and tail
* ============================================================================
.subckt whelm_core tank_p tank_n vbn_core vss

* cross-coupled pair
XMpair_p tank_p tank_n   tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58   as=58   pd=423.2  ps=423.2   $ loop gain 3 at ss_hot, code 7
XMpair_n tank_n tank_p   tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58   as=58   pd=423.2  ps=423.2

* tail source
XMtail   tail   vbn_core vss  vss sky130_fd_pr__nfet_01v8 w=160 l=1    nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56  $ 16 bias units for 4 mA, long L keeps gm low

* tail capacitor
XCtail   tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                     $ 1.8 pF, 23 Ohm at 2f0

* wiring
Cwire_tank_p  tank_p   vss 30f
Cwire_tank_n  tank_n   vss 30f
Cwire_tail    tail     vss 20f
Cwire_bias    vbn_core vss 10f

.ends
