I/Q pair with known phase and amplitude error

* I at 0.5 V peak, Q at 0.45 V peak lagging by 85 degrees
Vip lo_ip 0 sin(1.4  0.25  1.895g 0 0    0)
Vin lo_in 0 sin(1.4 -0.25  1.895g 0 0    0)
Vqp lo_qp 0 sin(1.4  0.225 1.895g 0 0  -85)
Vqn lo_qn 0 sin(1.4 -0.225 1.895g 0 0  -85)

.control
set num_threads=1
tran 1p 30n
write case.raw v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
.endc
.end
