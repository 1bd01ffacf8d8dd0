* filter node capacitance case with a garbled value
* another cell with the same net names comes first and must not count
.subckt whelm_other stage3_000 vss
Cw0 stage3_000 vss 5e-15
.ends whelm_other

.subckt whelm_quad tank_p tank_n vbn_sf vcm i_p i_n q_p q_n vdd vss
X0 stage2_090 stage3_000 sky130_fd_pr__cap_mim_m3_1 l=5.04 w=5.04
X1 stage2_000 stage3_000 vss sky130_fd_pr__res_high_po_5p73 l=37.5
Cw0 stage3_000 vss 2.0e-14
Cw1 stage3_000 stage3_090 1.5e-15
Cw2 stage3_090 vss 1.9e-1q4
Cw3 stage3_180 vss 20f
Cw4 stage3_270 vss
+ 2.05e-14
Cw5 stage3_180 stage3_270 3e-16
Cw6 i_p stage3_000 9.4e-15
Cw7 stage3_000 stage3_000 1e-15
.ends whelm_quad
