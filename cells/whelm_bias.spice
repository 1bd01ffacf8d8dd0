* ============================================================================
* whelm_bias.spice  bias lines, vcm replica and enable
* ============================================================================
.subckt whelm_bias iref en vbn_core vbn_sf vbn_cml vcm vb vmid bypass_n vdd vss

* enable buffer
XMinvp    en_n         en          vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ minimum inverter, drives switch gates only
XMinvn    en_n         en          vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMbufp    en_buf       en_n        vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ second stage restores the edge
XMbufn    en_buf       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* reference leg
XMref     ref_mid      mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=11.6  as=11.6  pd=82.32  ps=82.32   $ 1.25 uA/um at L = 1 um, low flicker noise
XMrefc    mirror       cascode     ref_mid      vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58   $ short L keeps the cascode VSG low at ss_cold
XMswitch  mirror       en_buf      iref         vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ series switch, about 25 mV at 50 uA

* cascode gate bias
XMcasd    cascode_top  cascode_top vdd          vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ cascode density, tracks its VSG
XRcastop  cascode_top  cascode     vss sky130_fd_pr__res_high_po w=0.35 l=12.7                                                         $ mirror VSD 0.27 V at ss_cold
XRcasbot  cascode      divider     vss sky130_fd_pr__res_high_po w=0.35 l=6                                                            $ sets the cascode gate below its diode
XMdivsw   divider      en_buf      vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ opens the divider in power-down

* mirror outputs
XMsf      sf_mid       mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=200  l=1    nf=20 ad=58    as=58    pd=411.6  ps=411.6   $ 1:5, 250 uA
XMsfc     vbn_sf       cascode     sf_mid       vdd sky130_fd_pr__pfet_01v8 w=50   l=0.15 nf=5  ad=14.5  as=14.5  pd=102.9  ps=102.9   $ cascode at the density of its mirror
XMcml     cml_mid      mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=200  l=1    nf=20 ad=58    as=58    pd=411.6  ps=411.6   $ 1:5, 250 uA
XMcmlc    vbn_cml      cascode     cml_mid      vdd sky130_fd_pr__pfet_01v8 w=50   l=0.15 nf=5  ad=14.5  as=14.5  pd=102.9  ps=102.9   $ cascode at the density of its mirror
XMbr      bridge_mid   mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=208  l=1    nf=20 ad=60.32 as=60.32 pd=427.6  ps=427.6   $ 1:5.2, 260 uA
XMbrc     bridge       cascode     bridge_mid   vdd sky130_fd_pr__pfet_01v8 w=52   l=0.15 nf=4  ad=15.08 as=15.08 pd=106.32 ps=106.32  $ cascode at the density of its mirror

* bridge to the core mirror
* The core diodes take 2 mA, about 1:42 from iref. They are fed from a second PMOS
* mirror (1:7.7) whose 260 uA reference comes through this NMOS bridge, so no stage
* exceeds 1:8.
XMbrd     bridge       bridge      vss          vss sky130_fd_pr__nfet_01v8 w=80   l=2    nf=16 ad=23.2  as=23.2  pd=169.28 ps=169.28  $ L = 2 um, output VDS sits 0.7 V below the diode at ss_cold
XMbro     core_mirror  bridge      vss          vss sky130_fd_pr__nfet_01v8 w=80   l=2    nf=16 ad=23.2  as=23.2  pd=169.28 ps=169.28

* core mirror
* The output has no cascode, because vbn_core sits near 1.3 V and the tail gate needs
* the headroom at 1.62 V. Its noise is filtered below.
XMkref    core_ref_mid core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=200  l=1    nf=20 ad=58    as=58    pd=411.6  ps=411.6   $ 260 uA reference of the core mirror
XMkrefc   core_mirror  cascode     core_ref_mid vdd sky130_fd_pr__pfet_01v8 w=50   l=0.15 nf=4  ad=14.5  as=14.5  pd=102.32 ps=102.32  $ cascode at the density of its mirror
XMcore    vbn_diode    core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=800  l=1    nf=80 ad=232   as=232   pd=1646.4 ps=1646.4  $ 2 x 800 um for 2 mA, VSD down to 0.27 V at ss_hot
XMcore2   vbn_diode    core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=800  l=1    nf=80 ad=232   as=232   pd=1646.4 ps=1646.4

