* ============================================================================
* stress_top.spice  two-level cell for the device table test
* ============================================================================
.subckt stress_top vdd vss vin out

Xstage  vin mid bias vdd vss  stress_stage
Xload   mid out vdd vss       stress_load

* bias
XRbias  vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=10   $ passive, not in the table
Cwire   mid vss 5f

.ends
