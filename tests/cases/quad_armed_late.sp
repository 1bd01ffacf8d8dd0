Armed quad run with known I/Q error at 1.897g, bypass released at 46 ns

* I at 0.5 V peak, Q at 0.45 V peak lagging by 88 degrees
Vip lo_ip 0 sin(1.4  0.25  1.897g 0 0    0)
Vin lo_in 0 sin(1.4 -0.25  1.897g 0 0    0)
Vqp lo_qp 0 sin(1.4  0.225 1.897g 0 0  -88)
Vqn lo_qn 0 sin(1.4 -0.225 1.897g 0 0  -88)

* tank at 1.1 V peak differential
Vtp xdut.tank_p 0 sin(1.8  0.55 1.897g 0 0 0)
Vtn xdut.tank_n 0 sin(1.8 -0.55 1.897g 0 0 0)

* follower outputs at 0.4 V peak differential with 3 % third harmonic
Vd1p dp1 0 sin(1.0  0.2   1.897g 0 0 30)
Vd3p xdut.xquad.drive_p dp1 sin(0  0.006 {3 * 1.897g} 0 0 10)
Vd1n dn1 0 sin(1.0 -0.2   1.897g 0 0 30)
Vd3n xdut.xquad.drive_n dn1 sin(0 -0.006 {3 * 1.897g} 0 0 10)

* supply at 1.8 V, bypass falling through 0.9 V at 46.05 ns
Vdd  vdd 0 1.8
Vbyp xdut.xbias.bypass 0 pwl(0 1.8 46n 1.8 46.1n 0)

.control
set num_threads=1
tran 1p 50n
write case.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xquad.drive_p) v(xdut.xquad.drive_n) v(xdut.xbias.bypass) v(vdd)
.endc
.end
