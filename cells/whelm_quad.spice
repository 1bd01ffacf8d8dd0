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

* ----------------------------------------------------------------------------
* source followers
* ----------------------------------------------------------------------------
XMfollow_p vdd gate_p drive_p vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28                                            $ wide for 20 mS and low VGS at ss_cold
XMfollow_n vdd gate_n drive_n vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28

* The end dummies of the drawn follower array have drain and source on its
* vdd strips and the gate at vss. They are listed because LVS keeps a device
* that is not shorted on every terminal.
XMfollow_d1 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58                                              $ one finger at each end, off
XMfollow_d2 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

XMsink_p   drive_p vbn_sf vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28                                            $ 8 vbn_sf units, 2 mA
XMsink_n   drive_n vbn_sf vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16
+ ad=23.2 as=23.2 pd=169.28 ps=169.28

* ----------------------------------------------------------------------------
* polyphase stage 1, pole 2.50 GHz
* ----------------------------------------------------------------------------
* Every filter resistor is two res_high_po units of 5.73 um drawn in parallel,
* and every filter capacitor two MIM units of its stage's common-centroid
* group. The rows and groups also hold dummy units shorted to vss, which LVS
* drops and which are not listed here.
* drive_p feeds both the 0 and 90 degree inputs and drive_n both the 180 and
* 270 degree inputs. This keeps I and Q equal in amplitude and loses about 2 dB
* less than grounding two inputs. The 000 and 180 branches then have R and C in
* parallel on the same nets. Keep them, because all four outputs must see equal
* loads.
XR1_000a drive_p     stage1_000  vss sky130_fd_pr__res_high_po w=5.73 l=16.35     $ 500 Ohm as two 1 kOhm units, 11.5 um of width for head matching
XR1_000b drive_p     stage1_000  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XR1_090a drive_p     stage1_090  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XR1_090b drive_p     stage1_090  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XR1_180a drive_n     stage1_180  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XR1_180b drive_n     stage1_180  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XR1_270a drive_n     stage1_270  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XR1_270b drive_n     stage1_270  vss sky130_fd_pr__res_high_po w=5.73 l=16.35
XC1_000a drive_p     stage1_000  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49         $ 127 fF as two units, common centroid with its own stage
XC1_000b drive_p     stage1_000  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1_090a drive_n     stage1_090  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1_090b drive_n     stage1_090  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1_180a drive_n     stage1_180  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1_180b drive_n     stage1_180  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1_270a drive_p     stage1_270  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49
XC1_270b drive_p     stage1_270  sky130_fd_pr__cap_mim_m3_1 w=5.49 l=5.49

* ----------------------------------------------------------------------------
* polyphase stage 2, pole 1.89 GHz
* ----------------------------------------------------------------------------
XR2_000a stage1_000  stage2_000  vss sky130_fd_pr__res_high_po w=5.73 l=25.16     $ 750 Ohm as two 1.5 kOhm units
XR2_000b stage1_000  stage2_000  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XR2_090a stage1_090  stage2_090  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XR2_090b stage1_090  stage2_090  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XR2_180a stage1_180  stage2_180  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XR2_180b stage1_180  stage2_180  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XR2_270a stage1_270  stage2_270  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XR2_270b stage1_270  stage2_270  vss sky130_fd_pr__res_high_po w=5.73 l=25.16
XC2_000a stage1_090  stage2_000  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15         $ 112 fF as two units
XC2_000b stage1_090  stage2_000  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XC2_090a stage1_180  stage2_090  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XC2_090b stage1_180  stage2_090  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XC2_180a stage1_270  stage2_180  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XC2_180b stage1_270  stage2_180  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XC2_270a stage1_000  stage2_270  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
XC2_270b stage1_000  stage2_270  sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

* ----------------------------------------------------------------------------
* polyphase stage 3, pole 1.34 GHz
* ----------------------------------------------------------------------------
XR3_000a stage2_000  stage3_000  vss sky130_fd_pr__res_high_po w=5.73 l=37.50     $ 1.1 kOhm as two 2.2 kOhm units, high impedance toward the load
XR3_000b stage2_000  stage3_000  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XR3_090a stage2_090  stage3_090  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XR3_090b stage2_090  stage3_090  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XR3_180a stage2_180  stage3_180  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XR3_180b stage2_180  stage3_180  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XR3_270a stage2_270  stage3_270  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XR3_270b stage2_270  stage3_270  vss sky130_fd_pr__res_high_po w=5.73 l=37.50
XC3_000a stage2_090  stage3_000  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04         $ 108 fF as two units
XC3_000b stage2_090  stage3_000  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XC3_090a stage2_180  stage3_090  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XC3_090b stage2_180  stage3_090  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XC3_180a stage2_270  stage3_180  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XC3_180b stage2_270  stage3_180  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XC3_270a stage2_000  stage3_270  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04
XC3_270b stage2_000  stage3_270  sky130_fd_pr__cap_mim_m3_1 w=5.04 l=5.04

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

.ends
