* ============================================================================
* whelm_tank.spice  varactors and 3-bit band bank
* ============================================================================
.subckt whelm_tank tank_p tank_n vtune b0 b1 b2 vdd vss

* varactors
* The nfet_01v8 sits in the p-type body, so with drain and source on vtune it
* moves between depletion and inversion, not accumulation.
XMvar_p  vtune   tank_p vtune vss sky130_fd_pr__nfet_01v8 w=110  l=0.5  nf=22 ad=31.9 as=31.9 pd=232.76 ps=232.76  $ 0.35 pF swing, L = 0.5 um for Q
XMvar_n  vtune   tank_n vtune vss sky130_fd_pr__nfet_01v8 w=110  l=0.5  nf=22 ad=31.9 as=31.9 pd=232.76 ps=232.76

* fixed band capacitance
XCfix_p  tank_p  vss     sky130_fd_pr__cap_mim_m3_1 w=18.9  l=18.9                                               $ puts code 3 at 1.895 GHz near Vtune 1.0 V
XCfix_n  tank_n  vss     sky130_fd_pr__cap_mim_m3_1 w=18.9  l=18.9

* Each off node is lifted to vdd only while its bit is low, so no code draws
* static current and the b pins drive gates alone.

* band bit 0
XCb0_p   tank_p  bank0_p sky130_fd_pr__cap_mim_m3_1 w=6     l=6                                                  $ unit, about 50 fF effective step
XCb0_n   tank_n  bank0_n sky130_fd_pr__cap_mim_m3_1 w=6     l=6
XMb0_p   bank0_p b0     vss   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4  ad=5.8  as=5.8  pd=42.32  ps=42.32   $ 38 Ohm on, Q near 30 with the unit
XMb0_n   bank0_n b0     vss   vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4  ad=5.8  as=5.8  pd=42.32  ps=42.32
XMh0_p   bank0_p b0     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42    $ 37 kOhm keeps the off branch low in loss
XMh0_n   bank0_n b0     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42

* band bit 1
XCb1_p   tank_p  bank1_p sky130_fd_pr__cap_mim_m3_1 w=8.55  l=8.55                                               $ two units
XCb1_n   tank_n  bank1_n sky130_fd_pr__cap_mim_m3_1 w=8.55  l=8.55
XMb1_p   bank1_p b1     vss   vss sky130_fd_pr__nfet_01v8 w=40   l=0.15 nf=8  ad=11.6 as=11.6 pd=84.64  ps=84.64
XMb1_n   bank1_n b1     vss   vss sky130_fd_pr__nfet_01v8 w=40   l=0.15 nf=8  ad=11.6 as=11.6 pd=84.64  ps=84.64
XMh1_p   bank1_p b1     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42
XMh1_n   bank1_n b1     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42

* band bit 2
XCb2_p   tank_p  bank2_p sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15                                              $ four units
XCb2_n   tank_n  bank2_n sky130_fd_pr__cap_mim_m3_1 w=12.15 l=12.15
XMb2_p   bank2_p b2     vss   vss sky130_fd_pr__nfet_01v8 w=80   l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XMb2_n   bank2_n b2     vss   vss sky130_fd_pr__nfet_01v8 w=80   l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
XMh2_p   bank2_p b2     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42
XMh2_n   bank2_n b2     vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    nf=1  ad=0.12 as=0.12 pd=1.42   ps=1.42

* wiring
Cwire_tank_p  tank_p  vss 30f
Cwire_tank_n  tank_n  vss 30f
Cwire_vtune   vtune   vss 10f
Cwire_bank0_p bank0_p vss 2f
Cwire_bank0_n bank0_n vss 2f
Cwire_bank1_p bank1_p vss 3f
Cwire_bank1_n bank1_n vss 3f
Cwire_bank2_p bank2_p vss 4f
Cwire_bank2_n bank2_n vss 4f

.ends
