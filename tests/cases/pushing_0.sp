Tank pair at 1.895g for the pushing measurement

Vp xdut.tank_p 0 sin(1.8  0.5 1.895g 0 0 0)
Vn xdut.tank_n 0 sin(1.8 -0.5 1.895g 0 0 0)

.control
set num_threads=1
tran 2p 70n
write case.raw v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