* bias diodes
XMdcore   vbn_diode    vbn_diode   diode_src    vss sky130_fd_pr__nfet_01v8 w=240  l=4    nf=48 ad=69.6  as=69.6  pd=507.84 ps=507.84  $ two tail units, 1:2, charge the filter in the bypass
XMdcore2  vbn_diode    vbn_diode   diode_src    vss sky130_fd_pr__nfet_01v8 w=240  l=4    nf=48 ad=69.6  as=69.6  pd=507.84 ps=507.84
XRdsrc1   diode_src    vss         vss sky130_fd_pr__res_high_po w=5.73 l=9.3                                                          $ four tail degeneration units, 148 Ohm
XRdsrc2   diode_src    vss         vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRdsrc3   diode_src    vss         vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XRdsrc4   diode_src    vss         vss sky130_fd_pr__res_high_po w=5.73 l=9.3
XMdsf     vbn_sf       vbn_sf      vss          vss sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16  ps=21.16   $ 1 follower unit
XMdcml    vbn_cml      vbn_cml     vss          vss sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16  ps=21.16   $ 1 CML unit

* vbn_core low-pass
* 2 MOhm into the tail gates (about 21 pF) and 21.6 pF of MIM put the corner near 2 kHz.
* The MIM also holds the tail gates against their own sources, so the degeneration
* still works at 1 MHz. Keep leakage off this node, because 1 nA moves it by 2 mV.
XRfilt1   vbn_diode    filt1       vss sky130_fd_pr__res_high_po w=0.35 l=500                                                          $ 4 x 0.5 MOhm
XRfilt2   filt1        filt2       vss sky130_fd_pr__res_high_po w=0.35 l=500
XRfilt3   filt2        filt3       vss sky130_fd_pr__res_high_po w=0.35 l=500
XRfilt4   filt3        vbn_core    vss sky130_fd_pr__res_high_po w=0.35 l=500
XCfilt1   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                $ 12 x 1.8 pF beside the tail gates
XCfilt2   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt3   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt4   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt5   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt6   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt7   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt8   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt9   vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt10  vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt11  vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCfilt12  vbn_core     vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* filter bypass
XMbyn     vbn_diode    bypass      vbn_core     vss sky130_fd_pr__nfet_01v8 w=20   l=0.15 nf=4  ad=5.8   as=5.8   pd=42.32  ps=42.32   $ conducts while vbn_core is low
XMbyp     vbn_diode    bypass_n    vbn_core     vdd sky130_fd_pr__pfet_01v8 w=100  l=0.15 nf=20 ad=29    as=29    pd=211.6  ps=211.6   $ carries the charge near 1.3 V, where the NMOS is off

* bypass one-shot
* A MIM ramp charged by a copy of the reference current trips an NMOS detector
* biased near its zero temperature coefficient, so the pulse is C Vgs / I. No
* resistor or supply enters it, so it spreads with the MIM corner (0.88 to 1.12)
* rather than with RC, and it starts with the mirror, as the bias settling does.
* The decks arm the one-shot at the operating point by holding delay at vdd, so
* the ramp reset keeps that name.
XMdlyp    delay        en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ ramp reset, high while en is low
XMdlyn    delay        en_buf      vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMrst     ramp         delay       vss          vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ empties the ramp within a 20 ns power-down
XCramp    ramp         vss         sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                                $ 1.8 pF
XMramp    ramp         mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=11.5 l=1    nf=1  ad=3.335 as=3.335 pd=23.58  ps=23.58   $ 14 uA, 121 ns at ff_hot to 175 ns at ss_cold
XMdet     det          ramp        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=2    nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 16 uA per square, trips at 0.97 to 1.04 V
XMdetl    det          mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=6.4  l=1    nf=1  ad=1.856 as=1.856 pd=13.38  ps=13.38   $ 8 uA detector load
XMdetset  det          en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ det high before the mirror starts
XMdinvp   det_n        det         vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMdinvn   det_n        det         vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMnorp1   nor_mid      en_n        vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ bypass = en and det
XMnorp2   bypass       det_n       nor_mid      vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMnorn1   bypass       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMnorn2   bypass       det_n       vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMbinvp   bypass_n     bypass      vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
XMbinvn   bypass_n     bypass      vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* varactor and bank reference
* The always-on string keeps vb (0.72 of vdd) and vmid (0.6) in power-down,
* so the varactor gates and off bank nodes need no settling at wake-up. While
* enabled, stiff strings of about the same ratios drive the two lines,
* because the gate reset carries the tank's rectified charge at wake-up and
* the always-on string's 0.5 MOhm would hold that charge as an offset on vb.
XRref1    vdd          vb           vss sky130_fd_pr__res_high_po w=0.35 l=776                                                          $ 2.7 MOhm string, 0.73 uA at 1.98 V
XRref2    vb           vmid         vss sky130_fd_pr__res_high_po w=0.35 l=332                                                          $ 0.12 of the string
XRref3    vmid         vss          vss sky130_fd_pr__res_high_po w=0.35 l=1663                                                         $ 0.6 of the string
XCvb      vb           vss          sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                                $ 0.8 pF against switching kicks
XCvmid    vmid         vss          sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                                $ 0.8 pF, same for vmid

