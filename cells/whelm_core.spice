* ============================================================================
* whelm_core.spice  cross-coupled NMOS pair and tail
* ============================================================================
.subckt whelm_core tank_p tank_n vbn_core vss

* cross-coupled pair
XMpair_p tank_p tank_n   tail   vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58   as=58   pd=423.2  ps=423.2   $ loop gain 3 at ss_hot, code 7
XMpair_n tank_n tank_p   tail   vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=58   as=58   pd=423.2  ps=423.2

* tail source
* Its low-frequency noise reaches the frequency through pushing. The gate area and
* the 0.3 V of degeneration set that noise.
XMtail1  tail   vbn_core source vss sky130_fd_pr__nfet_01v8 w=240 l=4    nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84  $ 1 mA unit, the bias diode is one more
XMtail2  tail   vbn_core source vss sky130_fd_pr__nfet_01v8 w=240 l=4    nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
XMtail3  tail   vbn_core source vss sky130_fd_pr__nfet_01v8 w=240 l=4    nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84
XMtail4  tail   vbn_core source vss sky130_fd_pr__nfet_01v8 w=240 l=4    nf=48 ad=69.6 as=69.6 pd=507.84 ps=507.84

* degeneration
XRsrc1   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3                                                 $ 592 Ohm unit, 8 in parallel make 74 Ohm
XRsrc2   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3                                                 $ 0.5 mA a unit, 87 uA/um
XRsrc3   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRsrc4   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRsrc5   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRsrc6   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRsrc7   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRsrc8   source vss      vss sky130_fd_pr__res_high_po w=5.73 l=9.3

* tail capacitor
* Sized by the phase noise over the cycle. Doubling it from 5.4 pF took the
* tail's share at tt from -123.9 to -128.4 dBc/Hz, while the pair, which sees
* a stiffer source when it is in triode at the peaks, lost 0.3 dB. Doubling it
* again bought nothing, and taking it out let the tail's noise dominate.
XCtail1  tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                       $ 6 x 1.8 pF, 3.9 Ohm at 2f0
XCtail2  tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtail3  tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtail4  tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtail5  tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCtail6  tail   vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring
Cwire_tank_p  tank_p   vss 30f
Cwire_tank_n  tank_n   vss 30f
Cwire_tail    tail     vss 20f
Cwire_source  source   vss 10f
Cwire_bias    vbn_core vss 10f

.ends
