Settled reference run of the wake measurement

* I and Q at 0.5 V peak differential, Q lagging by 90 degrees, with an envelope
* that starts at the enable edge; the supply current steps to 20 mA at the edge
* and carries a bump for 20 ns, and a 2 mA ripple at twice the LO frequency
.param f_lo  = 1.895g
.param t_en  = -1n
.param tau   = 10n
.param bump  = 0

Ven  en  0 1.8
Vdd  vdd 0 1.8
* bypass on from the start and released at 100.05 ns
Vbyp xdut.xbias.bypass 0 pwl(0 1.8 100n 1.8 100.1n 0)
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

* varactor gates 1 mV above vb, references and band code 3
Bgp  xdut.xtank.gate_p 0 V = 1.3 + 1m + 0.45 * sin(2 * pi * f_lo * time)
Bgn  xdut.xtank.gate_n 0 V = 1.3 + 1m - 0.45 * sin(2 * pi * f_lo * time)
Vvb  xdut.vb 0 1.3
Vmid xdut.vmid 0 1.08
Vb0  b0 0 1.8
Vb1  b1 0 1.8
Vb2  b2 0 0

.control
set num_threads=1
tran 2p 150n
write case.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) v(en) vdd#branch v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.tail) v(vtune) v(xdut.xbias.bypass) v(vdd) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb) v(xdut.vmid) v(b0) v(b1) v(b2)
.endc
.end