XMstrp    strong_top   en_n         vdd          vdd sky130_fd_pr__pfet_01v8 w=20   l=0.15 nf=2  ad=5.8   as=5.8   pd=42.32  ps=42.32   $ stiff string on only while enabled
XRstr1    strong_top   vb           vss sky130_fd_pr__res_high_po w=1.41 l=5.8                                                          $ 6 kOhm, 300 uA at 1.8 V, 1.2 kOhm at vb
XRstr2    vb           strong_bot   vss sky130_fd_pr__res_high_po w=1.41 l=18                                                           $ 0.72 of the string
XMstrn    strong_bot   en_buf       vss          vss sky130_fd_pr__nfet_01v8 w=10   l=0.15 nf=2  ad=2.9   as=2.9   pd=21.16  ps=21.16   $ bottom switch, 20 mV at 300 uA
XMmidp    mid_top      en_n         vdd          vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ own string, so neither tap loads the other in power-down
XRmid1    mid_top      vmid         vss sky130_fd_pr__res_high_po w=1.41 l=32.9                                                         $ 20 kOhm, 90 uA at 1.8 V
XRmid2    vmid         mid_bot      vss sky130_fd_pr__res_high_po w=1.41 l=52                                                           $ 0.6 of the string
XMmidn    mid_bot      en_buf       vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ bottom switch

* vcm replica
XMrep     vcm          vbn_cml     vss          vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.5  nf=1  ad=0.725 as=0.725 pd=5.58   ps=5.58    $ quarter CML unit
XRrep     vdd          vcm         vss sky130_fd_pr__res_high_po w=0.69 l=11.3                                                         $ about 16 CML loads, vcm at vdd - 0.34 V

* start-up kicks
* After power-down the PMOS gate lines start at vdd. Each kick pulls its line down
* through a resistor, with a drive that falls as a sense copy of the line's current
* rises and is gone by a fifth of the final current, so no line overshoots.
XMsense   sense        mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 10 uA when settled
XMsensed  sense        sense       vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ keeps the sense node against the line's Cgd coupling
XMkickd   kick         sense       vss          vss sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 8 x the sense current, so the kick gate sits near vss when settled
XRkick    en_buf       kick        vss sky130_fd_pr__res_high_po w=0.35 l=100                                                          $ kick gate below threshold at 1.2 to 1.9 uA of sense
XMkick    kick_src     kick        vss          vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58    $ switch, the resistor sets the drive
XRkicks   mirror       kick_src    vss sky130_fd_pr__res_high_po w=0.35 l=10                                                           $ 10 kOhm, 50 to 200 uA over every corner

XMcsense  core_sense   core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=8    l=1    nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58   $ same kick on the core mirror
XMcsensed core_sense   core_sense  vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMckickd  core_kick    core_sense  vss          vss sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58
XRckick   en_buf       core_kick   vss sky130_fd_pr__res_high_po w=0.35 l=100
XMckick   core_ksrc    core_kick   vss          vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
XRckicks  core_mirror  core_ksrc   vss sky130_fd_pr__res_high_po w=0.35 l=2.5                                                          $ quarter of the resistance for the larger line

* power-down
XMpuref   mirror       en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ leakage only, gate lines to vdd when off
XMpucore  core_mirror  en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMpdpin   iref         en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ pin to vss on the pin side
XMpdbr    bridge       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMpddiode vbn_diode    en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ bias lines to vss in power-down
XMpdcore  vbn_core     en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58    $ tail side, L = 0.5 um for low leakage when on
XMpdsf    vbn_sf       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMpdcml   vbn_cml      en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58   ps=2.58

* wiring
Cwire_mirror      mirror       vss  20f
Cwire_core_mirror core_mirror  vss  25f
Cwire_cascode     cascode      vss  15f
Cwire_bridge      bridge       vss  4f
Cwire_ref_mid     ref_mid      vss  2f
Cwire_sf_mid      sf_mid       vss  5f
Cwire_cml_mid     cml_mid      vss  5f
Cwire_vbn_diode   vbn_diode    vss  15f
Cwire_bypass      bypass       vss  5f
Cwire_bypass_n    bypass_n     vss  5f
Cwire_nor_mid     nor_mid      vss  1f
Cwire_det         det          vss  2f
Cwire_det_n       det_n        vss  2f
Cwire_delay       delay        vss  2f
Cwire_diode_src   diode_src    vss  5f
Cwire_sense       sense        vss  2f
Cwire_kick        kick         vss  2f
Cwire_kick_src    kick_src     vss  2f
Cwire_core_sense  core_sense   vss  2f
Cwire_core_kick   core_kick    vss  2f
Cwire_core_ksrc   core_ksrc    vss  2f
Cwire_en          en_buf       vss  5f

.ends
