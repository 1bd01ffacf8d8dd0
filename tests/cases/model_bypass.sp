Bypass of an unarmed macro run, low but for a 0.85 V glitch at 20 ns

* 0.85 V is below half of 1.8 V and above half of 1.62 V
Vbypass xdut.xbias.bypass 0 pwl(0 0.05 19.95n 0.05 20.05n 0.85 20.45n 0.85 20.55n 0.05)

.control
set num_threads=1
tran 10p 40n
write case.raw v(xdut.xbias.bypass)
.endc
.end
