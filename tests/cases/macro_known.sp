Macro run with the bypass released at 40.05 ns

* I at 0.4 V peak differential. Q lags by 80 degrees at 0.3 V until 41 ns and by
* 88 degrees at 0.38 V after it, so a window that reached back across the
* release would read neither. The supply current is 20 mA with a 2 mA ripple at
* twice the LO frequency.
.param f_lo = 1.895g
.param t_rel = 40n

Vdd   vdd 0 1.8
Bload vdd 0 I = 20m + 2m * sin(4 * pi * f_lo * time)
Vbyp  xdut.xbias.bypass 0 pwl(0 0 2.5n 0 2.6n 1.8 {t_rel} 1.8 {t_rel + 0.1n} 0)

Bip lo_ip 0 V = 1.4 + 0.2 * sin(2 * pi * f_lo * time)
Bin lo_in 0 V = 1.4 - 0.2 * sin(2 * pi * f_lo * time)
Bqp lo_qp 0 V = 1.4 + (time < 41n) * 0.15 * sin(2 * pi * f_lo * time - 80 * pi / 180) + (time >= 41n) * 0.19 * sin(2 * pi * f_lo * time - 88 * pi / 180)
Bqn lo_qn 0 V = 1.4 - (time < 41n) * 0.15 * sin(2 * pi * f_lo * time - 80 * pi / 180) - (time >= 41n) * 0.19 * sin(2 * pi * f_lo * time - 88 * pi / 180)

* tank at 0.55 V peak a side, tail 1.1 V, vtune 1.0 V
Btp   xdut.tank_p 0 V = 1.8 + 0.55 * sin(2 * pi * f_lo * time)
Btn   xdut.tank_n 0 V = 1.8 - 0.55 * sin(2 * pi * f_lo * time)
Vtail xdut.xcore.tail 0 1.1
Vtune vtune 0 1.0

.control
set num_threads=1
tran 2p 56n
write case.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(xdut.tank_p) v(xdut.tank_n) v(vtune) vdd#branch v(xdut.xcore.tail) v(xdut.xbias.bypass) v(vdd)
.endc
.end
