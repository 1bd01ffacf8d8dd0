* ============================================================================
* whelm_bias.spice  bias lines, vcm replica and enable
* ============================================================================
.subckt whelm_bias iref en vbn_core vbn_sf vbn_cml vcm vdd vss

* enable buffer
XMinvp    en_n         en          vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58           $ minimum inverter, drives switch gates only
XMinvn    en_n         en          vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMbufp    en_buf       en_n        vdd          vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58           $ second stage restores the edge
XMbufn    en_buf       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* reference leg
XMref     ref_mid      mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=40   l=1    nf=4  ad=11.6  as=11.6  pd=82.32 ps=82.32          $ 1.25 uA/um at L = 1 um, low flicker noise
XMrefc    mirror       cascode     ref_mid      vdd sky130_fd_pr__pfet_01v8 w=10   l=0.15 nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58          $ short L keeps the cascode VSG low at ss_cold
XMswitch  mirror       en_buf      iref         vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58           $ series switch, about 25 mV at 50 uA

* cascode gate bias
XMcasd    cascode_top  cascode_top vdd          vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15 nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58          $ cascode density, tracks its VSG
XRcastop cascode_top cascode vss sky130_fd_pr__res_high_po w=0.35 l=12.7                                                             $ mirror VSD 0.27 V at ss_cold
XRcasbot cascode     divider vss sky130_fd_pr__res_high_po w=0.35 l=6                                                                        $ sets the cascode gate below its diode
XMdivsw   divider      en_buf      vss          vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58           $ opens the divider in power-down

* mirror outputs
XMsf      sf_mid       mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=200  l=1    nf=20 ad=58    as=58    pd=411.6 ps=411.6          $ 1:5, 250 uA
XMsfc     vbn_sf       cascode     sf_mid       vdd sky130_fd_pr__pfet_01v8 w=50   l=0.15 nf=5  ad=14.5  as=14.5  pd=102.9 ps=102.9          $ cascode at the density of its mirror
XMcml     cml_mid      mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=200  l=1    nf=20 ad=58    as=58    pd=411.6 ps=411.6          $ 1:5, 250 uA
XMcmlc    vbn_cml      cascode     cml_mid      vdd sky130_fd_pr__pfet_01v8 w=50   l=0.15 nf=5  ad=14.5  as=14.5  pd=102.9 ps=102.9          $ cascode at the density of its mirror
XMbr      bridge_mid   mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=50   l=1    nf=5  ad=14.5  as=14.5  pd=102.9 ps=102.9          $ 1:1.25, 62.5 uA
XMbrc     bridge       cascode     bridge_mid   vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1  ad=3.625 as=3.625 pd=25.58 ps=25.58          $ cascode at the density of its mirror

* bridge to the core mirror
* The core diode takes 500 uA, which is 1:10 from iref. It is fed from a second PMOS
* mirror (1:8) whose 62.5 uA reference comes through this NMOS bridge, so no stage exceeds 1:8.
XMbrd     bridge       bridge      vss          vss sky130_fd_pr__nfet_01v8 w=20   l=2    nf=4  ad=5.8   as=5.8   pd=42.32 ps=42.32          $ L = 2 um, output VDS sits 0.7 V below the diode at ss_cold
XMbro     core_mirror  bridge      vss          vss sky130_fd_pr__nfet_01v8 w=20   l=2    nf=4  ad=5.8   as=5.8   pd=42.32 ps=42.32

* core mirror
XMkref    core_ref_mid core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=50   l=1    nf=5  ad=14.5  as=14.5  pd=102.9 ps=102.9          $ 62.5 uA reference of the core mirror
XMkrefc   core_mirror  cascode     core_ref_mid vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1  ad=3.625 as=3.625 pd=25.58 ps=25.58          $ cascode at the density of its mirror
XMcore    core_mid     core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=400  l=1    nf=40 ad=116   as=116   pd=823.2 ps=823.2          $ 1:8, 500 uA
XMcorec   vbn_core     cascode     core_mid     vdd sky130_fd_pr__pfet_01v8 w=100  l=0.15 nf=10 ad=29    as=29    pd=205.8 ps=205.8          $ cascode at the density of its mirror

* bias diodes
XMdcore   vbn_core     vbn_core    vss          vss sky130_fd_pr__nfet_01v8 w=20   l=1    nf=4  ad=5.8   as=5.8   pd=42.32 ps=42.32          $ 2 core units
XMdsf     vbn_sf       vbn_sf      vss          vss sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16          $ 1 follower unit
XMdcml    vbn_cml      vbn_cml     vss          vss sky130_fd_pr__nfet_01v8 w=10   l=0.5  nf=2  ad=2.9   as=2.9   pd=21.16 ps=21.16          $ 1 CML unit

* vcm replica
XMrep     vcm          vbn_cml     vss          vss sky130_fd_pr__nfet_01v8 w=2.5  l=0.5  nf=1  ad=0.725 as=0.725 pd=5.58  ps=5.58           $ quarter CML unit
XRrep    vdd         vcm     vss sky130_fd_pr__res_high_po w=0.69 l=11.3                                                             $ about 16 CML loads, vcm at vdd - 0.34 V

* start-up kick
* After power-down the PMOS gate lines start at vdd and iref alone would slew them for
* about 100 ns. Each kick device pulls its line down until the sense copy conducts.
XMsense   sense        mirror      vdd          vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=5.8   as=5.8   pd=41.16 ps=41.16          $ 25 uA when settled
XMsensen  sense        en_buf      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42           $ few uA, loses to the sense copy
XMsensep  sense        en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMkinvp   kick         sense       vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58           $ minimum inverter
XMkinvn   kick         sense       vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMkick    mirror       kick        vss          vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58           $ pulls the gate line down in a few ns

XMcsense  core_sense   core_mirror vdd          vdd sky130_fd_pr__pfet_01v8 w=20   l=1    nf=2  ad=5.8   as=5.8   pd=41.16 ps=41.16          $ copy of the sense leg on the core mirror
XMcsensen core_sense   en_buf      vss          vss sky130_fd_pr__nfet_01v8 w=0.42 l=8    nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMcsensep core_sense   en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcinvp   core_kick    core_sense  vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMcinvn   core_kick    core_sense  vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMckick   core_mirror  core_kick   vss          vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* power-down
XMpuref   mirror       en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58           $ leakage only, gate lines to vdd when off
XMpucore  core_mirror  en_buf      vdd          vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpdpin   iref         en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58           $ pin to vss on the pin side
XMpdbr    bridge       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpdcore  vbn_core     en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58           $ bias lines to vss in power-down
XMpdsf    vbn_sf       en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMpdcml   vbn_cml      en_n        vss          vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* wiring
Cwire_mirror      mirror       vss  20f
Cwire_core_mirror core_mirror  vss  15f
Cwire_cascode     cascode      vss  15f
Cwire_bridge      bridge       vss  3f
Cwire_ref_mid     ref_mid      vss  2f
Cwire_sf_mid      sf_mid       vss  5f
Cwire_cml_mid     cml_mid      vss  5f
Cwire_core_mid    core_mid     vss  8f
Cwire_en          en_buf       vss  5f

.ends
