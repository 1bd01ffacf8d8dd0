Gate sensitivity run, a 50 mV Vtune step at 20 ns

* the frequency steps from 1.895 to 1.902 GHz and the gates follow the step
* by 3.7 mV, so VGS falls by 46.3 mV: -151.2 MHz/V
.param t_step = 20n

Btp  xdut.tank_p 0 V = 1.8 + 0.55 * sin(2 * pi * (1.895g * time + 7meg * max(time - t_step, 0)))
Btn  xdut.tank_n 0 V = 1.8 - 0.55 * sin(2 * pi * (1.895g * time + 7meg * max(time - t_step, 0)))
Vtune vtune 0 pwl(0 0.7 20n 0.7 20.01n 0.75)
Bgp  xdut.xtank.gate_p 0 V = 1.3 + 3.7m * (time > t_step) + 0.45 * sin(2 * pi * 1.895g * time)
Bgn  xdut.xtank.gate_n 0 V = 1.3 + 3.7m * (time > t_step) - 0.45 * sin(2 * pi * 1.895g * time)
Vvb  xdut.vb 0 1.3

.control
set num_threads=1
tran 2p 29n
write case.raw v(xdut.tank_p) v(xdut.tank_n) v(vtune) v(xdut.xtank.gate_p) v(xdut.xtank.gate_n) v(xdut.vb)
.endc
.end
