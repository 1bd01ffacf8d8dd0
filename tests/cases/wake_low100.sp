Wake after 100 ns low, amplitude tau 8 ns, 3 mA bump

* I and Q at 0.5 V peak differential, Q lagging by 90 degrees, with an envelope
* that starts at the enable edge; the supply current steps to 20 mA at the edge
* and carries a bump for 20 ns, and a 2 mA ripple at twice the LO frequency
.param f_lo  = 1.895g
.param t_en  = 105.05n
.param tau   = 8n
.param bump  = 3m

Ven  en  0 pwl(0 1.8 5n 1.8 5.1n 0 105n 0 105.1n 1.8)
Vdd  vdd 0 1.8
* bypass armed at the start, off while en is low, released 80 ns after the edge
Vbyp xdut.xbias.bypass 0 pwl(0 1.8 5.1n 1.8 5.2n 0 105.5n 0 105.6n 1.8 185n 1.8 185.1n 0)
Bload vdd 0 I = 20m * (1 - exp(-max(time - t_en, 0) / 2n)) + bump * (time > t_en + 20n) * (time < t_en + 40n) + 2m * (time > t_en) * sin(4 * pi * f_lo * time)

Bip  lo_ip 0 V = 1.4 + 0.25 * (1 - exp(-max(time - t_en, 0) / tau)) * sin(2 * pi * f_lo * time)
Bin  lo_in 0 V = 1.4 - 0.25 * (1 - exp(-max(time - t_en, 0) / tau)) * sin(2 * pi * f_lo * time)
Bqp  lo_qp 0 V = 1.4 - 0.25 * (1 - exp(-max(time - t_en, 0) / tau)) * cos(2 * pi * f_lo * time)
Bqn  lo_qn 0 V = 1.4 + 0.25 * (1 - exp(-max(time - t_en, 0) / tau)) * cos(2 * pi * f_lo * time)

* tank at 0.55 V peak a side, 0.2 V more during the bump
Btp  xdut.tank_p 0 V = 1.8 + (0.55 * (1 - exp(-max(time - t_en, 0) / tau)) + 0.2 * (bump > 0) * (time > t_en + 20n) * (time < t_en + 40n)) * sin(2 * pi * f_lo * time)
Btn  xdut.tank_n 0 V = 1.8 - (0.55 * (1 - exp(-max(time - t_en, 0) / tau)) + 0.2 * (bump > 0) * (time > t_en + 20n) * (time < t_en + 40n)) * sin(2 * pi * f_lo * time)
Vtail xdut.xcore.tail 0 1.1
Vtune vtune 0 1.0

* varactor gates 1mV above vb at the end
Bgp  xdut.xtank.gate_p 0 V = 1.3 + 1m + 0.45 * sin(2 * pi * f_lo * time)
Bgn  xdut.xtank.gate_n 0 V = 1.3 + 1m - 0.45 * sin(2 * pi * f_lo * time)
Vvb  xdut.vb 0 1.3

.control
set num_threads=1
tran 2p 220n
write case.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune) v(xdut.xbias.bypass) v(vdd) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)
.endc
.end
