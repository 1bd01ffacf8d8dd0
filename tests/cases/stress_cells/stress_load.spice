* ============================================================================
* stress_load.spice  load for the device table test
* ============================================================================
.subckt stress_load in out vdd vss

XMpull out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMhv   out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5   $ other rating, not in the table

.ends
