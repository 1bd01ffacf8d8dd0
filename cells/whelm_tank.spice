* ============================================================================
* whelm_tank.spice  AC-coupled varactors and 3-bit band bank
* ============================================================================
.subckt whelm_tank tank_p tank_n vtune b0 b1 b2 vb vmid bypass_n vdd vss

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* The nfet_01v8 sits in the p-type body, so with drain and source on vtune it
* moves between depletion and inversion, not accumulation. Its gate hangs on
* the tank through Cc and sits at vb on average, so VGS spans vb - vtune plus
* the coupled swing and never the tank's vdd + 0.6 V.
XCc_p    tank_p  gate_p  sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8                                                $ 2.74 pF, four times Cv in inversion
XCc_n    tank_n  gate_n  sky130_fd_pr__cap_mim_m3_1 w=36.8 l=36.8                                                $ mirror of the p side
XMvar_p  vtune   gate_p vtune vss sky130_fd_pr__nfet_01v8 w=145  l=0.5  nf=29 ad=42.05 as=42.05 pd=306.82 ps=306.82 $ 0.68 pF in inversion, L = 0.5 um for Q
XMvar_n  vtune   gate_n vtune vss sky130_fd_pr__nfet_01v8 w=145  l=0.5  nf=29 ad=42.05 as=42.05 pd=306.82 ps=306.82

* gate bias
* Above its corner (11 kHz, 1 / (2 pi Rb Cg) with Cg = Cc + Cv + wiring,
* about 3.3 pF) Rb's noise on the gate is vn = sqrt(4kT/Rb) / (2 pi fm Cg),
* 3.2 nV/rtHz at 1 MHz for 4 MOhm. It moves VGS directly, at each side's
* half of the DC tuning slope (65 MHz/V at code 3, Vtune 0.4 V, tt), and the
* two sides add: L(1 MHz) = (Kside vn)^2 / fm^2 = -133.7 dBc/Hz at tt. The
* model bench measures -133.4 to -133.8 over tt and the slow corners, so
* 4 MOhm keeps the term under -130 with half the area of 8.
XRb_p    gate_p  vb      vss sky130_fd_pr__res_high_po w=0.35 l=4110                                             $ 4 MOhm a side
XRb_n    gate_n  vb      vss sky130_fd_pr__res_high_po w=0.35 l=4110

* gate reset while the one-shot holds the bias
* The reset takes the gates' average to vb while the swing builds up, so the
* gates are at their DC state when the one-shot releases. Open, the switch's
* sw terminal follows the gate, whose peaks reach vdd at 1.62 V, so the
* switch conducts near VGS = 0 at every peak and rectifies the swing. It has
* the standard threshold, because a low-threshold switch drew enough there
* (85 nA a side at ff and 85 C) to hold the gates' DC state 64 mV under vb.
* Closed, its overdrive is smallest at ss_cold (vb 1.17 V), so it is wide,
* and the resistor takes most of the coupled swing, so the switch conducts
* nearly symmetrically and the gates settle within 3 mV of vb. With its
* channel charge the release leaves them within 4.5 mV of vb.
XRs_p    gate_p  sw_p    vss sky130_fd_pr__res_high_po w=1.41 l=36                                               $ 8.6 kOhm, 30 ns with Cg
XRs_n    gate_n  sw_n    vss sky130_fd_pr__res_high_po w=1.41 l=36
XMsw_p   sw_p    bypass_n vb    vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ 360 Ohm closed at ss_cold
XMsw_n   sw_n    bypass_n vb    vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48

* ----------------------------------------------------------------------------
* Fixed band capacitance
* ----------------------------------------------------------------------------
XCfix_p  tank_p  vss     sky130_fd_pr__cap_mim_m3_1 w=16.09 l=16.09                                              $ puts code 3 at 1.895 GHz near Vtune 0.4 V, where the noise is lowest
XCfix_n  tank_n  vss     sky130_fd_pr__cap_mim_m3_1 w=16.09 l=16.09

* ----------------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------------
* An off node is held at vmid through a PMOS whose gate is its own bit, so it
* swings about mid-rail and every junction on it stays reverse-biased. The
* holder is off while its bit is high, so no code draws static current.

* band bit 0
XCb0_p   tank_p  bank0_p sky130_fd_pr__cap_mim_m3_1 w=6     l=6                                                  $ unit, about 50 fF effective step
XCb0_n   tank_n  bank0_n sky130_fd_pr__cap_mim_m3_1 w=6     l=6
XMb0_p   bank0_p b0     vss   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4  ad=5.8  as=5.8  pd=42.32  ps=42.32   $ 38 Ohm on, Q near 30 with the unit
XMb0_n   bank0_n b0     vss   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4  ad=5.8  as=5.8  pd=42.32  ps=42.32
XMh0_p   bank0_p b0     vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42    $ about 100 kOhm from vmid keeps the off branch low in loss
XMh0_n   bank0_n b0     vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42

* band bit 1
XCb1_p   tank_p  bank1_p sky130_fd_pr__cap_mim_m3_1 w=8.55  l=8.55                                               $ two units
XCb1_n   tank_n  bank1_n sky130_fd_pr__cap_mim_m3_1 w=8.55  l=8.55
XMb1_p   bank1_p b1     vss   vss sky130_fd_pr__nfet_01v8 w=40   l=0.15 nf=8  ad=11.6 as=11.6 pd=84.64  ps=84.64
XMb1_n   bank1_n b1     vss   vss sky130_fd_pr__nfet_01v8 w=40   l=0.15 nf=8  ad=11.6 as=11.6 pd=84.64  ps=84.64
XMh1_p   bank1_p b1     vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42
XMh1_n   bank1_n b1     vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42

* band bit 2
XCb2_p   tank_p  bank2_p sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15                                              $ four units
XCb2_n   tank_n  bank2_n sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
XMb2_p   bank2_p b2     vss   vss sky130_fd_pr__nfet_01v8 w=80   l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XMb2_n   bank2_n b2     vss   vss sky130_fd_pr__nfet_01v8 w=80   l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XMh2_p   bank2_p b2     vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42
XMh2_n   bank2_n b2     vmid  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------
Cwire_tank_p  tank_p  vss 30f
Cwire_tank_n  tank_n  vss 30f
Cwire_gate_p  gate_p  vss 10f
Cwire_gate_n  gate_n  vss 10f
Cwire_vtune   vtune   vss 10f
Cwire_bank0_p bank0_p vss 2f
Cwire_bank0_n bank0_n vss 2f
Cwire_bank1_p bank1_p vss 3f
Cwire_bank1_n bank1_n vss 3f
Cwire_bank2_p bank2_p vss 4f
Cwire_bank2_n bank2_n vss 4f

.ends
