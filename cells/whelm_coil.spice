* ============================================================================
* whelm_coil.spice  lumped tank coil, 3 nH, Q 5.22
* ============================================================================
.subckt whelm_coil tank supply

* series branch
Lcoil tank   mid    3n       $ coil inductance
Rcoil mid    supply 6.84     $ Q = 5.22 at 1.895 GHz

* self-capacitance
Cself tank   supply 0.41p    $ self-resonance 4.52 GHz

.ends
