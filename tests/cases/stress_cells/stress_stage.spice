* ============================================================================
* stress_stage.spice  amplifier stage for the device table test
* ============================================================================
.subckt stress_stage in out bias vdd vss

XMamp  out  in   tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ continued line
XMsrc  tail bias 0    vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1  $ source on the global ground
XMlvt  out  in   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XC1    out  vss  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends
