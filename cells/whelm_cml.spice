* ============================================================================
* whelm_cml.spice  CML limiter stage with poly loads
* ============================================================================
.subckt whelm_cml in_p in_n out_p out_n vbn_cml vdd vss

* loads
XRp1 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=11.5                                                   $ 2 x 730 Ohm, output common mode near vdd - 0.35 V
XRp2 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=11.5                                                   $ split in two for matching, keeps phase sigma low
XRn1 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=11.5
XRn2 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=11.5

* input pair
XMinp  out_n in_p    tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6  ad=8.7  as=8.7  pd=63.48  ps=63.48   $ W = 30 um for chain gain >= 10 at ss_hot
XMinn  out_p in_n    tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6  ad=8.7  as=8.7  pd=63.48  ps=63.48

* tail
XMtail tail  vbn_cml vss  vss sky130_fd_pr__nfet_01v8 w=80 l=0.5  nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28  $ 8 CML units, 2 mA

* wiring
Cwire_tail tail vss 5f

.ends
