* ============================================================================
* whelm_quad.spice  source followers and three-stage polyphase filter
* ============================================================================
.subckt whelm_quad tank_p tank_n vbn_sf vcm i_p i_n q_p q_n vdd vss

* ----------------------------------------------------------------------------
* gate dividers
* ----------------------------------------------------------------------------
XCtop_p   tank_p  gate_p  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66             $ 0.5 pF, divider 0.8 and 0.1 pF on the tank
XCtop_n   tank_n  gate_n  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCshunt_p gate_p  vss     sky130_fd_pr__cap_mim_m3_1 w=5.93  l=5.93              $ 74 fF plus the follower input makes 0.125 pF
XCshunt_n gate_n  vss     sky130_fd_pr__cap_mim_m3_1 w=5.93  l=5.93

XRgate_p  vdd     gate_p  vss sky130_fd_pr__res_high_po w=0.35 l=50               $ 50 kOhm, high-pass near 5 MHz
XRgate_n  vdd     gate_n  vss sky130_fd_pr__res_high_po w=0.35 l=50

Cwire_gate_p   gate_p  vss  3f
Cwire_gate_n   gate_n  vss  3f

* ----------------------------------------------------------------------------
* source followers
* ----------------------------------------------------------------------------
XMfollow_p vdd gate_p drive_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28                                            $ wide for 20 mS and low VGS at ss_cold
XMfollow_n vdd gate_n drive_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28

XMsink_p   drive_p vbn_sf vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28                                            $ 8 vbn_sf units, 2 mA
XMsink_n   drive_n vbn_sf vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28

Cwire_drive_p  drive_p vss  10f
Cwire_drive_n  drive_n vss  10f

* ----------------------------------------------------------------------------
* polyphase stage 1, pole 2.50 GHz
* ----------------------------------------------------------------------------
* drive_p feeds both the 0 and 90 degree inputs and drive_n both the 180 and
* 270 degree inputs. This keeps I and Q equal in amplitude and loses about 2 dB
* less than grounding two inputs. The 000 and 180 branches then have R and C in
* parallel on the same nets. Keep them, because all four outputs must see equal
* loads.
XR1_000  drive_p  stage1_000  vss sky130_fd_pr__res_high_po w=10 l=14.09          $ 500 Ohm, width for head matching
XR1_090  drive_p  stage1_090  vss sky130_fd_pr__res_high_po w=10 l=14.09
XR1_180  drive_n  stage1_180  vss sky130_fd_pr__res_high_po w=10 l=14.09
XR1_270  drive_n  stage1_270  vss sky130_fd_pr__res_high_po w=10 l=14.09
XC1_000  drive_p  stage1_000  sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83            $ 127 fF
XC1_090  drive_n  stage1_090  sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
XC1_180  drive_n  stage1_180  sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83
XC1_270  drive_p  stage1_270  sky130_fd_pr__cap_mim_m3_1 w=7.83 l=7.83

Cwire_stage1_000  stage1_000  vss  3f
Cwire_stage1_090  stage1_090  vss  3f
Cwire_stage1_180  stage1_180  vss  3f
Cwire_stage1_270  stage1_270  vss  3f

* ----------------------------------------------------------------------------
* polyphase stage 2, pole 1.89 GHz
* ----------------------------------------------------------------------------
XR2_000  stage1_000  stage2_000  vss sky130_fd_pr__res_high_po w=10 l=21.78       $ 750 Ohm
XR2_090  stage1_090  stage2_090  vss sky130_fd_pr__res_high_po w=10 l=21.78
XR2_180  stage1_180  stage2_180  vss sky130_fd_pr__res_high_po w=10 l=21.78
XR2_270  stage1_270  stage2_270  vss sky130_fd_pr__res_high_po w=10 l=21.78
XC2_000  stage1_090  stage2_000  sky130_fd_pr__cap_mim_m3_1 w=7.34 l=7.34         $ 112 fF
XC2_090  stage1_180  stage2_090  sky130_fd_pr__cap_mim_m3_1 w=7.34 l=7.34
XC2_180  stage1_270  stage2_180  sky130_fd_pr__cap_mim_m3_1 w=7.34 l=7.34
XC2_270  stage1_000  stage2_270  sky130_fd_pr__cap_mim_m3_1 w=7.34 l=7.34

Cwire_stage2_000  stage2_000  vss  3f
Cwire_stage2_090  stage2_090  vss  3f
Cwire_stage2_180  stage2_180  vss  3f
Cwire_stage2_270  stage2_270  vss  3f

* ----------------------------------------------------------------------------
* polyphase stage 3, pole 1.34 GHz
* ----------------------------------------------------------------------------
XR3_000  stage2_000  stage3_000  vss sky130_fd_pr__res_high_po w=10 l=32.55       $ 1.1 kOhm, high impedance toward the load
XR3_090  stage2_090  stage3_090  vss sky130_fd_pr__res_high_po w=10 l=32.55
XR3_180  stage2_180  stage3_180  vss sky130_fd_pr__res_high_po w=10 l=32.55
XR3_270  stage2_270  stage3_270  vss sky130_fd_pr__res_high_po w=10 l=32.55
XC3_000  stage2_090  stage3_000  sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19         $ 108 fF
XC3_090  stage2_180  stage3_090  sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19
XC3_180  stage2_270  stage3_180  sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19
XC3_270  stage2_000  stage3_270  sky130_fd_pr__cap_mim_m3_1 w=7.19 l=7.19

Cwire_stage3_000  stage3_000  vss  3f
Cwire_stage3_090  stage3_090  vss  3f
Cwire_stage3_180  stage3_180  vss  3f
Cwire_stage3_270  stage3_270  vss  3f

* ----------------------------------------------------------------------------
* output coupling
* ----------------------------------------------------------------------------
XCout_ip  stage3_000  i_p  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85              $ 200 fF, six times the CML input
XCout_qp  stage3_090  q_p  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCout_in  stage3_180  i_n  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCout_qn  stage3_270  q_n  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

XRcm_ip   i_p  vcm  vss sky130_fd_pr__res_high_po w=0.35 l=20                     $ 20 kOhm, high-pass near 30 MHz
XRcm_qp   q_p  vcm  vss sky130_fd_pr__res_high_po w=0.35 l=20
XRcm_in   i_n  vcm  vss sky130_fd_pr__res_high_po w=0.35 l=20
XRcm_qn   q_n  vcm  vss sky130_fd_pr__res_high_po w=0.35 l=20

Cwire_i_p  i_p  vss  3f
Cwire_q_p  q_p  vss  3f
Cwire_i_n  i_n  vss  3f
Cwire_q_n  q_n  vss  3f

.ends
