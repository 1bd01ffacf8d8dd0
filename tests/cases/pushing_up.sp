Tank pair stepping from 1.890g to 1.895g at 70 ns for the pushing measurement

* phase-continuous frequency step
.param f_before = 1.890g
.param f_after  = 1.895g
Bp xdut.tank_p 0 V = 1.8 + 0.5 * sin(2 * pi * (time < 70n ? f_before * time : f_before * 70n + f_after * (time - 70n)))
Bn xdut.tank_n 0 V = 1.8 - 0.5 * sin(2 * pi * (time < 70n ? f_before * time : f_before * 70n + f_after * (time - 70n)))

.control
set num_threads=1
tran 2p 90n
write case.raw v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
