* ============================================================================
* fixture.spice  bench loads and reference sink around the macro
* ============================================================================

* ----------------------------------------------------------------------------
* Mixer switch pair
* ----------------------------------------------------------------------------
.subckt mixer_pair gate_p gate_n vbench
XMp   drain_p gate_p common 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMn   drain_n gate_n common 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
Rp    vbench  drain_p 500
Rn    vbench  drain_n 500

* 1 mA sink, 1:10 kit mirror from the bench supply
Iset  vbench  set 100u
XMset set     set    0 0 sky130_fd_pr__nfet_01v8 w=2  l=1 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMout common  set    0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8  as=5.8  pd=42.32 ps=42.32
.ends

* ----------------------------------------------------------------------------
* Reference current sink
* ----------------------------------------------------------------------------
.subckt iref_sink iref vbench
Iset  vbench  set 50u
XMset set     set 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMout iref    set 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends
